Kahlin trim logic: power-up trim after a supply ramp, then a cal_start trim
* ------------------------------------------------------------------------------
* trim_logic.sp: power-up and cal_start trims through the logic
* ------------------------------------------------------------------------------
* VDD and ibias ramp from zero in 50 ns and rst_n is released at trelease. The
* power-up trim ends about 570 ns later, and one start edge 600 ns after the
* release gives the line delay at its code. cal_start then rises at tcal, and
* a second start edge 600 ns later gives the delay at the new code.

.include $ROOT/spice/kahlin.spice
.include $ROOT/spice/front_end.spice
.include $ROOT/spice/start_tree.spice
.include $ROOT/spice/sclk_match.spice

* ------------------------------------------------------------------------------
* Timeline
* ------------------------------------------------------------------------------
.param trelease = 1050n
.param tcal     = 1950n
.param tstop    = 2570n
.param tstart1  = {trelease + 600n}
.param tstart2  = {tcal + 600n}

.csparam tstop   = {tstop}
.csparam tcal    = {tcal}
.csparam tstart1 = {tstart1}
.csparam tstart2 = {tstart2}

* ------------------------------------------------------------------------------
* Supply and references
* ------------------------------------------------------------------------------
* vref's source is on from the start, as a bench reference would be
vdd     vdd      0 pwl(0 0 50n {vdd})
vvref   vref_src 0 0.9
rvref   vref_src vref 1k
iibias  vdd      ibias pwl(0 0 50n 10u)

* ------------------------------------------------------------------------------
* Macro under test and loads
* ------------------------------------------------------------------------------
xdut start stop clk vref ibias cal launch sample
+ trim0 trim1 trim2 trim3 trim4
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ vdd 0 kahlin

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

* ------------------------------------------------------------------------------
* Reference clock and system inputs
* ------------------------------------------------------------------------------
vclk    clk_src   0 pulse(0 {vdd} 1n 50p 50p 0.95n 2n)
rclk    clk_src   clk 50
vrst    rst_src   0 pwl(0 0 {trelease} 0 {trelease + 50p} {vdd})
rrst    rst_src   rst_n 50
vcals   cal_src   0 pwl(0 0 {tcal} 0 {tcal + 50p} {vdd} {tcal + 10n} {vdd} {tcal + 10.05n} 0)
rcals   cal_src   cal_start 50

* one start edge after each trim, high for 2.5 ns
vstart  start_src 0 pwl(0 0 {tstart1} 0 {tstart1 + 50p} {vdd} {tstart1 + 2.5n} {vdd}
+                       {tstart1 + 2.55n} 0 {tstart2} 0 {tstart2 + 50p} {vdd}
+                       {tstart2 + 2.5n} {vdd} {tstart2 + 2.55n} 0)
rstart  start_src start 50
vstop   stop 0 0

* ------------------------------------------------------------------------------
* Trim logic
* ------------------------------------------------------------------------------
* The output bridge drives the final supply from the first step. Every logic
* output enters the macro at a kit buffer's gate, so during the ramp the
* buffers pass the code at their own supply.
abridge [clk rst_n cal_start q15] [dclk drst dcal dq15] to_digital
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p)
alogic [dq15 dcal drst dclk] [dsample dlaunch dcal_out ddone dt4 dt3 dt2 dt1 dt0] trim_logic
.model trim_logic d_cosim simulation="ivlng" delay=50p
+ sim_args=["$ROOT/build/logic/kahlin_trim_cosim.vvp"]
aout [dsample dlaunch dcal_out ddone dt4 dt3 dt2 dt1 dt0] [sample launch cal cal_done trim4 trim3 trim2 trim1 trim0] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)

.control
set num_threads=1
save vdd cal_done trim0 trim1 trim2 trim3 trim4 xdut.xarray.pd xdut.xarray.p16
* step limit as in the whole-circuit bench
tran 20p $&tstop 0 50p
let half = v(vdd)[length(time) - 1] / 2

* A failed meas leaves its vector as it was, so every one starts at -1 and
* any that is still negative voids the run.
let powerup_done  = -1
let recal_done    = -1
let powerup_delay = -1
let recal_delay   = -1
foreach bit 0 1 2 3 4
  let powerup_bit$bit = -1
  let recal_bit$bit   = -1
end

* ------------------------------------------------------------------------------
* Trim ends
* ------------------------------------------------------------------------------
meas tran powerup_done when v(cal_done)=$&half rise=1
meas tran recal_done   when v(cal_done)=$&half rise=2

* ------------------------------------------------------------------------------
* Codes, 1 ns before each start edge
* ------------------------------------------------------------------------------
let powerup_read = tstart1 - 1n
let recal_read   = tstart2 - 1n
foreach bit 0 1 2 3 4
  meas tran powerup_bit$bit find v(trim$bit) at=$&powerup_read
  meas tran recal_bit$bit   find v(trim$bit) at=$&recal_read
end

* ------------------------------------------------------------------------------
* Line delay after each trim
* ------------------------------------------------------------------------------
meas tran powerup_delay trig v(xdut.xarray.pd) val=$&half rise=1 td=$&tstart1
+ targ v(xdut.xarray.p16) val=$&half rise=1 td=$&tstart1
meas tran recal_delay trig v(xdut.xarray.pd) val=$&half rise=1 td=$&tstart2
+ targ v(xdut.xarray.p16) val=$&half rise=1 td=$&tstart2

* ------------------------------------------------------------------------------
* Checks
* ------------------------------------------------------------------------------
let failed = powerup_done lt 0 or recal_done lt 0 or powerup_delay lt 0 or recal_delay lt 0
foreach bit 0 1 2 3 4
  let failed = failed or powerup_bit$bit lt 0 or recal_bit$bit lt 0
end
if failed
  echo "ERROR: a measure failed"
  quit 1
end
if powerup_done ge tstart1
  echo "ERROR: the power-up trim had not ended at the first start edge"
  quit 1
end
if recal_done le tcal
  echo "ERROR: cal_done rose twice before cal_start"
  quit 1
end
if recal_done ge tstart2
  echo "ERROR: the cal_start trim had not ended at the second start edge"
  quit 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let powerup_code = 0
let recal_code   = 0
foreach bit 0 1 2 3 4
  if powerup_bit$bit gt half
    let powerup_code = powerup_code + 2^$bit
  end
  if recal_bit$bit gt half
    let recal_code = recal_code + 2^$bit
  end
end

let powerup_delay_ns = powerup_delay * 1e9
let recal_delay_ns   = recal_delay * 1e9
let powerup_error_ps = abs(powerup_delay * 1e12 - 2000)
let recal_error_ps   = abs(recal_delay * 1e12 - 2000)
let delay_error_ps   = powerup_error_ps
if recal_error_ps gt powerup_error_ps
  let delay_error_ps = recal_error_ps
end
let powerup_done_ns = powerup_done * 1e9
let recal_done_ns   = recal_done * 1e9

echo "powerup_code = $&powerup_code"
echo "powerup_delay_ns = $&powerup_delay_ns"
echo "powerup_error_ps = $&powerup_error_ps"
echo "recal_code = $&recal_code"
echo "recal_delay_ns = $&recal_delay_ns"
echo "recal_error_ps = $&recal_error_ps"
echo "delay_error_ps = $&delay_error_ps"
echo "powerup_done_ns = $&powerup_done_ns"
echo "recal_done_ns = $&recal_done_ns"
rusage
.endc
.end
