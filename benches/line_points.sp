Kahlin line delay against the replica-referred offset
* ------------------------------------------------------------------------------
* line_points.sp: line delay against the offset below vrep
* ------------------------------------------------------------------------------
* vc = vrep - offset, so the starving gate drive VDD - vc is the replica's Vsg
* plus the offset at every supply. The copy of vrep is a bench source, which
* stands in for the rails in this design run only.

* supplies and stimulus
vdd    vdd  0 {vdd}
vin    src  0 pulse(0 {vdd} 0.3n 50p 50p 9n 20n)
rin    src  line_in 50
vsclk  sclk 0 0

* temperature readback
btemp  temp 0 v=temper
rtemp  temp 0 1k

* rails block, whose replica carries its copy of ibias
vvref  vref 0 0.9
iibias vdd ibias 10u
xrails vref ibias vhi vlo vdd 0 rails

* vc below vrep
ecopy  vcopy 0 xrails.vrep 0 1
voff   vcopy vc 0.5

* drawn array with its tap buffers and flip-flops
xdut line_in vc sclk q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vdd vdd 0
+ unit_array

.control
set num_threads=1

* operating point and corner readback
op
let temp_c = v(temp)
let supply_v = v(vdd)
let vrep_v = v(xrails.vrep)
let vsg_mv = (v(vdd) - v(xrails.vrep)) * 1e3
echo "temp_c = $&temp_c"
echo "supply_v = $&supply_v"
echo "vrep_v = $&vrep_v"
echo "replica_vsg_mv = $&vsg_mv"

* offset sweep
* An offset whose edge does not reach p16 inside the window is counted, not
* printed, because a failed measure keeps its old value.
set missed = 0
foreach label 020 025 030 035 040 045 050 055 060 065 070 075 080 085 090 095 100 120 150
  let offset = $label / 100
  alter voff dc = $&offset
  tran 10p 9n
  let half = v(vdd)[0] / 2
  let line_delay = -1
  meas tran line_delay trig v(xdut.pd) val=half rise=1 targ v(xdut.p16) val=half rise=1
  if line_delay gt 0
    let delay_ns = line_delay * 1e9
    echo "delay_ns_o$label = $&delay_ns"
  else
    let count = $missed + 1
    set missed = "$&count"
  end
end
echo "offsets_missed = $missed"

* cell spread at the last offset
let first_cell = -1
let last_cell = -1
meas tran first_cell trig v(xdut.p1) val=half rise=1 targ v(xdut.p2) val=half rise=1
meas tran last_cell trig v(xdut.p15) val=half rise=1 targ v(xdut.p16) val=half rise=1
if first_cell gt 0
  if last_cell gt 0
    let cell_spread_ps = (last_cell - first_cell) * 1e12
    echo "cell_2_vs_16_ps = $&cell_spread_ps"
  end
end
rusage cputime
.endc
.end
