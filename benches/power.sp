Kahlin power: full-scale interval every reference period
* ------------------------------------------------------------------------------
* power.sp: trimmed macro, supply power of each block at typical
* ------------------------------------------------------------------------------
* After the trim, start is a 1.0 ns pulse every 2.0 ns and stop follows each
* rising start by 1.9 ns. This lies outside the start rule of the port table on
* purpose, so that every node of the line toggles twice a period. The power is
* averaged over four periods from 7.3 ns. The trim logic is not in this
* circuit: the power bench runs it in a deck of its own.
.include header.spice
.include cells.spice
.include kit_cells.spice
.include kahlin_tb.inc
.include calibration_stimulus.inc
.include interval_stimulus.inc

* reference leg of the DAC ladder, for the ladder's current
vrref   rref 0 0.1
xrref   rref 0 0 sky130_fd_pr__res_high_po_0p69 l=20.11

.control
set num_threads=1

* trim search
* As in the trim bench, at a 20 ps step limit: a code one step away changes
* the power by far less than the step limit's effect on the trim's timing.
let code = 0
foreach bit 4 3 2 1 0
  let weight = 2^$bit
  alterparam b$bit = 1
  reset
  tran 20p 8n
  let half = v(vdd)[0] / 2
  meas tran decision find v(q15) at=7.6n
  if decision > half
    let code = code + weight
  else
    alterparam b$bit = 0
  end
end
let trim_code = code
echo "trim_code = $&trim_code"

alterparam mode = 1
alterparam width = 0.95n
alterparam period = 2n
alterparam interval = 1.9n
alterparam pulses = 9
reset
* a 20 ps step limit is enough for an average over four periods
tran 20p 15.5n
let supply = v(vdd)[0]
let half = supply / 2
let from = 7.3e-9
let to = 15.3e-9

* block shares from the supply straps
foreach block line tap samp front buf dac amp
  let strap = (v(vdd) - v(xdut.vdd_$block)) / 0.5
  meas tran current avg strap from=$&from to=$&to
  let share_mw = current * supply * 1e3
  echo "{$block}_mw = $&share_mw"
end
* The ladder's current leaves vhi through the legs switched to it. The rail
* draws it from vdd_amp, so it moves from the rails' share to the DAC's.
meas tran rref_current avg i(vrref) from=$&from to=$&to
let leg_r = -0.1 / rref_current
let ladder_current = 0
foreach bit 0 1 2 3 4
  let on = floor(code / 2^$bit) - 2 * floor(code / 2^($bit + 1))
  let drop = v(xdut.xdac.s$bit) - v(xdut.xdac.m$bit)
  meas tran leg avg drop from=$&from to=$&to
  let ladder_current = ladder_current + on * leg / leg_r
end
let ladder_mw = ladder_current * supply * 1e3
echo "ladder_mw = $&ladder_mw"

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
while period lt 4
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
