rr_bias start-up and unit currents (run from tb/)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vsupply=1.8
.include ../build/xschem/rr_bias.spice

* FAST AND SLOW RAMP
vfast srcf 0 pwl(0 0 10u {vsupply})
rfast srcf vinf 10
vslow srcs 0 pwl(0 0 1m {vsupply})
rslow srcs vins 10

* BIAS UNDER TEST
vmeasf vinf vbf 0
xbiasf vbf 0 vbpf vbnf rr_bias
vmeass vins vbs 0
xbiass vbs 0 vbps vbns rr_bias

* UNIT MIRRORS AND GATE LOADS
.subckt units vin vbp vbn ip in
xpunit ip vbp vin vin sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnunit in vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpload 0 vbp vin vin sky130_fd_pr__pfet_01v8 w=58 l=1 nf=2 ad=8.41 as=16.82 pd=59.16 ps=118.32
xnload vin vbn 0 0 sky130_fd_pr__nfet_01v8 w=29 l=1 nf=2 ad=4.205 as=8.41 pd=30.16 ps=60.32
.ends
xunitf vinf vbpf vbnf ipf inf units
vipf ipf 0 0.6
vinf_meas vinf inm_f 0.6
rinf inm_f inf 1
xunits vins vbps vbns ips ins units
vips ips 0 0.6
vins_meas vins inm_s 0.6
rins inm_s ins 1

.control
set num_threads=1
tran 50n 1.1m 0 200n
meas tran ipf_15u find i(vipf) at=15u
meas tran inf_15u find i(vinf_meas) at=15u
meas tran ips_1005u find i(vips) at=1.005m
meas tran ins_1005u find i(vins_meas) at=1.005m
meas tran unit_p_final find i(vipf) at=1.1m
meas tran unit_n_final find i(vinf_meas) at=1.1m
meas tran unit_p_slow_final find i(vips) at=1.1m
meas tran unit_n_slow_final find i(vins_meas) at=1.1m
meas tran ivin_bias find i(vmeasf) at=1.1m
meas tran start_gate find v(xbiasf.start) at=1.1m
meas tran start_source find v(vbnf) at=1.1m
let share_p_fast = 100*ipf_15u/unit_p_final
let share_n_fast = 100*inf_15u/unit_n_final
let share_p_slow = 100*ips_1005u/unit_p_slow_final
let share_n_slow = 100*ins_1005u/unit_n_slow_final
let ibias_ua = 1e6*ivin_bias
let start_vgs = start_gate - start_source
let unit_p_ua = 1e6*unit_p_final
let unit_n_ua = 1e6*unit_n_final
print share_p_fast share_n_fast share_p_slow share_n_slow
print unit_p_ua unit_n_ua ibias_ua start_vgs
.endc
.end
