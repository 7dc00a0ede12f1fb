v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -40 80 -40 {}
L 4 60 -20 80 -20 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=vin dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vss dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=vbp dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=vbn dir=out}
T {@symname} -40 40 0 0 0.2 0.2 {}
T {@name} -40 -80 0 0 0.2 0.2 {}
T {vin} -55 -45 0 0 0.15 0.15 {}
T {vss} -55 -25 0 0 0.15 0.15 {}
T {vbp} 30 -45 0 0 0.15 0.15 {}
T {vbn} 30 -25 0 0 0.15 0.15 {}
