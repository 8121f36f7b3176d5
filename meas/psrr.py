import sys
from pathlib import Path

sys.path.append(str(Path(__file__).resolve().parent))
# spicedata pins numpy to one thread, so it comes first
from spicedata import (DataError, OffWorkingPoint, check_increasing, check_working_point, data_path,
                       off_working_point, parse_arguments, read_wrdata, require, run, sweep_window)

import numpy as np

SUPPLY_LOW = 1.5
SUPPLY_HIGH = 1.95
AC_FREQUENCY = 1e6
BAND = (1e3, 1e6)
LIMITS = {"dc_db": "min", "ac_1mhz_db": "min", "ac_min_db": "min", "tap_shift_uv": "max"}


def rejection_db(ac):
    # VREF against VDD, in dB below the supply
    supply = ac["vdd_re"] + 1j * ac["vdd_im"]
    response = ac["vref_re"] + 1j * ac["vref_im"]
    if np.any(supply == 0) or np.any(response == 0):
        raise DataError("zero AC response in psrr_ac")
    return -20 * np.log10(np.abs(response / supply))


def measure(dc, ac):
    require(dc, "supply", "vref", "tap")
    require(ac, "frequency", "vref_re", "vref_im", "vdd_re", "vdd_im", "vref_op")
    sweep = sweep_window(dc, "supply", SUPPLY_LOW, SUPPLY_HIGH)
    frequency = ac["frequency"]
    check_increasing(frequency, "frequency")
    tolerance = 1e-6
    if frequency[0] > BAND[0] * (1 + tolerance) or frequency[-1] < BAND[1] * (1 - tolerance):
        raise DataError(f"frequency runs {frequency[0]:.6g} to {frequency[-1]:.6g} Hz, it must cover 1 kHz to 1 MHz")
    vref = sweep["vref"]

    try:
        check_working_point(vref, scale=sweep["supply"])
        check_working_point(ac["vref_op"])
    except OffWorkingPoint as reason:
        return off_working_point(LIMITS, vref, reason)

    vref_span = vref.max() - vref.min()
    if vref_span == 0:
        raise DataError("VREF is exactly flat over the supply sweep, the rejection is unbounded")
    supply_span = sweep["supply"].max() - sweep["supply"].min()

    rejection = rejection_db(ac)
    ac_db = float(np.interp(np.log10(AC_FREQUENCY), np.log10(frequency), rejection))
    # the least rejection over the band, its edges interpolated
    inside = (frequency > BAND[0]) & (frequency < BAND[1])
    edges = np.interp(np.log10(BAND), np.log10(frequency), rejection)
    band_db = float(min(edges.min(), rejection[inside].min(initial=np.inf)))

    tap = sweep["tap"]
    figures = {
        "dc_db": float(20 * np.log10(supply_span / vref_span)),
        "ac_1mhz_db": ac_db,
        "ac_min_db": band_db,
        "tap_shift_uv": float((tap.max() - tap.min()) * 1e6),
        "vref_min_v": float(vref.min()),
        "vref_max_v": float(vref.max()),
    }
    return figures, []


def main(argv):
    arguments = parse_arguments(argv, ["dc", "ac"])
    dc = read_wrdata(data_path(arguments.dc, "psrr_dc.dat"))
    ac = read_wrdata(data_path(arguments.ac, "psrr_ac.dat"))
    return measure(dc, ac)


if __name__ == "__main__":
    run(main)
