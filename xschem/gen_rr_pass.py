#!/usr/bin/env python3
"""This script generated rr_pass.sch and rr_pass.sym."""
from schematic import Schematic

PORTS = [("vin", "inout"), ("gate", "in"), ("vout", "inout"), ("isense", "out"), ("vss", "inout")]
sheet = Schematic("rr_pass", PORTS)

# PASS DEVICE AND SENSE COPY
sheet.mos("pfet_01v8", "MPASS", 0, 0, {"S": "vin", "G": "gate", "D": "vout", "B": "vin"}, 100, 0.18, 20,
          "11 mm, L 0.18 keeps ff_hot leakage near 7 uA;\nm=110 on purpose, one mismatch draw for the array", mult=110)
sheet.mos("pfet_01v8", "MSENSE", 0, 200, {"S": "vin", "G": "gate", "D": "isense", "B": "vin"}, 10, 0.18, 2,
          "1/1100 of the pass device, same finger")

# LEAKAGE BLEED
sheet.mos("pfet_01v8", "MREPLICA", 400, 0, {"S": "vin", "G": "vin", "D": "leak", "B": "vin"}, 10, 0.18, 2,
          "1/1100 replica held off, copies pass leakage")
sheet.mos("nfet_01v8", "MBLEEDD", 400, 200, {"D": "leak", "G": "leak", "S": "vss", "B": "vss"}, 1, 0.5, 1,
          "diode, pA to nA, weak inversion")
sheet.mos("nfet_01v8", "MBLEED", 800, 200, {"D": "vout", "G": "leak", "S": "vss", "B": "vss"}, 100, 0.5, 20,
          "x500 of the diode, the replica's larger VSD\nmakes up the rest (DIBL)", mult=5)

sheet.write(__file__)
