* ------------------------------------------------------------------------------
* rails.spice: DAC rails referred to a replica of the starving device
* ------------------------------------------------------------------------------
.subckt rails vref ibias vhi vlo vdd vss

* ------------------------------------------------------------------------------
* Rail values
* ------------------------------------------------------------------------------
* Each rail is V0 + G (VDD - 1.8 V) - (Vsg - vsg0), with Vsg the replica's
* and vsg0 its value at tt, 27 C and 1.8 V (rail_op prints it). G is given at
* 27 C and rises with temperature through each stage's dividers.
* v0hi keeps the top code's step at tt under 60 ps, which leaves ff, 125 C at
* 1.8 V trimmed at code 31. Code 0 reaches 2.0 ns at slow only with glo near
* 1.5, whose vref tap draws more than the 5 uA that vref may give, because a
* lower v0lo alone widens the span past that step.
.param v0hi = 1.323
.param v0lo = 1.185
.param ghi  = 1.24
.param glo  = 1.24
.param vsg0 = 0.394

* each stage's input share of vrep and the Thevenin resistance of inp
.param share = 0.25
.param rin   = 900e3

* ------------------------------------------------------------------------------
* Bias and replica
* ------------------------------------------------------------------------------
xbias ibias vbn vrep comp vdd vss bias_mirror

* The dividers' pull on vrep rises with VDD at (1 - share G) / rrep each. xrc
* injects the same slope into the feed's cascode source, so the replica's own
* current stays flat.
.param rrep  = {rin / share}
.param rcomp = {1 / ((1 - share * ghi) / rrep + (1 - share * glo) / rrep)}
xrc vdd comp vss sky130_fd_pr__res_high_po_0p35 l={rcomp / 995 - 0.97}

* 24 narrow units of the starving device (pfet_01v8_lvt, L 0.35) at 15 uA
* from a 2:3 copy of ibias. 0.42 um units carry 1.5 uA/um, within a factor
* of 2.3 of the starving device's mean current over an edge on the 2.0 ns line.
xrep1  vrep vrep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep2  vrep vrep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep3  vrep vrep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep4  vrep vrep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep5  vrep vrep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep6  vrep vrep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep7  vrep vrep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep8  vrep vrep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep9  vrep vrep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep10 vrep vrep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep11 vrep vrep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep12 vrep vrep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep13 vrep vrep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep14 vrep vrep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep15 vrep vrep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep16 vrep vrep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep17 vrep vrep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep18 vrep vrep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep19 vrep vrep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep20 vrep vrep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep21 vrep vrep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep22 vrep vrep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep23 vrep vrep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep24 vrep vrep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Difference stages
* ------------------------------------------------------------------------------
* The vhi amplifier sources the ladder's current, up to 25 uA at code 31 at
* fast, so its output carries 38 uA at tt and 46 uA at fast. The ladder's
* current flows into vlo, whose output carries 8 uA. At code 0 vlo carries
* the whole ladder, the on switches' channels and vc, and its loop needs more
* phase than vhi's: a 0.39 pF Miller capacitor, a 36/0.75 output sink of the
* same W/L as 48/1, whose gate loads the first stage a little over half as
* much and so raises the second pole, and 95 kOhm in series with the
* capacitor, which puts the zero at two to three times the loop's bandwidth.
xhi vref vrep vhi vbn vdd vss rail_stage gain={ghi} v0={v0hi} vsg0={vsg0} share={share} rin={rin} wout=36
xlo vref vrep vlo vbn vdd vss rail_stage gain={glo} v0={v0lo} vsg0={vsg0} share={share} rin={rin} wout=6.5 ccside=14
+ nfno=6 lno=0.75 lrz=95

.ends rails
