v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 0 -80 0 {}
L 4 -100 30 -80 30 {}
L 4 -100 60 -80 60 {}
L 4 80 0 100 0 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vin dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vbp dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=vbn dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=ota dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=sense_en dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=sense_enb dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=sense dir=out}
T {vin} -10 -95 0 0 0.15 0.15 {}
T {vss} -10 85 0 0 0.15 0.15 {}
T {vbp} -75 -65 0 0 0.15 0.15 {}
T {vbn} -75 -35 0 0 0.15 0.15 {}
T {ota} -75 -5 0 0 0.15 0.15 {}
T {sense_en} -75 25 0 0 0.15 0.15 {}
T {sense_enb} -75 55 0 0 0.15 0.15 {}
T {sense} 40 -5 0 0 0.15 0.15 {}
T {@symname} -40 -30 0 0 0.2 0.2 {}
T {@name} 20 -130 0 0 0.2 0.2 {}
