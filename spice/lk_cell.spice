* ------------------------------------------------------------------------------
* lk_cell.spice: Lee-Kim differential delay cell
* ------------------------------------------------------------------------------
* outp follows inp. Only VDD - vc sets the starving current, and no device is
* gated from vss or from VDD alone.

.subckt lk_cell inp inm outp outm vc vdd vss

* input pair
xn1 outm inp vss vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 outp inm vss vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* starving devices
* 25 um in five fingers: a wide device lowers the floor at slow for no power
xp1 sp vc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=0.35 nf=5 ad=4.35 as=4.35 pd=16.74 ps=16.74
xp2 sm vc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=0.35 nf=5 ad=4.35 as=4.35 pd=16.74 ps=16.74

* cross-coupled latch
* pfet_01v8 rather than lvt, whose 0.35 um minimum length loads the outputs
xp3 outm outp sm vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xp4 outp outm sp vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

.ends lk_cell
