import argparse
import csv
import fnmatch
import hashlib
import json
import math
import os
import re
import shutil
import sys
import tempfile
import tomllib
from contextlib import contextmanager
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.append(str(ROOT / "meas"))

# spicedata pins numpy to one thread, so it comes first
from spicedata import DataError, check_increasing, read_wrdata, require, sweep_window
import copy_error
import func as func_bench
import noise as noise_bench
import psrr as psrr_bench
import vref_trim
import tc as tc_bench

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from PIL import Image

CONFIGURATIONS = ["tacref", "pex", "core", "ota", "rnet", "rout", "bias", "startup"]
MAIN = "tacref"
PLOT_LIMIT = 100 * 1024
PICTURES = ROOT / "doc"
TOP_NETLIST = ROOT / "spice" / "tacref.spice"
PARASITICS = {"c": ("C", "capacitance"), "rc": ("RC", "resistance and capacitance")}
RANGE_CURRENT = {0: "5 uA", 1: "20 uA"}
COLOURS = ["tab:green", "tab:blue", "tab:red", "tab:purple", "tab:orange"]
DATE_KEYS = ["date", "started", "finished", "time", "timestamp"]
STRETCH_NOTE = re.compile(r"stretch row (\S+), (met|missed)[^:]*: (.*)$")

PINS = [
    ("VDD", "supply", "positive supply"),
    ("VSS", "ground", "0 V"),
    ("EN", "input", "high enables; low pulls G to VDD and NB to VSS, which cuts every branch"),
    ("RANGE", "input", "low selects 5 uA at IOUT, high selects 20 uA"),
    ("TRIM3", "input", "trim code bit 3, the sign of the two's complement code; all TRIM pins low is the untrimmed design"),
    ("TRIM2", "input", "trim code bit 2"),
    ("TRIM1", "input", "trim code bit 1"),
    ("TRIM0", "input", "trim code bit 0, one step of about 1.5 mV on VREF"),
    ("VREF", "output", "0.500 V reference, drives a gate with no DC load"),
    ("IOUT", "output", "sources 5 or 20 uA into the receiving bias node"),
]

DESIGN = (
    "tacref, the bias reference hard IP of a SKY130 sub-GHz radio, is a Banba current-mode bandgap whose "
    "cascoded pfet_01v8_lvt mirrors copy one branch current into a voltage output resistor (VREF = 0.500 V, filtered by a MIM capacitor) "
    "and into a sourced reference current IOUT of 5 or 20 uA, selected by RANGE. A second amplifier forces "
    "the output mirror's drain to track the core mirror's drain, so IOUT keeps its ratio to the branch "
    "current while the receiving bias node swings. A 4-bit trim of the PTAT ratio on TRIM3 to TRIM0 sets VREF at "
    "27 C, every row is judged untrimmed at code 0, and the IP has no logic and is powered down by EN."
)


class DatasheetError(Exception):
    pass


@contextmanager
def reading(path):
    try:
        yield
    except DataError as error:
        message = " ".join(str(error).split())
        raise DatasheetError(message if str(path) in message else f"{path}: {message}") from None


