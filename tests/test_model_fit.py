import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.append(str(Path(__file__).resolve().parent.parent / "model"))

import bench
import fit
from spicedata import DataError, box_tc_ppm, read_wrdata

TEMPERATURE = np.arange(-40.0, 126.0, 5.0)

# a kit-like unit, none of the values at the fit's starting point
PNP = {"is0": 7.3e-18, "eg": 1.162, "xti": 4.3, "nf": 1.0123}


def ideal_parameters(**changes):
    parameters = {
        "is1": 1e-17, "eg1": 1.12, "xti1": 3.0, "nf1": 1.0,
        "is2": 8e-17, "eg2": 1.12, "xti2": 3.0, "nf2": 1.0,
        "r2": 25e3, "r2_tc1": 0.0, "r2_tc2": 0.0,
        "rs_a": 250e3, "rs_a_tc1": 0.0, "rs_a_tc2": 0.0,
        "rs_b": 250e3, "rs_b_tc1": 0.0, "rs_b_tc2": 0.0,
        "rout": 100e3, "rout_tc1": 0.0, "rout_tc2": 0.0,
        "vos": 0.0, "tap_a": 0.96, "tap_b": 0.96, "copy_a": 1.0, "copy_vref": 1.0,
    }
    parameters.update(changes)
    return parameters


def test_thermal_voltage_at_27_c():
    assert fit.thermal_voltage(27.0) == pytest.approx(0.0258649, rel=1e-5)


def test_pnp_fit_recovers_a_known_junction():
    currents = [1.5e-6, 3e-6]
    vbe = [fit.base_emitter_voltage(current, TEMPERATURE, PNP) for current in currents]
    result = fit.fit_pnp(TEMPERATURE, currents, vbe)
    assert result["eg"] == pytest.approx(PNP["eg"], abs=1e-5)
    assert result["xti"] == pytest.approx(PNP["xti"], abs=1e-3)
    assert result["nf"] == pytest.approx(PNP["nf"], rel=1e-6)
    assert result["is0"] == pytest.approx(PNP["is0"], rel=1e-4)
    assert result["rms_mv"] < 1e-6


def test_pnp_fit_does_not_care_which_current_comes_first():
    currents = [3e-6, 1.5e-6]
    vbe = [fit.base_emitter_voltage(current, TEMPERATURE, PNP) for current in currents]
    assert fit.fit_pnp(TEMPERATURE, currents, vbe)["eg"] == pytest.approx(PNP["eg"], abs=1e-5)


def test_pnp_fit_rejects_a_garbled_curve():
    currents = [1.5e-6, 3e-6]
    vbe = [fit.base_emitter_voltage(current, TEMPERATURE, PNP) for current in currents]
    vbe[1] = vbe[1].copy()
    vbe[1][7] = np.nan
    with pytest.raises(fit.FitError, match="non-finite"):
        fit.fit_pnp(TEMPERATURE, currents, vbe)


def test_pnp_fit_rejects_swapped_currents():
    # the higher current given the lower VBE is no junction
    currents = [1.5e-6, 3e-6]
    vbe = [fit.base_emitter_voltage(current, TEMPERATURE, PNP) for current in currents[::-1]]
    with pytest.raises(fit.FitError, match="not a junction"):
        fit.fit_pnp(TEMPERATURE, currents, vbe)


def test_pnp_fit_needs_two_currents_and_a_full_grid():
    vbe = fit.base_emitter_voltage(2e-6, TEMPERATURE, PNP)
    with pytest.raises(fit.FitError, match="two currents"):
        fit.fit_pnp(TEMPERATURE, [2e-6], [vbe])
    with pytest.raises(fit.FitError, match="against"):
        fit.fit_pnp(TEMPERATURE, [1e-6, 2e-6], [vbe, vbe[:-1]])
    with pytest.raises(fit.FitError, match="temperatures"):
        fit.fit_pnp(TEMPERATURE[:3], [1e-6, 2e-6], [vbe[:3], vbe[:3]])


def test_resistor_fit_recovers_a_known_quadratic():
    values = 24.75e3 * (1 + 4.9e-4 * (TEMPERATURE - 27) + 1.2e-6 * (TEMPERATURE - 27) ** 2)
    result = fit.fit_resistor(TEMPERATURE, values)
    assert result["r0"] == pytest.approx(24.75e3, rel=1e-12)
    assert result["tc1"] == pytest.approx(4.9e-4, rel=1e-9)
    assert result["tc2"] == pytest.approx(1.2e-6, rel=1e-9)


def test_resistor_fit_rejects_a_negative_value():
    values = np.full(TEMPERATURE.size, 1e3)
    values[3] = -1e3
    with pytest.raises(fit.FitError, match="positive"):
        fit.fit_resistor(TEMPERATURE, values)


