v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {REFERENCE HALVING} -600 -580 0 0 0.5 0.5 {}
T {RAMP CURRENT} 100 -580 0 0 0.5 0.5 {}
T {RAMP} 1440 -580 0 0 0.5 0.5 {}
T {FOLLOWER TO REF} 2520 -580 0 0 0.5 0.5 {}
T {SWITCHES} 2980 -580 0 0 0.5 0.5 {}
C {ipin.sym} -360 -440 0 0 {name=p1 lab=vref}
C {opin.sym} -60 80 0 0 {name=p2 lab=vrefh}
C {opin.sym} 3480 420 0 0 {name=p3 lab=ref}
C {iopin.sym} -600 -460 0 1 {name=p4 lab=vss}
C {ipin.sym} 1640 -60 0 0 {name=p5 lab=ss_rel}
C {ipin.sym} 2040 -20 0 0 {name=p6 lab=ss_relb}
C {ipin.sym} 220 -100 0 0 {name=p7 lab=ss_byp}
C {ipin.sym} 3420 160 0 1 {name=p8 lab=ss_bypb}
C {iopin.sym} -600 -500 0 1 {name=p9 lab=vin}
C {ipin.sym} 220 -200 0 0 {name=p10 lab=vbp}
N -300 -410 -300 -440 {}
N -360 -440 -300 -440 {}
C {lab_pin.sym} -300 -180 0 1 {name=l1 sig_type=std_logic lab=half1}
N -300 80 -60 80 {}
C {lab_pin.sym} -300 340 0 1 {name=l2 sig_type=std_logic lab=half2}
N -300 570 -300 600 {}
C {lab_pin.sym} -300 600 0 0 {name=l3 sig_type=std_logic lab=vss}
T {200k each from 2x2 units, 0.75 uA from vref.
The area keeps its mismatch under 1 mV at VOUT} -600 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -560 -360 0 0 {name=RD1 W=0.5 L=298 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -560 -390 0 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} -560 -330 0 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} -580 -360 0 0 {name=l6 sig_type=std_logic lab=vss}
T {dummy} -545 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -40 -360 0 0 {name=RD2 W=0.5 L=298 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -40 -390 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 -330 0 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} -60 -360 0 0 {name=l9 sig_type=std_logic lab=vss}
T {dummy} -25 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -400 -360 0 0 {name=RH1A W=0.5 L=298 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -420 -360 0 0 {name=l10 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} -200 -360 0 0 {name=RH1B W=0.5 L=298 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -220 -360 0 0 {name=l11 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} -400 -260 0 0 {name=RH1C W=0.5 L=298 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -420 -260 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} -200 -260 0 0 {name=RH1D W=0.5 L=298 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -220 -260 0 0 {name=l13 sig_type=std_logic lab=vss}
N -400 -390 -400 -410 {}
N -400 -330 -400 -310 {}
N -400 -310 -400 -290 {}
N -400 -230 -400 -210 {}
N -200 -390 -200 -410 {}
N -200 -330 -200 -310 {}
N -200 -310 -200 -290 {}
N -200 -230 -200 -210 {}
N -400 -410 -300 -410 {}
N -300 -410 -200 -410 {}
N -400 -310 -300 -310 {}
N -300 -310 -200 -310 {}
N -400 -210 -300 -210 {}
N -300 -210 -200 -210 {}
C {lab_pin.sym} -300 -310 0 0 {name=l14 sig_type=std_logic lab=rh1_mid}
N -300 -210 -300 -180 {}
N -300 -180 -300 -150 {}
C {sky130_fd_pr/res_high_po.sym} -400 -100 0 0 {name=RH2A W=0.5 L=298 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -420 -100 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} -200 -100 0 0 {name=RH2B W=0.5 L=298 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -220 -100 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} -400 0 0 0 {name=RH2C W=0.5 L=298 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -420 0 0 0 {name=l17 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} -200 0 0 0 {name=RH2D W=0.5 L=298 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -220 0 0 0 {name=l18 sig_type=std_logic lab=vss}
N -400 -130 -400 -150 {}
N -400 -70 -400 -50 {}
N -400 -50 -400 -30 {}
N -400 30 -400 50 {}
N -200 -130 -200 -150 {}
N -200 -70 -200 -50 {}
N -200 -50 -200 -30 {}
N -200 30 -200 50 {}
N -400 -150 -300 -150 {}
N -300 -150 -200 -150 {}
N -400 -50 -300 -50 {}
N -300 -50 -200 -50 {}
N -400 50 -300 50 {}
N -300 50 -200 50 {}
C {lab_pin.sym} -300 -50 0 0 {name=l19 sig_type=std_logic lab=rh2_mid}
N -300 50 -300 80 {}
N -300 80 -300 110 {}
C {sky130_fd_pr/res_high_po.sym} -400 160 0 0 {name=RH3A W=0.5 L=298 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -420 160 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} -200 160 0 0 {name=RH3B W=0.5 L=298 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -220 160 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} -400 260 0 0 {name=RH3C W=0.5 L=298 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -420 260 0 0 {name=l22 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} -200 260 0 0 {name=RH3D W=0.5 L=298 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -220 260 0 0 {name=l23 sig_type=std_logic lab=vss}
N -400 130 -400 110 {}
N -400 190 -400 210 {}
N -400 210 -400 230 {}
N -400 290 -400 310 {}
N -200 130 -200 110 {}
N -200 190 -200 210 {}
N -200 210 -200 230 {}
N -200 290 -200 310 {}
N -400 110 -300 110 {}
N -300 110 -200 110 {}
N -400 210 -300 210 {}
N -300 210 -200 210 {}
N -400 310 -300 310 {}
N -300 310 -200 310 {}
C {lab_pin.sym} -300 210 0 0 {name=l24 sig_type=std_logic lab=rh3_mid}
N -300 310 -300 340 {}
N -300 340 -300 370 {}
C {sky130_fd_pr/res_high_po.sym} -400 420 0 0 {name=RH4A W=0.5 L=298 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -420 420 0 0 {name=l25 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} -200 420 0 0 {name=RH4B W=0.5 L=298 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -220 420 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} -400 520 0 0 {name=RH4C W=0.5 L=298 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -420 520 0 0 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} -200 520 0 0 {name=RH4D W=0.5 L=298 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -220 520 0 0 {name=l28 sig_type=std_logic lab=vss}
N -400 390 -400 370 {}
N -400 450 -400 470 {}
N -400 470 -400 490 {}
N -400 550 -400 570 {}
N -200 390 -200 370 {}
N -200 450 -200 470 {}
N -200 470 -200 490 {}
N -200 550 -200 570 {}
N -400 370 -300 370 {}
N -300 370 -200 370 {}
N -400 470 -300 470 {}
N -300 470 -200 470 {}
N -400 570 -300 570 {}
N -300 570 -200 570 {}
C {lab_pin.sym} -300 470 0 0 {name=l29 sig_type=std_logic lab=rh4_mid}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=MVTAIL L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l30 sig_type=std_logic lab=vin}
N 320 -200 350 -200 {}
C {lab_pin.sym} 350 -200 0 1 {name=l31 sig_type=std_logic lab=vin}
N 220 -200 280 -200 {}
T {0.2 uA} 400 -240 0 0 0.2 0.2 {}
N 320 -170 320 -150 {}
N 320 -150 320 -130 {}
C {lab_pin.sym} 320 -150 0 0 {name=l32 sig_type=std_logic lab=vtaila}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=MVOFF L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 320 -100 350 -100 {}
C {lab_pin.sym} 350 -100 0 1 {name=l33 sig_type=std_logic lab=vin}
N 220 -100 280 -100 {}
T {off at ready} 400 -140 0 0 0.2 0.2 {}
N 320 -70 320 -40 {}
C {lab_pin.sym} 320 -70 0 0 {name=l34 sig_type=std_logic lab=vtail}
N 160 -40 320 -40 {}
N 320 -40 440 -40 {}
N 160 -40 160 -10 {}
N 440 -40 440 -10 {}
C {sky130_fd_pr/pfet_01v8.sym} 140 20 0 0 {name=MV1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 20 0 0 {name=l35 sig_type=std_logic lab=vrefh}
N 160 20 190 20 {}
C {lab_pin.sym} 190 20 0 1 {name=l36 sig_type=std_logic lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 460 20 0 1 {name=MV2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 20 0 1 {name=l37 sig_type=std_logic lab=vset}
N 440 20 410 20 {}
C {lab_pin.sym} 410 20 0 0 {name=l38 sig_type=std_logic lab=vin}
N 160 50 160 100 {}
N 160 100 160 130 {}
N 160 100 300 100 {}
N 300 100 300 160 {}
C {lab_pin.sym} 300 100 0 1 {name=l39 sig_type=std_logic lab=vmir}
C {sky130_fd_pr/nfet_01v8.sym} 180 160 0 1 {name=MVL1 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 200 160 300 160 {}
N 300 160 400 160 {}
N 160 160 130 160 {}
C {lab_pin.sym} 130 160 0 0 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 160 190 0 0 {name=l41 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 160 0 0 {name=MVL2 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 440 160 470 160 {}
C {lab_pin.sym} 470 160 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 190 0 1 {name=l43 sig_type=std_logic lab=vss}
N 440 50 440 100 {}
N 440 100 440 130 {}
N 440 100 540 100 {}
N 540 100 660 100 {}
C {lab_pin.sym} 540 100 0 1 {name=l44 sig_type=std_logic lab=vout}
C {sky130_fd_pr/nfet_01v8.sym} 640 160 0 0 {name=MVDOWN L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 660 100 660 130 {}
C {lab_pin.sym} 620 160 0 0 {name=l45 sig_type=std_logic lab=ss_byp}
N 660 160 690 160 {}
C {lab_pin.sym} 690 160 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 190 0 1 {name=l47 sig_type=std_logic lab=vss}
T {holds the converter
off after ready} 600 230 0 0 0.2 0.2 {}
N 660 100 840 100 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 160 0 0 {name=CV model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
N 840 100 840 130 {}
C {lab_pin.sym} 840 190 0 1 {name=l48 sig_type=std_logic lab=vss}
T {loop compensation} 800 230 0 0 0.2 0.2 {}
N 840 100 980 100 {}
N 980 100 980 160 {}
N 980 160 1020 160 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 160 0 0 {name=MVI L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1060 160 1090 160 {}
C {lab_pin.sym} 1090 160 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 190 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -100 0 1 {name=MVD L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -130 0 0 {name=l51 sig_type=std_logic lab=vin}
N 1060 -100 1030 -100 {}
C {lab_pin.sym} 1030 -100 0 0 {name=l52 sig_type=std_logic lab=vin}
N 1060 -70 1060 -40 {}
N 1060 -40 1060 130 {}
N 1060 -40 1140 -40 {}
N 1140 -40 1140 -100 {}
N 1100 -100 1140 -100 {}
N 1140 -100 1220 -100 {}
C {lab_pin.sym} 1140 -40 0 1 {name=l53 sig_type=std_logic lab=vdio}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -100 0 0 {name=MVS L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 -130 0 1 {name=l54 sig_type=std_logic lab=vin}
N 1260 -100 1290 -100 {}
C {lab_pin.sym} 1290 -100 0 1 {name=l55 sig_type=std_logic lab=vin}
N 1260 -70 1260 0 {}
N 1260 0 1260 30 {}
C {lab_pin.sym} 1260 0 0 1 {name=l56 sig_type=std_logic lab=vset}
C {sky130_fd_pr/res_high_po.sym} 1260 60 0 0 {name=RREF W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 90 0 1 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 60 0 0 {name=l58 sig_type=std_logic lab=vss}
T {1 Mohm, 0.3 uA} 1280 110 0 0 0.2 0.2 {}
T {The ramp current is vrefh across RREF, copied to CRAMP.
A current from the bias line made the ramp 2.3 times faster
at ff_hot than at ss_cold, too wide for both the 150 mA peak
and the 60 us start-up. The converter is switched off at
ready, when the bypass holds ref.} 100 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -100 0 0 {name=MRAMP L=5.4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 -130 0 1 {name=l59 sig_type=std_logic lab=vin}
N 1480 -100 1510 -100 {}
C {lab_pin.sym} 1510 -100 0 1 {name=l60 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1440 -100 0 0 {name=l61 sig_type=std_logic lab=vdio}
T {0.11 uA, ramp near
29 mV/us at tt} 1400 -200 0 0 0.2 0.2 {}
N 1480 -70 1480 100 {}
N 1480 100 1560 100 {}
N 1560 100 1720 100 {}
N 1720 100 1860 100 {}
N 1860 100 1990 100 {}
N 1990 100 2080 100 {}
N 2080 100 2180 100 {}
N 2180 100 2240 100 {}
N 2240 100 2400 100 {}
N 2400 100 2580 100 {}
C {lab_pin.sym} 2400 100 0 1 {name=l62 sig_type=std_logic lab=ramp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 160 0 0 {name=CRAMP model=cap_mim_m3_1 W=40 L=47 MF=1 spiceprefix=X}
N 1560 100 1560 130 {}
C {lab_pin.sym} 1560 190 0 1 {name=l63 sig_type=std_logic lab=vss}
T {3.8 pF} 1540 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -200 0 0 {name=MPRECHARGE L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -230 0 1 {name=l64 sig_type=std_logic lab=vin}
N 1720 -200 1750 -200 {}
C {lab_pin.sym} 1750 -200 0 1 {name=l65 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1680 -200 0 0 {name=l66 sig_type=std_logic lab=vbp}
T {2 uA, parks the ramp within 2 us} 1790 -240 0 0 0.2 0.2 {}
N 1720 -170 1720 -130 {}
N 1720 -130 1720 -90 {}
C {lab_pin.sym} 1720 -130 0 0 {name=l67 sig_type=std_logic lab=pre}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -60 0 0 {name=MPRESW L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1720 -60 1750 -60 {}
C {lab_pin.sym} 1750 -60 0 1 {name=l68 sig_type=std_logic lab=vin}
N 1640 -60 1680 -60 {}
N 1720 -30 1720 100 {}
T {open at release. At L 0.15 its leakage
sped the ramp up by half at ff_hot} 1790 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1840 160 0 0 {name=MPARKSW L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1860 100 1860 130 {}
C {lab_pin.sym} 1820 160 0 0 {name=l69 sig_type=std_logic lab=ss_relb}
N 1860 160 1890 160 {}
C {lab_pin.sym} 1890 160 0 1 {name=l70 sig_type=std_logic lab=vss}
N 1860 190 1860 230 {}
N 1860 230 1860 270 {}
C {lab_pin.sym} 1860 230 0 0 {name=l71 sig_type=std_logic lab=park}
T {open at release,
L 0.5 for leakage} 1900 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 300 0 1 {name=MPARK L=4 W=44 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1860 300 1830 300 {}
C {lab_pin.sym} 1830 300 0 0 {name=l72 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1860 330 0 0 {name=l73 sig_type=std_logic lab=vss}
N 1900 300 1990 300 {}
N 1990 300 1990 100 {}
T {44 times the follower, as 2.2 uA
is to the 50 nA that CREF takes
on the ramp} 1700 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 40 0 0 {name=CKICK model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
N 2040 -20 2080 -20 {}
N 2080 -20 2080 10 {}
N 2080 70 2080 100 {}
T {0.17 pF, drops the ramp
60 to 80 mV at release} 2040 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2220 160 0 0 {name=MCLAMP1 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2240 100 2240 130 {}
N 2180 100 2180 160 {}
N 2180 160 2200 160 {}
N 2240 160 2270 160 {}
C {lab_pin.sym} 2270 160 0 1 {name=l74 sig_type=std_logic lab=vss}
N 2240 190 2240 220 {}
N 2240 220 2240 250 {}
N 2180 220 2240 220 {}
N 2180 220 2180 280 {}
N 2180 280 2200 280 {}
C {lab_pin.sym} 2240 220 0 1 {name=l75 sig_type=std_logic lab=clamp}
C {sky130_fd_pr/nfet_01v8.sym} 2220 280 0 0 {name=MCLAMP2 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2240 280 2270 280 {}
C {lab_pin.sym} 2270 280 0 1 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2240 310 0 1 {name=l77 sig_type=std_logic lab=vss}
T {stops the ramp near two VGS,
well above where ref is done} 2160 360 0 0 0.2 0.2 {}
T {Until release a larger current parks the ramp on the diode MPARK,
at the gate voltage at which the follower charges CREF at the ramp's
rate. At release ss_relb falls and CKICK pulls the ramp a little
below that, so ref stays at zero for about 3 us while the loop closes
at VOUT = 0. A start without this wait drew 156 mA at tt and 252 mA
at ff_hot, because the OTA output was still on its way down from VIN
when ref began to move.} 1440 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 100 0 0 {name=MFOLLOW L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2620 100 2650 100 {}
C {lab_pin.sym} 2650 100 0 1 {name=l78 sig_type=std_logic lab=vss}
N 2620 70 2620 -100 {}
N 2540 -100 2620 -100 {}
N 2620 -100 2760 -100 {}
N 2760 -100 3200 -100 {}
C {lab_pin.sym} 2540 -100 0 0 {name=l79 sig_type=std_logic lab=vrefh}
T {ref follows the ramp, then closes onto vrefh.
Small, since its gate couples the ramp into vrefh} 2640 20 0 0 0.2 0.2 {}
N 2620 130 2620 160 {}
N 2620 160 2620 190 {}
C {lab_pin.sym} 2620 160 0 0 {name=l80 sig_type=std_logic lab=fol}
C {sky130_fd_pr/res_high_po.sym} 2620 220 0 0 {name=RS1 W=0.5 L=298 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2600 220 0 0 {name=l81 sig_type=std_logic lab=vss}
T {400k with CREF, 1 us} 2640 170 0 0 0.2 0.2 {}
N 2620 250 2620 280 {}
N 2620 280 2620 310 {}
C {lab_pin.sym} 2620 280 0 0 {name=l82 sig_type=std_logic lab=filter}
C {sky130_fd_pr/res_high_po.sym} 2620 340 0 0 {name=RS2 W=0.5 L=298 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2600 340 0 0 {name=l83 sig_type=std_logic lab=vss}
N 2620 370 2620 420 {}
N 2620 420 2760 420 {}
N 2760 420 3000 420 {}
N 3000 420 3200 420 {}
N 3200 420 3480 420 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2760 480 0 0 {name=CREF model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
N 2760 420 2760 450 {}
C {lab_pin.sym} 2760 510 0 1 {name=l84 sig_type=std_logic lab=vss}
T {2.5 pF} 2740 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2760 -40 0 0 {name=CVH model=cap_mim_m3_1 W=40 L=37.5 MF=2 spiceprefix=X}
N 2760 -100 2760 -70 {}
C {lab_pin.sym} 2760 -10 0 1 {name=l85 sig_type=std_logic lab=vss}
T {6 pF} 2880 -60 0 0 0.2 0.2 {}
T {CVH keeps ref quiet once the bypass joins it to vrefh.
With ref on CREF alone, the pair's kickback cost the
loop 1.3 deg at tt, 20 mA, 1 ohm.} 2540 -240 0 0 0.2 0.2 {}
T {Once the ramp is well above vrefh the follower is a
closed switch, and ref sits on vrefh with no DC current.
The RC behind it rounds both corners of the ramp, so the
loop does not overshoot where the ramp stops.} 2540 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2980 480 0 0 {name=MDISCHARGE L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3000 420 3000 450 {}
C {lab_pin.sym} 2960 480 0 0 {name=l86 sig_type=std_logic lab=ss_relb}
N 3000 480 3030 480 {}
C {lab_pin.sym} 3030 480 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3000 510 0 1 {name=l88 sig_type=std_logic lab=vss}
T {L 1 for low leakage
on ref at 125 C} 3040 530 0 0 0.2 0.2 {}
N 3200 -100 3200 60 {}
N 3080 60 3200 60 {}
N 3200 60 3320 60 {}
N 3080 60 3080 130 {}
N 3320 60 3320 130 {}
C {sky130_fd_pr/nfet_01v8.sym} 3060 160 0 0 {name=MBYPASS L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3040 160 0 0 {name=l89 sig_type=std_logic lab=ss_byp}
N 3080 160 3110 160 {}
C {lab_pin.sym} 3110 160 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3340 160 0 1 {name=MBYPASSP L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3360 160 3420 160 {}
N 3320 160 3290 160 {}
C {lab_pin.sym} 3290 160 0 0 {name=l91 sig_type=std_logic lab=vin}
N 3080 190 3080 260 {}
N 3320 190 3320 260 {}
N 3080 260 3200 260 {}
N 3200 260 3320 260 {}
N 3200 260 3200 420 {}
T {The PMOS half conducts nothing at 0.3 V. It is
there so that its gate charge cancels the NMOS
half's, which stepped ref by 2 mV at ready.} 3000 -260 0 0 0.2 0.2 {}
