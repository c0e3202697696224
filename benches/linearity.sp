Kahlin linearity: DNL and INL from tap and sampling instants
* ------------------------------------------------------------------------------
* linearity.sp: tap instants at the D pins against sclk at the CLK pins
* ------------------------------------------------------------------------------
* Writes instants.txt (tap arrival, sclk arrival at the same flip-flop) for the
* post script. Flip-flop k sits on the leaf buffer k / 4 of the sampler.

.include kahlin_tb.inc
.include calibration_stimulus.inc
.include interval_stimulus.inc

.control
set num_threads=1
.include trim_search.inc
let trim_code = code
echo "trim_code = $&trim_code"

* measurement mode, one interval longer than the line
alterparam mode = 1
reset
tran 10p 9n
let half = v(vdd)[0] / 2
foreach tap 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let leaf = floor($tap / 4)
  meas tran tap_arrival when v(xdut.xarray.d$tap)=half rise=1
  meas tran clock_arrival when v(xdut.xarray.clk_leaf$&leaf)=half rise=1
  echo "$&tap_arrival $&clock_arrival" >> instants.txt
end
rusage
.endc
.end
