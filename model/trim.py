import argparse
import json
import sys
from pathlib import Path

sys.path.append(str(Path(__file__).resolve().parent))
sys.path.append(str(Path(__file__).resolve().parent.parent / "meas"))
# spicedata pins numpy to one thread, so it comes first
from spicedata import box_tc_ppm

import numpy as np

from fit import TRIM_CODES, FitError, reference_voltage

TARGET = 0.500
TRIM_TEMPERATURE = 27.0
TEMPERATURE = np.arange(-40.0, 125.5, 1.0)
CORNERS = ("slow_cold", "tt", "fast_hot")
END_CODES = (TRIM_CODES.start, TRIM_CODES.stop - 1)

# bounds of the planned trim rows: half a step plus this at 27 C, and this share over temperature
SETTLE_MARGIN = 0.25e-3
WORST_SHARE = 0.012

# model.dat columns, as the model bench writes them
COLUMNS = {"": 0, "_low": END_CODES[0], "_high": END_CODES[1]}


class StudyError(Exception):
    pass


def read_run(run):
    parameters = json.loads((run / "parameters.json").read_text())["parameters"]
    lines = (run / "model.dat").read_text().splitlines()
    names = lines[0].split()
    table = np.loadtxt(lines[1:], ndmin=2)
    if table.shape[1] != len(names):
        raise ValueError(f"model.dat names {len(names)} columns and holds {table.shape[1]}")
    data = dict(zip(names, table.T))

    # the model's swing from code 0 against the transistors', which the sample's own draws
    # mostly leave out, since the blocks and the transistor run draw their mismatch apart
    errors = {}
    for name, code in COLUMNS.items():
        model = data[f"vref_model{name}"] - data["vref_model"]
        transistors = data[f"vref_transistors{name}"] - data["vref_transistors"]
        errors[code] = float(np.max(np.abs(model - transistors)))
    transistors = float(np.interp(TRIM_TEMPERATURE, data["temp"], data["vref_transistors"]))
    return parameters, transistors, errors


def read_samples(folder):
    # one parameters.json for each mismatch sample that the model bench fitted
    runs = sorted(path for path in folder.glob("*_sample_*") if path.is_dir())
    if not runs:
        raise StudyError(f"{folder}: no sample runs of the model bench")
    samples, transistors, errors, missing = [], [], [], []
    for run in runs:
        if not (run / "parameters.json").exists():
            missing.append(run.name)
            continue
        try:
            parameters, vref, error = read_run(run)
        except (OSError, ValueError, KeyError) as problem:
            raise StudyError(f"{run}: unreadable ({problem})") from None
        samples.append(parameters)
        transistors.append(vref)
        errors.append(error)
    return samples, np.array(transistors), errors, missing


def trim_code(parameters, target=TARGET):
    values = np.array([float(reference_voltage(TRIM_TEMPERATURE, parameters, code)) for code in TRIM_CODES])
    return int(TRIM_CODES[int(np.argmin(np.abs(values - target)))])


def trim_sample(parameters, target=TARGET):
    code = trim_code(parameters, target)
    untrimmed = reference_voltage(TEMPERATURE, parameters)
    trimmed = reference_voltage(TEMPERATURE, parameters, code)
    ends = [float(reference_voltage(TRIM_TEMPERATURE, parameters, end)) for end in END_CODES]
    return {
        "code": code,
        "step": (ends[1] - ends[0]) / (END_CODES[1] - END_CODES[0]),
        "untrimmed27": float(np.interp(TRIM_TEMPERATURE, TEMPERATURE, untrimmed)),
        "untrimmed_worst": float(np.max(np.abs(untrimmed - target)) / target),
        "untrimmed_tc": box_tc_ppm(TEMPERATURE, untrimmed),
        "trimmed27": float(np.interp(TRIM_TEMPERATURE, TEMPERATURE, trimmed)),
        "trimmed_worst": float(np.max(np.abs(trimmed - target)) / target),
        "trimmed_tc": box_tc_ppm(TEMPERATURE, trimmed),
    }