def shown(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def number(value):
    return f"{value:.4g}"


def words(parts):
    return parts[0] if len(parts) == 1 else ", ".join(parts[:-1]) + " and " + parts[-1]


def cell_text(text):
    return str(text).replace("|", "\\|")


# configurations and pending list

def load_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise DatasheetError(f"{shown(path)}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{shown(path)}: {error}") from None


def load_configuration(name):
    configuration = load_toml(ROOT / "signoff" / f"{name}.toml")
    includes = configuration.pop("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        for key, value in load_toml(ROOT / include).items():
            if isinstance(value, list):
                configuration[key] = value + configuration.get(key, [])
            elif isinstance(value, dict):
                configuration[key] = {**value, **configuration.get(key, {})}
            else:
                configuration.setdefault(key, value)
    for key in ("library", "corner", "spec"):
        if key not in configuration:
            raise DatasheetError(f"signoff/{name}.toml has no {key}")
    return configuration


def cell_entry(configuration, name):
    return next((cell for cell in configuration.get("cell", []) if cell["name"] == name), {})


def layout_of(configuration, name):
    layout = cell_entry(configuration, name).get("layout", configuration["library"].get("layout"))
    return layout.replace("{cell}", name) if layout else None


def extracted_cells(configuration):
    library = configuration["library"]
    extracted = {}
    for name in library.get("cells", []):
        if not layout_of(configuration, name):
            continue
        # signoff extracts capacitance alone where neither the cell nor the library names parasitics
        parasitics = cell_entry(configuration, name).get("parasitics", library.get("parasitics")) or "c"
        if parasitics not in PARASITICS:
            raise DatasheetError(f"{name} has a layout but parasitics {parasitics!r}, not c or rc")
        extracted[name] = parasitics
    return extracted


def extracted_groups(configuration):
    groups = {}
    for name, kind in extracted_cells(configuration).items():
        groups.setdefault(kind, []).append(name)
    return groups


def netlist_label(configuration):
    groups = extracted_groups(configuration)
    if not groups:
        return "schematic"
    return "extracted " + ", ".join(f"{words(names)} ({PARASITICS[kind][0]})" for kind, names in groups.items())


def netlist_words(configuration):
    cells = configuration["library"]["cells"]
    groups = extracted_groups(configuration)
    if len(cells) == 1 and groups:
        return f"{cells[0]} alone, from its layout extracted with {PARASITICS[next(iter(groups))][1]}"
    parts = [f"{words(names)} extracted with {PARASITICS[kind][1]}" for kind, names in groups.items()]
    plain = [name for name in cells if name not in extracted_cells(configuration)]
    if plain:
        parts.append(f"{words(plain)} from {'its schematic' if len(plain) == 1 else 'their schematics'}")
    return ", ".join(parts)


def row_source(spec, configuration, label):
    source = spec["figure"].split(".")[0]
    if source == "model":
        return "model"
    if source in configuration["library"]["cells"]:
        return "drawn layout"
    return label


def load_pending():
    path = ROOT / "signoff" / "pending"
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{shown(path)}: no such file") from None
    rows = []
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise DatasheetError(f"signoff/pending: row {parts[0]!r} gives no reason")
        rows.append((parts[0], parts[1].strip()))
    return rows


def pending_reason(pending, configuration, check, item):
    for key, reason in pending:
        parts = key.split(":")
        if len(parts) < 2:
            continue
        if not fnmatch.fnmatchcase(configuration, parts[0]) or parts[1] != check:
            continue
        if len(parts) == 2 or fnmatch.fnmatchcase(item, parts[2]):
            return reason
    return None


# signoff reports

def load_report(build, name):
    path = build / name / "report.json"
    if not path.exists():
        raise DatasheetError(f"{shown(path)}: no such file; signoff run signoff/{name}.toml makes it")
    try:
        report = json.loads(path.read_text())
        verdict = report["verdict"]
        items = report["checks"]["spec"]["items"]
        report["figures"]
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{shown(path)}: not readable as JSON ({error})") from None
    except (KeyError, TypeError) as error:
        raise DatasheetError(f"{shown(path)}: no {error} in the report") from None
    if verdict == "PARTIAL":
        raise DatasheetError(f"{shown(path)} is from a partial run (--only); run signoff run signoff/{name}.toml whole")
    if report.get("name") != name:
        raise DatasheetError(f"{shown(path)} belongs to {report.get('name')!r}, not {name}")
    for item in items:
        if "name" not in item or "status" not in item or "text" not in item:
            raise DatasheetError(f"{shown(path)}: a spec item lacks its name, status or text")
    report["path"] = path
    return report


def load_values(build, name):
    path = build / name / "spec" / "values.csv"
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except FileNotFoundError:
        raise DatasheetError(f"{shown(path)}: no such file") from None
    except (UnicodeDecodeError, csv.Error) as error:
        raise DatasheetError(f"{shown(path)}: {error}") from None
    values = {}
    for line, row in enumerate(rows, 2):
        try:
            value = float(row["value"])
            where = row["where"]
            netlist = row["netlist"]
            values.setdefault(row["row"], []).append((where, value, netlist))
        except (KeyError, TypeError, ValueError):
            raise DatasheetError(f"{shown(path)}: line {line} is not a row, where, value, unit, netlist record") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{shown(path)}: line {line} holds a non-finite value")
    return values


def report_date(report):
    for key in DATE_KEYS:
        if report.get(key):
            return str(report[key])
    return None


def report_rows(report, configuration):
    # stretch rows are not spec items; signoff prints each as a note with its value and worst corner
    rows = {item["name"]: dict(item) for item in report["checks"]["spec"]["items"]}
    for note in report["checks"]["spec"].get("notes", []):
        match = STRETCH_NOTE.match(note)
        if match:
            rows[match.group(1)] = {"name": match.group(1), "status": "pass" if match.group(2) == "met" else "fail",
                                    "text": match.group(3)}
    order = [spec["name"] for spec in configuration["spec"]]
    return sorted((row for row in rows.values() if row["name"] in order), key=lambda row: order.index(row["name"]))


def spec_notes(report, configuration):
    # signoff repeats each row's reason as a note, and the table already gives the stretch rows
    reasons = {f"{spec['name']}: {spec['reason']}" for spec in configuration["spec"] if "reason" in spec}
    return [note for note in report["checks"]["spec"].get("notes", [])
            if note not in reasons and not STRETCH_NOTE.match(note)]


def unconfigured_items(report, configuration):
    configured = {spec["name"] for spec in configuration["spec"]}
    return [item for item in report["checks"]["spec"]["items"] if item["name"] not in configured]


def check_complete(name, configuration, report, values):
    rows = {row["name"]: row for row in report_rows(report, configuration)}
    for spec in configuration["spec"]:
        if spec["name"] not in rows:
            raise DatasheetError(f"{shown(report['path'])} has no row {spec['name']} of signoff/{name}.toml; "
                                 f"the run is older than the configuration")
    for row in rows.values():
        if row["status"] == "pass":
            if f"spec.{row['name']}" not in report["figures"]:
                raise DatasheetError(f"{shown(report['path'])}: row {row['name']} passed but has no figure")
            if row["name"] not in values:
                raise DatasheetError(f"{name}/spec/values.csv has no value for row {row['name']}")


# row tables

def limit_text(spec):
    unit = spec.get("unit", "")
    if "min" in spec and "max" in spec:
        text = f"{spec['min']:g} to {spec['max']:g}"
    elif "max" in spec:
        text = f"at most {spec['max']:g}"
    elif "min" in spec:
        text = f"at least {spec['min']:g}"
    else:
        raise DatasheetError(f"row {spec['name']} has neither min nor max")
    return f"{text} {unit}".strip()


def place_text(where):
    where = re.sub(r" (?=temp=|range=|sample )", ", ", where.strip())
    where = re.sub(r"temp=(-?[0-9.]+)", r"\1 C", where)
    return re.sub(r"range=([01])", lambda match: f"{RANGE_CURRENT[int(match.group(1))]} range", where)


def worst_place(item):
    match = re.search(r"\) at ([^;]+)", item["text"])
    return place_text(match.group(1)) if match else "no run"


def spread_text(entries):
    if len(entries) == 1:
        return "one figure"
    numbers = [value for _, value, _ in entries]
    return f"{number(min(numbers))} to {number(max(numbers))} over {len(entries)} runs"


def row_lines(name, configuration, report, values, pending):
    specs = {spec["name"]: spec for spec in configuration["spec"]}
    label = netlist_label(configuration)
    lines = ["| row | limit | result | worst at | spread | stretch | source | status |",
             "|---|---|---|---|---|---|---|---|"]
    for item in report_rows(report, configuration):
        spec = specs[item["name"]]
        figure = report["figures"].get(f"spec.{item['name']}")
        result = "not measured" if figure is None else f"{number(figure)} {spec.get('unit', '')}".strip()
        entries = values.get(item["name"])
        spread = spread_text(entries) if entries else "no run"
        reason = pending_reason(pending, name, "spec", item["name"])
        if reason:
            status = f"open: {reason}"
        elif item["status"] == "pass":
            status = "met"
        elif item["status"] == "fail":
            status = "missed"
        else:
            status = item["status"]
        stretch = "yes" if spec.get("stretch") else "no"
        source = row_source(spec, configuration, label)
        cells = [item["name"], limit_text(spec), result, worst_place(item), spread, stretch, source, status]
        lines.append("| " + " | ".join(cell_text(cell) for cell in cells) + " |")
    return lines


def check_lines(report, configuration):
    lines = ["| check | status | items |", "|---|---|---|"]
    for item in unconfigured_items(report, configuration):
        lines.append(f"| spec, {item['name']} | {item['status']} | {cell_text(item['text'])} |")
    for check, entry in report["checks"].items():
        if check == "spec":
            continue
        status = entry.get("status", "unknown")
        if entry.get("items"):
            text = "; ".join(f"{item['name']}: {item['text']}" for item in entry["items"])
        else:
            text = "; ".join(entry.get("notes", [])) or "no items"
        lines.append(f"| {check} | {status} | {cell_text(text)} |")
    return lines


# bench decks

def with_unit(value, unit):
    match = re.fullmatch(r"([0-9.]+)(meg|[fpnumk]?)", value)
    if not match:
        raise DatasheetError(f"cannot read the value {value!r} of a testbench element")
    prefix = {"meg": "M"}.get(match.group(2), match.group(2))
    return f"{match.group(1)} {prefix}{unit}"


def deck_loads(path, held=None):
    elements = []
    for line in path.read_text().splitlines():
        tokens = line.lower().split()
        if len(tokens) >= 4 and not line.startswith(("*", "+", ".")):
            elements.append(tokens)

    # a 0 V source out of IOUT is a current probe, and the load sits behind it
    loaded = {"iout"} | {tokens[2] for tokens in elements
                         if tokens[0][0] == "v" and tokens[1] == "iout" and tokens[3:] == ["0"]}

    vdd, control, vref, iout = set(), set(), set(), set()
    for tokens in elements:
        kind, nodes = tokens[0][0], tokens[1:3]
        if kind == "r" and nodes[1].endswith("vdd"):
            vdd.add(with_unit(tokens[3], "ohm"))
        elif kind == "r" and nodes[1].endswith(("en", "range")):
            control.add(with_unit(tokens[3], "ohm"))
        elif kind == "c" and nodes[0].endswith("vref") and nodes[1] == "0":
            vref.add(with_unit(tokens[3], "F"))
        elif kind == "x" and nodes[0] == nodes[1] and (nodes[0] in loaded or nodes[0].endswith("iout")):
            model = tokens[5].replace("sky130_fd_pr__", "")
            size = dict(token.split("=") for token in tokens[6:] if "=" in token)
            iout.add(f"{model} diode, W/L {size['w']}/{size['l']} um")
        elif kind == "v" and nodes[0] == "iout" and tokens[3:] != ["0"]:
            if held is None:
                raise DatasheetError(f"{shown(path)} holds IOUT with {tokens[0]}, and no run of it was read")
            iout.add(f"held at {held[0]:g} to {held[1]:g} V")
    for what, found in (("VDD source", vdd), ("VREF load", vref), ("IOUT load", iout)):
        if not found:
            raise DatasheetError(f"{shown(path)}: no {what} found")
    return [", ".join(sorted(found)) if found else "none" for found in (vdd, control, vref, iout)]


def pin_check():
    match = re.search(r"^\.subckt\s+tacref\s+(.*)$", TOP_NETLIST.read_text(), re.MULTILINE | re.IGNORECASE)
    if not match:
        raise DatasheetError(f"{shown(TOP_NETLIST)} has no .subckt tacref")
    ports = match.group(1).split()
    if ports != [pin for pin, _, _ in PINS]:
        raise DatasheetError(f"tacref's ports are {' '.join(ports)}, the pin table lists "
                             f"{' '.join(pin for pin, _, _ in PINS)}")


# bench data

def run_path(build, name, bench, folder, filename):
    return build / name / "spec" / bench / folder / filename


def read_run(path, *vectors):
    with reading(path):
        data = read_wrdata(path)
        require(data, *vectors)
    return data


def corner_names(configuration):
    return [corner["name"] for corner in configuration["corner"]]


def spec_of(configuration, row):
    for spec in configuration["spec"]:
        if spec["name"] == row:
            return spec
    raise DatasheetError(f"the configuration has no row {row}")


def read_model(build, corners):
    curves = {}
    for corner in corners:
        path = run_path(build, MAIN, "model", corner, "model.dat")
        if not path.exists():
            raise DatasheetError(f"the model bench data is missing: no {shown(path)}; the model bench is not "
                                 f"built yet (signoff/pending), so the model plot cannot be drawn")
        data = read_run(path, "temp", "vref_transistors", "vref_model")
        with reading(path):
            check_increasing(data["temp"], "temp")
            data = sweep_window(data, "temp", tc_bench.TEMPERATURE_LOW, tc_bench.TEMPERATURE_HIGH)
        curves[corner] = (data["temp"], data["vref_transistors"], data["vref_model"])
    return curves


def read_temperature(build, name, corners):
    curves = {}
    for corner in corners:
        path = run_path(build, name, "tc", corner, "tc.dat")
        data = read_run(path, tc_bench.SCALE, "vref")
        with reading(path):
            check_increasing(data[tc_bench.SCALE], tc_bench.SCALE)
        curves[corner] = (data[tc_bench.SCALE], data["vref"])
    return curves


def read_copy(build, corners):
    curves, held = {}, []
    for level, ratio in copy_error.RATIOS.items():
        for corner in corners:
            path = run_path(build, MAIN, "copy", f"{corner}_range_{level}", "copy.dat")
            data = read_run(path, copy_error.SCALE, "iout", "ibranch")
            with reading(path):
                check_increasing(data[copy_error.SCALE], copy_error.SCALE)
                sweep = sweep_window(data, copy_error.SCALE, copy_error.OUTPUT_LOW, copy_error.OUTPUT_HIGH)
                error = copy_error.copy_error_pct(sweep, ratio)
            curves[level, corner] = (sweep[copy_error.SCALE], error)
            held += [data[copy_error.SCALE].min(), data[copy_error.SCALE].max()]
    return curves, (min(held), max(held))


def read_rejection(build, corners):
    curves = {}
    for corner in corners:
        path = run_path(build, MAIN, "psrr", corner, "psrr_ac.dat")
        data = read_run(path, "frequency", "vref_re", "vref_im", "vdd_re", "vdd_im")
        with reading(path):
            check_increasing(data["frequency"], "frequency")
            curves[corner] = (data["frequency"], psrr_bench.rejection_db(data))
    return curves


def read_noise(build, corners):
    curves = {}
    for corner in corners:
        path = run_path(build, MAIN, "noise", corner, "noise_vref.dat")
        data = read_run(path)
        with reading(path):
            frequency, density = noise_bench.spectrum(data, "vref_density")
            noise_bench.covers(frequency, *noise_bench.VREF_BAND, "the spectrum")
        curves[corner] = (frequency, density * 1e9)
    return curves


def read_startup(build, corners, temperatures):
    curves = {}
    for corner in corners:
        for temperature in temperatures:
            path = run_path(build, MAIN, "startup", f"{corner}_temp_{temperature:g}", "startup.dat")
            data = read_run(path, "time", "vdd", "en", "vref", "iout")
            with reading(path):
                check_increasing(data["time"], "time", strict=False)
            curves[corner, temperature] = data
    return curves


def read_spread(build, corner, samples):
    vref = []
    for sample in range(1, samples + 1):
        path = run_path(build, MAIN, "func", f"{corner}_sample_{sample}", "func.dat")
        data = read_run(path)
        with reading(path):
            figures, notes = func_bench.measure(data, None)
        off = [note for note in notes if "working point" in note]
        if off:
            raise DatasheetError(f"{shown(path)}: {off[0]}")
        vref.append(figures["vref_v"])
    return np.array(vref)


def read_trim(build, corners, corner, samples):
    steps = {}
    for name in corners:
        path = run_path(build, MAIN, "trim", name, "trim_codes.dat")
        with reading(path):
            steps[name] = vref_trim.code_sweep(read_wrdata(path))
    untrimmed, trimmed, curves = [], [], []
    for sample in range(1, samples + 1):
        folder = f"{corner}_sample_{sample}"
        codes_path = run_path(build, MAIN, "trim", folder, "trim_codes.dat")
        sweep_path = run_path(build, MAIN, "trim", folder, "trim_tc.dat")
        with reading(codes_path):
            codes, vref = vref_trim.code_sweep(read_wrdata(codes_path))
        with reading(sweep_path):
            kept, temperature, swept = vref_trim.temperature_sweep(read_wrdata(sweep_path))
        untrimmed.append(vref[codes == 0][0])
        trimmed.append(vref[codes == kept][0])
        curves.append((kept, temperature, swept))
    return steps, np.array(untrimmed), np.array(trimmed), curves


# plots

def colour(corners, corner):
    return COLOURS[corners.index(corner) % len(COLOURS)]


def finish_pair(upper, lower, upper_label, lower_label, x_label, columns):
    upper.set_ylabel(upper_label)
    lower.set_ylabel(lower_label)
    lower.set_xlabel(x_label)
    for axes in (upper, lower):
        axes.grid(alpha=0.3)
    upper.legend(fontsize=7, ncol=columns)


def plot_temperature(corners, runs):
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for corner in corners:
        for (name, curves), style in zip(runs.items(), ["-", "--"]):
            temperature, vref = curves[corner]
            axes.plot(temperature, vref, color=colour(corners, corner), linestyle=style, label=f"{corner}, {name}")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("VREF (V)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, ncol=2)
    return figure


def plot_copy(corners, curves):
    figure, panes = plt.subplots(1, 2, figsize=(7.2, 3.4), sharey=False)
    for pane, (level, current) in zip(panes, RANGE_CURRENT.items()):
        for corner in corners:
            voltage, error = curves[level, corner]
            pane.plot(voltage, error, color=colour(corners, corner), label=corner)
        pane.set_title(f"{current} range", fontsize=10)
        pane.set_xlabel("IOUT node (V)")
        pane.grid(alpha=0.3)
    panes[0].set_ylabel("copy error (%)")
    panes[0].legend(fontsize=8)
    return figure


def plot_rejection(corners, curves, marker, band, band_limit):
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for corner in corners:
        frequency, rejection = curves[corner]
        axes.semilogx(frequency, rejection, color=colour(corners, corner), label=corner)
    axes.axvline(marker, color="grey", linestyle=":", linewidth=1)
    axes.hlines(band_limit, *band, color="black", linestyle="--", linewidth=1)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("supply rejection of VREF (dB)")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=8)
    return figure


def plot_noise(corners, curves, limits):
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for corner in corners:
        frequency, density = curves[corner]
        axes.loglog(frequency, density, color=colour(corners, corner), label=corner)
    frequency, limit = zip(*limits.values())
    axes.plot(frequency, limit, marker="v", color="black", linestyle="none", label=f"limits of {words(list(limits))}")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("VREF noise (nV/rtHz)")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=8)
    return figure


def plot_startup(corners, temperatures, curves):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7.2, 4.8), sharex=True)
    styles = ["-", "--", ":", "-."]
    for corner in corners:
        for index, temperature in enumerate(temperatures):
            data = curves[corner, temperature]
            style = dict(color=colour(corners, corner), linestyle=styles[index % len(styles)], linewidth=1)
            time = data["time"] * 1e6
            upper.plot(time, data["vref"], label=f"{corner}, {temperature:g} C", **style)
            lower.plot(time, data["iout"] * 1e6, **style)

    # shade the span with EN low in the first run
    first = curves[corners[0], temperatures[0]]
    low = (first["en"] < first["vdd"] / 2) & (first["vdd"] > 0.9 * first["vdd"][-1])
    if low.any():
        time = first["time"][low] * 1e6
        for axes in (upper, lower):
            axes.axvspan(time.min(), time.max(), color="grey", alpha=0.15, linewidth=0)
    finish_pair(upper, lower, "VREF (V)", "IOUT (uA)", "time (us)", 3)
    return figure


