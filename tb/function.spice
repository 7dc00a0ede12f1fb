ROWAN-RAIL function: power-up, calibration, soft-start, load 0 to 20 mA and back
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/rowan_rail.spice
.include spice/rowan_rail_cosim.spice
.param vdd=1.8

* SUPPLY, REFERENCE, CLOCK AND ENABLE
vvin vin_src 0 pwl(0 0 10u {vdd})
rvin vin_src vin 50m
vvref vref_src 0 0.6
rvref vref_src vref 100
vclk clk_src 0 pulse(0 {vdd} 0.25u 5n 5n 245n 500n)
rclk clk_src clk 100
ven en_src 0 pwl(0 0 10u 0 10.01u {vdd})
ren en_src en 100

xdut vin 0 vout vref clk en ready rowan_rail_cosim

* LOAD
* 1 mA held first for the trimmed-error reading, then 20 mA and back. The load starts at 60 us, the start-up
* row's limit, so the regulation is judged once start-up has had its time.
cout vout vesr 1u
resr vesr 0 0.1
iload vout 0 pwl(0 0 60u 0 61u 1m 71u 1m 81u 20m 86u 20m 96u 0)

* SEARCH REFERENCE
* A second regulator with the logic held by sources, whose code the deck finds from operating points. Without
* mismatch its devices equal the co-simulated ones, so both searches must find the same code.
vsvin svin 0 {vdd}
vst5 st5 0 {vdd}
vst4 st4 0 0
vst3 st3 0 0
vst2 st2 0 0
vst1 st1 0 0
vst0 st0 0 0
vscal scal 0 {vdd}
xsearch svin 0 svout vref scmp st5 st4 st3 st2 st1 st0 scal 0 0 scal rowan_rail
rsload svout 0 1.2k

* TRIP POINT PROBE
* A spare kit inverter on the search supply, swept for its switching threshold.
vtrip tripin 0 0
xtrip tripin 0 0 svin svin tripout sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(vout) v(ready) v(xdut.trim5) v(xdut.trim4) v(xdut.trim3) v(xdut.trim2) v(xdut.trim1) v(xdut.trim0)
+ v(xdut.xrail.xopen.ota_core) v(xdut.cal) v(scmp) v(tripin) v(tripout)
let vd = @vsvin[dc]
set vd = "$&vd"

* INVERTER TRIP POINT
dc vtrip 0 $vd 1m
meas dc inv_trip_v when v(tripout)=v(tripin)
set inv_trip_v = "$&inv_trip_v"

* DECK SEARCH
* Each op starts a new plot, so results are carried as strings.
set deck_code = 0
foreach b 5 4 3 2 1 0
  alter vst$b dc = $vd
  op
  if v(scmp) > $vd/2
    let next = $deck_code + 2^$b
    set deck_code = "$&next"
  else
    alter vst$b dc = 0
  end
end

* The logic library keeps its state between analyses, so the circuit is reset before the transient.
reset
alter vsvin dc = 0
alter vtrip dc = 0

* Steps of at most 20 ns; the clock's 5 ns edges are breakpoints. Against 5 ns steps the error at 1 mA moved
* by 0.02 mV, with the same code, at tt and ss_cold.
tran 5n 100u 0 20n
meas tran t_ready when v(ready)=0.9 rise=1
meas tran t_release when v(xdut.cal)=0.9 fall=1
meas tran v_1ma find v(vout) at=70u
meas tran ota_level_v find v(xdut.xrail.xopen.ota_core) at=70u
meas tran v_20ma find v(vout) at=85u
meas tran ota_20ma_v find v(xdut.xrail.xopen.ota_core) at=85u
let t_cal = t_release - 0.1e-6
meas tran ota_cal_v find v(xdut.xrail.xopen.ota_core) at=$&t_cal
let code = 0
foreach b 5 4 3 2 1 0
  meas tran bit$b find v(xdut.trim$b) at=99u
  if bit$b > $vd/2
    let code = code + 2^$b
  end
end

* WAVEFORM FOR THE DATASHEET PLOT
let half = $vd/2
let code_high = 32*(v(xdut.trim5) gt half) + 16*(v(xdut.trim4) gt half) + 8*(v(xdut.trim3) gt half)
let code_wave = code_high + 4*(v(xdut.trim2) gt half) + 2*(v(xdut.trim1) gt half) + (v(xdut.trim0) gt half)
set wr_singlescale
wrdata function_wave.txt v(vout) code_wave

* WAVEFORM FOR THE REGULATION ERROR
set wr_vecnames
wrdata function_vout.txt v(vout)

let err_1ma_mv = 1000*abs(v_1ma - 1.2)
let code_diff_lsb = abs(code - $deck_code)
let t_ready_us = 1e6*t_ready
echo "code = $&code"
echo "deck_code = $deck_code"
echo "inv_trip_v = $inv_trip_v"
echo "ota_cal_v = $&ota_cal_v"
echo "ota_level_v = $&ota_level_v"
echo "code_diff_lsb = $&code_diff_lsb"
echo "err_1ma_mv = $&err_1ma_mv"
echo "t_ready_us = $&t_ready_us"

* DRAW FINGERPRINT
* Threshold shift of the follower, drawn after every device of the core, compared with the static benches'
* draw of the same seed.
let follower_delvto = @m.xdut.xrail.xopen.xbuf.xmfollow.msky130_fd_pr__pfet_01v8[delvto]
echo "follower_delvto_v = $&follower_delvto"
.endc
.end
