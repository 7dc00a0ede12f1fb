ROWAN-RAIL blocks inside the loop: OTA, buffer and divider responses with the loop broken at the OTA input
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/rowan_rail.spice
.param vdd=1.8 iload=1m esr=0.1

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
lbrk fbdiv fb 1e9
cinj fb inj 1
vinj inj 0 dc 0 ac 1

* LOAD
cout vout vesr 1u
resr vesr 0 {esr}
iload vout 0 dc {iload}

.control
set num_threads=1

* PASS TRANSCONDUCTANCE
* Carried as a string because the ac run starts a new plot.
op
let gm_op = @m.xdut.xpass.xmpass.msky130_fd_pr__pfet_01v8[gm]
set gm_value = "$&gm_op"

save v(fbdiv) v(fb) v(vout) v(xdut.ota) v(gate)
ac dec 40 10 1e9
let ota = v(xdut.ota)/v(fb)
let buffer = v(gate)/v(xdut.ota)
let beta = v(fbdiv)/v(vout)
let gm_pass = real(beta)*0 + $gm_value

set wr_singlescale
set wr_vecnames
wrdata loop_blocks.txt ota buffer beta gm_pass
.endc
.end