def plot_spread(vref):
    figure, axes = plt.subplots(figsize=(6.4, 3.4))
    axes.hist(vref, bins=12, color="tab:blue", edgecolor="white")
    axes.set_xlabel("VREF (V)")
    axes.set_ylabel("samples")
    axes.grid(alpha=0.3, axis="y")
    return figure


def plot_model(corners, curves):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    for corner in corners:
        temperature, transistors, model = curves[corner]
        upper.plot(temperature, transistors, color=colour(corners, corner), label=f"{corner}, transistors")
        upper.plot(temperature, model, color=colour(corners, corner), linestyle="--", label=f"{corner}, model")
        lower.plot(temperature, (model - transistors) * 1e3, color=colour(corners, corner))
    finish_pair(upper, lower, "VREF (V)", "model - transistors (mV)", "temperature (C)", 2)
    return figure


def plot_trim(curves, target):
    figure, axes = plt.subplots(figsize=(6.4, 3.4))
    for _, temperature, vref in curves:
        axes.plot(temperature, vref, color="tab:blue", alpha=0.5, linewidth=0.8)
    axes.axhline(target, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("VREF (V)")
    axes.grid(alpha=0.3)
    return figure


def trim_lines(corners, steps, untrimmed, trimmed, curves, corner, run):
    # the search runs code 0, its walk and the two range ends, so the table holds the codes that every
    # corner ran
    codes = sorted(set.intersection(*(set(steps[name][0].tolist()) for name in corners)))
    lines = ["| code | " + " | ".join(f"VREF at {corner_name}" for corner_name in corners) + " |",
             "|---|" + "---|" * len(corners)]
    for code in codes:
        lines.append(f"| {code:+d} | " + " | ".join(f"{steps[name][1][steps[name][0] == code][0]:.5f} V"
                                                    for name in corners) + " |")
    step = [(steps[name][1][-1] - steps[name][1][0]) / (steps[name][0][-1] - steps[name][0][0]) * 1e3
            for name in corners]
    reach = [(steps[name][1][0] - 0.5) * 1e3 for name in corners] + [(steps[name][1][-1] - 0.5) * 1e3 for name in corners]
    kept = sorted({code for code, _, _ in curves})
    worst = max(vref_trim.worst_deviation_pct(vref) for _, _, vref in curves)
    text = (f"TRIM3 to TRIM0 carry a two's complement code, and all pins low (code 0) is the untrimmed design. The "
            f"table gives VREF at 27 C against the code on nominal devices, from the trim bench of {run}, at the "
            f"codes that its search ran at every corner. A code moves VREF by {min(step):.3f} to {max(step):.3f} mV "
            f"on average over the range, and codes {codes[0]:+d} to {codes[-1]:+d} reach "
            f"{min(reach):+.1f} to {max(reach):+.1f} mV from 0.500 V. Over the {len(curves)} mismatch samples at "
            f"{corner} of the same run, VREF at 27 C spreads by {np.std(untrimmed, ddof=1) * 1e3:.2f} mV sigma "
            f"untrimmed ({(untrimmed.min() - 0.5) * 1e3:+.2f} to {(untrimmed.max() - 0.5) * 1e3:+.2f} mV) and by "
            f"{np.std(trimmed, ddof=1) * 1e3:.2f} mV trimmed ({(trimmed.min() - 0.5) * 1e3:+.2f} to "
            f"{(trimmed.max() - 0.5) * 1e3:+.2f} mV), with codes {kept[0]:+d} to {kept[-1]:+d} in use, and every "
            f"trimmed sample stays within {worst:.2f}% of 0.500 V from -40 to 125 C.")
    return lines, text


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)

    # a palette of 256 colours keeps the antialiased lines and takes the file to about a third
    with Image.open(path) as image:
        palette = image.convert("RGB").quantize(256)
    palette.save(path, optimize=True)
    size = path.stat().st_size
    if size >= PLOT_LIMIT:
        raise DatasheetError(f"{path.name} is {size / 1024:.0f} kB, over the {PLOT_LIMIT // 1024} kB limit")
    return size


