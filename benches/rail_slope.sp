rail_slope: rail and vc slopes against VDD, DAC codes 0, 2, 16, 29 and 31
* ------------------------------------------------------------------------------
* rail_slope.sp: rail and vc slope against VDD
* ------------------------------------------------------------------------------
* The slope targets come from each stage's own resistor network, which sets
* vout = vrep + (G - 1) VDD + constant, so that the rail values stay written in
* the rails block alone.

.param code = 16

vdd   vdd   0     {vdd}
vrefs vrefs 0     0.9
rref  vrefs vref  1k
iib   0     ibias 10u

x1 vref ibias vhi vlo vdd 0 rails

* estimated wire: each rail 100 um of met2 to the DAC at 0.13 fF/um
cwh vhi 0 15f
cwl vlo 0 15f

* ------------------------------------------------------------------------------
* DAC and its load
* ------------------------------------------------------------------------------
* Each bit is tied through 50 Ohm to vdd or to ground, so that a high bit
* follows the swept supply.
.param bit0 = {floor(code / 1)  - 2 * floor(code / 2)}
.param bit1 = {floor(code / 2)  - 2 * floor(code / 4)}
.param bit2 = {floor(code / 4)  - 2 * floor(code / 8)}
.param bit3 = {floor(code / 8)  - 2 * floor(code / 16)}
.param bit4 = {floor(code / 16) - 2 * floor(code / 32)}
rup0 vdd b0 {50 + 1e12 * (1 - bit0)}
rdn0 b0  0  {50 + 1e12 * bit0}
rup1 vdd b1 {50 + 1e12 * (1 - bit1)}
rdn1 b1  0  {50 + 1e12 * bit1}
rup2 vdd b2 {50 + 1e12 * (1 - bit2)}
rdn2 b2  0  {50 + 1e12 * bit2}
rup3 vdd b3 {50 + 1e12 * (1 - bit3)}
rdn3 b3  0  {50 + 1e12 * bit3}
rup4 vdd b4 {50 + 1e12 * (1 - bit4)}
rdn4 b4  0  {50 + 1e12 * bit4}

xdac b0 b1 b2 b3 b4 vhi vlo vc vdd 0 dac_r2r

* vc load: the starving gates of 16 cells, the driver cell and the dummy, two
* each (pfet_01v8_lvt 25/0.35), merged with the drains at vdd as when idle
xload vdd vc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=900 l=0.35 nf=180 ad=130.5 as=131.95 pd=1004.4 ps=1015.56

.control
set num_threads=1
optran 0 1 1 1e-14 1e-12 0

* ------------------------------------------------------------------------------
* Slope targets from the networks
* ------------------------------------------------------------------------------
* G = 1 + tap rrep / (rvdd + Thevenin resistance of the tap), with every
* resistance at this corner and temperature taken from the operating point
op
foreach rail hi lo
  let vt = v(x1.x{$rail}.vtapp)
  let vi = v(x1.x{$rail}.inp)
  let i_top = abs(@r.x1.x{$rail}.xrdp.x0.rbody[i])
  let rd = (v(vdd) - vt) / i_top
  let ru = abs(vt - vi) / abs(@r.x1.x{$rail}.xru.x0.rbody[i])
  let rr = (v(x1.vrep) - vi) / abs(@r.x1.x{$rail}.xrr.x0.rbody[i])
  let rs = vt / (i_top + (vi - vt) / ru)
  let tap = rs / (rs + rd)
  let g = 1 + tap * rr / (ru + rs * rd / (rs + rd))
  echo "gain_{$rail} = $&g"
  set gain_$rail = "$&g"
end

* ------------------------------------------------------------------------------
* Sweep at each code
* ------------------------------------------------------------------------------
* Slopes are least-squares fits over 37 points from 1.62 to 1.98 V, and the
* rail slopes also over the lowest 7. Each dc opens a new plot, so the worst
* figures are carried in variables.
set err_rail = 0
set err_vc = 0
foreach code 0 2 16 29 31
  alterparam code = $code
  reset
  dc vdd 1.62 1.98 0.01

  * regulation over the sweep, which a failed point would break
  let offset = vecmax(abs(v(x1.xhi.inp) - v(x1.xhi.inm))) + vecmax(abs(v(x1.xlo.inp) - v(x1.xlo.inm)))
  if offset > 10e-3
    echo "ERROR: a rail lost regulation at code $code"
    quit 1
  end

  let x = v(vdd)
  let xvar = mean(x * x) - mean(x) * mean(x)
  let s_hi = (mean(x * v(vhi)) - mean(x) * mean(v(vhi))) / xvar
  let s_lo = (mean(x * v(vlo)) - mean(x) * mean(v(vlo))) / xvar
  let s_vc = (mean(x * v(vc)) - mean(x) * mean(v(vc))) / xvar
  let e_hi = 100 * abs(s_hi / $gain_hi - 1)
  let e_lo = 100 * abs(s_lo / $gain_lo - 1)
  let e_rail = (e_hi + e_lo + abs(e_hi - e_lo)) / 2

  * local slopes over 1.62 to 1.68 V, where vlo is lowest
  let xl = x[0,6]
  let yh = v(vhi)[0,6]
  let yl = v(vlo)[0,6]
  let xlvar = mean(xl * xl) - mean(xl) * mean(xl)
  let s_hi_low = (mean(xl * yh) - mean(xl) * mean(yh)) / xlvar
  let s_lo_low = (mean(xl * yl) - mean(xl) * mean(yl)) / xlvar
  let e_hi_low = 100 * abs(s_hi_low / $gain_hi - 1)
  let e_lo_low = 100 * abs(s_lo_low / $gain_lo - 1)
  let e_low = (e_hi_low + e_lo_low + abs(e_hi_low - e_lo_low)) / 2
  echo "slope_low_end_error_code{$code}_pct = $&e_low"
  let e_rail = (e_rail + e_low + abs(e_rail - e_low)) / 2
  let e_rail = (e_rail + $err_rail + abs(e_rail - $err_rail)) / 2
  set err_rail = "$&e_rail"
  echo "slope_hi_code$code = $&s_hi"
  echo "slope_lo_code$code = $&s_lo"
  echo "vc_slope_code$code = $&s_vc"

  * vc against Glo + (code / 32) (Ghi - Glo), at the ends of the trimmed range
  if $code = 2 | $code = 29
    let target = $gain_lo + $code / 32 * ($gain_hi - $gain_lo)
    let e_vc = 100 * abs(s_vc / target - 1)
    echo "vc_slope_error_code{$code}_pct = $&e_vc"
    let e_vc = (e_vc + $err_vc + abs(e_vc - $err_vc)) / 2
    set err_vc = "$&e_vc"
  end
  if $code = 16
    let vhi_lo_end = v(vhi)[0]
    let vhi_hi_end = v(vhi)[length(x) - 1]
    let vlo_lo_end = v(vlo)[0]
    let vlo_hi_end = v(vlo)[length(x) - 1]
    echo "vhi_162_v = $&vhi_lo_end"
    echo "vhi_198_v = $&vhi_hi_end"
    echo "vlo_162_v = $&vlo_lo_end"
    echo "vlo_198_v = $&vlo_hi_end"
  end
end

let slope_error_pct = $err_rail
let vc_slope_error_pct = $err_vc
echo "slope_error_pct = $&slope_error_pct"
echo "vc_slope_error_pct = $&vc_slope_error_pct"

rusage
.endc
.end
