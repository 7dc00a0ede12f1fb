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
L 4 -100 -20 -80 -20 {}
L 4 80 0 100 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vin dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vbp dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=in dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=gate dir=out}
B 5 -102.5 17.5 -97.5 22.5 {name=holdb dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=isense dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=ss_bypb dir=in}
T {vin} -10 -95 0 0 0.15 0.15 {}
T {vss} -10 85 0 0 0.15 0.15 {}
T {vbp} -75 -65 0 0 0.15 0.15 {}
T {in} -75 -25 0 0 0.15 0.15 {}
T {gate} 50 -5 0 0 0.15 0.15 {}
T {holdb} -75 15 0 0 0.15 0.15 {}
T {isense} -75 55 0 0 0.15 0.15 {}
T {ss_bypb} -75 75 0 0 0.15 0.15 {}
T {@symname} -40 -30 0 0 0.2 0.2 {}
T {@name} 20 -130 0 0 0.2 0.2 {}