# document

def netlist_clause(configuration):
    groups = list(extracted_groups(configuration).items())
    if not groups:
        return "every leaf comes from its schematic"
    parts = [f"{words(names)} {'is' if len(names) == 1 else 'are'} extracted with {PARASITICS[kind][1]}"
             for kind, names in groups]
    extracted = extracted_cells(configuration)
    plain = [name for name in configuration["library"]["cells"] if name not in extracted]
    if plain:
        parts.append(f"{words(plain)} " + ("comes from its schematic" if len(plain) == 1 else
                                           "come from their schematics"))
    if len(parts) < 3:
        return " and ".join(parts)
    return ", ".join(parts[:-1]) + ", and " + parts[-1]


def brief_source(configuration):
    groups = extracted_groups(configuration)
    if not groups:
        return "schematic"
    if len(groups) == 1:
        return f"extracted layout ({PARASITICS[next(iter(groups))][0]})"
    return "extracted layout (" + ", ".join(f"{PARASITICS[kind][0]} for {words(names)}"
                                            for kind, names in groups.items()) + ")"


def configuration_lines(runs):
    lines = ["| configuration | kind | verdict | netlist |", "|---|---|---|---|"]
    for name, (configuration, report) in runs.items():
        lines.append(f"| signoff/{name}.toml | {configuration.get('kind', 'unknown')} | "
                     f"SIGNOFF {report['verdict']} | {netlist_words(configuration)} |")
    return lines


