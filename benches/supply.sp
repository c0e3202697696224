Kahlin supply: trimmed line delay from 1.62 to 1.98 V
* ------------------------------------------------------------------------------
* supply.sp: line delay with the 1.8 V trim held
* ------------------------------------------------------------------------------

.include kahlin_tb.inc
.include calibration_stimulus.inc
.include interval_stimulus.inc

.control
set num_threads=1
let shortest = 1
let longest = 0
let delay_ns = 0
let half = 0
.include trim_search.inc
let trim_code = code
echo "trim_code = $&trim_code"

* trim held, supply stepped
foreach supply 1.62 1.80 1.98
  alterparam vdd = $supply
  reset
  tran 10p 8n
  let half = $supply / 2
  meas tran line_delay trig v(xdut.xarray.pd) val=half rise=1 targ v(xdut.xarray.p16) val=half rise=1
  let delay_ns = line_delay * 1e9
  echo "delay_$supply = $&delay_ns"
  if line_delay lt shortest
    let shortest = line_delay
  end
  if line_delay gt longest
    let longest = line_delay
  end
end
let shift_ps = (longest - shortest) * 1e12
echo "shift_ps = $&shift_ps"
rusage
.endc
.end
