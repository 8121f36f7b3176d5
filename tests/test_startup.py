import numpy as np
import pytest

from spicedata import DataError

US = 1e-6
RAMP = 2 * US
FALL = 100.1 * US
RISE = 150.1 * US
RELEASE = 6.1 * US
TAU_START = 2 * US
TAU_ENABLE = 1.5 * US
MARGINS = (0.031, 0.027)
KICKS = ((8 * US, 0.9, 14e-6), (152 * US, 0.7, 9e-6))
GM_RATIOS = (0.4, 0.5)


def record(dead=False, bumps=(), leaks=(0.2e-9, 0.2e-9), margins=MARGINS, kicks=KICKS, gm_ratios=GM_RATIOS):
    time = np.round(np.arange(0, 200 * US, 0.1 * US), 12)
    vdd = 1.8 * np.clip((time - RAMP) / (5 * US), 0, 1)
    en = vdd * (1 - np.clip((time - 100 * US) / (0.2 * US), 0, 1) + np.clip((time - 150 * US) / (0.2 * US), 0, 1))

    vref = np.where(time > RAMP, 0.5 * (1 - np.exp(-(time - RAMP) / TAU_START)), 0.0)
    low = (time > FALL) & (time <= RISE)
    vref[low] = vref[time <= FALL][-1] * np.exp(-(time[low] - FALL) / (0.5 * US))
    after = time > RISE
    start = vref[low][-1]
    vref[after] = start + (0.5 - start) * (1 - np.exp(-(time[after] - RISE) / TAU_ENABLE))
    for at, deviation in bumps:
        vref[np.argmin(np.abs(time - at))] *= 1 + deviation
    ibranch = 10e-6 * vref / 0.5

    # one-sample overshoots of VREF and IOUT
    iout = 5e-6 * vref / 0.5
    for at, vref_peak, iout_peak in kicks:
        index = np.argmin(np.abs(time - at))
        vref[index] = vref_peak
        iout[index] = iout_peak

    # node A sits a known margin above the replica once each start has settled
    a = 0.7 * np.clip(vdd / 0.9, 0, 1)
    replica = a - np.where(time <= FALL, margins[0], margins[1])
    replica[low] = 0.6
    gm_pair = np.where(time <= FALL, 4e-6, 2e-6)
    gm_load = gm_pair * np.where(time <= FALL, gm_ratios[0], gm_ratios[1])

    if dead:
        vref[:] = 0.0
        ibranch[:] = 0.0
        iout[:] = 0.0

    su = vdd * (1 - np.clip((time - 6 * US) / (0.2 * US), 0, 1))
    isu = np.where(time < RELEASE, -50e-9, -leaks[0])
    isu[time > RISE] = -leaks[1]
    if dead:
        su = vdd.copy()
        isu[:] = -50e-9
    idd = np.where(low, 50e-9, 30e-6)
    idd[low & (time > FALL + 0.7 * (RISE - FALL))] = 5e-9
    return {"time": time, "vdd": vdd, "en": en, "vref": vref, "isu": isu, "ibranch": ibranch, "su": su, "idd": idd,
            "a": a, "replica": replica, "iout": iout, "gm_pair": gm_pair, "gm_load": gm_load}


def test_settling_from_the_ramp_and_from_en(scripts):
    figures, notes = scripts.startup.measure(record())
    assert not notes
    assert figures["t_start_us"] == pytest.approx(TAU_START * np.log(100) / US, abs=0.01)
    assert figures["t_enable_us"] == pytest.approx(TAU_ENABLE * np.log(100) / US, abs=0.01)


def test_release_share_and_off_current(scripts):
    figures, _ = scripts.startup.measure(record())
    assert figures["release_share"] == pytest.approx(1 - np.exp(-(RELEASE - RAMP) / TAU_START), rel=1e-3)
    assert figures["idd_off_na"] == pytest.approx(5.0, rel=1e-6)


@pytest.mark.parametrize("bumps", [((40 * US, 0.008), (180 * US, -0.004)), ((40 * US, -0.004), (180 * US, 0.008))])
def test_hold_deviation_takes_the_worst_window(scripts, bumps):
    figures, _ = scripts.startup.measure(record(bumps=bumps))
    assert figures["vref_dev_pct"] == pytest.approx(0.8, rel=1e-3)


def test_ramp_hold_window_starts_15_us_after_the_ramp_ends(scripts):
    # a 38 us ramp ends at 40 us, so a bump at 50 us is skipped and one at 60 us is held
    data = record(bumps=((50 * US, 0.03), (60 * US, 0.008)))
    slow = 1.8 * np.clip((data["time"] - RAMP) / (38 * US), 0, 1)
    data["en"] = np.where(data["time"] < 100 * US, slow, data["en"])
    data["vdd"] = slow
    figures, _ = scripts.startup.measure(data)
    assert figures["vref_dev_pct"] == pytest.approx(0.8, rel=1e-3)


def test_hold_windows_skip_the_settling_after_each_edge(scripts):
    figures, _ = scripts.startup.measure(record(bumps=((20 * US, 0.03), (170 * US, 0.03))))
    assert figures["vref_dev_pct"] < 0.01


