* ------------------------------------------------------------------------------
* lk_cell.spice: Lee-Kim differential delay cell
* ------------------------------------------------------------------------------
* outp follows inp. Delay rises with vc, which starves the latch's pull-up.

.subckt lk_cell inp inm outp outm vc vdd vss

* input pair
* lvt so the pair wins the fight against the latch: 88 ps floor at tt, 102 ps at ss -40 C
xn1 outm inp vss vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 outp inm vss vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* starving devices
* 3.0/0.15: the latch, not the starving device, sets the floor at vc = 0
xp1 sp vc vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp2 sm vc vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* bleed devices
* Always on. They bound the delay as vc nears cutoff, which limits the largest
* DAC step at the cold corners.
xp5 sp vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp6 sm vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* cross-coupled latch
* 1.26 um: faster rise than 0.84 um at the same input-pair fight
xp3 outm outp sm vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xp4 outp outm sp vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

.ends lk_cell
