Kahlin trim logic power after a whole trim at transistor level
* ------------------------------------------------------------------------------
* power_logic_trim.sp: routed trim logic through a trim, then idle power
* ------------------------------------------------------------------------------
* rst_n is released at 5 ns and the logic trims against q15 from a comparator
* on its own trim outputs, which settles the search on the code target. The
* power is averaged over ten reference periods from 4 ns after cal_done rises.

.include $ROOT/build/logic/kahlin_trim_routed.spice

.param target=13

vlogic  vdd     0 {vdd}
vload   vload   0 {vdd}
vclk    clk_src 0 pulse(0 {vdd} 1n 50p 50p 0.95n 2n)
rclk    clk_src clk 50
vrst    rst_src 0 pwl(0 0 5n 0 5.05n {vdd})
rrst    rst_src rst_n 50
vcals   cal_start 0 0

* q15 is high while the trial code is at or below the target, as a line
* slower than the period reads at that code
bq15    q15_src 0 v = {vdd} * (((v(trim4)*16 + v(trim3)*8 + v(trim2)*4 + v(trim1)*2 + v(trim0)) / {vdd}) < {target} + 0.5)
rq15    q15_src q15 50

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
save cal_done trim0 trim1 trim2 trim3 trim4 vdd i(vlogic)
tran 20p 615n 0 100p
let supply = v(vdd)[0]
let half = supply / 2
meas tran done_at when v(cal_done)=half rise=1
let done_ns = done_at * 1e9
echo "done_ns = $&done_ns"
let code = 0
foreach bit 0 1 2 3 4
  meas tran level find v(trim$bit) at=$&done_at
  if level gt half
    let code = code + 2^$bit
  end
end
echo "trim_code = $&code"
let from = done_at + 4e-9
let to = from + 20e-9
let logic_power = -i(vlogic) * supply
meas tran logic_average avg logic_power from=$&from to=$&to
let logic_mw = logic_average * 1e3
echo "logic_mw = $&logic_mw"
rusage
.endc
.end
