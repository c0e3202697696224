* ------------------------------------------------------------------------------
* rail_amp.spice: PMOS-input two-stage Miller op-amp
* ------------------------------------------------------------------------------
.subckt rail_amp inp inm out vbn vdd vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
* one unit of the bias diode: 5 uA
xnb pb   vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS unit 5/1: Vgs 1.26 V at ss, -40 C, which leaves xnb 0.36 V at 1.62 V
xpb pb   pb  vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* tail, two units: 10 uA
xpt1 tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpt2 tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------
* Bulk on vdd. With bulk on the tail, |Vt| of an ff pair at 125 C falls to
* 0.15 V, the tail sinks to 0.66 V and the pair's drains enter triode.
* 40/2 in 8 fingers: gm/Id 12 to 18 over the corners, with its gate
* capacitance small beside the 59 kOhm of the feedback node
xp1 d1 inm tail vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xp2 o1 inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* lvt load: Vgs 0.49 V at ff, 125 C, which leaves the pair 0.25 V of Vds - Vdsat
xn1 d1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 o1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------
* eight units: 40 uA, so that xno still carries 21 uA while vout sources the
* ladder's 16 uA at code 31
xpo1 out pb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpo2 out pb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpo3 out pb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpo4 out pb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpo5 out pb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpo6 out pb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpo7 out pb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpo8 out pb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* 12x the load, which matches the load's current density at 60 uA. xno carries
* 21 to 56 uA over both rails and all codes, so o1 stays near d1. Otherwise the
* pair's systematic offset moves with its Vds, and so with VDD, and bends the
* rail slope (2.1 % at ff, 125 C with a 24/1 device).
xno out o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=1 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9

* ------------------------------------------------------------------------------
* Compensation
* ------------------------------------------------------------------------------
* 0.5 pF and 20 kOhm put the zero near the output pole of the ladder and vc load
xrz o1 oz vss sky130_fd_pr__res_high_po_0p35 l=19.1
xcc oz out sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6

.ends rail_amp
