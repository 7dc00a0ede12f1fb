v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vin}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 80 0 0 {name=p3 lab=vbp}
C {ipin.sym} -300 120 0 0 {name=p4 lab=in}
C {opin.sym} -300 160 0 0 {name=p5 lab=gate}
C {ipin.sym} -300 200 0 0 {name=p6 lab=holdb}
C {ipin.sym} -300 240 0 0 {name=p7 lab=isense}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MFOLLOW W=100 L=0.18 nf=20 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=source}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=source}
T {1000 um, own n-well on its source;
L 0.18, since at 0.15 its ff_hot leakage
held the pass gate 0.3 V under vin} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPULLUP W=20 L=1 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -170 0 0 {name=l5 sig_type=std_logic lab=source}
C {lab_pin.sym} -20 -200 0 0 {name=l6 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 -230 0 0 {name=l7 sig_type=std_logic lab=vin}
C {lab_pin.sym} 20 -200 0 0 {name=l8 sig_type=std_logic lab=vin}
T {10 bias units, 10 uA} 40 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MSENSED W=5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l9 sig_type=std_logic lab=isense}
C {lab_pin.sym} 280 0 0 0 {name=l10 sig_type=std_logic lab=isense}
C {lab_pin.sym} 320 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {sense diode, 18 uA at 20 mA} 340 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MSENSEO W=5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l13 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 480 0 0 0 {name=l14 sig_type=std_logic lab=isense}
C {lab_pin.sym} 520 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {1:1} 540 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=MMIRRORD W=10 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -170 0 0 {name=l17 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 280 -200 0 0 {name=l18 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 320 -230 0 0 {name=l19 sig_type=std_logic lab=vin}
C {lab_pin.sym} 320 -200 0 0 {name=l20 sig_type=std_logic lab=vin}
T {2:3 to the follower,
10 + 30 uA at 20 mA} 340 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=MMIRRORO W=15 L=0.5 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -170 0 0 {name=l21 sig_type=std_logic lab=source}
C {lab_pin.sym} 480 -200 0 0 {name=l22 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 520 -230 0 0 {name=l23 sig_type=std_logic lab=vin}
C {lab_pin.sym} 520 -200 0 0 {name=l24 sig_type=std_logic lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -200 0 0 {name=MLIMIT W=60 L=1 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -170 0 0 {name=l25 sig_type=std_logic lab=limit}
C {lab_pin.sym} 1080 -200 0 0 {name=l26 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1120 -230 0 0 {name=l27 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1120 -200 0 0 {name=l28 sig_type=std_logic lab=vin}
T {30 units, limits the shift current} 1140 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=MSTEER W=4 L=0.18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l29 sig_type=std_logic lab=limit}
C {lab_pin.sym} 1080 0 0 0 {name=l30 sig_type=std_logic lab=in}
C {lab_pin.sym} 1120 30 0 0 {name=l31 sig_type=std_logic lab=sink}
C {lab_pin.sym} 1120 0 0 0 {name=l32 sig_type=std_logic lab=vin}
T {narrow, so the shift saturates at heavy load
and stays small at tt zero load (iq)} 1140 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 200 0 0 {name=MSINKD W=6 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 170 0 0 {name=l33 sig_type=std_logic lab=sink}
C {lab_pin.sym} 1080 200 0 0 {name=l34 sig_type=std_logic lab=sink}
C {lab_pin.sym} 1120 230 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 200 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=MSINK W=6 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l37 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1380 200 0 0 {name=l38 sig_type=std_logic lab=sink}
C {lab_pin.sym} 1420 230 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 200 0 0 {name=l40 sig_type=std_logic lab=vss}
T {1:1, 30 uA from the gate} 1440 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=MRETURNN W=6 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 370 0 0 {name=l41 sig_type=std_logic lab=return}
C {lab_pin.sym} 1380 400 0 0 {name=l42 sig_type=std_logic lab=sink}
C {lab_pin.sym} 1420 430 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 400 0 0 {name=l44 sig_type=std_logic lab=vss}
T {1:1} 1440 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 200 0 0 {name=MRETURND W=10 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 230 0 0 {name=l45 sig_type=std_logic lab=return}
C {lab_pin.sym} 1680 200 0 0 {name=l46 sig_type=std_logic lab=return}
C {lab_pin.sym} 1720 170 0 0 {name=l47 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1720 200 0 0 {name=l48 sig_type=std_logic lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 1700 400 0 0 {name=MRETURN W=10 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 430 0 0 {name=l49 sig_type=std_logic lab=source}
C {lab_pin.sym} 1680 400 0 0 {name=l50 sig_type=std_logic lab=return}
C {lab_pin.sym} 1720 370 0 0 {name=l51 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1720 400 0 0 {name=l52 sig_type=std_logic lab=vin}
T {returns the shift current to the follower source} 1740 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 -100 0 0 {name=RSHIFT W=1 L=67 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -130 0 0 {name=l53 sig_type=std_logic lab=source}
C {lab_pin.sym} 2000 -70 0 0 {name=l54 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1980 -100 0 0 {name=l55 sig_type=std_logic lab=vss}
T {20k, 0.6 V shift at 30 uA} 2020 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 -100 0 0 {name=CBYPASS model=cap_mim_m3_1 W=50 L=50 MF=14 spiceprefix=X}
C {lab_pin.sym} 2200 -130 0 0 {name=l56 sig_type=std_logic lab=source}
C {lab_pin.sym} 2200 -70 0 0 {name=l57 sig_type=std_logic lab=gate}
T {70 pF, over three times the pass gate
(7.7 to 12 pF at tt, more in triode)} 2220 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -200 0 0 {name=MHOLDIN W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -170 0 0 {name=l58 sig_type=std_logic lab=in}
C {lab_pin.sym} 2480 -200 0 0 {name=l59 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 2520 -230 0 0 {name=l60 sig_type=std_logic lab=vin}
C {lab_pin.sym} 2520 -200 0 0 {name=l61 sig_type=std_logic lab=vin}
T {follower off during cal} 2540 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 0 0 0 {name=MHOLDGATE W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 30 0 0 {name=l62 sig_type=std_logic lab=gate}
C {lab_pin.sym} 2480 0 0 0 {name=l63 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 2520 -30 0 0 {name=l64 sig_type=std_logic lab=vin}
C {lab_pin.sym} 2520 0 0 0 {name=l65 sig_type=std_logic lab=vin}
T {pass gate to vin during cal} 2540 -20 0 0 0.2 0.2 {}
T {Generated by gen_rr_buffer.py. Edit the script, not this file.} -300 -250 0 0 0.3 0.3 {}
