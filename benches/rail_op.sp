rail_op: rails operating point, replica current and start-up with the DAC at code 16
* ------------------------------------------------------------------------------
* rail_op.sp: rail headroom, input common mode, replica current and start-up
* ------------------------------------------------------------------------------
* Copy a sets the operating point on the corner supply. Copy b is the same
* circuit on a supply that ramps from 0 V in 100 ns, so that the bias and the
* rails are seen to come up from ibias alone.

vdd  vdd  0 {vdd}
vdds vdds 0 pwl(0 0 100n {vdd})

* ------------------------------------------------------------------------------
* Copy a
* ------------------------------------------------------------------------------
vrefa  vrefsa 0    0.9
rrefa  vrefsa vrefa 1k
iiba   0      ibiasa 10u

x1 vrefa ibiasa vhi vlo vdd 0 rails

* estimated wire: each rail 100 um of met2 to the DAC at 0.13 fF/um
cwha vhi 0 15f
cwla vlo 0 15f

* code 16
vb0a  pb0a 0 0
vb1a  pb1a 0 0
vb2a  pb2a 0 0
vb3a  pb3a 0 0
vb4a  pb4a 0 {vdd}
rb0a  pb0a b0a 50
rb1a  pb1a b1a 50
rb2a  pb2a b2a 50
rb3a  pb3a b3a 50
rb4a  pb4a b4a 50
xdaca b0a b1a b2a b3a b4a vhi vlo vca vdd 0 dac_r2r

* vc load: the starving gates of 16 cells, the driver cell and the dummy, two
* each (pfet_01v8_lvt 25/0.35), merged with the drains at vdd as when idle
xloada vdd vca vdd vdd sky130_fd_pr__pfet_01v8_lvt w=900 l=0.35 nf=180 ad=130.5 as=131.95 pd=1004.4 ps=1015.56

* ------------------------------------------------------------------------------
* Copy b, ramped supply
* ------------------------------------------------------------------------------
vrefb  vrefsb 0    0.9
rrefb  vrefsb vrefb 1k
iibb   0      ibiasb 10u

x2 vrefb ibiasb vhib vlob vdds 0 rails
cwhb   vhib 0 15f
cwlb   vlob 0 15f

vb0b  pb0b 0 0
vb1b  pb1b 0 0
vb2b  pb2b 0 0
vb3b  pb3b 0 0
vb4b  pb4b 0 pwl(0 0 100n {vdd})
rb0b  pb0b b0b 50
rb1b  pb1b b1b 50
rb2b  pb2b b2b 50
rb3b  pb3b b3b 50
rb4b  pb4b b4b 50
xdacb b0b b1b b2b b3b b4b vhib vlob vcb vdds 0 dac_r2r
xloadb vdds vcb vdds vdds sky130_fd_pr__pfet_01v8_lvt w=900 l=0.35 nf=180 ad=130.5 as=131.95 pd=1004.4 ps=1015.56

.control
set num_threads=1

* ngspice falls back to a transient operating point when Newton, gmin and
* source stepping all fail. A 1 ps fallback leaves that state unsettled, so
* the regulation check below catches it.
optran 0 1 1 1e-14 1e-12 0
op

* ------------------------------------------------------------------------------
* Convergence
* ------------------------------------------------------------------------------
let offset_hi = abs(v(x1.xhi.inp) - v(x1.xhi.inm))
let offset_lo = abs(v(x1.xlo.inp) - v(x1.xlo.inm))
let offset_mv = 1e3 * (offset_hi + offset_lo + abs(offset_hi - offset_lo)) / 2

* 20 mV passes an amplifier's own offset in a mismatch run and still catches
* a rail out of regulation, which leaves hundreds of millivolts
if offset_mv > 20
  echo "ERROR: rails out of regulation or operating point not converged, amplifier inputs $&offset_mv mV apart"
  quit 1
end

