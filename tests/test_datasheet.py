import importlib.util
import json
import shutil
import subprocess
import sys

import pytest

from conftest import CASES, ROOT

GENERATOR = ROOT / "doc" / "datasheet.py"

# the report and values.csv are trimmed from a run of signoff/tacref.toml: its spec items and
# stretch notes, and one value a row (three for vref_tc)
REPORT = CASES / "datasheet" / "tacref"


@pytest.fixture(scope="module")
def datasheet():
    spec = importlib.util.spec_from_file_location("datasheet", GENERATOR)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def generate(build, output):
    return subprocess.run([sys.executable, str(GENERATOR), "--build", str(build), "--output", str(output)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def test_missing_report_stops_the_generator(tmp_path):
    (tmp_path / "build" / "tacref").mkdir(parents=True)
    result = generate(tmp_path / "build", tmp_path / "doc")
    assert result.returncode != 0
    assert "tacref/report.json" in result.stderr
    assert not (tmp_path / "doc" / "datasheet.md").exists()


def test_garbled_data_stops_the_generator(tmp_path):
    build = tmp_path / "build"
    shutil.copytree(REPORT, build / "tacref")
    for corner in ("tt", "slow_cold", "fast_hot"):
        (build / "tacref" / "spec" / "model" / corner).mkdir(parents=True)
        shutil.copy(CASES / "model.dat", build / "tacref" / "spec" / "model" / corner / "model.dat")
    (build / "tacref" / "spec" / "tc" / "tt").mkdir(parents=True)
    shutil.copy(CASES / "garbled.dat", build / "tacref" / "spec" / "tc" / "tt" / "tc.dat")

    result = generate(build, tmp_path / "doc")
    assert result.returncode != 0
    assert "tc/tt/tc.dat" in result.stderr and "not a number" in result.stderr
    assert list((tmp_path / "doc").glob("*")) == []


def test_known_report_gives_its_table_lines(datasheet):
    configuration = datasheet.load_configuration("tacref")
    report = json.loads((REPORT / "report.json").read_text())
    values = datasheet.load_values(REPORT.parent, "tacref")
    pending = [("tacref:spec:model_vref", "the model bench is not built")]
    lines = datasheet.row_lines("tacref", configuration, report, values, pending)

    assert ("| vref_tc | at most 60 ppm/C | 22.86 ppm/C | slow_cold | 21.89 to 22.86 over 3 runs | no "
            "| extracted core (C) | met |") in lines
    assert ("| model_vref | at most 2 mV | not measured | no run | no run | no | model "
            "| open: the model bench is not built |") in lines
    assert ("| psrr_1mhz | at least 30 dB | 24.63 dB | slow_cold | one figure | yes | extracted core (C) "
            "| missed |") in lines
