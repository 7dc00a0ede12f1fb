ROWAN-RAIL load step after an in-deck trim, one mismatch sample a run
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/rowan_rail.spice
.param vdd=1.8 esr=1
* Gear integration, because the trapezoidal rule rang the pin meter at each time step after an edge.
.option method=gear

* SUPPLY AND REFERENCE
vvin vin_src 0 {vdd}
rvin vin_src vin 50m
vvref vref_src 0 0.6
rvref vref_src vref 100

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
xdut vin 0 vout vref cmp trim5 trim4 trim3 trim2 trim1 trim0 cal ss_rel ss_byp sense_en fb fb gate acc rowan_rail_open

* ACCELERATOR METER
* Positive current is the charge device's, negative the discharge device's.
vacc acc gate 0

* LOAD
cout vout vesr 1u
resr vesr 0 {esr}
iload vout 0 pwl(0 0 20u 0 20.1u 20m 45u 20m 45.1u 0)

.control
set num_threads=1
save v(vout) v(cmp)
let vd = @vvin[dc]
set vd = "$&vd"
source $ROOT/tb/sar_search.ctl
echo "code = $code"

* STEP AT THE CODE FOUND
* Sourcing the search clears the save list, so the saves follow it.
save v(vout) i(vacc)
* Steps of at most 10 ns, a tenth of the 100 ns edge. Against 2 ns steps the deviation moved by 0.07 mV and
* the accelerator's peaks by 1 % (load_step_trim, ss_cold, 1 ohm, sample 3), in a third of the time.
tran 2n 75u 0 10n
let idis = (abs(i(vacc)) - i(vacc))/2
let ichg = (abs(i(vacc)) + i(vacc))/2
set wr_singlescale
set wr_vecnames
wrdata load_step_vout.txt v(vout) idis ichg
.endc
.end
