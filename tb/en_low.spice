ROWAN-RAIL VIN current with EN held low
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
ven en_src 0 0
ren en_src en 100

xdut vin 0 vout vref clk en ready rowan_rail_cosim

* LOAD
cout vout vesr 1u
resr vesr 0 0.1
rload vout 0 1.2k

.control
set num_threads=1
save v(vout) i(vvin)
tran 5n 40u
meas tran iin_avg avg i(vvin) from=30u to=40u
meas tran vout_max_v max v(vout)
let iin_ua = -1e6*iin_avg
echo "iin_ua = $&iin_ua"
echo "vout_max_v = $&vout_max_v"
.endc
.end
