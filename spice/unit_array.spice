* ------------------------------------------------------------------------------
* unit_array.spice: drawn delay line, tap buffers and sampler
* ------------------------------------------------------------------------------
* The LVS reference of the drawn array, holding devices only: its wire loads
* come from the extraction. The line and the sampler are written out at this
* level so that the probed nets pd, p16, d0..d15 and clk_leaf0..clk_leaf3 are
* nets of this subcircuit, which keep their names in the extracted netlist.
* The line, the tap buffers and the sampler each have their own supply pin, so
* that each share of the power can be read and the sampler's current stays off
* the cells' rail.

.subckt unit_array line_in vc sclk q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd_line vdd_tap vdd_samp vss

* ------------------------------------------------------------------------------
* Delay line
* ------------------------------------------------------------------------------
* single-ended to differential
* 1.0/2.0 is the load the front end is sized for, as in delay_line
xi1n  ni  line_in vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1p  ni  line_in vdd_line vdd_line sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi2n  pi  ni      vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2p  pi  ni      vdd_line vdd_line sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi3n  mi  line_in vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi3p  mi  line_in vdd_line vdd_line sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* driver cell
x0    pi mi pd md vc vdd_line vss lk_cell
xt0   pd md t0 vdd_tap vss tap_buffer

* line
x1    pd md p1 m1 vc vdd_line vss lk_cell
x2    p1 m1 p2 m2 vc vdd_line vss lk_cell
x3    p2 m2 p3 m3 vc vdd_line vss lk_cell
x4    p3 m3 p4 m4 vc vdd_line vss lk_cell
x5    p4 m4 p5 m5 vc vdd_line vss lk_cell
x6    p5 m5 p6 m6 vc vdd_line vss lk_cell
x7    p6 m6 p7 m7 vc vdd_line vss lk_cell
x8    p7 m7 p8 m8 vc vdd_line vss lk_cell
x9    p8 m8 p9 m9 vc vdd_line vss lk_cell
x10   p9 m9 p10 m10 vc vdd_line vss lk_cell
x11   p10 m10 p11 m11 vc vdd_line vss lk_cell
x12   p11 m11 p12 m12 vc vdd_line vss lk_cell
x13   p12 m12 p13 m13 vc vdd_line vss lk_cell
x14   p13 m13 p14 m14 vc vdd_line vss lk_cell
x15   p14 m14 p15 m15 vc vdd_line vss lk_cell
x16   p15 m15 p16 m16 vc vdd_line vss lk_cell

* end dummy
x17   p16 m16 p17 m17 vc vdd_line vss lk_cell
xt17  p17 m17 t17 vdd_tap vss tap_buffer

* ------------------------------------------------------------------------------
* Tap buffers
* ------------------------------------------------------------------------------
xtap0   p1   m1   d0   vdd_tap vss tap_buffer
xtap1   p2   m2   d1   vdd_tap vss tap_buffer
xtap2   p3   m3   d2   vdd_tap vss tap_buffer
xtap3   p4   m4   d3   vdd_tap vss tap_buffer
xtap4   p5   m5   d4   vdd_tap vss tap_buffer
xtap5   p6   m6   d5   vdd_tap vss tap_buffer
xtap6   p7   m7   d6   vdd_tap vss tap_buffer
xtap7   p8   m8   d7   vdd_tap vss tap_buffer
xtap8   p9   m9   d8   vdd_tap vss tap_buffer
xtap9   p10  m10  d9   vdd_tap vss tap_buffer
xtap10  p11  m11  d10  vdd_tap vss tap_buffer
xtap11  p12  m12  d11  vdd_tap vss tap_buffer
xtap12  p13  m13  d12  vdd_tap vss tap_buffer
xtap13  p14  m14  d13  vdd_tap vss tap_buffer
xtap14  p15  m15  d14  vdd_tap vss tap_buffer
xtap15  p16  m16  d15  vdd_tap vss tap_buffer

* ------------------------------------------------------------------------------
* Sampler
* ------------------------------------------------------------------------------
xroot  sclk vss vss vdd_samp vdd_samp clk_root sky130_fd_sc_hd__clkbuf_8
xleaf0 clk_root vss vss vdd_samp vdd_samp clk_leaf0 sky130_fd_sc_hd__clkbuf_2
xleaf1 clk_root vss vss vdd_samp vdd_samp clk_leaf1 sky130_fd_sc_hd__clkbuf_2
xleaf2 clk_root vss vss vdd_samp vdd_samp clk_leaf2 sky130_fd_sc_hd__clkbuf_2
xleaf3 clk_root vss vss vdd_samp vdd_samp clk_leaf3 sky130_fd_sc_hd__clkbuf_2

xff0   clk_leaf0 d0   vss vss vdd_samp vdd_samp q0   sky130_fd_sc_hd__dfxtp_1
xff1   clk_leaf0 d1   vss vss vdd_samp vdd_samp q1   sky130_fd_sc_hd__dfxtp_1
xff2   clk_leaf0 d2   vss vss vdd_samp vdd_samp q2   sky130_fd_sc_hd__dfxtp_1
xff3   clk_leaf0 d3   vss vss vdd_samp vdd_samp q3   sky130_fd_sc_hd__dfxtp_1
xff4   clk_leaf1 d4   vss vss vdd_samp vdd_samp q4   sky130_fd_sc_hd__dfxtp_1
xff5   clk_leaf1 d5   vss vss vdd_samp vdd_samp q5   sky130_fd_sc_hd__dfxtp_1
xff6   clk_leaf1 d6   vss vss vdd_samp vdd_samp q6   sky130_fd_sc_hd__dfxtp_1
xff7   clk_leaf1 d7   vss vss vdd_samp vdd_samp q7   sky130_fd_sc_hd__dfxtp_1
xff8   clk_leaf2 d8   vss vss vdd_samp vdd_samp q8   sky130_fd_sc_hd__dfxtp_1
xff9   clk_leaf2 d9   vss vss vdd_samp vdd_samp q9   sky130_fd_sc_hd__dfxtp_1
xff10  clk_leaf2 d10  vss vss vdd_samp vdd_samp q10  sky130_fd_sc_hd__dfxtp_1
xff11  clk_leaf2 d11  vss vss vdd_samp vdd_samp q11  sky130_fd_sc_hd__dfxtp_1
xff12  clk_leaf3 d12  vss vss vdd_samp vdd_samp q12  sky130_fd_sc_hd__dfxtp_1
xff13  clk_leaf3 d13  vss vss vdd_samp vdd_samp q13  sky130_fd_sc_hd__dfxtp_1
xff14  clk_leaf3 d14  vss vss vdd_samp vdd_samp q14  sky130_fd_sc_hd__dfxtp_1
xff15  clk_leaf3 d15  vss vss vdd_samp vdd_samp q15  sky130_fd_sc_hd__dfxtp_1

.ends unit_array
