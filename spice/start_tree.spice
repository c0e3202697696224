* ------------------------------------------------------------------------------
* start_tree.spice: sampler clock tree copy on the line's input
* ------------------------------------------------------------------------------
* The sampling clock reaches the flip-flops through the array's root and leaf.
* The same two kit buffers, loaded as in the drawn array, sit in front of the
* line, so that the tree's delay cancels over process, supply and temperature.
.subckt start_tree in out vdd vss

* input buffer
* the same kit buffer as on the sclk match's input, so that both front-end
* outputs see one clkbuf_2 pin; its light load gives the root the sharp edge
* that the sclk match's tap buffer gives the array's root
xbuf    in   vss vss vdd vdd nin  sky130_fd_sc_hd__clkbuf_2
cwin    nin  vss 0.7f

* root
xroot   nin  vss vss vdd vdd root sky130_fd_sc_hd__clkbuf_8
* root wire of the drawn array (extraction of clk_root)
cwroot  root vss 10.5f

* three more leaves on the root, outputs open
xdummy1 root vss vss vdd vdd open1 sky130_fd_sc_hd__clkbuf_2
xdummy2 root vss vss vdd vdd open2 sky130_fd_sc_hd__clkbuf_2
xdummy3 root vss vss vdd vdd open3 sky130_fd_sc_hd__clkbuf_2

* leaf
* drives the line's two driver inverters (about 8 fF) where the array's
* leaves drive four CLK pins and 5.7 fF of wire
xleaf   root vss vss vdd vdd out  sky130_fd_sc_hd__clkbuf_2

.ends start_tree
