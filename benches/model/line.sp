Kahlin model blocks: line, tap buffer and sampler delays against code
* ------------------------------------------------------------------------------
* line.sp: one calibration sample at each tabulated code
* ------------------------------------------------------------------------------
* windows.inc is written for each supply by the model bench. Each code gets a
* transient of its own from the operating point, as the trim bench's decks
* do, so vc starts settled and only the sample's own kick moves it.
.include header.spice
.include cells.spice
.include kit_cells.spice

* blocks of kit cells, copied from spice/ by the model bench, since a listed
* parent would hide the kit cells' extracted layouts
.include front_end.spice
.include start_tree.spice
.include sclk_match.spice

* ------------------------------------------------------------------------------
* Calibration sample
* ------------------------------------------------------------------------------
* launch, latched while clk is low, passes the clk pulse at 1 ns to the line;
* sample passes the rising edge at 3 ns alone to the sampler.
vclk     clk_src    0 pwl(0 0 1n 0 1.05n {vdd} 2n {vdd} 2.05n 0 3n 0 3.05n {vdd} 4n {vdd} 4.05n 0)
rclk     clk_src    clk 50
vlaunch  launch_src 0 pwl(0 {vdd} 1.5n {vdd} 1.55n 0)
rlaunch  launch_src launch 50
vsample  sample_src 0 pwl(0 0 2.2n 0 2.25n {vdd} 3.5n {vdd} 3.55n 0)
rsample  sample_src sample 50
vvc      vc_src     0 pulse(0.5 0.5 0.1n 50p 50p 100n 200n)

vdd     vdd      0 {vdd}

* controls of calibration mode, start and stop at rest
vcal    cal      0 {vdd}
rstart  start    0 50
rstop   stop     0 50

* front end, wires, tree copy and sclk match, as in the macro
xfront  start stop clk cal launch sample line_fe sclk vdd 0 front_end
cwline  line_fe 0 5f
cwsclk  sclk    0 5f
xtree   line_fe line_in vdd 0 start_tree
xmatch  sclk vc sclk_array vdd 0 sclk_match

* array and the sclk match's driver cell, vc through the ladder's output
* resistance (its unit R, 3.6 kOhm)
rvc     vc_src vc 3.6k
xarray  line_in vc sclk_array q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ vdd vdd vdd 0 unit_array

* Q loads, one kit buffer input each
xqload0   q0  0 0 vdd vdd qb0  sky130_fd_sc_hd__buf_1
xqload1   q1  0 0 vdd vdd qb1  sky130_fd_sc_hd__buf_1
xqload2   q2  0 0 vdd vdd qb2  sky130_fd_sc_hd__buf_1
xqload3   q3  0 0 vdd vdd qb3  sky130_fd_sc_hd__buf_1
xqload4   q4  0 0 vdd vdd qb4  sky130_fd_sc_hd__buf_1
xqload5   q5  0 0 vdd vdd qb5  sky130_fd_sc_hd__buf_1
xqload6   q6  0 0 vdd vdd qb6  sky130_fd_sc_hd__buf_1
xqload7   q7  0 0 vdd vdd qb7  sky130_fd_sc_hd__buf_1
xqload8   q8  0 0 vdd vdd qb8  sky130_fd_sc_hd__buf_1
xqload9   q9  0 0 vdd vdd qb9  sky130_fd_sc_hd__buf_1
xqload10  q10 0 0 vdd vdd qb10 sky130_fd_sc_hd__buf_1
xqload11  q11 0 0 vdd vdd qb11 sky130_fd_sc_hd__buf_1
xqload12  q12 0 0 vdd vdd qb12 sky130_fd_sc_hd__buf_1
xqload13  q13 0 0 vdd vdd qb13 sky130_fd_sc_hd__buf_1
xqload14  q14 0 0 vdd vdd qb14 sky130_fd_sc_hd__buf_1
xqload15  q15 0 0 vdd vdd qb15 sky130_fd_sc_hd__buf_1

.save v(vdd) v(vc) v(clk) v(line_in) v(sclk_array) v(xarray.pd)
+ v(xarray.p1) v(xarray.p2) v(xarray.p3) v(xarray.p4) v(xarray.p5) v(xarray.p6)
+ v(xarray.p7) v(xarray.p8) v(xarray.p9) v(xarray.p10) v(xarray.p11)
+ v(xarray.p12) v(xarray.p13) v(xarray.p14) v(xarray.p15) v(xarray.p16)
+ v(xarray.d0) v(xarray.d1) v(xarray.d2) v(xarray.d3) v(xarray.d4)
+ v(xarray.d5) v(xarray.d6) v(xarray.d7) v(xarray.d8) v(xarray.d9)
+ v(xarray.d10) v(xarray.d11) v(xarray.d12) v(xarray.d13) v(xarray.d14)
+ v(xarray.d15) v(xarray.clk_leaf0) v(xarray.clk_leaf1)
+ v(xarray.clk_leaf2) v(xarray.clk_leaf3)

.control
set num_threads=1
.include windows.inc
let index = 0
let vc_now = 0
let half_v = 0
let after_ps = 0
let vc_first = vc_values[0]
let vc_second = vc_values[1]

* ------------------------------------------------------------------------------
* One transient a code
* ------------------------------------------------------------------------------
* In ps after the launching clk edge: line_in, pd, p1 to p16, d0 to d15, the
* sampling clk edge and the four leaves, all rising through VDD / 2.
while index lt windows
  let vc_now = vc_values[index]
  alter @vvc[pulse] = [ $&vc_now $&vc_now 0.1e-9 50e-12 50e-12 100e-9 200e-9 ]
  tran 10p $stop_time
  let half_v = v(vdd)[0] / 2
  set half = $&half_v
  meas tran t_launch when v(clk)=$half rise=1
  meas tran t_sample when v(clk)=$half rise=2
  echo "window $&index" >> instants.txt
  echo "clk 0" >> instants.txt
  meas tran t_node when v(line_in)=$half rise=1
  let after_ps = (t_node - t_launch) * 1e12
  echo "line_in $&after_ps" >> instants.txt
  foreach node pd p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 p16 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
    meas tran t_node when v(xarray.$node)=$half rise=1
    let after_ps = (t_node - t_launch) * 1e12
    echo "$node $&after_ps" >> instants.txt
  end
  let after_ps = (t_sample - t_launch) * 1e12
  echo "sclk $&after_ps" >> instants.txt
  foreach leaf 0 1 2 3
    meas tran t_node when v(xarray.clk_leaf$leaf)=$half rise=1
    let after_ps = (t_node - t_launch) * 1e12
    echo "leaf$leaf $&after_ps" >> instants.txt
  end
  let index = index + 1
end

* ------------------------------------------------------------------------------
* vc time constant
* ------------------------------------------------------------------------------
* vc steps from the first tabulated code to the second at 0.1 ns
alter @vvc[pulse] = [ $&vc_first $&vc_second 0.1e-9 50e-12 50e-12 100e-9 200e-9 ]
tran 10p 30n 0 200p
meas tran t_tau when v(vc)=$tau_level rise=1
let vc_tau_ns = (t_tau - 0.125e-9) * 1e9
echo "vc_tau_ns = $&vc_tau_ns"
rusage
.endc
.end
