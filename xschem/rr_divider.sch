v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vout}
C {opin.sym} -200 40 0 0 {name=p2 lab=fb}
C {iopin.sym} -200 80 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RD1 W=1 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {dummy} 20 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 160 0 0 0 {name=R1A W=1 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 160 -30 0 0 {name=l4 sig_type=std_logic lab=vout}
C {lab_pin.sym} 160 30 0 0 {name=l5 sig_type=std_logic lab=r1_mid}
C {lab_pin.sym} 140 0 0 0 {name=l6 sig_type=std_logic lab=vss}
T {30k from 2x2 units, 10 uA at 1.2 V; the area keeps
its mismatch under 1 mV at VOUT} 180 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 230 0 0 0 {name=R1B W=1 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 230 -30 0 0 {name=l7 sig_type=std_logic lab=vout}
C {lab_pin.sym} 230 30 0 0 {name=l8 sig_type=std_logic lab=r1_mid}
C {lab_pin.sym} 210 0 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 160 100 0 0 {name=R1C W=1 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 160 70 0 0 {name=l10 sig_type=std_logic lab=r1_mid}
C {lab_pin.sym} 160 130 0 0 {name=l11 sig_type=std_logic lab=mid1}
C {lab_pin.sym} 140 100 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 230 100 0 0 {name=R1D W=1 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 230 70 0 0 {name=l13 sig_type=std_logic lab=r1_mid}
C {lab_pin.sym} 230 130 0 0 {name=l14 sig_type=std_logic lab=mid1}
C {lab_pin.sym} 210 100 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 320 0 0 0 {name=R2A W=1 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 -30 0 0 {name=l16 sig_type=std_logic lab=mid1}
C {lab_pin.sym} 320 30 0 0 {name=l17 sig_type=std_logic lab=r2_mid}
C {lab_pin.sym} 300 0 0 0 {name=l18 sig_type=std_logic lab=vss}
T {30k from 2x2 units, 10 uA at 1.2 V; the area keeps
its mismatch under 1 mV at VOUT} 340 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 390 0 0 0 {name=R2B W=1 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 390 -30 0 0 {name=l19 sig_type=std_logic lab=mid1}
C {lab_pin.sym} 390 30 0 0 {name=l20 sig_type=std_logic lab=r2_mid}
C {lab_pin.sym} 370 0 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 320 100 0 0 {name=R2C W=1 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 70 0 0 {name=l22 sig_type=std_logic lab=r2_mid}
C {lab_pin.sym} 320 130 0 0 {name=l23 sig_type=std_logic lab=mid2}
C {lab_pin.sym} 300 100 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 390 100 0 0 {name=R2D W=1 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 390 70 0 0 {name=l25 sig_type=std_logic lab=r2_mid}
C {lab_pin.sym} 390 130 0 0 {name=l26 sig_type=std_logic lab=mid2}
C {lab_pin.sym} 370 100 0 0 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 480 0 0 0 {name=R3A W=1 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 480 -30 0 0 {name=l28 sig_type=std_logic lab=mid2}
C {lab_pin.sym} 480 30 0 0 {name=l29 sig_type=std_logic lab=r3_mid}
C {lab_pin.sym} 460 0 0 0 {name=l30 sig_type=std_logic lab=vss}
T {30k from 2x2 units, 10 uA at 1.2 V; the area keeps
its mismatch under 1 mV at VOUT} 500 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 550 0 0 0 {name=R3B W=1 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 550 -30 0 0 {name=l31 sig_type=std_logic lab=mid2}
C {lab_pin.sym} 550 30 0 0 {name=l32 sig_type=std_logic lab=r3_mid}
C {lab_pin.sym} 530 0 0 0 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 480 100 0 0 {name=R3C W=1 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 480 70 0 0 {name=l34 sig_type=std_logic lab=r3_mid}
C {lab_pin.sym} 480 130 0 0 {name=l35 sig_type=std_logic lab=fb}
C {lab_pin.sym} 460 100 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 550 100 0 0 {name=R3D W=1 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 550 70 0 0 {name=l37 sig_type=std_logic lab=r3_mid}
C {lab_pin.sym} 550 130 0 0 {name=l38 sig_type=std_logic lab=fb}
C {lab_pin.sym} 530 100 0 0 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 640 0 0 0 {name=R4A W=1 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 640 -30 0 0 {name=l40 sig_type=std_logic lab=fb}
C {lab_pin.sym} 640 30 0 0 {name=l41 sig_type=std_logic lab=r4_mid}
C {lab_pin.sym} 620 0 0 0 {name=l42 sig_type=std_logic lab=vss}
T {30k from 2x2 units, 10 uA at 1.2 V; the area keeps
its mismatch under 1 mV at VOUT} 660 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 710 0 0 0 {name=R4B W=1 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 710 -30 0 0 {name=l43 sig_type=std_logic lab=fb}
C {lab_pin.sym} 710 30 0 0 {name=l44 sig_type=std_logic lab=r4_mid}
C {lab_pin.sym} 690 0 0 0 {name=l45 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 640 100 0 0 {name=R4C W=1 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 640 70 0 0 {name=l46 sig_type=std_logic lab=r4_mid}
C {lab_pin.sym} 640 130 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 100 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 710 100 0 0 {name=R4D W=1 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 710 70 0 0 {name=l49 sig_type=std_logic lab=r4_mid}
C {lab_pin.sym} 710 130 0 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 690 100 0 0 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=RD2 W=1 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -30 0 0 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 30 0 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 0 0 0 {name=l54 sig_type=std_logic lab=vss}
T {dummy} 820 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=CFF model=cap_mim_m3_1 W=38 L=40 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l55 sig_type=std_logic lab=vout}
C {lab_pin.sym} 1000 30 0 0 {name=l56 sig_type=std_logic lab=ff}
T {3.1 pF} 1020 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1160 0 0 0 {name=RFF W=1 L=45 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1160 -30 0 0 {name=l57 sig_type=std_logic lab=ff}
C {lab_pin.sym} 1160 30 0 0 {name=l58 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1140 0 0 0 {name=l59 sig_type=std_logic lab=vss}
T {15k in series, so above 3 MHz the feed-forward lifts the loop
gain only part of the way and the 1 ohm crossover stays
below the OTA's second pole} 1180 -10 0 0 0.2 0.2 {}
T {Generated by gen_rr_divider.py. Edit the script, not this file.} -300 -250 0 0 0.3 0.3 {}
