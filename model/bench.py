import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.append(str(ROOT / "meas"))
sys.path.append(str(ROOT / "model"))
# spicedata pins numpy to one thread, so it comes first
from spicedata import DataError, box_tc_ppm, check_working_point, format_figures, read_wrdata, require
import command_bench
from command_bench import BenchError

import numpy as np

from fit import (TNOM, FitError, area_ratio, branch_current, core_solution, fit_pnp, fit_resistor, fit_step,
                 reference_voltage, trim_bits)

# block bias, near the core's operating point at 27 C
I_LOW = 1.5e-6
I_HIGH = 3.0e-6
V_NODE = 0.70
V_R2 = 0.645
V_OUT = 0.50
V_LOW = 0.15

# end codes of TRIM[3:0], compared with the transistors beside code 0
TRIM_ENDS = {"low": -8, "high": 7}

# reach of the bench's offset source in amplifier.sp
OFFSET_CLAMP = 20e-3

TEMPERATURE_LOW = -40.0
TEMPERATURE_HIGH = 125.0
TEMPERATURE_STEP = 5.0
# the transistor runs take every third temperature of the model's grid: each costs about a minute
# with every leaf drawn, and over the three corners the coarse grid moved vref_err_mv by at most
# 0.002 mV and the transistors' TC by at most 0.02 ppm/C
TRANSISTOR_TEMPERATURE_STEP = 15.0
NGSPICE_MINUTES = 10

# the Verilog-A and fit.py evaluate the same equations; more than this means a lost parameter
EQUATION_TOLERANCE = 20e-6


def environment(name):
    return command_bench.environment(name, "model")


def write_deck(template, path, substitutions):
    text = template
    for key, value in substitutions.items():
        text = text.replace(f"@{key}@", str(value))
    # ngspice's own @device[parameter] references stay
    leftover = [line for line in text.splitlines() if re.search(r"@[A-Z_]+@", line) and not line.startswith("*")]
    if leftover:
        raise BenchError(f"{path.name}: unfilled placeholder in {leftover[0]!r}")
    path.write_text(text)


def ngspice(deck, directory):
    return command_bench.ngspice(deck, directory, NGSPICE_MINUTES)


def pin_gains(code):
    # trim_pins.sp drives each pin through a source whose gain is the bit
    return [f"alter @e.xtrim.e{3 - index}[gain]={bit}" for index, bit in enumerate(trim_bits(code))]


def trim_runs():
    lines = []
    for name, code in TRIM_ENDS.items():
        lines += pin_gains(code)
        lines += [f"dc iq {I_LOW} {I_HIGH} {I_HIGH - I_LOW} temp -40 125 5", f"set plot_{name} = $curplot"]
    return "\n".join(lines + pin_gains(0))


def trim_taps():
    return "\n".join(f"let tap_a_{name} = {{$plot_{name}}}.v(rta) / {V_NODE}" for name in TRIM_ENDS)


def tc_deck(header, netlist, code=0, step=None):
    # the tc row's own deck, with the models and cells that signoff hands a command; a step other
    # than the deck's own goes in as tc_step, which tc.sp reads
    lines = (ROOT / "benches" / "tc.sp").read_text().splitlines()
    top = ".include ../spice/tacref.spice"
    if top not in lines:
        raise BenchError(f"benches/tc.sp no longer holds {top!r}")
    default = ".param code=0"
    if lines.count(default) != 1:
        raise BenchError(f"benches/tc.sp does not hold {default!r} once")
    lines[lines.index(default)] = f".param code={code}"
    if step is not None:
        if lines.count(".control") != 1:
            raise BenchError("benches/tc.sp does not hold one .control section")
        lines.insert(lines.index(".control") + 1, f"set tc_step = {step:g}")
    return command_bench.deck_text(lines, ROOT / "benches", header, netlist)


def coarse_grid(temp_c, step=TRANSISTOR_TEMPERATURE_STEP):
    # the points of the model's grid that a sweep from its low end in the given step meets
    steps = (temp_c - TEMPERATURE_LOW) / step
    return np.isclose(steps, np.round(steps), rtol=0, atol=1e-9)


