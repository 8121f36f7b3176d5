import argparse
import json
import sys
from pathlib import Path

sys.path.append(str(Path(__file__).resolve().parent))
sys.path.append(str(Path(__file__).resolve().parent.parent / "meas"))
# spicedata pins numpy to one thread, so it comes first
from spicedata import box_tc_ppm

import numpy as np

from fit import FitError, reference_voltage

# the specification's VREF, and the untrimmed VREF at tt (func_vref_typ), where the TC is least
TARGETS = (0.500, 0.5033)
TRIM_TEMPERATURE = 27.0
TEMPERATURE = np.arange(-40.0, 125.5, 1.0)
BITS = 4
STEPS = (0.005, 0.01)
CORNERS = ("slow_cold", "tt", "fast_hot")


class StudyError(Exception):
    pass


def read_samples(folder):
    # one parameters.json for each mismatch sample that the model bench fitted
    runs = sorted(path for path in folder.glob("*_sample_*") if path.is_dir())
    if not runs:
        raise StudyError(f"{folder}: no sample runs of the model bench")
    samples, transistors, missing = [], [], []
    for run in runs:
        path = run / "parameters.json"
        if not path.exists():
            missing.append(run.name)
            continue
        try:
            samples.append(json.loads(path.read_text())["parameters"])
            table = np.loadtxt(run / "model.dat", skiprows=1, ndmin=2)
        except (OSError, ValueError, KeyError) as error:
            raise StudyError(f"{run}: unreadable ({error})") from None
        transistors.append(float(np.interp(TRIM_TEMPERATURE, table[:, 0], table[:, 1])))
    return samples, np.array(transistors), missing


def trimmed(parameters, gain):
    # the PTAT ratio trim scales Rout / R2, drawn here as R2 / gain
    return dict(parameters, r2=parameters["r2"] / gain)


def trim_code(parameters, step, target):
    codes = np.arange(-2 ** (BITS - 1), 2 ** (BITS - 1))
    values = [float(reference_voltage(TRIM_TEMPERATURE, trimmed(parameters, 1 + code * step))) for code in codes]
    best = int(np.argmin(np.abs(np.array(values) - target)))
    return int(codes[best])


def summary(samples, step, target):
    rows = {"vref27": [], "worst": [], "tc": [], "code": []}
    for parameters in samples:
        code = 0 if step is None else trim_code(parameters, step, target)
        gain = 1.0 if step is None else 1 + code * step
        vref = reference_voltage(TEMPERATURE, trimmed(parameters, gain))
        rows["vref27"].append(float(np.interp(TRIM_TEMPERATURE, TEMPERATURE, vref)))
        rows["worst"].append(float(np.max(np.abs(vref - target))))
        rows["tc"].append(box_tc_ppm(TEMPERATURE, vref))
        rows["code"].append(code)
    return {name: np.array(values) for name, values in rows.items()}


def study(build):
    results, notes = {}, []
    for corner in CORNERS:
        folder = build / corner / "spec" / "model"
        samples, transistors, missing = read_samples(folder)
        if missing:
            notes.append(f"{corner}: {len(missing)} of {len(samples) + len(missing)} samples gave no fit "
                         f"({', '.join(missing)}) and are left out")
        results[corner] = {"count": len(samples), "transistors": transistors,
                           "trims": {(TARGETS[0], None): summary(samples, None, TARGETS[0])}}
        for target in TARGETS:
            for step in STEPS:
                results[corner]["trims"][target, step] = summary(samples, step, target)
    return results, notes


def transistor_lines(results):
    lines = ["| corner | samples | sigma at 27 C (mV), transistors | sigma at 27 C (mV), model |",
             "|---|---|---|---|"]
    for corner, result in results.items():
        lines.append(f"| {corner} | {result['count']} | {np.std(result['transistors']) * 1e3:.2f} | "
                     f"{np.std(result['trims'][TARGETS[0], None]['vref27']) * 1e3:.2f} |")
    return lines


def table(results):
    lines = ["| corner | samples | target (V) | trim step | sigma at 27 C (mV) | worst off target at 27 C (mV) | "
             "worst off target, -40 to 125 C (mV) | TC mean / worst (ppm/C) | codes used |",
             "|---|---|---|---|---|---|---|---|---|"]
    for corner, result in results.items():
        for (target, step), row in result["trims"].items():
            label = "none" if step is None else f"{step * 100:g}%"
            codes = "" if step is None else f"{row['code'].min():+d} to {row['code'].max():+d}"
            lines.append(
                f"| {corner} | {result['count']} | {target:.4f} | {label} | {np.std(row['vref27']) * 1e3:.2f} | "
                f"{np.max(np.abs(row['vref27'] - target)) * 1e3:.2f} | {np.max(row['worst']) * 1e3:.2f} | "
                f"{np.mean(row['tc']):.1f} / {np.max(row['tc']):.1f} | {codes} |")
    return lines


def main(argv):
    parser = argparse.ArgumentParser(description="VREF spread left after a PTAT ratio trim, from the model")
    parser.add_argument("build", type=Path, help="folder holding one signoff sim output per corner")
    parser.add_argument("--output", type=Path, required=True)
    arguments = parser.parse_args(argv)

    results, notes = study(arguments.build)
    lines = [
        "# PTAT ratio trim study",
        "",
        f"Generated by model/trim.py from the model bench's mismatch runs in {arguments.build} (make trim).",
        "The runs use the netlists of signoff/tacref.toml: tacref_core extracted from its layout with",
        "capacitance, the other leaves from their schematics. Every figure in the first table comes from",
        "the model: the equations of model/tacref.va as evaluated by model/fit.py,",
        "with parameters that the model bench fitted from block runs of each mismatch sample. The model",
        "bench checks at every run that the simulated Verilog-A and these equations agree.",
        "",
        f"A {BITS}-bit code scales the PTAT ratio Rout / R2 by 1 + code x step. Each sample is trimmed once,",
        f"at {TRIM_TEMPERATURE:g} C, to the code that brings VREF closest to the target, and is then read",
        f"from -40 to 125 C in 1 C steps. The targets are the specification's {TARGETS[0]:.3f} V and the",
        f"untrimmed VREF at tt, {TARGETS[1]:.4f} V, near which the TC is least.",
        "",
        *table(results),
        "",
        "Each block of a sample (the pnp pair, the resistor strings, the mirror copies, the amplifier) is",
        "fitted from its own instance, so the draws of one sample are independent across blocks, as",
        "they are for separate devices, but the model has no correlation between its parameters. The",
        "same runs simulate the whole IP on transistors for each seed, and its untrimmed spread is",
        "given beside the model's for comparison.",
        "",
        *transistor_lines(results),
    ]
    if notes:
        lines += ["", "Runs left out:", ""] + [f"- {note}" for note in notes]
    arguments.output.write_text("\n".join(lines) + "\n")
    print("\n".join(table(results) + [""] + transistor_lines(results)))
    if notes:
        raise StudyError("; ".join(notes))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (StudyError, FitError) as error:
        print(f"model/trim.py: {error}", file=sys.stderr)
        sys.exit(1)
