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
* 20/2: the gate sits behind 1 MOhm on inp and the supply ramp couples it up,
* so its capacitance sets the rails' start-up (40/4 gave 2.5 us, 20/2 with
* the xhigh dividers 0.47 us at slow). L = 2 still holds the slope of vc
* within 0.3 %; 16/2 did not (0.41 % at ff, 125 C).
xp1 d1 inm tail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=4 ad=2.9 as=4.35 pd=23.16 ps=34.74
xp2 o1 inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=4 ad=2.9 as=4.35 pd=23.16 ps=34.74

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
* 0.31 pF for a loop bandwidth near 10 MHz, so that the rails recover from a
* code change well inside the 48 ns before the first sample; raised from
* 0.23 pF with the 20/2 pair, whose larger gm left 50.6 deg at fast. 40 kOhm
* places the zero against the 2.1 pF rail decoupling in the DAC.
xrz o1 oz vss sky130_fd_pr__res_high_po_0p35 l=39.2
xcc oz out sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5

.ends rail_amp
