#!/usr/bin/env python3
import sys
from pathlib import Path

UNIT_SYMBOL = "sky130_fd_pr/res_high_po_1p41.sym"
CAP_SYMBOL = "sky130_fd_pr/cap_mim_m3_1.sym"
CAP_MODEL = "cap_mim_m3_1"
UNIT_MODEL = "res_high_po_1p41"
UNIT_LENGTH = 20.7
END_DUMMIES = 2
COLUMN_UNITS = 12
COLUMN_PITCH = 240
UNIT_PITCH = 60
TOP = -800

# string name, units, top net, bottom net; capacitor name, W, L, top plate net, bottom plate net, units
CELLS = {
    "tacref_rout": {
        "ports": ["VREF", "VSS"],
        # RSH across the last unit takes Rout to 19.875 units, which centres VREF at 0.500 V at tt
        "strings": [("ROUT", 20, "VREF", "VSS"), ("RSH", 7, "ROUT_19", "VSS")],
        # the kit's mim cell stops at 30 um a side, so the 10.5 pF filter is nine 24 um units
        "capacitors": [("CF", 24, 24, "VREF", "VSS", 9)],
    },
}

# trimmed network: each CTAT string is R1, one unit cut into three thirds (three units in parallel
# each), then R3; a side ladder of 15 steps across each of the first two thirds puts taps about
# 1/46 unit apart on both sides of the thirds' joint Q, which is code 0
RNET_PORTS = ["A", "B", "C", "TA", "TB", "VSS", "TRIM3", "TRIM2", "TRIM1", "TRIM0", "VDD"]
R1_UNITS = 2
R3_UNITS = 46
R2_UNITS = 5
THIRD_UNITS = 3
LADDER_STEPS = 15
TRIM_BITS = 4
TB_GATE_SCALE = 4
# the layout's three rows take two at each end, and the first and last rows one more in the middle
RNET_DUMMIES = 14

# lvt gates stay under 8 kohm each with the tap near 0.78 V at ss, 1.5 V and -40 C
GATE_N = ("nfet_01v8_lvt", 4, 0.15)
GATE_P = ("pfet_01v8_lvt", 8, 0.35)
INVERTER_N = ("nfet_01v8", 0.5, 0.15)
INVERTER_P = ("pfet_01v8", 1, 0.15)

HEADER = """v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
"""


class Sheet:
    def __init__(self):
        self.lines = []
        self.labels = 0

    def text(self, x, y, words, size=0.3):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def pin(self, number, x, y, net):
        self.lines.append(f"C {{iopin.sym}} {x} {y} 0 0 {{name=p{number} lab={net}}}")

    def label(self, x, y, net):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 1 {{name=l{self.labels} lab={net}}}")

    # rotate by 180 degrees to put M, the first netlisted pin, on top; benches read the sign of rbody[i]
    def unit(self, x, y, name, top, bottom, body="VSS", bottom_label=True):
        self.lines.append(
            f"C {{{UNIT_SYMBOL}}} {x} {y} 2 0 "
            f"{{name={name} L={UNIT_LENGTH} model={UNIT_MODEL} spiceprefix=X mult=1}}"
        )
        self.label(x, y - 30, top)
        self.label(x + 20, y, body)
        if bottom_label:
            self.label(x, y + 30, bottom)

    # c0 is the top plate (capm under metal 4), c1 the metal 3 bottom plate
    def capacitor(self, x, y, name, width, length, top, bottom):
        self.lines.append(
            f"C {{{CAP_SYMBOL}}} {x} {y} 0 0 "
            f"{{name={name} model={CAP_MODEL} W={width} L={length} MF=1 spiceprefix=X}}"
        )
        self.label(x, y - 30, top)
        self.label(x, y + 30, bottom)

    # pfet drain at the bottom pin, nfet drain at the top; a gate passes either way
    def mos(self, x, y, name, device, drain, gate, source, body):
        model, width, length = device
        self.lines.append(
            f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 "
            f"{{name={name} W={width} L={length} nf=1 mult=1 model={model} spiceprefix=X}}"
        )
        top, bottom = (source, drain) if model.startswith("pfet") else (drain, source)
        self.label(x - 20, y, gate)
        self.label(x + 20, y - 30, top)
        self.label(x + 20, y + 30, bottom)
        self.label(x + 20, y, body)

    def transmission_gate(self, x, y, name, left, right, on_high, on_low, scale=1):
        for device, prefix, gate, body in ((GATE_N, "MN", on_high, "VSS"), (GATE_P, "MP", on_low, "VDD")):
            model, width, length = device
            self.mos(x, y, f"{prefix}{name}", (model, width * scale, length), left, gate, right, body)
            x += 120

    def inverter(self, x, y, name, input_net, output_net):
        self.mos(x, y, f"MP{name}", INVERTER_P, output_net, input_net, "VDD", "VDD")
        self.mos(x, y + 100, f"MN{name}", INVERTER_N, output_net, input_net, "VSS", "VSS")

    def render(self):
        return HEADER + "\n".join(self.lines) + "\n"