def summary(samples, target=TARGET):
    rows = [trim_sample(parameters, target) for parameters in samples]
    table = {name: np.array([row[name] for row in rows]) for name in rows[0]}
    table["delta"] = np.array([parameters["delta"] for parameters in samples])
    error = np.abs(table["trimmed27"] - target)
    table["at_end"] = np.isin(table["code"], END_CODES)
    table["settled"] = (error <= table["step"] / 2 + SETTLE_MARGIN) & ~table["at_end"]
    table["flat"] = table["trimmed_worst"] <= WORST_SHARE
    return table


def read_nominal(folder, corner):
    path = folder / corner / "parameters.json"
    try:
        return json.loads(path.read_text())["parameters"]
    except (OSError, ValueError, KeyError) as problem:
        raise StudyError(f"{path}: no nominal fit ({problem})") from None


def study(build):
    results, notes = {}, []
    for corner in CORNERS:
        folder = build / corner / "spec" / "model"
        nominal = trim_sample(read_nominal(folder, corner))
        samples, transistors, errors, missing = read_samples(folder)
        if missing:
            notes.append(f"{corner}: {len(missing)} of {len(samples) + len(missing)} samples gave no fit "
                         f"({', '.join(missing)}) and are left out")
        if not samples:
            continue
        results[corner] = {"count": len(samples), "transistors": transistors, "errors": errors,
                           "table": summary(samples), "nominal": nominal}
    return results, notes