def temperature_grid(data, scale="temp-sweep"):
    require(data, scale)
    temp_c = data[scale]
    if abs(temp_c[0] - TEMPERATURE_LOW) > 1e-6 or abs(temp_c[-1] - TEMPERATURE_HIGH) > 1e-6:
        raise BenchError(f"sweep runs {temp_c[0]:g} to {temp_c[-1]:g} C, not {TEMPERATURE_LOW:g} to "
                         f"{TEMPERATURE_HIGH:g} C")
    return temp_c


def fit_blocks(data):
    # two currents (inner) at each temperature (outer)
    ends = tuple(f"tap_a_{name}" for name in TRIM_ENDS)
    names = ("vbe1", "vbe2", "rs_a", "rs_b", "r2", "tap_a", "tap_b", "rout") + ends
    require(data, *names)
    temp_c = np.arange(TEMPERATURE_LOW, TEMPERATURE_HIGH + 1.0, TEMPERATURE_STEP)
    if data["vbe1"].size != 2 * temp_c.size:
        raise BenchError(f"blocks.dat holds {data['vbe1'].size} points, not two currents at {temp_c.size} "
                         "temperatures")
    table = {name: data[name].reshape(temp_c.size, 2) for name in names}

    parameters, quality = {}, {}
    for unit in ("1", "2"):
        vbe = table[f"vbe{unit}"]
        pnp = fit_pnp(temp_c, [I_LOW, I_HIGH], [vbe[:, 0], vbe[:, 1]])
        parameters |= {f"is{unit}": pnp["is0"], f"eg{unit}": pnp["eg"], f"xti{unit}": pnp["xti"],
                       f"nf{unit}": pnp["nf"]}
        quality[f"q{unit}_rms_mv"] = pnp["rms_mv"]
    for name in ("r2", "rs_a", "rs_b", "rout"):
        resistor = fit_resistor(temp_c, table[name][:, 0])
        parameters[name] = resistor["r0"]
        parameters[f"{name}_tc1"] = resistor["tc1"]
        parameters[f"{name}_tc2"] = resistor["tc2"]
        quality[f"{name}_worst"] = resistor["worst"]
    for name in ("tap_a", "tap_b"):
        parameters[name] = float(np.interp(TNOM, temp_c, table[name][:, 0]))

    # one step of the A tap, from the end codes and code 0 at each temperature
    step = fit_step([*TRIM_ENDS.values(), 0], [table[name][:, 0] for name in ends] + [table["tap_a"][:, 0]])
    parameters["delta"] = float(np.interp(TNOM, temp_c, step["delta"]))
    quality["delta_low_temp"] = float(step["delta"][0])
    quality["delta_high_temp"] = float(step["delta"][-1])
    quality["delta_span"] = float(np.ptp(step["delta"]) / abs(parameters["delta"]))
    quality["delta_line_worst"] = step["worst"]
    parameters["vos"] = 0.0
    parameters["copy_a"] = 1.0
    parameters["copy_vref"] = 1.0
    return temp_c, parameters, quality


def mirror_runs(temp_c, target):
    lines = []
    for index, (temp, current) in enumerate(zip(temp_c, target)):
        lines += [f"option temp={temp:.6g}", f"alter itarget dc = {current:.9g}", "op",
                  "let vsg = v(vdd) - v(g)", f"let ib = {current:.9g}",
                  "let ivref = i(vvref_low)", "let iout_low = i(viout_low)",
                  "let ib_high = i(vb_high)", "let iout_high = i(viout_high)",
                  "let ia_pair = i(va_pair)", "let ib_pair = i(vb_pair)",
                  f"wrdata mirror_{index}.dat vsg ib ivref iout_low ib_high iout_high ia_pair ib_pair"]
    return "\n".join(lines)


