ROWAN-RAIL dropout, VOUT at low VIN against VOUT at 1.8 V, 20 mA
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/rowan_rail.spice
.param vdd=1.55 iload=20m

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
iload vout 0 dc {iload}

.control
set num_threads=1
save v(vout) v(xdut.gate) v(xdut.xopen.ota)

* LOW SUPPLY
* Each op starts a new plot, so results are carried as strings.
op
set vout_low = "$&v(vout)"
set gate_low = "$&v(xdut.gate)"
set ota_low = "$&v(xdut.xopen.ota)"

* REGULATED VALUE AT 1.8 V
alter vvin dc=1.8
alter vt5 dc=1.8
alter von dc=1.8
op
let vout_reg = v(vout)
let ota_reg = v(xdut.xopen.ota)
let err_pct = 100*abs($vout_low - vout_reg)/vout_reg
echo "vout_low_v = $vout_low"
echo "vout_reg_v = $&vout_reg"
echo "gate_low_v = $gate_low"
echo "ota_low_v = $ota_low"
echo "ota_reg_v = $&ota_reg"
echo "err_pct = $&err_pct"
.endc
.end
