#!/usr/bin/env python3
"""This script generated rr_buffer.sch and rr_buffer.sym."""
from pathlib import Path

HERE = Path(__file__).resolve().parent
CELL = "rr_buffer"
PORTS = [("vin", "inout"), ("vss", "inout"), ("vbp", "in"), ("in", "in"), ("gate", "out"), ("holdb", "in"),
         ("isense", "in")]
HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
PIN_SYMBOL = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}

# Pin offsets of the kit symbols
PINS = {
    "nfet_01v8": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pfet_01v8": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)},
    "res_high_po": {"P": (0, -30), "M": (0, 30), "B": (-20, 0)},
    "cap_mim_m3_1": {"c0": (0, -30), "c1": (0, 30)},
}
JUNCTIONS = ("ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
             "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
             "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0")

lines = [HEADER.rstrip("\n")]
label_count = 0


def label(x, y, net):
    global label_count
    label_count += 1
    lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{label_count} sig_type=std_logic lab={net}}}")


def mos(model, name, x, y, nets, width, length, fingers, note, mult=1):
    lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} W={width} L={length} "
                 f"nf={fingers} mult={mult} {JUNCTIONS} model={model} spiceprefix=X}}")
    for pin, net in nets.items():
        dx, dy = PINS[model][pin]
        label(x + dx, y + dy, net)
    if note:
        lines.append(f"T {{{note}}} {x + 40} {y - 20} 0 0 0.2 0.2 {{}}")


def resistor(name, x, y, plus, minus, width, length, note):
    lines.append(f"C {{sky130_fd_pr/res_high_po.sym}} {x} {y} 0 0 "
                 f"{{name={name} W={width} L={length} model=res_high_po spiceprefix=X mult=1}}")
    for pin, net in (("P", plus), ("M", minus), ("B", "vss")):
        dx, dy = PINS["res_high_po"][pin]
        label(x + dx, y + dy, net)
    if note:
        lines.append(f"T {{{note}}} {x + 20} {y - 10} 0 0 0.2 0.2 {{}}")


def capacitor(name, x, y, top, bottom, width, length, count, note):
    lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 "
                 f"{{name={name} model=cap_mim_m3_1 W={width} L={length} MF={count} spiceprefix=X}}")
    for pin, net in (("c0", top), ("c1", bottom)):
        dx, dy = PINS["cap_mim_m3_1"][pin]
        label(x + dx, y + dy, net)
    if note:
        lines.append(f"T {{{note}}} {x + 20} {y - 10} 0 0 0.2 0.2 {{}}")

# PORTS
for index, (port, direction) in enumerate(PORTS):
    lines.append(f"C {{{PIN_SYMBOL[direction]}}} -300 {index * 40} 0 0 {{name=p{index + 1} lab={port}}}")

# FOLLOWER
mos("pfet_01v8", "MFOLLOW", 0, 0, {"D": "vss", "G": "in", "S": "source", "B": "source"}, 100, 0.18, 20,
    "1000 um, own n-well on its source;\nL 0.18, since at 0.15 its ff_hot leakage\nheld the pass gate 0.3 V under vin", mult=10)
mos("pfet_01v8", "MPULLUP", 0, -200, {"D": "source", "G": "vbp", "S": "vin", "B": "vin"}, 20, 1, 10,
    "10 bias units, 10 uA")

# LOAD-PROPORTIONAL PULL-UP
mos("nfet_01v8", "MSENSED", 300, 0, {"D": "isense", "G": "isense", "S": "vss", "B": "vss"}, 5, 0.5, 1,
    "sense diode, 18 uA at 20 mA")
mos("nfet_01v8", "MSENSEO", 500, 0, {"D": "mirror", "G": "isense", "S": "vss", "B": "vss"}, 5, 0.5, 1, "1:1")
mos("pfet_01v8", "MMIRRORD", 300, -200, {"D": "mirror", "G": "mirror", "S": "vin", "B": "vin"}, 10, 0.5, 2,
    "2:3 to the follower,\n10 + 30 uA at 20 mA")
