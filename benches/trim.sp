Kahlin trim: line delay after a trim found at 1.8 V
* ------------------------------------------------------------------------------
* trim.sp: trim search, trimmed line delay and the search's aim
* ------------------------------------------------------------------------------

.include kahlin_tb.inc
.include calibration_stimulus.inc
.include interval_stimulus.inc

.control
set num_threads=1
.include trim_search.inc

* ------------------------------------------------------------------------------
* Decision point at the code found
* ------------------------------------------------------------------------------
* The stop edge follows the launch edge by one clk period. Bisecting the
* period finds where q15 flips, which is the search's aim less the 2.0 ns
* of a sample. The search's vectors sit in the const plot, which outlives
* each transient's plot.
setplot const
let low = 1.7e-9
let high = 2.3e-9
let step = 0
let middle = 0
while step < 8
  let middle = (low + high) / 2
  alterparam clk_period = $&middle
  reset
  tran 10p 8.6n
  let half = v(vdd)[0] / 2
  let read = 3.6e-9 + 2 * middle
  meas tran decision find v(q15) at=$&read
  if decision > half
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let flip_ps = (low + high) / 2 * 1e12
set flip_ps = "$&flip_ps"
alterparam clk_period = 2n
reset

* ------------------------------------------------------------------------------
* Trimmed line
* ------------------------------------------------------------------------------
tran 10p 8n
let half = v(vdd)[0] / 2
meas tran line_delay trig v(xdut.xarray.pd) val=half rise=1 targ v(xdut.xarray.p16) val=half rise=1

* T_k: tap k at its D pin after the launch edge (3 ns), less the sampling
* clock at its CLK pin after the stop edge (5 ns)
meas tran launch_edge when v(clk)=half rise=2
meas tran stop_edge   when v(clk)=half rise=3
meas tran tap0        when v(xdut.xarray.d0)=half rise=1
meas tran tap15       when v(xdut.xarray.d15)=half rise=1
meas tran leaf0       when v(xdut.xarray.clk_leaf0)=half rise=1
meas tran leaf3       when v(xdut.xarray.clk_leaf3)=half rise=1
let t0_ps  = ((tap0 - launch_edge) - (leaf0 - stop_edge)) * 1e12
let t15_ps = ((tap15 - launch_edge) - (leaf3 - stop_edge)) * 1e12
let setup_ps = $flip_ps - t15_ps
let t0_setup_ps = t0_ps + setup_ps
let cell_delay_ps = line_delay * 1e12 / 16

* A code that lengthens the line by some amount moves tap 15 against its
* clock by the same amount, because the sclk match's driver cell follows vc.
let aim_error_ps = line_delay * 1e12 - $flip_ps

let trim_code = code
let line_delay_ns = line_delay * 1e9
let delay_error_ps = abs(line_delay * 1e12 - 2000)
echo "trim_code = $&trim_code"
echo "line_delay_ns = $&line_delay_ns"
echo "delay_error_ps = $&delay_error_ps"
echo "t0_ps = $&t0_ps"
echo "setup_ps = $&setup_ps"
echo "t0_setup_ps = $&t0_setup_ps"
echo "cell_delay_ps = $&cell_delay_ps"
echo "aim_error_ps = $&aim_error_ps"
rusage
.endc
.end
