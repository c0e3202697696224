Kahlin bin edges: conversion 3 ps either side of every bin edge
* ------------------------------------------------------------------------------
* bin_edges.sp: trimmed conversion of the bin-edge case intervals
* ------------------------------------------------------------------------------
* The intervals come from tests/cases/bin_edges.csv through the generated
* stimulus (make bin-edges). Each interval is measured at the ports, and q is
* read 3 ns after its stop edge, once the sampling clock has passed the
* front end, the sclk match and the tree.

.include kahlin_tb.inc
.include calibration_stimulus.inc
.include $ROOT/build/cases/bin_edges.inc

.control
set num_threads=1
.include $ROOT/build/cases/bin_edges_count.inc
let half = 0
let start_at = 0
let stop_at = 0
let trim_code = 0
.include trim_search.inc
let trim_code = code
echo "trim_code = $&trim_code"

alterparam mode = 1
reset
* A 20 ps step limit holds the tap and sclk instants within about 5 ps from
* one conversion to the next, under the 6 ps between the intervals of a pair.
tran 20p 170n 0 20p
let half = v(vdd)[0] / 2
let k = 1
while k le edges
  meas tran start_at when v(start)=half rise=$&k
  meas tran stop_at when v(stop)=half rise=$&k
  let interval = (stop_at - start_at) * 1e12
  let instant = stop_at + 3e-9
  foreach tap 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran level find v(q$tap) at=$&instant
    let bit = level gt half
    echo "$&interval $tap $&bit" >> codes.txt
  end
  let k = k + 1
end
echo "$&trim_code 1" >> trim_state.txt
rusage
.endc
.end
