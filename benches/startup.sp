startup: rails and DAC at code 16 from a supply and ibias ramp
* ------------------------------------------------------------------------------
* startup.sp: rail settling after power-up and the least rst_n release delay
* ------------------------------------------------------------------------------
* VDD and ibias ramp from zero in 100 ns. Copy a on the steady supply gives
* the final vc. The trim logic sets trim[4] five clk edges after rst_n is
* released and takes its first sample 24 cycles later, so vc must be within
* half a code at 56 ns after the release.

vdd  vdd  0 {vdd}
vdds vdds 0 pwl(0 0 100n {vdd})

* ------------------------------------------------------------------------------
* Copy a, steady
* ------------------------------------------------------------------------------
vrefa  vrefsa 0 0.9
rrefa  vrefsa vrefa 1k
iiba   0 biasa 10u
xa vrefa biasa vhia vloa vdd 0 rails
cwha vhia 0 15f
cwla vloa 0 15f
xdaca 0 0 0 0 vdd vhia vloa vca vdd 0 dac_r2r
xloada vdd vca vdd vdd sky130_fd_pr__pfet_01v8_lvt w=900 l=0.35 nf=180 ad=130.5 as=131.95 pd=1004.4 ps=1015.56

* ------------------------------------------------------------------------------
* Copy b, ramped
* ------------------------------------------------------------------------------
* The vref source is on from the start, as a bench reference would be.
vrefb  vrefsb 0 0.9
rrefb  vrefsb vrefb 1k
iibb   0 biasb pwl(0 0 100n 10u)
xb vrefb biasb vhib vlob vdds 0 rails
cwhb vhib 0 15f
cwlb vlob 0 15f

* code 16, the MSB following the supply through a kit buffer's 50 Ohm
rb4   vdds  b4b 50
xdacb 0 0 0 0 b4b vhib vlob vcb vdds 0 dac_r2r
xloadb vdds vcb vdds vdds sky130_fd_pr__pfet_01v8_lvt w=900 l=0.35 nf=180 ad=130.5 as=131.95 pd=1004.4 ps=1015.56

.control
set num_threads=1
optran 0 1 1 1e-14 1e-12 0
op
let offset = abs(v(xa.xhi.inp) - v(xa.xhi.inm)) + abs(v(xa.xlo.inp) - v(xa.xlo.inm))
if offset > 5e-3
  echo "ERROR: steady copy out of regulation or operating point not converged"
  quit 1
end
let vc_final = v(vca)
let half_code = (v(vhia) - v(vloa)) / 64
set vc_final = "$&vc_final"
set half_code = "$&half_code"
let half_code_mv = half_code * 1e3
echo "vc_final_v = $&vc_final"
echo "half_code_mv = $&half_code_mv"

* ------------------------------------------------------------------------------
* Ramp
* ------------------------------------------------------------------------------
tran 2n 8u 0 5n
let err = abs(v(vcb) - $vc_final)
let settled_at = -1
let k = length(time) - 1
while k > 0
  if err[k] > $half_code
    let settled_at = time[k]
    break
  end
  let k = k - 1
end
if settled_at < 0
  echo "ERROR: start-up check found no unsettled point"
  quit 1
end
let final_err = err[length(time) - 1]
if final_err > $half_code / 4
  echo "ERROR: vc of the ramped copy did not come up"
  quit 1
end

* delays counted from the end of both ramps
let vc_settle_ns = (settled_at - 100e-9) * 1e9
let release_delay_ns = vc_settle_ns - 56
if release_delay_ns < 0
  let release_delay_ns = 0
end
echo "vc_settle_ns = $&vc_settle_ns"
echo "release_delay_ns = $&release_delay_ns"

rusage
.endc
.end
