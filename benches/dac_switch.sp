dac_switch: R-2R DAC switches, ladder error and vc settling on the real rails
* ------------------------------------------------------------------------------
* dac_switch.sp: DAC switch resistance, vc error and settling
* ------------------------------------------------------------------------------
* Each DAC has its own rails block, so that the switches see the rails of the
* corner and supply being run.

vdd vdd 0 {vdd}
* ------------------------------------------------------------------------------
* Static codes 1, 11, 16 and 31
* ------------------------------------------------------------------------------
* each rails block with its own vref source and ibias
vref1  sref1  0 0.9
rref1  sref1  ref1  1k
vref11 sref11 0 0.9
rref11 sref11 ref11 1k
vref16 sref16 0 0.9
rref16 sref16 ref16 1k
vref31 sref31 0 0.9
rref31 sref31 ref31 1k
iib1   0 bias1  10u
iib11  0 bias11 10u
iib16  0 bias16 10u
iib31  0 bias31 10u
xr1    ref1  bias1  h1  l1  vdd 0 rails
xr11   ref11 bias11 h11 l11 vdd 0 rails
xr16   ref16 bias16 h16 l16 vdd 0 rails
xr31   ref31 bias31 h31 l31 vdd 0 rails

x1    vdd 0   0   0   0   h1   l1   vc1   vdd 0 dac_r2r
x11   vdd vdd 0   vdd 0   h11  l11  vc11  vdd 0 dac_r2r
x16   0   0   0   0   vdd h16  l16  vc16  vdd 0 dac_r2r
x31   vdd vdd vdd vdd vdd h31  l31  vc31  vdd 0 dac_r2r

* ------------------------------------------------------------------------------
* Code step 15 to 16
* ------------------------------------------------------------------------------
vrefs  srefs  0 0.9
rrefs  srefs  refs  1k
iibs   0 biass 10u
xrs    refs biass hs ls vdd 0 rails
cwhs  hs 0 15f
cwls  ls 0 15f

* bits from the logic through kit buffers
vb0   pb0   0 pwl(0 {vdd} 5n {vdd} 5.05n 0)
vb1   pb1   0 pwl(0 {vdd} 5n {vdd} 5.05n 0)
vb2   pb2   0 pwl(0 {vdd} 5n {vdd} 5.05n 0)
vb3   pb3   0 pwl(0 {vdd} 5n {vdd} 5.05n 0)
vb4   pb4   0 pwl(0 0 5n 0 5.05n {vdd})
rb0   pb0   ib0  50
rb1   pb1   ib1  50
rb2   pb2   ib2  50
rb3   pb3   ib3  50
rb4   pb4   ib4  50
xbuf0 ib0 0 0 vdd vdd bs0 sky130_fd_sc_hd__buf_2
xbuf1 ib1 0 0 vdd vdd bs1 sky130_fd_sc_hd__buf_2
xbuf2 ib2 0 0 vdd vdd bs2 sky130_fd_sc_hd__buf_2
xbuf3 ib3 0 0 vdd vdd bs3 sky130_fd_sc_hd__buf_2
xbuf4 ib4 0 0 vdd vdd bs4 sky130_fd_sc_hd__buf_2

xs    bs0 bs1 bs2 bs3 bs4 hs ls vcs vdd 0 dac_r2r

* vc load: the starving gates of 16 cells, the driver cell and the dummy, two
* each (pfet_01v8_lvt 25/0.35), merged with the drains at vdd as when idle
xload vdd vcs vdd vdd sky130_fd_pr__pfet_01v8_lvt w=900 l=0.35 nf=180 ad=130.5 as=131.95 pd=1004.4 ps=1015.56

* The same step on stiff rails at this corner's rail values, set from the
* operating point of xrs, through 100 Ohm. It gives the ladder's own time
* constant, apart from the rail amplifiers' recovery.
.param vh = 0
.param vl = 0
vhr   shr   0 {vh}
rhr   shr   hr   100
vlr   slr   0 {vl}
rlr   slr   lr   100
xsr   bs0 bs1 bs2 bs3 bs4 hr lr vcr vdd 0 dac_r2r
xloadr vdd vcr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=900 l=0.35 nf=180 ad=130.5 as=131.95 pd=1004.4 ps=1015.56

.control
set num_threads=1
optran 0 1 1 1e-14 1e-12 0
op

compose bits1   values 1 0 0 0 0
compose bits11  values 1 1 0 1 0
compose bits16  values 0 0 0 0 1
compose bits31  values 1 1 1 1 1

let r_max = 0
let err_max = 0
let power_max = 0
let current_max = 0
let vhi_min = 10
let vhi_max = 0

