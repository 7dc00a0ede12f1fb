ROWAN-RAIL supply rejection at 20 mA
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/rowan_rail.spice
.param vdd=1.8 iload=20m

* SUPPLY AND REFERENCE
vvin vin_src 0 dc {vdd} ac 1
rvin vin_src vin 50m
vvref vref_src 0 0.6
rvref vref_src vref 100

* STATIC LOGIC
vt5 t5s 0 {vdd}
vt0 t0s 0 0
vcal cals 0 0
von ons 0 {vdd}
rt5 t5s trim5 1k
rt4 t0s trim4 1k
rt3 t0s trim3 1k
rt2 t0s trim2 1k
rt1 t0s trim1 1k
rt0 t0s trim0 1k
rcal cals cal 1k
rrel ons ss_rel 1k
rbyp ons ss_byp 1k

xdut vin 0 vout vref cmp trim5 trim4 trim3 trim2 trim1 trim0 cal ss_rel ss_byp 0 rowan_rail

* LOAD
* ESR at its upper end, where the output capacitor filters least.
cout vout vesr 1u
resr vesr 0 1
iload vout 0 dc {iload}

.control
set num_threads=1
save v(vout) v(vin) v(xdut.gate)
ac dec 20 100 10meg
let psr_db = -db(v(vout)/v(vin))
let gate_db = db(v(xdut.gate)/v(vin))
meas ac psr_10k_db find psr_db at=10k
meas ac psr_100k_db find psr_db at=100k
meas ac psr_1m_db find psr_db at=1meg
meas ac gate_ripple_10k_db find gate_db at=10k
.endc
.end
