v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 0 80 0 {}
L 4 80 0 80 500 {}
L 4 80 500 -80 500 {}
L 4 -80 500 -80 0 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vin dir=inout}
T {vin} -75 15 0 0 0.12 0.12 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vss dir=inout}
T {vss} -75 35 0 0 0.12 0.12 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=vbp dir=in}
T {vbp} -75 55 0 0 0.12 0.12 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=vbn dir=in}
T {vbn} -75 75 0 0 0.12 0.12 {}
L 4 -100 100 -80 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=ref dir=in}
T {ref} -75 95 0 0 0.12 0.12 {}
L 4 -100 120 -80 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=fb dir=in}
T {fb} -75 115 0 0 0.12 0.12 {}
L 4 -100 140 -80 140 {}
B 5 -102.5 137.5 -97.5 142.5 {name=vrefh dir=in}
T {vrefh} -75 135 0 0 0.12 0.12 {}
L 4 -100 160 -80 160 {}
B 5 -102.5 157.5 -97.5 162.5 {name=cal dir=in}
T {cal} -75 155 0 0 0.12 0.12 {}
L 4 -100 180 -80 180 {}
B 5 -102.5 177.5 -97.5 182.5 {name=calb dir=in}
T {calb} -75 175 0 0 0.12 0.12 {}
L 4 -100 200 -80 200 {}
B 5 -102.5 197.5 -97.5 202.5 {name=trim5 dir=in}
T {trim5} -75 195 0 0 0.12 0.12 {}
L 4 -100 220 -80 220 {}
B 5 -102.5 217.5 -97.5 222.5 {name=trim4 dir=in}
T {trim4} -75 215 0 0 0.12 0.12 {}
L 4 -100 240 -80 240 {}
B 5 -102.5 237.5 -97.5 242.5 {name=trim3 dir=in}
T {trim3} -75 235 0 0 0.12 0.12 {}
L 4 -100 260 -80 260 {}
B 5 -102.5 257.5 -97.5 262.5 {name=trim2 dir=in}
T {trim2} -75 255 0 0 0.12 0.12 {}
L 4 -100 280 -80 280 {}
B 5 -102.5 277.5 -97.5 282.5 {name=trim1 dir=in}
T {trim1} -75 275 0 0 0.12 0.12 {}
L 4 -100 300 -80 300 {}
B 5 -102.5 297.5 -97.5 302.5 {name=trim0 dir=in}
T {trim0} -75 295 0 0 0.12 0.12 {}
L 4 -100 320 -80 320 {}
B 5 -102.5 317.5 -97.5 322.5 {name=trimb5 dir=in}
T {trimb5} -75 315 0 0 0.12 0.12 {}
L 4 -100 340 -80 340 {}
B 5 -102.5 337.5 -97.5 342.5 {name=trimb4 dir=in}
T {trimb4} -75 335 0 0 0.12 0.12 {}
L 4 -100 360 -80 360 {}
B 5 -102.5 357.5 -97.5 362.5 {name=trimb3 dir=in}
T {trimb3} -75 355 0 0 0.12 0.12 {}
L 4 -100 380 -80 380 {}
B 5 -102.5 377.5 -97.5 382.5 {name=trimb2 dir=in}
T {trimb2} -75 375 0 0 0.12 0.12 {}
L 4 -100 400 -80 400 {}
B 5 -102.5 397.5 -97.5 402.5 {name=trimb1 dir=in}
T {trimb1} -75 395 0 0 0.12 0.12 {}
L 4 -100 420 -80 420 {}
B 5 -102.5 417.5 -97.5 422.5 {name=trimb0 dir=in}
T {trimb0} -75 415 0 0 0.12 0.12 {}
L 4 80 440 100 440 {}
B 5 97.5 437.5 102.5 442.5 {name=out dir=out}
T {out} 45 435 0 0 0.12 0.12 {}
L 4 80 460 100 460 {}
B 5 97.5 457.5 102.5 462.5 {name=sense dir=out}
T {sense} 45 455 0 0 0.12 0.12 {}
L 4 80 480 100 480 {}
B 5 97.5 477.5 102.5 482.5 {name=gate dir=inout}
T {gate} 45 475 0 0 0.12 0.12 {}
T {@symname} -40 505 0 0 0.2 0.2 {}
T {@name} -40 -25 0 0 0.2 0.2 {}
