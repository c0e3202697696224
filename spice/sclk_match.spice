* ------------------------------------------------------------------------------
* sclk_match.spice: line input path copy on the sampling clock
* ------------------------------------------------------------------------------
* The line's input passes its driver inverters, the driver cell on vc and a
* tap buffer before tap 0's D pin. The sampling clock passes copies of the
* same stages before the array's tree root, so that with the tree's copy on
* the line (start_tree) the two paths differ only by the flip-flop's setup
* time, which the setup load below covers.
.subckt sclk_match sclk vc sclk_out vdd vss

* input buffer
* drives the driver inverters as the tree copy's leaf drives the line's
xbuf sclk vss vss vdd vdd sb sky130_fd_sc_hd__clkbuf_2

* setup load
* Three more driver-size inverters on the buffer slow the sampling clock by
* about the flip-flop's setup time and half a trim step, which the copies
* alone leave on the line's side. Being kit-logic delay, it grows at slow as
* the setup time does.
xs1n s1 sb vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1p s1 sb vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2n s2 sb vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2p s2 sb vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3n s3 sb vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3p s3 sb vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* driver inverters
* as the array's, with the wire of the drawn driver
xi1n ni sb   vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1p ni sb   vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi2n pi ni   vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2p pi ni   vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi3n mi sb   vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi3p mi sb   vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwni ni vss 0.95f
cwpi pi vss 1.1f
cwmi mi vss 1.9f

* driver cell
xcell pi mi p m vc vdd vss lk_cell
* wire of the drawn row's cell outputs (extraction of pd and md)
cwp  p vss 2.1f
cwm  m vss 2.7f

* next cell's input pair, as gate load
xnp  vss p vss vss sky130_fd_pr__nfet_01v8_lvt w=2.2 l=0.15 ad=0.308 as=0.638 pd=2.76 ps=5.56
xnm  vss m vss vss sky130_fd_pr__nfet_01v8_lvt w=2.2 l=0.15 ad=0.308 as=0.638 pd=2.76 ps=5.56

* tap buffer
* drives the root's input and the array's sclk wire (about 3 fF), as a tap
* buffer drives a D pin and its wire
xtap p m sclk_out vdd vss tap_buffer

.ends sclk_match
