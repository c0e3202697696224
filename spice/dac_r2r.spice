* ------------------------------------------------------------------------------
* dac_r2r.spice: 5-bit R-2R control voltage DAC
* ------------------------------------------------------------------------------
* Unit resistor R = 20 kOhm, res_high_po 0.69 um x 41.3 um. Every R and 2R is
* built of whole units so that the head resistance ratios out.
.subckt dac_r2r b0 b1 b2 b3 b4 vhi vlo vc vdd vss

* ------------------------------------------------------------------------------
* Bit inverters
* ------------------------------------------------------------------------------
* 2/4 um: bn edge about 0.3 ns into 0.3 pF of switch gates
xi0n bn0 b0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi0p bn0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xi1n bn1 b1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi1p bn1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xi2n bn2 b2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi2p bn2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xi3n bn3 b3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi3p bn3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xi4n bn4 b4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi4p bn4 b4 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Leg switches
* ------------------------------------------------------------------------------
* PMOS to vhi, well on vhi so that a low vhi sees no body effect.
* 80 um: 590 Ohm at vhi 0.72 V (0.9 V at 1.8 V), ss, 1.62 V, -40 C; 2R/64 = 625 Ohm
* NMOS to vlo, 10 um: 430 Ohm at vlo 0.72 V, ss, 1.62 V, -40 C
* Legs sit on the inner diffusions (8 strips of 5 um, and 1 strip).
xp0 s0 bn0 vhi vhi sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xn0 s0 bn0 vlo vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xp1 s1 bn1 vhi vhi sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xn1 s1 bn1 vlo vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xp2 s2 bn2 vhi vhi sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xn2 s2 bn2 vlo vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xp3 s3 bn3 vhi vhi sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xn3 s3 bn3 vlo vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xp4 s4 bn4 vhi vhi sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xn4 s4 bn4 vlo vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* termination switch, always on, matches a leg at vlo
xnt st vdd vlo vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* ------------------------------------------------------------------------------
* Ladder
* ------------------------------------------------------------------------------
* 2R legs
xr0a s0 m0 vss sky130_fd_pr__res_high_po_0p69 l=41.3
xr0b m0 n0 vss sky130_fd_pr__res_high_po_0p69 l=41.3
xr1a s1 m1 vss sky130_fd_pr__res_high_po_0p69 l=41.3
xr1b m1 n1 vss sky130_fd_pr__res_high_po_0p69 l=41.3
xr2a s2 m2 vss sky130_fd_pr__res_high_po_0p69 l=41.3
xr2b m2 n2 vss sky130_fd_pr__res_high_po_0p69 l=41.3
xr3a s3 m3 vss sky130_fd_pr__res_high_po_0p69 l=41.3
xr3b m3 n3 vss sky130_fd_pr__res_high_po_0p69 l=41.3
xr4a s4 m4 vss sky130_fd_pr__res_high_po_0p69 l=41.3
xr4b m4 vc vss sky130_fd_pr__res_high_po_0p69 l=41.3
xrta st mt vss sky130_fd_pr__res_high_po_0p69 l=41.3
xrtb mt n0 vss sky130_fd_pr__res_high_po_0p69 l=41.3

* series R
xr01 n0 n1 vss sky130_fd_pr__res_high_po_0p69 l=41.3
xr12 n1 n2 vss sky130_fd_pr__res_high_po_0p69 l=41.3
xr23 n2 n3 vss sky130_fd_pr__res_high_po_0p69 l=41.3
xr34 n3 vc vss sky130_fd_pr__res_high_po_0p69 l=41.3

* ------------------------------------------------------------------------------
* Output
* ------------------------------------------------------------------------------
* 9 x 9 um MIM, 167 fF: with the line's gates, RC about 6 ns at typical
xcd vc vss sky130_fd_pr__cap_mim_m3_1 w=9 l=9
* estimated wire: vc route to the line, 150 um of met2 at 0.13 fF/um
cw vc vss 20f

.ends dac_r2r
