import importlib.util
import json
import shutil
import subprocess
import sys

import pytest

from conftest import CASES, ROOT

GENERATOR = ROOT / "doc" / "datasheet.py"

# each report and values.csv is trimmed from the run of its configuration: the spec figures, items and
# stretch notes (and the faults of tacref), and one value a row (three for vref_tc); tacref keeps every
# tenth point of its tt noise_vref.dat. The trim rows of tacref come from signoff sim runs of the trim
# bench on the same netlists, at the three corners and over 40 samples at slow_cold
CASE = CASES / "datasheet"
REPORT = CASE / "tacref"
LABEL = "extracted tacref_core, tacref_ota, tacref_rnet, tacref_rout, tacref_bias and tacref_startup (C)"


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
    shutil.copytree(CASE, build)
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
    values = datasheet.load_values(CASE, "tacref")
    pending = [("tacref:spec:noise_rms", "the VREF pole that would close it costs the start-up time budget")]
    lines = datasheet.row_lines("tacref", configuration, report, values, pending)

    assert (f"| vref_tc | at most 60 ppm/C | 22.84 ppm/C | slow_cold | 21.82 to 22.84 over 3 runs | no "
            f"| {LABEL} | met |") in lines
    assert "| model_vref | at most 2 mV | 0.1201 mV | slow_cold | one figure | no | model | met |" in lines
    assert (f"| psrr_1mhz | at least 30 dB | 40.59 dB | slow_cold | one figure | yes | {LABEL} "
            f"| met |") in lines
    assert (f"| noise_rms | at most 120 uV | 122.6 uV | fast_hot | one figure | no | {LABEL} "
            f"| open: the VREF pole that would close it costs the start-up time budget |") in lines
    assert (f"| noise_1khz | at most 400 nV/rtHz | 607.4 nV/rtHz | fast_hot | one figure | no | {LABEL} "
            f"| missed |") in lines


def test_noise_reader_gives_the_spot_densities(datasheet, tmp_path):
    frequency, density = datasheet.read_noise(CASE, ["tt"])["tt"]
    spots = dict(zip(frequency, density))
    assert spots[1e3] == pytest.approx(598.488, abs=1e-3)
    assert spots[1e5] == pytest.approx(227.365, abs=1e-3)

    build = tmp_path / "build"
    with pytest.raises(datasheet.DatasheetError, match=r"noise/tt/noise_vref.dat: no such file"):
        datasheet.read_noise(build, ["tt"])

    folder = build / "tacref" / "spec" / "noise" / "tt"
    folder.mkdir(parents=True)
    text = (REPORT / "spec" / "noise" / "tt" / "noise_vref.dat").read_text()
    (folder / "noise_vref.dat").write_text(text.replace("5.9848819789e-07", "5.98488l9789e-07"))
    with pytest.raises(datasheet.DatasheetError, match=r"noise/tt/noise_vref.dat: line 10 .* not a number"):
        datasheet.read_noise(build, ["tt"])