@pytest.mark.parametrize("leaks", [(0.7e-9, 0.2e-9), (0.2e-9, 0.7e-9)])
def test_injector_current_takes_the_worst_window(scripts, leaks):
    figures, _ = scripts.startup.measure(record(leaks=leaks))
    assert figures["i_su_na"] == pytest.approx(0.7)


def test_core_stuck_at_zero_fails(scripts, run_script, write_wrdata, parse_figures):
    figures, notes = scripts.startup.measure(record(dead=True))
    assert figures["t_start_us"] == 1e6
    assert figures["t_enable_us"] == 1e6
    assert figures["i_su_na"] == 1e6
    assert figures["release_share"] == -1e6
    assert figures["vref_dev_pct"] == pytest.approx(100.0)

    write_wrdata("startup.dat", record(dead=True))
    result = run_script("startup")
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout)["t_start_us"] == 1e6


def test_missing_en_edge_is_an_error(scripts):
    data = record()
    data["en"] = data["vdd"].copy()
    with pytest.raises(DataError, match="EN falling"):
        scripts.startup.measure(data)
    data = record()
    data["en"][data["time"] > 100 * US] = 0.0
    with pytest.raises(DataError, match="EN rising"):
        scripts.startup.measure(data)


def test_missing_release_is_an_error(scripts):
    data = record()
    data["su"] = data["vdd"].copy()
    with pytest.raises(DataError, match="release"):
        scripts.startup.measure(data)


@pytest.mark.parametrize("stuck_at", [0.0, 0.2])
def test_failed_restart_after_en_fails(scripts, stuck_at):
    # a core left at zero current or in the dead zone is settled relative to itself
    data = record()
    data["vref"][data["time"] > RISE] = stuck_at
    figures, notes = scripts.startup.measure(data)
    assert figures["t_start_us"] == pytest.approx(TAU_START * np.log(100) / US, abs=0.01)
    assert figures["t_enable_us"] == 1e6
    assert figures["i_su_na"] == 1e6
    assert figures["vref_dev_pct"] == pytest.approx(100 * (1 - stuck_at / 0.5))
    assert any("enable" in note for note in notes)


@pytest.mark.parametrize("margins", [(0.031, 0.027), (0.027, 0.031)])
def test_release_margin_takes_the_worse_start(scripts, margins):
    figures, _ = scripts.startup.measure(record(margins=margins))
    assert figures["release_margin_mv"] == pytest.approx(27.0, rel=1e-6)


def test_replica_above_a_gives_a_negative_margin(scripts):
    figures, _ = scripts.startup.measure(record(margins=(-0.004, 0.027)))
    assert figures["release_margin_mv"] == pytest.approx(-4.0, rel=1e-6)


def test_margin_is_taken_settled_not_at_release(scripts):
    data = record()
    data["replica"][(data["time"] > 20 * US) & (data["time"] < 90 * US)] += 0.05
    figures, _ = scripts.startup.measure(data)
    assert figures["release_margin_mv"] == pytest.approx(27.0, rel=1e-6)


@pytest.mark.parametrize("kicks", [KICKS, ((8 * US, 0.7, 9e-6), (152 * US, 0.9, 14e-6))])
def test_peaks_take_the_larger_start(scripts, kicks):
    figures, _ = scripts.startup.measure(record(kicks=kicks))
    assert figures["vref_peak_v"] == pytest.approx(0.9)
    assert figures["iout_peak_ua"] == pytest.approx(14.0)


def test_peaks_leave_out_the_time_with_en_low(scripts):
    figures, _ = scripts.startup.measure(record(kicks=KICKS + ((120 * US, 1.5, 40e-6),)))
    assert figures["vref_peak_v"] == pytest.approx(0.9)
    assert figures["iout_peak_ua"] == pytest.approx(14.0)


@pytest.mark.parametrize("gm_ratios", [(0.4, 0.5), (0.5, 0.4)])
def test_gm_ratio_takes_the_larger_start(scripts, gm_ratios):
    figures, _ = scripts.startup.measure(record(gm_ratios=gm_ratios))
    assert figures["comp_gm_ratio"] == pytest.approx(0.5, rel=1e-9)


def test_comparator_without_pair_gm_is_an_error(scripts):
    data = record()
    data["gm_pair"][data["time"] > RISE] = 0.0
    with pytest.raises(DataError, match="pair gm"):
        scripts.startup.measure(data)


@pytest.mark.parametrize("name", ["a", "replica", "iout", "gm_pair", "gm_load"])
def test_missing_vector_is_an_error(scripts, name):
    data = record()
    del data[name]
    with pytest.raises(DataError, match=f"missing vector {name}"):
        scripts.startup.measure(data)


def test_garbled_or_missing_file_fails(run_script, write_wrdata, tmp_path):
    path = write_wrdata("startup.dat", record())
    lines = path.read_text().splitlines()
    lines[400] = lines[400].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run_script("startup")
    assert result.returncode != 0
    assert "not a number" in result.stderr

    path.unlink()
    result = run_script("startup")
    assert result.returncode != 0
    assert "no such file" in result.stderr
