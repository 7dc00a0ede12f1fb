#!/usr/bin/env python3
"""This script generated rr_softstart.sch and rr_softstart.sym."""
from schematic import Schematic

PORTS = [("vref", "in"), ("vrefh", "out"), ("ref", "out"), ("vss", "inout"),
         ("ss_rel", "in"), ("ss_relb", "in"), ("ss_byp", "in"), ("ss_bypb", "in"), ("vin", "inout"), ("vbp", "in")]
sheet = Schematic("rr_softstart", PORTS)

# REFERENCE HALVING
unit_width, unit_length = 0.5, 298
chain = ["vss", "vref", "half1", "vrefh", "half2", "vss"]
sheet.resistor("RD1", 0, 0, "vss", "vss", unit_width, unit_length, "dummy")
for index in range(4):
    sheet.resistor_quad(f"RH{index + 1}", 160 * (index + 1), 0, chain[index + 1], chain[index + 2], unit_width,
                        unit_length, "200k from 2x2 units, 0.75 uA from vref;\nthe area keeps its mismatch under 1 mV at VOUT")
sheet.resistor("RD2", 800, 0, "vss", "vss", unit_width, unit_length, "dummy")

# RAMP CURRENT
# The ramp current is vrefh across RREF, copied to CRAMP. A current from the bias line made the ramp 2.3 times
# faster at ff_hot than at ss_cold, too wide for both the 150 mA peak and the 60 us start-up. The converter is
# switched off at ready, when the bypass holds ref.
sheet.mos("pfet_01v8", "MVTAIL", 0, 300, {"S": "vin", "G": "vbp", "D": "vtaila", "B": "vin"}, 2, 4, 1, "0.2 uA")
sheet.mos("pfet_01v8", "MVOFF", 0, 450, {"S": "vtaila", "G": "ss_byp", "D": "vtail", "B": "vin"}, 1, 0.15, 1,
          "off at ready")
sheet.mos("pfet_01v8", "MV1", 200, 300, {"S": "vtail", "G": "vrefh", "D": "vmir", "B": "vin"}, 4, 1, 1, "")
sheet.mos("pfet_01v8", "MV2", 400, 300, {"S": "vtail", "G": "vset", "D": "vout", "B": "vin"}, 4, 1, 1, "")
sheet.mos("nfet_01v8", "MVL1", 200, 600, {"D": "vmir", "G": "vmir", "S": "vss", "B": "vss"}, 1, 2, 1, "")
sheet.mos("nfet_01v8", "MVL2", 400, 600, {"D": "vout", "G": "vmir", "S": "vss", "B": "vss"}, 1, 2, 1, "")
sheet.mos("nfet_01v8", "MVDOWN", 600, 600, {"D": "vout", "G": "ss_byp", "S": "vss", "B": "vss"}, 0.42, 0.5, 1,
          "holds the converter off after ready")
sheet.mos("nfet_01v8", "MVI", 600, 300, {"D": "vdio", "G": "vout", "S": "vss", "B": "vss"}, 1, 1, 1, "")
sheet.mos("pfet_01v8", "MVD", 800, 300, {"S": "vin", "G": "vdio", "D": "vdio", "B": "vin"}, 2, 2, 1, "")
sheet.mos("pfet_01v8", "MVS", 1000, 300, {"S": "vin", "G": "vdio", "D": "vset", "B": "vin"}, 2, 2, 1, "")
sheet.resistor("RREF", 1200, 300, "vset", "vss", 0.35, 1000, "1 Mohm, 0.3 uA")
sheet.capacitor("CV", 1400, 300, "vout", "vss", 5, 5, 1, "loop compensation")

# RAMP
# Until release a larger current parks the ramp on the diode MPARK, at the gate voltage at which the follower
# charges CREF at the ramp's rate. At release ss_relb falls and CKICK pulls the ramp a little below that, so ref
# stays at zero for about 3 us while the loop closes at VOUT = 0. A start without this wait drew 156 mA at tt
# and 252 mA at ff_hot, because the OTA output was still on its way down from VIN when ref began to move.
sheet.mos("pfet_01v8", "MRAMP", 0, 900, {"S": "vin", "G": "vdio", "D": "ramp", "B": "vin"}, 2, 5.4, 1,
          "0.11 uA, ramp near 29 mV/us at tt")
