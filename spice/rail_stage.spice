* ------------------------------------------------------------------------------
* rail_stage.spice: replica-referred difference stage for one DAC rail
* ------------------------------------------------------------------------------
* vout = v0 + gain (VDD - 1.8 V) - (Vsg - vsg0), where vrep = VDD - Vsg
.subckt rail_stage vref vrep vout vbn vdd vss
+ gain=1.05 v0=0.55 vsg0=0.36 rrep=7.5e6 share=0.25 wout=5

* ------------------------------------------------------------------------------
* Network
* ------------------------------------------------------------------------------
* inp = share vrep + (1 - share) vtap with vtap = tap VDD, and
* inm = share vout + (share rfb / rin) vref. Equal inputs give
*   vout = vrep + (gain - 1) VDD - (rfb / rin) vref
* The share keeps both inputs under 0.30 V at 1.62 V, and rrep keeps the pull
* on vrep near 0.4 uA a stage. The loop's feedback factor is the share.
.param tap   = {(gain - 1) * share / (1 - share)}
.param rdiv  = 600e3
.param rth   = {rdiv * tap * (1 - tap)}
.param rtap  = {rrep * share / (1 - share) - rth}
.param rin   = 360e3
.param rfb   = {rin * (1.8 * gain - vsg0 - v0) / 0.9}
.param rgnd  = {1 / (1 / (share * rfb) - 1 / rfb - 1 / rin)}

* res_high_po at tt, head included: R = 995 Ohm/um (l + 0.97 um) at 0.35 um
* and 471 Ohm/um (l + 1.12 um) at 0.69 um. The feedback side is 0.69 um wide
* because its mismatch goes to the rail at 1 / share.
.param rlen  = 995
.param lend  = 0.97
.param rlenw = 471
.param lendw = 1.12

* The two resistors on inp are res_xhigh_po at 0.35 um: R = 7375 Ohm/um
* (l - 0.059 um) + 224 Ohm of heads at tt. Their substrate capacitance, half
* of it on inp, is a sixth of a res_high_po's of the same value, and it and
* the pair's gate set the time constant of inp behind its 1 MOhm. Their
* temperature coefficient cancels in the share, which they form with each
* other, except against the tap divider's 9.8 kOhm Thevenin resistance, 0.7 %
* of the xrt branch. The kit's models give res_xhigh_po tc1 = -2.47e-3/K and
* res_high_po +0.51e-3/K, so from 27 to 125 C the share moves by about
* 0.14 % and each rail by about 2 mV, both rails alike (hand estimate): a
* sixth of a code, not a slope. ngspice drops res_xhigh_po's temperature
* coefficient, so no run here shows it, and rail_op stops on a false
* operating point, which that model can give.
.param rlenx  = 7375
.param lendx  = 0.059
.param rheadx = 224

xrr vrep inp  vss sky130_fd_pr__res_xhigh_po_0p35 l={(rrep - rheadx) / rlenx + lendx}
xrt inp  vtap vss sky130_fd_pr__res_xhigh_po_0p35 l={(rtap - rheadx) / rlenx + lendx}
xrd vdd  vtap vss sky130_fd_pr__res_high_po_0p35 l={rdiv * (1 - tap) / rlen - lend}
xrs vtap vss  vss sky130_fd_pr__res_high_po_0p35 l={rdiv * tap / rlen - lend}
xri vref inm  vss sky130_fd_pr__res_high_po_0p69 l={rin / rlenw - lendw}
xrf vout inm  vss sky130_fd_pr__res_high_po_0p69 l={rfb / rlenw - lendw}
xrg inm  vss  vss sky130_fd_pr__res_high_po_0p69 l={rgnd / rlenw - lendw}

* xcf makes the feedback divider flat with the input pair's gate capacitance,
* so that the divider adds no pole inside the loop. 0.12 pF is the 40/4
* pair's 0.45 pF scaled by gate area to the 20/2 pair, an estimate: amp_loop
* gives 60 deg at fast with it and 62 deg with 0.25 pF, which slowed the
* rails' start-up to 541 ns.
.param cin   = 0.12e-12
.param cfb   = {cin * share / (1 - share)}
.param cside = {sqrt(cfb / 2e-15) * 1e-6}
xcf vout inm sky130_fd_pr__cap_mim_m3_1 w={cside * 1e6} l={cside * 1e6}

* ------------------------------------------------------------------------------
* Amplifier
* ------------------------------------------------------------------------------
xamp inp inm vout vbn vdd vss rail_amp wout={wout}

.ends rail_stage
