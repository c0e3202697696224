* ------------------------------------------------------------------------------
* calibration_stimulus.inc: clock, logic outputs and trim code
* ------------------------------------------------------------------------------
* With mode = 0 (calibration) the logic's registers move launch and sample
* 150 ps after a rising clk edge: launch opens the start gate for the clk pulse
* at 3 ns, sample the stop gate for the edge at 5 ns. With mode = 1
* (measurement) both gates stay open and cal is low. The trim bench shortens
* or stretches clk_period to find where the last tap's decision flips.

.param b0=0 b1=0 b2=0 b3=0 b4=0
.param mode=0
.param clk_period=2n

vclk    clk_src   0 pulse(0 {vdd} 1n 50p 50p {clk_period/2-50p} {clk_period})
rclk    clk_src   clk 50
vcal    cal       0 {(1-mode)*vdd}
vlaunch launch    0 pwl(0 {mode*vdd} 1.15n {mode*vdd} 1.2n {vdd} {1.15n+clk_period} {vdd} {1.2n+clk_period} {mode*vdd})
vsample sample    0 pwl(0 {mode*vdd} {1.15n+clk_period} {mode*vdd} {1.2n+clk_period} {vdd} {1.15n+2*clk_period} {vdd}
+ {1.2n+2*clk_period} {mode*vdd})
vtrim0  trim0     0 {b0*vdd}
vtrim1  trim1     0 {b1*vdd}
vtrim2  trim2     0 {b2*vdd}
vtrim3  trim3     0 {b3*vdd}
vtrim4  trim4     0 {b4*vdd}
