ROWAN-RAIL start-up from a 10 us VIN ramp, calibration and soft-start included
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/rowan_rail.spice
.include spice/rowan_rail_cosim.spice
.param vdd=1.8 iload=0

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
* The load is a resistor, so it draws nothing before VOUT rises. Zero load leaves only the divider.
cout vout vesr 1u
resr vesr 0 0.1
rload vout 0 {iload > 0 ? 1.2/iload : 1e12}

.control
set num_threads=1
save v(vout) v(xdut.cal) i(vvin)
tran 5n 80u
meas tran t_release when v(xdut.cal)=0.9 fall=1
meas tran vout_cal_max_v max v(vout) from=0 to=t_release
meas tran vout_max max v(vout)
let overshoot_mv = 1000*(vout_max - 1.2)
meas tran iin_min min i(vvin) from=$&t_release to=80u
let peak_vin_ma = -1000*iin_min
let t_release_us = 1e6*t_release
echo "t_release_us = $&t_release_us"
echo "vout_cal_max_v = $&vout_cal_max_v"
echo "peak_vin_ma = $&peak_vin_ma"
echo "overshoot_mv = $&overshoot_mv"

* WAVEFORM FOR THE SETTLING TIME
set wr_singlescale
set wr_vecnames
wrdata startup_vout.txt v(vout)
.endc
.end
