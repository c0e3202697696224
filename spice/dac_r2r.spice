* ------------------------------------------------------------------------------
* dac_r2r.spice: 5-bit R-2R control voltage DAC
* ------------------------------------------------------------------------------
* Unit resistor R = 3.6 kOhm, res_high_po 1.41 um x 14.40 um. Every R and 2R is
* built of whole units so that the head resistance ratios out.
.subckt dac_r2r b0 b1 b2 b3 b4 vhi vlo vc vdd vss

* ------------------------------------------------------------------------------
* Bit drivers
* ------------------------------------------------------------------------------
* bn drives the vhi PMOS and the vlo NMOS halves, bt the other two
xi0n bn0 b0  vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xi0p bn0 b0  vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xt0n bt0 bn0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt0p bt0 bn0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xi1n bn1 b1  vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xi1p bn1 b1  vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xt1n bt1 bn1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt1p bt1 bn1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xi2n bn2 b2  vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xi2p bn2 b2  vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xt2n bt2 bn2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt2p bt2 bn2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xi3n bn3 b3  vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xi3p bn3 b3  vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xt3n bt3 bn3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt3p bt3 bn3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xi4n bn4 b4  vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xi4p bn4 b4  vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xt4n bt4 bn4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt4p bt4 bn4 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Leg switches
* ------------------------------------------------------------------------------
* Both rails follow the replica, from about 0.6 V at slow to 1.7 V at fast, so
* every leg switch is a transmission gate, to vhi and to vlo alike. Every PMOS
* well sits on vhi, the higher rail, which keeps the body effect to the span.
* Sized for 2R/64 = 112 Ohm with R = 3.6 kOhm at ss, -40 C, 1.62 V, where
* both rails sit near mid-supply and each half has least drive. The channel charge of every gate
* that turns off lands on the rails: each xd (on vhi) and xe (on vlo) is a
* half-width dummy driven in antiphase, which takes up the PMOS half of it.
xp0  s0 bn0 vhi vhi sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=40 ad=23.2 as=23.78 pd=181.16 ps=185.64
xh0  s0 bt0 vhi vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=20 ad=11.6 as=12.18 pd=91.16 ps=95.64
xd0  vhi bt0 vhi vhi sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=20 ad=11.6 as=12.18 pd=91.16 ps=95.64
xn0  s0 bn0 vlo vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=20 ad=11.6 as=12.18 pd=91.16 ps=95.64
xq0  s0 bt0 vlo vhi sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=40 ad=23.2 as=23.78 pd=181.16 ps=185.64
xe0  vlo bn0 vlo vhi sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=20 ad=11.6 as=12.18 pd=91.16 ps=95.64
xp1  s1 bn1 vhi vhi sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=40 ad=23.2 as=23.78 pd=181.16 ps=185.64
xh1  s1 bt1 vhi vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=20 ad=11.6 as=12.18 pd=91.16 ps=95.64
xd1  vhi bt1 vhi vhi sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=20 ad=11.6 as=12.18 pd=91.16 ps=95.64
xn1  s1 bn1 vlo vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=20 ad=11.6 as=12.18 pd=91.16 ps=95.64
xq1  s1 bt1 vlo vhi sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=40 ad=23.2 as=23.78 pd=181.16 ps=185.64
xe1  vlo bn1 vlo vhi sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=20 ad=11.6 as=12.18 pd=91.16 ps=95.64
xp2  s2 bn2 vhi vhi sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=40 ad=23.2 as=23.78 pd=181.16 ps=185.64
xh2  s2 bt2 vhi vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=20 ad=11.6 as=12.18 pd=91.16 ps=95.64
xd2  vhi bt2 vhi vhi sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=20 ad=11.6 as=12.18 pd=91.16 ps=95.64
xn2  s2 bn2 vlo vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=20 ad=11.6 as=12.18 pd=91.16 ps=95.64
xq2  s2 bt2 vlo vhi sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=40 ad=23.2 as=23.78 pd=181.16 ps=185.64
xe2  vlo bn2 vlo vhi sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=20 ad=11.6 as=12.18 pd=91.16 ps=95.64
xp3  s3 bn3 vhi vhi sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=40 ad=23.2 as=23.78 pd=181.16 ps=185.64
xh3  s3 bt3 vhi vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=20 ad=11.6 as=12.18 pd=91.16 ps=95.64
xd3  vhi bt3 vhi vhi sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=20 ad=11.6 as=12.18 pd=91.16 ps=95.64
xn3  s3 bn3 vlo vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=20 ad=11.6 as=12.18 pd=91.16 ps=95.64
xq3  s3 bt3 vlo vhi sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=40 ad=23.2 as=23.78 pd=181.16 ps=185.64
xe3  vlo bn3 vlo vhi sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=20 ad=11.6 as=12.18 pd=91.16 ps=95.64
xp4  s4 bn4 vhi vhi sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=40 ad=23.2 as=23.78 pd=181.16 ps=185.64
xh4  s4 bt4 vhi vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=20 ad=11.6 as=12.18 pd=91.16 ps=95.64
xd4  vhi bt4 vhi vhi sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=20 ad=11.6 as=12.18 pd=91.16 ps=95.64
xn4  s4 bn4 vlo vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=20 ad=11.6 as=12.18 pd=91.16 ps=95.64
xq4  s4 bt4 vlo vhi sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=40 ad=23.2 as=23.78 pd=181.16 ps=185.64
xe4  vlo bn4 vlo vhi sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=20 ad=11.6 as=12.18 pd=91.16 ps=95.64

