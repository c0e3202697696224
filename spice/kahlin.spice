* ------------------------------------------------------------------------------
* kahlin.spice: Kahlin interpolator, analog macro with logic buffers
* ------------------------------------------------------------------------------
* The trim logic (kahlin_trim) sits outside this subcircuit. Its outputs arrive
* on cal, launch, sample and trim0..trim4, each through a kit buffer here.

.subckt kahlin start stop clk vref ibias cal launch sample
+ trim0 trim1 trim2 trim3 trim4
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ vdd vss

* supply straps
* 0.5 Ohm each, about 100 um of met4 from the macro's vdd ring to a block. They
* keep each block's supply current visible to the power testbench.
rsbuf   vdd vdd_buf   0.5
rsfront vdd vdd_front 0.5
rsline  vdd vdd_line  0.5
rstap   vdd vdd_tap   0.5
rssmp   vdd vdd_smp   0.5
rsdac   vdd vdd_dac   0.5
rsamp   vdd vdd_amp   0.5

* logic output buffers
xbcal    cal    vss vss vdd_buf vdd_buf calb    sky130_fd_sc_hd__buf_2
xblaunch launch vss vss vdd_buf vdd_buf launchb sky130_fd_sc_hd__buf_2
xbsample sample vss vss vdd_buf vdd_buf sampleb sky130_fd_sc_hd__buf_2
xbtrim0  trim0  vss vss vdd_buf vdd_buf code0   sky130_fd_sc_hd__buf_2
xbtrim1  trim1  vss vss vdd_buf vdd_buf code1   sky130_fd_sc_hd__buf_2
xbtrim2  trim2  vss vss vdd_buf vdd_buf code2   sky130_fd_sc_hd__buf_2
xbtrim3  trim3  vss vss vdd_buf vdd_buf code3   sky130_fd_sc_hd__buf_2
xbtrim4  trim4  vss vss vdd_buf vdd_buf code4   sky130_fd_sc_hd__buf_2

* front end
xfront start stop clk calb launchb sampleb line_in sclk vdd_front vss front_end
* line_in wire, about 50 um of met1 to the driver
cwline line_in vss 5f

* delay line
xline line_in vc
+ p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 p16
+ m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15 m16
+ vdd_line vss delay_line

* tap buffers
xtap0   p1 m1 d0 vdd_tap vss tap_buffer
xtap1   p2 m2 d1 vdd_tap vss tap_buffer
xtap2   p3 m3 d2 vdd_tap vss tap_buffer
xtap3   p4 m4 d3 vdd_tap vss tap_buffer
xtap4   p5 m5 d4 vdd_tap vss tap_buffer
xtap5   p6 m6 d5 vdd_tap vss tap_buffer
xtap6   p7 m7 d6 vdd_tap vss tap_buffer
xtap7   p8 m8 d7 vdd_tap vss tap_buffer
xtap8   p9 m9 d8 vdd_tap vss tap_buffer
xtap9   p10 m10 d9 vdd_tap vss tap_buffer
xtap10  p11 m11 d10 vdd_tap vss tap_buffer
xtap11  p12 m12 d11 vdd_tap vss tap_buffer
xtap12  p13 m13 d12 vdd_tap vss tap_buffer
xtap13  p14 m14 d13 vdd_tap vss tap_buffer
xtap14  p15 m15 d14 vdd_tap vss tap_buffer
xtap15  p16 m16 d15 vdd_tap vss tap_buffer

* tap wires, about 40 um of met1 each, equal on every tap
cwd0   d0 vss 4f
cwd1   d1 vss 4f
cwd2   d2 vss 4f
cwd3   d3 vss 4f
cwd4   d4 vss 4f
cwd5   d5 vss 4f
cwd6   d6 vss 4f
cwd7   d7 vss 4f
cwd8   d8 vss 4f
cwd9   d9 vss 4f
cwd10  d10 vss 4f
cwd11  d11 vss 4f
cwd12  d12 vss 4f
cwd13  d13 vss 4f
cwd14  d14 vss 4f
cwd15  d15 vss 4f

* sclk wire, about 50 um of met1 to the sampler's root buffer
* The sclk tree stands against the line's driver and tap buffer, so sclk
* takes no delay of its own. Two more inverters and a tap buffer on sclk put
* every tap 84 ps early at tt.
cwsclk sclk vss 5f

* sampler
xsampler d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 sclk
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ vdd_smp vss sampler

* control voltage
xdac code0 code1 code2 code3 code4 vhi vlo vc vdd_dac vss dac_r2r
* vc wire, about 200 um of met2 along the line
cwvc vc vss 20f

* rails
* gain 1.37 minimises the worst residual against the line's supply slopes s
* at the six trim points (1.20 to 1.93, sensitivity testbench). v0 puts the
* typical trim (vc 0.78 V) mid-range at a step under 60 ps.
xbias ibias vbn vdd_amp vss bias_mirror
xhi   vref vhi vbn vdd_amp vss rail_stage gain=1.37 v0=1.06
xlo   vref vlo vbn vdd_amp vss rail_stage gain=1.37 v0=0.50

.ends kahlin
