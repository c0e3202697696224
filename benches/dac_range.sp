Kahlin DAC range: line delay at every trim code
* ------------------------------------------------------------------------------
* dac_range.sp: line delay over the 32 codes at the corner supply
* ------------------------------------------------------------------------------

.include kahlin_tb.inc
.include calibration_stimulus.inc
.include interval_stimulus.inc

.control
set num_threads=1
let supply = 0
let half = 0
let delay_ns = 0
let step_ps = 0
let previous = 0
let shortest = 1
let longest = 0
let step_max = 0
let code = 0
let window = 5.5e-9
* start rises at 0.2 ns and stays high, and stop comes after the window, so
* each transient holds the rising edge's one pass down the line and nothing
* else
alterparam mode = 1
alterparam start_at = 0.2n
alterparam width = 40n
alterparam interval = 40n
alterparam period = 80n
reset
op
let supply = v(vdd)
let half = supply / 2
let vhi_v = v(xdut.vhi)
let vlo_v = v(xdut.vlo)
let span_mv = (vhi_v - vlo_v) * 1e3
echo "vhi_v = $&vhi_v"
echo "vlo_v = $&vlo_v"
echo "span_mv = $&span_mv"
while code lt 32
.include code_bits.inc
  tran 10p $&window
  meas tran line_delay trig v(xdut.xarray.pd) val=half rise=1 targ v(xdut.xarray.p16) val=half rise=1
  meas tran pd_at trig at=0 targ v(xdut.xarray.pd) val=half rise=1
  let delay_ns = line_delay * 1e9
  echo "delay_code_$&code = $&delay_ns"
  if code gt 0
    let step_ps = (line_delay - previous) * 1e12
    echo "step_code_$&code = $&step_ps"
    if abs(step_ps) gt step_max
      let step_max = abs(step_ps)
    end
  end
  if line_delay lt shortest
    let shortest = line_delay
  end
  if line_delay gt longest
    let longest = line_delay
  end
  let previous = line_delay

  * the next window ends 1.1 line delays after this code's pd crossing, so
  * it holds a line 10 % slower than this one, several times the largest
  * step; pd's crossing is measured because it lies behind the front end,
  * the tree copy and the driver, whose delays move with the corner
  let window = pd_at + 1.1 * line_delay
  let code = code + 1
end
let delay_min_ns = shortest * 1e9
let delay_max_ns = longest * 1e9
let step_max_ps = step_max
echo "delay_min_ns = $&delay_min_ns"
echo "delay_max_ns = $&delay_max_ns"
echo "step_max_ps = $&step_max_ps"
rusage
.endc
.end
