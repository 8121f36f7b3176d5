import re
import sys
from pathlib import Path

sys.path.append(str(Path(__file__).resolve().parent))
# spicedata pins numpy to one thread, so it comes first
from spicedata import (DataError, OffWorkingPoint, check_increasing, check_working_point, data_path,
                       off_working_point, parse_arguments, read_wrdata, require, run)

import numpy as np

SPOTS = {"vref_10hz_nv": 10.0, "vref_1khz_nv": 1e3, "vref_100khz_nv": 1e5}
VREF_BAND = (10.0, 1e6)
VREF_LOW_BAND = (0.1, 10.0)
IOUT_SPOT = 1e3
IOUT_BAND = (10.0, 1e6)
LARGEST_SHARES = 6
LIMITS = {"vref_10hz_nv": "max", "vref_1khz_nv": "max", "vref_100khz_nv": "max", "vref_rms_lf_uv": "max",
          "vref_rms_uv": "max", "iout_1khz_pa": "max", "iout_rms_na": "max"}

# one line of ngspice's print of the integrated noise plot: onoise_total.m.PATH for a MOS device,
# onoise_total_q.PATH and onoise_total_r.PATH inside subcircuits, onoise_total_NAME at the top level
SHARE = re.compile(r"^onoise_total(?:\.(?P<mos>m)\.|_(?P<kind>[a-z])\.|_)(?P<device>\S+?)\s*=\s*(?P<value>\S+)\s*$")
COMPONENT = re.compile(r"(\.(1overf|id|ig[bsd]|rb[a-z]{2}|r[dsg])|_(1overf|thermal|ic|ib|rb|rc|re))$")


def spectrum(data, name):
    require(data, "frequency", name)
    frequency, density = data["frequency"], data[name]
    check_increasing(frequency, "frequency")
    if frequency[0] <= 0:
        raise DataError("frequency must be positive")
    if np.any(density <= 0):
        raise DataError(f"{name} is not positive everywhere")
    return frequency, density


def covers(frequency, low, high, what):
    tolerance = 1e-6
    if frequency[0] > low * (1 + tolerance) or frequency[-1] < high * (1 - tolerance):
        raise DataError(f"{what} runs {frequency[0]:.6g} to {frequency[-1]:.6g} Hz, it must cover "
                        f"{low:g} to {high:g} Hz")


def spot(frequency, density, at):
    covers(frequency, at, at, "the spectrum")
    return float(10 ** np.interp(np.log10(at), np.log10(frequency), np.log10(density)))


def band_rms(frequency, density, low, high):
    # power density times f, integrated over ln f: exact for 1/f, within 0.1% for white at 20 points a decade
    covers(frequency, low, high, "the spectrum")
    inside = (frequency > low) & (frequency < high)
    edges = np.concatenate(([low], frequency[inside], [high]))
    level = np.concatenate(([spot(frequency, density, low)], density[inside], [spot(frequency, density, high)]))
    return float(np.sqrt(np.trapezoid(level ** 2 * edges, np.log(edges))))


def device_shares(text):
    # each device's integrated noise with its components left out; poly resistors must be among them
    shares = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("onoise_total"):
            continue
        match = SHARE.match(line)
        if match is None:
            if line.split("=")[0].strip() == "onoise_total":
                continue
            raise DataError(f"device summary line {number} does not parse: {line.strip()!r}")
        if COMPONENT.search(match["device"]):
            continue
        try:
            value = float(match["value"])
        except ValueError:
            raise DataError(f"device summary line {number} holds {match['value']!r}, not a number") from None
        kind = match["mos"] or match["kind"] or match["device"][0]
        shares[(kind, match["device"])] = value
    if not shares:
        raise DataError("the device summary lists no device")
    resistors = [value for (kind, _), value in shares.items() if kind == "r"]
    if not resistors:
        raise DataError("the device summary lists no resistor")
    if max(resistors) <= 0:
        raise DataError("no resistor makes noise in the device summary (KLU in use?)")
    return shares


def measure(vref_data, iout_data, operating, devices):
    require(operating, "vref_op", "iout_op")
    try:
        check_working_point(operating["vref_op"])
    except OffWorkingPoint as reason:
        return off_working_point(LIMITS, operating["vref_op"], reason)

    frequency, density = spectrum(vref_data, "vref_density")
    figures = {name: spot(frequency, density, at) * 1e9 for name, at in SPOTS.items()}
    figures["vref_rms_lf_uv"] = band_rms(frequency, density, *VREF_LOW_BAND) * 1e6
    figures["vref_rms_uv"] = band_rms(frequency, density, *VREF_BAND) * 1e6

    frequency, density = spectrum(iout_data, "iout_density")
    figures["iout_1khz_pa"] = spot(frequency, density, IOUT_SPOT) * 1e12
    figures["iout_rms_na"] = band_rms(frequency, density, *IOUT_BAND) * 1e9

    shares = device_shares(devices)
    largest = sorted(shares.items(), key=lambda item: -item[1])[:LARGEST_SHARES]
    notes = ["largest vref noise shares over the run's span: "
             + ", ".join(f"{device} {value * 1e6:.3g} uV" for (_, device), value in largest)]
    return figures, notes


def read_text(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise DataError(f"{path}: no such file") from None


def main(argv):
    arguments = parse_arguments(argv, ["vref", "iout", "operating", "devices"])
    vref = read_wrdata(data_path(arguments.vref, "noise_vref.dat"))
    iout = read_wrdata(data_path(arguments.iout, "noise_iout.dat"))
    operating = read_wrdata(data_path(arguments.operating, "noise_op.dat"))
    devices = read_text(data_path(arguments.devices, "noise_vref_devices.txt"))
    return measure(vref, iout, operating, devices)


if __name__ == "__main__":
    run(main)
