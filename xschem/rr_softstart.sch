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
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=RS1 W=0.5 L=298 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 270 0 0 {name=l55 sig_type=std_logic lab=vrefh}
C {lab_pin.sym} 0 330 0 0 {name=l56 sig_type=std_logic lab=filter}
C {lab_pin.sym} -20 300 0 0 {name=l57 sig_type=std_logic lab=vss}
T {same unit, 400k with the 200k
halving source, tau near 6 us} 20 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 160 300 0 0 {name=RS2 W=0.5 L=298 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 160 270 0 0 {name=l58 sig_type=std_logic lab=filter}
C {lab_pin.sym} 160 330 0 0 {name=l59 sig_type=std_logic lab=ref}
C {lab_pin.sym} 140 300 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 300 0 0 {name=CS model=cap_mim_m3_1 W=50 L=54 MF=2 spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l61 sig_type=std_logic lab=ref}
C {lab_pin.sym} 320 330 0 0 {name=l62 sig_type=std_logic lab=vss}
T {10.8 pF} 340 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=MDISCHARGE W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 270 0 0 {name=l63 sig_type=std_logic lab=ref}
C {lab_pin.sym} 480 300 0 0 {name=l64 sig_type=std_logic lab=ss_relb}
C {lab_pin.sym} 520 330 0 0 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 300 0 0 {name=l66 sig_type=std_logic lab=vss}
T {L 1 for low leakage on ref at 125 C} 540 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MBYPASS W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l67 sig_type=std_logic lab=vrefh}
C {lab_pin.sym} 780 300 0 0 {name=l68 sig_type=std_logic lab=ss_byp}
C {lab_pin.sym} 820 330 0 0 {name=l69 sig_type=std_logic lab=ref}
C {lab_pin.sym} 820 300 0 0 {name=l70 sig_type=std_logic lab=vss}
T {a few kilohms at 0.3 V, against 400k;
ss_rel and ss_bypb are spare complements} 840 280 0 0 0.2 0.2 {}
T {Generated by gen_rr_softstart.py. Edit the script, not this file.} -300 -250 0 0 0.3 0.3 {}
