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
rssamp  vdd vdd_samp  0.5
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
xfront start stop clk calb launchb sampleb line_fe sclk vdd_front vss front_end

* estimated wires from the front end to the array, 50 um of met1 each
* The tree copy and the sclk match sit at the array's pins, so both front-end
* outputs see the same wire.
cwline line_fe vss 5f
cwsclk sclk    vss 5f

* tree copy on the line's input, line input path copy on the sampling clock
xtree  line_fe line_in vdd_front vss start_tree
xmatch sclk vc sclk_array vdd_front vss sclk_match

* drawn array: line, tap buffers and sampler
xarray line_in vc sclk_array
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ vdd_line vdd_tap vdd_samp vss unit_array

* control voltage
xdac code0 code1 code2 code3 code4 vhi vlo vc vdd_dac vss dac_r2r

* DAC rails
xrails vref ibias vhi vlo vdd_amp vss rails
* estimated wires: each rail 100 um of met2 to the DAC
cwhi vhi vss 13f
cwlo vlo vss 13f

.ends kahlin
