* ------------------------------------------------------------------------------
* delay_line.spice: driver, sixteen Lee-Kim cells and end dummy
* ------------------------------------------------------------------------------
* A rising line_in gives a rising edge on every p tap.

.subckt delay_line line_in vc
+ p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 p16 m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15 m16
+ vdd vss

* single-ended to differential
* 1.0/2.0 is the load the front end is sized for; m is one inverter behind
* p's two, and the driver cell's latch absorbs that skew
xi1n  ni  line_in vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1p  ni  line_in vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi2n  pi  ni      vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2p  pi  ni      vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi3n  mi  line_in vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi3p  mi  line_in vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* driver cell
* Same cell and load as the line, so cell 1 sees the edges every other cell sees.
x0    pi mi pd md vc vdd vss lk_cell
xt0   pd md t0 vdd vss tap_buffer

* line
x1   pd md p1 m1 vc vdd vss lk_cell
x2   p1 m1 p2 m2 vc vdd vss lk_cell
x3   p2 m2 p3 m3 vc vdd vss lk_cell
x4   p3 m3 p4 m4 vc vdd vss lk_cell
x5   p4 m4 p5 m5 vc vdd vss lk_cell
x6   p5 m5 p6 m6 vc vdd vss lk_cell
x7   p6 m6 p7 m7 vc vdd vss lk_cell
x8   p7 m7 p8 m8 vc vdd vss lk_cell
x9   p8 m8 p9 m9 vc vdd vss lk_cell
x10  p9 m9 p10 m10 vc vdd vss lk_cell
x11  p10 m10 p11 m11 vc vdd vss lk_cell
x12  p11 m11 p12 m12 vc vdd vss lk_cell
x13  p12 m12 p13 m13 vc vdd vss lk_cell
x14  p13 m13 p14 m14 vc vdd vss lk_cell
x15  p14 m14 p15 m15 vc vdd vss lk_cell
x16  p15 m15 p16 m16 vc vdd vss lk_cell

* end dummy
* Loads cell 16 as every cell is loaded by the next.
x17   p16 m16 p17 m17 vc vdd vss lk_cell
xt17  p17 m17 t17 vdd vss tap_buffer

.ends delay_line
