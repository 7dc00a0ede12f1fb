v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MSWR W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=ref}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=calb}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=inp}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {input switch, off in cal} -40 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 0 0 0 {name=MSWF W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 -30 0 0 {name=l5 lab=fb}
C {devices/lab_pin.sym} 230 0 0 0 {name=l6 lab=calb}
C {devices/lab_pin.sym} 270 30 0 0 {name=l7 lab=inn}
C {devices/lab_pin.sym} 270 0 0 0 {name=l8 lab=vss}
T {input switch, off in cal} 210 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MSCP W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l9 lab=vrefh}
C {devices/lab_pin.sym} 480 0 0 0 {name=l10 lab=cal}
C {devices/lab_pin.sym} 520 30 0 0 {name=l11 lab=inp}
C {devices/lab_pin.sym} 520 0 0 0 {name=l12 lab=vss}
T {cal switch to vrefh} 460 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 0 0 0 {name=MSCN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 -30 0 0 {name=l13 lab=vrefh}
C {devices/lab_pin.sym} 730 0 0 0 {name=l14 lab=cal}
C {devices/lab_pin.sym} 770 30 0 0 {name=l15 lab=inn}
C {devices/lab_pin.sym} 770 0 0 0 {name=l16 lab=vss}
T {cal switch to vrefh} 710 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MT0 W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l17 lab=tail}
C {devices/lab_pin.sym} 980 0 0 0 {name=l18 lab=vbp}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l19 lab=vin}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l20 lab=vin}
T {tail unit, 1 uA} 960 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 0 0 0 {name=MT1 W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 30 0 0 {name=l21 lab=tail}
C {devices/lab_pin.sym} 1230 0 0 0 {name=l22 lab=vbp}
C {devices/lab_pin.sym} 1270 -30 0 0 {name=l23 lab=vin}
C {devices/lab_pin.sym} 1270 0 0 0 {name=l24 lab=vin}
T {tail unit, 1 uA} 1210 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MT2 W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l25 lab=tail}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l26 lab=vbp}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l27 lab=vin}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l28 lab=vin}
T {tail unit, 1 uA} 1460 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1750 0 0 0 {name=MT3 W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 30 0 0 {name=l29 lab=tail}
C {devices/lab_pin.sym} 1730 0 0 0 {name=l30 lab=vbp}
C {devices/lab_pin.sym} 1770 -30 0 0 {name=l31 lab=vin}
C {devices/lab_pin.sym} 1770 0 0 0 {name=l32 lab=vin}
T {tail unit, 1 uA} 1710 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MP1 W=40 L=0.5 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l33 lab=d1}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l34 lab=inp}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l35 lab=tail}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l36 lab=tail}
T {pair, 4x plain area, L 0.5 for headroom} 1960 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2250 0 0 0 {name=MP2 W=40 L=0.5 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2270 30 0 0 {name=l37 lab=d2}
C {devices/lab_pin.sym} 2230 0 0 0 {name=l38 lab=inn}
C {devices/lab_pin.sym} 2270 -30 0 0 {name=l39 lab=tail}
C {devices/lab_pin.sym} 2270 0 0 0 {name=l40 lab=tail}
T {pair, bulk at tail for headroom} 2210 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN1 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l41 lab=d1}
C {devices/lab_pin.sym} -20 200 0 0 {name=l42 lab=d1}
C {devices/lab_pin.sym} 20 230 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=l44 lab=vss}
T {diode load, L 2 for matching} -40 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 200 0 0 {name=MN2 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 170 0 0 {name=l45 lab=d2}
C {devices/lab_pin.sym} 230 200 0 0 {name=l46 lab=d2}
C {devices/lab_pin.sym} 270 230 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 270 200 0 0 {name=l48 lab=vss}
T {diode load, L 2 for matching} 210 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=MS1A1 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 170 0 0 {name=l49 lab=d1}
C {devices/lab_pin.sym} 480 200 0 0 {name=l50 lab=vbn}
C {devices/lab_pin.sym} 520 230 0 0 {name=l51 lab=split1a}
C {devices/lab_pin.sym} 520 200 0 0 {name=l52 lab=vss}
T {split, 2x2 units, 0.9 uA, area for matching} 460 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 200 0 0 {name=MS1A2 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 170 0 0 {name=l53 lab=split1a}
C {devices/lab_pin.sym} 730 200 0 0 {name=l54 lab=vbn}
C {devices/lab_pin.sym} 770 230 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 770 200 0 0 {name=l56 lab=vss}
T {split leg, unit size tracks vbn} 710 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MS1B1 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l57 lab=d1}
C {devices/lab_pin.sym} 980 200 0 0 {name=l58 lab=vbn}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l59 lab=split1b}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l60 lab=vss}
T {split, 2x2 units, 0.9 uA, area for matching} 960 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 200 0 0 {name=MS1B2 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 170 0 0 {name=l61 lab=split1b}
C {devices/lab_pin.sym} 1230 200 0 0 {name=l62 lab=vbn}
C {devices/lab_pin.sym} 1270 230 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1270 200 0 0 {name=l64 lab=vss}
T {split leg, unit size tracks vbn} 1210 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MS2A1 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 0 0 {name=l65 lab=d2}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l66 lab=vbn}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l67 lab=split2a}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l68 lab=vss}
T {split, 2x2 units, 0.9 uA, area for matching} 1460 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1750 200 0 0 {name=MS2A2 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 170 0 0 {name=l69 lab=split2a}
C {devices/lab_pin.sym} 1730 200 0 0 {name=l70 lab=vbn}
C {devices/lab_pin.sym} 1770 230 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1770 200 0 0 {name=l72 lab=vss}
T {split leg, unit size tracks vbn} 1710 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=MS2B1 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 170 0 0 {name=l73 lab=d2}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l74 lab=vbn}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l75 lab=split2b}
C {devices/lab_pin.sym} 2020 200 0 0 {name=l76 lab=vss}
T {split, 2x2 units, 0.9 uA, area for matching} 1960 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2250 200 0 0 {name=MS2B2 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2270 170 0 0 {name=l77 lab=split2b}
C {devices/lab_pin.sym} 2230 200 0 0 {name=l78 lab=vbn}
C {devices/lab_pin.sym} 2270 230 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 2270 200 0 0 {name=l80 lab=vss}
T {split leg, unit size tracks vbn} 2210 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MN3 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l81 lab=mid}
C {devices/lab_pin.sym} -20 400 0 0 {name=l82 lab=d1}
C {devices/lab_pin.sym} 20 430 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 20 400 0 0 {name=l84 lab=vss}
T {B = 1, small gate on d1} -40 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 400 0 0 {name=MN4 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 370 0 0 {name=l85 lab=ota}
C {devices/lab_pin.sym} 230 400 0 0 {name=l86 lab=d2}
C {devices/lab_pin.sym} 270 430 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 270 400 0 0 {name=l88 lab=vss}
T {small gate on d2} 210 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 400 0 0 {name=MP3 W=4.2 L=0.7 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 430 0 0 {name=l89 lab=mid}
C {devices/lab_pin.sym} 480 400 0 0 {name=l90 lab=mid}
C {devices/lab_pin.sym} 520 370 0 0 {name=l91 lab=vin}
C {devices/lab_pin.sym} 520 400 0 0 {name=l92 lab=vin}
T {PMOS mirror diode} 460 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 400 0 0 {name=MP4 W=4.2 L=0.7 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 430 0 0 {name=l93 lab=ota}
C {devices/lab_pin.sym} 730 400 0 0 {name=l94 lab=mid}
C {devices/lab_pin.sym} 770 370 0 0 {name=l95 lab=vin}
C {devices/lab_pin.sym} 770 400 0 0 {name=l96 lab=vin}
T {L 0.7 sets the gain} 710 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=MDB W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 430 0 0 {name=l97 lab=vdac}
C {devices/lab_pin.sym} 980 400 0 0 {name=l98 lab=vbp}
C {devices/lab_pin.sym} 1020 370 0 0 {name=l99 lab=vin}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l100 lab=vin}
T {DAC reference, 2 uA} 960 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 400 0 0 {name=MDD W=56 L=4 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 370 0 0 {name=l101 lab=vdac}
C {devices/lab_pin.sym} 1230 400 0 0 {name=l102 lab=vdac}
C {devices/lab_pin.sym} 1270 430 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 1270 400 0 0 {name=l104 lab=vss}
T {W/L 14, LSB current 6 nA} 1210 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=MU0_0 W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 370 0 0 {name=l105 lab=tap0}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l106 lab=vdac}
C {devices/lab_pin.sym} 1520 430 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l108 lab=vss}
T {DAC unit, 16 um2 for DNL} 1460 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1750 400 0 0 {name=MDA0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 370 0 0 {name=l109 lab=d1}
C {devices/lab_pin.sym} 1730 400 0 0 {name=l110 lab=trim0}
C {devices/lab_pin.sym} 1770 430 0 0 {name=l111 lab=tap0}
C {devices/lab_pin.sym} 1770 400 0 0 {name=l112 lab=vss}
T {code 1 sinks from d1} 1710 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=MDC0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 370 0 0 {name=l113 lab=d2}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l114 lab=trimb0}
C {devices/lab_pin.sym} 2020 430 0 0 {name=l115 lab=tap0}
C {devices/lab_pin.sym} 2020 400 0 0 {name=l116 lab=vss}
T {code 0 sinks from d2} 1960 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2250 400 0 0 {name=MU1_0 W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2270 370 0 0 {name=l117 lab=tap1}
C {devices/lab_pin.sym} 2230 400 0 0 {name=l118 lab=vdac}
C {devices/lab_pin.sym} 2270 430 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 2270 400 0 0 {name=l120 lab=vss}
T {DAC unit, 16 um2 for DNL} 2210 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MU1_1 W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l121 lab=tap1}
C {devices/lab_pin.sym} -20 600 0 0 {name=l122 lab=vdac}
C {devices/lab_pin.sym} 20 630 0 0 {name=l123 lab=vss}
C {devices/lab_pin.sym} 20 600 0 0 {name=l124 lab=vss}
T {DAC unit, 16 um2 for DNL} -40 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 600 0 0 {name=MDA1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 570 0 0 {name=l125 lab=d1}
C {devices/lab_pin.sym} 230 600 0 0 {name=l126 lab=trim1}
C {devices/lab_pin.sym} 270 630 0 0 {name=l127 lab=tap1}
C {devices/lab_pin.sym} 270 600 0 0 {name=l128 lab=vss}
T {code 1 sinks from d1} 210 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 600 0 0 {name=MDC1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 570 0 0 {name=l129 lab=d2}
C {devices/lab_pin.sym} 480 600 0 0 {name=l130 lab=trimb1}
C {devices/lab_pin.sym} 520 630 0 0 {name=l131 lab=tap1}
C {devices/lab_pin.sym} 520 600 0 0 {name=l132 lab=vss}
T {code 0 sinks from d2} 460 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 600 0 0 {name=MU2_0 W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 570 0 0 {name=l133 lab=tap2}
C {devices/lab_pin.sym} 730 600 0 0 {name=l134 lab=vdac}
C {devices/lab_pin.sym} 770 630 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 770 600 0 0 {name=l136 lab=vss}
T {DAC unit, 16 um2 for DNL} 710 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=MU2_1 W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l137 lab=tap2}
C {devices/lab_pin.sym} 980 600 0 0 {name=l138 lab=vdac}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l139 lab=vss}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l140 lab=vss}
T {DAC unit, 16 um2 for DNL} 960 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 600 0 0 {name=MU2_2 W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 570 0 0 {name=l141 lab=tap2}
C {devices/lab_pin.sym} 1230 600 0 0 {name=l142 lab=vdac}
C {devices/lab_pin.sym} 1270 630 0 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 1270 600 0 0 {name=l144 lab=vss}
T {DAC unit, 16 um2 for DNL} 1210 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=MU2_3 W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l145 lab=tap2}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l146 lab=vdac}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l147 lab=vss}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l148 lab=vss}
T {DAC unit, 16 um2 for DNL} 1460 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1750 600 0 0 {name=MDA2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 570 0 0 {name=l149 lab=d1}
C {devices/lab_pin.sym} 1730 600 0 0 {name=l150 lab=trim2}
C {devices/lab_pin.sym} 1770 630 0 0 {name=l151 lab=tap2}
C {devices/lab_pin.sym} 1770 600 0 0 {name=l152 lab=vss}
T {code 1 sinks from d1} 1710 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=MDC2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l153 lab=d2}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l154 lab=trimb2}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l155 lab=tap2}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l156 lab=vss}
T {code 0 sinks from d2} 1960 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2250 600 0 0 {name=MU3_0 W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2270 570 0 0 {name=l157 lab=tap3}
C {devices/lab_pin.sym} 2230 600 0 0 {name=l158 lab=vdac}
C {devices/lab_pin.sym} 2270 630 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} 2270 600 0 0 {name=l160 lab=vss}
T {DAC unit, 16 um2 for DNL} 2210 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MU3_1 W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l161 lab=tap3}
C {devices/lab_pin.sym} -20 800 0 0 {name=l162 lab=vdac}
C {devices/lab_pin.sym} 20 830 0 0 {name=l163 lab=vss}
C {devices/lab_pin.sym} 20 800 0 0 {name=l164 lab=vss}
T {DAC unit, 16 um2 for DNL} -40 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 800 0 0 {name=MU3_2 W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 770 0 0 {name=l165 lab=tap3}
C {devices/lab_pin.sym} 230 800 0 0 {name=l166 lab=vdac}
C {devices/lab_pin.sym} 270 830 0 0 {name=l167 lab=vss}
C {devices/lab_pin.sym} 270 800 0 0 {name=l168 lab=vss}
T {DAC unit, 16 um2 for DNL} 210 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 800 0 0 {name=MU3_3 W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 770 0 0 {name=l169 lab=tap3}
C {devices/lab_pin.sym} 480 800 0 0 {name=l170 lab=vdac}
C {devices/lab_pin.sym} 520 830 0 0 {name=l171 lab=vss}
C {devices/lab_pin.sym} 520 800 0 0 {name=l172 lab=vss}
T {DAC unit, 16 um2 for DNL} 460 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 800 0 0 {name=MU3_4 W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 770 0 0 {name=l173 lab=tap3}
C {devices/lab_pin.sym} 730 800 0 0 {name=l174 lab=vdac}
C {devices/lab_pin.sym} 770 830 0 0 {name=l175 lab=vss}
C {devices/lab_pin.sym} 770 800 0 0 {name=l176 lab=vss}
T {DAC unit, 16 um2 for DNL} 710 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=MU3_5 W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 770 0 0 {name=l177 lab=tap3}
C {devices/lab_pin.sym} 980 800 0 0 {name=l178 lab=vdac}
C {devices/lab_pin.sym} 1020 830 0 0 {name=l179 lab=vss}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l180 lab=vss}
T {DAC unit, 16 um2 for DNL} 960 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 800 0 0 {name=MU3_6 W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 770 0 0 {name=l181 lab=tap3}
C {devices/lab_pin.sym} 1230 800 0 0 {name=l182 lab=vdac}
C {devices/lab_pin.sym} 1270 830 0 0 {name=l183 lab=vss}
C {devices/lab_pin.sym} 1270 800 0 0 {name=l184 lab=vss}
T {DAC unit, 16 um2 for DNL} 1210 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 800 0 0 {name=MU3_7 W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 770 0 0 {name=l185 lab=tap3}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l186 lab=vdac}
C {devices/lab_pin.sym} 1520 830 0 0 {name=l187 lab=vss}
C {devices/lab_pin.sym} 1520 800 0 0 {name=l188 lab=vss}
T {DAC unit, 16 um2 for DNL} 1460 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1750 800 0 0 {name=MDA3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 770 0 0 {name=l189 lab=d1}
C {devices/lab_pin.sym} 1730 800 0 0 {name=l190 lab=trim3}
C {devices/lab_pin.sym} 1770 830 0 0 {name=l191 lab=tap3}
C {devices/lab_pin.sym} 1770 800 0 0 {name=l192 lab=vss}
T {code 1 sinks from d1} 1710 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 800 0 0 {name=MDC3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 770 0 0 {name=l193 lab=d2}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l194 lab=trimb3}
C {devices/lab_pin.sym} 2020 830 0 0 {name=l195 lab=tap3}
C {devices/lab_pin.sym} 2020 800 0 0 {name=l196 lab=vss}
T {code 0 sinks from d2} 1960 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2250 800 0 0 {name=MU4_0 W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2270 770 0 0 {name=l197 lab=tap4}
C {devices/lab_pin.sym} 2230 800 0 0 {name=l198 lab=vdac}
C {devices/lab_pin.sym} 2270 830 0 0 {name=l199 lab=vss}
C {devices/lab_pin.sym} 2270 800 0 0 {name=l200 lab=vss}
T {DAC unit, 16 um2 for DNL} 2210 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MU4_1 W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l201 lab=tap4}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l202 lab=vdac}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l203 lab=vss}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l204 lab=vss}
T {DAC unit, 16 um2 for DNL} -40 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 1000 0 0 {name=MU4_2 W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 970 0 0 {name=l205 lab=tap4}
C {devices/lab_pin.sym} 230 1000 0 0 {name=l206 lab=vdac}
C {devices/lab_pin.sym} 270 1030 0 0 {name=l207 lab=vss}
C {devices/lab_pin.sym} 270 1000 0 0 {name=l208 lab=vss}
T {DAC unit, 16 um2 for DNL} 210 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1000 0 0 {name=MU4_3 W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 970 0 0 {name=l209 lab=tap4}
C {devices/lab_pin.sym} 480 1000 0 0 {name=l210 lab=vdac}
C {devices/lab_pin.sym} 520 1030 0 0 {name=l211 lab=vss}
C {devices/lab_pin.sym} 520 1000 0 0 {name=l212 lab=vss}
T {DAC unit, 16 um2 for DNL} 460 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 1000 0 0 {name=MU4_4 W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 970 0 0 {name=l213 lab=tap4}
C {devices/lab_pin.sym} 730 1000 0 0 {name=l214 lab=vdac}
C {devices/lab_pin.sym} 770 1030 0 0 {name=l215 lab=vss}
C {devices/lab_pin.sym} 770 1000 0 0 {name=l216 lab=vss}
T {DAC unit, 16 um2 for DNL} 710 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1000 0 0 {name=MU4_5 W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 970 0 0 {name=l217 lab=tap4}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l218 lab=vdac}
C {devices/lab_pin.sym} 1020 1030 0 0 {name=l219 lab=vss}
C {devices/lab_pin.sym} 1020 1000 0 0 {name=l220 lab=vss}
T {DAC unit, 16 um2 for DNL} 960 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 1000 0 0 {name=MU4_6 W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 970 0 0 {name=l221 lab=tap4}
C {devices/lab_pin.sym} 1230 1000 0 0 {name=l222 lab=vdac}
C {devices/lab_pin.sym} 1270 1030 0 0 {name=l223 lab=vss}
C {devices/lab_pin.sym} 1270 1000 0 0 {name=l224 lab=vss}
T {DAC unit, 16 um2 for DNL} 1210 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1000 0 0 {name=MU4_7 W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 970 0 0 {name=l225 lab=tap4}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l226 lab=vdac}
C {devices/lab_pin.sym} 1520 1030 0 0 {name=l227 lab=vss}
C {devices/lab_pin.sym} 1520 1000 0 0 {name=l228 lab=vss}
T {DAC unit, 16 um2 for DNL} 1460 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1750 1000 0 0 {name=MU4_8 W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 970 0 0 {name=l229 lab=tap4}
C {devices/lab_pin.sym} 1730 1000 0 0 {name=l230 lab=vdac}
C {devices/lab_pin.sym} 1770 1030 0 0 {name=l231 lab=vss}
C {devices/lab_pin.sym} 1770 1000 0 0 {name=l232 lab=vss}
T {DAC unit, 16 um2 for DNL} 1710 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1000 0 0 {name=MU4_9 W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 970 0 0 {name=l233 lab=tap4}
C {devices/lab_pin.sym} 1980 1000 0 0 {name=l234 lab=vdac}
C {devices/lab_pin.sym} 2020 1030 0 0 {name=l235 lab=vss}
C {devices/lab_pin.sym} 2020 1000 0 0 {name=l236 lab=vss}
T {DAC unit, 16 um2 for DNL} 1960 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2250 1000 0 0 {name=MU4_10 W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2270 970 0 0 {name=l237 lab=tap4}
C {devices/lab_pin.sym} 2230 1000 0 0 {name=l238 lab=vdac}
C {devices/lab_pin.sym} 2270 1030 0 0 {name=l239 lab=vss}
C {devices/lab_pin.sym} 2270 1000 0 0 {name=l240 lab=vss}
T {DAC unit, 16 um2 for DNL} 2210 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MU4_11 W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l241 lab=tap4}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l242 lab=vdac}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l243 lab=vss}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l244 lab=vss}
T {DAC unit, 16 um2 for DNL} -40 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 1200 0 0 {name=MU4_12 W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 1170 0 0 {name=l245 lab=tap4}
C {devices/lab_pin.sym} 230 1200 0 0 {name=l246 lab=vdac}
C {devices/lab_pin.sym} 270 1230 0 0 {name=l247 lab=vss}
C {devices/lab_pin.sym} 270 1200 0 0 {name=l248 lab=vss}
T {DAC unit, 16 um2 for DNL} 210 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1200 0 0 {name=MU4_13 W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 1170 0 0 {name=l249 lab=tap4}
C {devices/lab_pin.sym} 480 1200 0 0 {name=l250 lab=vdac}
C {devices/lab_pin.sym} 520 1230 0 0 {name=l251 lab=vss}
C {devices/lab_pin.sym} 520 1200 0 0 {name=l252 lab=vss}
T {DAC unit, 16 um2 for DNL} 460 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 1200 0 0 {name=MU4_14 W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 1170 0 0 {name=l253 lab=tap4}
C {devices/lab_pin.sym} 730 1200 0 0 {name=l254 lab=vdac}
C {devices/lab_pin.sym} 770 1230 0 0 {name=l255 lab=vss}
C {devices/lab_pin.sym} 770 1200 0 0 {name=l256 lab=vss}
T {DAC unit, 16 um2 for DNL} 710 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1200 0 0 {name=MU4_15 W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1170 0 0 {name=l257 lab=tap4}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l258 lab=vdac}
C {devices/lab_pin.sym} 1020 1230 0 0 {name=l259 lab=vss}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=l260 lab=vss}
T {DAC unit, 16 um2 for DNL} 960 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 1200 0 0 {name=MDA4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 1170 0 0 {name=l261 lab=d1}
C {devices/lab_pin.sym} 1230 1200 0 0 {name=l262 lab=trim4}
C {devices/lab_pin.sym} 1270 1230 0 0 {name=l263 lab=tap4}
C {devices/lab_pin.sym} 1270 1200 0 0 {name=l264 lab=vss}
T {code 1 sinks from d1} 1210 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1200 0 0 {name=MDC4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1170 0 0 {name=l265 lab=d2}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l266 lab=trimb4}
C {devices/lab_pin.sym} 1520 1230 0 0 {name=l267 lab=tap4}
C {devices/lab_pin.sym} 1520 1200 0 0 {name=l268 lab=vss}
T {code 0 sinks from d2} 1460 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1750 1200 0 0 {name=MU5_0 W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 1170 0 0 {name=l269 lab=tap5}
C {devices/lab_pin.sym} 1730 1200 0 0 {name=l270 lab=vdac}
C {devices/lab_pin.sym} 1770 1230 0 0 {name=l271 lab=vss}
C {devices/lab_pin.sym} 1770 1200 0 0 {name=l272 lab=vss}
T {DAC unit, 16 um2 for DNL} 1710 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=MU5_1 W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1170 0 0 {name=l273 lab=tap5}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l274 lab=vdac}
C {devices/lab_pin.sym} 2020 1230 0 0 {name=l275 lab=vss}
C {devices/lab_pin.sym} 2020 1200 0 0 {name=l276 lab=vss}
T {DAC unit, 16 um2 for DNL} 1960 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2250 1200 0 0 {name=MU5_2 W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2270 1170 0 0 {name=l277 lab=tap5}
C {devices/lab_pin.sym} 2230 1200 0 0 {name=l278 lab=vdac}
C {devices/lab_pin.sym} 2270 1230 0 0 {name=l279 lab=vss}
C {devices/lab_pin.sym} 2270 1200 0 0 {name=l280 lab=vss}
T {DAC unit, 16 um2 for DNL} 2210 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MU5_3 W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l281 lab=tap5}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l282 lab=vdac}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l283 lab=vss}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l284 lab=vss}
T {DAC unit, 16 um2 for DNL} -40 1445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 1400 0 0 {name=MU5_4 W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 1370 0 0 {name=l285 lab=tap5}
C {devices/lab_pin.sym} 230 1400 0 0 {name=l286 lab=vdac}
C {devices/lab_pin.sym} 270 1430 0 0 {name=l287 lab=vss}
C {devices/lab_pin.sym} 270 1400 0 0 {name=l288 lab=vss}
T {DAC unit, 16 um2 for DNL} 210 1445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1400 0 0 {name=MU5_5 W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 1370 0 0 {name=l289 lab=tap5}
C {devices/lab_pin.sym} 480 1400 0 0 {name=l290 lab=vdac}
C {devices/lab_pin.sym} 520 1430 0 0 {name=l291 lab=vss}
C {devices/lab_pin.sym} 520 1400 0 0 {name=l292 lab=vss}
T {DAC unit, 16 um2 for DNL} 460 1445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 1400 0 0 {name=MU5_6 W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 1370 0 0 {name=l293 lab=tap5}
C {devices/lab_pin.sym} 730 1400 0 0 {name=l294 lab=vdac}
C {devices/lab_pin.sym} 770 1430 0 0 {name=l295 lab=vss}
C {devices/lab_pin.sym} 770 1400 0 0 {name=l296 lab=vss}
T {DAC unit, 16 um2 for DNL} 710 1445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1400 0 0 {name=MU5_7 W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1370 0 0 {name=l297 lab=tap5}
C {devices/lab_pin.sym} 980 1400 0 0 {name=l298 lab=vdac}
C {devices/lab_pin.sym} 1020 1430 0 0 {name=l299 lab=vss}
C {devices/lab_pin.sym} 1020 1400 0 0 {name=l300 lab=vss}
T {DAC unit, 16 um2 for DNL} 960 1445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 1400 0 0 {name=MU5_8 W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 1370 0 0 {name=l301 lab=tap5}
C {devices/lab_pin.sym} 1230 1400 0 0 {name=l302 lab=vdac}
C {devices/lab_pin.sym} 1270 1430 0 0 {name=l303 lab=vss}
C {devices/lab_pin.sym} 1270 1400 0 0 {name=l304 lab=vss}
T {DAC unit, 16 um2 for DNL} 1210 1445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1400 0 0 {name=MU5_9 W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1370 0 0 {name=l305 lab=tap5}
C {devices/lab_pin.sym} 1480 1400 0 0 {name=l306 lab=vdac}
C {devices/lab_pin.sym} 1520 1430 0 0 {name=l307 lab=vss}
C {devices/lab_pin.sym} 1520 1400 0 0 {name=l308 lab=vss}
T {DAC unit, 16 um2 for DNL} 1460 1445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1750 1400 0 0 {name=MU5_10 W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 1370 0 0 {name=l309 lab=tap5}
C {devices/lab_pin.sym} 1730 1400 0 0 {name=l310 lab=vdac}
C {devices/lab_pin.sym} 1770 1430 0 0 {name=l311 lab=vss}
C {devices/lab_pin.sym} 1770 1400 0 0 {name=l312 lab=vss}
T {DAC unit, 16 um2 for DNL} 1710 1445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1400 0 0 {name=MU5_11 W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1370 0 0 {name=l313 lab=tap5}
C {devices/lab_pin.sym} 1980 1400 0 0 {name=l314 lab=vdac}
C {devices/lab_pin.sym} 2020 1430 0 0 {name=l315 lab=vss}
C {devices/lab_pin.sym} 2020 1400 0 0 {name=l316 lab=vss}
T {DAC unit, 16 um2 for DNL} 1960 1445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2250 1400 0 0 {name=MU5_12 W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2270 1370 0 0 {name=l317 lab=tap5}
C {devices/lab_pin.sym} 2230 1400 0 0 {name=l318 lab=vdac}
C {devices/lab_pin.sym} 2270 1430 0 0 {name=l319 lab=vss}
C {devices/lab_pin.sym} 2270 1400 0 0 {name=l320 lab=vss}
T {DAC unit, 16 um2 for DNL} 2210 1445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MU5_13 W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l321 lab=tap5}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l322 lab=vdac}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l323 lab=vss}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l324 lab=vss}
T {DAC unit, 16 um2 for DNL} -40 1645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 1600 0 0 {name=MU5_14 W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 1570 0 0 {name=l325 lab=tap5}
C {devices/lab_pin.sym} 230 1600 0 0 {name=l326 lab=vdac}
C {devices/lab_pin.sym} 270 1630 0 0 {name=l327 lab=vss}
C {devices/lab_pin.sym} 270 1600 0 0 {name=l328 lab=vss}
T {DAC unit, 16 um2 for DNL} 210 1645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1600 0 0 {name=MU5_15 W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 1570 0 0 {name=l329 lab=tap5}
C {devices/lab_pin.sym} 480 1600 0 0 {name=l330 lab=vdac}
C {devices/lab_pin.sym} 520 1630 0 0 {name=l331 lab=vss}
C {devices/lab_pin.sym} 520 1600 0 0 {name=l332 lab=vss}
T {DAC unit, 16 um2 for DNL} 460 1645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 1600 0 0 {name=MU5_16 W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 1570 0 0 {name=l333 lab=tap5}
C {devices/lab_pin.sym} 730 1600 0 0 {name=l334 lab=vdac}
C {devices/lab_pin.sym} 770 1630 0 0 {name=l335 lab=vss}
C {devices/lab_pin.sym} 770 1600 0 0 {name=l336 lab=vss}
T {DAC unit, 16 um2 for DNL} 710 1645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1600 0 0 {name=MU5_17 W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1570 0 0 {name=l337 lab=tap5}
C {devices/lab_pin.sym} 980 1600 0 0 {name=l338 lab=vdac}
C {devices/lab_pin.sym} 1020 1630 0 0 {name=l339 lab=vss}
C {devices/lab_pin.sym} 1020 1600 0 0 {name=l340 lab=vss}
T {DAC unit, 16 um2 for DNL} 960 1645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 1600 0 0 {name=MU5_18 W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 1570 0 0 {name=l341 lab=tap5}
C {devices/lab_pin.sym} 1230 1600 0 0 {name=l342 lab=vdac}
C {devices/lab_pin.sym} 1270 1630 0 0 {name=l343 lab=vss}
C {devices/lab_pin.sym} 1270 1600 0 0 {name=l344 lab=vss}
T {DAC unit, 16 um2 for DNL} 1210 1645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1600 0 0 {name=MU5_19 W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1570 0 0 {name=l345 lab=tap5}
C {devices/lab_pin.sym} 1480 1600 0 0 {name=l346 lab=vdac}
C {devices/lab_pin.sym} 1520 1630 0 0 {name=l347 lab=vss}
C {devices/lab_pin.sym} 1520 1600 0 0 {name=l348 lab=vss}
T {DAC unit, 16 um2 for DNL} 1460 1645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1750 1600 0 0 {name=MU5_20 W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 1570 0 0 {name=l349 lab=tap5}
C {devices/lab_pin.sym} 1730 1600 0 0 {name=l350 lab=vdac}
C {devices/lab_pin.sym} 1770 1630 0 0 {name=l351 lab=vss}
C {devices/lab_pin.sym} 1770 1600 0 0 {name=l352 lab=vss}
T {DAC unit, 16 um2 for DNL} 1710 1645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1600 0 0 {name=MU5_21 W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1570 0 0 {name=l353 lab=tap5}
C {devices/lab_pin.sym} 1980 1600 0 0 {name=l354 lab=vdac}
C {devices/lab_pin.sym} 2020 1630 0 0 {name=l355 lab=vss}
C {devices/lab_pin.sym} 2020 1600 0 0 {name=l356 lab=vss}
T {DAC unit, 16 um2 for DNL} 1960 1645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2250 1600 0 0 {name=MU5_22 W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2270 1570 0 0 {name=l357 lab=tap5}
C {devices/lab_pin.sym} 2230 1600 0 0 {name=l358 lab=vdac}
C {devices/lab_pin.sym} 2270 1630 0 0 {name=l359 lab=vss}
C {devices/lab_pin.sym} 2270 1600 0 0 {name=l360 lab=vss}
T {DAC unit, 16 um2 for DNL} 2210 1645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MU5_23 W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l361 lab=tap5}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l362 lab=vdac}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l363 lab=vss}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l364 lab=vss}
T {DAC unit, 16 um2 for DNL} -40 1845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 1800 0 0 {name=MU5_24 W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 1770 0 0 {name=l365 lab=tap5}
C {devices/lab_pin.sym} 230 1800 0 0 {name=l366 lab=vdac}
C {devices/lab_pin.sym} 270 1830 0 0 {name=l367 lab=vss}
C {devices/lab_pin.sym} 270 1800 0 0 {name=l368 lab=vss}
T {DAC unit, 16 um2 for DNL} 210 1845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1800 0 0 {name=MU5_25 W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 1770 0 0 {name=l369 lab=tap5}
C {devices/lab_pin.sym} 480 1800 0 0 {name=l370 lab=vdac}
C {devices/lab_pin.sym} 520 1830 0 0 {name=l371 lab=vss}
C {devices/lab_pin.sym} 520 1800 0 0 {name=l372 lab=vss}
T {DAC unit, 16 um2 for DNL} 460 1845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 1800 0 0 {name=MU5_26 W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 1770 0 0 {name=l373 lab=tap5}
C {devices/lab_pin.sym} 730 1800 0 0 {name=l374 lab=vdac}
C {devices/lab_pin.sym} 770 1830 0 0 {name=l375 lab=vss}
C {devices/lab_pin.sym} 770 1800 0 0 {name=l376 lab=vss}
T {DAC unit, 16 um2 for DNL} 710 1845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1800 0 0 {name=MU5_27 W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1770 0 0 {name=l377 lab=tap5}
C {devices/lab_pin.sym} 980 1800 0 0 {name=l378 lab=vdac}
C {devices/lab_pin.sym} 1020 1830 0 0 {name=l379 lab=vss}
C {devices/lab_pin.sym} 1020 1800 0 0 {name=l380 lab=vss}
T {DAC unit, 16 um2 for DNL} 960 1845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 1800 0 0 {name=MU5_28 W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 1770 0 0 {name=l381 lab=tap5}
C {devices/lab_pin.sym} 1230 1800 0 0 {name=l382 lab=vdac}
C {devices/lab_pin.sym} 1270 1830 0 0 {name=l383 lab=vss}
C {devices/lab_pin.sym} 1270 1800 0 0 {name=l384 lab=vss}
T {DAC unit, 16 um2 for DNL} 1210 1845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1800 0 0 {name=MU5_29 W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1770 0 0 {name=l385 lab=tap5}
C {devices/lab_pin.sym} 1480 1800 0 0 {name=l386 lab=vdac}
C {devices/lab_pin.sym} 1520 1830 0 0 {name=l387 lab=vss}
C {devices/lab_pin.sym} 1520 1800 0 0 {name=l388 lab=vss}
T {DAC unit, 16 um2 for DNL} 1460 1845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1750 1800 0 0 {name=MU5_30 W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 1770 0 0 {name=l389 lab=tap5}
C {devices/lab_pin.sym} 1730 1800 0 0 {name=l390 lab=vdac}
C {devices/lab_pin.sym} 1770 1830 0 0 {name=l391 lab=vss}
C {devices/lab_pin.sym} 1770 1800 0 0 {name=l392 lab=vss}
T {DAC unit, 16 um2 for DNL} 1710 1845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1800 0 0 {name=MU5_31 W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1770 0 0 {name=l393 lab=tap5}
C {devices/lab_pin.sym} 1980 1800 0 0 {name=l394 lab=vdac}
C {devices/lab_pin.sym} 2020 1830 0 0 {name=l395 lab=vss}
C {devices/lab_pin.sym} 2020 1800 0 0 {name=l396 lab=vss}
T {DAC unit, 16 um2 for DNL} 1960 1845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2250 1800 0 0 {name=MDA5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2270 1770 0 0 {name=l397 lab=d1}
C {devices/lab_pin.sym} 2230 1800 0 0 {name=l398 lab=trim5}
C {devices/lab_pin.sym} 2270 1830 0 0 {name=l399 lab=tap5}
C {devices/lab_pin.sym} 2270 1800 0 0 {name=l400 lab=vss}
T {code 1 sinks from d1} 2210 1845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=MDC5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1970 0 0 {name=l401 lab=d2}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l402 lab=trimb5}
C {devices/lab_pin.sym} 20 2030 0 0 {name=l403 lab=tap5}
C {devices/lab_pin.sym} 20 2000 0 0 {name=l404 lab=vss}
T {code 0 sinks from d2} -40 2045 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 2000 0 0 {name=MUH W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 1970 0 0 {name=l405 lab=taph}
C {devices/lab_pin.sym} 230 2000 0 0 {name=l406 lab=vdac}
C {devices/lab_pin.sym} 270 2030 0 0 {name=l407 lab=vss}
C {devices/lab_pin.sym} 270 2000 0 0 {name=l408 lab=vss}
T {half-LSB unit} 210 2045 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 2000 0 0 {name=MDH W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 1970 0 0 {name=l409 lab=d2}
C {devices/lab_pin.sym} 480 2000 0 0 {name=l410 lab=cal}
C {devices/lab_pin.sym} 520 2030 0 0 {name=l411 lab=taph}
C {devices/lab_pin.sym} 520 2000 0 0 {name=l412 lab=vss}
T {sinks from d2 in cal only} 460 2045 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 2000 0 0 {name=MIN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 1970 0 0 {name=l413 lab=ota}
C {devices/lab_pin.sym} 730 2000 0 0 {name=l414 lab=calb}
C {devices/lab_pin.sym} 770 2030 0 0 {name=l415 lab=out}
C {devices/lab_pin.sym} 770 2000 0 0 {name=l416 lab=vss}
T {isolation gate, open in cal} 710 2045 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2000 0 0 {name=MIP W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 2030 0 0 {name=l417 lab=out}
C {devices/lab_pin.sym} 980 2000 0 0 {name=l418 lab=cal}
C {devices/lab_pin.sym} 1020 1970 0 0 {name=l419 lab=ota}
C {devices/lab_pin.sym} 1020 2000 0 0 {name=l420 lab=vin}
T {isolation gate, open in cal} 960 2045 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 2000 0 0 {name=MAB W=2 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 2030 0 0 {name=l421 lab=dis}
C {devices/lab_pin.sym} 1230 2000 0 0 {name=l422 lab=vbp}
C {devices/lab_pin.sym} 1270 1970 0 0 {name=l423 lab=vin}
C {devices/lab_pin.sym} 1270 2000 0 0 {name=l424 lab=vin}
T {0.18 uA, trips at I(d1) 0.09 uA} 1210 2045 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2000 0 0 {name=MAM W=8 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1970 0 0 {name=l425 lab=dis}
C {devices/lab_pin.sym} 1480 2000 0 0 {name=l426 lab=d1}
C {devices/lab_pin.sym} 1520 2030 0 0 {name=l427 lab=vss}
C {devices/lab_pin.sym} 1520 2000 0 0 {name=l428 lab=vss}
T {2x the d1 load} 1460 2045 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1750 2000 0 0 {name=MAC W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 1970 0 0 {name=l429 lab=dis}
C {devices/lab_pin.sym} 1730 2000 0 0 {name=l430 lab=cal}
C {devices/lab_pin.sym} 1770 2030 0 0 {name=l431 lab=vss}
C {devices/lab_pin.sym} 1770 2000 0 0 {name=l432 lab=vss}
T {off in cal} 1710 2045 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2000 0 0 {name=MDIS W=20 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1970 0 0 {name=l433 lab=gate}
C {devices/lab_pin.sym} 1980 2000 0 0 {name=l434 lab=dis}
C {devices/lab_pin.sym} 2020 2030 0 0 {name=l435 lab=vss}
C {devices/lab_pin.sym} 2020 2000 0 0 {name=l436 lab=vss}
T {several mA on the pass gate} 1960 2045 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2250 2000 0 0 {name=MCM W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2270 1970 0 0 {name=l437 lab=cmir}
C {devices/lab_pin.sym} 2230 2000 0 0 {name=l438 lab=d2}
C {devices/lab_pin.sym} 2270 2030 0 0 {name=l439 lab=vss}
C {devices/lab_pin.sym} 2270 2000 0 0 {name=l440 lab=vss}
T {copy of the d2 load} 2210 2045 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2200 0 0 {name=MCD W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2230 0 0 {name=l441 lab=cmir}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l442 lab=cmir}
C {devices/lab_pin.sym} 20 2170 0 0 {name=l443 lab=vin}
C {devices/lab_pin.sym} 20 2200 0 0 {name=l444 lab=vin}
T {unit size, copies I(d2)} -40 2245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 2200 0 0 {name=MCO W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 2230 0 0 {name=l445 lab=chg}
C {devices/lab_pin.sym} 230 2200 0 0 {name=l446 lab=cmir}
C {devices/lab_pin.sym} 270 2170 0 0 {name=l447 lab=vin}
C {devices/lab_pin.sym} 270 2200 0 0 {name=l448 lab=vin}
T {1:1 against MCB} 210 2245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 2200 0 0 {name=MCB W=1 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 2170 0 0 {name=l449 lab=chg}
C {devices/lab_pin.sym} 480 2200 0 0 {name=l450 lab=vbn}
C {devices/lab_pin.sym} 520 2230 0 0 {name=l451 lab=vss}
C {devices/lab_pin.sym} 520 2200 0 0 {name=l452 lab=vss}
T {about 0.1 uA, sets the trip on d2} 460 2245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 2200 0 0 {name=MCC W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 2230 0 0 {name=l453 lab=chg}
C {devices/lab_pin.sym} 730 2200 0 0 {name=l454 lab=calb}
C {devices/lab_pin.sym} 770 2170 0 0 {name=l455 lab=vin}
C {devices/lab_pin.sym} 770 2200 0 0 {name=l456 lab=vin}
T {off in cal} 710 2245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2200 0 0 {name=MCHG W=40 L=0.25 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 2230 0 0 {name=l457 lab=gate}
C {devices/lab_pin.sym} 980 2200 0 0 {name=l458 lab=chg}
C {devices/lab_pin.sym} 1020 2170 0 0 {name=l459 lab=vin}
C {devices/lab_pin.sym} 1020 2200 0 0 {name=l460 lab=vin}
T {L 0.25 to limit leakage at 125 C} 960 2245 0 0 0.15 0.15 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -300 30 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 60 0 0 {name=p3 lab=vbp}
C {devices/ipin.sym} -300 90 0 0 {name=p4 lab=vbn}
C {devices/ipin.sym} -300 120 0 0 {name=p5 lab=ref}
C {devices/ipin.sym} -300 150 0 0 {name=p6 lab=fb}
C {devices/ipin.sym} -300 180 0 0 {name=p7 lab=vrefh}
C {devices/ipin.sym} -300 210 0 0 {name=p8 lab=cal}
C {devices/ipin.sym} -300 240 0 0 {name=p9 lab=calb}
C {devices/ipin.sym} -300 270 0 0 {name=p10 lab=acc_en}
C {devices/ipin.sym} -300 300 0 0 {name=p11 lab=acc_enb}
C {devices/ipin.sym} -300 330 0 0 {name=p12 lab=trim5}
C {devices/ipin.sym} -300 360 0 0 {name=p13 lab=trim4}
C {devices/ipin.sym} -300 390 0 0 {name=p14 lab=trim3}
C {devices/ipin.sym} -300 420 0 0 {name=p15 lab=trim2}
C {devices/ipin.sym} -300 450 0 0 {name=p16 lab=trim1}
C {devices/ipin.sym} -300 480 0 0 {name=p17 lab=trim0}
C {devices/ipin.sym} -300 510 0 0 {name=p18 lab=trimb5}
C {devices/ipin.sym} -300 540 0 0 {name=p19 lab=trimb4}
C {devices/ipin.sym} -300 570 0 0 {name=p20 lab=trimb3}
C {devices/ipin.sym} -300 600 0 0 {name=p21 lab=trimb2}
C {devices/ipin.sym} -300 630 0 0 {name=p22 lab=trimb1}
C {devices/ipin.sym} -300 660 0 0 {name=p23 lab=trimb0}
C {devices/opin.sym} -300 690 0 0 {name=p24 lab=out}
C {devices/opin.sym} -300 720 0 0 {name=p25 lab=ota}
C {devices/iopin.sym} -300 750 0 0 {name=p26 lab=gate}
T {Generated by gen_rr_core.py. Edit the script, not this file.} -300 -250 0 0 0.3 0.3 {}