* ------------------------------------------------------------------------------
* Headroom, Vds - Vdsat
* ------------------------------------------------------------------------------
let hr_p1_hi = abs(@m.x1.xhi.xamp.xp1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.xhi.xamp.xp1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let hr_p2_hi = abs(@m.x1.xhi.xamp.xp2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.xhi.xamp.xp2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let hr_p1_lo = abs(@m.x1.xlo.xamp.xp1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.xlo.xamp.xp1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let hr_p2_lo = abs(@m.x1.xlo.xamp.xp2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.xlo.xamp.xp2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let hr_pair_hi_mv = 1e3 * (hr_p1_hi + hr_p2_hi - abs(hr_p1_hi - hr_p2_hi)) / 2
let hr_pair_lo_mv = 1e3 * (hr_p1_lo + hr_p2_lo - abs(hr_p1_lo - hr_p2_lo)) / 2
let hr_tail_hi_mv = 1e3 * (abs(@m.x1.xhi.xamp.xpt1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.xhi.xamp.xpt1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let hr_tail_lo_mv = 1e3 * (abs(@m.x1.xlo.xamp.xpt1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.xlo.xamp.xpt1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let hr_out_lo_mv  = 1e3 * (abs(@m.x1.xlo.xamp.xno.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.x1.xlo.xamp.xno.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let hr_pair_mv = (hr_pair_hi_mv + hr_pair_lo_mv - abs(hr_pair_hi_mv - hr_pair_lo_mv)) / 2
let hr_tail_mv = (hr_tail_hi_mv + hr_tail_lo_mv - abs(hr_tail_hi_mv - hr_tail_lo_mv)) / 2
let headroom_min_mv = (hr_pair_mv + hr_tail_mv - abs(hr_pair_mv - hr_tail_mv)) / 2

* weak inversion of the vlo output device: Vgs - Vth
let vov_out_lo_mv = 1e3 * (@m.x1.xlo.xamp.xno.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.x1.xlo.xamp.xno.msky130_fd_pr__nfet_01v8_lvt[vth])

* ------------------------------------------------------------------------------
* Input common mode against the pair's range
* ------------------------------------------------------------------------------
* The top of the range keeps the tail saturated, VDD - Vdsat(tail) - Vsg, and
* the bottom keeps the pair saturated, its drain + Vdsat - Vsg. The margin is
* the common mode's distance to the nearer end, worse of the two stages.
foreach rail hi lo
  let vsg_pair = abs(@m.x1.x{$rail}.xamp.xp2.msky130_fd_pr__pfet_01v8_lvt[vgs])
  let vdsat_pair = abs(@m.x1.x{$rail}.xamp.xp2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let vdsat_tail = abs(@m.x1.x{$rail}.xamp.xpt1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let drain = (v(x1.x{$rail}.xamp.o1) + v(x1.x{$rail}.xamp.d1) + abs(v(x1.x{$rail}.xamp.o1) - v(x1.x{$rail}.xamp.d1))) / 2
  let cm_top = v(vdd) - vdsat_tail - vsg_pair
  let cm_bottom = drain + vdsat_pair - vsg_pair
  let cm = (v(x1.x{$rail}.inp) + v(x1.x{$rail}.inm)) / 2
  let margin_top = cm_top - cm
  let margin_bottom = cm - cm_bottom
  let margin_mv = 1e3 * (margin_top + margin_bottom - abs(margin_top - margin_bottom)) / 2
  echo "cm_{$rail}_v = $&cm"
  echo "cm_top_{$rail}_v = $&cm_top"
  echo "cm_bottom_{$rail}_v = $&cm_bottom"
  echo "cm_margin_{$rail}_mv = $&margin_mv"
  set cm_margin_$rail = "$&margin_mv"
end
let cm_margin_mv = ($cm_margin_hi + $cm_margin_lo - abs($cm_margin_hi - $cm_margin_lo)) / 2
echo "cm_margin_mv = $&cm_margin_mv"

* ------------------------------------------------------------------------------
* Rails and vref current
* ------------------------------------------------------------------------------
let vhi_v = v(vhi)
let vlo_v = v(vlo)
let vc_v = v(vca)
let vsg_v = v(vdd) - v(x1.vrep)
let stage_hi_mv = 1e3 * (v(vhi) - v(x1.vrep))
let stage_lo_mv = 1e3 * (v(vlo) - v(x1.vrep))
let span_mv = 1e3 * (v(vhi) - v(vlo))
let iref_max_ua = 1e6 * (v(vrefsa) - v(vrefa)) / 1e3
let supply_ua = -1e6 * i(vdd)
let power_mw = supply_ua * v(vdd) / 1e3
let ibias_pin_v = v(ibiasa)

echo "hr_pair_hi_mv = $&hr_pair_hi_mv"
echo "hr_tail_hi_mv = $&hr_tail_hi_mv"
echo "hr_pair_lo_mv = $&hr_pair_lo_mv"
echo "hr_tail_lo_mv = $&hr_tail_lo_mv"
echo "hr_out_lo_mv = $&hr_out_lo_mv"
echo "vov_out_lo_mv = $&vov_out_lo_mv"
echo "headroom_min_mv = $&headroom_min_mv"
echo "offset_mv = $&offset_mv"
echo "vhi_v = $&vhi_v"
echo "vlo_v = $&vlo_v"
echo "vc_v = $&vc_v"
echo "vsg_v = $&vsg_v"
echo "stage_hi_mv = $&stage_hi_mv"
echo "stage_lo_mv = $&stage_lo_mv"
echo "span_mv = $&span_mv"
echo "iref_max_ua = $&iref_max_ua"
echo "supply_ua = $&supply_ua"
echo "power_mw = $&power_mw"
echo "ibias_pin_v = $&ibias_pin_v"
let vnom = v(vdd)
set vnom = "$&vnom"

* ------------------------------------------------------------------------------
* Replica current and divider pull
* ------------------------------------------------------------------------------
* Summed over the 24 devices, at both ends of the supply range. The pull is
* the current both dividers take from vrep. Each op opens a new plot, so the
* figures are carried in variables.
foreach supply 162 198
  alter vdd dc = $supply / 100
  op
  let irep = 0
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24
    let irep = irep + @m.x1.xrep{$k}.msky130_fd_pr__pfet_01v8_lvt[id]
  end
  let pull = abs(@r.x1.xhi.xrr.x0.rbody[i]) + abs(@r.x1.xlo.xrr.x0.rbody[i])
  let pull_pct = 100 * pull / irep
  let irep_ua = 1e6 * irep
  echo "irep_{$supply}_ua = $&irep_ua"
  echo "vrep_pull_{$supply}_pct = $&pull_pct"
  set irep_$supply = "$&irep"
  set pull_$supply = "$&pull_pct"
end
alter vdd dc = $vnom
let replica_move_pct = 100 * abs($irep_198 / $irep_162 - 1)
let vrep_pull_pct = ($pull_162 + $pull_198 + abs($pull_162 - $pull_198)) / 2
echo "replica_move_pct = $&replica_move_pct"
echo "vrep_pull_pct = $&vrep_pull_pct"

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* Time from the end of the supply ramp until both rails of copy b stay
* within 5 mV of their own final values. Copy b is judged against itself,
* because in a mismatch run the two copies draw different offsets.
tran 2n 10u 0 10n
let last = length(time) - 1
let offset_b = abs(v(x2.xhi.inp)[last] - v(x2.xhi.inm)[last]) + abs(v(x2.xlo.inp)[last] - v(x2.xlo.inm)[last])
if offset_b > 20e-3
  echo "ERROR: rails of the ramped copy did not come up, amplifier inputs $&offset_b V apart"
  quit 1
end
let err_hi = abs(v(vhib) - v(vhib)[last])
let err_lo = abs(v(vlob) - v(vlob)[last])
let err_rail = (err_hi + err_lo + abs(err_hi - err_lo)) / 2
let settled_at = -1
let k = last
while k > 0
  if err_rail[k] > 5e-3
    let settled_at = time[k]
    break
  end
  let k = k - 1
end
if settled_at < 0
  echo "ERROR: start-up check found no unsettled point"
  quit 1
end
let startup_ns = (settled_at - 100e-9) * 1e9
echo "startup_ns = $&startup_ns"

rusage
.endc
.end