def verdict_sentence(name, configuration, report, pending):
    if report["verdict"] == "PASS":
        return None
    specs = {spec["name"]: spec for spec in configuration["spec"]}
    unmet = [row for row in report_rows(report, configuration)
             if row["status"] != "pass" and not specs[row["name"]].get("stretch")]
    listed = [row for row in unmet if pending_reason(pending, name, "spec", row["name"])]
    missed = [row["name"] for row in unmet if row not in listed]

    # signoff marks an item pending only if the list held it when the run was made
    late = [row["name"] for row in listed if "pending" not in row]
    held = [row["name"] for row in listed if "pending" in row]
    checks = [check for check, entry in report["checks"].items()
              if check != "spec" and entry.get("status") == "fail"]
    parts = []
    if missed:
        parts.append(f"misses {words(missed)}, which signoff/pending does not list")
    if late:
        parts.append(f"misses {words(late)}, which signoff/pending has listed as open since the run")
    if held:
        parts.append(f"holds {words(held)} open on signoff/pending")
    if checks:
        parts.append(f"fails {words(checks)}")
    if not parts:
        parts.append("gives no failed row or check")
    return f"The run of signoff/{name}.toml {words(parts)}. Its verdict is SIGNOFF {report['verdict']}."


def changed_inputs(report):
    changed = []
    for name, digest in report.get("inputs", {}).items():
        path = (ROOT / name).resolve()
        try:
            current = hashlib.sha256(path.read_bytes()).hexdigest()
        except FileNotFoundError:
            current = None
        if current != digest:
            changed.append(shown(path))
    return changed


