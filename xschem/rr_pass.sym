v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 0 -80 0 -60 {}
L 4 -100 0 -80 0 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 0 60 0 80 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vin dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=gate dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=vout dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=isense dir=out}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {vin} -10 -55 0 0 0.15 0.15 {}
T {gate} -75 -5 0 0 0.15 0.15 {}
T {vout} 75 -26 0 1 0.15 0.15 {}
T {isense} 75 14 0 1 0.15 0.15 {}
T {vss} -10 45 0 0 0.15 0.15 {}
T {@symname} -40 -30 0 0 0.2 0.2 {}
T {@name} 20 -90 0 0 0.2 0.2 {}