def fit_mirror(directory, temp_c):
    # gate drive for the fitted branch current, and the copies at that drive
    drive, copies = [], {"copy_vref": [], "copy_low": [], "copy_high": [], "copy_a": []}
    for index, temp in enumerate(temp_c):
        data = read_wrdata(directory / f"mirror_{index}.dat")
        names = ("vsg", "ib", "ivref", "iout_low", "ib_high", "iout_high", "ia_pair", "ib_pair")
        require(data, *names)
        point = {name: float(data[name][0]) for name in names}
        if min(point[name] for name in names[1:]) <= 0:
            raise BenchError(f"a mirror branch carries no current at {temp:g} C")
        if not 0.2 < point["vsg"] < 1.0:
            raise BenchError(f"the bench's gate drive ran to its end ({point['vsg']:.3g} V) at {temp:g} C")
        drive.append(point["vsg"])
        copies["copy_vref"].append(point["ivref"] / point["ib"])
        copies["copy_low"].append(point["iout_low"] / point["ib"])
        copies["copy_high"].append(point["iout_high"] / point["ib_high"])
        copies["copy_a"].append(point["ia_pair"] / point["ib_pair"])
    spread = {name: float(np.ptp(values)) for name, values in copies.items()}
    return np.array(drive), {name: float(np.mean(values)) for name, values in copies.items()}, spread


def amplifier_runs(temp_c, drive, common_mode):
    lines = []
    for index, (temp, vsg, vcm) in enumerate(zip(temp_c, drive, common_mode)):
        lines += [f"option temp={temp:.6g}", f"alter vsg dc = {vsg:.9g}", f"alter vcm dc = {vcm:.9g}", "op",
                  "let offset = v(ta) - v(tb)", "let error = v(gota) - v(g)",
                  f"wrdata amplifier_{index}.dat offset error"]
    return "\n".join(lines)


def fit_amplifier(directory, temp_c):
    offsets = []
    for index, temp in enumerate(temp_c):
        data = read_wrdata(directory / f"amplifier_{index}.dat")
        require(data, "offset", "error")
        offset, error = float(data["offset"][0]), float(data["error"][0])
        if abs(offset) > 0.9 * OFFSET_CLAMP or abs(error) > 0.1 * OFFSET_CLAMP:
            raise BenchError(f"the amplifier did not settle at the loop's gate voltage at {temp:g} C")
        offsets.append(offset)
    return np.array(offsets)


def model_card(parameters):
    return "\n+ ".join(f"{name}={value:.12g}" for name, value in parameters.items())


def transistor_run(directory, header, netlist, name, code, step=None):
    # tc.sp writes tc.dat, so each code's table is moved aside before the next run
    table = directory / "tc.dat"
    table.unlink(missing_ok=True)
    deck = directory / f"transistors{name}.sp"
    deck.write_text(tc_deck(header, netlist, code, step))
    ngspice(deck, directory)
    if name:
        table = table.rename(directory / f"tc{name}.dat")
    data = read_wrdata(table)
    require(data, "vref")
    return data


