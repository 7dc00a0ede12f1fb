v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -260 120 -260 {}
L 4 120 -260 120 300 {}
L 4 120 300 -120 300 {}
L 4 -120 300 -120 -260 {}
L 4 0 -280 0 -260 {}
L 4 0 300 0 320 {}
B 5 -2.5 -282.5 2.5 -277.5 {name=vin dir=inout}
B 5 -2.5 317.5 2.5 322.5 {name=vss dir=inout}
T {vin} -10 -255 0 0 0.15 0.15 {}
T {vss} -10 280 0 0 0.15 0.15 {}
L 4 -140 -220 -120 -220 {}
B 5 -142.5 -222.5 -137.5 -217.5 {name=vbp dir=in}
T {vbp} -115 -226 0 0 0.15 0.15 {}
L 4 -140 -200 -120 -200 {}
B 5 -142.5 -202.5 -137.5 -197.5 {name=vbn dir=in}
T {vbn} -115 -206 0 0 0.15 0.15 {}
L 4 -140 -160 -120 -160 {}
B 5 -142.5 -162.5 -137.5 -157.5 {name=ref dir=in}
T {ref} -115 -166 0 0 0.15 0.15 {}
L 4 -140 -140 -120 -140 {}
B 5 -142.5 -142.5 -137.5 -137.5 {name=fb dir=in}
T {fb} -115 -146 0 0 0.15 0.15 {}
L 4 -140 -120 -120 -120 {}
B 5 -142.5 -122.5 -137.5 -117.5 {name=vrefh dir=in}
T {vrefh} -115 -126 0 0 0.15 0.15 {}
L 4 -140 -80 -120 -80 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=cal dir=in}
T {cal} -115 -86 0 0 0.15 0.15 {}
L 4 -140 -60 -120 -60 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=calb dir=in}
T {calb} -115 -66 0 0 0.15 0.15 {}
L 4 -140 -20 -120 -20 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=acc_en dir=in}
T {acc_en} -115 -26 0 0 0.15 0.15 {}
L 4 -140 0 -120 0 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=acc_enb dir=in}
T {acc_enb} -115 -6 0 0 0.15 0.15 {}
L 4 -140 40 -120 40 {}
B 5 -142.5 37.5 -137.5 42.5 {name=trim5 dir=in}
T {trim5} -115 34 0 0 0.15 0.15 {}
L 4 -140 60 -120 60 {}
B 5 -142.5 57.5 -137.5 62.5 {name=trim4 dir=in}
T {trim4} -115 54 0 0 0.15 0.15 {}
L 4 -140 80 -120 80 {}
B 5 -142.5 77.5 -137.5 82.5 {name=trim3 dir=in}
T {trim3} -115 74 0 0 0.15 0.15 {}
L 4 -140 100 -120 100 {}
B 5 -142.5 97.5 -137.5 102.5 {name=trim2 dir=in}
T {trim2} -115 94 0 0 0.15 0.15 {}
L 4 -140 120 -120 120 {}
B 5 -142.5 117.5 -137.5 122.5 {name=trim1 dir=in}
T {trim1} -115 114 0 0 0.15 0.15 {}
L 4 -140 140 -120 140 {}
B 5 -142.5 137.5 -137.5 142.5 {name=trim0 dir=in}
T {trim0} -115 134 0 0 0.15 0.15 {}
L 4 -140 160 -120 160 {}
B 5 -142.5 157.5 -137.5 162.5 {name=trimb5 dir=in}
T {trimb5} -115 154 0 0 0.15 0.15 {}
L 4 -140 180 -120 180 {}
B 5 -142.5 177.5 -137.5 182.5 {name=trimb4 dir=in}
T {trimb4} -115 174 0 0 0.15 0.15 {}
L 4 -140 200 -120 200 {}
B 5 -142.5 197.5 -137.5 202.5 {name=trimb3 dir=in}
T {trimb3} -115 194 0 0 0.15 0.15 {}
L 4 -140 220 -120 220 {}
B 5 -142.5 217.5 -137.5 222.5 {name=trimb2 dir=in}
T {trimb2} -115 214 0 0 0.15 0.15 {}
L 4 -140 240 -120 240 {}
B 5 -142.5 237.5 -137.5 242.5 {name=trimb1 dir=in}
T {trimb1} -115 234 0 0 0.15 0.15 {}
L 4 -140 260 -120 260 {}
B 5 -142.5 257.5 -137.5 262.5 {name=trimb0 dir=in}
T {trimb0} -115 254 0 0 0.15 0.15 {}
L 4 120 -40 140 -40 {}
B 5 137.5 -42.5 142.5 -37.5 {name=out dir=out}
T {out} 115 -46 0 1 0.15 0.15 {}
L 4 120 -80 140 -80 {}
B 5 137.5 -82.5 142.5 -77.5 {name=ota dir=out}
T {ota} 115 -86 0 1 0.15 0.15 {}
L 4 120 40 140 40 {}
B 5 137.5 37.5 142.5 42.5 {name=gate dir=inout}
T {gate} 115 34 0 1 0.15 0.15 {}
T {@symname} -60 -20 0 0 0.3 0.3 {}
T {@name} 125 -300 0 0 0.2 0.2 {}
