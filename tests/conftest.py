import importlib.util
import os
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

os.environ["OPENBLAS_NUM_THREADS"] = "1"
os.environ["OMP_NUM_THREADS"] = "1"

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
MEAS = ROOT / "meas"
CASES = Path(__file__).resolve().parent / "cases"

sys.path.append(str(MEAS))

SCRIPTS = ["tc", "copy_error", "psrr", "loop", "startup", "func", "noise", "vref_trim"]


def _load(name):
    spec = importlib.util.spec_from_file_location(f"meas_{name}", MEAS / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def _write(path, columns):
    names = list(columns)
    table = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    lines += [" " + " ".join(f"{value: .8e}" for value in row) for row in table]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


@pytest.fixture(scope="session")
def scripts():
    return SimpleNamespace(**{name: _load(name) for name in SCRIPTS})


@pytest.fixture
def cases():
    return CASES


@pytest.fixture
def write_wrdata(tmp_path):
    def write(filename, columns):
        return _write(tmp_path / filename, columns)
    return write


@pytest.fixture
def run_script(tmp_path):
    def run(name, *arguments, signoff_range=None, folder=None):
        environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        environment["SIGNOFF_DIR"] = str(folder or tmp_path)
        if signoff_range is not None:
            environment["SIGNOFF_RANGE"] = str(signoff_range)
        return subprocess.run([sys.executable, str(MEAS / f"{name}.py"), *map(str, arguments)],
                              cwd=ROOT, env=environment, capture_output=True, text=True, timeout=30)
    return run


def figures_of(stdout):
    pairs = [line.split(" = ") for line in stdout.splitlines() if " = " in line]
    return {name: float(value) for name, value in pairs}


@pytest.fixture
def parse_figures():
    return figures_of

