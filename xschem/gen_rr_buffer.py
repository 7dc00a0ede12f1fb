#!/usr/bin/env python3
"""This script generated rr_buffer.sch and rr_buffer.sym."""
from schematic import Schematic

PORTS = [("vin", "inout"), ("vss", "inout"), ("vbp", "in"), ("in", "in"), ("gate", "out"), ("holdb", "in"),
         ("isense", "in")]
sheet = Schematic("rr_buffer", PORTS)

# FOLLOWER
sheet.mos("pfet_01v8", "MFOLLOW", 0, 0, {"D": "vss", "G": "in", "S": "source", "B": "source"}, 100, 0.18, 20,
          "1000 um, own n-well on its source;\nL 0.18, since at 0.15 its ff_hot leakage\nheld the pass gate 0.3 V under vin", mult=10)
sheet.mos("pfet_01v8", "MPULLUP", 0, -200, {"D": "source", "G": "vbp", "S": "vin", "B": "vin"}, 20, 1, 10,
          "10 bias units, 10 uA")

# LOAD-PROPORTIONAL PULL-UP
sheet.mos("nfet_01v8", "MSENSED", 300, 0, {"D": "isense", "G": "isense", "S": "vss", "B": "vss"}, 5, 0.5, 1,
          "sense diode, 18 uA at 20 mA")
sheet.mos("nfet_01v8", "MSENSEO", 500, 0, {"D": "mirror", "G": "isense", "S": "vss", "B": "vss"}, 5, 0.5, 1, "1:1")
sheet.mos("pfet_01v8", "MMIRRORD", 300, -200, {"D": "mirror", "G": "mirror", "S": "vin", "B": "vin"}, 10, 0.5, 2,
          "2:3 to the follower,\n10 + 30 uA at 20 mA")
sheet.mos("pfet_01v8", "MMIRRORO", 500, -200, {"D": "source", "G": "mirror", "S": "vin", "B": "vin"}, 15, 0.5, 3, "")

# LEVEL SHIFT
# The shift current is limited to 30 uA and steered on by the OTA output, so at ss_cold it is
# constant over the loaded range and a load step waits only on the bypass divider (RSHIFT times
# CBYPASS plus the pass gate, a time constant near 1.7 us), not on a 10 kHz control filter.
sheet.mos("pfet_01v8", "MLIMIT", 1100, -200, {"D": "limit", "G": "vbp", "S": "vin", "B": "vin"}, 60, 1, 30,
          "30 units, limits the shift current")
sheet.mos("pfet_01v8", "MSTEER", 1100, 0, {"S": "limit", "G": "in", "D": "sink", "B": "vin"}, 4, 0.18, 1,
          "narrow, so the shift saturates at heavy load\nand stays small at tt zero load (iq)")
sheet.mos("nfet_01v8", "MSINKD", 1100, 200, {"D": "sink", "G": "sink", "S": "vss", "B": "vss"}, 6, 1, 2, "")
sheet.mos("nfet_01v8", "MSINK", 1400, 200, {"D": "gate", "G": "sink", "S": "vss", "B": "vss"}, 6, 1, 2,
          "1:1, 30 uA from the gate")
sheet.mos("nfet_01v8", "MRETURNN", 1400, 400, {"D": "return", "G": "sink", "S": "vss", "B": "vss"}, 6, 1, 2, "1:1")
sheet.mos("pfet_01v8", "MRETURND", 1700, 200, {"D": "return", "G": "return", "S": "vin", "B": "vin"}, 10, 0.5, 2, "")
sheet.mos("pfet_01v8", "MRETURN", 1700, 400, {"D": "source", "G": "return", "S": "vin", "B": "vin"}, 10, 0.5, 2,
          "returns the shift current to the follower source")
sheet.resistor("RSHIFT", 2000, -100, "source", "gate", 1, 67, "20k, 0.6 V shift at 30 uA")
sheet.capacitor("CBYPASS", 2200, -100, "source", "gate", 50, 50, 14,
                "70 pF, over three times the pass gate\n(7.7 to 12 pF at tt, more in triode)")

# HOLD-OFF
sheet.mos("pfet_01v8", "MHOLDIN", 2500, -200, {"D": "in", "G": "holdb", "S": "vin", "B": "vin"}, 2, 0.15, 1,
          "follower off during cal")
sheet.mos("pfet_01v8", "MHOLDGATE", 2500, 0, {"D": "gate", "G": "holdb", "S": "vin", "B": "vin"}, 4, 0.15, 1,
          "pass gate to vin during cal")

sheet.write(__file__)
