#!/usr/bin/env python3
"""This script generated rr_divider.sch and rr_divider.sym."""
from schematic import Schematic

PORTS = [("vout", "inout"), ("fb", "out"), ("vss", "inout")]
sheet = Schematic("rr_divider", PORTS, port_x=-200)

# DIVIDER STRING
width, length = 1, 90
chain = ["vss", "vss", "vout", "mid1", "mid2", "fb", "vss", "vss"]
names = ["RD1", "R1", "R2", "R3", "R4", "RD2"]
for index, name in enumerate(names):
    if name.startswith("RD"):
        sheet.resistor(name, index * 160, 0, "vss", "vss", width, length, "dummy")
    else:
        sheet.resistor_quad(name, index * 160, 0, chain[index + 1], chain[index + 2], width, length,
                            "30k from 2x2 units, 10 uA at 1.2 V; the area keeps\nits mismatch under 1 mV at VOUT")

# FEED-FORWARD
sheet.capacitor("CFF", 1000, 0, "vout", "ff", 38, 40, 1, "3.1 pF")
sheet.resistor("RFF", 1160, 0, "ff", "fb", width, 45,
               "15k in series, so above 3 MHz the feed-forward lifts the loop\ngain only part of the way and the 1 ohm crossover stays\nbelow the OTA's second pole")

sheet.write(__file__)
