import sys
from pathlib import Path

sys.path.append(str(Path(__file__).resolve().parent))
# spicedata pins numpy to one thread, so it comes first
from spicedata import (DataError, OffWorkingPoint, check_increasing, check_working_point, data_path,
                       off_working_point, parse_arguments, read_wrdata, require, run)

import numpy as np

TARGET = 0.5
CODE_LOW = -8
CODE_HIGH = 7
TEMPERATURE_LOW = -40.0
TEMPERATURE_HIGH = 125.0
TEMPERATURE_GAP = 15.0

# errors closer than this are a tie, settled as benches/trim.sp settles it
TIE = 1e-9

LIMITS = {"vref_trim_err_mv": "max", "vref_trim_worst_pct": "max", "trim_code_room": "min"}


def nearest_code(codes, vref, target=TARGET):
    kept, kept_error = None, None
    for code, value in sorted(zip(np.asarray(codes, dtype=int).tolist(), np.asarray(vref, dtype=float).tolist())):
        error = abs(value - target)
        if kept is None or error < kept_error - TIE or (abs(error - kept_error) <= TIE and abs(code) < abs(kept)):
            kept, kept_error = code, error
    return kept


def code_room(code):
    return min(code - CODE_LOW, CODE_HIGH - code)


def worst_deviation_pct(vref, target=TARGET):
    vref = np.asarray(vref, dtype=float)
    if vref.size == 0:
        raise DataError("no VREF points to take the worst deviation of")
    return float(np.max(np.abs(vref - target)) / target * 100)


def code_sweep(data):
    # the search runs code 0, a walk from it, and the two range ends, each code once, in the order run
    require(data, "code", "vref")
    order = np.argsort(data["code"], kind="stable")
    codes, vref = data["code"][order], data["vref"][order]
    listed = ", ".join(f"{code:g}" for code in codes)
    if np.any(codes != np.round(codes)) or np.any(np.diff(codes) == 0):
        raise DataError(f"the code search holds codes {listed}, not whole codes once each")
    if codes[0] < CODE_LOW or codes[-1] > CODE_HIGH:
        raise DataError(f"the code search holds codes {listed}, outside {CODE_LOW} to {CODE_HIGH}")
    missing = [code for code in (CODE_LOW, 0, CODE_HIGH) if code not in codes]
    if missing:
        raise DataError(f"the code search holds codes {listed}, without code {missing[0]:+d}")
    return codes.astype(int), vref


def check_search(codes, vref, kept):
    # VREF rises with the code, so the kept code is the nearest of all sixteen once its neighbour
    # towards 0.500 V ran and lies no nearer; a step that falls breaks the walk's premise
    if np.any(np.diff(vref) <= 0):
        raise DataError("VREF does not rise with the code over the codes searched")
    value = vref[codes == kept][0]
    neighbour = kept + 1 if value < TARGET else kept - 1
    if CODE_LOW <= neighbour <= CODE_HIGH and neighbour not in codes:
        raise DataError(f"the search kept code {kept:+d} without running code {neighbour:+d}, which lies "
                        f"towards {TARGET:g} V")


def temperature_sweep(data):
    require(data, "temperature", "code", "vref")
    temperature, code = data["temperature"], data["code"]
    if temperature.size < 2:
        raise DataError(f"the temperature sweep holds {temperature.size} point")
    if np.any(code != code[0]) or code[0] != round(code[0]):
        raise DataError("the temperature sweep does not hold one code throughout")
    check_increasing(temperature, "temperature")
    if abs(temperature[0] - TEMPERATURE_LOW) > 1e-6 or abs(temperature[-1] - TEMPERATURE_HIGH) > 1e-6:
        raise DataError(f"the temperature sweep runs {temperature[0]:g} to {temperature[-1]:g} C, not "
                        f"{TEMPERATURE_LOW:g} to {TEMPERATURE_HIGH:g} C")
    gap = float(np.max(np.diff(temperature)))
    if gap > TEMPERATURE_GAP + 1e-6:
        raise DataError(f"the temperature sweep leaves a gap of {gap:g} C")
    return int(code[0]), temperature, data["vref"]


def measure(codes_data, sweep_data):
    codes, vref = code_sweep(codes_data)
    kept, temperature, vref_sweep = temperature_sweep(sweep_data)

    try:
        check_working_point(np.concatenate([vref, vref_sweep]))
    except OffWorkingPoint as reason:
        return off_working_point(LIMITS, np.concatenate([vref, vref_sweep]), reason)

    # the deck chose the code that it swept, so check it against the same rule
    nearest = nearest_code(codes, vref)
    error = np.abs(vref - TARGET)
    if kept not in codes or error[codes == kept][0] > error[codes == nearest][0] + TIE:
        raise DataError(f"the deck swept temperature at code {kept}, but code {nearest} lies nearest "
                        f"{TARGET:g} V at 27 C")
    check_search(codes, vref, kept)

    vref_kept = float(vref[codes == kept][0])
    over_temperature = np.append(vref_sweep, vref_kept)
    span = float(vref[codes == CODE_HIGH][0] - vref[codes == CODE_LOW][0])
    figures = {
        "trim_code": kept,
        "vref_trim_err_mv": abs(vref_kept - TARGET) * 1e3,
        "vref_trim_worst_pct": worst_deviation_pct(over_temperature),
        "trim_step_mv": span / (CODE_HIGH - CODE_LOW) * 1e3,
        "vref_untrimmed_mv": (float(vref[codes == 0][0]) - TARGET) * 1e3,
        "trim_code_room": code_room(kept),
        "vref_trim_v": vref_kept,
        "vref_code_low_v": float(vref[codes == CODE_LOW][0]),
        "vref_code_high_v": float(vref[codes == CODE_HIGH][0]),
        "trim_codes_run": int(codes.size),
        "vref_trim_low_v": float(np.min(over_temperature)),
        "vref_trim_high_v": float(np.max(over_temperature)),
    }
    return figures, []


def main(argv):
    arguments = parse_arguments(argv, ["codes", "sweep"])
    return measure(read_wrdata(data_path(arguments.codes, "trim_codes.dat")),
                   read_wrdata(data_path(arguments.sweep, "trim_tc.dat")))


if __name__ == "__main__":
    run(main)
