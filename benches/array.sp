Kahlin unit array: DNL of the drawn array with vc set for a 2.0 ns line
* ------------------------------------------------------------------------------
* array.sp: DNL of the drawn array, vc searched for a 2.0 ns line
* ------------------------------------------------------------------------------
* Writes instants.txt (tap arrival at each D pin, sclk arrival at its CLK pin)
* for the post script. Flip-flop k sits on the leaf buffer k / 4.

* supply and sources
vdd     vdd      0 {vdd}
vvc     vc_src   0 0.8
rvc     vc_src   vc 10k
vline   line_src 0 pulse(0 {vdd} 0.5n 50p 50p 4n 10n)
rline   line_src line_in 50
vsclk   sclk_src 0 pulse(0 {vdd} 6n 50p 50p 2n 10n)
rsclk   sclk_src sclk 50

* array under test
xdut line_in vc sclk q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vdd vdd 0
+ unit_array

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

.save v(line_in) v(vdd) v(xdut.pd) v(xdut.p16)
+ v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4) v(xdut.d5) v(xdut.d6)
+ v(xdut.d7) v(xdut.d8) v(xdut.d9) v(xdut.d10) v(xdut.d11) v(xdut.d12)
+ v(xdut.d13) v(xdut.d14) v(xdut.d15)
+ v(xdut.clk_leaf0) v(xdut.clk_leaf1)
+ v(xdut.clk_leaf2) v(xdut.clk_leaf3)

.control
set num_threads=1

* ------------------------------------------------------------------------------
* vc search
* ------------------------------------------------------------------------------
* Bisection on vc, since the line slows monotonically as vc rises. A line
* that has not reached p16 by the end of the window counts as too slow, so
* its measure is set to zero first and may fail. The last run is long enough
* to measure a line that no vc brings down to 2.0 ns, which line_ns shows.
op
let half_v = v(vdd) / 2
let supply_v = v(vdd)
set half = $&half_v
set vc_low = 0
set vc_high = $&supply_v
repeat 10
  let vc_try = ($vc_low + $vc_high) / 2
  set vc_try = $&vc_try
  alter vvc dc = $vc_try
  tran 10p 3.5n
  let line_start = 0
  let line_end = 0
  meas tran line_start when v(xdut.pd)=$half rise=1
  meas tran line_end when v(xdut.p16)=$half rise=1
  let line_try = 1
  if line_end > line_start
    let line_try = line_end - line_start
  end
  if line_try > 2n
    set vc_high = $vc_try
  else
    set vc_low = $vc_try
  end
end

* ------------------------------------------------------------------------------
* Instants at the trimmed vc
* ------------------------------------------------------------------------------
let vc_v = ($vc_low + $vc_high) / 2
set vc_final = $&vc_v
alter vvc dc = $vc_final
tran 5p 7n
meas tran pd_rise when v(xdut.pd)=$half rise=1
meas tran p16_rise when v(xdut.p16)=$half rise=1
let vc_v = $vc_final
let line_ns = (p16_rise - pd_rise) * 1e9
echo "vc_v = $&vc_v"
echo "line_ns = $&line_ns"
foreach tap 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let leaf = floor($tap / 4)
  meas tran tap_arrival when v(xdut.d$tap)=$half rise=1
  meas tran clock_arrival when v(xdut.clk_leaf$&leaf)=$half rise=1
  echo "$&tap_arrival $&clock_arrival" >> instants.txt
end
rusage
.endc
.end
