* ------------------------------------------------------------------------------
* tap_buffer.spice: two-inverter tap buffer into one D pin
* ------------------------------------------------------------------------------
* Both phases see the same small inverter, so each cell output carries an
* equal load. Only the inp side goes on to the flip-flop.

.subckt tap_buffer inp inm out vdd vss

* input inverters, one per phase
* minimum n, 0.55 um p: about 1.6 fF on each cell output
xn1 a inp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1 a inp vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xn2 b inm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2 b inm vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68

* output inverter
* drives one dfxtp_1 D pin (about 1.7 fF) and the tap wire
xn3 out a vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xp3 out a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

.ends tap_buffer
