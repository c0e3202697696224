rail_slope: rail and vc slopes against VDD, DAC codes 0, 16 and 31
* ------------------------------------------------------------------------------
* rail_slope.sp: rail and vc slope against VDD
* ------------------------------------------------------------------------------

.param gain = 1.37
.param v0hi = 1.06
.param v0lo = 0.50
.param code = 16

vdd   vdd   0     {vdd}
vrefs vrefs 0     0.9
rref  vrefs vref  1k
iib   0     ibias 10u

xbias ibias vbn vdd 0 bias_mirror
xhi   vref  vhi vbn vdd 0 rail_stage gain={gain} v0={v0hi}
xlo   vref  vlo vbn vdd 0 rail_stage gain={gain} v0={v0lo}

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

* vc load: the starving PMOS gates of 16 cells and the dummy, two each
* (w=3 l=0.15), merged as 34 fingers with the drains at vdd as in an idle cell
xload vdd vc vdd vdd sky130_fd_pr__pfet_01v8 w=102 l=0.15 nf=34 ad=14.79 as=15.66 pd=111.86 ps=118.44

.control
set num_threads=1
optran 0 1 1 1e-14 1e-12 0

* ------------------------------------------------------------------------------
* Sweep at each code
* ------------------------------------------------------------------------------
* Slopes are least-squares fits over 37 points from 1.62 to 1.98 V.
let gain = 1.37
let err_max = 0
let vc_min = 1e3
let vc_max = -1e3
let slope_hi = 0
let slope_lo = 0
let vhi_lo_end = 0
let vhi_hi_end = 0
let vlo_lo_end = 0
let vlo_hi_end = 0
foreach code 0 16 31
  alterparam code = $code
  reset
  dc vdd 1.62 1.98 0.01

  * regulation at both ends, which a failed sweep point would break
  let offset = vecmax(abs(v(xhi.inp) - v(xhi.inm))) + vecmax(abs(v(xlo.inp) - v(xlo.inm)))
  if offset > 10e-3
    echo "ERROR: a rail lost regulation at code $code"
    quit 1
  end

  let x = v(vdd)
  let xvar = mean(x * x) - mean(x) * mean(x)
  let s_hi = (mean(x * v(vhi)) - mean(x) * mean(v(vhi))) / xvar
  let s_lo = (mean(x * v(vlo)) - mean(x) * mean(v(vlo))) / xvar
  let s_vc = (mean(x * v(vc)) - mean(x) * mean(v(vc))) / xvar
  let e_hi = 100 * abs(s_hi / gain - 1)
  let e_lo = 100 * abs(s_lo / gain - 1)
  if e_hi > err_max
    let err_max = e_hi
  end
  if e_lo > err_max
    let err_max = e_lo
  end
  if s_vc < vc_min
    let vc_min = s_vc
  end
  if s_vc > vc_max
    let vc_max = s_vc
  end
  echo "slope_hi_code$code = $&s_hi"
  echo "slope_lo_code$code = $&s_lo"
  echo "vc_slope_code$code = $&s_vc"
  if $code = 16
    let slope_hi = s_hi
    let slope_lo = s_lo
    let vhi_lo_end = v(vhi)[0]
    let vhi_hi_end = v(vhi)[length(x) - 1]
    let vlo_lo_end = v(vlo)[0]
    let vlo_hi_end = v(vlo)[length(x) - 1]
  end
end

let slope_error_pct = err_max
let vc_slope_min = vc_min
let vc_slope_max = vc_max
echo "slope_hi = $&slope_hi"
echo "slope_lo = $&slope_lo"
echo "slope_error_pct = $&slope_error_pct"
echo "vc_slope_min = $&vc_slope_min"
echo "vc_slope_max = $&vc_slope_max"
echo "vhi_162_v = $&vhi_lo_end"
echo "vhi_198_v = $&vhi_hi_end"
echo "vlo_162_v = $&vlo_lo_end"
echo "vlo_198_v = $&vlo_hi_end"

rusage
.endc
.end
