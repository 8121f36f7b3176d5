import importlib.util

import numpy as np
import pytest

from conftest import ROOT
from spicedata import DataError

CODES = np.arange(-8, 8)
TEMPERATURES = np.arange(-40.0, 126.0, 15.0)


def code_line(untrimmed, step):
    return {"code": CODES.astype(float), "vref": untrimmed + step * CODES}


def sweep_at(code, vref):
    vref = np.broadcast_to(np.asarray(vref, dtype=float), TEMPERATURES.shape)
    return {"temperature": TEMPERATURES, "code": np.full(TEMPERATURES.size, float(code)), "vref": vref}


def reversed_data(data):
    return {name: column[::-1].copy() for name, column in data.items()}


@pytest.mark.parametrize("untrimmed, nearest", [(0.5033, -2), (0.5, 0), (0.4905, 6), (0.515, -8), (0.48, 7)])
def test_nearest_code_on_a_line(scripts, untrimmed, nearest):
    line = code_line(untrimmed, 1.5e-3)
    assert scripts.vref_trim.nearest_code(line["code"], line["vref"]) == nearest
    assert scripts.vref_trim.nearest_code(line["code"][::-1], line["vref"][::-1]) == nearest


@pytest.mark.parametrize("order", [1, -1])
def test_measure_keeps_the_nearest_code(scripts, order):
    line = code_line(0.5033, 1.5e-3)
    if order < 0:
        line = reversed_data(line)
    figures, notes = scripts.vref_trim.measure(line, sweep_at(-2, 0.5003))
    assert not notes
    assert figures["trim_code"] == -2
    assert figures["vref_trim_err_mv"] == pytest.approx(0.3)
    assert figures["trim_step_mv"] == pytest.approx(1.5)
    assert figures["vref_untrimmed_mv"] == pytest.approx(3.3)
    assert figures["trim_code_room"] == 6


@pytest.mark.parametrize("codes, vref, kept, room", [
    ([6, 7], [0.499, 0.501], 6, 1),
    ([-8, -7], [0.499, 0.501], -7, 1),
    ([-1, 0], [0.4992, 0.5008], 0, 7),
    ([0, 1], [0.4992, 0.5008], 0, 7),
])
def test_tie_goes_to_the_code_nearer_zero(scripts, codes, vref, kept, room):
    # every other code far from 0.500 V, VREF rising with the code
    line = {"code": CODES.astype(float), "vref": np.where(CODES < codes[0], 0.45, 0.55) + 1e-4 * CODES}
    line["vref"][np.isin(CODES, codes)] = vref
    assert scripts.vref_trim.nearest_code(line["code"], line["vref"]) == kept
    figures, _ = scripts.vref_trim.measure(line, sweep_at(kept, 0.5))
    assert figures["trim_code"] == kept
    assert figures["trim_code_room"] == room


@pytest.mark.parametrize("code, room", [(-8, 0), (7, 0), (-7, 1), (6, 1), (0, 7), (-1, 7)])
def test_code_room(scripts, code, room):
    assert scripts.vref_trim.code_room(code) == room


@pytest.mark.parametrize("untrimmed, kept", [(0.52, -8), (0.48, 7)])
def test_code_at_a_range_end_has_no_room(scripts, untrimmed, kept):
    figures, _ = scripts.vref_trim.measure(code_line(untrimmed, 1.5e-3), sweep_at(kept, 0.5))
    assert figures["trim_code"] == kept
    assert figures["trim_code_room"] == 0


@pytest.mark.parametrize("vref", [[0.497, 0.4999, 0.5045], [0.5045, 0.4999, 0.497],
                                  [0.4955, 0.5001, 0.503], [0.503, 0.5001, 0.4955]])