sheet.capacitor("CRAMP", 200, 900, "ramp", "vss", 40, 47, 1, "3.8 pF")
sheet.mos("pfet_01v8", "MPRECHARGE", 400, 900, {"S": "vin", "G": "vbp", "D": "pre", "B": "vin"}, 4, 1, 1,
          "2 uA, parks the ramp within 2 us")
sheet.mos("pfet_01v8", "MPRESW", 600, 900, {"S": "pre", "G": "ss_rel", "D": "ramp", "B": "vin"}, 1, 0.5, 1,
          "open at release; at L 0.15 its leakage sped\nthe ramp up by half at ff_hot")
sheet.mos("nfet_01v8", "MPARKSW", 800, 900, {"D": "ramp", "G": "ss_relb", "S": "park", "B": "vss"}, 1, 0.5, 1,
          "open at release, L 0.5 for leakage")
sheet.mos("nfet_01v8", "MPARK", 1000, 900, {"D": "park", "G": "ramp", "S": "vss", "B": "vss"}, 44, 4, 4,
          "44 times the follower, as 2.2 uA is to the 50 nA\nthat CREF takes on the ramp")
sheet.capacitor("CKICK", 1200, 900, "ss_relb", "ramp", 9, 9, 1, "0.17 pF, drops the ramp 60 to 80 mV at release")
sheet.mos("nfet_01v8", "MCLAMP1", 1400, 900, {"D": "ramp", "G": "ramp", "S": "clamp", "B": "vss"}, 1, 1, 1,
          "stops the ramp near two VGS,\nwell above where ref is done")
sheet.mos("nfet_01v8", "MCLAMP2", 1600, 900, {"D": "clamp", "G": "clamp", "S": "vss", "B": "vss"}, 1, 1, 1, "")

# FOLLOWER TO REF
# Once the ramp is well above vrefh the follower is a closed switch, and ref sits on vrefh with no DC current.
# The RC behind it rounds both corners of the ramp, so the loop does not overshoot where the ramp stops.
sheet.mos("nfet_01v8", "MFOLLOW", 0, 1200, {"D": "vrefh", "G": "ramp", "S": "fol", "B": "vss"}, 1, 4, 1,
          "ref follows the ramp, then closes onto vrefh;\nsmall, since its gate couples the ramp into vrefh")
sheet.resistor("RS1", 200, 1200, "fol", "filter", unit_width, unit_length, "400k with CREF, 1 us")
sheet.resistor("RS2", 300, 1200, "filter", "ref", unit_width, unit_length, "")
sheet.capacitor("CREF", 400, 1200, "ref", "vss", 35, 35, 1, "2.5 pF")
# CVH keeps ref quiet once the bypass joins it to vrefh. With ref on CREF alone, the pair's kickback cost the loop
# 1.3 deg at tt, 20 mA, 1 ohm.
sheet.capacitor("CVH", 1300, 1200, "vrefh", "vss", 40, 37.5, 2, "6 pF")

# SWITCHES
sheet.mos("nfet_01v8", "MDISCHARGE", 600, 1200, {"D": "ref", "G": "ss_relb", "S": "vss", "B": "vss"}, 1, 1, 1,
          "L 1 for low leakage on ref at 125 C")
# The PMOS half conducts nothing at 0.3 V. It is there so that its gate charge cancels the NMOS half's, which
# stepped ref by 2 mV at ready.
sheet.mos("nfet_01v8", "MBYPASS", 900, 1200, {"D": "vrefh", "G": "ss_byp", "S": "ref", "B": "vss"}, 1, 0.5, 1,
          "")
sheet.mos("pfet_01v8", "MBYPASSP", 1100, 1200, {"S": "vrefh", "G": "ss_bypb", "D": "ref", "B": "vin"}, 1, 0.5, 1,
          "ss_rel is a spare complement")

sheet.write(__file__)