def main():
    directory = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    model_dir = ROOT / "model"
    benches = (ROOT / "benches").resolve()

    substitutions = {"HEADER": header, "NETLIST": netlist, "BENCHES": benches, "I_LOW": I_LOW, "I_HIGH": I_HIGH,
                     "I_STEP": I_HIGH - I_LOW, "V_NODE": V_NODE, "V_R2": V_R2, "V_OUT": V_OUT, "V_LOW": V_LOW}
    write_deck((model_dir / "blocks.sp").read_text(), directory / "blocks.sp",
               substitutions | {"TRIM_RUNS": trim_runs(), "TRIM_TAPS": trim_taps(),
                                "TRIM_NAMES": " ".join(f"tap_a_{name}" for name in TRIM_ENDS)})
    ngspice(directory / "blocks.sp", directory)
    temp_c, parameters, quality = fit_blocks(read_wrdata(directory / "blocks.dat"))

    write_deck((model_dir / "mirror.sp").read_text(), directory / "mirror.sp",
               substitutions | {"RUNS": mirror_runs(temp_c, branch_current(temp_c, parameters))})
    ngspice(directory / "mirror.sp", directory)
    drive, copies, copy_spread = fit_mirror(directory, temp_c)
    parameters |= copies
    quality |= {f"{name}_spread": value for name, value in copy_spread.items()}

    common_mode = parameters["tap_b"] * core_solution(temp_c, parameters)["vb"]
    write_deck((model_dir / "amplifier.sp").read_text(), directory / "amplifier.sp",
               {"HEADER": header, "NETLIST": netlist, "RUNS": amplifier_runs(temp_c, drive, common_mode)})
    ngspice(directory / "amplifier.sp", directory)
    offsets = fit_amplifier(directory, temp_c)
    parameters["vos"] = float(np.mean(offsets))
    quality["vos_spread"] = float(np.ptp(offsets))

    write_deck((model_dir / "behaviour.sp").read_text(), directory / "behaviour.sp",
               {"HEADER": header, "BENCHES": benches, "PARAMETERS": model_card(parameters),
                "CODE_LOW": TRIM_ENDS["low"], "CODE_HIGH": TRIM_ENDS["high"]})
    ngspice(directory / "behaviour.sp", directory)
    behaviour = read_wrdata(directory / "behaviour.dat")
    if not np.array_equal(temp_c, temperature_grid(behaviour)):
        raise BenchError("the model ran on another temperature grid")

    # code 0 last, so that tc.dat holds it
    codes = {f"_{name}": code for name, code in TRIM_ENDS.items()} | {"": 0}
    require(behaviour, *(f"vref{name}" for name in codes))
    model = {name: behaviour[f"vref{name}"] for name in codes}

    # the simulator and the equations must agree, or the card did not reach the model
    loaded = max(float(np.max(np.abs(reference_voltage(temp_c, parameters, code) - model[name])))
                 for name, code in codes.items())
    if loaded > EQUATION_TOLERANCE:
        raise BenchError(f"the simulated model is {loaded * 1e6:.3g} uV off its own equations")

    # the transistors on the coarse grid, the model compared at the same temperatures
    coarse = coarse_grid(temp_c)
    transistors = {}
    for name, code in codes.items():
        data = transistor_run(directory, header, netlist, name, code, TRANSISTOR_TEMPERATURE_STEP)
        if not np.array_equal(temp_c[coarse], temperature_grid(data, "temperature")):
            raise BenchError(f"the transistors at code {code} ran on another temperature grid")
        check_working_point(data["vref"], scale=temp_c[coarse])
        transistors[name] = data["vref"]

    order = ("", "_low", "_high")
    columns = [temp_c[coarse]] + [values for name in order for values in (transistors[name], model[name][coarse])]
    names = " ".join(f"vref_transistors{name} vref_model{name}" for name in order)
    np.savetxt(directory / "model.dat", np.column_stack(columns), fmt="%.10g", header=f"temp {names}", comments="")
    (directory / "parameters.json").write_text(json.dumps({"parameters": parameters, "quality": quality},
                                                          indent=1) + "\n")

    def error_mv(name):
        return float(np.max(np.abs(model[name][coarse] - transistors[name])) * 1e3)

    figures = {
        "vref_err_mv": error_mv(""),
        "vref_err_low_mv": error_mv("_low"),
        "vref_err_high_mv": error_mv("_high"),
        "vref_v": float(np.interp(27.0, temp_c, model[""])),
        "vref_low_v": float(np.interp(27.0, temp_c, model["_low"])),
        "vref_high_v": float(np.interp(27.0, temp_c, model["_high"])),
        "vref_tc_ppm": box_tc_ppm(temp_c, model[""]),
        "transistor_vref_tc_ppm": box_tc_ppm(temp_c[coarse], transistors[""]),
        "equation_err_uv": loaded * 1e6,
        "pnp_fit_rms_mv": max(quality["q1_rms_mv"], quality["q2_rms_mv"]),
        "area_ratio": float(area_ratio(27.0, parameters)),
        "amplifier_offset_uv": parameters["vos"] * 1e6,
        "copy_vref": parameters["copy_vref"],
        "copy_a": parameters["copy_a"],
        "tap_step_ppm": parameters["delta"] * 1e6,
        "tap_step_span_pct": quality["delta_span"] * 100,
    }
    print("\n".join(format_figures(figures)))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, DataError, FitError) as error:
        print(f"model/bench.py: {error}", file=sys.stderr)
        sys.exit(1)
