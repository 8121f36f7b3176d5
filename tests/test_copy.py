import numpy as np
import pytest

from spicedata import DataError

OUTPUT = np.linspace(0.2, 0.9, 8)


def record(error, ratio, **margins):
    branch = np.full(OUTPUT.size, 5e-6)
    data = {
        "output": OUTPUT,
        "iout": ratio * branch * (1 + np.asarray(error, dtype=float)),
        "ibranch": branch,
        "vref": np.full(OUTPUT.size, 0.5),
        "vfix": np.linspace(0.3, 0.25, OUTPUT.size),
    }
    for name, values in (margins or {"margin_m1": np.full(OUTPUT.size, 0.1)}).items():
        data[name] = np.asarray(values, dtype=float)
    return data


@pytest.mark.parametrize("worst", [0, -1])
def test_copy_error_takes_the_worst_point(scripts, worst):
    error = np.full(OUTPUT.size, 0.001)
    error[worst] = -0.004
    data = record(error, 4.0)
    data["vfix"] = np.full(OUTPUT.size, 0.3)
    data["vfix"][worst] = 0.25
    figures, _ = scripts.copy_error.measure(data, 1)
    assert figures["err_pct"] == pytest.approx(0.4)
    assert figures["vfix_v"] == pytest.approx(0.25)


def test_copy_ratio_follows_the_range(scripts):
    data = record(np.zeros(OUTPUT.size), 4.0)
    assert scripts.copy_error.measure(data, 1)[0]["err_pct"] == pytest.approx(0.0, abs=1e-9)
    assert scripts.copy_error.measure(data, 0)[0]["err_pct"] == pytest.approx(300.0)


@pytest.mark.parametrize("order", [1, -1])
def test_margin_takes_the_worst_device_and_point(scripts, order):
    first = np.linspace(0.15, 0.08, OUTPUT.size)[::order]
    second = np.linspace(0.12, 0.09, OUTPUT.size)[::order]
    figures, _ = scripts.copy_error.measure(record(np.zeros(OUTPUT.size), 1.0, margin_m3=first, margin_m4=second), 0)
    assert figures["ota2_margin_v"] == pytest.approx(0.08)
    figures, _ = scripts.copy_error.measure(record(np.zeros(OUTPUT.size), 1.0, margin_m3=second, margin_m4=first), 0)
    assert figures["ota2_margin_v"] == pytest.approx(0.08)


def test_no_margin_vectors_is_an_error(scripts):
    data = record(np.zeros(OUTPUT.size), 1.0)
    del data["margin_m1"]
    with pytest.raises(DataError, match="margin_"):
        scripts.copy_error.measure(data, 0)


def test_sweep_must_reach_the_top(scripts):
    data = record(np.zeros(OUTPUT.size), 1.0)
    data["output"] = np.linspace(0.2, 0.8, OUTPUT.size)
    with pytest.raises(DataError, match="cover"):
        scripts.copy_error.measure(data, 0)


def test_off_working_point(scripts):
    data = record(np.zeros(OUTPUT.size), 1.0)
    data["vref"][3] = 0.65
    figures, _ = scripts.copy_error.measure(data, 0)
    assert figures["err_pct"] == 1e6
    assert figures["ota2_margin_v"] == -1e6
    assert figures["vref_max_v"] == pytest.approx(0.65)


def test_cli_reads_the_range(run_script, write_wrdata, parse_figures):
    error = np.full(OUTPUT.size, 0.002)
    write_wrdata("copy.dat", record(error, 4.0))
    result = run_script("copy_error", signoff_range=1)
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout)["err_pct"] == pytest.approx(0.2)

    result = run_script("copy_error", "--range", "0", signoff_range=1)
    assert parse_figures(result.stdout)["err_pct"] == pytest.approx(300.8)

    for level in (None, 4):
        result = run_script("copy_error", signoff_range=level)
        assert result.returncode != 0
        assert " = " not in result.stdout
