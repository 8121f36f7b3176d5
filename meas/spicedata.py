import argparse
import math
import os
import sys
from pathlib import Path

# openblas starts a thread per core on import; the scripts run one thread each
os.environ["OPENBLAS_NUM_THREADS"] = "1"
os.environ["OMP_NUM_THREADS"] = "1"

import numpy as np

FAILS_MAX_LIMIT = 1e6
FAILS_MIN_LIMIT = -1e6


class DataError(Exception):
    pass


class OffWorkingPoint(DataError):
    pass


def _is_float(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_wrdata(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DataError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise DataError(f"{path}: not a text file") from None
    except OSError as error:
        raise DataError(f"{path}: {error.strerror}") from None

    if not text.strip():
        raise DataError(f"{path}: empty file")

    # ngspice ends every line it writes, so a missing final newline means the
    # file was cut short, possibly inside a number that still parses
    if not text.endswith("\n"):
        raise DataError(f"{path}: last line is not terminated, the file is truncated")

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]

    header_number, names = lines[0]
    if any(_is_float(name) for name in names):
        raise DataError(f"{path}: line {header_number} holds numbers, not vector names (wr_vecnames unset?)")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise DataError(f"{path}: duplicated vector names {', '.join(repeated)} (a complex vector?)")

    if len(lines) < 2:
        raise DataError(f"{path}: no data rows")

    rows = []
    for number, tokens in lines[1:]:
        if len(tokens) != len(names):
            raise DataError(f"{path}: line {number} has {len(tokens)} values, the header names {len(names)}")
        bad = [token for token in tokens if not _is_float(token)]
        if bad:
            raise DataError(f"{path}: line {number} holds {bad[0]!r}, not a number")
        values = [float(token) for token in tokens]
        if not all(math.isfinite(value) for value in values):
            raise DataError(f"{path}: line {number} holds a non-finite value")
        rows.append(values)

    table = np.array(rows, dtype=float)
    return {name: table[:, column].copy() for column, name in enumerate(names)}


def require(data, *names):
    missing = [name for name in names if name not in data]
    if missing:
        raise DataError(f"missing vector {', '.join(missing)} (have {', '.join(data)})")


def check_working_point(vref, nominal=0.5, window=0.2, scale=None):
    vref = np.asarray(vref, dtype=float)
    if vref.size == 0:
        raise DataError("no VREF points to check the working point on")
    deviation = np.abs(vref / nominal - 1)
    worst = int(np.argmax(deviation))
    if deviation[worst] > window:
        where = f"point {worst}" if scale is None else f"sweep value {scale[worst]:.6g}"
        raise OffWorkingPoint(
            f"VREF {vref[worst]:.6g} V at {where} is outside {nominal:g} V +/- {window * 100:g}%"
        )


def sweep_window(data, scale, low, high):
    values = data[scale]
    tolerance = 1e-6 * max(abs(low), abs(high), 1.0)
    if values.min() > low + tolerance or values.max() < high - tolerance:
        raise DataError(
            f"{scale} runs {values.min():.6g} to {values.max():.6g}, it must cover {low:g} to {high:g}"
        )
    keep = (values >= low - tolerance) & (values <= high + tolerance)
    return {name: column[keep] for name, column in data.items()}


def box_tc_ppm(temperature, vref):
    # (max - min) over mean times the temperature span
    temperature = np.asarray(temperature, dtype=float)
    vref = np.asarray(vref, dtype=float)
    return float((vref.max() - vref.min()) / (vref.mean() * (temperature.max() - temperature.min())) * 1e6)


def check_increasing(values, name, strict=True):
    steps = np.diff(values)
    if np.any(steps <= 0 if strict else steps < 0):
        raise DataError(f"{name} does not increase monotonically")


def crossings(time, signal, direction):
    # direction +1 rising, -1 falling; gives the index before each crossing and its time
    if direction > 0:
        index = np.flatnonzero((signal[:-1] < 0) & (signal[1:] >= 0))
    else:
        index = np.flatnonzero((signal[:-1] > 0) & (signal[1:] <= 0))
    fraction = signal[index] / (signal[index] - signal[index + 1])
    return index, time[index] + fraction * (time[index + 1] - time[index])


def time_mean(time, values, start, stop):
    # weight by time because transient steps are not uniform
    if not time[0] <= start < stop <= time[-1]:
        raise DataError(f"window {start:.6g} to {stop:.6g} s lies outside the record")
    inside = (time > start) & (time < stop)
    if not inside.any():
        raise DataError(f"no sample between {start:.6g} and {stop:.6g} s")
    segment_time = np.concatenate(([start], time[inside], [stop]))
    segment = np.interp(segment_time, time, values)
    return float(np.trapezoid(segment, segment_time) / (stop - start))


def settle_time(time, values, final, tolerance=0.01):
    # instant the values last enter final +/- tolerance, interpolated on the band edge
    band = tolerance * abs(final)
    outside = np.flatnonzero(np.abs(values - final) > band)
    if outside.size == 0:
        return float(time[0])
    last = outside[-1]
    if last == len(values) - 1:
        return None
    edge = final + band if values[last] > final else final - band
    fraction = (edge - values[last]) / (values[last + 1] - values[last])
    return float(time[last] + fraction * (time[last + 1] - time[last]))


def failing_values(limits):
    return {name: FAILS_MAX_LIMIT if kind == "max" else FAILS_MIN_LIMIT for name, kind in limits.items()}


def off_working_point(limits, vref, reason):
    figures = failing_values(limits)
    figures["vref_min_v"] = float(np.min(vref))
    figures["vref_max_v"] = float(np.max(vref))
    return figures, [f"off the working point: {reason}"]


def data_path(argument, filename):
    if argument:
        return Path(argument)
    return Path(os.environ.get("SIGNOFF_DIR", ".")) / filename


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise DataError(message)


def parse_arguments(argv, files, with_range=False):
    parser = _Parser(add_help=False)
    for name in files:
        parser.add_argument(name, nargs="?")
    if with_range:
        parser.add_argument("--range")
    return parser.parse_args(argv)


def resolve_range(option):
    level = option if option is not None else os.environ.get("SIGNOFF_RANGE")
    if level is None:
        raise DataError("range unknown: set SIGNOFF_RANGE or pass --range")
    try:
        value = float(level)
    except ValueError:
        value = None
    if value not in (0.0, 1.0):
        raise DataError(f"range {level!r} is neither 0 nor 1")
    return int(value)


def format_figures(figures, notes=()):
    lines = []
    for note in notes:
        if " = " in note:
            raise ValueError(f"note reads like a figure: {note}")
        lines.append(note)
    for name, value in figures.items():
        if not math.isfinite(value):
            raise DataError(f"{name} came out as {value}")
        lines.append(f"{name} = {value:.6g}")
    return lines


def run(measure):
    script = Path(sys.argv[0]).name
    try:
        figures, notes = measure(sys.argv[1:])
        lines = format_figures(figures, notes)
    except DataError as error:
        message = " ".join(str(error).split())
        print(f"{script}: {message}", file=sys.stderr)
        sys.exit(1)
    print("\n".join(lines))
