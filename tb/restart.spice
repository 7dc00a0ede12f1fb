ROWAN-RAIL restart, EN low for 1 us at zero load with VOUT charged
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/rowan_rail.spice
.include spice/rowan_rail_cosim.spice
.param vdd=1.8

* SUPPLY, REFERENCE, CLOCK AND ENABLE
* The first start-up has settled by 70 us, and EN is low from 70 to 71 us.
vvin vin_src 0 pwl(0 0 10u {vdd})
rvin vin_src vin 50m
vvref vref_src 0 0.6
rvref vref_src vref 100
vclk clk_src 0 pulse(0 {vdd} 0.25u 5n 5n 245n 500n)
rclk clk_src clk 100
ven en_src 0 pwl(0 0 10u 0 10.01u {vdd} 70u {vdd} 70.01u 0 71u 0 71.01u {vdd})
ren en_src en 100

xdut vin 0 vout vref clk en ready rowan_rail_cosim

* LOAD
* Zero load leaves only the divider, so VOUT pushed high drains at about 100 us per mV.
cout vout vesr 1u
resr vesr 0 0.1

.control
set num_threads=1
save v(vout) v(ready) v(xdut.xrail.xopen.xcore.armed)
tran 5n 170u
meas tran t_ready when v(ready)=0.8 rise=2
meas tran t_armed when v(xdut.xrail.xopen.xcore.armed)=0.8 rise=1 from=$&t_ready
let ready_us = 1e6*t_ready
let arm_delay_us = 1e6*(t_armed - t_ready)
echo "ready_us = $&ready_us"
echo "arm_delay_us = $&arm_delay_us"

* WAVEFORM FOR THE SETTLING TIME
set wr_singlescale
set wr_vecnames
wrdata restart_vout.txt v(vout)
.endc
.end
