* ------------------------------------------------------------------------------
* sclk_match.spice: sclk delay and front-end load match
* ------------------------------------------------------------------------------
.subckt sclk_match sclk sclk_out vdd vss

* delay
* One kit buffer stands against the line's driver inverters and tap buffer,
* which the sampler's tree alone does not match. Without it the trim centres
* the 16 cells 67 ps short of 2.0 ns at tt.
xbuf sclk vss vss vdd vdd sclk_out sky130_fd_sc_hd__buf_1

* load match
* line_in drives both first inverters of the line's driver (1.0/2.0 each).
* Two like inverters on sclk give the front end's outputs the same load.
xl1n load1 sclk vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl1p load1 sclk vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl2n load2 sclk vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl2p load2 sclk vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends sclk_match
