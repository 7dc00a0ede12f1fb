#!/usr/bin/env python3
"""Generates xschem/rr_core.sch and xschem/rr_core.sym. Edit this script, not the schematic."""

from pathlib import Path

PORTS = (
    [("vin", "iopin"), ("vss", "iopin"), ("vbp", "ipin"), ("vbn", "ipin"),
     ("ref", "ipin"), ("fb", "ipin"), ("vrefh", "ipin"), ("cal", "ipin"), ("calb", "ipin"),
     ("acc_en", "ipin"), ("acc_enb", "ipin")]
    + [(f"trim{bit}", "ipin") for bit in range(5, -1, -1)]
    + [(f"trimb{bit}", "ipin") for bit in range(5, -1, -1)]
    + [("out", "opin"), ("ota", "opin"), ("gate", "iopin")]
)

SYMBOLS = {
    "n": "sky130_fd_pr/nfet_01v8.sym",
    "p": "sky130_fd_pr/pfet_01v8.sym",
    "r": "sky130_fd_pr/res_high_po.sym",
}
MODELS = {"n": "nfet_01v8", "p": "pfet_01v8", "r": "res_high_po"}
PIN_OFFSETS = {  # drain, gate, source, bulk; plus, minus, body for the resistor
    "n": ((20, -30), (-20, 0), (20, 30), (20, 0)),
    "p": ((20, 30), (-20, 0), (20, -30), (20, 0)),
    "r": ((0, -30), (0, 30), (-20, 0)),
}

# SIZES
PAIR = dict(W=40, L=0.5, nf=8)
DIODE = dict(W=4, L=2, nf=1)
MIRROR_N = dict(W=4, L=2, nf=1)
MIRROR_P = dict(W=4.2, L=0.7, nf=1)
DAC_UNIT = dict(W=1, L=16, nf=1)
SWITCH = dict(W=0.42, L=0.15, nf=1)


def build():
    devices = []

    def mos(name, kind, drain, gate, source, bulk, size, note="", mult=1):
        devices.append((name, kind, (drain, gate, source, bulk), dict(size, mult=mult), note))

    def res(name, plus, minus, size, note=""):
        devices.append((name, "r", (plus, minus, "vss"), dict(size, mult=1), note))

    # INPUT SELECTION
    mos("MSWR", "n", "ref", "calb", "inp", "vss", dict(W=1, L=0.15, nf=1), "input switch, off in cal")
    mos("MSWF", "n", "fb", "calb", "inn", "vss", dict(W=1, L=0.15, nf=1), "input switch, off in cal")
    mos("MSCP", "n", "vrefh", "cal", "inp", "vss", dict(W=1, L=0.15, nf=1), "cal switch to vrefh")
    mos("MSCN", "n", "vrefh", "cal", "inn", "vss", dict(W=1, L=0.15, nf=1), "cal switch to vrefh")

    # TAIL AND PAIR
    for index in range(4):
        mos(f"MT{index}", "p", "tail", "vbp", "vin", "vin", dict(W=2, L=1, nf=1), "tail unit, 1 uA")
    mos("MP1", "p", "d1", "inp", "tail", "tail", PAIR, "pair, 4x plain area, L 0.5 for headroom")
    mos("MP2", "p", "d2", "inn", "tail", "tail", PAIR, "pair, bulk at tail for headroom")

    # LOADS WITH CURRENT SPLITTING
    mos("MN1", "n", "d1", "d1", "vss", "vss", DIODE, "diode load, L 2 for matching")
    mos("MN2", "n", "d2", "d2", "vss", "vss", DIODE, "diode load, L 2 for matching")
    for side in (1, 2):
        for leg in "AB":
            mid = f"split{side}{leg.lower()}"
            mos(f"MS{side}{leg}1", "n", f"d{side}", "vbn", mid, "vss", dict(W=1, L=1, nf=1),
                "split, 2x2 units, 0.9 uA, area for matching")
            mos(f"MS{side}{leg}2", "n", mid, "vbn", "vss", "vss", dict(W=1, L=1, nf=1),
                "split leg, unit size tracks vbn")

    # OUTPUT MIRRORS
    mos("MN3", "n", "mid", "d1", "vss", "vss", MIRROR_N, "B = 1, small gate on d1")
    mos("MN4", "n", "ota", "d2", "vss", "vss", MIRROR_N, "small gate on d2")
    mos("MP3", "p", "mid", "mid", "vin", "vin", MIRROR_P, "PMOS mirror diode")
    mos("MP4", "p", "ota", "mid", "vin", "vin", MIRROR_P, "L 0.7 sets the gain")

    # TRIM DAC
    # The unit gates hold about 9 pF. A diode of units at 6 nA each would take over 30 us to
    # charge them, so the reference is a short wide diode at 2 uA with the unit's VGS at 6 nA.
    mos("MDB", "p", "vdac", "vbp", "vin", "vin", dict(W=4, L=1, nf=1), "DAC reference, 2 uA")
    mos("MDD", "n", "vdac", "vdac", "vss", "vss", dict(W=56, L=4, nf=8), "W/L 14, LSB current 6 nA")
    for bit in range(6):
        for unit in range(2 ** bit):
            mos(f"MU{bit}_{unit}", "n", f"tap{bit}", "vdac", "vss", "vss", DAC_UNIT,
                "DAC unit, 16 um2 for DNL")
        mos(f"MDA{bit}", "n", "d1", f"trim{bit}", f"tap{bit}", "vss", SWITCH, "code 1 sinks from d1")
        mos(f"MDC{bit}", "n", "d2", f"trimb{bit}", f"tap{bit}", "vss", SWITCH, "code 0 sinks from d2")

    # The search keeps the last code whose decision is high, so alone it truncates. One unit on d2 in cal
    # moves the decision by half an LSB, and the search rounds to the nearest code.
    mos("MUH", "n", "taph", "vdac", "vss", "vss", DAC_UNIT, "half-LSB unit")
    mos("MDH", "n", "d2", "cal", "taph", "vss", SWITCH, "sinks from d2 in cal only")

    # OUTPUT ISOLATION
    mos("MIN", "n", "ota", "calb", "out", "vss", dict(W=1, L=0.15, nf=1), "isolation gate, open in cal")
    mos("MIP", "p", "out", "cal", "ota", "vin", dict(W=2, L=0.15, nf=1), "isolation gate, open in cal")

    # ACCELERATOR DISCHARGE
    mos("MAB", "p", "dis", "vbp", "vin", "vin", dict(W=2, L=4, nf=1), "0.18 uA, trips at I(d1) 0.09 uA")
    mos("MAM", "n", "dis", "d1", "vss", "vss", dict(W=8, L=2, nf=2), "2x the d1 load")
    mos("MAC", "n", "dis", "cal", "vss", "vss", SWITCH, "off in cal")
    mos("MDIS", "n", "gate", "dis", "vss", "vss", dict(W=20, L=0.15, nf=4), "several mA on the pass gate")

    # ACCELERATOR CHARGE
    mos("MCM", "n", "cmir", "d2", "vss", "vss", DIODE, "copy of the d2 load")
    mos("MCD", "p", "cmir", "cmir", "vin", "vin", dict(W=2, L=1, nf=1), "unit size, copies I(d2)")
    mos("MCO", "p", "chg", "cmir", "vin", "vin", dict(W=2, L=1, nf=1), "1:1 against MCB")
    mos("MCB", "n", "chg", "vbn", "vss", "vss", dict(W=1, L=8, nf=1), "about 0.1 uA, sets the trip on d2")
    mos("MCC", "p", "chg", "calb", "vin", "vin", SWITCH, "off in cal")
    mos("MCHG", "p", "gate", "chg", "vin", "vin", dict(W=40, L=0.25, nf=8), "L 0.25 to limit leakage at 125 C")
    return devices


