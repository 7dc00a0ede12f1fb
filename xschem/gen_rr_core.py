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
    "c": "sky130_fd_pr/cap_mim_m3_1.sym",
}
MODELS = {"n": "nfet_01v8", "p": "pfet_01v8", "r": "res_high_po", "c": "cap_mim_m3_1"}
PIN_OFFSETS = {  # drain, gate, source, bulk; plus, minus, body for the resistor
    "n": ((20, -30), (-20, 0), (20, 30), (20, 0)),
    "p": ((20, 30), (-20, 0), (20, -30), (20, 0)),
    "r": ((0, -30), (0, 30), (-20, 0)),
    "c": ((0, -30), (0, 30)),
}

# SIZES
PAIR = dict(W=40, L=0.5, nf=8)
DIODE = dict(W=4, L=2, nf=1)
MIRROR_N = dict(W=4, L=2, nf=1)
MIRROR_P = dict(W=4.2, L=0.7, nf=1)
DAC_UNIT = dict(W=1, L=16, nf=1)
SWITCH = dict(W=0.42, L=0.15, nf=1)
ACC_MIRROR = dict(W=8, L=2, nf=2)
ACC_COPY = dict(W=8, L=2, nf=2)
ACC_PAIR = dict(W=2, L=2, nf=1)
ACC_LOAD = dict(W=4, L=4, nf=1)
ACC_COMP = dict(W=4, L=0.5, nf=1)
LOGIC_N = dict(W=0.42, L=0.15, nf=1)
LOGIC_P = dict(W=0.84, L=0.15, nf=1)


