* ------------------------------------------------------------------------------
* dac_r2r.spice: 5-bit R-2R control voltage DAC
* ------------------------------------------------------------------------------
* Unit resistor R = 10 kOhm, res_high_po 0.69 um x 20.11 um. Every R and 2R is
* built of whole units so that the head resistance ratios out.
.subckt dac_r2r b0 b1 b2 b3 b4 vhi vlo vc vdd vss

* ------------------------------------------------------------------------------
* Bit drivers
* ------------------------------------------------------------------------------
* bn drives the PMOS half of each gate and the vlo switch, bt the NMOS half
xi0n bn0 b0  vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi0p bn0 b0  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt0n bt0 bn0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt0p bt0 bn0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi1n bn1 b1  vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi1p bn1 b1  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt1n bt1 bn1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt1p bt1 bn1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi2n bn2 b2  vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi2p bn2 b2  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt2n bt2 bn2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt2p bt2 bn2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi3n bn3 b3  vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi3p bn3 b3  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt3n bt3 bn3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt3p bt3 bn3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi4n bn4 b4  vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi4p bn4 b4  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt4n bt4 bn4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt4p bt4 bn4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Leg switches
* ------------------------------------------------------------------------------
* vhi runs from about 0.55 V (slow) to 1.5 V (fast), so each vhi switch is a
* transmission gate. The PMOS carries it at the top of that range, the NMOS at
* the bottom, and the well sits on vhi so that a low vhi sees no body effect.
* vlo stays below 1.0 V, where one NMOS suffices.
* Sized for 2R/64 = 312 Ohm with R = 10 kOhm at the fast corner and 1.62 V.
* Legs sit on the inner diffusions. The PMOS is kept small because the
* channel charge of every gate that turns off lands on the rails. Each xd is
* a half-width dummy on vhi, driven in antiphase, which takes up the half of
* that charge that the PMOS puts on vhi.
xp0  s0 bn0 vhi vhi sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xh0  s0 bt0 vhi vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xn0  s0 bn0 vlo vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xd0  vhi bt0 vhi vhi sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xp1  s1 bn1 vhi vhi sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xh1  s1 bt1 vhi vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xn1  s1 bn1 vlo vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xd1  vhi bt1 vhi vhi sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xp2  s2 bn2 vhi vhi sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xh2  s2 bt2 vhi vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xn2  s2 bn2 vlo vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xd2  vhi bt2 vhi vhi sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xp3  s3 bn3 vhi vhi sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xh3  s3 bt3 vhi vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xn3  s3 bn3 vlo vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xd3  vhi bt3 vhi vhi sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xp4  s4 bn4 vhi vhi sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xh4  s4 bt4 vhi vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xn4  s4 bn4 vlo vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xd4  vhi bt4 vhi vhi sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* termination switch, always on, matches a leg at vlo
xnt  st vdd vlo vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* ------------------------------------------------------------------------------
* Ladder
* ------------------------------------------------------------------------------
* 2R legs
xr0a s0 m0 vss sky130_fd_pr__res_high_po_0p69 l=20.11
xr0b m0 n0 vss sky130_fd_pr__res_high_po_0p69 l=20.11
xr1a s1 m1 vss sky130_fd_pr__res_high_po_0p69 l=20.11
xr1b m1 n1 vss sky130_fd_pr__res_high_po_0p69 l=20.11
xr2a s2 m2 vss sky130_fd_pr__res_high_po_0p69 l=20.11
xr2b m2 n2 vss sky130_fd_pr__res_high_po_0p69 l=20.11
xr3a s3 m3 vss sky130_fd_pr__res_high_po_0p69 l=20.11
xr3b m3 n3 vss sky130_fd_pr__res_high_po_0p69 l=20.11
xr4a s4 m4 vss sky130_fd_pr__res_high_po_0p69 l=20.11
xr4b m4 vc vss sky130_fd_pr__res_high_po_0p69 l=20.11
xrta st mt vss sky130_fd_pr__res_high_po_0p69 l=20.11
xrtb mt n0 vss sky130_fd_pr__res_high_po_0p69 l=20.11

* series R
xr01 n0 n1 vss sky130_fd_pr__res_high_po_0p69 l=20.11
xr12 n1 n2 vss sky130_fd_pr__res_high_po_0p69 l=20.11
xr23 n2 n3 vss sky130_fd_pr__res_high_po_0p69 l=20.11
xr34 n3 vc vss sky130_fd_pr__res_high_po_0p69 l=20.11

* ------------------------------------------------------------------------------
* Rail decoupling
* ------------------------------------------------------------------------------
* 32 x 32 um MIM, 2.1 pF on each rail pin. A major carry moves about 0.3 pC of
* gate and overlap charge onto the rails, which the amplifiers alone would
* take tens of nanoseconds to remove.
xdh vhi vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xdl vlo vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* ------------------------------------------------------------------------------
* Output
* ------------------------------------------------------------------------------
* No MIM on vc. The 36 starving gates (0.64 pF) hold it, and with R = 10 kOhm
* they alone set the time constant under the 8 ns budget at typical.
* estimated wire: vc route to the line, 150 um of met2 at 0.13 fF/um
cw vc vss 20f

.ends dac_r2r
