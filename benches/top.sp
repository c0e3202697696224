Kahlin whole circuit: reset, trim through the logic, swept interval
* ------------------------------------------------------------------------------
* top.sp: whole circuit with the trim logic in d_cosim
* ------------------------------------------------------------------------------
* rst_n is released at 5 ns and the trim ends near 575 ns. Twenty intervals
* from 0 to 2.1 ns follow, one every 5.5 ns from 590 ns. stop runs 110.5 ps a
* period slower than start, so interval k is k x 2.1 ns / 19. start is high for
* 2.5 ns and low for 3.0 ns, inside the start rule of the port table.

.include kahlin_tb.inc

* reference clock and system inputs
vclk    clk_src 0 pulse(0 {vdd} 1n 50p 50p 0.95n 2n)
rclk    clk_src clk 50
vrst    rst_src 0 pwl(0 0 5n 0 5.05n {vdd})
rrst    rst_src rst_n 50
vcals   cal_start 0 0

* measurement intervals
vstart  start_src 0 pulse(0 {vdd} 590.3n 50p 50p 2.45n 5.5n 20)
rstart  start_src start 50
vstop   stop_src 0 pulse(0 {vdd} 590.3n 50p 50p 0.95n 5.610526n 20)
rstop   stop_src stop 50

* trim logic
abridge [clk rst_n cal_start q15] [dclk drst dcal dq15] to_digital
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p)
alogic [dq15 dcal drst dclk] [dsample dlaunch dcal_out ddone dt4 dt3 dt2 dt1 dt0] trim_logic
.model trim_logic d_cosim simulation="ivlng" delay=50p
+ sim_args=["$ROOT/build/logic/kahlin_trim_cosim.vvp"]
aout [dsample dlaunch dcal_out ddone dt4 dt3 dt2 dt1 dt0] [sample launch cal cal_done trim4 trim3 trim2 trim1 trim0] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)

.control
set num_threads=1
save q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 cal_done trim0 trim1 trim2 trim3 trim4 vdd
* A 50 ps step limit holds the tap and sclk instants within about 13 ps
* from one conversion to the next. At 200 ps they wandered by 40 ps.
tran 20p 702n 0 50p
let half = v(vdd)[0] / 2

* trim state before the first interval
meas tran done_level find v(cal_done) at=585n
let code = 0
foreach bit 0 1 2 3 4
  meas tran level find v(trim$bit) at=585n
  if level gt half
    let code = code + 2^$bit
  end
end
let done_flag = done_level gt half
echo "$&code $&done_flag" >> trim_state.txt

* q, 3 ns after each stop, once the sampling clock has passed the front end,
* the sclk match and the tree
let k = 0
while k lt 20
  let interval = k * 2100 / 19
  let instant = 590.3e-9 + k * 5.610526e-9 + 3.0e-9
  foreach tap 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran level find v(q$tap) at=$&instant
    let bit = level gt half
    echo "$&interval $tap $&bit" >> codes.txt
  end
  let k = k + 1
end
rusage
.endc
.end
