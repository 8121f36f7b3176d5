import sys
from pathlib import Path

sys.path.append(str(Path(__file__).resolve().parent))

# spicedata pins numpy to one thread, so it comes first
from spicedata import (DataError, OffWorkingPoint, check_working_point, data_path, off_working_point,
                       parse_arguments, read_wrdata, require, resolve_range, run, sweep_window)

import numpy as np

SCALE = "output"
OUTPUT_LOW = 0.2
OUTPUT_HIGH = 0.9
RATIOS = {0: 1.0, 1: 4.0}
LIMITS = {"err_pct": "max", "ota2_margin_v": "min", "vfix_v": "min"}


def copy_error_pct(sweep, ratio):
    # signed, IOUT against its share of the core branch current
    if np.any(sweep["ibranch"] == 0):
        raise DataError("core branch current is zero at some point")
    return (sweep["iout"] / (ratio * sweep["ibranch"]) - 1) * 100


def measure(data, level):
    require(data, SCALE, "iout", "ibranch", "vref", "vfix")
    margins = sorted(name for name in data if name.startswith("margin_"))
    if not margins:
        raise DataError("no margin_ vectors for the OTA2 devices")
    sweep = sweep_window(data, SCALE, OUTPUT_LOW, OUTPUT_HIGH)
    vref = sweep["vref"]

    try:
        check_working_point(vref, scale=sweep[SCALE])
    except OffWorkingPoint as reason:
        return off_working_point(LIMITS, vref, reason)

    ratio = RATIOS[level]
    error = np.abs(copy_error_pct(sweep, ratio))
    figures = {
        "err_pct": float(error.max()),
        "ota2_margin_v": float(min(sweep[name].min() for name in margins)),
        "vfix_v": float(sweep["vfix"].min()),
        "vref_min_v": float(vref.min()),
        "vref_max_v": float(vref.max()),
    }
    return figures, [f"copy ratio {ratio:g} over {len(margins)} margin vectors"]


def main(argv):
    arguments = parse_arguments(argv, ["data"], with_range=True)
    level = resolve_range(arguments.range)
    return measure(read_wrdata(data_path(arguments.data, "copy.dat")), level)


if __name__ == "__main__":
    run(main)
