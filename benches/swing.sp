Kahlin line swing: cell outputs in a 500 MHz pulse train
* ------------------------------------------------------------------------------
* swing.sp: rail-to-rail swing of every cell output at codes 0 and 31
* ------------------------------------------------------------------------------
* start carries a 1.0 ns pulse every 2.0 ns through the front end, so the
* line is driven as the power bench drives it. A single edge hides a starving
* device that cannot recharge the latch's sources between edges, which this
* train shows. The swing is read over the last four periods.

.include kahlin_tb.inc
.include calibration_stimulus.inc
.include interval_stimulus.inc

.save v(vdd)
+ v(xdut.xarray.p1) v(xdut.xarray.p2) v(xdut.xarray.p3) v(xdut.xarray.p4)
+ v(xdut.xarray.p5) v(xdut.xarray.p6) v(xdut.xarray.p7) v(xdut.xarray.p8)
+ v(xdut.xarray.p9) v(xdut.xarray.p10) v(xdut.xarray.p11) v(xdut.xarray.p12)
+ v(xdut.xarray.p13) v(xdut.xarray.p14) v(xdut.xarray.p15) v(xdut.xarray.p16)
+ v(xdut.xarray.m1) v(xdut.xarray.m2) v(xdut.xarray.m3) v(xdut.xarray.m4)
+ v(xdut.xarray.m5) v(xdut.xarray.m6) v(xdut.xarray.m7) v(xdut.xarray.m8)
+ v(xdut.xarray.m9) v(xdut.xarray.m10) v(xdut.xarray.m11) v(xdut.xarray.m12)
+ v(xdut.xarray.m13) v(xdut.xarray.m14) v(xdut.xarray.m15) v(xdut.xarray.m16)

.control
set num_threads=1
* declared before the first analysis, so that they outlive each plot
let supply = 0
let worst = 0
let code = 0
let code_worst = 0
let gap = 0
alterparam mode = 1
alterparam start_at = 0.2n
alterparam width = 0.95n
alterparam period = 2n
alterparam interval = 1.9n
alterparam pulses = 12
reset
op
let supply = v(vdd)

* ------------------------------------------------------------------------------
* Both ends of the code range
* ------------------------------------------------------------------------------
foreach code_label 0 31
  let code = $code_label
.include code_bits.inc
  tran 10p 24n
  let code_worst = 0
  foreach node p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 p16 m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15 m16
    meas tran low min v(xdut.xarray.$node) from=16n to=24n
    meas tran high max v(xdut.xarray.$node) from=16n to=24n
    * distance from the nearer end of each swing, in % of VDD
    let gap = (supply - high) / supply * 100
    if low / supply * 100 gt gap
      let gap = low / supply * 100
    end
    if gap gt code_worst
      let code_worst = gap
    end
  end
  echo "rail_gap_code{$code_label}_pct = $&code_worst"
  if code_worst gt worst
    let worst = code_worst
  end
end
let rail_gap_max_pct = worst
echo "rail_gap_max_pct = $&rail_gap_max_pct"
rusage
.endc
.end
