ROWAN-RAIL trim, raw error at mid code, SAR from operating points, trimmed error
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/rowan_rail.spice
.param vdd=1.8

* SUPPLY AND REFERENCE
vvin vin_src 0 {vdd}
rvin vin_src vin 50m
vvref vref_src 0 0.6
rvref vref_src vref 100

* LOGIC
* Each line has its own source, so the search below can set it.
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

xdut vin 0 vout vref cmp trim5 trim4 trim3 trim2 trim1 trim0 cal ss_rel ss_byp sense_en fbdiv fb rowan_rail_open

* LOOP BREAK
* The loop is closed through rclose for the search and the trimmed error, and opened for the accelerator.
rclose fbdiv fb 1m
vfbs fbs 0 0.3
rfbs fbs fb 1e12

* LOAD
* 1 mA as a resistor, so VOUT stays at zero while calibration holds the pass device off.
rload vout 0 1.2k
cout vout 0 1u

.control
set num_threads=1
save v(vout) v(cmp) v(fb)
save v(xdut.xcore.dis) v(xdut.xcore.chg)
save @m.xdut.xcore.xmdis.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xmchg.msky130_fd_pr__pfet_01v8[id]
let vd = @vvin[dc]
set vd = "$&vd"

* RAW ERROR AT 100000
* Each op starts a new plot, so results are carried as strings.
op
let raw = 1000*(v(vout) - 1.2)
set raw_mv = "$&raw"

* SEARCH
alter vcal dc = $vd
alter vrel dc = 0
alter vbyp dc = 0
set code = 0
foreach b 5 4 3 2 1 0
  alter vt$b dc = $vd
  op
  if v(cmp) > $vd/2
    let next = $code + 2^$b
    set code = "$&next"
  else
    alter vt$b dc = 0
  end
end

* TRIMMED ERROR
alter vcal dc = 0
alter vrel dc = $vd
alter vbyp dc = $vd
op
let err_mv = 1000*abs(v(vout) - 1.2)
let trimmed_mv = 1000*(v(vout) - 1.2)
echo "raw_mv = $raw_mv"
echo "code = $code"
echo "trimmed_mv = $&trimmed_mv"
echo "err_mv = $&err_mv"
let vout_1ma = v(vout)
set vout_1ma = "$&vout_1ma"

* ACCELERATOR AFTER TRIM
* Idle current at the trimmed operating point, then the VOUT deviation at which the gate of each device
* crosses half of VIN, with the loop opened at fb and fb swept about its regulating value. The pass gate is not
* held, so the devices' own currents would read the follower's state instead of the thresholds.
let idle = 1e9*(abs(@m.xdut.xcore.xmdis.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xcore.xmchg.msky130_fd_pr__pfet_01v8[id]))
echo "accel_idle_na = $&idle"
let fb_reg = v(fb)
let fb_low = fb_reg - 0.08
let fb_high = fb_reg + 0.08
set fb_reg = "$&fb_reg"
set fb_low = "$&fb_low"
set fb_high = "$&fb_high"
alter vfbs dc = $fb_reg
alter rfbs = 1m
alter rclose = 1e12
dc vfbs $fb_low $fb_high 0.25m
meas dc fb_dis find v(fb) when v(xdut.xcore.dis)=$vd/2 fall=last
meas dc fb_chg find v(fb) when v(xdut.xcore.chg)=$vd/2 fall=last
let dis_on_mv = 4000*($fb_reg - fb_dis)
let chg_on_mv = 4000*(fb_chg - $fb_reg)
echo "dis_on_mv = $&dis_on_mv"
echo "chg_on_mv = $&chg_on_mv"

* LOAD REGULATION AFTER TRIM
* The loop is closed again, and the load raised from 1 to 20 mA at the code found.
alter rfbs = 1e12
alter rclose = 1m
alter rload = 60
op
let load_reg_mv = 1000*($vout_1ma - v(vout))
echo "load_reg_mv = $&load_reg_mv"
.endc
.end
