#!/usr/bin/env python3
"""This script generated rr_replica.sch and rr_replica.sym."""
from schematic import Schematic

PORTS = [("vin", "inout"), ("vss", "inout"), ("vbp", "in"), ("vbn", "in"), ("ota", "in"), ("sense_en", "in"),
         ("sense_enb", "in"), ("sense", "out")]
sheet = Schematic("rr_replica", PORTS)
SWITCH = (0.42, 0.15, 1)


def nmos(name, x, y, drain, gate, source, size, note=""):
    sheet.mos("nfet_01v8", name, x, y, {"D": drain, "G": gate, "S": source, "B": "vss"}, *size, note)


def pmos(name, x, y, drain, gate, source, size, note="", bulk="vin"):
    sheet.mos("pfet_01v8", name, x, y, {"D": drain, "G": gate, "S": source, "B": bulk}, *size, note)


# INPUT GATE
# The replica copies rr_buffer's follower, pull-ups and level shift at 1/10 of their currents, so in the
# search the sense node trips where the OTA output would hold the pass device at 1 mA. Its gates reach the
# OTA output only while sense_en is high, because otherwise their 0.2 pF would sit on the loop's OTA pole.
nmos("MRIN", 0, 0, "ota", "sense_en", "rin", SWITCH, "input gate, closed while sensing")
pmos("MRIP", 0, 200, "rin", "sense_enb", "ota", (0.42, 0.15, 1), "input gate, closed while sensing")
pmos("MRIH", 0, 400, "rin", "sense_en", "vin", SWITCH, "replica input to vin outside the search")

# FOLLOWER
pmos("MRB", 300, 0, "rsrc", "vbp", "vin", (2, 1, 1), "one unit, 1/10 of MPULLUP")
pmos("MRF", 300, 200, "rdrain", "rin", "rsrc", (100, 0.18, 20), "one of the ten MFOLLOW instances, own n-well",
     bulk="rsrc")
nmos("MRD", 300, 400, "rdrain", "sense_en", "vss", SWITCH, "follower off outside the search")

# LOCAL BIAS FOR THE LIMIT COPY
# The limit copy hangs on a local diode so that its 60 um2 of gate stays off vbp, which would delay the bias
# start at ss_cold past the first decisions of the search. The branch is switched below the steering device,
# so switching it on dumps no gate charge onto vbp.
pmos("MRVB", 600, 0, "rvbias", "vbp", "vin", (2, 1, 1), "one unit for the local bias")
pmos("MRVS", 600, 200, "rvn", "sense_enb", "rvbias", SWITCH, "local bias off outside the search")
nmos("MRVN", 600, 400, "rvn", "rvn", "vss", (2, 2, 1), "1:1, L 2 for matching")
nmos("MRVM", 900, 400, "rvbp", "rvn", "vss", (2, 2, 1))
pmos("MRVD", 900, 0, "rvbp", "rvbp", "vin", (2, 1, 1), "local unit diode, a copy of vbp")

# LEVEL SHIFT COPY
pmos("MRL", 1200, 0, "rlimit", "rvbp", "vin", (60, 1, 30), "copy of MLIMIT, 30 uA")
pmos("MRG", 1200, 200, "rsteer", "rin", "rlimit", (4, 0.18, 1), "copy of MSTEER, full size because a narrower finger steers more")
nmos("MRGS", 1200, 400, "rsteer", "sense_en", "rsinkd", (10, 0.15, 2), "wide, its source sits at the diode's VGS")
nmos("MRKD", 1200, 600, "rsinkd", "rsinkd", "vss", (30, 1, 10), "ten MSINKD fingers")
nmos("MRK", 1500, 600, "rgate", "rsinkd", "vss", (3, 1, 1), "one finger, 1/10 of the shift")
nmos("MRQN", 1800, 600, "rreturn", "rsinkd", "vss", (3, 1, 1), "return, 1/10 of the shift")
pmos("MRQD", 1800, 0, "rreturn", "rreturn", "vin", (5, 0.5, 1), "one MRETURND finger")
pmos("MRQ", 2100, 0, "rsrc", "rreturn", "vin", (5, 0.5, 1), "returns the shift to rsrc, as MRETURN")
chain = ["rsrc"] + [f"rshift{index}" for index in range(1, 10)] + ["rgate"]
for index in range(10):
    sheet.resistor(f"RR{index}", 2400 + 70 * index, 200, chain[index], chain[index + 1], 1, 67,
                   "RSHIFT unit, ten in series at 1/10 current" if index == 0 else "")

# LOAD-PROPORTIONAL PULL-UP COPY
pmos("MRSN", 3300, 0, "risense", "rgate", "vin", (1, 0.18, 1), "1/11 of MRP, as MSENSE")
nmos("MRSD", 3300, 400, "risense", "risense", "vss", (5, 0.5, 1), "copy of MSENSED")
nmos("MRSO", 3600, 400, "rmirror", "risense", "vss", (5, 0.5, 1), "copy of MSENSEO")
pmos("MRMD", 3600, 0, "rmirror", "rmirror", "vin", (10, 0.5, 2), "copy of MMIRRORD")
pmos("MRMO", 3900, 0, "rsrc", "rmirror", "vin", (15, 0.5, 3), "copy of MMIRRORO, 1.5x")

# PASS COPY AND 1 MA SINK
pmos("MRU", 4200, 0, "rgate", "sense_en", "vin", SWITCH, "replica pass off outside the search")
pmos("MRP", 4200, 200, "sense", "rgate", "vin", (11, 0.18, 2), "1/1000 of the pass device, light gate on rgate")
nmos("MRS", 4500, 600, "rsink", "vbn", "vss", (1, 1, 1), "one unit, 1 mA / 1000")
nmos("MRT", 4500, 400, "sense", "sense_en", "rsink", (2, 0.15, 1), "sink on while sensing")
nmos("MRC", 4800, 400, "sense", "sense_enb", "vss", SWITCH, "clamp outside the search")

sheet.write(__file__)
