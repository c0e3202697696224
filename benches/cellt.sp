cell test
vdd vdd 0 {vdd}
vc vc 0 0.6
vi inp 0 pulse(0 {vdd} 1n 50p 50p 2n 4n)
vib inm 0 pulse({vdd} 0 1n 50p 50p 2n 4n)
x1 inp inm op om vc vdd 0 lk_cell
x2 op om op2 om2 vc vdd 0 lk_cell
xff inp op2 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1
.meas tran tpd trig v(op) val='vdd/2' rise=1 targ v(op2) val='vdd/2' rise=1
.control
set num_threads=1
tran 5p 6n
print tpd
.endc
.end
