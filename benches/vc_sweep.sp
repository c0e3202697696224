Kahlin vc sweep: line delay against vc at the corner supply
* ------------------------------------------------------------------------------
* vc_sweep.sp: line delay against vc, with the rails beside it
* ------------------------------------------------------------------------------
* vc comes from a bench source through 10 kOhm and steps by 25 mV from
* VDD - 1.3 V until the line is slower than 3.0 ns. The rails block runs on the
* same supply and prints vhi, vlo and vrep for the corner.

vdd     vdd      0 {vdd}
vvc     vc_src   0 0.8
rvc     vc_src   vc 10k
vline   line_src 0 pulse(0 {vdd} 0.3n 50p 50p 8n 20n)
rline   line_src line_in 50
vsclk   sclk     0 0

* rails
vvref   vref_src 0 0.9
rvref   vref_src vref 1k
iibias  0 ibias 10u
xrails  vref ibias vhi vlo vdd 0 rails
cwhi    vhi 0 13f
cwlo    vlo 0 13f

* line with its tap buffers and flip-flops
xdut line_in vc sclk q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vdd vdd 0
+ unit_array

.save v(vdd) v(vc) v(vhi) v(vlo) v(xrails.vrep) v(xdut.pd) v(xdut.p16)

.control
set num_threads=1

* Vectors made before the first analysis stay visible from every later plot.
let supply_v = 0
let half_v = 0
let k = 0
let vc_try = 0
let line_start = 0
let line_end = 0
let delay_ns = 0
let vc_mv = 0

* rails at the corner
op
let supply_v = v(vdd)
let vhi_v = v(vhi)
let vlo_v = v(vlo)
let vrep_v = v(xrails.vrep)
echo "supply_v = $&supply_v"
echo "vhi_v = $&vhi_v"
echo "vlo_v = $&vlo_v"
echo "vrep_v = $&vrep_v"
let half_v = supply_v / 2
set half = "$&half_v"
set supply_s = "$&supply_v"

* sweep
while k lt 50
  let vc_try = $supply_s - 1.30 + 0.025 * k
  alter vvc dc = $&vc_try
  tran 10p 4.2n
  let line_start = 0
  let line_end = 0
  meas tran line_start when v(xdut.pd)=$half rise=1
  meas tran line_end when v(xdut.p16)=$half rise=1
  if line_end > line_start
    let delay_ns = (line_end - line_start) * 1e9
    let vc_mv = vc_try * 1000
    echo "vc_mv_$&k = $&vc_mv"
    echo "delay_ns_$&k = $&delay_ns"
    if delay_ns > 3.0
      let k = 100
    end
  else
    let k = 100
  end
  let k = k + 1
end
rusage
.endc
.end
