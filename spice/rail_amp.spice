* ------------------------------------------------------------------------------
* rail_amp.spice: PMOS-input two-stage Miller op-amp
* ------------------------------------------------------------------------------
.subckt rail_amp inp inm out vbn vdd vss wout=5

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
* two units of the bias input: 5 uA
xnba pb   vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnbb pb   vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* lvt units of 5/2, so that xnba and xnbb keep Vds above 0.5 V at ss, -40 C,
* 1.62 V (a pfet_01v8 diode left them 0.27 V)
xpb pb    pb  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* tail, two units: 10 uA
xpt1 tail pb  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpt2 tail pb  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------
* Bulk on vdd. With bulk on the tail, |Vt| of an ff pair at 125 C falls to
* 0.15 V, the tail sinks and the pair's drains enter triode.
* L = 4 for the loop gain that holds the rail slopes within 0.3 %. 160 um2 a
* device for the offset, which reaches the rail at 1 / share. The gate sits
* behind 1 MOhm on inp, so a larger pair lengthens the rails' start-up.
xp1 d1 inm tail vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xp2 o1 inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

xn1 d1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xn2 o1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------
* eight units of wout / 5 x 5 uA. The vhi amplifier takes 40 uA, so that
* xno still carries 20 uA while vhi sources the ladder's 20 uA at code 31.
* The ladder's current flows into vlo, so the vlo amplifier needs only 20 uA.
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
* 0.23 pF for a loop bandwidth near 10 MHz, so that the rails recover from a
* code change well inside the 48 ns before the first sample. 40 kOhm places
* the zero against the 2.1 pF rail decoupling in the DAC.
xrz o1 oz vss sky130_fd_pr__res_high_po_0p35 l=39.2
xcc oz out sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5

.ends rail_amp
