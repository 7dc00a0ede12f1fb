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
C {sky130_fd_pr/res_high_po.sym} 160 0 0 0 {name=R1 W=1 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 160 -30 0 0 {name=l4 sig_type=std_logic lab=vout}
C {lab_pin.sym} 160 30 0 0 {name=l5 sig_type=std_logic lab=mid1}
C {lab_pin.sym} 140 0 0 0 {name=l6 sig_type=std_logic lab=vss}
T {30k unit, 10 uA at 1.2 V} 180 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 0 0 0 {name=R2 W=1 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 -30 0 0 {name=l7 sig_type=std_logic lab=mid1}
C {lab_pin.sym} 320 30 0 0 {name=l8 sig_type=std_logic lab=mid2}
C {lab_pin.sym} 300 0 0 0 {name=l9 sig_type=std_logic lab=vss}
T {30k unit, 10 uA at 1.2 V} 340 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 480 0 0 0 {name=R3 W=1 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 480 -30 0 0 {name=l10 sig_type=std_logic lab=mid2}
C {lab_pin.sym} 480 30 0 0 {name=l11 sig_type=std_logic lab=fb}
C {lab_pin.sym} 460 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {30k unit, 10 uA at 1.2 V} 500 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 640 0 0 0 {name=R4 W=1 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 640 -30 0 0 {name=l13 sig_type=std_logic lab=fb}
C {lab_pin.sym} 640 30 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l15 sig_type=std_logic lab=vss}
T {30k unit, 10 uA at 1.2 V} 660 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=RD2 W=1 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -30 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 30 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=vss}
T {dummy} 820 -10 0 0 0.2 0.2 {}