def string_nets(prefix, units, top, bottom):
    nets = [top] + [f"{prefix}_{k}" for k in range(1, units)] + [bottom]
    return list(zip(nets[:-1], nets[1:]))


# a series string down columns of COLUMN_UNITS; returns the next free column
def series(sheet, column, prefix, units, top, bottom):
    sheet.text(column * COLUMN_PITCH, TOP - 90, f"{prefix}, {units} units")
    for index, (upper, lower) in enumerate(string_nets(prefix, units, top, bottom)):
        row = index % COLUMN_UNITS
        if index and row == 0:
            column += 1
        last_in_column = row == COLUMN_UNITS - 1 or index == units - 1
        sheet.unit(column * COLUMN_PITCH, TOP + row * UNIT_PITCH, f"{prefix}_{index}",
                   upper, lower, bottom_label=last_in_column)
    return column + 1


def draw(cell):
    sheet = Sheet()
    sheet.text(0, TOP - 200, "generated by resistor_strings.py, edit the unit counts and capacitors there")
    sheet.text(0, TOP - 160, f"{UNIT_MODEL} units, L={UNIT_LENGTH}, body on VSS")

    for number, net in enumerate(cell["ports"], start=1):
        sheet.pin(number, -400, TOP + 40 * (number - 1), net)

    dummy = 0
    column = 0

    def dummies():
        nonlocal dummy, column
        for _ in range(END_DUMMIES):
            sheet.unit(column * COLUMN_PITCH, TOP, f"RDUM_{dummy}", "VSS", "VSS")
            dummy += 1
            column += 1

    # dummies at both array ends carry no current
    sheet.text(0, TOP - 90, "dummies")
    dummies()

    for prefix, units, top, bottom in cell["strings"]:
        column = series(sheet, column, prefix, units, top, bottom)

    sheet.text(column * COLUMN_PITCH, TOP - 90, "dummies")
    dummies()

    for name, width, length, top, bottom, units in cell.get("capacitors", []):
        sheet.text(column * COLUMN_PITCH, TOP - 90, f"{name}, {units} x {width} x {length} um mim")
        sheet.text(column * COLUMN_PITCH, TOP - 60, "with Rout a pole near 0.14 MHz, bottom plate on VSS", 0.2)
        for index in range(units):
            sheet.capacitor(column * COLUMN_PITCH, TOP + index * UNIT_PITCH * 2, f"{name}_{index}", width, length,
                            top, bottom)
        column += 1
    return sheet.render()


def ctat_string(sheet, side, top, column):
    """one CTAT string with its side ladders; returns its 16 tap nets, lowest first, and the next column"""
    # units in parallel side by side in one column
    def put(units, name, upper, lower):
        nonlocal column
        for index in range(units):
            sheet.unit(column * COLUMN_PITCH + index * UNIT_PITCH, TOP, f"{name}_{index}", upper, lower)
        column += 1

    column = series(sheet, column, f"R1{side}", R1_UNITS, top, f"P{side}")

    sheet.text(column * COLUMN_PITCH, TOP - 90, f"thirds T1{side} to T3{side}, {THIRD_UNITS} units each in parallel")
    thirds = [f"P{side}", f"Q{side}", f"S{side}", f"R{side}"]
    for third in range(3):
        put(THIRD_UNITS, f"T{third + 1}{side}", thirds[third], thirds[third + 1])

    ladders = []
    for third in range(2):
        upper, lower = thirds[third], thirds[third + 1]
        sheet.text(column * COLUMN_PITCH, TOP - 90, f"side ladder L{third + 1}{side} across T{third + 1}{side}")
        nodes = [upper] + [f"L{third + 1}{side}_{k}" for k in range(1, LADDER_STEPS)] + [lower]
        for step in range(LADDER_STEPS):
            put(1, f"L{third + 1}{side}{step}", nodes[step], nodes[step + 1])
        ladders.append(nodes)

    # taps from 8 steps below Q up to 7 steps above it, top last
    half = 2 ** (TRIM_BITS - 1)
    taps = ladders[1][half:0:-1] + [f"Q{side}"] + ladders[0][-2:-half - 1:-1]
    return taps, series(sheet, column, f"R3{side}", R3_UNITS, f"R{side}", "VSS")


