* ------------------------------------------------------------------------------
* front_end.spice: start and stop selection and clock gates
* ------------------------------------------------------------------------------
* Both paths use the same cells in the same order, with the same wire, so
* that clk reaches line_in and sclk at the same time in either mode.
.subckt front_end start stop clk cal launch sample line_in sclk vdd vss

* ------------------------------------------------------------------------------
* Start path
* ------------------------------------------------------------------------------
xmux_start  start clk cal vss vss vdd vdd start_sel sky130_fd_sc_hd__mux2_1
* estimated wire: mux to gate, 10 um of met1 at 0.14 fF/um
cw_start    start_sel vss 1.4f
xgate_start start_sel launch vss vss vdd vdd line_in sky130_fd_sc_hd__dlclkp_1

* ------------------------------------------------------------------------------
* Stop path
* ------------------------------------------------------------------------------
xmux_stop   stop clk cal vss vss vdd vdd stop_sel sky130_fd_sc_hd__mux2_1
* estimated wire: mux to gate, 10 um of met1 at 0.14 fF/um
cw_stop     stop_sel vss 1.4f
xgate_stop  stop_sel sample vss vss vdd vdd sclk sky130_fd_sc_hd__dlclkp_1

.ends front_end
