Kahlin supply sweep at forced trim codes
* ------------------------------------------------------------------------------
* supply_codes.sp: line delay shift from 1.62 to 1.98 V at codes 2 to 29
* ------------------------------------------------------------------------------
* The compensation must hold at every code, not only where the trim lands, so
* the code is forced here and the shift is printed for each one.

.include kahlin_tb.inc
.include calibration_stimulus.inc
.include interval_stimulus.inc

.control
set num_threads=1
let half = 0
let supply = 0
let line_delay = 0
let shortest = 1
let longest = 0
let shift_ps = 0
let shift_max = 0
let code = 2
alterparam mode = 1
alterparam start_at = 0.2n

while code lt 30
  let shortest = 1
  let longest = 0
  foreach point 1.62 1.80 1.98
    alterparam vdd = $point
    reset
    let supply = $point
.include code_bits.inc
    tran 10p 5.5n
    let half = supply / 2
    meas tran line_delay trig v(xdut.xarray.pd) val=half rise=1 targ v(xdut.xarray.p16) val=half rise=1
    if line_delay lt shortest
      let shortest = line_delay
    end
    if line_delay gt longest
      let longest = line_delay
    end
  end
  let shift_ps = (longest - shortest) * 1e12
  echo "shift_code_$&code = $&shift_ps"
  if shift_ps gt shift_max
    let shift_max = shift_ps
  end
  let code = code + 1
end

let shift_max_ps = shift_max
echo "shift_max_ps = $&shift_max_ps"
rusage
.endc
.end