def change_sentence(name, report):
    changed = changed_inputs(report)
    if not changed:
        return None
    return f"Since the run of signoff/{name}.toml, {words(changed)} {'has' if len(changed) == 1 else 'have'} changed."


def condition_lines(configuration):
    supply = [corner["vdd"] for corner in configuration["corner"]]
    lines = ["| quantity | range |", "|---|---|",
             f"| supply VDD | {min(supply):g} to {max(supply):g} V |",
             f"| temperature | {tc_bench.TEMPERATURE_LOW:g} to {tc_bench.TEMPERATURE_HIGH:g} C |",
             f"| IOUT node | {copy_error.OUTPUT_LOW:g} to {copy_error.OUTPUT_HIGH:g} V |",
             "| EN, RANGE, TRIM3 to TRIM0 | 0 or VDD |"]
    return lines


def corner_lines(configuration):
    lines = ["| corner | process | resistors, capacitors | VDD | temperature |", "|---|---|---|---|---|"]
    for corner in configuration["corner"]:
        skew = ", ".join(corner[key] for key in ("res", "cap") if key in corner) or "nominal"
        lines.append(f"| {corner['name']} | {corner['process']} | {skew} | {corner['vdd']:g} V | "
                     f"{corner['temp']:g} C |")
    return lines


def load_lines(configuration, held):
    lines = ["| testbench | VDD source | EN, RANGE drive | VREF load | IOUT load |", "|---|---|---|---|---|"]
    for bench in configuration.get("bench", []):
        if "deck" not in bench:
            continue
        loads = deck_loads(ROOT / bench["deck"], held.get(bench["name"]))
        lines.append(f"| {bench['name']} | " + " | ".join(loads) + " |")
    return lines


def headline(runs):
    found = [f"{shown(report['path'])} (SIGNOFF {report['verdict']})" for _, report in runs.values()]
    dates = [f"{name} {report_date(report)}" for name, (_, report) in runs.items() if report_date(report)]
    line = "Generated by doc/datasheet.py from " + words(found) + "."
    line += (" Dated " + ", ".join(dates) + ".") if dates else " The reports carry no date."
    return line + " Edit the generator, not this file."


def leaf_size(configuration, report, cell):
    size = {}
    for spec in configuration["spec"]:
        for key in ("width_um", "height_um"):
            if spec["figure"] == f"{cell}.{key}":
                size[key] = (spec["name"], report["figures"].get(f"spec.{spec['name']}"))
    for key in ("width_um", "height_um"):
        if key not in size or size[key][1] is None:
            raise DatasheetError(f"{shown(report['path'])} gives no {key} figure of {cell}")
    return size["width_um"], size["height_um"]


