ROWAN-RAIL trim, raw error at mid code, SAR from operating points, trimmed error, accelerator after trim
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

xdut vin 0 vout vref cmp trim5 trim4 trim3 trim2 trim1 trim0 cal ss_rel ss_byp sense_en fbdiv fb gate acc rowan_rail_open

* LOOP BREAK
* The loop is closed through rclose for the search and the trimmed error, and opened for the accelerator.
rclose fbdiv fb 1m
vfbs fbs 0 0.3
vramp fbr fbs pwl(0 0 1u 0)
rfbs fbr fb 1e12

* HOLDS
* With the loop open, the OTA output and the pass gate are held at their regulating values, so that the ramp on fb
* reaches only the first stage and both accelerator devices see their working drain voltage.
vhota hota 0 0.9
rhota hota xdut.ota_core 1e12
vhgate hgate 0 1.2
rhgate hgate gate 1e12

* ACCELERATOR METER
* The accelerator's pin joins the pass gate here: positive current is the charge device's, negative the discharge
* device's.
vacc acc gate 0

* LOAD
* 1 mA as a resistor, so VOUT stays at zero while calibration holds the pass device off.
rload vout 0 1.2k
cout vout 0 1u

.control
set num_threads=1
let vd = @vvin[dc]
set vd = "$&vd"

* RAW ERROR AT 100000
* Each op starts a new plot, so results are carried as strings.
op
let raw = 1000*(v(vout) - 1.2)
set raw_mv = "$&raw"

* SEARCH
* Sourcing the search clears the save list, so the saves follow it.
source $ROOT/tb/sar_search.ctl
save v(vout) v(cmp) v(fb) v(xdut.ota_core) v(gate) i(vacc)

* TRIMMED ERROR
op
let err_mv = 1000*abs(v(vout) - 1.2)
let trimmed_mv = 1000*(v(vout) - 1.2)
echo "raw_mv = $raw_mv"
echo "code = $code"
echo "trimmed_mv = $&trimmed_mv"
echo "err_mv = $&err_mv"

* LOAD REGULATION AFTER TRIM
let vout_1ma = v(vout)
set vout_1ma = "$&vout_1ma"
alter rload = 60
op
let vout_20ma = v(vout)
let move_mv = 1000*abs(vout_20ma - $vout_1ma)
echo "vout_1ma_v = $vout_1ma"
echo "vout_20ma_v = $&vout_20ma"
echo "vout_move_mv = $&move_mv"

* ACCELERATOR AFTER TRIM
* At each load the loop is closed for the operating point, then opened at fb, and fb is ramped away from its
* regulating value at 2.5 mV/us (10 mV/us at VOUT), fast against the detector's average. The turn-on point is the
* VOUT deviation at which the device's current crosses 1 uA. The idle current is averaged over the first
* microsecond, before the ramp starts.
set on_min = 1000
set on_max = 0
set idle_max = 0
foreach load 0ma 1ma 20ma
  alter rload = 1e9
  if $load eq 1ma
    alter rload = 1.2k
  end
  if $load eq 20ma
    alter rload = 60
  end
  alter rclose = 1m
  alter rfbs = 1e12
  alter rhota = 1e12
  alter rhgate = 1e12
  op
  let fb_reg = v(fb)
  let ota_reg = v(xdut.ota_core)
  let gate_reg = v(gate)
  set fb_reg = "$&fb_reg"
  alter vfbs dc = $fb_reg
  alter vhota dc = $&ota_reg
  alter vhgate dc = $&gate_reg
  alter rfbs = 1m
  alter rclose = 1e12
  alter rhota = 1m
  alter rhgate = 1m

  alter @vramp[pwl] = [ 0 0 1u 0 4u -7.5m ]
  tran 5n 4u
  let idis = (abs(i(vacc)) - i(vacc))/2
  meas tran idle_acc avg i(vacc) from=0 to=1u
  meas tran fb_dis find v(fb) when idis=1u rise=1
  let dis_on = 4000*($fb_reg - fb_dis)
  let idle = 1e9*abs(idle_acc)
  set dis_on = "$&dis_on"
  set idle = "$&idle"

  alter @vramp[pwl] = [ 0 0 1u 0 4u 7.5m ]
  tran 5n 4u
  let ichg = (abs(i(vacc)) + i(vacc))/2
  meas tran fb_chg find v(fb) when ichg=1u rise=1
  let chg_on = 4000*(fb_chg - $fb_reg)
  echo "dis_on_mv_$load = $dis_on"
  echo "chg_on_mv_$load = $&chg_on"
  echo "accel_idle_na_$load = $idle"

  let on_min = $on_min
  let on_max = $on_max
  if $dis_on < on_min
    let on_min = $dis_on
  end
  if chg_on < on_min
    let on_min = chg_on
  end
  if $dis_on > on_max
    let on_max = $dis_on
  end
  if chg_on > on_max
    let on_max = chg_on
  end
  set on_min = "$&on_min"
  set on_max = "$&on_max"
  if $idle > $idle_max
    set idle_max = "$idle"
  end
end
echo "accel_on_min_mv = $on_min"
echo "accel_on_max_mv = $on_max"
echo "accel_idle_na = $idle_max"
.endc
.end