def build():
    devices = []

    def mos(name, kind, drain, gate, source, bulk, size, note="", mult=1):
        devices.append((name, kind, (drain, gate, source, bulk), dict(size, mult=mult), note))

    def res(name, plus, minus, size, note=""):
        devices.append((name, "r", (plus, minus, "vss"), dict(size, mult=1), note))

    def cap(name, top, bottom, size, note=""):
        devices.append((name, "c", (top, bottom), dict(size, MF=1), note))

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

    # ACCELERATOR DETECTOR
    # Copies of both diode loads meet at z, so the first stage's differential current flows through RF. They load
    # d1 and d2 as the first accelerator did, twice the d1 load and once the d2 load: more gate on d2 cost the loop
    # 1.5 deg at tt, 20 mA, 0.1 ohm, and more on d1 0.9 deg at 1 ohm.
    mos("MAD1", "n", "acopy", "d1", "vss", "vss", ACC_COPY, "twice the d1 load")
    mos("MAD2", "n", "z", "d2", "vss", "vss", DIODE, "copy of the d2 load")
    mos("MAP1", "p", "acopy", "acopy", "vin", "vin", ACC_MIRROR, "")
    mos("MAP2", "p", "z", "acopy", "vin", "vin", dict(W=4, L=2, nf=1), "2:1, z falls as VOUT falls")
    for index in range(4):
        res(f"RF{index + 1}", "z" if index == 0 else f"rf{index}", "w" if index == 3 else f"rf{index + 1}",
            dict(W=0.35, L=500), "2 Mohm in all" if index == 0 else "")

    # ACCELERATOR AVERAGE
    # A two-stage integrator drives the far end of RF until z sits on aref, so the steady imbalance, the trim and
    # the load all end up across RF and only a fast change moves z. The 7 nA tail and CI set the time constant.
    mos("MISRC", "p", "idiv", "vbp", "vin", "vin", dict(W=2, L=4, nf=1), "0.18 uA, small gate on vbp")
    mos("MIDIV", "n", "idiv", "idiv", "vss", "vss", dict(W=4.5, L=2, nf=1), "36:1 divider")
    mos("MIT", "n", "itail", "idiv", "vss", "vss", dict(W=1, L=16, nf=1), "tail, about 7 nA")
    # Until ready the integrator runs on a 0.2 uA tail as well, so the average has caught up with the start-up
    # by the time the devices are enabled.
    mos("MITF", "n", "ifast", "vbn", "vss", "vss", dict(W=1, L=4, nf=1), "0.2 uA until ready")
    mos("MITS", "n", "itail", "acc_enb", "ifast", "vss", SWITCH, "")
    mos("MI1", "n", "imir", "z", "itail", "vss", ACC_PAIR, "integrator pair")
    mos("MI2", "n", "avg", "aref", "itail", "vss", ACC_PAIR, "")
    mos("MIL1", "p", "imir", "imir", "vin", "vin", dict(W=4, L=8, nf=1), "")
    mos("MIL2", "p", "avg", "imir", "vin", "vin", dict(W=4, L=8, nf=1), "")
    mos("MW", "p", "w", "avg", "vin", "vin", dict(W=16, L=0.5, nf=2), "second stage, drives the far end of RF")
    mos("MWB", "n", "w", "vbn", "vss", "vss", dict(W=1, L=2, nf=1), "0.5 uA")
    cap("CI", "avg", "w", dict(W=30, L=30), "Miller capacitor, 1.8 pF")

    # ACCELERATOR THRESHOLDS
    # The ladder current times RT sets both thresholds, so they track RF and the bias.
    mos("MRS", "p", "aref_hi", "vbp", "vin", "vin", dict(W=2, L=2, nf=1), "")
    res("RT1", "aref_hi", "aref", dict(W=0.35, L=330), "130 mV each at tt")
    res("RT2", "aref", "aref_lo", dict(W=0.35, L=330), "")
    mos("MR1", "n", "aref_lo", "aref_lo", "rstack", "vss", dict(W=1, L=16, nf=1), "stacked diode, keeps the ladder")
    mos("MR2", "n", "rstack", "aref_lo", "vss", "vss", dict(W=1, L=16, nf=1), "above the comparator VGS at ss_cold")
    mos("MKDT", "n", "kdt", "vbn", "vss", "vss", dict(W=1, L=2, nf=1), "comparator tails, 0.5 uA")
    mos("MKD1", "n", "kdm", "z", "kdt", "vss", ACC_COMP, "discharge below aref_lo")
    mos("MKD2", "n", "kd", "aref_lo", "kdt", "vss", ACC_COMP, "")
    mos("MKDL1", "p", "kdm", "kdm", "vin", "vin", ACC_LOAD, "")
    mos("MKDL2", "p", "kd", "kdm", "vin", "vin", ACC_LOAD, "kd idles high, away from the pair's triode edge")
    mos("MKCT", "n", "kct", "vbn", "vss", "vss", dict(W=1, L=2, nf=1), "")
    mos("MKC1", "n", "kc", "z", "kct", "vss", ACC_COMP, "charge above aref_hi")
    mos("MKC2", "n", "kcm", "aref_hi", "kct", "vss", ACC_COMP, "")
    mos("MKCL1", "p", "kcm", "kcm", "vin", "vin", ACC_LOAD, "")
    mos("MKCL2", "p", "kc", "kcm", "vin", "vin", ACC_LOAD, "kc idles high")

    # ACCELERATOR DISCHARGE
    # MDIS is kept weak. At 50 uA it formed a relaxation oscillator with the 1 ohm ESR through the detector's
    # 0.15 us delay, and VOUT rang for a microsecond after the load step.
    mos("MDN1", "p", "dnor", "kd", "vin", "vin", LOGIC_P, "NOR with acc_enb")
    mos("MDN2", "p", "dis", "acc_enb", "dnor", "vin", LOGIC_P, "")
    mos("MDN3", "n", "dis", "kd", "vss", "vss", LOGIC_N, "")
    mos("MDN4", "n", "dis", "acc_enb", "vss", "vss", LOGIC_N, "")
    mos("MDIS", "n", "gate", "dis", "vss", "vss", dict(W=0.42, L=3, nf=1), "about 20 uA")

    # ACCELERATOR CHARGE
    mos("MCI1", "p", "kcb", "kc", "vin", "vin", LOGIC_P, "")
    mos("MCI2", "n", "kcb", "kc", "vss", "vss", LOGIC_N, "")
    mos("MCN1", "p", "chg", "kcb", "vin", "vin", LOGIC_P, "NAND with acc_en")
    mos("MCN2", "p", "chg", "acc_en", "vin", "vin", LOGIC_P, "")
    mos("MCN3", "n", "chg", "kcb", "cnand", "vss", LOGIC_N, "")
    mos("MCN4", "n", "cnand", "acc_en", "vss", "vss", LOGIC_N, "")
    mos("MCHG", "p", "gate", "chg", "vin", "vin", dict(W=1.5, L=0.5, nf=1), "about 60 uA, L 0.5 for leakage")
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
