#!/usr/bin/env python3
"""This script generated rr_softstart.sch and rr_softstart.sym."""
from schematic import Schematic

PORTS = [("vref", "in"), ("vrefh", "out"), ("ref", "out"), ("vss", "inout"),
         ("ss_rel", "in"), ("ss_relb", "in"), ("ss_byp", "in"), ("ss_bypb", "in")]
sheet = Schematic("rr_softstart", PORTS)

# REFERENCE HALVING
unit_width, unit_length = 0.5, 298
chain = ["vss", "vref", "half1", "vrefh", "half2", "vss"]
sheet.resistor("RD1", 0, 0, "vss", "vss", unit_width, unit_length, "dummy")
for index in range(4):
    sheet.resistor_quad(f"RH{index + 1}", 160 * (index + 1), 0, chain[index + 1], chain[index + 2], unit_width,
                        unit_length, "200k from 2x2 units, 0.75 uA from vref;\nthe area keeps its mismatch under 1 mV at VOUT")
sheet.resistor("RD2", 800, 0, "vss", "vss", unit_width, unit_length, "dummy")

# SOFT-START FILTER
sheet.resistor("RS1", 0, 300, "vrefh", "filter", unit_width, unit_length, "same unit, 400k with the 200k\nhalving source, tau near 6 us")
sheet.resistor("RS2", 160, 300, "filter", "ref", unit_width, unit_length, "")
sheet.capacitor("CS", 320, 300, "ref", "vss", 50, 54, 2, "10.8 pF")

# SWITCHES
sheet.mos("nfet_01v8", "MDISCHARGE", 500, 300, {"D": "ref", "G": "ss_relb", "S": "vss", "B": "vss"}, 1, 1, 1,
          "L 1 for low leakage on ref at 125 C")
sheet.mos("nfet_01v8", "MBYPASS", 800, 300, {"D": "vrefh", "G": "ss_byp", "S": "ref", "B": "vss"}, 2, 0.5, 1,
          "a few kilohms at 0.3 V, against 400k;\nss_rel and ss_bypb are spare complements")

sheet.write(__file__)
