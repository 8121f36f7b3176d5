import sys
from pathlib import Path

sys.path.append(str(Path(__file__).resolve().parent))
# spicedata pins numpy to one thread, so it comes first
from spicedata import (FAILS_MAX_LIMIT, FAILS_MIN_LIMIT, DataError, check_increasing, crossings, data_path,
                       parse_arguments, read_wrdata, require, run, settle_time, time_mean)

import numpy as np

NOMINAL_VREF = 0.5
FINAL_WINDOW = 0.04
HOLD_DELAY = 25e-6
RAMP_HOLD_DELAY = 15e-6
RAMP_THRESHOLD = 0.01
RAMP_TOP = 0.99
OFF_SHARE = 0.3
EDGE_GUARD = 1e-6
SETTLED_SPAN = 2e-6


def near_nominal(value):
    return abs(value / NOMINAL_VREF - 1) <= FINAL_WINDOW


def first_crossing(time, signal, direction, after, what):
    index, instant = crossings(time, signal, direction)
    later = instant >= after
    if not later.any():
        raise DataError(f"no {what} after {after * 1e6:.6g} us")
    first = np.flatnonzero(later)[0]
    return int(index[first]), float(instant[first])


def startup_time(time, vref, start, stop, origin, final):
    if not near_nominal(final):
        return FAILS_MAX_LIMIT, f"VREF settles at {final:.6g} V, not within 4% of {NOMINAL_VREF:g} V"
    settled = settle_time(time[start:stop + 1], vref[start:stop + 1], final)
    if settled is None:
        return FAILS_MAX_LIMIT, "VREF never settles within 1%"
    return max(settled - origin, 0.0) * 1e6, None


def hold_windows(time, ramp_end, fall, rise):
    windows = [(time >= ramp_end + RAMP_HOLD_DELAY) & (time <= fall - EDGE_GUARD), time >= rise + HOLD_DELAY]
    for inside, what in zip(windows, ["after the ramp", "after EN rises"]):
        if not inside.any():
            raise DataError(f"the hold window {what} holds no sample")
    return windows


def settled_margin(time, a, replica, ends):
    margins = [time_mean(time, a - replica, end - SETTLED_SPAN, end) for end in ends]
    return min(margins) * 1e3


def settled_gm_ratio(time, pair, load, ends):
    # the load's threshold step reaches the comparator input scaled by this ratio
    ratios = []
    for end in ends:
        pair_gm = time_mean(time, pair, end - SETTLED_SPAN, end)
        if pair_gm <= 0:
            raise DataError(f"comparator pair gm is {pair_gm:.6g} S before {end * 1e6:.6g} us")
        ratios.append(time_mean(time, load, end - SETTLED_SPAN, end) / pair_gm)
    return max(ratios)


def peak(values, windows):
    return max(np.max(values[inside]) for inside in windows)


def measure(data):
    require(data, "time", "vdd", "en", "vref", "isu", "ibranch", "su", "idd", "a", "replica", "iout", "gm_pair",
            "gm_load")
    time, vdd, vref = data["time"], data["vdd"], data["vref"]
    check_increasing(time, "time", strict=False)

    # supply ramp and enable edges
    supply = vdd[-1]
    if supply <= 0:
        raise DataError(f"final VDD is {supply:.6g} V")
    above = np.flatnonzero(vdd > RAMP_THRESHOLD * supply)
    if above.size == 0 or above[0] == 0:
        raise DataError("the record does not start before the supply ramp")
    ramp_index = above[0] - 1
    ramp_start = time[ramp_index]
    ramp_end = time[np.flatnonzero(vdd >= RAMP_TOP * supply)[0]]
    fall_index, fall = first_crossing(time, data["en"] - vdd / 2, -1, ramp_start, "EN falling edge")
    rise_index, rise = first_crossing(time, data["en"] - vdd / 2, +1, fall, "EN rising edge")

    # en pulls the core down before it crosses half supply, so the ramp record ends a guard earlier
    before_fall = np.flatnonzero(time <= fall - EDGE_GUARD)
    if before_fall.size == 0 or time[before_fall[-1]] <= ramp_start:
        raise DataError("EN falls before the supply ramp has started")
    fall_index = int(before_fall[-1])

    # settling from the ramp and from EN
    notes = []
    ramp_final = vref[fall_index]
    enable_final = vref[-1]
    start_us, note = startup_time(time, vref, ramp_index, fall_index, ramp_start, ramp_final)
    if note:
        notes.append(f"start-up: {note}")
    enable_us, note = startup_time(time, vref, rise_index, len(time) - 1, rise, enable_final)
    if note:
        notes.append(f"enable: {note}")

    # hold windows
    windows = hold_windows(time, ramp_end, fall, rise)
    deviation = max(np.max(np.abs(vref[inside] / NOMINAL_VREF - 1)) for inside in windows) * 100
    if near_nominal(ramp_final) and near_nominal(enable_final):
        injected = max(np.max(np.abs(data["isu"][inside])) for inside in windows) * 1e9
    else:
        injected = FAILS_MAX_LIMIT

    # start-up release
    if near_nominal(ramp_final):
        before = slice(0, fall_index + 1)
        injector_gate = data["su"][before] - vdd[before] / 2
        # the last release before EN falls is the one that holds; an early one at low supply can let go again
        _, instants = crossings(time[before], injector_gate, -1)
        instants = instants[instants >= ramp_start]
        if instants.size == 0:
            raise DataError(f"no start-up release after {ramp_start * 1e6:.6g} us")
        release = float(instants[-1])
        branch_final = data["ibranch"][fall_index]
        if branch_final == 0:
            raise DataError("core branch current is zero before EN falls")
        share = float(np.interp(release, time, data["ibranch"])) / branch_final
    else:
        share = FAILS_MIN_LIMIT

    # settled comparator figures and the start-up peaks
    settled = [time[fall_index], time[-1]]
    margin = settled_margin(time, data["a"], data["replica"], settled)
    gm_ratio = settled_gm_ratio(time, data["gm_pair"], data["gm_load"], settled)
    events = [(time >= ramp_start) & (time <= time[fall_index]), time >= rise]

    off_start = fall + (1 - OFF_SHARE) * (rise - fall)
    figures = {
        "t_start_us": float(start_us),
        "t_enable_us": float(enable_us),
        "vref_dev_pct": float(deviation),
        "i_su_na": float(injected),
        "release_share": float(share),
        "idd_off_na": time_mean(time, data["idd"], off_start, rise) * 1e9,
        "release_margin_mv": float(margin),
        "vref_peak_v": float(peak(vref, events)),
        "iout_peak_ua": float(peak(data["iout"], events) * 1e6),
        "comp_gm_ratio": float(gm_ratio),
    }
    return figures, notes


def main(argv):
    arguments = parse_arguments(argv, ["data"])
    return measure(read_wrdata(data_path(arguments.data, "startup.dat")))


if __name__ == "__main__":
    run(main)
