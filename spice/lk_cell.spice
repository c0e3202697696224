* ------------------------------------------------------------------------------
* lk_cell.spice: Lee-Kim differential delay cell
* ------------------------------------------------------------------------------
* outp follows inp. Only VDD - vc sets the starving current, and no device is
* gated from vss or from VDD alone.

.subckt lk_cell inp inm outp outm vc vdd vss

* input pair
* 2.0/0.15 lvt: a wider pair loads the previous cell and fights the latch
* longer, which costs more power than it gains in floor at slow
xn1 outm inp vss vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 outp inm vss vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* starving devices
* 25/0.35 lvt, drawn as four 6.25 um fingers with the drain on the two inner
* columns. The width lowers the floor at slow at almost no cost in power,
* because the cell power is the charge on the outputs and the pair's fight
* with the latch. The rails' replica is built from this device's length.
xp1 sp vc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=0.35 ad=4.25 as=5.75 pd=1.36 ps=14.34
xp2 sm vc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=0.35 ad=4.25 as=5.75 pd=1.36 ps=14.34

* cross-coupled latch
* pfet_01v8 at 0.15 um, because an lvt latch needs 0.35 um and puts 2.3
* times the gate load on the outputs
xp3 outm outp sm vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xp4 outp outm sp vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

.ends lk_cell
