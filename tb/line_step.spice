ROWAN-RAIL line step, VIN 1.6 to 1.98 V and back in 1 us at 20 mA
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/rowan_rail.spice
.param vdd=1.8 esr=1 vlow=1.6 vhigh=1.98
* Gear integration, because the trapezoidal rule rang the pin meter at each time step after an edge.
.option method=gear

* SUPPLY AND REFERENCE
* VIN crosses the whole input range at every corner, so the corner's own vdd only names the run.
vvin vin_src 0 pwl(0 {vlow} 20u {vlow} 21u {vhigh} 70u {vhigh} 71u {vlow})
rvin vin_src vin 50m
vvref vref_src 0 0.6
rvref vref_src vref 100

* STATIC LOGIC
* Trim held at mid code 100000, regulating, soft-start bypassed. The logic levels follow VIN as the kit
* buffers' supply does.
vt5 t5s 0 pwl(0 {vlow} 20u {vlow} 21u {vhigh} 70u {vhigh} 71u {vlow})
vt0 t0s 0 0
vcal cals 0 0
rt5 t5s trim5 1k
rt4 t0s trim4 1k
rt3 t0s trim3 1k
rt2 t0s trim2 1k
rt1 t0s trim1 1k
rt0 t0s trim0 1k
rcal cals cal 1k
rrel t5s ss_rel 1k
rbyp t5s ss_byp 1k

xdut vin 0 vout vref cmp trim5 trim4 trim3 trim2 trim1 trim0 cal ss_rel ss_byp 0 fb fb gate acc rowan_rail_open

* ACCELERATOR METER
* Positive current is the charge device's, negative the discharge device's.
vacc acc gate 0

* LOAD
cout vout vesr 1u
resr vesr 0 {esr}
rload vout 0 60

.control
set num_threads=1
save v(vout) i(vacc)
tran 10n 120u

* WAVEFORMS FOR THE DEVIATION AND THE ACCELERATOR
let idis = (abs(i(vacc)) - i(vacc))/2
let ichg = (abs(i(vacc)) + i(vacc))/2
set wr_singlescale
set wr_vecnames
wrdata line_step_vout.txt v(vout) idis ichg
.endc
.end
