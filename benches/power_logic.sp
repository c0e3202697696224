Kahlin power: routed trim logic with its clock running
* ------------------------------------------------------------------------------
* power_logic.sp: routed trim logic on its own supply at typical
* ------------------------------------------------------------------------------
* The logic is held in reset, so its gated clock is stopped and its free-running
* registers see every clk edge with still data. The power is averaged over two
* periods from 3.0 ns, because held in reset it repeats every period.
.include header.spice
.include kit_cells.spice
.include kahlin_trim_routed.spice

vlogic  vdd     0 {vdd}
vload   vload   0 {vdd}
vclk    clk_src 0 pulse(0 {vdd} 1n 50p 50p 0.95n 2n)
rclk    clk_src clk 50
vrst    rst_n   0 0
vcals   cal_start 0 0
vq15    q15     0 0

xlogic clk rst_n cal_start q15 trim0 trim1 trim2 trim3 trim4 cal_done cal launch sample
+ vdd 0 kahlin_trim_routed

* loads: the macro's input buffers, on a supply of their own
xbcal    cal    0 0 vload vload calb    sky130_fd_sc_hd__buf_2
xblaunch launch 0 0 vload vload launchb sky130_fd_sc_hd__buf_2
xbsample sample 0 0 vload vload sampleb sky130_fd_sc_hd__buf_2
xbtrim0  trim0  0 0 vload vload code0   sky130_fd_sc_hd__buf_2
xbtrim1  trim1  0 0 vload vload code1   sky130_fd_sc_hd__buf_2
xbtrim2  trim2  0 0 vload vload code2   sky130_fd_sc_hd__buf_2
xbtrim3  trim3  0 0 vload vload code3   sky130_fd_sc_hd__buf_2
xbtrim4  trim4  0 0 vload vload code4   sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save vdd i(vlogic)
tran 20p 7n 0 100p
let supply = v(vdd)[0]
let logic_power = -i(vlogic) * supply
meas tran logic_average avg logic_power from=3n to=7n
let logic_mw = logic_average * 1e3
echo "logic_mw = $&logic_mw"
rusage
.endc
.end