def drawn_leaves(runs, output):
    layouts = {}
    for configuration, _ in runs.values():
        for cell in extracted_cells(configuration):
            layouts.setdefault(cell, layout_of(configuration, cell))
    leaves = []
    for cell, layout in layouts.items():
        own = [name for name, (configuration, _) in runs.items() if configuration["library"]["cells"] == [cell]]
        if not own:
            raise DatasheetError(f"{cell} is drawn, but no configuration of {words(CONFIGURATIONS)} holds it alone")
        configuration, report = runs[own[0]]
        picture = PICTURES / f"{cell}.png"
        if not picture.exists():
            raise DatasheetError(f"{shown(picture)} is missing; make png draws it")
        size = picture.stat().st_size
        if size >= PLOT_LIMIT:
            raise DatasheetError(f"{shown(picture)} is {size / 1024:.0f} kB, over the {PLOT_LIMIT // 1024} kB limit")
        width, height = leaf_size(configuration, report, cell)
        caption = (f"The drawn {cell}, rendered by make png from {layout}. It measures {number(width[1])} x "
                   f"{number(height[1])} um by rows {width[0]} and {height[0]} of signoff run "
                   f"signoff/{own[0]}.toml, which read the drawn layout.")
        leaves.append({"cell": cell, "configuration": own[0], "verdict": report["verdict"], "width": width[1],
                       "height": height[1], "picture": Path(os.path.relpath(picture, output)).as_posix(),
                       "caption": caption})
    return leaves


def write_document(path, runs, pending, plots, leaves, held, trim):
    tacref = runs[MAIN][0]
    pex = runs["pex"][0]
    lines = [headline(runs), "", "# tacref", "",
             DESIGN, "",
             "## Pins", "", "| pin | direction | function |", "|---|---|---|"]
    lines += [f"| {pin} | {direction} | {function} |" for pin, direction, function in PINS]

    lines += ["", "## Operating conditions", ""] + condition_lines(tacref)
    lines += ["", "Every row is judged at the corners below, and the testbenches drive and load the IP as "
              "listed.", ""] + corner_lines(tacref) + [""] + load_lines(tacref, held)

    mislabelled = [f"signoff/{name}.toml" for name, (configuration, report) in runs.items()
                   if netlist_label(configuration) != "schematic"
                   and {entry[2] for entries in report["values"].values() for entry in entries} == {"schematic"}]
    intro = ("Each configuration was run whole with `signoff run`, and each row gives the worst value over its "
             "runs. The source column follows what the configuration simulates, read from its [library] and "
             "[[cell]] layout and parasitics keys, and a row on the pending list is marked open with its reason.")
    if mislabelled:
        intro += (f" signoff's own values.csv marks every row of {words(mislabelled)} \"schematic\" although "
                  "the drawn leaves are extracted there, which signoff/pending lists as a tool finding.")
    lines += ["", "## Results", "", intro, ""] + configuration_lines(runs)
    sentences = [verdict_sentence(name, configuration, report, pending)
                 for name, (configuration, report) in runs.items()]
    sentences += [change_sentence(name, report) for name, (_, report) in runs.items()]
    if any(sentences):
        lines += ["", " ".join(sentence for sentence in sentences if sentence)]
    for name, (configuration, report) in runs.items():
        lines += ["", f"### signoff/{name}.toml", ""]
        lines += row_lines(name, configuration, report, report["values"], pending)
        notes = spec_notes(report, configuration)
        if notes:
            lines += ["", "signoff notes on these rows:", ""] + [f"- {note}" for note in notes]
        lines += ["", "The other checks of the same run:", ""] + check_lines(report, configuration)

    trim_table, trim_text = trim
    lines += ["", "## Trim", "", trim_text, ""] + trim_table

    own = [(key, reason) for key, reason in pending if ":" not in key]
    if own:
        lines += ["", "## Open items", "", "These items of signoff/pending are the project's own.", "",
                  "| item | reason |", "|---|---|"]
        lines += [f"| {key} | {cell_text(reason)} |" for key, reason in own]

    lines += ["", "## Plots", "",
              f"The plots come from signoff run signoff/{MAIN}.toml, in which {netlist_clause(tacref)}. The "
              f"dashed curves of Figure 1 come from signoff run signoff/pex.toml, in which {netlist_clause(pex)}.",
              ""]
    for index, (picture, caption) in enumerate(plots, 1):
        lines += [f"![Figure {index}]({picture})", "", f"Figure {index}. {caption}", ""]

    drawn = [leaf["cell"] for leaf in leaves]
    plain = [name for name in tacref["library"]["cells"] if name not in drawn]
    layout = (f"{words(drawn)} are drawn. Each drawn leaf has a configuration of its own, which runs DRC, LVS "
              "and the extraction on the leaf alone and gives its width and height as rows.")
    if plain:
        layout += (f" {words(plain)} {'is' if len(plain) == 1 else 'are'} not drawn, and every configuration "
                   "simulates its schematic.")
    lines += ["## Layout", "", layout, "",
              "| leaf | width | height | configuration | verdict |", "|---|---|---|---|---|"]
    lines += [f"| {leaf['cell']} | {number(leaf['width'])} um | {number(leaf['height'])} um | "
              f"signoff/{leaf['configuration']}.toml | SIGNOFF {leaf['verdict']} |" for leaf in leaves]
    lines.append("")
    for index, leaf in enumerate(leaves, len(plots) + 1):
        lines += [f"![Figure {index}]({leaf['picture']})", "", f"Figure {index}. {leaf['caption']}", ""]
    path.write_text("\n".join(lines).rstrip() + "\n")


