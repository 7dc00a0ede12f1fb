v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=vref}
C {opin.sym} -300 40 0 0 {name=p2 lab=vrefh}
C {opin.sym} -300 80 0 0 {name=p3 lab=ref}
C {iopin.sym} -300 120 0 0 {name=p4 lab=vss}
C {ipin.sym} -300 160 0 0 {name=p5 lab=ss_rel}
C {ipin.sym} -300 200 0 0 {name=p6 lab=ss_relb}
C {ipin.sym} -300 240 0 0 {name=p7 lab=ss_byp}
C {ipin.sym} -300 280 0 0 {name=p8 lab=ss_bypb}
C {iopin.sym} -300 320 0 0 {name=p9 lab=vin}
C {ipin.sym} -300 360 0 0 {name=p10 lab=vbp}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RD1 W=0.5 L=298 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {dummy} 20 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 160 0 0 0 {name=RH1A W=0.5 L=298 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 160 -30 0 0 {name=l4 sig_type=std_logic lab=vref}
C {lab_pin.sym} 160 30 0 0 {name=l5 sig_type=std_logic lab=rh1_mid}
C {lab_pin.sym} 140 0 0 0 {name=l6 sig_type=std_logic lab=vss}
T {200k from 2x2 units, 0.75 uA from vref;
the area keeps its mismatch under 1 mV at VOUT} 180 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 230 0 0 0 {name=RH1B W=0.5 L=298 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 230 -30 0 0 {name=l7 sig_type=std_logic lab=vref}
C {lab_pin.sym} 230 30 0 0 {name=l8 sig_type=std_logic lab=rh1_mid}
C {lab_pin.sym} 210 0 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 160 100 0 0 {name=RH1C W=0.5 L=298 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 160 70 0 0 {name=l10 sig_type=std_logic lab=rh1_mid}
C {lab_pin.sym} 160 130 0 0 {name=l11 sig_type=std_logic lab=half1}
C {lab_pin.sym} 140 100 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 230 100 0 0 {name=RH1D W=0.5 L=298 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 230 70 0 0 {name=l13 sig_type=std_logic lab=rh1_mid}
C {lab_pin.sym} 230 130 0 0 {name=l14 sig_type=std_logic lab=half1}
C {lab_pin.sym} 210 100 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 320 0 0 0 {name=RH2A W=0.5 L=298 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 -30 0 0 {name=l16 sig_type=std_logic lab=half1}
C {lab_pin.sym} 320 30 0 0 {name=l17 sig_type=std_logic lab=rh2_mid}
C {lab_pin.sym} 300 0 0 0 {name=l18 sig_type=std_logic lab=vss}
T {200k from 2x2 units, 0.75 uA from vref;
the area keeps its mismatch under 1 mV at VOUT} 340 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 390 0 0 0 {name=RH2B W=0.5 L=298 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 390 -30 0 0 {name=l19 sig_type=std_logic lab=half1}
C {lab_pin.sym} 390 30 0 0 {name=l20 sig_type=std_logic lab=rh2_mid}
C {lab_pin.sym} 370 0 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 320 100 0 0 {name=RH2C W=0.5 L=298 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 70 0 0 {name=l22 sig_type=std_logic lab=rh2_mid}
C {lab_pin.sym} 320 130 0 0 {name=l23 sig_type=std_logic lab=vrefh}
C {lab_pin.sym} 300 100 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 390 100 0 0 {name=RH2D W=0.5 L=298 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 390 70 0 0 {name=l25 sig_type=std_logic lab=rh2_mid}
C {lab_pin.sym} 390 130 0 0 {name=l26 sig_type=std_logic lab=vrefh}
C {lab_pin.sym} 370 100 0 0 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 480 0 0 0 {name=RH3A W=0.5 L=298 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 480 -30 0 0 {name=l28 sig_type=std_logic lab=vrefh}
C {lab_pin.sym} 480 30 0 0 {name=l29 sig_type=std_logic lab=rh3_mid}
C {lab_pin.sym} 460 0 0 0 {name=l30 sig_type=std_logic lab=vss}
T {200k from 2x2 units, 0.75 uA from vref;
the area keeps its mismatch under 1 mV at VOUT} 500 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 550 0 0 0 {name=RH3B W=0.5 L=298 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 550 -30 0 0 {name=l31 sig_type=std_logic lab=vrefh}
C {lab_pin.sym} 550 30 0 0 {name=l32 sig_type=std_logic lab=rh3_mid}
C {lab_pin.sym} 530 0 0 0 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 480 100 0 0 {name=RH3C W=0.5 L=298 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 480 70 0 0 {name=l34 sig_type=std_logic lab=rh3_mid}
C {lab_pin.sym} 480 130 0 0 {name=l35 sig_type=std_logic lab=half2}
C {lab_pin.sym} 460 100 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 550 100 0 0 {name=RH3D W=0.5 L=298 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 550 70 0 0 {name=l37 sig_type=std_logic lab=rh3_mid}
C {lab_pin.sym} 550 130 0 0 {name=l38 sig_type=std_logic lab=half2}
C {lab_pin.sym} 530 100 0 0 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 640 0 0 0 {name=RH4A W=0.5 L=298 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 640 -30 0 0 {name=l40 sig_type=std_logic lab=half2}
C {lab_pin.sym} 640 30 0 0 {name=l41 sig_type=std_logic lab=rh4_mid}
C {lab_pin.sym} 620 0 0 0 {name=l42 sig_type=std_logic lab=vss}
T {200k from 2x2 units, 0.75 uA from vref;
the area keeps its mismatch under 1 mV at VOUT} 660 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 710 0 0 0 {name=RH4B W=0.5 L=298 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 710 -30 0 0 {name=l43 sig_type=std_logic lab=half2}
C {lab_pin.sym} 710 30 0 0 {name=l44 sig_type=std_logic lab=rh4_mid}
C {lab_pin.sym} 690 0 0 0 {name=l45 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 640 100 0 0 {name=RH4C W=0.5 L=298 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 640 70 0 0 {name=l46 sig_type=std_logic lab=rh4_mid}
C {lab_pin.sym} 640 130 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 100 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 710 100 0 0 {name=RH4D W=0.5 L=298 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 710 70 0 0 {name=l49 sig_type=std_logic lab=rh4_mid}
C {lab_pin.sym} 710 130 0 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 690 100 0 0 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=RD2 W=0.5 L=298 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -30 0 0 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 30 0 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 0 0 0 {name=l54 sig_type=std_logic lab=vss}
T {dummy} 820 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MVTAIL W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l55 sig_type=std_logic lab=vin}
C {lab_pin.sym} -20 300 0 0 {name=l56 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 330 0 0 {name=l57 sig_type=std_logic lab=vtaila}
C {lab_pin.sym} 20 300 0 0 {name=l58 sig_type=std_logic lab=vin}
T {0.2 uA} 40 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 450 0 0 {name=MVOFF W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 420 0 0 {name=l59 sig_type=std_logic lab=vtaila}
C {lab_pin.sym} -20 450 0 0 {name=l60 sig_type=std_logic lab=ss_byp}
C {lab_pin.sym} 20 480 0 0 {name=l61 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 20 450 0 0 {name=l62 sig_type=std_logic lab=vin}
T {off at ready} 40 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=MV1 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l63 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 180 300 0 0 {name=l64 sig_type=std_logic lab=vrefh}
C {lab_pin.sym} 220 330 0 0 {name=l65 sig_type=std_logic lab=vmir}
C {lab_pin.sym} 220 300 0 0 {name=l66 sig_type=std_logic lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=MV2 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l67 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 380 300 0 0 {name=l68 sig_type=std_logic lab=vset}
C {lab_pin.sym} 420 330 0 0 {name=l69 sig_type=std_logic lab=vout}
C {lab_pin.sym} 420 300 0 0 {name=l70 sig_type=std_logic lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MVL1 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l71 sig_type=std_logic lab=vmir}
C {lab_pin.sym} 180 600 0 0 {name=l72 sig_type=std_logic lab=vmir}
C {lab_pin.sym} 220 630 0 0 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 600 0 0 {name=l74 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MVL2 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l75 sig_type=std_logic lab=vout}
C {lab_pin.sym} 380 600 0 0 {name=l76 sig_type=std_logic lab=vmir}
C {lab_pin.sym} 420 630 0 0 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 600 0 0 {name=l78 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MVDOWN W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l79 sig_type=std_logic lab=vout}
C {lab_pin.sym} 580 600 0 0 {name=l80 sig_type=std_logic lab=ss_byp}
C {lab_pin.sym} 620 630 0 0 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l82 sig_type=std_logic lab=vss}
T {holds the converter off after ready} 640 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MVI W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l83 sig_type=std_logic lab=vdio}
C {lab_pin.sym} 580 300 0 0 {name=l84 sig_type=std_logic lab=vout}
C {lab_pin.sym} 620 330 0 0 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 300 0 0 {name=l86 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MVD W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l87 sig_type=std_logic lab=vin}
C {lab_pin.sym} 780 300 0 0 {name=l88 sig_type=std_logic lab=vdio}
C {lab_pin.sym} 820 330 0 0 {name=l89 sig_type=std_logic lab=vdio}
C {lab_pin.sym} 820 300 0 0 {name=l90 sig_type=std_logic lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 1000 300 0 0 {name=MVS W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l91 sig_type=std_logic lab=vin}
C {lab_pin.sym} 980 300 0 0 {name=l92 sig_type=std_logic lab=vdio}
C {lab_pin.sym} 1020 330 0 0 {name=l93 sig_type=std_logic lab=vset}
C {lab_pin.sym} 1020 300 0 0 {name=l94 sig_type=std_logic lab=vin}
C {sky130_fd_pr/res_high_po.sym} 1200 300 0 0 {name=RREF W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 270 0 0 {name=l95 sig_type=std_logic lab=vset}
C {lab_pin.sym} 1200 330 0 0 {name=l96 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 300 0 0 {name=l97 sig_type=std_logic lab=vss}
T {1 Mohm, 0.3 uA} 1220 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 300 0 0 {name=CV model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 270 0 0 {name=l98 sig_type=std_logic lab=vout}
C {lab_pin.sym} 1400 330 0 0 {name=l99 sig_type=std_logic lab=vss}
T {loop compensation} 1420 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MRAMP W=2 L=5.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l100 sig_type=std_logic lab=vin}
C {lab_pin.sym} -20 900 0 0 {name=l101 sig_type=std_logic lab=vdio}
C {lab_pin.sym} 20 930 0 0 {name=l102 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 20 900 0 0 {name=l103 sig_type=std_logic lab=vin}
T {0.11 uA, ramp near 29 mV/us at tt} 40 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 900 0 0 {name=CRAMP model=cap_mim_m3_1 W=40 L=47 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 870 0 0 {name=l104 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 200 930 0 0 {name=l105 sig_type=std_logic lab=vss}
T {3.8 pF} 220 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=MPRECHARGE W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l106 sig_type=std_logic lab=vin}
C {lab_pin.sym} 380 900 0 0 {name=l107 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 420 930 0 0 {name=l108 sig_type=std_logic lab=pre}
C {lab_pin.sym} 420 900 0 0 {name=l109 sig_type=std_logic lab=vin}
T {2 uA, parks the ramp within 2 us} 440 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 900 0 0 {name=MPRESW W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l110 sig_type=std_logic lab=pre}
C {lab_pin.sym} 580 900 0 0 {name=l111 sig_type=std_logic lab=ss_rel}
C {lab_pin.sym} 620 930 0 0 {name=l112 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 620 900 0 0 {name=l113 sig_type=std_logic lab=vin}
T {open at release; at L 0.15 its leakage sped
the ramp up by half at ff_hot} 640 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=MPARKSW W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=l114 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 780 900 0 0 {name=l115 sig_type=std_logic lab=ss_relb}
C {lab_pin.sym} 820 930 0 0 {name=l116 sig_type=std_logic lab=park}
C {lab_pin.sym} 820 900 0 0 {name=l117 sig_type=std_logic lab=vss}
T {open at release, L 0.5 for leakage} 840 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 900 0 0 {name=MPARK W=44 L=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 870 0 0 {name=l118 sig_type=std_logic lab=park}
C {lab_pin.sym} 980 900 0 0 {name=l119 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 1020 930 0 0 {name=l120 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 900 0 0 {name=l121 sig_type=std_logic lab=vss}
T {44 times the follower, as 2.2 uA is to the 50 nA
that CREF takes on the ramp} 1040 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 900 0 0 {name=CKICK model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 870 0 0 {name=l122 sig_type=std_logic lab=ss_relb}
C {lab_pin.sym} 1200 930 0 0 {name=l123 sig_type=std_logic lab=ramp}
T {0.17 pF, drops the ramp 60 to 80 mV at release} 1220 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 900 0 0 {name=MCLAMP1 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 870 0 0 {name=l124 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 1380 900 0 0 {name=l125 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 1420 930 0 0 {name=l126 sig_type=std_logic lab=clamp}
C {lab_pin.sym} 1420 900 0 0 {name=l127 sig_type=std_logic lab=vss}
T {stops the ramp near two VGS,
well above where ref is done} 1440 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=MCLAMP2 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 870 0 0 {name=l128 sig_type=std_logic lab=clamp}
C {lab_pin.sym} 1580 900 0 0 {name=l129 sig_type=std_logic lab=clamp}
C {lab_pin.sym} 1620 930 0 0 {name=l130 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 900 0 0 {name=l131 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MFOLLOW W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l132 sig_type=std_logic lab=vrefh}
C {lab_pin.sym} -20 1200 0 0 {name=l133 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 20 1230 0 0 {name=l134 sig_type=std_logic lab=fol}
C {lab_pin.sym} 20 1200 0 0 {name=l135 sig_type=std_logic lab=vss}
T {ref follows the ramp, then closes onto vrefh;
small, since its gate couples the ramp into vrefh} 40 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 1200 0 0 {name=RS1 W=0.5 L=298 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 1170 0 0 {name=l136 sig_type=std_logic lab=fol}
C {lab_pin.sym} 200 1230 0 0 {name=l137 sig_type=std_logic lab=filter}
C {lab_pin.sym} 180 1200 0 0 {name=l138 sig_type=std_logic lab=vss}
T {400k with CREF, 1 us} 220 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 1200 0 0 {name=RS2 W=0.5 L=298 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 1170 0 0 {name=l139 sig_type=std_logic lab=filter}
C {lab_pin.sym} 300 1230 0 0 {name=l140 sig_type=std_logic lab=ref}
C {lab_pin.sym} 280 1200 0 0 {name=l141 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1200 0 0 {name=CREF model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 1170 0 0 {name=l142 sig_type=std_logic lab=ref}
C {lab_pin.sym} 400 1230 0 0 {name=l143 sig_type=std_logic lab=vss}
T {2.5 pF} 420 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 1200 0 0 {name=CVH model=cap_mim_m3_1 W=40 L=37.5 MF=2 spiceprefix=X}
C {lab_pin.sym} 1300 1170 0 0 {name=l144 sig_type=std_logic lab=vrefh}
C {lab_pin.sym} 1300 1230 0 0 {name=l145 sig_type=std_logic lab=vss}
T {6 pF} 1320 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=MDISCHARGE W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l146 sig_type=std_logic lab=ref}
C {lab_pin.sym} 580 1200 0 0 {name=l147 sig_type=std_logic lab=ss_relb}
C {lab_pin.sym} 620 1230 0 0 {name=l148 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1200 0 0 {name=l149 sig_type=std_logic lab=vss}
T {L 1 for low leakage on ref at 125 C} 640 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1200 0 0 {name=MBYPASS W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1170 0 0 {name=l150 sig_type=std_logic lab=vrefh}
C {lab_pin.sym} 880 1200 0 0 {name=l151 sig_type=std_logic lab=ss_byp}
C {lab_pin.sym} 920 1230 0 0 {name=l152 sig_type=std_logic lab=ref}
C {lab_pin.sym} 920 1200 0 0 {name=l153 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1200 0 0 {name=MBYPASSP W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 1170 0 0 {name=l154 sig_type=std_logic lab=vrefh}
C {lab_pin.sym} 1080 1200 0 0 {name=l155 sig_type=std_logic lab=ss_bypb}
C {lab_pin.sym} 1120 1230 0 0 {name=l156 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1120 1200 0 0 {name=l157 sig_type=std_logic lab=vin}
T {ss_rel is a spare complement} 1140 1180 0 0 0.2 0.2 {}
T {Generated by gen_rr_softstart.py. Edit the script, not this file.} -300 -250 0 0 0.3 0.3 {}
