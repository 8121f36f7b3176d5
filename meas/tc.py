import sys
from pathlib import Path

sys.path.append(str(Path(__file__).resolve().parent))
# spicedata pins numpy to one thread, so it comes first
from spicedata import (OffWorkingPoint, box_tc_ppm, check_working_point, data_path, off_working_point,
                       parse_arguments, read_wrdata, require, run, sweep_window)

import numpy as np

SCALE = "temperature"
TEMPERATURE_LOW = -40.0
TEMPERATURE_HIGH = 125.0
LIMITS = {"vref_tc_ppm": "max", "ota1_tail_margin_v": "min"}


def measure(data):
    require(data, SCALE, "vref", "tail", "tail_vdsat")
    sweep = sweep_window(data, SCALE, TEMPERATURE_LOW, TEMPERATURE_HIGH)
    temperature, vref = sweep[SCALE], sweep["vref"]

    try:
        check_working_point(vref, scale=temperature)
    except OffWorkingPoint as reason:
        return off_working_point(LIMITS, vref, reason)

    figures = {
        "vref_tc_ppm": box_tc_ppm(temperature, vref),
        "ota1_tail_margin_v": float(np.min(sweep["tail"] - sweep["tail_vdsat"])),
        "vref_min_v": float(vref.min()),
        "vref_max_v": float(vref.max()),
    }
    return figures, []


def main(argv):
    arguments = parse_arguments(argv, ["data"])
    return measure(read_wrdata(data_path(arguments.data, "tc.dat")))


if __name__ == "__main__":
    run(main)
