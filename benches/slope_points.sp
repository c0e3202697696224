Kahlin slope points: vc for a 2.0 ns line at 1.62, 1.8 and 1.98 V
* ------------------------------------------------------------------------------
* slope_points.sp: vc for a 2.0 ns line and the slopes it asks for
* ------------------------------------------------------------------------------
* vc comes from a bench source through 10 kOhm (the ladder's output
* resistance) and is searched at each supply. The rails block runs beside the
* line on the same supply, so its vrep, vhi and vlo give the replica-referred
* offset and the code that the DAC would need.

vdd     vdd      0 {vdd}
vvc     vc_src   0 0.8
rvc     vc_src   vc 10k
vline   line_src 0 pulse(0 {vdd} 0.3n 50p 50p 6n 20n)
rline   line_src line_in 50
vsclk   sclk     0 0

* temperature readback
btemp   temp 0 v=temper
rtemp   temp 0 1k

* rails
vvref   vref_src 0 0.9
rvref   vref_src vref 1k
iibias  0 ibias 10u
xrails  vref ibias vhi vlo vdd 0 rails
cwhi    vhi 0 13f
cwlo    vlo 0 13f

* line with its tap buffers and flip-flops
xdut line_in vc sclk q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vdd vdd 0
+ unit_array

.save v(vdd) v(vc) v(temp) v(vhi) v(vlo) v(xrails.vrep) v(xdut.pd) v(xdut.p16)

.control
set num_threads=1
op
let temp_c = v(temp)
echo "temp_c = $&temp_c"

* ------------------------------------------------------------------------------
* vc search at each supply
* ------------------------------------------------------------------------------
* Bisection on vc over seven runs, then a linear step between the last two
* bracketing delays. A line that misses p16 in the window counts as slow.
foreach supply 162 180 198
  let supply_v = $supply / 100
  alter vdd dc = $&supply_v
  let half_v = supply_v / 2
  set half = "$&half_v"
  let bottom = supply_v - 1.5
  let top = supply_v - 0.15
  set vc_low = "$&bottom"
  set vc_high = "$&top"
  set delay_low = 0
  set delay_high = 9e-9
  repeat 7
    let vc_try = ($vc_low + $vc_high) / 2
    set vc_try = "$&vc_try"
    alter vvc dc = $vc_try
    tran 10p 3.6n
    let line_start = 0
    let line_end = 0
    meas tran line_start when v(xdut.pd)=$half rise=1
    meas tran line_end when v(xdut.p16)=$half rise=1
    let line_try = 9e-9
    if line_end > line_start
      let line_try = line_end - line_start
    end
    if line_try > 2n
      set vc_high = $vc_try
      set delay_high = "$&line_try"
    else
      set vc_low = $vc_try
      set delay_low = "$&line_try"
    end
  end

  * sensitivity from the bracket, vc by linear interpolation
  let sens = ($delay_high - $delay_low) / ($vc_high - $vc_low)
  let vc_found = $vc_low + (2n - $delay_low) / sens
  if $delay_low = 0
    let vc_found = $vc_low
  end
  if $delay_high > 8e-9
    let vc_found = $vc_high
  end
  set vc_$supply = "$&vc_found"
  set vc_now = "$&vc_found"
  let sens_ps_mv = sens * 1e12 / 1e3
  set sens = "$&sens_ps_mv"

  * rails and replica at this supply
  alter vvc dc = $vc_now
  op
  let vc_found = $vc_now
  let sens_ps_mv = $sens
  let vrep_v = v(xrails.vrep)
  let vhi_v = v(vhi)
  let vlo_v = v(vlo)
  let offset_v = vrep_v - vc_found
  let code = 32 * (vc_found - vlo_v) / (vhi_v - vlo_v)
  let step_ps = sens_ps_mv * 1e3 * (vhi_v - vlo_v) / 32
  echo "vc_{$supply}_v = $&vc_found"
  echo "offset_{$supply}_v = $&offset_v"
  echo "vhi_{$supply}_v = $&vhi_v"
  echo "vlo_{$supply}_v = $&vlo_v"
  echo "code_{$supply} = $&code"
  echo "sensitivity_{$supply}_ps_mv = $&sens_ps_mv"
  echo "step_{$supply}_ps = $&step_ps"
end

* ------------------------------------------------------------------------------
* Slopes asked for
* ------------------------------------------------------------------------------
let slope_low = ($vc_180 - $vc_162) / 0.18
let slope_high = ($vc_198 - $vc_180) / 0.18
let slope_ends = ($vc_198 - $vc_162) / 0.36
echo "slope_low = $&slope_low"
echo "slope_high = $&slope_high"
echo "slope_ends = $&slope_ends"

rusage
.endc
.end
