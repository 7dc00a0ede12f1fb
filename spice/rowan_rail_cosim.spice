* ROWAN-RAIL with its calibration logic co-simulated by d_cosim

.subckt rowan_rail_cosim vin vss vout vref clk en ready

* REGULATOR
* The regulator is the first instance, so a mismatch sample draws its devices in the same order as the static
* benches' sample of that seed.
xrail vin vss vout vref cmp trim5 trim4 trim3 trim2 trim1 trim0 cal ss_rel ss_byp sense_en rowan_rail

* INPUT BUFFERS
xbclk clk vss vss vin vin clk_b sky130_fd_sc_hd__buf_1
xben en vss vss vin vin en_b sky130_fd_sc_hd__buf_1

* CALIBRATION LOGIC
* Bridge thresholds sit at half the supply, and the outputs swing to the supply, as the kit cells around them do.
.model rr_to_logic adc_bridge in_low={vdd/2} in_high={vdd/2}
.model rr_to_analog dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n
.model rr_cal_logic d_cosim simulation="$ROOT/build/cosim/rr_cal_cosim.so"
abridge_in [cmp clk_b en_b] [cmp_d clk_d rst_n_d] rr_to_logic
acal [cmp_d rst_n_d clk_d]
+ [sense_en_d ready_d ss_byp_d ss_rel_d cal_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d] rr_cal_logic
abridge_out [sense_en_d ready_d ss_byp_d ss_rel_d cal_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [sense_en ready_l ss_byp ss_rel cal trim5 trim4 trim3 trim2 trim1 trim0] rr_to_analog

* OUTPUT BUFFER
xbready ready_l vss vss vin vin ready sky130_fd_sc_hd__buf_1

* ESTIMATED WIRE LOAD
cw_clk clk_b vss 20f
cw_en en_b vss 20f
cw_cmp cmp vss 20f
cw_ready ready vss 20f
.ends rowan_rail_cosim