def test_ideal_pair_gives_vt_ln8_over_r2():
    parameters = ideal_parameters()
    iptat = fit.core_solution(TEMPERATURE, parameters)["iq2"]
    expected = fit.thermal_voltage(TEMPERATURE) * math.log(8) / 25e3
    # the +1 of the diode law leaves a few parts in 1e6 at 125 C
    assert iptat == pytest.approx(expected, rel=1e-5)
    assert fit.area_ratio(27.0, parameters) == pytest.approx(8.0, rel=1e-8)


def test_reference_voltage_adds_the_ctat_share():
    parameters = ideal_parameters()
    solution = fit.core_solution(TEMPERATURE, parameters)
    iptat = solution["iq2"]
    vbe1 = fit.base_emitter_voltage(iptat, TEMPERATURE, fit.junctions(parameters)[0])
    assert solution["iq1"] == pytest.approx(iptat, rel=1e-12)
    expected = (iptat + vbe1 / 250e3) * 100e3
    assert fit.reference_voltage(TEMPERATURE, parameters) == pytest.approx(expected, rel=1e-12)


def test_amplifier_offset_lowers_vref():
    # V(B) sits d = vos / tap under V(A): Q1 loses d / Rs to its string, and R2 loses d plus
    # the fall of VBE1, so both the PTAT current and the second string's share drop
    plain = fit.reference_voltage(27.0, ideal_parameters())
    offset = fit.reference_voltage(27.0, ideal_parameters(vos=50e-6))
    vt = fit.thermal_voltage(27.0)
    current = vt * math.log(8) / 25e3
    d = 50e-6 / 0.96
    diq2 = -d * (1 + vt / (250e3 * current)) / 25e3
    diq1 = diq2 - d / 250e3
    dvb = vt * diq1 / current - d
    shift = -(diq2 + dvb / 250e3) * 100e3
    assert offset < plain
    assert plain - offset == pytest.approx(shift, rel=2e-3)


def test_seven_units_lower_the_ptat_current():
    eight = fit.core_solution(27.0, ideal_parameters())["iq2"]
    seven = fit.core_solution(27.0, ideal_parameters(is2=7e-17))["iq2"]
    assert seven / eight == pytest.approx(math.log(7) / math.log(8), rel=1e-6)


def test_stronger_first_branch_raises_vref():
    # Q1 takes the extra current, VBE1 rises by VT ln(1.001) and R2 sees it through the loop
    plain = fit.core_solution(27.0, ideal_parameters())
    strong = fit.core_solution(27.0, ideal_parameters(copy_a=1.001))
    vt = fit.thermal_voltage(27.0)
    share = plain["branch"] / plain["iq1"]
    expected = vt * math.log(1 + 0.001 * share) / 25e3
    assert strong["iq2"] - plain["iq2"] == pytest.approx(expected, rel=0.02)


def test_unequal_taps_act_like_an_offset():
    # tap_b above tap_a by d lowers V(B) by V(A) d / tap_b, as an offset of V(A) d would
    base = fit.core_solution(27.0, ideal_parameters())
    taps = fit.core_solution(27.0, ideal_parameters(tap_b=0.96 * 1.0002))
    offset = fit.core_solution(27.0, ideal_parameters(vos=0.96 * 0.0002 * float(base["va"])))
    assert taps["iq2"] == pytest.approx(offset["iq2"], rel=1e-4)


def test_trim_pins_decode_as_twos_complement():
    assert fit.trim_bits(-8) == [1, 0, 0, 0]
    assert fit.trim_bits(7) == [0, 1, 1, 1]
    assert fit.trim_bits(-1) == [1, 1, 1, 1]
    assert fit.decode_trim([1.8, 0.0, 0.0, 0.0], 1.8) == pytest.approx(-8.0, abs=1e-9)
    assert fit.decode_trim([0.0, 1.8, 1.8, 1.8], 1.8) == pytest.approx(7.0, abs=1e-9)
    assert fit.decode_trim([1.5, 0.0, 1.5, 0.0], 1.5) == pytest.approx(-6.0, abs=1e-9)
    # every pin at half the supply reads half of each bit
    assert fit.decode_trim([0.9] * 4, 1.8) == pytest.approx(-0.5, abs=1e-12)
    with pytest.raises(fit.FitError, match="outside"):
        fit.trim_bits(8)


def test_trim_code_round_trip():
    for code in fit.TRIM_CODES:
        pins = [1.95 * bit for bit in fit.trim_bits(code)]
        assert fit.decode_trim(pins, 1.95) == pytest.approx(code, abs=1e-9)


