* ------------------------------------------------------------------------------
* bias_mirror.spice: bias diode for the rail amplifiers
* ------------------------------------------------------------------------------
.subckt bias_mirror ibias vbn vdd vss

* diode, two units of the amplifiers' mirror device: Vgs 0.76 V at tt
xn1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gate filter
* The mirror gates of both amplifiers sit behind 20 kOhm and 0.46 pF (9 ns),
* so that noise picked up on the ibias pad line does not reach the rails.
xrf ibias vbn vss sky130_fd_pr__res_high_po_0p35 l=19.1
xcf vbn vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

.ends bias_mirror