mos("pfet_01v8", "MMIRRORO", 500, -200, {"D": "source", "G": "mirror", "S": "vin", "B": "vin"}, 15, 0.5, 3, "")

# LEVEL SHIFT
# The shift current is limited to 30 uA and steered on by the OTA output, so at ss_cold it is
# constant over the loaded range and a load step waits only on the bypass divider (RSHIFT times
# CBYPASS plus the pass gate, a time constant near 1.7 us), not on a 10 kHz control filter.
mos("pfet_01v8", "MLIMIT", 1100, -200, {"D": "limit", "G": "vbp", "S": "vin", "B": "vin"}, 60, 1, 30,
    "30 units, limits the shift current")
mos("pfet_01v8", "MSTEER", 1100, 0, {"S": "limit", "G": "in", "D": "sink", "B": "vin"}, 4, 0.18, 1,
    "narrow, so the shift saturates at heavy load\nand stays small at tt zero load (iq)")
mos("nfet_01v8", "MSINKD", 1100, 200, {"D": "sink", "G": "sink", "S": "vss", "B": "vss"}, 6, 1, 2, "")
mos("nfet_01v8", "MSINK", 1400, 200, {"D": "gate", "G": "sink", "S": "vss", "B": "vss"}, 6, 1, 2,
    "1:1, 30 uA from the gate")
mos("nfet_01v8", "MRETURNN", 1400, 400, {"D": "return", "G": "sink", "S": "vss", "B": "vss"}, 6, 1, 2, "1:1")
mos("pfet_01v8", "MRETURND", 1700, 200, {"D": "return", "G": "return", "S": "vin", "B": "vin"}, 10, 0.5, 2, "")
mos("pfet_01v8", "MRETURN", 1700, 400, {"D": "source", "G": "return", "S": "vin", "B": "vin"}, 10, 0.5, 2,
    "returns the shift current to the follower source")
resistor("RSHIFT", 2000, -100, "source", "gate", 1, 67, "20k, 0.6 V shift at 30 uA")
capacitor("CBYPASS", 2200, -100, "source", "gate", 50, 50, 14,
          "70 pF, over three times the pass gate\n(7.7 to 12 pF at tt, more in triode)")

# HOLD-OFF
mos("pfet_01v8", "MHOLDIN", 2500, -200, {"D": "in", "G": "holdb", "S": "vin", "B": "vin"}, 2, 0.15, 1,
    "follower off during cal")
mos("pfet_01v8", "MHOLDGATE", 2500, 0, {"D": "gate", "G": "holdb", "S": "vin", "B": "vin"}, 4, 0.15, 1,
    "pass gate to vin during cal")

(HERE / f"{CELL}.sch").write_text("\n".join(lines + ['T {Generated by gen_rr_buffer.py. Edit the script, not this file.} -300 -250 0 0 0.3 0.3 {}']) + "\n")

# SYMBOL
symbol = [HEADER.rstrip("\n").replace("K {}", 'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}')]
height = 20 * len(PORTS) + 20
symbol.append(f"L 4 -80 -10 80 -10 {{}}\nL 4 -80 {height - 10} 80 {height - 10} {{}}")
symbol.append(f"L 4 -80 -10 -80 {height - 10} {{}}\nL 4 80 -10 80 {height - 10} {{}}")
for index, (port, direction) in enumerate(PORTS):
    y = 10 + index * 20
    symbol.append(f"B 5 -102.5 {y - 2.5} -97.5 {y + 2.5} {{name={port} dir={direction}}}")
    symbol.append(f"L 4 -100 {y} -80 {y} {{}}")
    symbol.append(f"T {{{port}}} -75 {y - 6} 0 0 0.2 0.2 {{}}")
symbol.append("T {@symname} -60 -30 0 0 0.3 0.3 {}\nT {@name} 40 -30 0 0 0.2 0.2 {}")
(HERE / f"{CELL}.sym").write_text("\n".join(symbol + ['T {Generated by gen_rr_buffer.py} -80 -60 0 0 0.15 0.15 {}']) + "\n")
