v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vin}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 80 0 0 {name=p3 lab=vbp}
C {ipin.sym} -300 120 0 0 {name=p4 lab=vbn}
C {ipin.sym} -300 160 0 0 {name=p5 lab=ota}
C {ipin.sym} -300 200 0 0 {name=p6 lab=sense_en}
C {ipin.sym} -300 240 0 0 {name=p7 lab=sense_enb}
C {opin.sym} -300 280 0 0 {name=p8 lab=sense}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MRIN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=ota}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=sense_en}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=rin}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {input gate, closed while sensing} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MRIP W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l5 sig_type=std_logic lab=rin}
C {lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=sense_enb}
C {lab_pin.sym} 20 170 0 0 {name=l7 sig_type=std_logic lab=ota}
C {lab_pin.sym} 20 200 0 0 {name=l8 sig_type=std_logic lab=vin}
T {input gate, closed while sensing} 40 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MRIH W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l9 sig_type=std_logic lab=rin}
C {lab_pin.sym} -20 400 0 0 {name=l10 sig_type=std_logic lab=sense_en}
C {lab_pin.sym} 20 370 0 0 {name=l11 sig_type=std_logic lab=vin}
C {lab_pin.sym} 20 400 0 0 {name=l12 sig_type=std_logic lab=vin}
T {replica input to vin outside the search} 40 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MRB W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l13 sig_type=std_logic lab=rsrc}
C {lab_pin.sym} 280 0 0 0 {name=l14 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 320 -30 0 0 {name=l15 sig_type=std_logic lab=vin}
C {lab_pin.sym} 320 0 0 0 {name=l16 sig_type=std_logic lab=vin}
T {one unit, 1/10 of MPULLUP} 340 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=MRF W=100 L=0.18 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 230 0 0 {name=l17 sig_type=std_logic lab=rdrain}
C {lab_pin.sym} 280 200 0 0 {name=l18 sig_type=std_logic lab=rin}
C {lab_pin.sym} 320 170 0 0 {name=l19 sig_type=std_logic lab=rsrc}
C {lab_pin.sym} 320 200 0 0 {name=l20 sig_type=std_logic lab=rsrc}
T {one of the ten MFOLLOW instances, own n-well} 340 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=MRD W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l21 sig_type=std_logic lab=rdrain}
C {lab_pin.sym} 280 400 0 0 {name=l22 sig_type=std_logic lab=sense_en}
C {lab_pin.sym} 320 430 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 400 0 0 {name=l24 sig_type=std_logic lab=vss}
T {follower off outside the search} 340 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MRVB W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l25 sig_type=std_logic lab=rvbias}
C {lab_pin.sym} 580 0 0 0 {name=l26 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 620 -30 0 0 {name=l27 sig_type=std_logic lab=vin}
C {lab_pin.sym} 620 0 0 0 {name=l28 sig_type=std_logic lab=vin}
T {one unit for the local bias} 640 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MRVS W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 230 0 0 {name=l29 sig_type=std_logic lab=rvn}
C {lab_pin.sym} 580 200 0 0 {name=l30 sig_type=std_logic lab=sense_enb}
C {lab_pin.sym} 620 170 0 0 {name=l31 sig_type=std_logic lab=rvbias}
C {lab_pin.sym} 620 200 0 0 {name=l32 sig_type=std_logic lab=vin}
T {local bias off outside the search} 640 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MRVN W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l33 sig_type=std_logic lab=rvn}
C {lab_pin.sym} 580 400 0 0 {name=l34 sig_type=std_logic lab=rvn}
C {lab_pin.sym} 620 430 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l36 sig_type=std_logic lab=vss}
T {1:1, L 2 for matching} 640 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=MRVM W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l37 sig_type=std_logic lab=rvbp}
C {lab_pin.sym} 880 400 0 0 {name=l38 sig_type=std_logic lab=rvn}
C {lab_pin.sym} 920 430 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 400 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MRVD W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l41 sig_type=std_logic lab=rvbp}
C {lab_pin.sym} 880 0 0 0 {name=l42 sig_type=std_logic lab=rvbp}
C {lab_pin.sym} 920 -30 0 0 {name=l43 sig_type=std_logic lab=vin}
C {lab_pin.sym} 920 0 0 0 {name=l44 sig_type=std_logic lab=vin}
T {local unit diode, a copy of vbp} 940 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MRL W=60 L=1 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l45 sig_type=std_logic lab=rlimit}
C {lab_pin.sym} 1180 0 0 0 {name=l46 sig_type=std_logic lab=rvbp}
C {lab_pin.sym} 1220 -30 0 0 {name=l47 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1220 0 0 0 {name=l48 sig_type=std_logic lab=vin}
T {copy of MLIMIT, 30 uA} 1240 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=MRG W=4 L=0.18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 230 0 0 {name=l49 sig_type=std_logic lab=rsteer}
C {lab_pin.sym} 1180 200 0 0 {name=l50 sig_type=std_logic lab=rin}
C {lab_pin.sym} 1220 170 0 0 {name=l51 sig_type=std_logic lab=rlimit}
C {lab_pin.sym} 1220 200 0 0 {name=l52 sig_type=std_logic lab=vin}
T {copy of MSTEER, full size because a narrower finger steers more} 1240 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MRGS W=10 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l53 sig_type=std_logic lab=rsteer}
C {lab_pin.sym} 1180 400 0 0 {name=l54 sig_type=std_logic lab=sense_en}
C {lab_pin.sym} 1220 430 0 0 {name=l55 sig_type=std_logic lab=rsinkd}
C {lab_pin.sym} 1220 400 0 0 {name=l56 sig_type=std_logic lab=vss}
T {wide, its source sits at the diode's VGS} 1240 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MRKD W=30 L=1 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l57 sig_type=std_logic lab=rsinkd}
C {lab_pin.sym} 1180 600 0 0 {name=l58 sig_type=std_logic lab=rsinkd}
C {lab_pin.sym} 1220 630 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l60 sig_type=std_logic lab=vss}
T {ten MSINKD fingers} 1240 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=MRK W=3 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l61 sig_type=std_logic lab=rgate}
C {lab_pin.sym} 1480 600 0 0 {name=l62 sig_type=std_logic lab=rsinkd}
C {lab_pin.sym} 1520 630 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 600 0 0 {name=l64 sig_type=std_logic lab=vss}
T {one finger, 1/10 of the shift} 1540 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MRQN W=3 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l65 sig_type=std_logic lab=rreturn}
C {lab_pin.sym} 1780 600 0 0 {name=l66 sig_type=std_logic lab=rsinkd}
C {lab_pin.sym} 1820 630 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 600 0 0 {name=l68 sig_type=std_logic lab=vss}
T {return, 1/10 of the shift} 1840 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MRQD W=5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l69 sig_type=std_logic lab=rreturn}
C {lab_pin.sym} 1780 0 0 0 {name=l70 sig_type=std_logic lab=rreturn}
C {lab_pin.sym} 1820 -30 0 0 {name=l71 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1820 0 0 0 {name=l72 sig_type=std_logic lab=vin}
T {one MRETURND finger} 1840 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MRQ W=5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 30 0 0 {name=l73 sig_type=std_logic lab=rsrc}
C {lab_pin.sym} 2080 0 0 0 {name=l74 sig_type=std_logic lab=rreturn}
C {lab_pin.sym} 2120 -30 0 0 {name=l75 sig_type=std_logic lab=vin}
C {lab_pin.sym} 2120 0 0 0 {name=l76 sig_type=std_logic lab=vin}
T {returns the shift to rsrc, as MRETURN} 2140 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 200 0 0 {name=RR0 W=1 L=67 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 170 0 0 {name=l77 sig_type=std_logic lab=rsrc}
C {lab_pin.sym} 2400 230 0 0 {name=l78 sig_type=std_logic lab=rshift1}
C {lab_pin.sym} 2380 200 0 0 {name=l79 sig_type=std_logic lab=vss}
T {RSHIFT unit, ten in series at 1/10 current} 2420 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2470 200 0 0 {name=RR1 W=1 L=67 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2470 170 0 0 {name=l80 sig_type=std_logic lab=rshift1}
C {lab_pin.sym} 2470 230 0 0 {name=l81 sig_type=std_logic lab=rshift2}
C {lab_pin.sym} 2450 200 0 0 {name=l82 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2540 200 0 0 {name=RR2 W=1 L=67 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2540 170 0 0 {name=l83 sig_type=std_logic lab=rshift2}
C {lab_pin.sym} 2540 230 0 0 {name=l84 sig_type=std_logic lab=rshift3}
C {lab_pin.sym} 2520 200 0 0 {name=l85 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2610 200 0 0 {name=RR3 W=1 L=67 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2610 170 0 0 {name=l86 sig_type=std_logic lab=rshift3}
C {lab_pin.sym} 2610 230 0 0 {name=l87 sig_type=std_logic lab=rshift4}
C {lab_pin.sym} 2590 200 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2680 200 0 0 {name=RR4 W=1 L=67 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2680 170 0 0 {name=l89 sig_type=std_logic lab=rshift4}
C {lab_pin.sym} 2680 230 0 0 {name=l90 sig_type=std_logic lab=rshift5}
C {lab_pin.sym} 2660 200 0 0 {name=l91 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2750 200 0 0 {name=RR5 W=1 L=67 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2750 170 0 0 {name=l92 sig_type=std_logic lab=rshift5}
C {lab_pin.sym} 2750 230 0 0 {name=l93 sig_type=std_logic lab=rshift6}
C {lab_pin.sym} 2730 200 0 0 {name=l94 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2820 200 0 0 {name=RR6 W=1 L=67 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2820 170 0 0 {name=l95 sig_type=std_logic lab=rshift6}
C {lab_pin.sym} 2820 230 0 0 {name=l96 sig_type=std_logic lab=rshift7}
C {lab_pin.sym} 2800 200 0 0 {name=l97 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2890 200 0 0 {name=RR7 W=1 L=67 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2890 170 0 0 {name=l98 sig_type=std_logic lab=rshift7}
C {lab_pin.sym} 2890 230 0 0 {name=l99 sig_type=std_logic lab=rshift8}
C {lab_pin.sym} 2870 200 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2960 200 0 0 {name=RR8 W=1 L=67 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2960 170 0 0 {name=l101 sig_type=std_logic lab=rshift8}
C {lab_pin.sym} 2960 230 0 0 {name=l102 sig_type=std_logic lab=rshift9}
C {lab_pin.sym} 2940 200 0 0 {name=l103 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3030 200 0 0 {name=RR9 W=1 L=67 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3030 170 0 0 {name=l104 sig_type=std_logic lab=rshift9}
C {lab_pin.sym} 3030 230 0 0 {name=l105 sig_type=std_logic lab=rgate}
C {lab_pin.sym} 3010 200 0 0 {name=l106 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3300 0 0 0 {name=MRSN W=1 L=0.18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 30 0 0 {name=l107 sig_type=std_logic lab=risense}
C {lab_pin.sym} 3280 0 0 0 {name=l108 sig_type=std_logic lab=rgate}
C {lab_pin.sym} 3320 -30 0 0 {name=l109 sig_type=std_logic lab=vin}
C {lab_pin.sym} 3320 0 0 0 {name=l110 sig_type=std_logic lab=vin}
T {1/11 of MRP, as MSENSE} 3340 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 400 0 0 {name=MRSD W=5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 370 0 0 {name=l111 sig_type=std_logic lab=risense}
C {lab_pin.sym} 3280 400 0 0 {name=l112 sig_type=std_logic lab=risense}
C {lab_pin.sym} 3320 430 0 0 {name=l113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3320 400 0 0 {name=l114 sig_type=std_logic lab=vss}
T {copy of MSENSED} 3340 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 400 0 0 {name=MRSO W=5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 370 0 0 {name=l115 sig_type=std_logic lab=rmirror}
C {lab_pin.sym} 3580 400 0 0 {name=l116 sig_type=std_logic lab=risense}
C {lab_pin.sym} 3620 430 0 0 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3620 400 0 0 {name=l118 sig_type=std_logic lab=vss}
T {copy of MSENSEO} 3640 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 0 0 0 {name=MRMD W=10 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 30 0 0 {name=l119 sig_type=std_logic lab=rmirror}
C {lab_pin.sym} 3580 0 0 0 {name=l120 sig_type=std_logic lab=rmirror}
C {lab_pin.sym} 3620 -30 0 0 {name=l121 sig_type=std_logic lab=vin}
C {lab_pin.sym} 3620 0 0 0 {name=l122 sig_type=std_logic lab=vin}
T {copy of MMIRRORD} 3640 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 0 0 0 {name=MRMO W=15 L=0.5 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 30 0 0 {name=l123 sig_type=std_logic lab=rsrc}
C {lab_pin.sym} 3880 0 0 0 {name=l124 sig_type=std_logic lab=rmirror}
C {lab_pin.sym} 3920 -30 0 0 {name=l125 sig_type=std_logic lab=vin}
C {lab_pin.sym} 3920 0 0 0 {name=l126 sig_type=std_logic lab=vin}
T {copy of MMIRRORO, 1.5x} 3940 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 0 0 0 {name=MRU W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 30 0 0 {name=l127 sig_type=std_logic lab=rgate}
C {lab_pin.sym} 4180 0 0 0 {name=l128 sig_type=std_logic lab=sense_en}
C {lab_pin.sym} 4220 -30 0 0 {name=l129 sig_type=std_logic lab=vin}
C {lab_pin.sym} 4220 0 0 0 {name=l130 sig_type=std_logic lab=vin}
T {replica pass off outside the search} 4240 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 200 0 0 {name=MRP W=11 L=0.18 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 230 0 0 {name=l131 sig_type=std_logic lab=sense}
C {lab_pin.sym} 4180 200 0 0 {name=l132 sig_type=std_logic lab=rgate}
C {lab_pin.sym} 4220 170 0 0 {name=l133 sig_type=std_logic lab=vin}
C {lab_pin.sym} 4220 200 0 0 {name=l134 sig_type=std_logic lab=vin}
T {1/1000 of the pass device, light gate on rgate} 4240 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 600 0 0 {name=MRS W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4520 570 0 0 {name=l135 sig_type=std_logic lab=rsink}
C {lab_pin.sym} 4480 600 0 0 {name=l136 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 4520 630 0 0 {name=l137 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4520 600 0 0 {name=l138 sig_type=std_logic lab=vss}
T {one unit, 1 mA / 1000} 4540 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 400 0 0 {name=MRT W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4520 370 0 0 {name=l139 sig_type=std_logic lab=sense}
C {lab_pin.sym} 4480 400 0 0 {name=l140 sig_type=std_logic lab=sense_en}
C {lab_pin.sym} 4520 430 0 0 {name=l141 sig_type=std_logic lab=rsink}
C {lab_pin.sym} 4520 400 0 0 {name=l142 sig_type=std_logic lab=vss}
T {sink on while sensing} 4540 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 400 0 0 {name=MRC W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 370 0 0 {name=l143 sig_type=std_logic lab=sense}
C {lab_pin.sym} 4780 400 0 0 {name=l144 sig_type=std_logic lab=sense_enb}
C {lab_pin.sym} 4820 430 0 0 {name=l145 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4820 400 0 0 {name=l146 sig_type=std_logic lab=vss}
T {clamp outside the search} 4840 380 0 0 0.2 0.2 {}
T {Generated by gen_rr_replica.py. Edit the script, not this file.} -300 -250 0 0 0.3 0.3 {}
