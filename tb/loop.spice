ROWAN-RAIL loop gain, broken between the divider tap and the OTA input
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/rowan_rail.spice
.param vdd=1.8 iload=1m esr=1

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

xdut vin 0 vout vref cmp trim5 trim4 trim3 trim2 trim1 trim0 cal ss_rel ss_byp 0 fbdiv fb gate gate rowan_rail_open

* LOOP BREAK
* The inductor closes the loop at DC only, and the capacitor injects the test signal at the OTA input.
lbrk fbdiv fb 1e9
cinj fb inj 1
vinj inj 0 dc 0 ac 1

* LOAD
cout vout vesr 1u
resr vesr 0 {esr}
iload vout 0 dc {iload}

.control
set num_threads=1
save v(fbdiv) v(fb)
ac dec 40 10 1e9
let loopgain = -v(fbdiv)/v(fb)
let gain_db = db(loopgain)
meas ac dc_gain_db find gain_db at=10

* LOOP GAIN FOR THE PHASE MARGIN
set wr_singlescale
set wr_vecnames
wrdata loop_gain.txt loopgain
.endc
.end
