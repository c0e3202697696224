Kahlin trim: line delay after a trim found at 1.8 V
* ------------------------------------------------------------------------------
* trim.sp: trim search and trimmed line delay
* ------------------------------------------------------------------------------

.include kahlin_tb.inc
.include calibration_stimulus.inc
.include interval_stimulus.inc

.control
set num_threads=1
.include trim_search.inc
tran 10p 8n
let half = v(vdd)[0] / 2
meas tran line_delay trig v(xdut.xarray.pd) val=half rise=1 targ v(xdut.xarray.p16) val=half rise=1
let trim_code = code
let line_delay_ns = line_delay * 1e9
let delay_error_ps = abs(line_delay * 1e12 - 2000)
echo "trim_code = $&trim_code"
echo "line_delay_ns = $&line_delay_ns"
echo "delay_error_ps = $&delay_error_ps"
rusage
.endc
.end
