ROWAN-RAIL bias start-up after a VIN ramp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 ramp=10u

* SUPPLY
vvin vin_src 0 pwl(0 0 {ramp} {vdd})
rvin vin_src vin 10
* ramp time read back in .control
vramp ramp_par 0 {ramp}
rramp ramp_par 0 1meg

xbias vin 0 vbp vbn rr_bias

* MIRROR LOADS
* The gate area of the regulator's own current sources outside rr_bias, summed from the cells' netlists:
* 110.2 um2 on vbp (rr_core 72.2 with the accelerator's timer and integrator bias, rr_buffer 22, rr_softstart 12,
* rr_replica 4) and 53.5 um2 on vbn (rr_core 52.5 with the DAC cascodes, rr_replica 1).
xpl vin vbp vin vin sky130_fd_pr__pfet_01v8 w=110.2 l=1 ad=29.8 as=29.8 pd=112.2 ps=112.2 nf=1
xnl vss_l vbn 0 0 sky130_fd_pr__nfet_01v8 w=53.5 l=1 ad=14.4 as=14.4 pd=54.5 ps=54.5 nf=1
rnl vin vss_l 10k

* UNIT PROBES
xpu pd vbp vin vin sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.54 as=0.54 pd=4.54 ps=4.54 nf=1
vpu pd 0 0.6
xnu nd vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.27 as=0.27 pd=2.54 ps=2.54 nf=1
vnu vin nd 0.6

.control
set num_threads=1
save i(vpu) i(vnu) i(vvin)
let t_ramp = @vramp[dc]
let t_check = t_ramp + 5e-6
let t_stop = t_ramp + 100e-6
let t_end = t_ramp + 99e-6
tran 20n $&t_stop
meas tran ip_check find i(vpu) at=$&t_check
meas tran ip_final find i(vpu) at=$&t_end
meas tran in_check find i(vnu) at=$&t_check
meas tran in_final find i(vnu) at=$&t_end
let pct_p = 100*ip_check/ip_final
let pct_n = 100*in_check/in_final
let ibias_pct = min(pct_p, pct_n)
let unit_p_ua = 1e6*ip_final
let unit_n_ua = 1e6*in_final

* A bias still off at the end of the run would give a ratio of two leakages, so it counts as none.
if unit_p_ua < 0.1
  let ibias_pct = 0
end
if unit_n_ua < 0.1
  let ibias_pct = 0
end
echo "unit_p_ua = $&unit_p_ua"
echo "unit_n_ua = $&unit_n_ua"
echo "ibias_pct = $&ibias_pct"
.endc
.end