* termination switch, always on, matches a leg at vlo
xnt  st vdd vlo vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=20 ad=11.6 as=12.18 pd=91.16 ps=95.64
xqt  st vss vlo vhi sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=40 ad=23.2 as=23.78 pd=181.16 ps=185.64

* ------------------------------------------------------------------------------
* Ladder
* ------------------------------------------------------------------------------
* 2R legs
xr0a s0 m0 vss sky130_fd_pr__res_high_po_1p41 l=14.40
xr0b m0 n0 vss sky130_fd_pr__res_high_po_1p41 l=14.40
xr1a s1 m1 vss sky130_fd_pr__res_high_po_1p41 l=14.40
xr1b m1 n1 vss sky130_fd_pr__res_high_po_1p41 l=14.40
xr2a s2 m2 vss sky130_fd_pr__res_high_po_1p41 l=14.40
xr2b m2 n2 vss sky130_fd_pr__res_high_po_1p41 l=14.40
xr3a s3 m3 vss sky130_fd_pr__res_high_po_1p41 l=14.40
xr3b m3 n3 vss sky130_fd_pr__res_high_po_1p41 l=14.40
xr4a s4 m4 vss sky130_fd_pr__res_high_po_1p41 l=14.40
xr4b m4 vc vss sky130_fd_pr__res_high_po_1p41 l=14.40
xrta st mt vss sky130_fd_pr__res_high_po_1p41 l=14.40
xrtb mt n0 vss sky130_fd_pr__res_high_po_1p41 l=14.40

* series R
xr01 n0 n1 vss sky130_fd_pr__res_high_po_1p41 l=14.40
xr12 n1 n2 vss sky130_fd_pr__res_high_po_1p41 l=14.40
xr23 n2 n3 vss sky130_fd_pr__res_high_po_1p41 l=14.40
xr34 n3 vc vss sky130_fd_pr__res_high_po_1p41 l=14.40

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
* No MIM on vc. The 36 starving gates (about 3 pF) hold it, and with
* R = 3.6 kOhm they alone set the time constant under the 8 ns budget at
* typical.
* estimated wire: vc route to the line, 150 um of met2 at 0.13 fF/um
cw vc vss 20f

.ends dac_r2r
