* ------------------------------------------------------------------------------
* bias_mirror.spice: ibias input, amplifier bias and replica feed
* ------------------------------------------------------------------------------
.subckt bias_mirror ibias vbn vrep comp vdd vss

* ------------------------------------------------------------------------------
* Input, wide-swing cascode
* ------------------------------------------------------------------------------
* The cascode gate is taken from the ibias pin above xrb, so the mirror needs
* no bias branch of its own. xrb leaves the lower devices about 0.25 V of Vds,
* and the pin sits near Vgs + 0.3 V.
xrb  ibias bottom vss sky130_fd_pr__res_high_po_0p35 l=30.2
xnc1 bottom ibias s1 vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=10.58 ps=21.16
xn1a s1 bottom vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1b s1 bottom vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1c s1 bottom vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1d s1 bottom vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Replica feed, 2:3
* ------------------------------------------------------------------------------
* comp is the cascode's source. Current injected there comes out of the copy
* one for one, which the rails use to cancel the dividers' pull on vrep.
xnc2 vrep ibias comp vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=4 ad=1.74 as=2.61 pd=16.16 ps=24.24
xn2a comp bottom vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2b comp bottom vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2c comp bottom vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2d comp bottom vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2e comp bottom vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2f comp bottom vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Amplifier bias filter
* ------------------------------------------------------------------------------
* 20 kOhm and 0.46 pF (9 ns) keep noise on the ibias pad line off the rails.
xrf bottom vbn vss sky130_fd_pr__res_high_po_0p35 l=19.1
xcf vbn vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

.ends bias_mirror
