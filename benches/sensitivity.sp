Kahlin line sensitivity to vc and VDD
* ------------------------------------------------------------------------------
* sensitivity.sp: line delay against vc and VDD near the trim point
* ------------------------------------------------------------------------------
* Writes sensitivity.txt (vc, VDD, line delay) for the post script, which finds
* the vc of a 2.0 ns line and the ratio s of the two slopes there.

vdd    vdd 0 {vdd}
vc     vc  0 0.8
vin    src 0 pulse(0 {vdd} 0.5n 50p 50p 4n 8n)
rin    src line_in 50
vsclk  sclk 0 0

* line, tap buffers and flip-flop loads
xline line_in vc
+ p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 p16
+ m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15 m16
+ vdd 0 delay_line
xt1   p1 m1 d1 vdd 0 tap_buffer
xt2   p2 m2 d2 vdd 0 tap_buffer
xt3   p3 m3 d3 vdd 0 tap_buffer
xt4   p4 m4 d4 vdd 0 tap_buffer
xt5   p5 m5 d5 vdd 0 tap_buffer
xt6   p6 m6 d6 vdd 0 tap_buffer
xt7   p7 m7 d7 vdd 0 tap_buffer
xt8   p8 m8 d8 vdd 0 tap_buffer
xt9   p9 m9 d9 vdd 0 tap_buffer
xt10  p10 m10 d10 vdd 0 tap_buffer
xt11  p11 m11 d11 vdd 0 tap_buffer
xt12  p12 m12 d12 vdd 0 tap_buffer
xt13  p13 m13 d13 vdd 0 tap_buffer
xt14  p14 m14 d14 vdd 0 tap_buffer
xt15  p15 m15 d15 vdd 0 tap_buffer
xt16  p16 m16 d16 vdd 0 tap_buffer

xf1   sclk d1 0 0 vdd vdd q1 sky130_fd_sc_hd__dfxtp_1
xf2   sclk d2 0 0 vdd vdd q2 sky130_fd_sc_hd__dfxtp_1
xf3   sclk d3 0 0 vdd vdd q3 sky130_fd_sc_hd__dfxtp_1
xf4   sclk d4 0 0 vdd vdd q4 sky130_fd_sc_hd__dfxtp_1
xf5   sclk d5 0 0 vdd vdd q5 sky130_fd_sc_hd__dfxtp_1
xf6   sclk d6 0 0 vdd vdd q6 sky130_fd_sc_hd__dfxtp_1
xf7   sclk d7 0 0 vdd vdd q7 sky130_fd_sc_hd__dfxtp_1
xf8   sclk d8 0 0 vdd vdd q8 sky130_fd_sc_hd__dfxtp_1
xf9   sclk d9 0 0 vdd vdd q9 sky130_fd_sc_hd__dfxtp_1
xf10  sclk d10 0 0 vdd vdd q10 sky130_fd_sc_hd__dfxtp_1
xf11  sclk d11 0 0 vdd vdd q11 sky130_fd_sc_hd__dfxtp_1
xf12  sclk d12 0 0 vdd vdd q12 sky130_fd_sc_hd__dfxtp_1
xf13  sclk d13 0 0 vdd vdd q13 sky130_fd_sc_hd__dfxtp_1
xf14  sclk d14 0 0 vdd vdd q14 sky130_fd_sc_hd__dfxtp_1
xf15  sclk d15 0 0 vdd vdd q15 sky130_fd_sc_hd__dfxtp_1
xf16  sclk d16 0 0 vdd vdd q16 sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
foreach supply 1.80 1.85
  alter vdd dc=$supply
  alter vin pulse=[ 0 $supply 0.5n 50p 50p 4n 8n ]
  foreach control 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.90 0.95 1.00 1.05 1.10 1.15 1.20 1.25
    alter vc dc=$control
    tran 10p 5.5n
    let half = $supply / 2
    meas tran line_delay trig v(xline.pd) val=half rise=1 targ v(p16) val=half rise=1
    echo "$control $supply $&line_delay" >> sensitivity.txt
  end
end
rusage cputime
.endc
.end