def test_tap_at_code_by_hand():
    parameters = ideal_parameters(delta=4e-4)
    assert fit.tap_at_code(parameters, -8) == pytest.approx(0.9568, abs=1e-12)
    assert fit.tap_at_code(parameters, 7) == pytest.approx(0.9628, abs=1e-12)
    assert fit.tap_at_code(ideal_parameters(), 0) == 0.96


def test_code_acts_as_an_offset_of_the_a_tap():
    # tap_a + c delta gives V(B) = (tap_a + c delta) V(A) / tap_b, which an offset of
    # -c delta V(A) at code 0 gives as well
    parameters = ideal_parameters(delta=4e-4)
    trimmed = fit.core_solution(27.0, parameters, code=-8)
    vos = -(-8 * 4e-4) * float(trimmed["va"])
    offset = fit.core_solution(27.0, ideal_parameters(vos=vos))
    assert trimmed["iq2"] == pytest.approx(offset["iq2"], rel=1e-9)


def test_positive_code_raises_vref_with_a_positive_step():
    parameters = ideal_parameters(delta=4e-4)
    low, zero, high = (float(fit.reference_voltage(27.0, parameters, code)) for code in (-8, 0, 7))
    assert low < zero < high


def test_step_fit_on_a_straight_line():
    # a step that drifts by 1e-4 over temperature, read at three codes in either order
    step = 4.67e-4 * (1 + 1e-6 * (TEMPERATURE - 27))
    codes = [-8, 0, 7]
    taps = [0.9557 + code * step for code in codes]
    result = fit.fit_step(codes, taps)
    assert result["delta"] == pytest.approx(step, rel=1e-9)
    assert result["worst"] < 1e-12
    backwards = fit.fit_step(codes[::-1], taps[::-1])
    assert backwards["delta"] == pytest.approx(step, rel=1e-9)
    assert fit.fit_step([7, -8], [taps[2], taps[0]])["delta"] == pytest.approx(step, rel=1e-9)


def test_step_fit_rejects_bad_input():
    taps = [np.full(TEMPERATURE.size, 0.95), np.full(TEMPERATURE.size, 0.96)]
    with pytest.raises(fit.FitError, match="does not move"):
        fit.fit_step([0, 7], [taps[0], taps[0]])
    with pytest.raises(fit.FitError, match="distinct"):
        fit.fit_step([7, 7], taps)
    with pytest.raises(fit.FitError, match="same temperatures"):
        fit.fit_step([0, 7], [taps[0], taps[1][:-1]])
    with pytest.raises(fit.FitError, match="outside its string"):
        fit.fit_step([0, 7], [taps[0], taps[1] + 0.1])
    bad = taps[1].copy()
    bad[4] = np.nan
    with pytest.raises(fit.FitError, match="non-finite"):
        fit.fit_step([0, 7], [taps[0], bad])


def test_box_tc_on_a_parabola():
    vref = 0.5 + 1e-7 * (TEMPERATURE - 40) ** 2
    expected = 7.225e-4 / (0.50024125 * 165) * 1e6
    assert box_tc_ppm(TEMPERATURE, vref) == pytest.approx(expected, rel=1e-9)


PAIRED = ("i-sweep", "vbe1", "vbe2")
STEP = 4.67e-4


def block_columns():
    columns = {"i-sweep": np.tile([bench.I_LOW, bench.I_HIGH], TEMPERATURE.size)}
    for unit, scale in (("1", 1.0), ("2", 8.0)):
        pnp = dict(PNP, is0=PNP["is0"] * scale)
        columns[f"vbe{unit}"] = np.column_stack([
            fit.base_emitter_voltage(current, TEMPERATURE, pnp) for current in (bench.I_LOW, bench.I_HIGH)
        ]).ravel()
    for name, value in (("rs_a", 247.5e3), ("rs_b", 247.4e3), ("r2", 24.75e3), ("rout", 100e3)):
        columns[name] = value * (1 + 4.9e-4 * (TEMPERATURE - 27))
    columns["tap_a"] = np.full(TEMPERATURE.size, 47 / 49)
    columns["tap_b"] = np.full(TEMPERATURE.size, 46 / 48)
    columns["tap_a_low"] = columns["tap_a"] - 8 * STEP
    columns["tap_a_high"] = columns["tap_a"] + 7 * STEP
    # two currents at each temperature, the current the inner sweep
    return {name: np.repeat(values, 2) if name not in PAIRED else values for name, values in columns.items()}


