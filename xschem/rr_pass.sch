v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vin}
C {ipin.sym} -300 40 0 0 {name=p2 lab=gate}
C {iopin.sym} -300 80 0 0 {name=p3 lab=vout}
C {opin.sym} -300 120 0 0 {name=p4 lab=isense}
C {iopin.sym} -300 160 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPASS W=100 L=0.18 nf=20 mult=110 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vin}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=gate}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vout}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vin}
T {11 mm, L 0.18 keeps ff_hot leakage near 7 uA;
m=110 on purpose, one mismatch draw for the array} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MSENSE W=10 L=0.18 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 sig_type=std_logic lab=vin}
C {lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=gate}
C {lab_pin.sym} 20 230 0 0 {name=l7 sig_type=std_logic lab=isense}
C {lab_pin.sym} 20 200 0 0 {name=l8 sig_type=std_logic lab=vin}
T {1/1100 of the pass device, same finger} 40 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MREPLICA W=10 L=0.18 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 sig_type=std_logic lab=vin}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=vin}
C {lab_pin.sym} 420 30 0 0 {name=l11 sig_type=std_logic lab=leak}
C {lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=vin}
T {1/1100 replica held off, copies pass leakage} 440 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MBLEEDD W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l13 sig_type=std_logic lab=leak}
C {lab_pin.sym} 380 200 0 0 {name=l14 sig_type=std_logic lab=leak}
C {lab_pin.sym} 420 230 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 200 0 0 {name=l16 sig_type=std_logic lab=vss}
T {diode, pA to nA, weak inversion} 440 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MBLEED W=100 L=0.5 nf=20 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l17 sig_type=std_logic lab=vout}
C {lab_pin.sym} 780 200 0 0 {name=l18 sig_type=std_logic lab=leak}
C {lab_pin.sym} 820 230 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 200 0 0 {name=l20 sig_type=std_logic lab=vss}
T {x500 of the diode, the replica's larger VSD
makes up the rest (DIBL)} 840 180 0 0 0.2 0.2 {}
