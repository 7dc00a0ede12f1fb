#!/usr/bin/env python3
"""This script generated rr_divider.sch and rr_divider.sym."""
from pathlib import Path

HERE = Path(__file__).resolve().parent
CELL = "rr_divider"
PORTS = [("vout", "inout"), ("fb", "out"), ("vss", "inout")]
HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
PIN_SYMBOL = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}

# Pin offsets of the kit symbols
RES_PINS = {"P": (0, -30), "M": (0, 30), "B": (-20, 0)}

lines = [HEADER.rstrip("\n")]
label_count = 0


def label(x, y, net):
    global label_count
    label_count += 1
    lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{label_count} sig_type=std_logic lab={net}}}")


def resistor(name, x, y, plus, minus, width, length, note):
    lines.append(f"C {{sky130_fd_pr/res_high_po.sym}} {x} {y} 0 0 "
                 f"{{name={name} W={width} L={length} model=res_high_po spiceprefix=X mult=1}}")
    for pin, net in (("P", plus), ("M", minus), ("B", "vss")):
        dx, dy = RES_PINS[pin]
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


# PORTS
for index, (port, direction) in enumerate(PORTS):
    lines.append(f"C {{{PIN_SYMBOL[direction]}}} -200 {index * 40} 0 0 {{name=p{index + 1} lab={port}}}")

# DIVIDER STRING
width, length = 1, 90
chain = ["vss", "vss", "vout", "mid1", "mid2", "fb", "vss", "vss"]
names = ["RD1", "R1", "R2", "R3", "R4", "RD2"]
for index, name in enumerate(names):
    top, bottom = chain[index + 1], chain[index + 2]
    if name.startswith("RD"):
        top = bottom = "vss"
        note = "dummy"
    else:
        note = "30k from 2x2 units, 10 uA at 1.2 V; the area keeps\nits mismatch near 1 mV at VOUT"
    if name.startswith("RD"):
        resistor(name, index * 160, 0, top, bottom, width, length, note)
    else:
        resistor_quad(name, index * 160, 0, top, bottom, width, length, note)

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
