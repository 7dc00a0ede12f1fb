v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PASS DEVICE AND SENSE COPY} -160 -420 0 0 0.5 0.5 {}
T {LEAKAGE BLEED} 560 -420 0 0 0.5 0.5 {}
C {iopin.sym} -140 -340 0 1 {name=p1 lab=vin}
C {ipin.sym} -140 -200 0 0 {name=p2 lab=gate}
C {iopin.sym} 240 -140 0 0 {name=p3 lab=vout}
C {opin.sym} 240 60 0 0 {name=p4 lab=isense}
C {iopin.sym} 900 40 0 0 {name=p5 lab=vss}
N -140 -340 120 -340 {lab=vin}
N 120 -340 600 -340 {lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 100 -200 0 0 {name=MPASS L=0.18 W=100 nf=20 mult=110 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 120 -340 120 -230 {lab=vin}
N 120 -200 150 -200 {lab=vin}
C {lab_pin.sym} 150 -200 0 1 {name=l1 sig_type=std_logic lab=vin}
N -140 -200 40 -200 {lab=gate}
N 40 -200 80 -200 {lab=gate}
N 120 -170 120 -140 {lab=vout}
N 120 -140 240 -140 {lab=vout}
T {11 mm, L 0.18 keeps ff_hot leakage near 7 uA.
m=110 on purpose, one mismatch
draw for the array} 220 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=MSENSE L=0.18 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l2 sig_type=std_logic lab=vin}
N 120 0 150 0 {lab=vin}
C {lab_pin.sym} 150 0 0 1 {name=l3 sig_type=std_logic lab=vin}
N 40 -200 40 0 {lab=gate}
N 40 0 80 0 {lab=gate}
N 120 30 120 60 {lab=isense}
N 120 60 240 60 {lab=isense}
T {1/1100 of the pass device,
same finger} 200 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 580 -200 0 0 {name=MREPLICA L=0.18 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 600 -340 600 -280 {lab=vin}
N 600 -280 600 -230 {lab=vin}
N 540 -280 600 -280 {lab=vin}
N 540 -280 540 -200 {lab=vin}
N 540 -200 560 -200 {lab=vin}
N 600 -200 630 -200 {lab=vin}
C {lab_pin.sym} 630 -200 0 1 {name=l4 sig_type=std_logic lab=vin}
T {1/1100 replica held off,
copies pass leakage} 660 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 -40 0 0 {name=MBLEEDD L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 600 -170 600 -120 {lab=leak}
N 600 -120 600 -70 {lab=leak}
N 540 -120 600 -120 {lab=leak}
N 540 -120 540 -40 {lab=leak}
N 540 -40 560 -40 {lab=leak}
C {lab_pin.sym} 540 -120 0 0 {name=l5 sig_type=std_logic lab=leak}
N 600 -40 630 -40 {lab=vss}
C {lab_pin.sym} 630 -40 0 1 {name=l6 sig_type=std_logic lab=vss}
N 600 -10 600 40 {lab=vss}
T {diode, pA to nA,
weak inversion} 420 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -40 0 0 {name=MBLEED L=0.5 W=100 nf=20 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 600 -120 700 -120 {lab=leak}
N 700 -120 700 -40 {lab=leak}
N 700 -40 780 -40 {lab=leak}
N 820 -40 850 -40 {lab=vss}
C {lab_pin.sym} 850 -40 0 1 {name=l7 sig_type=std_logic lab=vss}
N 820 -70 820 -140 {lab=vout}
C {lab_pin.sym} 820 -140 0 1 {name=l8 sig_type=std_logic lab=vout}
N 820 -10 820 40 {lab=vss}
N 600 40 820 40 {lab=vss}
N 820 40 900 40 {lab=vss}
T {x500 of the diode, the replica's larger
VSD makes up the rest (DIBL)} 740 80 0 0 0.2 0.2 {}