def generate(build, output):
    pending = load_pending()
    pin_check()
    runs = {}
    for name in CONFIGURATIONS:
        configuration = load_configuration(name)
        report = load_report(build, name)
        report["values"] = load_values(build, name)
        check_complete(name, configuration, report, report["values"])
        runs[name] = (configuration, report)
    tacref, _ = runs[MAIN]
    pex, _ = runs["pex"]
    corners = corner_names(tacref)
    leaves = drawn_leaves(runs, output)

    # every input is read before anything is written
    model = read_model(build, corners)
    extracted = read_temperature(build, MAIN, corners)
    resistive = read_temperature(build, "pex", corners)
    copy, held = read_copy(build, corners)
    rejection = read_rejection(build, corners)
    noise = read_noise(build, corners)
    temperatures = spec_of(tacref, "startup_time")["at"]["temp"]
    temperatures = temperatures if isinstance(temperatures, list) else [temperatures]
    startup = read_startup(build, corners, temperatures)
    sigma_row = spec_of(tacref, "vref_sigma")
    sigma_corner = sigma_row["corners"][0]
    spread = read_spread(build, sigma_corner, sigma_row["samples"])

    trim_row = spec_of(tacref, "mc_trim_tc")
    trim_corner = trim_row["corners"][0]
    steps, untrimmed, trimmed, trim_curves = read_trim(build, corners, trim_corner, trim_row["samples"])

    run = f"signoff run signoff/{MAIN}.toml, {brief_source(tacref)}"
    sigma = runs[MAIN][1]["figures"]["spec.vref_sigma"]
    band = spec_of(tacref, "psrr_band")
    spot_rows = [spec_of(tacref, row) for row in ("noise_1khz", "noise_100khz")]
    spots = {spec["name"]: (noise_bench.SPOTS[spec["figure"].split(".")[1]], spec["max"]) for spec in spot_rows}
    spot_words = words([f"{row} ({limit:g} nV/rtHz at {frequency / 1e3:g} kHz)"
                        for row, (frequency, limit) in spots.items()])
    plots = [
        ("datasheet_vref_temperature.png", plot_temperature(corners, {MAIN: extracted, "pex": resistive}),
         f"VREF over temperature at the three corners. The solid curves come from the tc bench of {run}, the "
         f"dashed ones from the same bench in signoff run signoff/pex.toml, {brief_source(pex)}."),
        ("datasheet_copy_error.png", plot_copy(corners, copy),
         f"Copy error IOUT/(ratio x branch current) - 1 against the IOUT node voltage, from the copy bench of "
         f"{run}."),
        ("datasheet_supply_rejection.png",
         plot_rejection(corners, rejection, psrr_bench.AC_FREQUENCY, psrr_bench.BAND, band["min"]),
         f"Supply rejection of VREF against frequency, from the psrr bench of {run}. 1 MHz is dotted, and the "
         f"{band['min']:g} dB that {band['name']} asks from {psrr_bench.BAND[0] / 1e3:g} kHz to "
         f"{psrr_bench.BAND[1] / 1e6:g} MHz is dashed."),
        ("datasheet_noise.png", plot_noise(corners, noise, spots),
         f"VREF noise density against frequency at the three corners, from the noise bench of {run}. The "
         f"limits of {spot_words} are marked."),
        ("datasheet_startup.png", plot_startup(corners, temperatures, startup),
         f"VREF and IOUT (5 uA range) from the 10 us supply ramp and the EN restart (EN low shaded) at "
         f"{' and '.join(f'{temperature:g}' for temperature in temperatures)} C, from the startup bench of "
         f"{run}."),
        ("datasheet_vref_spread.png", plot_spread(spread),
         f"VREF of the {sigma_row['samples']} mismatch samples at {sigma_corner}, from the func bench of {run}. "
         f"Row vref_sigma gives their sigma as {sigma * 1e3:.3g} mV."),
        ("datasheet_trim.png", plot_trim(trim_curves, vref_trim.TARGET),
         f"VREF over temperature of the {len(trim_curves)} mismatch samples at {trim_corner}, each at the code "
         f"that the trim search kept at 27 C, from the trim bench of {run}."),
        ("datasheet_model.png", plot_model(corners, model),
         f"VREF of the Verilog-A model against the transistors over temperature, from the model bench of "
         f"signoff run signoff/{MAIN}.toml. The model is fitted at each corner, and the transistors run on "
         f"the {brief_source(tacref)}."),
    ]

    output.mkdir(parents=True, exist_ok=True)
    staging = Path(tempfile.mkdtemp(prefix=".datasheet_", dir=output))
    try:
        sizes = {}
        for filename, figure, _ in plots:
            sizes[filename] = save(figure, staging / filename)
        write_document(staging / "datasheet.md", runs, pending,
                       [(filename, caption) for filename, _, caption in plots], leaves, {"copy": held},
                       trim_lines(corners, steps, untrimmed, trimmed, trim_curves, trim_corner, run))
        for filename in sizes:
            (staging / filename).replace(output / filename)
        (staging / "datasheet.md").replace(output / "datasheet.md")
    finally:
        shutil.rmtree(staging, ignore_errors=True)
    return sizes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="datasheet.py")
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "signoff")
    parser.add_argument("--output", type=Path, default=ROOT / "doc")
    arguments = parser.parse_args(argv)
    try:
        sizes = generate(arguments.build, arguments.output)
    except (DatasheetError, DataError, OSError) as error:
        message = " ".join(str(error).split())
        print(f"datasheet.py: {message}", file=sys.stderr)
        return 1
    for filename, size in sizes.items():
        print(f"{filename} {size / 1024:.0f} kB")
    print(f"{shown(arguments.output / 'datasheet.md')} written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
