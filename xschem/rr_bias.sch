v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {unit mirror, 1 uA at tt} -60 80 0 0 0.2 0.2 {}
T {unit mirror, 1 uA at tt} 240 80 0 0 0.2 0.2 {}
T {unit sink, 1 uA at tt} 540 80 0 0 0.2 0.2 {}
T {4 units, ln(4) sets the current} 840 80 0 0 0.2 0.2 {}
T {62/0.35 for 1 uA at tt} 1140 80 0 0 0.2 0.2 {}
T {start-up pull-up, L 15 keeps it weak} -60 380 0 0 0.2 0.2 {}
T {pulls st low once running} 240 380 0 0 0.2 0.2 {}
T {start-up kick, off once running} 540 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vin}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vbp}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MP2 W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=vin}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=vbp}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=vbn}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MN1 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=vbn}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=vbn}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MN2A W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=vbp}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=vbn}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=degen}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 160 0 0 {name=MN2B W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 130 0 0 {name=l17 lab=vbp}
C {devices/lab_pin.sym} 880 160 0 0 {name=l18 lab=vbn}
C {devices/lab_pin.sym} 920 190 0 0 {name=l19 lab=degen}
C {devices/lab_pin.sym} 920 160 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 320 0 0 {name=MN2C W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 290 0 0 {name=l21 lab=vbp}
C {devices/lab_pin.sym} 880 320 0 0 {name=l22 lab=vbn}
C {devices/lab_pin.sym} 920 350 0 0 {name=l23 lab=degen}
C {devices/lab_pin.sym} 920 320 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 480 0 0 {name=MN2D W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 450 0 0 {name=l25 lab=vbp}
C {devices/lab_pin.sym} 880 480 0 0 {name=l26 lab=vbn}
C {devices/lab_pin.sym} 920 510 0 0 {name=l27 lab=degen}
C {devices/lab_pin.sym} 920 480 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=R1 W=0.35 L=62 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l29 lab=degen}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l31 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MS1 W=0.42 L=15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l32 lab=vin}
C {devices/lab_pin.sym} -20 300 0 0 {name=l33 lab=vbn}
C {devices/lab_pin.sym} 20 330 0 0 {name=l34 lab=start}
C {devices/lab_pin.sym} 20 300 0 0 {name=l35 lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MS2 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 0 {name=l36 lab=start}
C {devices/lab_pin.sym} 280 300 0 0 {name=l37 lab=vbn}
C {devices/lab_pin.sym} 320 330 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 320 300 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MS3 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l40 lab=vbp}
C {devices/lab_pin.sym} 580 300 0 0 {name=l41 lab=start}
C {devices/lab_pin.sym} 620 330 0 0 {name=l42 lab=vbn}
C {devices/lab_pin.sym} 620 300 0 0 {name=l43 lab=vss}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -200 -170 0 0 {name=p2 lab=vss}
C {devices/opin.sym} -200 -140 0 0 {name=p3 lab=vbp}
C {devices/opin.sym} -200 -110 0 0 {name=p4 lab=vbn}
