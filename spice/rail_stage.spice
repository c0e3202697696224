* ------------------------------------------------------------------------------
* rail_stage.spice: replica-referred difference stage for one DAC rail
* ------------------------------------------------------------------------------
* vout = vrep + (gain - 1) (VDD - 2 vref) - (1.8 V - vsg0 - v0) vref / 0.9
* v0 must stay below 1.8 V - vsg0.
.subckt rail_stage vref vrep vout vbn vdd vss
+ gain=1.22 v0=1.2 vsg0=0.394 share=0.25 rin=900e3 wout=5 lout=0.5 wdiode=3.75 ccside=12.5
+ nfno=8 lno=1 lrz=39.2

* ------------------------------------------------------------------------------
* Network
* ------------------------------------------------------------------------------
* The two input networks are alike: on inp vrep and a VDD tap, on inm vout
* and a vref tap, with the same weights and no branch to ground. vrep then
* passes with a gain of one, the noise gain is 1 / share, and both shares move
* together over process and temperature. The taps have res_generic_nd at the
* bottom, so tap rises with temperature and with it gain - 1. The vref tap is
* set to cancel the VDD tap at 1.8 V apart from the level term, and enough of
* its top is res_generic_nd too that V0 stays put over temperature.
* inm's network is six times lower in resistance than inp's, which loads
* vrep, so that inm recovers quickly from the supply ramp.
.param slope  = {gain - 1}
.param tap    = {slope * share / (1 - share)}
.param offset = {(1.8 - vsg0 - v0) / 0.9}
.param tapm   = {tap * (2 * slope + offset) / slope}
.param ndp    = 0.14
.param ndm    = {1 - 2 * slope / (2 * slope + offset) * (1 - tap) * (1 - ndp) / (1 - tapm)}

* branch weights, with rin the Thevenin resistance of inp
.param rrep  = {rin / share}
.param rtap  = {tap * rin / (share * slope)}
.param scale = 6

* Both dividers have the same Thevenin resistance, 5 % of the VDD branch and
* 30 % of the vref branch. It keeps the nd junctions on the taps quick and the
* vref current near 2 uA a stage. Because the vref tap's Thevenin resistance
* is mostly res_generic_nd, ndu of the VDD branch is res_generic_nd as well,
* so that the two shares move together over temperature. The Thevenin
* resistances are partly res_high_po, so ndu is 0.8 of their difference.
.param thp   = 0.05
.param rthp  = {thp * rtap}
.param rthm  = {0.05 * rtap}
.param ndu   = {0.8 * (0.05 * scale - thp)}

* res_high_po 0.35 um at tt, heads included: R = 995 Ohm/um (l + 0.97 um).
* res_generic_nd 0.42 um: R = 275 Ohm/um at 27 C.
.param rlen  = 995
.param lend  = 0.97
.param rlnd  = 275

xrr  vrep  inp   vss sky130_fd_pr__res_high_po_0p35 l={rrep / rlen - lend}
xrun vtapp vru   vss sky130_fd_pr__res_generic_nd w=0.42 l={ndu * rtap / rlnd}
xru  vru   inp   vss sky130_fd_pr__res_high_po_0p35 l={(1 - thp - ndu) * rtap / rlen - lend}
xrdp vdd   vmidp vss sky130_fd_pr__res_high_po_0p35 l={(1 - ndp) * rthp / tap / rlen - lend}
xrnp vmidp vtapp vss sky130_fd_pr__res_generic_nd w=0.42 l={ndp * rthp / tap / rlnd}
xrsp vtapp vss   vss sky130_fd_pr__res_generic_nd w=0.42 l={rthp / (1 - tap) / rlnd}

xrf  vout  inm   vss sky130_fd_pr__res_high_po_0p35 l={rrep / scale / rlen - lend}
xrv  vtapm inm   vss sky130_fd_pr__res_high_po_0p35 l={(rtap / scale - rthm) / rlen - lend}
xrdm vref  vmidm vss sky130_fd_pr__res_high_po_0p35 l={(1 - ndm) * rthm / tapm / rlen - lend}
xrnm vmidm vtapm vss sky130_fd_pr__res_generic_nd w=0.42 l={ndm * rthm / tapm / rlnd}
xrsm vtapm vss   vss sky130_fd_pr__res_generic_nd w=0.42 l={rthm / (1 - tapm) / rlnd}

* xcf is sized for 0.25 pF on inm, an estimate of the pair's gate and the
* resistors' own. inm carries less, so the divider's ratio rises from 0.25 at
* low frequency to about 0.6 above the loop's bandwidth, which gives the
* loop lead; a flat divider left the vlo loop with its earlier 48/1 sink 33
* to 37 deg at its worst supply and temperature end.
* 0.45 pF left a slow tail at start-up.
.param cin   = 0.25e-12
.param cfb   = {cin * share / (1 - share)}
.param cside = {sqrt(cfb / 2e-15) * 1e-6}
xcf vout inm sky130_fd_pr__cap_mim_m3_1 w={cside * 1e6} l={cside * 1e6}

* ------------------------------------------------------------------------------
* Amplifier
* ------------------------------------------------------------------------------
xamp inp inm vout vbn vdd vss rail_amp wout={wout} lout={lout} wdiode={wdiode} ccside={ccside}
+ nfno={nfno} lno={lno} lrz={lrz}

.ends rail_stage
