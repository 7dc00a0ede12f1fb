rr_buffer block bench with rr_pass and rr_divider
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/rr_buffer.spice
.include build/xschem/rr_pass.spice
.include build/xschem/rr_divider.spice
.param vdd=1.8

* SUPPLY AND BIAS
vsupply vin 0 {vdd}
vmeter vin vin_buffer 0
xbias_diode vbp vbp vin vin sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibias vbp 0 1u

* OTA OUTPUT THROUGH 10K, HOLD FROM A KIT-CELL LEVEL
vdrive drive 0 dc 0.5 ac 1 pwl(0 0.5)
rdrive drive in 10k
vholdb holdb_source 0 {vdd}
rholdb holdb_source holdb 500

xbuffer vin_buffer 0 vbp in gate holdb isense 0 rr_buffer
xpass vin gate vout isense 0 rr_pass
xdivider vout fb 0 rr_divider

* OUTPUT
* VOUT is held at 1.2 V through rforce for the range, pole and step runs, and left free for the leakage run.
cload vout_cap 0 1u
resr vout vout_cap 0.5
iload vout 0 0
vforce force 0 1.2
rforce force vout 1m

.control
set num_threads=1
let supply = @vsupply[dc]
set vdd = "$&supply"

* GATE RANGE
save all @m.xbuffer.xmfollow.msky130_fd_pr__pfet_01v8[id]
dc vdrive 0.1 $vdd 0.01
let load_ma = i(vforce)*1000
meas dc gate_lowest min v(gate)
meas dc gate_highest max v(gate)
meas dc in_0ma find v(drive) when load_ma=0
meas dc in_20ma find v(drive) when load_ma=20
meas dc gate_0ma find v(gate) when load_ma=0
meas dc gate_20ma find v(gate) when load_ma=20
meas dc buffer_ua_0ma find i(vmeter) when load_ma=0
let follower_current = @m.xbuffer.xmfollow.msky130_fd_pr__pfet_01v8[id]
meas dc follower_0ma find follower_current when load_ma=0
meas dc follower_20ma find follower_current when load_ma=20
let follower_ua_0ma = follower_0ma*1e6
let follower_ua_20ma = follower_20ma*1e6
let buffer_ua_zero_load = buffer_ua_0ma*1e6
print gate_lowest gate_highest gate_0ma gate_20ma in_0ma in_20ma
print buffer_ua_zero_load follower_ua_0ma follower_ua_20ma
set in0 = $&in_0ma
set in20 = $&in_20ma
let band = gate_20ma + 0.1*(gate_0ma - gate_20ma)
set settle_band = $&band

* GATE POLE
alter vdrive dc=$in0
ac dec 40 10k 1g
let phase = 180/pi*cph(v(gate)/v(in))
meas ac gate_pole_0ma_hz when phase=-45 fall=1
print gate_pole_0ma_hz
alter vdrive dc=$in20
ac dec 40 10k 1g
let phase = 180/pi*cph(v(gate)/v(in))
meas ac gate_pole_20ma_hz when phase=-45 fall=1
print gate_pole_20ma_hz

* LEVEL-SHIFT SPEED
* Four fifths of the shift pass a filter near 4 kHz, so the run lasts long enough for it to settle.
alter vdrive dc=$in0
alter @vdrive[pwl] = [ 0 $in0 1u $in0 1.01u $in20 ]
tran 20n 151u
meas tran gate_90_time when v(gate)=$settle_band fall=last
let shift_settle_us = (gate_90_time - 1u)*1e6
meas tran gate_after_1us find v(gate) at=2u
meas tran gate_after_20us find v(gate) at=21u
meas tran gate_after_150us find v(gate) at=151u
print shift_settle_us gate_after_1us gate_after_20us gate_after_150us

* LOWEST GATE AT VIN 1.55 V
alter vsupply dc=1.55
alter vholdb dc=1.55
alter vdrive dc=0.1
alter @vdrive[pwl] = [ 0 0.1 1 0.1 ]
op
let load_ma_at_lowest_gate = i(vforce)*1000
let gate_at_vin_155 = v(gate)
print gate_at_vin_155 load_ma_at_lowest_gate

* LEAKAGE AT ZERO LOAD
alter vsupply dc=$vdd
alter vholdb dc=$vdd
alter vdrive dc=$vdd
alter @vdrive[pwl] = [ 0 $vdd 1 $vdd ]
alter rforce = 1e12
op
let vout_zero_load = v(vout)
let gate_zero_load = v(gate)
print vout_zero_load gate_zero_load

* HOLD-OFF
* The core isolates the OTA output during cal, so the drive resistor is opened here.
alter rforce = 1m
alter rdrive = 1e12
alter vdrive dc=0.1
alter vholdb dc=0
op
let hold_in = v(in)
let hold_gate = v(gate)
let hold_load_ma = i(vforce)*1000
let hold_buffer_ua = i(vmeter)*1e6
print hold_in hold_gate hold_load_ma hold_buffer_ua
.endc
.end
