#!/usr/bin/env python3
"""This script generated rr_pass.sch and rr_pass.sym."""
from pathlib import Path

HERE = Path(__file__).resolve().parent
CELL = "rr_pass"
PORTS = [("vin", "inout"), ("gate", "in"), ("vout", "inout"), ("isense", "out"), ("vss", "inout")]
HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
PIN_SYMBOL = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}

# Pin offsets of the kit symbols
PINS = {
    "nfet_01v8": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pfet_01v8": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)},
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


# PORTS
for index, (port, direction) in enumerate(PORTS):
    lines.append(f"C {{{PIN_SYMBOL[direction]}}} -300 {index * 40} 0 0 {{name=p{index + 1} lab={port}}}")

# PASS DEVICE AND SENSE COPY
mos("pfet_01v8", "MPASS", 0, 0, {"S": "vin", "G": "gate", "D": "vout", "B": "vin"}, 100, 0.18, 20,
    "11 mm, L 0.18 keeps ff_hot leakage near 7 uA;\nm=110 on purpose, one mismatch draw for the array", mult=110)
mos("pfet_01v8", "MSENSE", 0, 200, {"S": "vin", "G": "gate", "D": "isense", "B": "vin"}, 10, 0.18, 2,
    "1/1100 of the pass device, same finger")

# LEAKAGE BLEED
mos("pfet_01v8", "MREPLICA", 400, 0, {"S": "vin", "G": "vin", "D": "leak", "B": "vin"}, 10, 0.18, 2,
    "1/1100 replica held off, copies pass leakage")
mos("nfet_01v8", "MBLEEDD", 400, 200, {"D": "leak", "G": "leak", "S": "vss", "B": "vss"}, 1, 0.5, 1,
    "diode, pA to nA, weak inversion")
mos("nfet_01v8", "MBLEED", 800, 200, {"D": "vout", "G": "leak", "S": "vss", "B": "vss"}, 100, 0.5, 20,
    "x500 of the diode, the replica's larger VSD\nmakes up the rest (DIBL)", mult=5)

(HERE / f"{CELL}.sch").write_text("\n".join(lines) + "\n")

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
(HERE / f"{CELL}.sym").write_text("\n".join(symbol) + "\n")
