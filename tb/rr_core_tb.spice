rr_core block bench: OTA, trim DAC, calibration sense and accelerator
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 vsupply={vdd}
.param code=32 calmode=0 tied=0 loop=1 vid=0 cextra=1f
.include build/xschem/rr_bias.spice
.include build/xschem/rr_core.spice
.include build/xschem/rr_replica.spice

* SUPPLY AND BIAS
vsrc src 0 {vsupply}
rsrc src vin 10
vmeas vin vcore 0
xbias vin 0 vbp vbn rr_bias

* REFERENCE AND FEEDBACK
* The feedback source closes the loop at DC only, with a gain of -0.1 from out,
* because out rises with fb.
vref refs 0 dc 0.3 pwl(0 0.3) ac 1
rref refs ref 1k
vrefh vrefhs 0 0.3
rrefh vrefhs vrefh 1k
efb fbloop 0 value={loop*(0.3 - 0.1*(v(outl) - 0.9)) + (1 - loop)*(0.3 + vid)}
rfb fbloop fbf 1k
rfilt fbf fb 1meg
cfilt fb 0 1k
etied fbt 0 value={0.3}
rtied fbt fbtt 1k
stied fb fbtt tiedctl 0 sw1
vtiedctl tiedctl 0 {tied}
.model sw1 sw vt=0.5 ron=1 roff=1e15

* TRIM AND CAL DRIVE
.subckt drive in out vdd
e1 raw 0 value={v(vdd)*v(in)}
r1 raw out 1k
.ends
vcal calv 0 {calmode}
vcalb calbv 0 {1 - calmode}
xcal calv cal vin drive
xcalb calbv calb vin drive
.param b5={floor(code/32)} b4={floor(code/16) - 2*floor(code/32)} b3={floor(code/8) - 2*floor(code/16)}
.param b2={floor(code/4) - 2*floor(code/8)} b1={floor(code/2) - 2*floor(code/4)} b0={code - 2*floor(code/2)}
vt5 t5v 0 {b5}
vt4 t4v 0 {b4}
vt3 t3v 0 {b3}
vt2 t2v 0 {b2}
vt1 t1v 0 {b1}
vt0 t0v 0 {b0}
vtb5 tb5v 0 {1 - b5}
vtb4 tb4v 0 {1 - b4}
vtb3 tb3v 0 {1 - b3}
vtb2 tb2v 0 {1 - b2}
vtb1 tb1v 0 {1 - b1}
vtb0 tb0v 0 {1 - b0}
xt5 t5v trim5 vin drive
xt4 t4v trim4 vin drive
xt3 t3v trim3 vin drive
xt2 t2v trim2 vin drive
xt1 t1v trim1 vin drive
xt0 t0v trim0 vin drive
xtb5 tb5v trimb5 vin drive
xtb4 tb4v trimb4 vin drive
xtb3 tb3v trimb3 vin drive
xtb2 tb2v trimb2 vin drive
xtb1 tb1v trimb1 vin drive
xtb0 tb0v trimb0 vin drive

* CORE UNDER TEST
xcore vcore 0 vbp vbn ref fb vrefh cal calb calb cal trim5 trim4 trim3 trim2 trim1 trim0
+ trimb5 trimb4 trimb3 trimb2 trimb1 trimb0 out ota gate rr_core
xrep vcore 0 vbp vbn ota cal calb sense rr_replica

* FOLLOWER LOAD ON OUT
* In cal the follower input is held at VIN by the top level, so the bench does the same.
rout out outl 1
xfollow 0 outl fsrc fsrc sky130_fd_pr__pfet_01v8 w=1000 l=0.15 nf=10 ad=145 as=159.5 pd=1005.8 ps=1106.38
ifollow vin fsrc 10u
shold outl vin calctl 0 sw1
cextra outl 0 {cextra}
vcalctl calctl 0 {calmode}

* PASS GATE
* The source meters the accelerator: positive current is the charge device's, negative the discharge device's.
* Device probes would not survive the extracted core.
vgate gates 0 1.0
rgate gates gate 10

