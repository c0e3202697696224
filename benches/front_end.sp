front_end: start and stop path matching
* ------------------------------------------------------------------------------
* front_end.sp: start and stop path matching in both modes
* ------------------------------------------------------------------------------
.include $ROOT/spice/front_end.spice
.include $ROOT/spice/start_tree.spice
.include $ROOT/spice/sclk_match.spice

vdd vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* clk rises at 1, 3, 5 and 7 ns. Calibration until 6.5 ns, then start and
* stop rise together at 8.5 ns.
vclk   clk_src   0 pulse(0 {vdd} 1n 50p 50p 0.95n 2n)
vstart start_src 0 pwl(0 0 8.5n 0 8.55n {vdd})
vstop  stop_src  0 pwl(0 0 8.5n 0 8.55n {vdd})
rclk   clk_src   clk   50
rstart start_src start 50
rstop  stop_src  stop  50

* controls from the logic through kit buffers
vcal    cal_src    0 pwl(0 {vdd} 6.5n {vdd} 6.55n 0)
vlaunch launch_src 0 {vdd}
vsample sample_src 0 {vdd}
rcal    cal_src    cal_in    50
rlaunch launch_src launch_in 50
rsample sample_src sample_in 50
xbcal    cal_in    0 0 vdd vdd cal    sky130_fd_sc_hd__buf_2
xblaunch launch_in 0 0 vdd vdd launch sky130_fd_sc_hd__buf_2
xbsample sample_in 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2

xfe start stop clk cal launch sample line_fe sclk vdd 0 front_end

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* as in the macro: line_fe through the tree copy to the unit array's driver,
* sclk through the sclk match to its tree
vvc    vc_src 0 0
rvc    vc_src vc 10k
xtree  line_fe line_in vdd 0 start_tree
xmatch sclk vc sclk_array vdd 0 sclk_match
xarray line_in vc sclk_array q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vdd vdd 0
+ unit_array

* estimated wires from the front end to the array, 50 um of met1 each
cline line_fe 0 5f
csclk sclk    0 5f

.control
set num_threads=1
tran 2p 10n
meas tran supply find v(vdd) at=0.5n
let half = supply / 2

* ------------------------------------------------------------------------------
* Calibration mode: clk edge at 3 ns
* ------------------------------------------------------------------------------
meas tran t_clk     when v(clk)=$&half     rise=1 from=2.5n to=4n
meas tran t_line_c  when v(line_fe)=$&half rise=1 from=2.5n to=4n
meas tran t_sclk_c  when v(sclk)=$&half    rise=1 from=2.5n to=4n

* ------------------------------------------------------------------------------
* Measurement mode: start and stop at 8.5 ns
* ------------------------------------------------------------------------------
meas tran t_start   when v(start)=$&half   rise=1 from=8n to=10n
meas tran t_line_m  when v(line_fe)=$&half rise=1 from=8n to=10n
meas tran t_sclk_m  when v(sclk)=$&half    rise=1 from=8n to=10n

let cal_delay_ps = (t_line_c - t_clk) * 1e12
let meas_delay_ps = (t_line_m - t_start) * 1e12
let cal_match_ps = abs(t_line_c - t_sclk_c) * 1e12
let meas_match_ps = abs(t_line_m - t_sclk_m) * 1e12
let match_ps = cal_match_ps
if meas_match_ps > cal_match_ps
  let match_ps = meas_match_ps
end
echo "cal_delay_ps = $&cal_delay_ps"
echo "meas_delay_ps = $&meas_delay_ps"
echo "cal_match_ps = $&cal_match_ps"
echo "meas_match_ps = $&meas_match_ps"
echo "match_ps = $&match_ps"

rusage
.endc
.end
