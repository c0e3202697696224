amp_loop: rail amplifier loop gain and phase margin, DAC codes 0 and 31
* ------------------------------------------------------------------------------
* amp_loop.sp: rail amplifier loop gain and phase margin
* ------------------------------------------------------------------------------
* The output of each amplifier joins the ladder inside its stage, so the loop
* is opened at the amplifier's inverting input instead, where a gate is the
* only load. Two AC runs give the two halves of the return ratio:
*   a  1 F from the input node to an AC source holds that node; the amplifier,
*      loaded by the DAC and vc, answers at its output: A = -v(out) / v(inj)
*   b  1 F from the output to an AC source holds the output; the network,
*      loaded by the input gates, answers at the input: H = v(in) / v(drv)
* T = A H. The unused capacitor is set to 1e-20 F in each run.

.param code = 0

vdd   vdd   0     {vdd}
vrefs vrefs 0     0.9
rref  vrefs vref  1k
iib   0     ibias 10u

x1 vref ibias vhi vlo vdd 0 rails

* estimated wire: each rail 100 um of met2 to the DAC at 0.13 fF/um
cwh vhi 0 15f
cwl vlo 0 15f

* ------------------------------------------------------------------------------
* DAC and its load
* ------------------------------------------------------------------------------
.param bit0 = {floor(code / 1)  - 2 * floor(code / 2)}
.param bit1 = {floor(code / 2)  - 2 * floor(code / 4)}
.param bit2 = {floor(code / 4)  - 2 * floor(code / 8)}
.param bit3 = {floor(code / 8)  - 2 * floor(code / 16)}
.param bit4 = {floor(code / 16) - 2 * floor(code / 32)}
rup0 vdd b0 {50 + 1e12 * (1 - bit0)}
rdn0 b0  0  {50 + 1e12 * bit0}
rup1 vdd b1 {50 + 1e12 * (1 - bit1)}
rdn1 b1  0  {50 + 1e12 * bit1}
rup2 vdd b2 {50 + 1e12 * (1 - bit2)}
rdn2 b2  0  {50 + 1e12 * bit2}
rup3 vdd b3 {50 + 1e12 * (1 - bit3)}
rdn3 b3  0  {50 + 1e12 * bit3}
rup4 vdd b4 {50 + 1e12 * (1 - bit4)}
rdn4 b4  0  {50 + 1e12 * bit4}

xdac b0 b1 b2 b3 b4 vhi vlo vc vdd 0 dac_r2r

* vc load: the starving gates of 16 cells, the driver cell and the dummy, two
* each (pfet_01v8_lvt 25/0.35), merged with the drains at vdd as when idle
xload vdd vc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=900 l=0.35 nf=180 ad=130.5 as=131.95 pd=1004.4 ps=1015.56

* ------------------------------------------------------------------------------
* Loop probes
* ------------------------------------------------------------------------------
cinhi  x1.xhi.inm injhi 1e-20
vinjhi injhi 0 dc 0 ac 0
couthi vhi     drvhi 1e-20
vdrvhi drvhi 0 dc 0 ac 0
cinlo  x1.xlo.inm injlo 1e-20
vinjlo injlo 0 dc 0 ac 0
coutlo vlo     drvlo 1e-20
vdrvlo drvlo 0 dc 0 ac 0

.control
set num_threads=1
optran 0 1 1 1e-14 1e-12 0

let pm_min = 1e3
let t0_min = 1e3
let supply_ua = 0

foreach code 0 31
  alterparam code = $code
  reset
  op
  let offset = abs(v(x1.xhi.inp) - v(x1.xhi.inm)) + abs(v(x1.xlo.inp) - v(x1.xlo.inm))
  if offset > 10e-3
    echo "ERROR: rails out of regulation or operating point not converged at code $code"
    quit 1
  end
  if $code = 0
    let supply_ua = -1e6 * i(vdd)
  end

  foreach rail hi lo
    * ----------------------------------------------------------------------------
    * Forward half and return half
    * ----------------------------------------------------------------------------
    alter cin$rail c=1
    alter vinj$rail ac=1
    ac dec 40 100 1g
    let a = -v(v$rail)
    set forward = $curplot
    alter cin$rail c=1e-20
    alter vinj$rail ac=0

    alter cout$rail c=1
    alter vdrv$rail ac=1
    ac dec 40 100 1g
    alter cout$rail c=1e-20
    alter vdrv$rail ac=0

    let t = {$forward}.a * v(x1.x{$rail}.inm)
    let tdb = db(t)
    let tph = 180 / pi * cph(t)
    let f = frequency

    * ----------------------------------------------------------------------------
    * Every 0 dB crossing, interpolated in log frequency
    * ----------------------------------------------------------------------------
    let n = length(f)
    let k = 0
    let crossings = 0
    let pm = 1e3
    let ugf = 0
    while k < n - 1
      let g1 = real(tdb[k])
      let g2 = real(tdb[k + 1])
      if g1 * g2 <= 0
        if g1 <> g2
          let frac = g1 / (g1 - g2)
          let fx = real(f[k]) * exp(frac * ln(real(f[k + 1]) / real(f[k])))
          let px = real(tph[k]) + frac * (real(tph[k + 1]) - real(tph[k]))
          let margin = 180 + px
          if crossings = 0
            let ugf = fx
          end
          if margin < pm
            let pm = margin
          end
          let crossings = crossings + 1
        end
      end
      let k = k + 1
    end
    if crossings = 0
      echo "ERROR: no unity loop gain crossing, $rail rail, code $code"
      quit 1
    end

    let t0 = real(tdb[0])
    let ugf_mhz = ugf / 1e6
    echo "pm_{$rail}_code$code = $&pm"
    echo "ugf_{$rail}_code{$code}_mhz = $&ugf_mhz"
    echo "loop_gain_{$rail}_code{$code}_db = $&t0"
    if pm < pm_min
      let pm_min = pm
    end
    if t0 < t0_min
      let t0_min = t0
    end
  end
end

let phase_margin_deg = pm_min
let loop_gain_min_db = t0_min
echo "phase_margin_deg = $&phase_margin_deg"
echo "loop_gain_min_db = $&loop_gain_min_db"
echo "supply_ua = $&supply_ua"

rusage
.endc
.end
