import argparse
import csv
import fnmatch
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
import psrr as psrr_bench
import tc as tc_bench

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CONFIGURATIONS = ["tacref", "pex", "core"]
REQUIRED = "tacref"
PLOT_LIMIT = 300 * 1024
CORE_PICTURE = ROOT / "doc" / "tacref_core.png"
TOP_NETLIST = ROOT / "spice" / "tacref.spice"
PARASITICS = {"c": ("C", "capacitance"), "rc": ("RC", "resistance and capacitance")}
RANGE_CURRENT = {0: "5 uA", 1: "20 uA"}
COLOURS = ["tab:green", "tab:blue", "tab:red", "tab:purple", "tab:orange"]
DATE_KEYS = ["date", "started", "finished", "time", "timestamp"]

PINS = [
    ("VDD", "supply", "positive supply"),
    ("VSS", "ground", "0 V"),
    ("EN", "input", "high enables; low pulls G to VDD and NB to VSS, which cuts every branch"),
    ("RANGE", "input", "low selects 5 uA at IOUT, high selects 20 uA"),
    ("VREF", "output", "0.500 V reference, drives a gate with no DC load"),
    ("IOUT", "output", "sources 5 or 20 uA into the receiving bias node"),
]

DESIGN = (
    "tacref, the bias reference hard IP of a SKY130 sub-GHz radio, is a Banba current-mode bandgap whose "
    "cascoded pfet_01v8_lvt mirrors copy one branch current into a voltage output resistor (VREF = 0.500 V, filtered by a MIM capacitor) "
    "and into a sourced reference current IOUT of 5 or 20 uA, selected by RANGE. A second amplifier forces "
    "the output mirror's drain to track the core mirror's drain, so IOUT keeps its ratio to the branch "
    "current while the receiving bias node swings. The IP is untrimmed, has no logic and is powered down by EN."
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


def extracted_cells(configuration):
    library = configuration["library"]
    own = {cell["name"]: cell for cell in configuration.get("cell", [])}
    extracted = {}
    for name in library.get("cells", []):
        entry = own.get(name, {})
        if entry.get("layout", library.get("layout")):
            parasitics = entry.get("parasitics", library.get("parasitics"))
            if parasitics not in PARASITICS:
                raise DatasheetError(f"{name} has a layout but parasitics {parasitics!r}, not c or rc")
            extracted[name] = parasitics
    return extracted


def netlist_label(configuration):
    extracted = extracted_cells(configuration)
    if not extracted:
        return "schematic"
    names = ["core" if name == "tacref_core" else name for name in extracted]
    return ", ".join(f"extracted {name} ({PARASITICS[kind][0]})" for name, kind in zip(names, extracted.values()))


def netlist_words(configuration):
    cells = configuration["library"]["cells"]
    extracted = extracted_cells(configuration)
    if len(cells) == 1 and extracted:
        return f"{cells[0]} alone, from its layout extracted with {PARASITICS[extracted[cells[0]]][1]}"
    drawn = [f"{name} from its layout extracted with {PARASITICS[kind][1]}" for name, kind in extracted.items()]
    plain = [name for name in cells if name not in extracted]
    if not plain:
        return " and ".join(drawn)
    return ", ".join(drawn + [f"{words(plain)} from their schematics"])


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
        if name == REQUIRED:
            raise DatasheetError(f"{shown(path)}: no such file; signoff run signoff/{name}.toml makes it")
        return None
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
        match = re.match(r"stretch row (\S+), (met|missed) [^:]*: (.*)$", note)
        if match:
            rows[match.group(1)] = {"name": match.group(1), "status": "pass" if match.group(2) == "met" else "fail",
                                    "text": match.group(3)}
    order = [spec["name"] for spec in configuration["spec"]]
    return sorted((row for row in rows.values() if row["name"] in order), key=lambda row: order.index(row["name"]))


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


def deck_loads(path):
    text = path.read_text()
    vdd, control, vref, iout = set(), set(), set(), set()
    sweep = re.search(r"^dc\s+vout\s+(\S+)\s+(\S+)", text, re.MULTILINE)
    for line in text.splitlines():
        tokens = line.lower().split()
        if len(tokens) < 4 or line.startswith(("*", "+", ".")):
            continue
        kind, nodes = tokens[0][0], tokens[1:3]
        if kind == "r" and nodes[1].endswith("vdd"):
            vdd.add(with_unit(tokens[3], "ohm"))
        elif kind == "r" and nodes[1].endswith(("en", "range")):
            control.add(with_unit(tokens[3], "ohm"))
        elif kind == "c" and nodes[0].endswith("vref") and nodes[1] == "0":
            vref.add(with_unit(tokens[3], "F"))
        elif kind == "x" and nodes[0].endswith("iout") and nodes[0] == nodes[1]:
            model = tokens[5].replace("sky130_fd_pr__", "")
            size = dict(token.split("=") for token in tokens[6:] if "=" in token)
            iout.add(f"{model} diode, W/L {size['w']}/{size['l']} um")
        elif kind == "v" and nodes[0] == "iout" and sweep:
            iout.add(f"held at {sweep.group(1)} to {sweep.group(2)} V")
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
        path = run_path(build, REQUIRED, "model", corner, "model.dat")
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
    curves = {}
    for level, ratio in copy_error.RATIOS.items():
        for corner in corners:
            path = run_path(build, REQUIRED, "copy", f"{corner}_range_{level}", "copy.dat")
            data = read_run(path, copy_error.SCALE, "iout", "ibranch")
            with reading(path):
                sweep = sweep_window(data, copy_error.SCALE, copy_error.OUTPUT_LOW, copy_error.OUTPUT_HIGH)
                error = copy_error.copy_error_pct(sweep, ratio)
            curves[level, corner] = (sweep[copy_error.SCALE], error)
    return curves


def read_rejection(build, corners):
    curves = {}
    for corner in corners:
        path = run_path(build, REQUIRED, "psrr", corner, "psrr_ac.dat")
        data = read_run(path, "frequency", "vref_re", "vref_im", "vdd_re", "vdd_im")
        with reading(path):
            check_increasing(data["frequency"], "frequency")
            curves[corner] = (data["frequency"], psrr_bench.rejection_db(data))
    return curves


def read_startup(build, corners, temperatures):
    curves = {}
    for corner in corners:
        for temperature in temperatures:
            path = run_path(build, REQUIRED, "startup", f"{corner}_temp_{temperature:g}", "startup.dat")
            data = read_run(path, "time", "vdd", "en", "vref", "iout")
            with reading(path):
                check_increasing(data["time"], "time", strict=False)
            curves[corner, temperature] = data
    return curves


def read_spread(build, corner, samples):
    vref = []
    for sample in range(1, samples + 1):
        path = run_path(build, REQUIRED, "func", f"{corner}_sample_{sample}", "func.dat")
        data = read_run(path)
        with reading(path):
            figures, notes = func_bench.measure(data, None)
        off = [note for note in notes if "working point" in note]
        if off:
            raise DatasheetError(f"{shown(path)}: {off[0]}")
        vref.append(figures["vref_v"])
    return np.array(vref)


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


def plot_temperature(corners, extracted, resistive):
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for corner in corners:
        temperature, vref = extracted[corner]
        axes.plot(temperature, vref, color=colour(corners, corner), label=f"{corner}, C")
        if resistive:
            temperature, vref = resistive[corner]
            axes.plot(temperature, vref, color=colour(corners, corner), linestyle="--", label=f"{corner}, RC")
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


def plot_rejection(corners, curves, marker):
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for corner in corners:
        frequency, rejection = curves[corner]
        axes.semilogx(frequency, rejection, color=colour(corners, corner), label=corner)
    axes.axvline(marker, color="grey", linestyle=":", linewidth=1)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("supply rejection of VREF (dB)")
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


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    size = path.stat().st_size
    if size >= PLOT_LIMIT:
        raise DatasheetError(f"{path.name} is {size / 1024:.0f} kB, over the {PLOT_LIMIT // 1024} kB limit")
    return size


# document

def configuration_lines(runs):
    lines = ["| configuration | verdict | netlist |", "|---|---|---|"]
    for name, (configuration, report) in runs.items():
        verdict = f"SIGNOFF {report['verdict']}" if report else "no report found"
        lines.append(f"| signoff/{name}.toml | {verdict} | {netlist_words(configuration)} |")
    return lines


def condition_lines(configuration):
    supply = [corner["vdd"] for corner in configuration["corner"]]
    lines = ["| quantity | range |", "|---|---|",
             f"| supply VDD | {min(supply):g} to {max(supply):g} V |",
             f"| temperature | {tc_bench.TEMPERATURE_LOW:g} to {tc_bench.TEMPERATURE_HIGH:g} C |",
             f"| IOUT node | {copy_error.OUTPUT_LOW:g} to {copy_error.OUTPUT_HIGH:g} V |",
             "| EN, RANGE | 0 or VDD |"]
    return lines


def corner_lines(configuration):
    lines = ["| corner | process | resistors, capacitors | VDD | temperature |", "|---|---|---|---|---|"]
    for corner in configuration["corner"]:
        skew = ", ".join(corner[key] for key in ("res", "cap") if key in corner) or "nominal"
        lines.append(f"| {corner['name']} | {corner['process']} | {skew} | {corner['vdd']:g} V | "
                     f"{corner['temp']:g} C |")
    return lines


def load_lines(configuration):
    lines = ["| testbench | VDD source | EN, RANGE drive | VREF load | IOUT load |", "|---|---|---|---|---|"]
    for bench in configuration.get("bench", []):
        if "deck" not in bench:
            continue
        loads = deck_loads(ROOT / bench["deck"])
        lines.append(f"| {bench['name']} | " + " | ".join(loads) + " |")
    return lines


def headline(runs):
    found = [f"{shown(report['path'])} (SIGNOFF {report['verdict']})" for _, report in runs.values() if report]
    missing = [f"signoff/{name}.toml" for name, (_, report) in runs.items() if not report]
    dates = [f"{name} {report_date(report)}" for name, (_, report) in runs.items() if report and report_date(report)]
    line = "Generated by doc/datasheet.py from " + words(found) + "."
    if missing:
        line += " No report was found for " + words(missing) + "."
    line += (" Dated " + ", ".join(dates) + ".") if dates else " The reports carry no date."
    return line + " Edit the generator, not this file."


def write_document(path, runs, pending, pictures, captions):
    tacref = runs[REQUIRED][0]
    lines = [headline(runs), "", "# tacref", "",
             DESIGN, "",
             "## Pins", "", "| pin | direction | function |", "|---|---|---|"]
    lines += [f"| {pin} | {direction} | {function} |" for pin, direction, function in PINS]

    lines += ["", "## Operating conditions", ""] + condition_lines(tacref)
    lines += ["", "Every row is judged at the corners below, and the testbenches drive and load the IP as "
              "listed.", ""] + corner_lines(tacref) + [""] + load_lines(tacref)

    mislabelled = [f"signoff/{name}.toml" for name, (configuration, report) in runs.items()
                   if report and netlist_label(configuration) != "schematic"
                   and {entry[2] for entries in report["values"].values() for entry in entries} == {"schematic"}]
    intro = ("Each configuration was run whole with `signoff run`, and each row gives the worst value over its "
             "runs. The source column follows what the configuration simulates, read from its [[cell]] layout "
             "and parasitics keys, and a row on the pending list is marked open with its reason.")
    if mislabelled:
        intro += (f" signoff's own values.csv marks every row of {' and '.join(mislabelled)} \"schematic\" "
                  "although tacref_core is extracted there, which signoff/pending lists as a tool finding.")
    lines += ["", "## Results", "", intro, ""] + configuration_lines(runs)
    for name, (configuration, report) in runs.items():
        lines += ["", f"### signoff/{name}.toml", ""]
        if not report:
            lines.append(f"No report of signoff/{name}.toml was found, so its rows are not given.")
            continue
        lines += row_lines(name, configuration, report, report["values"], pending)
        lines += ["", "The other checks of the same run:", ""] + check_lines(report, configuration)

    own = [(key, reason) for key, reason in pending if ":" not in key]
    if own:
        lines += ["", "## Open items", "", "These items of signoff/pending are the project's own.", "",
                  "| item | reason |", "|---|---|"]
        lines += [f"| {key} | {cell_text(reason)} |" for key, reason in own]

    lines += ["", "## Plots", ""]
    for index, (picture, caption) in enumerate(zip(pictures, captions), 1):
        lines += [f"![Figure {index}]({picture})", "", f"Figure {index}. {caption}", ""]
    path.write_text("\n".join(lines).rstrip() + "\n")


def generate(build, output):
    pending = load_pending()
    pin_check()
    runs = {}
    for name in CONFIGURATIONS:
        configuration = load_configuration(name)
        report = load_report(build, name)
        if report:
            report["values"] = load_values(build, name)
            check_complete(name, configuration, report, report["values"])
        runs[name] = (configuration, report)
    tacref, _ = runs[REQUIRED]
    corners = corner_names(tacref)
    if not CORE_PICTURE.exists():
        raise DatasheetError(f"{shown(CORE_PICTURE)} is missing; make png draws it")

    # every input is read before anything is written
    model = read_model(build, corners)
    extracted = read_temperature(build, REQUIRED, corners)
    pex_configuration, pex_report = runs["pex"]
    resistive = read_temperature(build, "pex", corner_names(pex_configuration)) if pex_report else None
    copy = read_copy(build, corners)
    rejection = read_rejection(build, corners)
    temperatures = spec_of(tacref, "startup_time")["at"]["temp"]
    temperatures = temperatures if isinstance(temperatures, list) else [temperatures]
    startup = read_startup(build, corners, temperatures)
    sigma_row = spec_of(tacref, "vref_sigma")
    sigma_corner = sigma_row["corners"][0]
    spread = read_spread(build, sigma_corner, sigma_row["samples"])

    label = netlist_label(tacref)
    run = "signoff run signoff/tacref.toml"
    rc_words = (f", dashed from signoff run signoff/pex.toml ({netlist_label(pex_configuration)})" if pex_report
                else ", and no RC curve because signoff/pex.toml has no report")
    sigma = runs[REQUIRED][1]["figures"]["spec.vref_sigma"]
    plots = [
        ("datasheet_vref_temperature.png", plot_temperature(corners, extracted, resistive),
         f"VREF over temperature at the three corners, tc bench of {run} ({label}){rc_words}."),
        ("datasheet_copy_error.png", plot_copy(corners, copy),
         f"Copy error IOUT/(ratio x branch current) - 1 against the IOUT node voltage, copy bench of {run} "
         f"({label})."),
        ("datasheet_supply_rejection.png", plot_rejection(corners, rejection, 1e6),
         f"Supply rejection of VREF against frequency, 1 MHz dotted, psrr bench of {run} ({label})."),
        ("datasheet_startup.png", plot_startup(corners, temperatures, startup),
         f"VREF and IOUT (5 uA range) from the 10 us supply ramp and the EN restart (EN low shaded) at "
         f"{' and '.join(f'{temperature:g}' for temperature in temperatures)} C, startup bench of {run} ({label})."),
        ("datasheet_vref_spread.png", plot_spread(spread),
         f"VREF of the {sigma_row['samples']} mismatch samples at {sigma_corner}, func bench of {run} "
         f"({label}), sigma {sigma * 1e3:.3g} mV by row vref_sigma."),
        ("datasheet_model.png", plot_model(corners, model),
         f"VREF of the model against the transistors over temperature, model bench of {run} (model, "
         f"and transistors with the {label})."),
    ]

    output.mkdir(parents=True, exist_ok=True)
    staging = Path(tempfile.mkdtemp(prefix=".datasheet_", dir=output))
    try:
        sizes = {}
        for filename, figure, _ in plots:
            sizes[filename] = save(figure, staging / filename)
        pictures = [filename for filename, _, _ in plots]
        captions = [caption for _, _, caption in plots]
        core = Path(os.path.relpath(CORE_PICTURE, output))
        pictures.append(core.as_posix())
        captions.append("The drawn tacref_core, rendered by make png from build/layout/tacref_core.gds.")
        write_document(staging / "datasheet.md", runs, pending, pictures, captions)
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
