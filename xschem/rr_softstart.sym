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
L 4 -100 -70 -80 -70 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=vref dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=vrefh dir=out}
B 5 97.5 17.5 102.5 22.5 {name=ref dir=out}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
B 5 -102.5 -12.5 -97.5 -7.5 {name=ss_rel dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=ss_relb dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=ss_byp dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=ss_bypb dir=in}
B 5 -2.5 -122.5 2.5 -117.5 {name=vin dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vbp dir=in}
T {vin} -10 -95 0 0 0.15 0.15 {}
T {vss} -10 85 0 0 0.15 0.15 {}
T {vref} -75 -75 0 0 0.15 0.15 {}
T {vbp} -75 -45 0 0 0.15 0.15 {}
T {ss_rel} -75 -15 0 0 0.15 0.15 {}
T {ss_relb} -75 5 0 0 0.15 0.15 {}
T {ss_byp} -75 35 0 0 0.15 0.15 {}
T {ss_bypb} -75 55 0 0 0.15 0.15 {}
T {vrefh} 75 -26 0 1 0.15 0.15 {}
T {ref} 75 14 0 1 0.15 0.15 {}
T {@symname} -40 -30 0 0 0.2 0.2 {}
T {@name} 20 -130 0 0 0.2 0.2 {}