def test_block_fit_reads_back_eight_units(write_wrdata):
    data = read_wrdata(write_wrdata("blocks.dat", block_columns()))
    temp_c, parameters, quality = bench.fit_blocks(data)
    assert temp_c == pytest.approx(TEMPERATURE)
    assert parameters["is2"] / parameters["is1"] == pytest.approx(8.0, rel=1e-4)
    assert parameters["r2"] == pytest.approx(24.75e3, rel=1e-9)
    assert parameters["rs_a"] == pytest.approx(247.5e3, rel=1e-9)
    assert parameters["rs_b"] == pytest.approx(247.4e3, rel=1e-9)
    assert parameters["tap_a"] == pytest.approx(47 / 49)
    assert parameters["tap_b"] == pytest.approx(46 / 48)
    assert parameters["delta"] == pytest.approx(STEP, rel=1e-9)
    assert quality["delta_span"] < 1e-9
    assert quality["q2_rms_mv"] < 1e-6


# a block vector, and the tap of an end code
@pytest.mark.parametrize("missing", ["r2", "tap_a_low"])
def test_block_fit_fails_on_a_missing_vector(write_wrdata, missing):
    columns = block_columns()
    del columns[missing]
    data = read_wrdata(write_wrdata("blocks.dat", columns))
    with pytest.raises(DataError, match=missing):
        bench.fit_blocks(data)


def test_block_fit_fails_on_a_garbled_end_code(write_wrdata):
    path = write_wrdata("blocks.dat", block_columns())
    lines = path.read_text().splitlines()
    column = lines[0].split().index("tap_a_high")
    row = lines[5].split()
    row[column] = "9.5e-01.3"
    lines[5] = " " + " ".join(row)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(DataError, match="line 6"):
        read_wrdata(path)


def test_block_fit_fails_when_the_pins_do_not_reach_the_tap(write_wrdata):
    columns = block_columns()
    columns["tap_a_low"] = columns["tap_a_high"] = columns["tap_a"]
    data = read_wrdata(write_wrdata("blocks.dat", columns))
    with pytest.raises(fit.FitError, match="does not move"):
        bench.fit_blocks(data)


def test_block_fit_fails_on_a_short_sweep(write_wrdata):
    columns = {name: values[:-4] for name, values in block_columns().items()}
    data = read_wrdata(write_wrdata("blocks.dat", columns))
    with pytest.raises(bench.BenchError, match="two currents"):
        bench.fit_blocks(data)


def test_garbled_block_file_fails(cases):
    with pytest.raises(DataError):
        read_wrdata(cases / "garbled.dat")


def test_bench_refuses_to_run_outside_signoff(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    completed = subprocess.run([sys.executable, str(Path(bench.__file__))], cwd=tmp_path, env=environment,
                               capture_output=True, text=True, timeout=30)
    assert completed.returncode != 0
    assert "SIGNOFF_DIR" in completed.stderr


def test_trim_picks_the_code_that_meets_the_target():
    import trim
    parameters = ideal_parameters(delta=4e-4)
    target = float(fit.reference_voltage(27.0, parameters, 3))
    assert trim.trim_code(parameters, target) == 3
    assert trim.trim_code(parameters, target + 1.0) == 7
    assert trim.trim_code(parameters, target - 1.0) == -8


def test_trim_reads_the_error_of_the_model_swing(tmp_path):
    import trim
    run = tmp_path / "tt_sample_0"
    run.mkdir()
    (run / "parameters.json").write_text(json.dumps({"parameters": ideal_parameters(delta=4e-4)}))
    header = "temp vref_transistors vref_model vref_transistors_low vref_model_low vref_transistors_high vref_model_high"
    rows = [f"{temp:g} 0.501 0.5012 0.488 0.4877 0.514 0.5145" for temp in TEMPERATURE[::3]]
    (run / "model.dat").write_text("\n".join([header] + rows) + "\n")
    samples, transistors, errors, missing = trim.read_samples(tmp_path)
    assert missing == [] and len(samples) == 1
    assert transistors[0] == pytest.approx(0.501)
    # swings from code 0: model -13.5 and +13.3 mV, transistors -13.0 and +13.0 mV
    assert errors[0][0] == 0.0
    assert errors[0][-8] == pytest.approx(0.5e-3)
    assert errors[0][7] == pytest.approx(0.3e-3)


def test_trim_study_fails_without_sample_runs(tmp_path):
    import trim
    with pytest.raises(trim.StudyError, match="no sample runs"):
        trim.read_samples(tmp_path)


def test_coarse_grid_takes_every_third_point():
    assert TEMPERATURE[bench.coarse_grid(TEMPERATURE)].tolist() == list(np.arange(-40.0, 126.0, 15.0))


def test_end_code_deck_sets_the_coarse_step():
    deck = bench.tc_deck("header.spice", "cells.spice", -8, 15.0)
    lines = deck.splitlines()
    assert ".param code=-8" in lines
    assert lines[lines.index(".control") + 1] == "set tc_step = 15"
    default = bench.tc_deck("header.spice", "cells.spice", 0).splitlines()
    assert not any(line.startswith("set tc_step =") for line in default)
