v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vbp diode, 4 by 4 units of W 2 L 1 in series
and parallel: one unit's W/L at 16 times
its area, for matching} -60 -190 0 0 0.2 0.2 {}
T {copy of MP1 into MN1, as MP1} 240 -190 0 0 0.2 0.2 {}
T {vbn diode, W 1 L 1 units in series levels
of 4, 4, 4 and 5, for matching. The fifth
unit brings the stack's VGS back to one
unit's at the same current.} 540 -190 0 0 0.2 0.2 {}
T {4 times MN1, levels of 16, 16, 16 and 20:
ln(4) sets the current} 840 -190 0 0 0.2 0.2 {}
T {64/0.35 for 1.1 uA units at tt,
which keep the OTA pole up} 1140 -190 0 0 0.2 0.2 {}
T {start-up pull-up, L 15 keeps it weak} -60 700 0 0 0.2 0.2 {}
T {pulls st low once running} 240 700 0 0 0.2 0.2 {}
T {start-up kick: pulls vbp to vss, so its VGS is the
whole start node even with 110 um2 of gates on vbp;
off once running, L 2 for small leakage when hot} 540 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1A[3:0] W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vin}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=p1a}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=MP1B[3:0] W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 0 {name=l5 lab=p1a}
C {devices/lab_pin.sym} -20 160 0 0 {name=l6 lab=vbp}
C {devices/lab_pin.sym} 20 190 0 0 {name=l7 lab=p1b}
C {devices/lab_pin.sym} 20 160 0 0 {name=l8 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=MP1C[3:0] W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 0 {name=l9 lab=p1b}
C {devices/lab_pin.sym} -20 320 0 0 {name=l10 lab=vbp}
C {devices/lab_pin.sym} 20 350 0 0 {name=l11 lab=p1c}
C {devices/lab_pin.sym} 20 320 0 0 {name=l12 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=MP1D[3:0] W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 0 {name=l13 lab=p1c}
C {devices/lab_pin.sym} -20 480 0 0 {name=l14 lab=vbp}
C {devices/lab_pin.sym} 20 510 0 0 {name=l15 lab=vbp}
C {devices/lab_pin.sym} 20 480 0 0 {name=l16 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MP2A[3:0] W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l17 lab=vin}
C {devices/lab_pin.sym} 280 0 0 0 {name=l18 lab=vbp}
C {devices/lab_pin.sym} 320 30 0 0 {name=l19 lab=p2a}
C {devices/lab_pin.sym} 320 0 0 0 {name=l20 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 300 160 0 0 {name=MP2B[3:0] W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 130 0 0 {name=l21 lab=p2a}
C {devices/lab_pin.sym} 280 160 0 0 {name=l22 lab=vbp}
C {devices/lab_pin.sym} 320 190 0 0 {name=l23 lab=p2b}
C {devices/lab_pin.sym} 320 160 0 0 {name=l24 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 300 320 0 0 {name=MP2C[3:0] W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 290 0 0 {name=l25 lab=p2b}
C {devices/lab_pin.sym} 280 320 0 0 {name=l26 lab=vbp}
C {devices/lab_pin.sym} 320 350 0 0 {name=l27 lab=p2c}
C {devices/lab_pin.sym} 320 320 0 0 {name=l28 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 300 480 0 0 {name=MP2D[3:0] W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 450 0 0 {name=l29 lab=p2c}
C {devices/lab_pin.sym} 280 480 0 0 {name=l30 lab=vbp}
C {devices/lab_pin.sym} 320 510 0 0 {name=l31 lab=vbn}
C {devices/lab_pin.sym} 320 480 0 0 {name=l32 lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MN1A[3:0] W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l33 lab=vbn}
C {devices/lab_pin.sym} 580 0 0 0 {name=l34 lab=vbn}
C {devices/lab_pin.sym} 620 30 0 0 {name=l35 lab=n1a}
C {devices/lab_pin.sym} 620 0 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 160 0 0 {name=MN1B[3:0] W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 130 0 0 {name=l37 lab=n1a}
C {devices/lab_pin.sym} 580 160 0 0 {name=l38 lab=vbn}
C {devices/lab_pin.sym} 620 190 0 0 {name=l39 lab=n1b}
C {devices/lab_pin.sym} 620 160 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 320 0 0 {name=MN1C[3:0] W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 290 0 0 {name=l41 lab=n1b}
C {devices/lab_pin.sym} 580 320 0 0 {name=l42 lab=vbn}
C {devices/lab_pin.sym} 620 350 0 0 {name=l43 lab=n1c}
C {devices/lab_pin.sym} 620 320 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 480 0 0 {name=MN1D[4:0] W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 450 0 0 {name=l45 lab=n1c}
C {devices/lab_pin.sym} 580 480 0 0 {name=l46 lab=vbn}
C {devices/lab_pin.sym} 620 510 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 620 480 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MN2A[15:0] W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l49 lab=vbp}
C {devices/lab_pin.sym} 880 0 0 0 {name=l50 lab=vbn}
C {devices/lab_pin.sym} 920 30 0 0 {name=l51 lab=n2a}
C {devices/lab_pin.sym} 920 0 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 160 0 0 {name=MN2B[15:0] W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 130 0 0 {name=l53 lab=n2a}
C {devices/lab_pin.sym} 880 160 0 0 {name=l54 lab=vbn}
C {devices/lab_pin.sym} 920 190 0 0 {name=l55 lab=n2b}
C {devices/lab_pin.sym} 920 160 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 320 0 0 {name=MN2C[15:0] W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 290 0 0 {name=l57 lab=n2b}
C {devices/lab_pin.sym} 880 320 0 0 {name=l58 lab=vbn}
C {devices/lab_pin.sym} 920 350 0 0 {name=l59 lab=n2c}
C {devices/lab_pin.sym} 920 320 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 480 0 0 {name=MN2D[19:0] W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 450 0 0 {name=l61 lab=n2c}
C {devices/lab_pin.sym} 880 480 0 0 {name=l62 lab=vbn}
C {devices/lab_pin.sym} 920 510 0 0 {name=l63 lab=degen}
C {devices/lab_pin.sym} 920 480 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=R1 W=0.35 L=64 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l65 lab=degen}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l66 lab=vss}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l67 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MS1 W=0.42 L=15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l68 lab=vin}
C {devices/lab_pin.sym} -20 800 0 0 {name=l69 lab=vbn}
C {devices/lab_pin.sym} 20 830 0 0 {name=l70 lab=start}
C {devices/lab_pin.sym} 20 800 0 0 {name=l71 lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=MS2 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 770 0 0 {name=l72 lab=start}
C {devices/lab_pin.sym} 280 800 0 0 {name=l73 lab=vbn}
C {devices/lab_pin.sym} 320 830 0 0 {name=l74 lab=vss}
C {devices/lab_pin.sym} 320 800 0 0 {name=l75 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=MS3 W=0.42 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 0 {name=l76 lab=vbp}
C {devices/lab_pin.sym} 580 800 0 0 {name=l77 lab=start}
C {devices/lab_pin.sym} 620 830 0 0 {name=l78 lab=vss}
C {devices/lab_pin.sym} 620 800 0 0 {name=l79 lab=vss}
C {devices/iopin.sym} -200 -300 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -200 -270 0 0 {name=p2 lab=vss}
C {devices/opin.sym} -200 -240 0 0 {name=p3 lab=vbp}
C {devices/opin.sym} -200 -210 0 0 {name=p4 lab=vbn}
