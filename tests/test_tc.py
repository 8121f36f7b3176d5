import numpy as np
import pytest

from spicedata import DataError


def sweep(temperature, vref, tail=0.4, tail_vdsat=0.1):
    temperature = np.asarray(temperature, dtype=float)
    return {
        "temperature": temperature,
        "vref": np.asarray(vref, dtype=float),
        "tail": np.broadcast_to(np.asarray(tail, dtype=float), temperature.shape),
        "tail_vdsat": np.broadcast_to(np.asarray(tail_vdsat, dtype=float), temperature.shape),
    }


def test_box_method_on_a_parabola(scripts):
    temperature = np.arange(-40.0, 126.0, 5.0)
    vref = 0.5 + 1e-7 * (temperature - 40) ** 2
    figures, _ = scripts.tc.measure(sweep(temperature, vref))

    # max - min = 1e-7 * 85^2, mean = 0.5 + 1e-7 * 25 * 3281 / 34 over j = -16..17
    expected = 7.225e-4 / (0.50024125 * 165) * 1e6
    assert figures["vref_tc_ppm"] == pytest.approx(expected, rel=1e-9)
    assert figures["vref_min_v"] == pytest.approx(0.5)
    assert figures["vref_max_v"] == pytest.approx(0.5007225)


def test_box_method_ignores_points_outside_the_range(scripts):
    temperature = np.arange(-60.0, 151.0, 5.0)
    vref = 0.5 + 1e-7 * (temperature - 40) ** 2
    figures, _ = scripts.tc.measure(sweep(temperature, vref))
    assert figures["vref_tc_ppm"] == pytest.approx(7.225e-4 / (0.50024125 * 165) * 1e6, rel=1e-9)


def test_sweep_must_span_the_range(scripts):
    temperature = np.arange(-40.0, 101.0, 5.0)
    with pytest.raises(DataError, match="cover"):
        scripts.tc.measure(sweep(temperature, np.full(temperature.size, 0.5)))


@pytest.mark.parametrize("worst", [0, -1])
def test_tail_margin_takes_the_worst_point(scripts, worst):
    temperature = np.array([-40.0, 27.0, 125.0])
    tail = np.array([0.40, 0.35, 0.45])
    tail[worst] = 0.12
    figures, _ = scripts.tc.measure(sweep(temperature, [0.5, 0.5, 0.501], tail, [0.1, 0.05, 0.15]))
    expected = tail[worst] - [0.1, 0.05, 0.15][worst]
    assert figures["ota1_tail_margin_v"] == pytest.approx(expected)


def test_off_working_point_fails_the_row(scripts):
    temperature = np.array([-40.0, 27.0, 125.0])
    figures, notes = scripts.tc.measure(sweep(temperature, [0.5, 0.5, 0.3]))
    assert figures["vref_tc_ppm"] == 1e6
    assert figures["ota1_tail_margin_v"] == -1e6
    assert figures["vref_min_v"] == pytest.approx(0.3)
    assert any("working point" in note for note in notes)


def test_cli_prints_figures(run_script, parse_figures, cases):
    result = run_script("tc", cases / "tc_good.dat")
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert set(figures) == {"vref_tc_ppm", "ota1_tail_margin_v", "vref_min_v", "vref_max_v"}
    mean = (0.50012 + 0.50003 + 0.49998 + 0.50010) / 4
    assert figures["vref_tc_ppm"] == pytest.approx(0.00014 / (mean * 165) * 1e6, rel=1e-5)
    assert figures["ota1_tail_margin_v"] == pytest.approx(0.292, rel=1e-5)


@pytest.mark.parametrize("name", ["garbled.dat", "truncated.dat", "empty.dat", "nan.dat"])
def test_cli_fails_on_bad_data(run_script, cases, name):
    result = run_script("tc", cases / name)
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert len(result.stderr.strip().splitlines()) == 1


def test_cli_fails_on_a_missing_file(run_script, tmp_path):
    result = run_script("tc", folder=tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert "tc.dat" in result.stderr
