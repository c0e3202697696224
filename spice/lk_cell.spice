* ------------------------------------------------------------------------------
* lk_cell.spice: Lee-Kim differential delay cell
* ------------------------------------------------------------------------------
* outp follows inp. Only VDD - vc sets the starving current, and no device is
* gated from vss or from VDD alone.

.subckt lk_cell inp inm outp outm vc vdd vss

* input pair
* 2.5/0.15 lvt: with the drawn wire loads a 1.26 um pair set a 2.56 ns
* floor on the line at tt, and 3.0 um cost power and loaded the previous cell
xn1 outm inp vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xn2 outp inm vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

* starving devices
* The rails' replica repeats this exact device.
xp1 sp vc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.0 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp2 sm vc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.0 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58

* cross-coupled latch
* pfet_01v8 2.0/0.15 rather than lvt, whose 0.35 um minimum length puts
* 2.3 times the gate load on the outputs; an lvt latch of any width left
* the line above 1.88 ns at tt with vc at 0 V
xp3 outm outp sm vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp4 outp outm sp vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends lk_cell
