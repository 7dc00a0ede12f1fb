rr_softstart block bench with rr_bias
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/rr_bias.spice
.include build/xschem/rr_softstart.spice
.param vdd=1.8

* SUPPLY AND REFERENCE
vsupply vin 0 {vdd}
vreference vref_source 0 0.6
rreference vref_source vref 1k

* CONTROLS FROM KIT-CELL LEVELS
* Release at 5 us, once the ramp is parked, and bypass after the 64 cycles of the sequence.
vrel rel_source 0 pwl(0 0 5u 0 5.001u {vdd})
vrelb relb_source 0 pwl(0 {vdd} 5u {vdd} 5.001u 0)
vbyp byp_source 0 pwl(0 0 37u 0 37.001u {vdd})
vbypb bypb_source 0 pwl(0 {vdd} 37u {vdd} 37.001u 0)
rrel rel_source ss_rel 500
rrelb relb_source ss_relb 500
rbyp byp_source ss_byp 500
rbypb bypb_source ss_bypb 500

xbias vin 0 vbp vbn rr_bias
xsoftstart vref vrefh ref 0 ss_rel ss_relb ss_byp ss_bypb vin vbp rr_softstart

* OTA INPUT GATES AS LOAD
xload_ref 0 ref tail vin sky130_fd_pr__pfet_01v8 L=0.5 W=40 nf=4 ad=5.8 as=8.7 pd=21.16 ps=31.74
xload_vrefh 0 vrefh tail vin sky130_fd_pr__pfet_01v8 L=0.5 W=40 nf=4 ad=5.8 as=8.7 pd=21.16 ps=31.74
rtail vin tail 1meg

.options reltol=1e-5 abstol=1e-14 vntol=1e-8
.control
set num_threads=1
save v(ref) v(vrefh) v(vref) i(vreference)
tran 20n 50u
meas tran vref_final find v(vref) at=49u
meas tran ref_final find v(ref) at=49u
let low = 0.1*ref_final
let high = 0.9*ref_final
meas tran t10 when v(ref)=low rise=1
meas tran t90 when v(ref)=high rise=1
meas tran vref_current find i(vreference) at=49u
let rise_10_90_us = (t90 - t10)*1e6
let ref_error_uv = (ref_final - vref_final/2)*1e6
let vref_load_ua = -vref_current*1e6
echo "rise_10_90_us = $&rise_10_90_us"
echo "ref_error_uv = $&ref_error_uv"
echo "vref_load_ua = $&vref_load_ua"
let ref_slope = deriv(v(ref))
meas tran slope_max max ref_slope from=t10 to=t90
let slope_max_mv_us = 1e-3*slope_max
let slope_mean_mv_us = 1e-3*0.8*ref_final/(t90 - t10)
echo "slope_max_mv_us = $&slope_max_mv_us"
echo "slope_mean_mv_us = $&slope_mean_mv_us"
meas tran vrefh_final find v(vrefh) at=49u
let vrefh_error_uv = (vrefh_final - vref_final/2)*1e6
echo "vrefh_error_uv = $&vrefh_error_uv"
.endc
.end