def draw_rnet():
    sheet = Sheet()
    sheet.text(0, TOP - 200, "generated by resistor_strings.py, edit the unit counts and the tree there")
    sheet.text(0, TOP - 160, f"{UNIT_MODEL} units, L={UNIT_LENGTH}, body on VSS")
    for number, net in enumerate(RNET_PORTS, start=1):
        sheet.pin(number, -400, TOP + 40 * (number - 1), net)

    column = 0
    sheet.text(0, TOP - 90, "dummies")
    for index in range(RNET_DUMMIES // 2):
        sheet.unit(column * COLUMN_PITCH, TOP, f"RDUM_{index}", "VSS", "VSS")
        column += 1
    taps_a, column = ctat_string(sheet, "A", "A", column)
    taps_b, column = ctat_string(sheet, "B", "B", column)

    column = series(sheet, column, "R2", R2_UNITS, "B", "C")
    sheet.text(column * COLUMN_PITCH, TOP - 90, "dummies")
    for index in range(RNET_DUMMIES // 2, RNET_DUMMIES):
        sheet.unit(column * COLUMN_PITCH, TOP, f"RDUM_{index}", "VSS", "VSS")
        column += 1

    # tree on TA: node B moves 2.2 times as far as node A in the core loop, so a lag at TB costs
    # about twice its phase while one at TA gives some back; a positive code moves the tap up the A
    # string and raises VREF, and the msb level's halves are exchanged so code 0 reaches Q
    x0 = (column + 1) * COLUMN_PITCH
    sheet.text(x0, TOP - 90, "tap tree, one inverter a bit; no gate carries dc current")
    for bit in range(TRIM_BITS):
        sheet.inverter(x0 + bit * 200, TOP, f"I{bit}", f"TRIM{bit}", f"TRIMB{bit}")
    inputs = taps_a
    y = TOP + 400
    for bit in range(TRIM_BITS):
        last = bit == TRIM_BITS - 1
        outputs = ["TA"] if last else [f"N{bit}_{k}" for k in range(len(inputs) // 2)]
        high, low = f"TRIM{bit}", f"TRIMB{bit}"
        for k, output in enumerate(outputs):
            first, second = inputs[2 * k], inputs[2 * k + 1]
            if last:
                first, second = second, first
            sheet.transmission_gate(x0, y, f"{bit}_{2 * k}", first, output, low, high)
            sheet.transmission_gate(x0 + 300, y, f"{bit}_{2 * k + 1}", second, output, high, low)
            y += 100
        inputs = outputs

    # TB from Q of the B string through four gates held on, as TA passes one a level, which gives
    # back the band rejection that the tree alone costs; four times as wide, to keep the lag off TB
    sheet.text(x0 + 700, TOP + 360, f"TB through four gates held on, {TB_GATE_SCALE} times as wide")
    chain = [taps_b[2 ** (TRIM_BITS - 1)]] + [f"DB_{k}" for k in range(1, TRIM_BITS)] + ["TB"]
    for k in range(TRIM_BITS):
        sheet.transmission_gate(x0 + 700, TOP + 400 + k * 100, f"DB{k}", chain[k], chain[k + 1], "VDD", "VSS",
                                TB_GATE_SCALE)
    return sheet.render()


def main():
    outdir = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parent
    for name, cell in CELLS.items():
        (outdir / f"{name}.sch").write_text(draw(cell))
    (outdir / "tacref_rnet.sch").write_text(draw_rnet())


if __name__ == "__main__":
    main()
