ROWAN-RAIL rr_cal SAR and sequencer in d_cosim against a behavioral comparator
* Run from the project root after `make cosim`: ngspice -b tb/rr_cal_cosim_tb.spice
.options num_threads=1

* CLOCK AND RESET
* The first rising edge after reset release is at 2.25 us.
vclk clk_src 0 pulse(0 1.8 0.25u 5n 5n 245n 500n)
rclk clk_src clk 1k
cclk clk 0 5f
vrst rst_src 0 pwl(0 0 2.1u 0 2.105u 1.8)
rrst rst_src rst_n 1k
crst rst_n 0 5f

* LOGIC
.model to_digital adc_bridge in_low=0.9 in_high=0.9
.model to_analog dac_bridge out_low=0 out_high=1.8 t_rise=5n t_fall=5n
.model rr_cal_lib d_cosim simulation="build/cosim/rr_cal_cosim.so"

abridge_in [cmp clk rst_n] [cmp_d clk_d rst_n_d] to_digital
acal [cmp_d rst_n_d clk_d]
+ [sense_en_d ready_d ss_byp_d ss_rel_d cal_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d] rr_cal_lib
abridge_out [sense_en_d ready_d ss_byp_d ss_rel_d cal_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [sense_en ready ss_byp ss_rel cal trim5 trim4 trim3 trim2 trim1 trim0] to_analog

* COMPARATOR
* The code the SAR must find is set by vtarget, so the control block can alter it.
vtarget target 0 41
bdac dac 0 v = (32*v(trim5) + 16*v(trim4) + 8*v(trim3) + 4*v(trim2) + 2*v(trim1) + v(trim0)) / 1.8
bcmp cmp_src 0 v = 0.9 * (1 + tanh(20 * (v(target) + 0.5 - v(dac))))
rcmp cmp_src cmp 1k
ccmp cmp 0 5f

.control
set num_threads=1
save ss_rel ready cal dac

* MAIN RUN
* The 28th and 92nd rising edges after reset release are at 15.75 us and 47.75 us.
tran 5n 60u
meas tran code_settle find v(dac) at=4u
meas tran t_ss_rel when v(ss_rel)=0.9 rise=1
meas tran t_cal_fall when v(cal)=0.9 fall=1
meas tran t_ready when v(ready)=0.9 rise=1
meas tran code_at_ready find v(dac) at=48u
let code = floor(dac[length(dac) - 1] + 0.5)
let code_drift = code - floor(code_at_ready + 0.5)
echo "code = $&code"
echo "code_drift = $&code_drift"

* END CODES
* A second tran without reset leaves the d_cosim outputs stuck at zero, so the circuit is reset before each run.
foreach target 0 63
  reset
  alter vtarget dc = $target
  tran 5n 60u
  let code = floor(dac[length(dac) - 1] + 0.5)
  echo "code_$target = $&code"
end
.endc
.end
