Kahlin power: full-scale interval every reference period
* ------------------------------------------------------------------------------
* power.sp: trimmed macro, supply power of each block at typical
* ------------------------------------------------------------------------------
* After the trim, start is a 1.0 ns pulse every 2.0 ns and stop follows each
* rising start by 1.9 ns. This lies outside the start rule of the port table on
* purpose, so that every node of the line toggles twice a period. The power is
* averaged over five periods from 7.3 ns. The trim logic is not in this
* circuit: the power bench runs it in a deck of its own.
.include header.spice
.include cells.spice
.include kit_cells.spice
.include kahlin_tb.inc
.include calibration_stimulus.inc
.include interval_stimulus.inc

.control
set num_threads=1
.include trim_search.inc
let trim_code = code
echo "trim_code = $&trim_code"

alterparam mode = 1
alterparam width = 0.95n
alterparam period = 2n
alterparam interval = 1.9n
alterparam pulses = 9
reset
* a 20 ps step limit is enough for an average over five periods
tran 20p 17.5n
let supply = v(vdd)[0]
let half = supply / 2
let from = 7.3e-9
let to = 17.3e-9

* block shares from the supply straps
foreach block line tap samp front buf dac amp
  let strap = (v(vdd) - v(xdut.vdd_$block)) / 0.5
  meas tran current avg strap from=$&from to=$&to
  let share_mw = current * supply * 1e3
  echo "{$block}_mw = $&share_mw"
end
let bias_power = v(ibias) * 10e-6
meas tran bias_input avg bias_power from=$&from to=$&to
let bias_mw = bias_input * 1e3
echo "bias_mw = $&bias_mw"

* last tap, two toggles in each period of the window
let above = v(xdut.xarray.p16) gt half
let points = length(above)
let later = above[1,points-1]
let earlier = above[0,points-2]
let stamp = time[1,points-1]
let toggles = 0
let tap_toggle_errors = 0
let period = 0
while period lt 5
  let opens = from + period * 2e-9
  let inside = (stamp gt opens) * (stamp lt (opens + 2e-9))
  let count = mean(abs(later - earlier) * inside) * length(inside)
  let toggles = toggles + count
  * count comes from a mean, so it is compared with a margin
  if abs(count - 2) gt 0.5
    let tap_toggle_errors = tap_toggle_errors + 1
  end
  let period = period + 1
end
echo "last_tap_toggles = $&toggles"
echo "tap_toggle_errors = $&tap_toggle_errors"
rusage
.endc
.end