* unit resistor of this corner, from the MSB leg's first half
let unit_r = @r.x16.xr4a.x0.rhead[r] + @r.x16.xr4a.x0.rbody[r]

* ------------------------------------------------------------------------------
* Switches, error and ladder power
* ------------------------------------------------------------------------------
* A switch's resistance is its drop over the current of its devices, both
* halves of its transmission gate.
foreach code 1 11 16 31
  let vhi = v(h{$code})
  let vlo = v(l{$code})
  if vhi < vhi_min
    let vhi_min = vhi
  end
  if vhi > vhi_max
    let vhi_max = vhi
  end

  let err = abs(v(vc{$code}) - vlo - $code / 32 * (vhi - vlo))
  if err > err_max
    let err_max = err
  end

  let ihi = 0
  foreach k 0 1 2 3 4
    let bit = bits{$code}[$k]
    let side = v(x{$code}.s{$k})
    if bit > 0.5
      let i = abs(@m.x{$code}.xp{$k}.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.x{$code}.xh{$k}.msky130_fd_pr__nfet_01v8_lvt[id])
      let r = abs(vhi - side) / i
      let ihi = ihi + i
    else
      let i = abs(@m.x{$code}.xn{$k}.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.x{$code}.xq{$k}.msky130_fd_pr__pfet_01v8_lvt[id])
      let r = abs(side - vlo) / i
    end
    if r > r_max
      let r_max = r
    end
  end
  let i = abs(@m.x{$code}.xnt.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.x{$code}.xqt.msky130_fd_pr__pfet_01v8_lvt[id])
  let r = abs(v(x{$code}.st) - vlo) / i
  if r > r_max
    let r_max = r
  end

  let p = ihi * (vhi - vlo)
  if p > power_max
    let power_max = p
  end
  if ihi > current_max
    let current_max = ihi
  end
end

let switch_r_max_ohm = r_max
let switch_r_limit_ohm = 2 * unit_r / 64
let unit_r_kohm = unit_r / 1e3
let vc_error_mv = err_max * 1e3
let ladder_current_ua = current_max * 1e6
let ladder_power_uw = power_max * 1e6
let vhi_min_v = vhi_min
let vhi_max_v = vhi_max
let vlo_v = v(l1)
echo "switch_r_max_ohm = $&switch_r_max_ohm"
echo "switch_r_limit_ohm = $&switch_r_limit_ohm"
echo "unit_r_kohm = $&unit_r_kohm"
echo "vc_error_mv = $&vc_error_mv"
echo "ladder_current_ua = $&ladder_current_ua"
echo "ladder_power_uw = $&ladder_power_uw"
echo "vhi_v = $&vhi_max_v"
echo "vlo_v = $&vlo_v"

* ------------------------------------------------------------------------------
* Settling after the code step
* ------------------------------------------------------------------------------
* The ladder's time constant is taken from the tail of the stiff copy, 8 and
* 16 ns after the step, past the major carry. The copy on the real rails gives
* vc at the first sample of a trim decision, 24 clk cycles (48 ns) after the
* code change, against vc 200 ns later, in LSB of this corner's span.
let vh_now = v(hs)
let vl_now = v(ls)
let lsb = (vh_now - vl_now) / 32
set lsb = "$&lsb"
alterparam vh = $&vh_now
alterparam vl = $&vl_now
reset
option reltol=1e-5
tran 10p 250n 0 100p
meas tran v_before find v(vcr) at=4.9n
meas tran v_after find v(vcr) at=250n
meas tran v_tail1 find v(vcr) at=13n
meas tran v_tail2 find v(vcr) at=21n
meas tran v_peak max v(vcr) from=5n to=250n
meas tran s_first find v(vcs) at=53n
meas tran s_final find v(vcs) at=250n
meas tran s_peak max v(vcs) from=5n to=250n
let tail_ratio = (v_tail1 - v_after) / (v_tail2 - v_after)
if tail_ratio <= 1
  echo "ERROR: vc tail does not decay, ratio $&tail_ratio"
  quit 1
end
let vc_tau_ns = 8 / ln(tail_ratio)
let vc_step_mv = (v_after - v_before) * 1e3
let vc_overshoot_mv = (v_peak - v_after) * 1e3
let vc_first_sample_lsb = abs(s_first - s_final) / $lsb
let vc_rail_overshoot_mv = (s_peak - s_final) * 1e3
echo "vc_tau_ns = $&vc_tau_ns"
echo "vc_step_mv = $&vc_step_mv"
echo "vc_overshoot_mv = $&vc_overshoot_mv"
echo "vc_first_sample_lsb = $&vc_first_sample_lsb"
echo "vc_rail_overshoot_mv = $&vc_rail_overshoot_mv"

rusage
.endc
.end