def trim_lines(results):
    lines = ["| corner | samples | delta (ppm of the string) | step at 27 C (mV) | codes used | at an end code | "
             "worst off 0.500 V at 27 C (mV) | within half a step + 0.25 mV | worst off 0.500 V, -40 to 125 C (%) | "
             "within 1.2% |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for corner, result in results.items():
        row = result["table"]
        count = result["count"]
        lines.append(
            f"| {corner} | {count} | {np.mean(row['delta']) * 1e6:.1f} | {np.mean(row['step']) * 1e3:.3f} | "
            f"{row['code'].min():+d} to {row['code'].max():+d} | {int(row['at_end'].sum())} | "
            f"{np.max(np.abs(row['trimmed27'] - TARGET)) * 1e3:.2f} | {int(row['settled'].sum())} of {count} | "
            f"{np.max(row['trimmed_worst']) * 100:.2f} | {int(row['flat'].sum())} of {count} |")
    return lines


def nominal_lines(results):
    lines = ["| corner | VREF at 27 C, code 0 (V) | code | VREF at 27 C, trimmed (V) | "
             "worst off 0.500 V, -40 to 125 C, trimmed (%) | TC, trimmed (ppm/C) |",
             "|---|---|---|---|---|---|"]
    for corner, result in results.items():
        row = result["nominal"]
        lines.append(f"| {corner} | {row['untrimmed27']:.4f} | {row['code']:+d} | {row['trimmed27']:.4f} | "
                     f"{row['trimmed_worst'] * 100:.2f} | {row['trimmed_tc']:.1f} |")
    return lines


def spread_lines(results):
    lines = ["| corner | sigma at 27 C, untrimmed / trimmed (mV) | worst off 0.500 V, -40 to 125 C, untrimmed / "
             "trimmed (%) | TC mean, untrimmed / trimmed (ppm/C) | TC worst, untrimmed / trimmed (ppm/C) |",
             "|---|---|---|---|---|"]
    for corner, result in results.items():
        row = result["table"]
        lines.append(
            f"| {corner} | {np.std(row['untrimmed27']) * 1e3:.2f} / {np.std(row['trimmed27']) * 1e3:.2f} | "
            f"{np.max(row['untrimmed_worst']) * 100:.2f} / {np.max(row['trimmed_worst']) * 100:.2f} | "
            f"{np.mean(row['untrimmed_tc']):.1f} / {np.mean(row['trimmed_tc']):.1f} | "
            f"{np.max(row['untrimmed_tc']):.1f} / {np.max(row['trimmed_tc']):.1f} |")
    return lines


def transistor_lines(results):
    lines = ["| corner | sigma at 27 C, transistors (mV) | sigma at 27 C, model (mV) | "
             "worst error of the swing from code 0 to -8 / +7 (mV) |",
             "|---|---|---|---|"]
    for corner, result in results.items():
        worst = [max(error[code] for error in result["errors"]) * 1e3 for code in END_CODES]
        lines.append(f"| {corner} | {np.std(result['transistors']) * 1e3:.2f} | "
                     f"{np.std(result['table']['untrimmed27']) * 1e3:.2f} | {worst[0]:.3f} / {worst[1]:.3f} |")
    return lines


def document(results, notes, build):
    counts = ", ".join(f"{result['count']} at {corner}" for corner, result in results.items())
    lines = [
        "# VREF trim study",
        "",
        f"Generated by model/trim.py from the model bench's runs in {build} (make trim).",
        "",
        "The trim moves OTA1's tap of string A along two side ladders, each across a third of a unit. The model",
        "(model/tacref.va, whose equations model/fit.py evaluates here) takes that tap as",
        "tap_a + code x delta, so the correction acts through VBE1 and follows it over temperature.",
        "For each mismatch sample the model bench fits tap_a and delta from a block run of",
        "tacref_rnet at codes -8, 0 and +7, and every other parameter from the sample's own block runs.",
        "",
        f"Each sample is trimmed once at {TRIM_TEMPERATURE:g} C to the code from -8 to +7 that brings the",
        f"model's VREF nearest {TARGET:.3f} V, and is then read from -40 to 125 C in 1 C steps at that",
        "code. A sample that lands on code -8 or +7 counts as a failure of the range, since the trim",
        "may have clipped there. The bounds are those planned for the trim rows: within half a step",
        "plus 0.25 mV of 0.500 V at 27 C, and within 1.2% of 0.500 V from -40 to 125 C.",
        "",
        *trim_lines(results),
        "",
        *spread_lines(results),
        "",
        "With nominal devices the model reads:",
        "",
        *nominal_lines(results),
        "",
        "## Scope",
        "",
        f"Every figure above comes from the model, with mismatch samples at fixed seeds ({counts}).",
        "The runs use the netlists of signoff/tacref.toml, where every leaf is extracted from",
        "its layout with capacitance.",
        "",
        "No trimmed IP is simulated on transistors here; the trim bench of signoff/tacref.toml trims the",
        "transistors of 40 samples at slow_cold, and the design notes compare it with this study.",
        "Within a sample each block is fitted from its",
        "own instance, so the draws are independent across blocks, but the model holds no correlation",
        "between its parameters. delta is the straight line through codes -8, 0 and +7, which leaves",
        "out the ladder's mismatch between them. The same runs simulate the whole IP on transistors at",
        "codes -8, 0 and +7 for each seed, with draws of their own. The table below gives their",
        "untrimmed spread beside the model's. It also compares the model's swing from code 0 to each",
        "end code with the transistors' swing of the same seed, which leaves out the offset between",
        "the two draws.",
        "",
        *transistor_lines(results),
    ]
    if notes:
        lines += ["", "Runs left out:", ""] + [f"- {note}" for note in notes]
    return lines


def main(argv):
    parser = argparse.ArgumentParser(description="VREF trimmed at 27 C with the model's tap, over mismatch samples")
    parser.add_argument("build", type=Path, help="folder holding one signoff sim output per corner")
    parser.add_argument("--output", type=Path, required=True)
    arguments = parser.parse_args(argv)

    results, notes = study(arguments.build)
    if not results:
        raise StudyError("; ".join(notes))
    arguments.output.write_text("\n".join(document(results, notes, arguments.build)) + "\n")
    tables = (trim_lines, spread_lines, nominal_lines, transistor_lines)
    print("\n\n".join("\n".join(table(results)) for table in tables))
    if notes:
        raise StudyError("; ".join(notes))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (StudyError, FitError) as error:
        print(f"model/trim.py: {error}", file=sys.stderr)
        sys.exit(1)
