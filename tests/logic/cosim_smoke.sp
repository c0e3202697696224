Kahlin trim logic in d_cosim, smoke test
* ==============================================================================
* cosim_smoke.sp           Trim logic through d_cosim and XSPICE bridges
* ==============================================================================
* $ROOT stands for the project root and is filled in before the run.

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
vclk    clk_a   0  pulse(0 1.8 1n 50p 50p 0.95n 2n)
vrst    rst_a   0  pwl(0 0 10.3n 0 10.35n 1.8)
vcal    cal_a   0  0

abridge [clk_a rst_a cal_a] [clk rst_n cal_start] to_digital
.model to_digital adc_bridge(in_low=0.9 in_high=0.9 rise_delay=50p fall_delay=50p)

* q15 is the inverse of trim[4], so the search clears trim[4] alone (code 15)
aline   trim4 q15  line_model
.model line_model d_inverter(rise_delay=50p fall_delay=50p)

* ------------------------------------------------------------------------------
* Trim logic
* ------------------------------------------------------------------------------
alogic [q15 cal_start rst_n clk] [sample launch cal cal_done trim4 trim3 trim2 trim1 trim0] trim_logic
.model trim_logic d_cosim simulation="ivlng" delay=50p
+ sim_args=["$ROOT/build/logic/kahlin_trim_cosim.vvp"]

aout [cal_done trim4 trim3 trim2 trim1 trim0] [cal_done_a trim4_a trim3_a trim2_a trim1_a trim0_a] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1.8 t_rise=50p t_fall=50p)

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.control
set num_threads=1
save cal_done_a trim4_a trim3_a trim2_a trim1_a trim0_a
tran 10p 650n

meas tran done_level  find v(cal_done_a) at=640n
meas tran done_rise   when v(cal_done_a)=0.9 rise=1
meas tran trim4_level find v(trim4_a) at=640n
meas tran trim3_level find v(trim3_a) at=640n
meas tran trim2_level find v(trim2_a) at=640n
meas tran trim1_level find v(trim1_a) at=640n
meas tran trim0_level find v(trim0_a) at=640n

* gt, because > reads as an output redirect in a control line
let done_flag = done_level gt 0.9
let trim_code = 16*(trim4_level gt 0.9) + 8*(trim3_level gt 0.9) + 4*(trim2_level gt 0.9) + 2*(trim1_level gt 0.9) + (trim0_level gt 0.9)
let done_ns   = done_rise * 1e9
echo "cal_done = $&done_flag"
echo "trim_code = $&trim_code"
echo "cal_done_rise_ns = $&done_ns"
rusage cputime
rusage time
.endc

.end