.control
set num_threads=1
save all

* GAIN AND OUTPUT POLE
op
ac dec 20 1 1g
meas ac gain_db find vdb(outl) at=10
let gain_lin = mag(v(outl))
meas ac gain_lf find gain_lin at=10
let gain_3db = gain_lf/sqrt(2)
meas ac pole_hz when gain_lin=gain_3db fall=1
meas ac ugf_hz when gain_lin=1 fall=1
alterparam cextra=1.5p
reset
ac dec 20 1 1g
let gain_lin = mag(v(outl))
meas ac gain_lf_1p5 find gain_lin at=10
let gain_3db = gain_lf_1p5/sqrt(2)
meas ac pole_1p5p_hz when gain_lin=gain_3db fall=1
alterparam cextra=1f

* SUPPLY CURRENT
tran 100n 20u
meas tran icore_avg avg i(vmeas) from=15u to=20u
let icore_ua = 1e6*icore_avg
print icore_ua

* OFFSET AGAINST CODE
foreach c 0 8 16 24 31 32 33 40 48 56 63
  alterparam code=$c
  reset
  op
  let offset_mv = 1e3*(v(fb) - v(ref))
  echo "offset_code_$c = $&offset_mv"
end

* TIED INPUTS, OUT, SENSE AND ACCELERATOR IDLE
alterparam loop=0
alterparam tied=1
foreach c 0 32 63
  alterparam code=$c
  alterparam calmode=0
  reset
  op
  let idis = 1e9*(abs(i(vgate)) - i(vgate))/2
  let ichg = 1e9*(abs(i(vgate)) + i(vgate))/2
  echo "out_code_$c = $&v(outl)"
  echo "accel_discharge_na_code_$c = $&idis"
  echo "accel_charge_na_code_$c = $&ichg"
  alterparam calmode=1
  reset
  op
  echo "cal_ota_code_$c = $&v(ota)"
  echo "sense_code_$c = $&v(sense)"
end

* SEARCH ON SENSE
* A high sense means the OTA output is below the replica's 1 mA level, so the bit is dropped.
alterparam calmode=1
set sarcode = 0
foreach bitvalue 32 16 8 4 2 1
  let trial = $sarcode + $bitvalue
  set trialcode = "$&trial"
  alterparam code=$trialcode
  reset
  op
  if v(sense) < 0.5*v(vcore)
    set sarcode = $trialcode
  end
end
alterparam code=$sarcode
reset
op
let sar_code = $sarcode
echo "sar_code = $&sar_code"
echo "ota_at_sar_code = $&v(ota)"

* ACCELERATOR THRESHOLDS
* The detector cancels any slow imbalance, so a DC sweep shows no threshold. ref is ramped instead at 2.5 mV/us,
* fast against the detector's average, and a rising ref reads as a falling VOUT.
alterparam calmode=0
alterparam tied=0
alterparam code=32
reset
alter @vref[pwl] = [ 0 0.3 1u 0.3 5u 0.31 ]
tran 5n 5u
let igate = i(vgate)
let step_mv = 4e3*(v(refs) - 0.3)
meas tran dis_on_mv find step_mv when igate=-1u fall=1
meas tran igate_discharge min igate
let discharge_full_ua = -1e6*igate_discharge
set discharge_full_ua = "$&discharge_full_ua"
alter @vref[pwl] = [ 0 0.3 1u 0.3 5u 0.29 ]
tran 5n 5u
let igate = i(vgate)
let step_mv = 4e3*(0.3 - v(refs))
meas tran chg_on_mv find step_mv when igate=1u rise=1
meas tran igate_charge max igate
let charge_full_ua = 1e6*igate_charge
echo "charge_full_ua = $&charge_full_ua"
echo "discharge_full_ua = $discharge_full_ua"
alter @vref[pwl] = [ 0 0.3 ]

* TAIL HEADROOM AT LOW SUPPLY
alterparam loop=1
alterparam vsupply=1.55
reset
op
let tail_vsd_1v55 = v(vcore) - v(xcore.tail)
print tail_vsd_1v55
.endc
.end
