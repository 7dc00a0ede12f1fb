v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT GATE} -40 -540 0 0 0.5 0.5 {}
T {FOLLOWER COPY} 480 -540 0 0 0.5 0.5 {}
T {LOCAL BIAS FOR THE LIMIT COPY} 880 -540 0 0 0.5 0.5 {}
T {LEVEL SHIFT COPY} 1400 -540 0 0 0.5 0.5 {}
T {LOAD-PROPORTIONAL PULL-UP COPY} 3100 -540 0 0 0.5 0.5 {}
T {PASS COPY AND 1 MA SINK} 3600 -540 0 0 0.5 0.5 {}
C {iopin.sym} -200 -500 0 0 {name=p1 lab=vin}
C {iopin.sym} -200 -460 0 0 {name=p2 lab=vss}
C {ipin.sym} 480 -380 0 0 {name=p3 lab=vbp}
C {ipin.sym} 3720 -20 0 0 {name=p4 lab=vbn}
C {ipin.sym} -40 -220 0 0 {name=p5 lab=ota}
C {ipin.sym} -40 -120 0 0 {name=p6 lab=sense_en}
C {ipin.sym} 120 -160 0 0 {name=p7 lab=sense_enb}
C {opin.sym} 4040 -200 0 0 {name=p8 lab=sense}
T {The replica copies the follower, pull-ups and level shift of rr_buffer
at 1/10 of their currents, so in the search the sense node trips where
the OTA output would hold the pass device at 1 mA. The filter of the
shift is left out, because the search reads it at DC.} -40 -700 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 -120 0 0 {name=MRIN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 80 -120 100 -120 {}
C {lab_pin.sym} 100 -120 0 1 {name=l2 sig_type=std_logic lab=vss}
N -40 -120 40 -120 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -120 0 0 {name=MRIP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 220 -120 250 -120 {}
C {lab_pin.sym} 250 -120 0 1 {name=l3 sig_type=std_logic lab=vin}
N 120 -160 160 -160 {}
N 160 -160 160 -120 {}
N 160 -120 180 -120 {}
N -40 -220 80 -220 {}
N 80 -220 220 -220 {}
N 80 -220 80 -150 {}
N 220 -220 220 -150 {}
N 80 -90 80 -40 {}
N 80 -40 220 -40 {}
N 220 -40 220 -90 {}
N 220 -40 340 -40 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 -200 0 0 {name=MRIH L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -230 0 1 {name=l4 sig_type=std_logic lab=vin}
C {lab_pin.sym} 300 -200 0 0 {name=l5 sig_type=std_logic lab=sense_en}
N 340 -200 370 -200 {}
C {lab_pin.sym} 370 -200 0 1 {name=l6 sig_type=std_logic lab=vin}
N 340 -170 340 -40 {}
N 340 -40 400 -40 {}
C {lab_pin.sym} 400 -40 0 1 {name=l7 sig_type=std_logic lab=rin}
T {transmission gate, closed only while
sensing, so the replica's 0.2 pF of gate
stays off the OTA output in regulation} -60 20 0 0 0.2 0.2 {}
T {replica input to vin
outside the search} 380 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -380 0 0 {name=MRB L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -410 0 1 {name=l8 sig_type=std_logic lab=vin}
N 580 -380 610 -380 {}
C {lab_pin.sym} 610 -380 0 1 {name=l9 sig_type=std_logic lab=vin}
N 480 -380 540 -380 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -200 0 0 {name=MRF L=0.18 W=25 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -200 0 0 {name=l10 sig_type=std_logic lab=rin}
N 580 -200 610 -200 {}
N 610 -200 610 -230 {}
N 610 -230 580 -230 {}
N 580 -350 580 -290 {}
N 580 -290 580 -230 {}
N 580 -290 640 -290 {}
C {lab_pin.sym} 640 -290 0 1 {name=l11 sig_type=std_logic lab=rsrc}
C {sky130_fd_pr/nfet_01v8.sym} 560 -60 0 0 {name=MRD L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -60 0 0 {name=l12 sig_type=std_logic lab=sense_en}
C {lab_pin.sym} 580 -30 0 1 {name=l13 sig_type=std_logic lab=vss}
N 580 -60 610 -60 {}
C {lab_pin.sym} 610 -60 0 1 {name=l14 sig_type=std_logic lab=vss}
N 580 -170 580 -90 {}
T {one bias unit,
1/10 of MPULLUP} 620 -460 0 0 0.2 0.2 {}
T {1/10 of MFOLLOW,
own n-well} 630 -190 0 0 0.2 0.2 {}
T {follower off
outside the search} 620 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 -380 0 0 {name=MRVB L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -410 0 1 {name=l15 sig_type=std_logic lab=vin}
N 980 -380 1010 -380 {}
C {lab_pin.sym} 1010 -380 0 1 {name=l16 sig_type=std_logic lab=vin}
C {lab_pin.sym} 940 -380 0 0 {name=l17 sig_type=std_logic lab=vbp}
C {sky130_fd_pr/pfet_01v8.sym} 960 -240 0 0 {name=MRVS L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 -240 0 0 {name=l18 sig_type=std_logic lab=sense_enb}
N 980 -240 1010 -240 {}
C {lab_pin.sym} 1010 -240 0 1 {name=l19 sig_type=std_logic lab=vin}
N 980 -350 980 -270 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -60 0 1 {name=MRVN L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l20 sig_type=std_logic lab=vss}
N 980 -60 960 -60 {}
C {lab_pin.sym} 960 -60 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -60 0 0 {name=MRVM L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l22 sig_type=std_logic lab=vss}
N 1120 -60 1150 -60 {}
C {lab_pin.sym} 1150 -60 0 1 {name=l23 sig_type=std_logic lab=vss}
N 980 -210 980 -130 {}
N 980 -130 980 -90 {}
N 980 -130 1050 -130 {}
N 1050 -130 1050 -60 {}
N 1020 -60 1050 -60 {}
N 1050 -60 1080 -60 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -380 0 0 {name=MRVD L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -410 0 1 {name=l24 sig_type=std_logic lab=vin}
N 1120 -380 1150 -380 {}
C {lab_pin.sym} 1150 -380 0 1 {name=l25 sig_type=std_logic lab=vin}
N 1120 -350 1120 -300 {}
N 1120 -300 1120 -90 {}
N 1080 -380 1060 -380 {}
N 1060 -380 1060 -300 {}
N 1060 -300 1120 -300 {}
N 1120 -300 1180 -300 {}
C {lab_pin.sym} 1180 -300 0 1 {name=l26 sig_type=std_logic lab=rvbp}
T {The limit copy hangs on a local diode, so its 90 um2
of gate stays off vbp, which would delay the bias start
at ss_cold past the first decisions of the search. The
branch is switched below its vbp unit, so switching it on
dumps no gate charge onto vbp.} 880 -500 0 0 0.2 0.2 {}
T {1:1, L 2 for matching} 960 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -380 0 0 {name=MRL L=1 W=90 nf=45 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 -410 0 1 {name=l27 sig_type=std_logic lab=vin}
N 1460 -380 1490 -380 {}
C {lab_pin.sym} 1490 -380 0 1 {name=l28 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1420 -380 0 0 {name=l29 sig_type=std_logic lab=rvbp}
C {sky130_fd_pr/res_high_po.sym} 1460 -300 0 0 {name=RRDEGEN W=1 L=21 model=res_high_po spiceprefix=X mult=1}
N 1460 -350 1460 -330 {}
N 1440 -300 1420 -300 {}
C {lab_pin.sym} 1420 -300 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -220 0 0 {name=MRG L=0.18 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1460 -270 1460 -250 {}
C {lab_pin.sym} 1420 -220 0 0 {name=l31 sig_type=std_logic lab=rin}
N 1460 -220 1490 -220 {}
C {lab_pin.sym} 1490 -220 0 1 {name=l32 sig_type=std_logic lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -140 0 0 {name=MRGS L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1460 -190 1460 -170 {}
C {lab_pin.sym} 1420 -140 0 0 {name=l33 sig_type=std_logic lab=sense_en}
N 1460 -140 1490 -140 {}
C {lab_pin.sym} 1490 -140 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -40 0 0 {name=MRKD L=1 W=30 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1460 -110 1460 -90 {}
N 1460 -90 1460 -70 {}
N 1420 -40 1400 -40 {}
N 1400 -40 1400 -90 {}
N 1400 -90 1460 -90 {}
C {lab_pin.sym} 1460 -10 0 1 {name=l35 sig_type=std_logic lab=vss}
N 1460 -40 1490 -40 {}
C {lab_pin.sym} 1490 -40 0 1 {name=l36 sig_type=std_logic lab=vss}
N 1460 -90 1520 -90 {}
C {lab_pin.sym} 1520 -90 0 1 {name=l37 sig_type=std_logic lab=rsinkd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -40 0 0 {name=MRK L=1 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -40 0 0 {name=l38 sig_type=std_logic lab=rsinkd}
C {lab_pin.sym} 1620 -10 0 1 {name=l39 sig_type=std_logic lab=vss}
N 1620 -40 1650 -40 {}
C {lab_pin.sym} 1650 -40 0 1 {name=l40 sig_type=std_logic lab=vss}
N 1620 -70 1620 -120 {}
C {lab_pin.sym} 1620 -120 0 1 {name=l41 sig_type=std_logic lab=rgate}
C {sky130_fd_pr/nfet_01v8.sym} 1740 -40 0 0 {name=MRQN L=1 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -40 0 0 {name=l42 sig_type=std_logic lab=rsinkd}
C {lab_pin.sym} 1760 -10 0 1 {name=l43 sig_type=std_logic lab=vss}
N 1760 -40 1790 -40 {}
C {lab_pin.sym} 1790 -40 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1780 -380 0 1 {name=MRQD L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 -410 0 0 {name=l45 sig_type=std_logic lab=vin}
N 1760 -380 1740 -380 {}
C {lab_pin.sym} 1740 -380 0 0 {name=l46 sig_type=std_logic lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -380 0 0 {name=MRQ L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -410 0 1 {name=l47 sig_type=std_logic lab=vin}
N 1920 -380 1950 -380 {}
C {lab_pin.sym} 1950 -380 0 1 {name=l48 sig_type=std_logic lab=vin}
N 1760 -70 1760 -300 {}
N 1760 -300 1760 -350 {}
N 1760 -300 1840 -300 {}
N 1840 -300 1840 -380 {}
N 1800 -380 1840 -380 {}
N 1840 -380 1880 -380 {}
N 1920 -350 1970 -350 {}
C {lab_pin.sym} 1970 -350 0 1 {name=l49 sig_type=std_logic lab=rsrc}
T {copy of MLIMIT, 45 uA} 1500 -460 0 0 0.2 0.2 {}
T {copy of RDEGEN} 1480 -320 0 0 0.2 0.2 {}
T {copy of MSTEER at full size,
because a narrower finger steers more} 1510 -260 0 0 0.2 0.2 {}
T {wide, its source sits at the diode's VGS} 1510 -160 0 0 0.2 0.2 {}
T {ten 3 um fingers; MRK and MRQN
take one each, 1/10 of the shift} 1400 30 0 0 0.2 0.2 {}
T {returns the shift to rsrc,
as MRETURN} 1860 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 -200 0 0 {name=RR0 W=1 L=134 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2080 -200 0 0 {name=l50 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2200 -200 0 0 {name=RR1 W=1 L=134 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2180 -200 0 0 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2300 -200 0 0 {name=RR2 W=1 L=134 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2280 -200 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2400 -200 0 0 {name=RR3 W=1 L=134 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2380 -200 0 0 {name=l53 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2500 -200 0 0 {name=RR4 W=1 L=134 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2480 -200 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2600 -200 0 0 {name=RR5 W=1 L=134 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2580 -200 0 0 {name=l55 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2700 -200 0 0 {name=RR6 W=1 L=134 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2680 -200 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2800 -200 0 0 {name=RR7 W=1 L=134 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2780 -200 0 0 {name=l57 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2900 -200 0 0 {name=RR8 W=1 L=134 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2880 -200 0 0 {name=l58 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3000 -200 0 0 {name=RR9 W=1 L=134 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2980 -200 0 0 {name=l59 sig_type=std_logic lab=vss}
N 2100 -230 2100 -260 {}
C {lab_pin.sym} 2100 -260 0 0 {name=l60 sig_type=std_logic lab=rsrc}
N 2100 -170 2200 -170 {}
N 2200 -230 2300 -230 {}
N 2300 -170 2400 -170 {}
N 2400 -230 2500 -230 {}
N 2500 -170 2600 -170 {}
N 2600 -230 2700 -230 {}
N 2700 -170 2800 -170 {}
N 2800 -230 2900 -230 {}
N 2900 -170 3000 -170 {}
N 3000 -230 3000 -260 {}
C {lab_pin.sym} 3000 -260 0 1 {name=l61 sig_type=std_logic lab=rgate}
T {RSHIFT units, ten in series at 1/10 current} 2200 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3160 -380 0 0 {name=MRSN L=0.18 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3180 -410 0 1 {name=l62 sig_type=std_logic lab=vin}
N 3180 -380 3210 -380 {}
C {lab_pin.sym} 3210 -380 0 1 {name=l63 sig_type=std_logic lab=vin}
C {lab_pin.sym} 3140 -380 0 0 {name=l64 sig_type=std_logic lab=rgate}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -60 0 1 {name=MRSD L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3180 -30 0 0 {name=l65 sig_type=std_logic lab=vss}
N 3180 -60 3160 -60 {}
C {lab_pin.sym} 3160 -60 0 0 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -60 0 0 {name=MRSO L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 -30 0 1 {name=l67 sig_type=std_logic lab=vss}
N 3320 -60 3350 -60 {}
C {lab_pin.sym} 3350 -60 0 1 {name=l68 sig_type=std_logic lab=vss}
N 3180 -350 3180 -130 {}
N 3180 -130 3180 -90 {}
N 3180 -130 3250 -130 {}
N 3250 -130 3250 -60 {}
N 3220 -60 3250 -60 {}
N 3250 -60 3280 -60 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -380 0 1 {name=MRMD L=0.5 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3280 -410 0 0 {name=l69 sig_type=std_logic lab=vin}
N 3280 -380 3260 -380 {}
C {lab_pin.sym} 3260 -380 0 0 {name=l70 sig_type=std_logic lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -380 0 0 {name=MRMO L=0.5 W=30 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 -410 0 1 {name=l71 sig_type=std_logic lab=vin}
N 3420 -380 3450 -380 {}
C {lab_pin.sym} 3450 -380 0 1 {name=l72 sig_type=std_logic lab=vin}
N 3280 -350 3280 -300 {}
N 3280 -300 3350 -300 {}
N 3350 -300 3350 -380 {}
N 3320 -380 3350 -380 {}
N 3350 -380 3380 -380 {}
N 3350 -300 3350 -200 {}
N 3350 -200 3320 -200 {}
N 3320 -200 3320 -90 {}
N 3420 -350 3470 -350 {}
C {lab_pin.sym} 3470 -350 0 1 {name=l73 sig_type=std_logic lab=rsrc}
T {1/11 of MRP, as MSENSE} 3060 -460 0 0 0.2 0.2 {}
T {copies of MSENSED and MSENSEO} 3120 10 0 0 0.2 0.2 {}
T {copies of MMIRRORD and MMIRRORO, 1:3} 3260 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3660 -380 0 0 {name=MRU L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3680 -410 0 1 {name=l74 sig_type=std_logic lab=vin}
N 3680 -380 3710 -380 {}
C {lab_pin.sym} 3710 -380 0 1 {name=l75 sig_type=std_logic lab=vin}
C {lab_pin.sym} 3640 -380 0 0 {name=l76 sig_type=std_logic lab=sense_en}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -280 0 0 {name=MRP L=0.18 W=11 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 -310 0 1 {name=l77 sig_type=std_logic lab=vin}
N 3820 -280 3850 -280 {}
C {lab_pin.sym} 3850 -280 0 1 {name=l78 sig_type=std_logic lab=vin}
N 3680 -350 3680 -280 {}
N 3680 -280 3780 -280 {}
N 3680 -280 3620 -280 {}
C {lab_pin.sym} 3620 -280 0 0 {name=l79 sig_type=std_logic lab=rgate}
N 3820 -250 3820 -200 {}
N 3820 -200 3940 -200 {}
N 3940 -200 4040 -200 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 -120 0 0 {name=MRT L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3820 -200 3820 -150 {}
C {lab_pin.sym} 3780 -120 0 0 {name=l80 sig_type=std_logic lab=sense_en}
N 3820 -120 3850 -120 {}
C {lab_pin.sym} 3850 -120 0 1 {name=l81 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3800 -20 0 0 {name=MRS L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3820 -90 3820 -50 {}
N 3720 -20 3780 -20 {}
C {lab_pin.sym} 3820 10 0 1 {name=l82 sig_type=std_logic lab=vss}
N 3820 -20 3850 -20 {}
C {lab_pin.sym} 3850 -20 0 1 {name=l83 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3920 -120 0 0 {name=MRC L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3940 -150 3940 -200 {}
C {lab_pin.sym} 3900 -120 0 0 {name=l84 sig_type=std_logic lab=sense_enb}
C {lab_pin.sym} 3940 -90 0 1 {name=l85 sig_type=std_logic lab=vss}
N 3940 -120 3970 -120 {}
C {lab_pin.sym} 3970 -120 0 1 {name=l86 sig_type=std_logic lab=vss}
T {replica pass off
outside the search} 3580 -460 0 0 0.2 0.2 {}
T {1/1000 of the pass device,
light gate on rgate} 3870 -330 0 0 0.2 0.2 {}
T {one unit, 1 mA / 1000} 3860 0 0 0 0.2 0.2 {}
T {sink on while sensing,
clamp outside it} 3880 -190 0 0 0.2 0.2 {}
