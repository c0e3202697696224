* ------------------------------------------------------------------------------
* rail_amp.spice: PMOS-input two-stage Miller op-amp
* ------------------------------------------------------------------------------
.subckt rail_amp inp inm out vbn vdd vss wout=5 lout=0.5 wdiode=3.75 ccside=12.5
+ nfno=8 lno=1 lrz=39.2

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
* half a unit of the bias input each: 1.25 uA
xnba pb   vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbo pbo  vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

* lvt at 0.25 uA/um, so that xnba keeps Vds above 0.5 V at ss, -40 C, 1.62 V
* (a pfet_01v8 diode left it 0.27 V)
xpb  pb   pb  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* The output devices have a diode of their own at 0.17 uA/um and L = 0.5, so
* that they stay saturated with vhi 0.15 V below VDD at ff, 125 C, 1.98 V,
* where the 0.25 uA/um devices at L = 2 needed 0.19 V and lost the loop's gain.
xpbo pbo  pbo vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wdiode} l={lout} ad={wdiode * 0.29} as={wdiode * 0.29} pd={2 * wdiode + 0.58} ps={2 * wdiode + 0.58}

* Start-up. After a supply ramp the 1.25 uA diodes alone take about 500 ns to
* pull the bias gates down. xsd and xsdo pull them down while xss, a small
* copy of an output device, carries less than xsn, and let go once the bias
* is up.
xss  kick pbo vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wdiode / 1.875} l={lout} ad={0.29 * wdiode / 1.875} as={0.29 * wdiode / 1.875} pd={2 * wdiode / 1.875 + 0.58} ps={2 * wdiode / 1.875 + 0.58}
xsn  kick vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip  pull kick vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin  pull kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsd  pb   pull vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsdo pbo  pull vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail, two units: 5 uA
xpt1 tail pb  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
xpt2 tail pb  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------
* Bulk on the tail. On VDD the supply ramp coupled both gates up through the
* well, and inp then took several hundred nanoseconds to come back behind
* about 1 MOhm. The pair keeps 0.28 V of headroom at ff, 125 C.
* 20/2: its gate and the dividers' own capacitance set the time constant of
* inp; a smaller pair adds offset.
xp1 d1 inm tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=4 ad=2.9 as=4.35 pd=23.16 ps=34.74
xp2 o1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=4 ad=2.9 as=4.35 pd=23.16 ps=34.74

xn1 d1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xn2 o1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------
* eight units of wout / 0.5 at 0.17 uA/um: wout x 1.33 uA in all
xpo1 out pbo vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wout} l={lout} ad={wout * 0.29} as={wout * 0.29} pd={2 * wout + 0.58} ps={2 * wout + 0.58}
xpo2 out pbo vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wout} l={lout} ad={wout * 0.29} as={wout * 0.29} pd={2 * wout + 0.58} ps={2 * wout + 0.58}
xpo3 out pbo vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wout} l={lout} ad={wout * 0.29} as={wout * 0.29} pd={2 * wout + 0.58} ps={2 * wout + 0.58}
xpo4 out pbo vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wout} l={lout} ad={wout * 0.29} as={wout * 0.29} pd={2 * wout + 0.58} ps={2 * wout + 0.58}
xpo5 out pbo vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wout} l={lout} ad={wout * 0.29} as={wout * 0.29} pd={2 * wout + 0.58} ps={2 * wout + 0.58}
xpo6 out pbo vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wout} l={lout} ad={wout * 0.29} as={wout * 0.29} pd={2 * wout + 0.58} ps={2 * wout + 0.58}
xpo7 out pbo vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wout} l={lout} ad={wout * 0.29} as={wout * 0.29} pd={2 * wout + 0.58} ps={2 * wout + 0.58}
xpo8 out pbo vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wout} l={lout} ad={wout * 0.29} as={wout * 0.29} pd={2 * wout + 0.58} ps={2 * wout + 0.58}

* nfno fingers of 6 um. Its gate is the first stage's load, and the second
* pole falls as that capacitance rises against the Miller capacitor's. 48/1
* serves vhi's 38 to 46 uA. At 96/2 the second pole fell to the loop's
* bandwidth and a code change took 50 ns to leave the rails.
xno out o1 vss vss sky130_fd_pr__nfet_01v8_lvt w={6 * nfno} l={lno} nf={nfno} ad={1.74 * nfno / 2} as={1.74 * (nfno / 2 + 1)} pd={12.58 * nfno / 2} ps={12.58 * (nfno / 2 + 1)}

* ------------------------------------------------------------------------------
* Compensation
* ------------------------------------------------------------------------------
* ccside 12.5 gives 0.31 pF for a loop bandwidth near 3 MHz; lrz 39.2 gives
* 40 kOhm, which places the zero against the 2.1 pF rail decoupling in the DAC.
xrz o1 oz vss sky130_fd_pr__res_high_po_0p35 l={lrz}
xcc oz out sky130_fd_pr__cap_mim_m3_1 w={ccside} l={ccside}

.ends rail_amp
