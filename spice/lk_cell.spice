* ------------------------------------------------------------------------------
* lk_cell.spice: Lee-Kim differential delay cell
* ------------------------------------------------------------------------------
* outp follows inp. Only VDD - vc sets the starving current, and no device is
* gated from vss or from VDD alone. Junction areas are those of the drawn
* cell, where every device is two fingers around one drain of 0.28 um.

.subckt lk_cell inp inm outp outm vc vdd vss

* input pair
* 2.2/0.15 lvt: the drawn row leaves about 2.0 fF of wire on p and 2.6 fF
* on m, and 2.0 um floors above 1.9 ns at slow on that load
xn1 outm inp vss vss sky130_fd_pr__nfet_01v8_lvt w=2.2 l=0.15 ad=0.308 as=0.638 pd=2.76 ps=5.56
xn2 outp inm vss vss sky130_fd_pr__nfet_01v8_lvt w=2.2 l=0.15 ad=0.308 as=0.638 pd=2.76 ps=5.56

* starving devices
* 25/0.35 lvt, drawn as two 12.5 um fingers each, side by side with the
* vdd columns shared. The width lowers the floor at slow at almost no cost
* in power, because the cell power is the charge on the outputs and the
* pair's fight with the latch. The rails' replica is built from this
* device's length.
xp1 sp vc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=0.35 ad=4.25 as=5.75 pd=25.68 ps=38.42
xp2 sm vc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=0.35 ad=4.25 as=5.75 pd=25.68 ps=38.42

* cross-coupled latch
* pfet_01v8 at 0.15 um, because an lvt latch needs 0.35 um and puts 2.3
* times the gate load on the outputs
xp3 outm outp sm vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.392 as=0.812 pd=3.36 ps=6.76
xp4 outp outm sp vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.392 as=0.812 pd=3.36 ps=6.76

.ends lk_cell
