* ------------------------------------------------------------------------------
* rail_stage.spice: difference stage for one DAC rail
* ------------------------------------------------------------------------------
* vout = v0 + gain (VDD - 1.8 V) with vref at 0.9 V
.subckt rail_stage vref vout vbn vdd vss gain=1.37 v0=1.06

* ------------------------------------------------------------------------------
* Network
* ------------------------------------------------------------------------------
* inp = share VDD, and inm balances vref, vout and vss on rin, rfb and rgnd:
*   gain = share rfb (1/rin + 1/rfb + 1/rgnd)
*   v0   = 1.8 gain - 0.9 rfb / rin
* The share puts both inputs at 0.30 V at VDD = 1.62 V. rin keeps the vref
* current of both stages under 5 uA. The loop's feedback factor is share / gain.
.param share = 0.185
.param rin   = 360e3
.param rdiv  = 500e3
.param rfb   = {rin * (1.8 * gain - v0) / 0.9}
.param rgnd  = {rfb / (gain / share - 1 - rfb / rin)}

* res_high_po 0.35 um at tt: R = 995 Ohm/um (l + 0.97 um), head included
.param rlen  = 995
.param lend  = 0.97

xrt vdd  inp  vss sky130_fd_pr__res_high_po_0p35 l={rdiv * (1 - share) / rlen - lend}
xrb inp  vss  vss sky130_fd_pr__res_high_po_0p35 l={rdiv * share / rlen - lend}
xri vref inm  vss sky130_fd_pr__res_high_po_0p35 l={rin / rlen - lend}
xrf vout inm  vss sky130_fd_pr__res_high_po_0p35 l={rfb / rlen - lend}
xrg inm  vss  vss sky130_fd_pr__res_high_po_0p35 l={rgnd / rlen - lend}

* ------------------------------------------------------------------------------
* Amplifier
* ------------------------------------------------------------------------------
xamp inp inm vout vbn vdd vss rail_amp

.ends rail_stage
