sampler: sclk tree skew and capture in the unit array
* ------------------------------------------------------------------------------
* sampler.sp: sclk skew at the CLK pins and capture of both levels
* ------------------------------------------------------------------------------
* vc at 0 V gives the array its fastest line, so every tap has settled before
* each sclk edge: all ones at 6 ns, all zeros at 14 ns. q is read 2 ns after
* each edge, because the tree and clk-to-Q take 1 ns at slow.

vdd     vdd      0 {vdd}
vvc     vc_src   0 0
rvc     vc_src   vc 10k
vline   line_src 0 pwl(0 0 0.5n 0 0.55n {vdd} 8n {vdd} 8.05n 0)
rline   line_src line_in 50
vsclk   sclk_src 0 pulse(0 {vdd} 6n 50p 50p 0.95n 8n)
rsclk   sclk_src sclk 50

xdut line_in vc sclk q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vdd vdd 0
+ unit_array

* Q loads: one kit buffer input each
xload0  q0  0 0 vdd vdd qb0  sky130_fd_sc_hd__buf_2
xload1  q1  0 0 vdd vdd qb1  sky130_fd_sc_hd__buf_2
xload2  q2  0 0 vdd vdd qb2  sky130_fd_sc_hd__buf_2
xload3  q3  0 0 vdd vdd qb3  sky130_fd_sc_hd__buf_2
xload4  q4  0 0 vdd vdd qb4  sky130_fd_sc_hd__buf_2
xload5  q5  0 0 vdd vdd qb5  sky130_fd_sc_hd__buf_2
xload6  q6  0 0 vdd vdd qb6  sky130_fd_sc_hd__buf_2
xload7  q7  0 0 vdd vdd qb7  sky130_fd_sc_hd__buf_2
xload8  q8  0 0 vdd vdd qb8  sky130_fd_sc_hd__buf_2
xload9  q9  0 0 vdd vdd qb9  sky130_fd_sc_hd__buf_2
xload10 q10 0 0 vdd vdd qb10 sky130_fd_sc_hd__buf_2
xload11 q11 0 0 vdd vdd qb11 sky130_fd_sc_hd__buf_2
xload12 q12 0 0 vdd vdd qb12 sky130_fd_sc_hd__buf_2
xload13 q13 0 0 vdd vdd qb13 sky130_fd_sc_hd__buf_2
xload14 q14 0 0 vdd vdd qb14 sky130_fd_sc_hd__buf_2
xload15 q15 0 0 vdd vdd qb15 sky130_fd_sc_hd__buf_2

.control
set num_threads=1
tran 5p 17n

* ------------------------------------------------------------------------------
* Clock arrival at the CLK pins
* ------------------------------------------------------------------------------
* each leaf net holds four CLK pins
meas tran supply find v(vdd) at=1n
let half = supply / 2
meas tran t_sclk when v(sclk)=$&half rise=1
meas tran t_leaf0 when v(xdut.clk_leaf0)=$&half rise=1
meas tran t_leaf1 when v(xdut.clk_leaf1)=$&half rise=1
meas tran t_leaf2 when v(xdut.clk_leaf2)=$&half rise=1
meas tran t_leaf3 when v(xdut.clk_leaf3)=$&half rise=1
compose arrival values t_leaf0 t_leaf1 t_leaf2 t_leaf3
let skew_ps = (vecmax(arrival) - vecmin(arrival)) * 1e12
let tree_delay_ps = (mean(arrival) - t_sclk) * 1e12
echo "skew_ps = $&skew_ps"
echo "tree_delay_ps = $&tree_delay_ps"

* ------------------------------------------------------------------------------
* Capture
* ------------------------------------------------------------------------------
let errors = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran q_first find v(q$bit) at=8n
  meas tran q_second find v(q$bit) at=16n
  let errors = errors + abs((q_first gt half) - 1)
  let errors = errors + abs((q_second gt half) - 0)
end
let capture_errors = errors
echo "capture_errors = $&capture_errors"

rusage
.endc
.end
