* ------------------------------------------------------------------------------
* rail_amp.spice: PMOS-input two-stage Miller op-amp
* ------------------------------------------------------------------------------
.subckt rail_amp inp inm out vbn vdd vss wout=5 ccside=12.5

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
* half a unit of the bias input: 1.25 uA
xnba pb   vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* lvt at 0.25 uA/um, so that xnba keeps Vds above 0.5 V at ss, -40 C, 1.62 V
* (a pfet_01v8 diode left it 0.27 V), and the output devices keep their
* current with vhi 0.26 V below VDD at fast
xpb pb    pb  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* tail, two units: 5 uA
xpt1 tail pb  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
xpt2 tail pb  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------
* Bulk on vdd. With bulk on the tail, |Vt| of an ff pair at 125 C falls to
* 0.15 V, the tail sinks and the pair's drains enter triode.
* 20/2: its gate and the dividers' own capacitance set the time constant of
* inp behind about 1 MOhm; a 12/2 pair left inp no quicker at tt and adds
* offset. L = 2 held the slope of vc within 0.3 % with the earlier rails.
xp1 d1 inm tail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=4 ad=2.9 as=4.35 pd=23.16 ps=34.74
xp2 o1 inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=4 ad=2.9 as=4.35 pd=23.16 ps=34.74

xn1 d1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xn2 o1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------
* eight units of wout x 0.25 uA/um
xpo1 out pb  vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wout} l=2 ad={wout * 0.29} as={wout * 0.29} pd={2 * wout + 0.58} ps={2 * wout + 0.58}
xpo2 out pb  vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wout} l=2 ad={wout * 0.29} as={wout * 0.29} pd={2 * wout + 0.58} ps={2 * wout + 0.58}
xpo3 out pb  vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wout} l=2 ad={wout * 0.29} as={wout * 0.29} pd={2 * wout + 0.58} ps={2 * wout + 0.58}
xpo4 out pb  vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wout} l=2 ad={wout * 0.29} as={wout * 0.29} pd={2 * wout + 0.58} ps={2 * wout + 0.58}
xpo5 out pb  vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wout} l=2 ad={wout * 0.29} as={wout * 0.29} pd={2 * wout + 0.58} ps={2 * wout + 0.58}
xpo6 out pb  vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wout} l=2 ad={wout * 0.29} as={wout * 0.29} pd={2 * wout + 0.58} ps={2 * wout + 0.58}
xpo7 out pb  vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wout} l=2 ad={wout * 0.29} as={wout * 0.29} pd={2 * wout + 0.58} ps={2 * wout + 0.58}
xpo8 out pb  vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wout} l=2 ad={wout * 0.29} as={wout * 0.29} pd={2 * wout + 0.58} ps={2 * wout + 0.58}

* L = 1 keeps the gate capacitance on o1 small. At 96/2 the second pole fell
* to the loop's bandwidth and a code change took 50 ns to leave the rails.
xno out o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=1 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9

* ------------------------------------------------------------------------------
* Compensation
* ------------------------------------------------------------------------------
* ccside 12.5 gives 0.31 pF for a loop bandwidth near 3 MHz; 40 kOhm places
* the zero against the 2.1 pF rail decoupling in the DAC.
xrz o1 oz vss sky130_fd_pr__res_high_po_0p35 l=39.2
xcc oz out sky130_fd_pr__cap_mim_m3_1 w={ccside} l={ccside}

.ends rail_amp
