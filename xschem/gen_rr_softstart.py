#!/usr/bin/env python3
"""This script generated rr_softstart.sch and rr_softstart.sym."""
from pathlib import Path

HERE = Path(__file__).resolve().parent
CELL = "rr_softstart"
PORTS = [("vref", "in"), ("vrefh", "out"), ("ref", "out"), ("vss", "inout"),
         ("ss_rel", "in"), ("ss_relb", "in"), ("ss_byp", "in"), ("ss_bypb", "in")]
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


def resistor_quad(name, x, y, plus, minus, width, length, note):
    """One resistor as two parallel pairs in series: the same value with four times the area for matching."""
    middle = f"{name.lower()}_mid"
    resistor(f"{name}A", x, y, plus, middle, width, length, note)
    resistor(f"{name}B", x + 70, y, plus, middle, width, length, "")
    resistor(f"{name}C", x, y + 100, middle, minus, width, length, "")
    resistor(f"{name}D", x + 70, y + 100, middle, minus, width, length, "")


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

# REFERENCE HALVING
unit_width, unit_length = 0.35, 200
chain = ["vss", "vref", "half1", "vrefh", "half2", "vss"]
resistor("RD1", 0, 0, "vss", "vss", unit_width, unit_length, "dummy")
for index in range(4):
    resistor_quad(f"RH{index + 1}", 160 * (index + 1), 0, chain[index + 1], chain[index + 2], unit_width,
                  unit_length, "200k from 2x2 units, 0.75 uA from vref;\nthe area keeps its mismatch near 1 mV at VOUT")
resistor("RD2", 800, 0, "vss", "vss", unit_width, unit_length, "dummy")

# SOFT-START FILTER
resistor("RS1", 0, 300, "vrefh", "filter", unit_width, unit_length, "same unit, 400k with the 200k\nhalving source, tau near 6 us")
resistor("RS2", 160, 300, "filter", "ref", unit_width, unit_length, "")
capacitor("CS", 320, 300, "ref", "vss", 50, 54, 2, "10.8 pF")

# SWITCHES
mos("nfet_01v8", "MDISCHARGE", 500, 300, {"D": "ref", "G": "ss_relb", "S": "vss", "B": "vss"}, 1, 1, 1,
    "L 1 for low leakage on ref at 125 C")
mos("nfet_01v8", "MBYPASS", 800, 300, {"D": "vrefh", "G": "ss_byp", "S": "ref", "B": "vss"}, 2, 0.5, 1,
    "a few kilohms at 0.3 V, against 400k;\nss_rel and ss_bypb are spare complements")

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
