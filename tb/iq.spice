ROWAN-RAIL quiescent current at zero load, logic static
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/rowan_rail.spice
.param vdd=1.8

* SUPPLY AND REFERENCE
vvin vin_src 0 {vdd}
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
cout vout vesr 1u
resr vesr 0 0.1

.control
set num_threads=1
save v(vout) i(vvin)
tran 50n 100u
meas tran iq_a avg i(vvin) from=80u to=100u
meas tran vout_v avg v(vout) from=80u to=100u
let iq_ua = -1e6*iq_a
echo "iq_ua = $&iq_ua"
.endc
.end