def schematic(devices):
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    label = 0

    def lab(x, y, net):
        nonlocal label
        label += 1
        lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 0 {{name=l{label} lab={net}}}")

    for index, (name, kind, pins, size, note) in enumerate(devices):
        x = 250 * (index % 10)
        y = 200 * (index // 10)
        attributes = " ".join(f"{key}={value}" for key, value in size.items())
        lines.append(f"C {{{SYMBOLS[kind]}}} {x} {y} 0 0 "
                     f"{{name={name} {attributes} model={MODELS[kind]} spiceprefix=X}}")
        for (dx, dy), net in zip(PIN_OFFSETS[kind], pins):
            lab(x + dx, y + dy, net)
        if note:
            lines.append(f"T {{{note}}} {x - 40} {y + 45} 0 0 0.15 0.15 {{}}")

    for index, (port, kind) in enumerate(PORTS):
        lines.append(f"C {{devices/{kind}.sym}} -300 {30 * index} 0 0 {{name=p{index + 1} lab={port}}}")
    return "\n".join(lines) + "\n"


def symbol():
    height = 20 * len(PORTS) + 20
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
             "V {}", "S {}", "E {}",
             f"L 4 -80 0 80 0 {{}}", f"L 4 80 0 80 {height} {{}}",
             f"L 4 80 {height} -80 {height} {{}}", f"L 4 -80 {height} -80 0 {{}}"]
    direction = {"ipin": "in", "opin": "out", "iopin": "inout"}
    for index, (port, kind) in enumerate(PORTS):
        y = 20 * index + 20
        x = 100 if kind == "opin" or port == "gate" else -100
        edge = 80 if x > 0 else -80
        lines.append(f"L 4 {min(x, edge)} {y} {max(x, edge)} {y} {{}}")
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={port} dir={direction[kind]}}}")
        text_x = edge - 35 if x > 0 else edge + 5
        lines.append(f"T {{{port}}} {text_x} {y - 5} 0 0 0.12 0.12 {{}}")
    lines.append(f"T {{@symname}} -40 {height + 5} 0 0 0.2 0.2 {{}}")
    lines.append("T {@name} -40 -25 0 0 0.2 0.2 {}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    here = Path(__file__).resolve().parent
    (here / "rr_core.sch").write_text(schematic(build()) + 'T {Generated by gen_rr_core.py. Edit the script, not this file.} -300 -250 0 0 0.3 0.3 {}' + "\n")
    (here / "rr_core.sym").write_text(symbol() + 'T {Generated by gen_rr_core.py} -80 -60 0 0 0.15 0.15 {}' + "\n")