def test_worst_deviation(scripts, vref):
    assert scripts.vref_trim.worst_deviation_pct(vref) == pytest.approx(0.9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_over_temperature_counts_the_search_point(scripts, order):
    sweep = np.full(TEMPERATURES.size, 0.5002)
    sweep[0], sweep[-1] = 0.4978, 0.5011
    figures, _ = scripts.vref_trim.measure(code_line(0.5033, 1.5e-3), sweep_at(-2, sweep[::order]))
    assert figures["vref_trim_worst_pct"] == pytest.approx(0.44)
    assert figures["vref_trim_low_v"] == pytest.approx(0.4978)

    # the point at 27 C is the worst when the sweep is flat
    figures, _ = scripts.vref_trim.measure(code_line(0.5033, 1.5e-3), sweep_at(-2, 0.5001))
    assert figures["vref_trim_worst_pct"] == pytest.approx(0.06)


def test_a_code_that_is_not_nearest_fails(scripts):
    with pytest.raises(DataError, match="nearest"):
        scripts.vref_trim.measure(code_line(0.5033, 1.5e-3), sweep_at(-3, 0.5))


@pytest.mark.parametrize("change, message", [
    (lambda line, sweep: line.update(code=line["code"][:-1], vref=line["vref"][:-1]), "without code \\+7"),
    (lambda line, sweep: line.update(code=np.where(CODES == 3, 2.0, CODES)), "once each"),
    (lambda line, sweep: sweep.pop("vref"), "missing vector vref"),
    (lambda line, sweep: sweep.update(code=np.where(TEMPERATURES > 50, -1.0, -2.0)), "one code"),
    (lambda line, sweep: sweep.update(temperature=TEMPERATURES - 10), "not -40 to 125"),
    (lambda line, sweep: sweep.update(temperature=TEMPERATURES[::-1].copy()), "monotonically"),
])
def test_bad_sweeps_fail(scripts, change, message):
    line, sweep = code_line(0.5033, 1.5e-3), sweep_at(-2, 0.5003)
    change(line, sweep)
    with pytest.raises(DataError, match=message):
        scripts.vref_trim.measure(line, sweep)


def test_a_gap_in_temperature_fails(scripts):
    sweep = sweep_at(-2, 0.5003)
    keep = np.ones(TEMPERATURES.size, dtype=bool)
    keep[5] = False
    with pytest.raises(DataError, match="gap of 30"):
        scripts.vref_trim.measure(code_line(0.5033, 1.5e-3), {name: column[keep] for name, column in sweep.items()})


def test_off_working_point_fails_the_rows(scripts):
    sweep = np.full(TEMPERATURES.size, 0.5003)
    sweep[-1] = 0.38
    figures, notes = scripts.vref_trim.measure(code_line(0.5033, 1.5e-3), sweep_at(-2, sweep))
    assert figures["vref_trim_err_mv"] == 1e6
    assert figures["vref_trim_worst_pct"] == 1e6
    assert figures["trim_code_room"] == -1e6
    assert figures["vref_min_v"] == pytest.approx(0.38)
    assert any("working point" in note for note in notes)


def test_cli_prints_figures(run_script, parse_figures, cases):
    result = run_script("vref_trim", cases / "trim_codes.dat", cases / "trim_tc.dat")
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert figures["trim_code"] == -2
    assert figures["vref_trim_err_mv"] == pytest.approx(0.3, rel=1e-5)
    assert figures["vref_trim_worst_pct"] == pytest.approx(0.6, rel=1e-5)
    assert figures["trim_step_mv"] == pytest.approx(1.5, rel=1e-5)
    assert figures["vref_untrimmed_mv"] == pytest.approx(3.3, rel=1e-5)
    assert figures["trim_code_room"] == 6


@pytest.mark.parametrize("codes, sweep", [
    ("trim_codes_nan.dat", "trim_tc.dat"),
    ("trim_codes_garbled.dat", "trim_tc.dat"),
    ("trim_codes_short.dat", "trim_tc.dat"),
    ("trim_codes.dat", "trim_tc_no_vref.dat"),
    ("trim_codes.dat", "missing.dat"),
])
def test_cli_fails_on_bad_data(run_script, cases, codes, sweep):
    result = run_script("vref_trim", cases / codes, cases / sweep)
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert len(result.stderr.strip().splitlines()) == 1


def load_bench():
    spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches" / "trim.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_log_must_show_every_temperature():
    bench = load_bench()
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"] * 16
    swept = [f"Doing analysis at TEMP = {value:f} and TNOM = 27.000000" for value in TEMPERATURES]
    bench.check_temperatures("\n".join(lines + swept), TEMPERATURES)
    with pytest.raises(bench.BenchError, match="27 C"):
        bench.check_temperatures("\n".join(lines * 2), TEMPERATURES)


def walk(untrimmed, step, codes):
    codes = np.asarray(codes, dtype=float)
    return {"code": codes, "vref": untrimmed + step * codes}


@pytest.mark.parametrize("order", [1, -1])
def test_a_walk_with_the_range_ends_keeps_the_nearest(scripts, order):
    # the deck's order: code 0, the walk towards 0.500 V until a code lands farther, then the ends
    line = walk(0.5033, 1.5e-3, [0, -1, -2, -3, -8, 7])
    if order < 0:
        line = reversed_data(line)
    figures, _ = scripts.vref_trim.measure(line, sweep_at(-2, 0.5003))
    assert figures["trim_code"] == -2
    assert figures["trim_codes_run"] == 6
    assert figures["trim_step_mv"] == pytest.approx(1.5)
    assert figures["vref_code_low_v"] == pytest.approx(0.4913)
    assert figures["vref_code_high_v"] == pytest.approx(0.5138)


@pytest.mark.parametrize("order", [1, -1])
def test_a_walk_that_stops_short_fails(scripts, order):
    # code -2 reads 0.5003 V, so code -3 lies towards 0.500 V and must have run
    line = walk(0.5033, 1.5e-3, [0, -1, -2, -8, 7])
    if order < 0:
        line = reversed_data(line)
    with pytest.raises(DataError, match="without running code -3"):
        scripts.vref_trim.measure(line, sweep_at(-2, 0.5003))


@pytest.mark.parametrize("order", [1, -1])
def test_vref_falling_with_the_code_fails(scripts, order):
    line = walk(0.5033, 1.5e-3, [0, -1, -2, -3, -8, 7])
    line["vref"][line["code"] == -1] = 0.5040
    if order < 0:
        line = reversed_data(line)
    with pytest.raises(DataError, match="does not rise"):
        scripts.vref_trim.measure(line, sweep_at(-2, 0.5003))


@pytest.mark.parametrize("codes, message", [
    ([0, -1, -2, -3, -9, 7], "outside"),
    ([0, -1, -2, -3, -8, 8], "outside"),
    ([0, -1, -2.5, -3, -8, 7], "whole codes"),
    ([0, -1, -2, -3, -2, -8, 7], "whole codes once each"),
    ([1, -1, -2, -3, -8, 7], "without code \\+0"),
])
def test_bad_code_lists_fail(scripts, codes, message):
    with pytest.raises(DataError, match=message):
        scripts.vref_trim.measure(walk(0.5033, 1.5e-3, codes), sweep_at(-2, 0.5003))
