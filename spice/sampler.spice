* ------------------------------------------------------------------------------
* sampler.spice: tap flip-flops and balanced sclk tree
* ------------------------------------------------------------------------------
.subckt sampler d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 sclk q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vss

* ------------------------------------------------------------------------------
* Clock tree
* ------------------------------------------------------------------------------
* root clkbuf_8: its input (n 0.84, p 2.0 um) matches the line driver's
* first inverter, so line_in and sclk load the front end alike
xroot sclk vss vss vdd vdd clk_root sky130_fd_sc_hd__clkbuf_8

* estimated wire: sclk trunk from the front end, 35 um of met2 (as line_in)
ctrunk  sclk     vss 5f

* estimated wire: four equal branches to the leaf buffers, each 40 um of met2
* at 0.14 fF/um, lengths equalised over the 16 taps
cbranch0 clk_root vss 5.6f
cbranch1 clk_root vss 5.6f
cbranch2 clk_root vss 5.6f
cbranch3 clk_root vss 5.6f

* leaves, four flip-flops each
xleaf0 clk_root vss vss vdd vdd clk_leaf0 sky130_fd_sc_hd__clkbuf_2
xleaf1 clk_root vss vss vdd vdd clk_leaf1 sky130_fd_sc_hd__clkbuf_2
xleaf2 clk_root vss vss vdd vdd clk_leaf2 sky130_fd_sc_hd__clkbuf_2
xleaf3 clk_root vss vss vdd vdd clk_leaf3 sky130_fd_sc_hd__clkbuf_2

* estimated wire: one 10 um met1 stub to every CLK pin at 0.14 fF/um
cstub0  clk_leaf0 vss 1.4f
cstub1  clk_leaf0 vss 1.4f
cstub2  clk_leaf0 vss 1.4f
cstub3  clk_leaf0 vss 1.4f
cstub4  clk_leaf1 vss 1.4f
cstub5  clk_leaf1 vss 1.4f
cstub6  clk_leaf1 vss 1.4f
cstub7  clk_leaf1 vss 1.4f
cstub8  clk_leaf2 vss 1.4f
cstub9  clk_leaf2 vss 1.4f
cstub10 clk_leaf2 vss 1.4f
cstub11 clk_leaf2 vss 1.4f
cstub12 clk_leaf3 vss 1.4f
cstub13 clk_leaf3 vss 1.4f
cstub14 clk_leaf3 vss 1.4f
cstub15 clk_leaf3 vss 1.4f

* ------------------------------------------------------------------------------
* Flip-flops
* ------------------------------------------------------------------------------
xff0  clk_leaf0 d0  vss vss vdd vdd q0  sky130_fd_sc_hd__dfxtp_1
xff1  clk_leaf0 d1  vss vss vdd vdd q1  sky130_fd_sc_hd__dfxtp_1
xff2  clk_leaf0 d2  vss vss vdd vdd q2  sky130_fd_sc_hd__dfxtp_1
xff3  clk_leaf0 d3  vss vss vdd vdd q3  sky130_fd_sc_hd__dfxtp_1
xff4  clk_leaf1 d4  vss vss vdd vdd q4  sky130_fd_sc_hd__dfxtp_1
xff5  clk_leaf1 d5  vss vss vdd vdd q5  sky130_fd_sc_hd__dfxtp_1
xff6  clk_leaf1 d6  vss vss vdd vdd q6  sky130_fd_sc_hd__dfxtp_1
xff7  clk_leaf1 d7  vss vss vdd vdd q7  sky130_fd_sc_hd__dfxtp_1
xff8  clk_leaf2 d8  vss vss vdd vdd q8  sky130_fd_sc_hd__dfxtp_1
xff9  clk_leaf2 d9  vss vss vdd vdd q9  sky130_fd_sc_hd__dfxtp_1
xff10 clk_leaf2 d10 vss vss vdd vdd q10 sky130_fd_sc_hd__dfxtp_1
xff11 clk_leaf2 d11 vss vss vdd vdd q11 sky130_fd_sc_hd__dfxtp_1
xff12 clk_leaf3 d12 vss vss vdd vdd q12 sky130_fd_sc_hd__dfxtp_1
xff13 clk_leaf3 d13 vss vss vdd vdd q13 sky130_fd_sc_hd__dfxtp_1
xff14 clk_leaf3 d14 vss vss vdd vdd q14 sky130_fd_sc_hd__dfxtp_1
xff15 clk_leaf3 d15 vss vss vdd vdd q15 sky130_fd_sc_hd__dfxtp_1

.ends sampler
