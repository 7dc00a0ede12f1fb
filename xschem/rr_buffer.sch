v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {FOLLOWER} 0 -540 0 0 0.5 0.5 {}
T {LOAD-PROPORTIONAL PULL-UP} 1000 -540 0 0 0.5 0.5 {}
T {GATE SINK AND SHIFT RETURN} 2900 -540 0 0 0.5 0.5 {}
C {iopin.sym} -200 -500 0 0 {name=p1 lab=vin}
C {iopin.sym} -200 -460 0 0 {name=p2 lab=vss}
C {ipin.sym} 260 -380 0 0 {name=p3 lab=vbp}
C {ipin.sym} -40 -280 0 0 {name=p4 lab=in}
C {opin.sym} 800 -130 0 0 {name=p5 lab=gate}
C {ipin.sym} -40 -380 0 0 {name=p6 lab=holdb}
C {ipin.sym} 1000 -190 0 0 {name=p7 lab=isense}
C {sky130_fd_pr/pfet_01v8.sym} 60 -380 0 0 {name=MHOLDIN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -410 0 1 {name=l3 sig_type=std_logic lab=vin}
N 80 -380 110 -380 {lab=vin}
C {lab_pin.sym} 110 -380 0 1 {name=l4 sig_type=std_logic lab=vin}
N -40 -380 40 -380 {lab=holdb}
T {in to vin in cal,
so the follower is off} -80 -460 0 0 0.2 0.2 {}
N -40 -280 80 -280 {lab=in}
N 80 -350 80 -280 {lab=in}
N 80 -280 300 -280 {lab=in}
N 300 -280 300 -120 {lab=in}
N 300 -120 340 -120 {lab=in}
C {sky130_fd_pr/pfet_01v8.sym} 360 -380 0 0 {name=MPULLUP L=1 W=20 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -410 0 1 {name=l5 sig_type=std_logic lab=vin}
N 380 -380 410 -380 {lab=vin}
C {lab_pin.sym} 410 -380 0 1 {name=l6 sig_type=std_logic lab=vin}
N 260 -380 340 -380 {lab=vbp}
T {10 bias units, 10 uA
at zero load} 420 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 -120 0 0 {name=MFOLLOW L=0.18 W=50 nf=10 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 380 -350 380 -250 {lab=source}
N 380 -250 380 -150 {lab=source}
N 380 -120 410 -120 {lab=source}
N 410 -120 410 -150 {lab=source}
N 410 -150 380 -150 {lab=source}
C {lab_pin.sym} 380 -90 0 1 {name=l7 sig_type=std_logic lab=vss}
T {250 um, own n-well on its source. Its gate charge,
bootstrapped by the pass gate on its source, would give
the OTA output a negative conductance at 1 to 5 MHz if
the device were larger (at 1000 um it did, near 3 MHz).
L 0.18, because at 0.15 it leaks more than its
bias at ff_hot} 0 -60 0 0 0.2 0.2 {}
N 380 -250 540 -250 {lab=source}
N 540 -250 640 -250 {lab=source}
N 640 -250 700 -250 {lab=source}
C {lab_pin.sym} 700 -250 0 1 {name=l8 sig_type=std_logic lab=source}
C {sky130_fd_pr/res_high_po.sym} 540 -200 0 0 {name=RSHIFT W=1 L=134 model=res_high_po spiceprefix=X mult=1}
N 540 -250 540 -230 {lab=source}
N 540 -170 540 -130 {lab=gate}
N 520 -200 500 -200 {lab=vss}
C {lab_pin.sym} 500 -200 0 0 {name=l9 sig_type=std_logic lab=vss}
T {40k, so the shift reaches
0.74 V at ss_cold, 20 mA} 430 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 -200 0 0 {name=CBYPASS model=cap_mim_m3_1 W=50 L=50 MF=14 spiceprefix=X}
N 640 -250 640 -230 {lab=source}
N 640 -170 640 -130 {lab=gate}
N 540 -130 640 -130 {lab=gate}
N 640 -130 800 -130 {lab=gate}
T {70 pF, over three times the pass gate,
so the gate follows the source above 50 kHz} 560 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -120 0 1 {name=MSENSED L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -120 0 0 {name=MSENSEO L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1000 -190 1080 -190 {lab=isense}
N 1080 -190 1080 -150 {lab=isense}
N 1080 -150 1150 -150 {lab=isense}
N 1150 -150 1150 -120 {lab=isense}
N 1120 -120 1150 -120 {lab=isense}
N 1150 -120 1180 -120 {lab=isense}
C {lab_pin.sym} 1080 -90 0 0 {name=l10 sig_type=std_logic lab=vss}
N 1080 -120 1060 -120 {lab=vss}
C {lab_pin.sym} 1060 -120 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 -90 0 1 {name=l12 sig_type=std_logic lab=vss}
N 1220 -120 1240 -120 {lab=vss}
C {lab_pin.sym} 1240 -120 0 1 {name=l13 sig_type=std_logic lab=vss}
T {sense diode, 18 uA at 20 mA
from the 1/1100 copy in rr_pass} 980 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -380 0 1 {name=MMIRRORD L=0.5 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -380 0 0 {name=MMIRRORO L=0.5 W=30 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 -410 0 0 {name=l14 sig_type=std_logic lab=vin}
N 1080 -380 1060 -380 {lab=vin}
C {lab_pin.sym} 1060 -380 0 0 {name=l15 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1220 -410 0 1 {name=l16 sig_type=std_logic lab=vin}
N 1220 -380 1240 -380 {lab=vin}
C {lab_pin.sym} 1240 -380 0 1 {name=l17 sig_type=std_logic lab=vin}
N 1120 -380 1150 -380 {lab=mirror}
N 1150 -380 1180 -380 {lab=mirror}
N 1080 -350 1080 -300 {lab=mirror}
N 1080 -300 1150 -300 {lab=mirror}
N 1150 -300 1150 -380 {lab=mirror}
N 1150 -300 1150 -250 {lab=mirror}
N 1150 -250 1220 -250 {lab=mirror}
N 1220 -250 1220 -150 {lab=mirror}
N 1220 -350 1280 -350 {lab=source}
C {lab_pin.sym} 1280 -350 0 1 {name=l18 sig_type=std_logic lab=source}
T {1:3, adds 54 uA to the follower at 20 mA,
which puts the gate pole above 20 MHz. Left
unfiltered: its local loop through the pass
device halves the buffer's gain above 100 kHz
at heavy load, which the 1 ohm margin needs} 1260 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2940 -380 0 0 {name=MHOLDGATE L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2960 -410 0 1 {name=l41 sig_type=std_logic lab=vin}
N 2960 -380 2990 -380 {lab=vin}
C {lab_pin.sym} 2990 -380 0 1 {name=l42 sig_type=std_logic lab=vin}
C {lab_pin.sym} 2920 -380 0 0 {name=l43 sig_type=std_logic lab=holdb}
T {pass gate to vin in cal} 2780 -460 0 0 0.2 0.2 {}
N 2960 -350 2960 -130 {lab=gate}
C {sky130_fd_pr/nfet_01v8.sym} 2940 -60 0 0 {name=MSINKFAST L=1 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3080 -60 0 0 {name=MSINKSLOW L=1 W=12 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 -60 0 0 {name=l44 sig_type=std_logic lab=sink}
C {lab_pin.sym} 3060 -60 0 0 {name=l45 sig_type=std_logic lab=slow}
N 2960 -130 2960 -90 {lab=gate}
N 2960 -130 3100 -130 {lab=gate}
N 3100 -130 3100 -90 {lab=gate}
N 3100 -130 3160 -130 {lab=gate}
C {lab_pin.sym} 3160 -130 0 1 {name=l46 sig_type=std_logic lab=gate}
C {lab_pin.sym} 2960 -30 0 1 {name=l47 sig_type=std_logic lab=vss}
N 2960 -60 2990 -60 {lab=vss}
C {lab_pin.sym} 2990 -60 0 1 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3100 -30 0 1 {name=l49 sig_type=std_logic lab=vss}
N 3100 -60 3130 -60 {lab=vss}
C {lab_pin.sym} 3130 -60 0 1 {name=l50 sig_type=std_logic lab=vss}
T {one finger of five follows
load steps at once; the other
four wait on the filter} 2880 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3240 -60 0 0 {name=MRETURNFAST L=1 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3380 -60 0 0 {name=MRETURNSLOW L=1 W=12 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -60 0 0 {name=l51 sig_type=std_logic lab=sink}
C {lab_pin.sym} 3360 -60 0 0 {name=l52 sig_type=std_logic lab=slow}
C {lab_pin.sym} 3260 -30 0 1 {name=l53 sig_type=std_logic lab=vss}
N 3260 -60 3290 -60 {lab=vss}
C {lab_pin.sym} 3290 -60 0 1 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3400 -30 0 1 {name=l55 sig_type=std_logic lab=vss}
N 3400 -60 3430 -60 {lab=vss}
C {lab_pin.sym} 3430 -60 0 1 {name=l56 sig_type=std_logic lab=vss}
N 3260 -90 3260 -130 {lab=return}
N 3260 -130 3320 -130 {lab=return}
N 3320 -130 3400 -130 {lab=return}
N 3400 -130 3400 -90 {lab=return}
C {sky130_fd_pr/pfet_01v8.sym} 3340 -380 0 1 {name=MRETURND L=0.5 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3460 -380 0 0 {name=MRETURN L=0.5 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 -410 0 0 {name=l57 sig_type=std_logic lab=vin}
N 3320 -380 3300 -380 {lab=vin}
C {lab_pin.sym} 3300 -380 0 0 {name=l58 sig_type=std_logic lab=vin}
C {lab_pin.sym} 3480 -410 0 1 {name=l59 sig_type=std_logic lab=vin}
N 3480 -380 3510 -380 {lab=vin}
C {lab_pin.sym} 3510 -380 0 1 {name=l60 sig_type=std_logic lab=vin}
N 3360 -380 3400 -380 {lab=return}
N 3400 -380 3440 -380 {lab=return}
N 3320 -350 3320 -300 {lab=return}
N 3320 -300 3320 -130 {lab=return}
N 3320 -300 3400 -300 {lab=return}
N 3400 -300 3400 -380 {lab=return}
N 3480 -350 3530 -350 {lab=source}
C {lab_pin.sym} 3530 -350 0 1 {name=l61 sig_type=std_logic lab=source}
T {returns the shift current to the
follower source, 1:1 with the sink} 3360 -470 0 0 0.2 0.2 {}
C {lab_pin.sym} 1150 -250 0 0 {name=l62 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 3320 -300 0 0 {name=l65 sig_type=std_logic lab=return}
T {LIMIT BIAS} 1500 -960 0 0 0.5 0.5 {}
T {The limit's 90 um2 of gate hangs on a local diode fed by one
bias unit, because on vbp it slowed the bias start at ss_cold
past the first decisions of the calibration search.} 1820 -900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1540 -820 0 0 {name=MLIMITB L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 -850 0 1 {name=l101 sig_type=std_logic lab=vin}
N 1560 -820 1590 -820 {lab=vin}
C {lab_pin.sym} 1590 -820 0 1 {name=l102 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1520 -820 0 0 {name=l103 sig_type=std_logic lab=vbp}
T {one unit, 1 uA} 1440 -870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1540 -680 0 0 {name=MLIMITN L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1560 -790 1560 -710 {lab=lbias}
C {lab_pin.sym} 1560 -760 0 1 {name=l111 sig_type=std_logic lab=lbias}
N 1560 -740 1500 -740 {lab=lbias}
N 1500 -740 1500 -680 {lab=lbias}
N 1500 -680 1520 -680 {lab=lbias}
C {lab_pin.sym} 1560 -650 0 1 {name=l104 sig_type=std_logic lab=vss}
N 1560 -680 1590 -680 {lab=vss}
C {lab_pin.sym} 1590 -680 0 1 {name=l105 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -680 0 0 {name=MLIMITM L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1500 -740 1660 -740 {lab=lbias}
N 1660 -740 1660 -680 {lab=lbias}
N 1660 -680 1680 -680 {lab=lbias}
C {lab_pin.sym} 1720 -650 0 1 {name=l106 sig_type=std_logic lab=vss}
N 1720 -680 1750 -680 {lab=vss}
C {lab_pin.sym} 1750 -680 0 1 {name=l107 sig_type=std_logic lab=vss}
T {1:1, L 2} 1740 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -820 0 0 {name=MLIMITD L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -850 0 1 {name=l108 sig_type=std_logic lab=vin}
N 1720 -820 1750 -820 {lab=vin}
C {lab_pin.sym} 1750 -820 0 1 {name=l109 sig_type=std_logic lab=vin}
N 1720 -790 1720 -710 {lab=lvbp}
N 1720 -770 1660 -770 {lab=lvbp}
N 1660 -770 1660 -820 {lab=lvbp}
N 1660 -820 1680 -820 {lab=lvbp}
C {lab_pin.sym} 1720 -760 0 1 {name=l110 sig_type=std_logic lab=lvbp}
T {local unit diode, a copy of vbp} 1760 -790 0 0 0.2 0.2 {}
T {LEVEL SHIFT STEERING} 1500 -540 0 0 0.5 0.5 {}
C {ipin.sym} 2050 -250 0 0 {name=p8 lab=ss_bypb}
C {sky130_fd_pr/pfet_01v8.sym} 1540 -380 0 0 {name=MLIMIT L=1 W=90 nf=45 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 -410 0 1 {name=l19 sig_type=std_logic lab=vin}
N 1560 -380 1590 -380 {lab=vin}
C {lab_pin.sym} 1590 -380 0 1 {name=l20 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1520 -380 0 0 {name=l21 sig_type=std_logic lab=lvbp}
T {45 units, so at ss_cold and 20 mA the
shift is still steered, not at its limit} 1610 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1560 -300 0 0 {name=RDEGEN W=1 L=21 model=res_high_po spiceprefix=X mult=1}
N 1560 -350 1560 -330 {lab=limit}
C {lab_pin.sym} 1560 -340 0 1 {name=l63 sig_type=std_logic lab=limit}
N 1540 -300 1520 -300 {lab=vss}
C {lab_pin.sym} 1520 -300 0 0 {name=l22 sig_type=std_logic lab=vss}
T {7k, holds the steering gain,
and so the step, at 1.5 to 3.2 at 0.1 mA} 1610 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1540 -220 0 0 {name=MSTEER L=0.18 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1560 -270 1560 -250 {lab=steer}
C {lab_pin.sym} 1560 -260 0 1 {name=l64 sig_type=std_logic lab=steer}
C {lab_pin.sym} 1520 -220 0 0 {name=l23 sig_type=std_logic lab=in}
N 1560 -220 1590 -220 {lab=vin}
C {lab_pin.sym} 1590 -220 0 1 {name=l24 sig_type=std_logic lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 1540 -60 0 0 {name=MSINKD L=1 W=15 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1560 -190 1560 -110 {lab=sink}
N 1560 -110 1560 -90 {lab=sink}
N 1520 -60 1500 -60 {lab=sink}
N 1500 -60 1500 -110 {lab=sink}
N 1500 -110 1560 -110 {lab=sink}
C {lab_pin.sym} 1560 -30 0 1 {name=l25 sig_type=std_logic lab=vss}
N 1560 -60 1590 -60 {lab=vss}
C {lab_pin.sym} 1590 -60 0 1 {name=l26 sig_type=std_logic lab=vss}
T {five 3 um fingers,
one per sink finger} 1420 0 0 0 0.2 0.2 {}
N 1560 -110 1660 -110 {lab=sink}
N 1660 -110 1660 -170 {lab=sink}
N 1660 -170 1700 -170 {lab=sink}
N 1700 -170 1700 -140 {lab=sink}
N 1660 -170 1660 -300 {lab=sink}
N 1660 -300 2150 -300 {lab=sink}
N 2150 -300 2150 -280 {lab=sink}
C {lab_pin.sym} 1660 -300 0 0 {name=l27 sig_type=std_logic lab=sink}
C {sky130_fd_pr/nfet_01v8.sym} 2130 -250 0 0 {name=MFAST L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2050 -250 2110 -250 {lab=ss_bypb}
N 2150 -250 2180 -250 {lab=vss}
C {lab_pin.sym} 2180 -250 0 1 {name=l28 sig_type=std_logic lab=vss}
N 2150 -220 2150 -200 {lab=slow}
N 2150 -200 2660 -200 {lab=slow}
N 2660 -200 2660 -170 {lab=slow}
T {shorts the filter until the soft-start ends,
so the slow node starts at its level} 2200 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1700 -110 0 0 {name=RFILTER0 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1800 -110 0 0 {name=RFILTER1 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1900 -110 0 0 {name=RFILTER2 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2000 -110 0 0 {name=RFILTER3 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2100 -110 0 0 {name=RFILTER4 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2200 -110 0 0 {name=RFILTER5 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2300 -110 0 0 {name=RFILTER6 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2400 -110 0 0 {name=RFILTER7 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2500 -110 0 0 {name=RFILTER8 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2600 -110 0 0 {name=RFILTER9 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
N 1700 -80 1800 -80 {}
N 1800 -140 1900 -140 {}
N 1900 -80 2000 -80 {}
N 2000 -140 2100 -140 {}
N 2100 -80 2200 -80 {}
N 2200 -140 2300 -140 {}
N 2300 -80 2400 -80 {}
N 2400 -140 2500 -140 {}
N 2500 -80 2600 -80 {}
C {lab_pin.sym} 1680 -110 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 -110 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1880 -110 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 -110 0 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 -110 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 -110 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2280 -110 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 -110 0 0 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2480 -110 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 -110 0 0 {name=l38 sig_type=std_logic lab=vss}
T {ten 250 um units, 2.5 Mohm with CFILTER:
the slow part of the shift settles below 4 kHz,
under the crossover at 0.1 mA} 1900 -20 0 0 0.2 0.2 {}
N 2600 -140 2600 -170 {lab=slow}
N 2600 -170 2660 -170 {lab=slow}
N 2660 -170 2660 -90 {lab=slow}
N 2660 -170 2720 -170 {lab=slow}
C {lab_pin.sym} 2720 -170 0 1 {name=l39 sig_type=std_logic lab=slow}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2660 -60 0 0 {name=CFILTER model=cap_mim_m3_1 W=40 L=50 MF=4 spiceprefix=X}
C {lab_pin.sym} 2660 -30 0 1 {name=l40 sig_type=std_logic lab=vss}
T {16 pF to vss, so the slow
node holds no VIN ripple} 2680 -20 0 0 0.2 0.2 {}
