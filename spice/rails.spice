* ------------------------------------------------------------------------------
* rails.spice: DAC rails referred to a replica of the starving device
* ------------------------------------------------------------------------------
.subckt rails vref ibias vhi vlo vdd vss

* ------------------------------------------------------------------------------
* Rail values
* ------------------------------------------------------------------------------
* Each rail is V0 + G (VDD - 1.8 V) - (Vsg - vsg0), with Vsg the replica's.
* vsg0 is the replica's Vsg at tt, 27 C and 1.8 V (rail_op prints it).
* v0lo is the lowest that keeps vlo regulating at slow (0.13 V there). Both
* slopes stay at 1.05, because the cell asks for 1.2 to 3.3, beyond the
* 1.18 that a stage with a 0.25 share can form.
.param v0hi = 0.95
.param v0lo = 0.55
.param ghi  = 1.05
.param glo  = 1.05
.param vsg0 = 0.284

* pull of each stage's divider on vrep, and the inputs' share of vrep
.param rrep  = 4e6
.param share = 0.25

* ------------------------------------------------------------------------------
* Bias and replica
* ------------------------------------------------------------------------------
xbias ibias vbn vrep comp vdd vss bias_mirror

* The dividers' pull on vrep rises with VDD at (1 - share G) / rrep each. xrc
* injects the same slope into the feed's cascode source, so the replica's own
* current stays flat.
.param rcomp = {1 / ((1 - share * ghi) / rrep + (1 - share * glo) / rrep)}
xrc vdd comp vss sky130_fd_pr__res_high_po_0p35 l={rcomp / 995 - 0.97}

* 24 starving devices, pfet_01v8_lvt 6/0.35, at 20 uA from a 1:2 copy of ibias
xrep1  vrep vrep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrep2  vrep vrep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrep3  vrep vrep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrep4  vrep vrep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrep5  vrep vrep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrep6  vrep vrep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrep7  vrep vrep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrep8  vrep vrep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrep9  vrep vrep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrep10 vrep vrep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrep11 vrep vrep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrep12 vrep vrep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrep13 vrep vrep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrep14 vrep vrep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrep15 vrep vrep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrep16 vrep vrep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrep17 vrep vrep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrep18 vrep vrep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrep19 vrep vrep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrep20 vrep vrep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrep21 vrep vrep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrep22 vrep vrep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrep23 vrep vrep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrep24 vrep vrep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58

* ------------------------------------------------------------------------------
* Difference stages
* ------------------------------------------------------------------------------
xhi vref vrep vhi vbn vdd vss rail_stage gain={ghi} v0={v0hi} vsg0={vsg0} rrep={rrep} share={share} wout=5
xlo vref vrep vlo vbn vdd vss rail_stage gain={glo} v0={v0lo} vsg0={vsg0} rrep={rrep} share={share} wout=2.5

.ends rails
