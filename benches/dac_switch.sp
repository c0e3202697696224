dac_switch: R-2R DAC switches, ladder error and vc settling
* ------------------------------------------------------------------------------
* dac_switch.sp: DAC switch resistance, vc error and settling
* ------------------------------------------------------------------------------
* The rails track VDD at slope 1 about their 1.8 V values, as the rail
* amplifiers hold them, and reach the DAC through 100 Ohm.

.param vh=1.2 vl=0.6
vdd vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Static codes 1, 11, 16 and 31
* ------------------------------------------------------------------------------
vh1   sh1   0 {vh+vdd-1.8}
rh1   sh1   h1   100
vl1   sl1   0 {vl+vdd-1.8}
rl1   sl1   l1   100
vh11  sh11  0 {vh+vdd-1.8}
rh11  sh11  h11  100
vl11  sl11  0 {vl+vdd-1.8}
rl11  sl11  l11  100
vh16  sh16  0 {vh+vdd-1.8}
rh16  sh16  h16  100
vl16  sl16  0 {vl+vdd-1.8}
rl16  sl16  l16  100
vh31  sh31  0 {vh+vdd-1.8}
rh31  sh31  h31  100
vl31  sl31  0 {vl+vdd-1.8}
rl31  sl31  l31  100

x1    vdd 0   0   0   0   h1   l1   vc1   vdd 0 dac_r2r
x11   vdd vdd 0   vdd 0   h11  l11  vc11  vdd 0 dac_r2r
x16   0   0   0   0   vdd h16  l16  vc16  vdd 0 dac_r2r
x31   vdd vdd vdd vdd vdd h31  l31  vc31  vdd 0 dac_r2r

* ------------------------------------------------------------------------------
* Code step 15 to 16
* ------------------------------------------------------------------------------
vhs   shs   0 {1.2+vdd-1.8}
rhs   shs   hs   100
vls   sls   0 {0.6+vdd-1.8}
rls   sls   ls   100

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

* vc load: the starving PMOS gates of 16 cells and the dummy, two each
* (w=1.26 l=0.5), merged as 34 fingers. Drain on vdd as in an idle cell,
* which gives the full channel capacitance.
xload vdd vcs vdd vdd sky130_fd_pr__pfet_01v8 w=42.84 l=0.5 nf=34 ad=6.21 as=6.58 pd=52.7 ps=55.8

.control
set num_threads=1
option reltol=1e-6 vntol=1e-9 abstol=1e-14

compose rail_hi values 1.2 1.4 0.9  1.45
compose rail_lo values 0.6 0.4 0.35 0.9
compose bits1   values 1 0 0 0 0
compose bits11  values 1 1 0 1 0
compose bits16  values 0 0 0 0 1
compose bits31  values 1 1 1 1 1

let r_max = 0
let err_max = 0
let power_max = 0
let current_max = 0
let r2_nominal = 0

* ------------------------------------------------------------------------------
* Operating points, four rail pairs
* ------------------------------------------------------------------------------
foreach pair 0 1 2 3
  let hnow = rail_hi[$pair]
  let lnow = rail_lo[$pair]
  alterparam vh = $&hnow
  alterparam vl = $&lnow
  reset
  op

  * 2R from the MSB leg at code 16, which alone carries the vhi current
  let ihi16 = (v(sh16) - v(h16)) / 100
  let r2 = (v(x16.s4) - v(vc16)) / ihi16
  if $pair = 0
    let r2_nominal = r2
  end

  foreach code 1 11 16 31
    let vhi = v(h{$code})
    let vlo = v(l{$code})

    * vc against the ideal ladder at the DAC's own rail pins
    let err = abs(v(vc{$code}) - vlo - $code / 32 * (vhi - vlo))
    if err > err_max
      let err_max = err
    end

    * each switch from its share of the leg drop
    foreach k 0 1 2 3 4
      let bit = bits{$code}[$k]
      if $k = 4
        let node = v(vc{$code})
      else
        let node = v(x{$code}.n{$k})
      end
      let side = v(x{$code}.s{$k})
      if bit > 0.5
        let r = r2 * abs(vhi - side) / abs(side - node)
      else
        let r = r2 * abs(side - vlo) / abs(node - side)
      end
      if r > r_max
        let r_max = r
      end
    end
    let side = v(x{$code}.st)
    let r = r2 * abs(side - vlo) / abs(v(x{$code}.n0) - side)
    if r > r_max
      let r_max = r
    end

    * ladder power counted from both rails, typical pair only
    if $pair = 0
      let ihi = (v(sh{$code}) - v(h{$code})) / 100
      let ilo = (v(l{$code}) - v(sl{$code})) / 100
      let p = ihi * vhi + ilo * vlo
      if p > power_max
        let power_max = p
      end
      if ihi > current_max
        let current_max = ihi
      end
    end
  end
end

let switch_r_max_ohm = r_max
let switch_r_limit_ohm = r2_nominal / 64
let unit_r_kohm = r2_nominal / 2 / 1e3
let vc_error_mv = err_max * 1e3
let ladder_current_ua = current_max * 1e6
let ladder_power_uw = power_max * 1e6
echo "switch_r_max_ohm = $&switch_r_max_ohm"
echo "switch_r_limit_ohm = $&switch_r_limit_ohm"
echo "unit_r_kohm = $&unit_r_kohm"
echo "vc_error_mv = $&vc_error_mv"
echo "ladder_current_ua = $&ladder_current_ua"
echo "ladder_power_uw = $&ladder_power_uw"

* ------------------------------------------------------------------------------
* Settling after the code step
* ------------------------------------------------------------------------------
* The major carry overshoots while the MSB and the lower legs cross, so the
* time constant is taken from the tail, 8 and 16 ns after the step.
option reltol=1e-5
tran 10p 100n 0 100p
meas tran v_before find v(vcs) at=4.9n
meas tran v_after find v(vcs) at=100n
meas tran v_tail1 find v(vcs) at=13n
meas tran v_tail2 find v(vcs) at=21n
meas tran v_peak max v(vcs) from=5n to=100n
let vc_tau_ns = 8 / ln((v_tail1 - v_after) / (v_tail2 - v_after))
let vc_step_mv = (v_after - v_before) * 1e3
let vc_overshoot_mv = (v_peak - v_after) * 1e3
echo "vc_tau_ns = $&vc_tau_ns"
echo "vc_step_mv = $&vc_step_mv"
echo "vc_overshoot_mv = $&vc_overshoot_mv"

rusage
.endc
.end
