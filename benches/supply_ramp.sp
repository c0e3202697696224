Kahlin supply ramp: trim at 1.8 V, convert at the ramped supply
* ------------------------------------------------------------------------------
* supply_ramp.sp: trim at the trim supply, convert after a VDD ramp
* ------------------------------------------------------------------------------
* The trim runs as in the whole-circuit bench and ends near 575 ns. VDD then
* ramps from 590 to 690 ns to vramp, and only VDD moves: vref, ibias and the
* port drivers keep their levels. The rails take some hundreds of nanoseconds
* to follow the ramp, so twenty intervals follow from 1190.3 ns, 500 ns after
* it, as in the whole-circuit bench.

.include $ROOT/spice/kahlin.spice

.param vramp=1.62

* supply and references
vdd     vdd     0 pwl(0 {vdd} 590n {vdd} 690n {vramp})
vvref   vref_src 0 0.9
rvref   vref_src vref 1k
iibias  vdd     ibias 10u

* macro under test
xdut start stop clk vref ibias cal launch sample
+ trim0 trim1 trim2 trim3 trim4
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ vdd 0 kahlin

* output loads, one kit buffer input per q
xqload0   q0 0 0 vdd vdd qb0 sky130_fd_sc_hd__buf_1
xqload1   q1 0 0 vdd vdd qb1 sky130_fd_sc_hd__buf_1
xqload2   q2 0 0 vdd vdd qb2 sky130_fd_sc_hd__buf_1
xqload3   q3 0 0 vdd vdd qb3 sky130_fd_sc_hd__buf_1
xqload4   q4 0 0 vdd vdd qb4 sky130_fd_sc_hd__buf_1
xqload5   q5 0 0 vdd vdd qb5 sky130_fd_sc_hd__buf_1
xqload6   q6 0 0 vdd vdd qb6 sky130_fd_sc_hd__buf_1
xqload7   q7 0 0 vdd vdd qb7 sky130_fd_sc_hd__buf_1
xqload8   q8 0 0 vdd vdd qb8 sky130_fd_sc_hd__buf_1
xqload9   q9 0 0 vdd vdd qb9 sky130_fd_sc_hd__buf_1
xqload10  q10 0 0 vdd vdd qb10 sky130_fd_sc_hd__buf_1
xqload11  q11 0 0 vdd vdd qb11 sky130_fd_sc_hd__buf_1
xqload12  q12 0 0 vdd vdd qb12 sky130_fd_sc_hd__buf_1
xqload13  q13 0 0 vdd vdd qb13 sky130_fd_sc_hd__buf_1
xqload14  q14 0 0 vdd vdd qb14 sky130_fd_sc_hd__buf_1
xqload15  q15 0 0 vdd vdd qb15 sky130_fd_sc_hd__buf_1

* reference clock and system inputs
vclk    clk_src 0 pulse(0 {vdd} 1n 50p 50p 0.95n 2n)
rclk    clk_src clk 50
vrst    rst_src 0 pwl(0 0 5n 0 5.05n {vdd})
rrst    rst_src rst_n 50
vcals   cal_start 0 0

* measurement intervals
vstart  start_src 0 pulse(0 {vdd} 1190.3n 50p 50p 2.45n 5.5n 20)
rstart  start_src start 50
vstop   stop_src 0 pulse(0 {vdd} 1190.3n 50p 50p 0.95n 5.610526n 20)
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
save q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 cal_done trim0 trim1 trim2 trim3 trim4 vdd xdut.vc
* step limit as in the whole-circuit bench
tran 20p 1305n 0 50p
let half = 0.9

* trim state before the ramp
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

* supply and vc before the ramp and before the first interval
meas tran supply_trim find v(vdd) at=585n
meas tran supply_convert find v(vdd) at=1185n
meas tran vc_trim find v(xdut.vc) at=585n
meas tran vc_early find v(xdut.vc) at=1140n
meas tran vc_convert find v(xdut.vc) at=1185n
let vc_shift_mv = (vc_convert - vc_trim) * 1e3
let vc_drift_mv = (vc_convert - vc_early) * 1e3
echo "vc_shift_mv = $&vc_shift_mv"
echo "vc_drift_mv = $&vc_drift_mv"
echo "supply_convert_v = $&supply_convert"

* q, one clk-to-Q after each stop, against the ramped supply
let half = supply_convert / 2
let k = 0
while k lt 20
  let interval = k * 2100 / 19
  let instant = 1190.3e-9 + k * 5.610526e-9 + 2.0e-9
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
