ROWAN-RAIL loop gain after an in-deck trim, one mismatch sample a run
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/rowan_rail.spice
.param vdd=1.8 iload=5m esr=0.1

* SUPPLY AND REFERENCE
vvin vin_src 0 {vdd}
rvin vin_src vin 50m
vvref vref_src 0 0.6
rvref vref_src vref 100
* load current read back in .control
vset iset 0 {iload}
rset iset 0 1meg

* LOGIC
* Each line has its own source, so the search can set it.
vt5 t5s 0 {vdd}
vt4 t4s 0 0
vt3 t3s 0 0
vt2 t2s 0 0
vt1 t1s 0 0
vt0 t0s 0 0
vcal cals 0 0
vrel rels 0 {vdd}
vbyp byps 0 {vdd}
rt5 t5s trim5 1k
rt4 t4s trim4 1k
rt3 t3s trim3 1k
rt2 t2s trim2 1k
rt1 t1s trim1 1k
rt0 t0s trim0 1k
rcal cals cal 1k
rsen cals sense_en 1k
rrel rels ss_rel 1k
rbyp byps ss_byp 1k

* The regulator is the first instance, so a sample draws the same devices as the trim bench's sample of that seed.
xdut vin 0 vout vref cmp trim5 trim4 trim3 trim2 trim1 trim0 cal ss_rel ss_byp sense_en fbdiv fb gate gate
+ rowan_rail_open

* LOOP BREAK
* The inductor closes the loop at DC only, and the capacitor injects the test signal at the OTA input.
lbrk fbdiv fb 1e9
cinj fb inj 1
vinj inj 0 dc 0 ac 1

* LOAD
* The search runs at 1 mA through a resistor, so VOUT stays at zero while calibration holds the pass device off.
* The point's load then moves to the current source.
cout vout vesr 1u
resr vesr 0 {esr}
rload vout 0 1.2k
iload vout 0 dc 0

.control
set num_threads=1
let vd = @vvin[dc]
set vd = "$&vd"
let il = @vset[dc]
set il = "$&il"
source $ROOT/tb/sar_search.ctl
echo "code = $code"

* LOOP GAIN AT THE POINT'S LOAD
* Sourcing the search clears the save list, so the saves follow it.
alter rload = 1e12
alter iload dc = $il
save v(fbdiv) v(fb)
ac dec 40 10 1e9
let loopgain = -v(fbdiv)/v(fb)
set wr_singlescale
set wr_vecnames
wrdata loop_gain.txt loopgain
.endc
.end
