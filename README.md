# Kahlin

Kahlin is the fine-time interpolator of a direct time-of-flight SPAD imager on
SKY130. A start edge runs down a line of 16 Lee-Kim differential delay cells,
and the stop edge samples every tap into a kit flip-flop, so the 16-bit
thermometer code counts the cells that the start edge has passed. One 2.0 ns
period of the 500 MHz reference spans the line, which gives bins of 125 ps.

The cell delay is set by a control voltage `vc` from a 5-bit R-2R DAC, and a
successive-approximation trim finds the DAC code at reset release and on every
rising `cal_start`. The cells' starving devices are `pfet_01v8_lvt`, and both
DAC rails are referred to a replica of them, so that the code sets the
starving gate drive above the replica's Vsg. Each rail also moves with VDD at
its own slope, which is meant to cancel the cells' supply dependence.

This revision has every block as transistors, with the line, tap buffers and
sampler drawn as `unit_array` and every row of the macro simulated on its
extracted layout. A real-number SystemVerilog model takes its tables from
block runs at each corner, the trim logic is checked by a self-checking
testbench around that model, and the kit's OpenROAD flow places and routes
the trim logic. The macro trims within 94 ps at all six trim points and
converts with a monotonic code at every corner, but code 0 at slow (where
the trim therefore ends at code 0), the supply shift, the power and the
rails' start-up do not close. Every open item is
listed in `signoff/pending`, and section 4 of `doc/design_notes.rst` records
the attempts on each open row. `doc/datasheet.rst` is the datasheet.

## 1 Block diagram

The macro is built as shown below. The trim logic is the synthesisable
`kahlin_trim`, which drives the macro's `cal`, `launch`, `sample` and `trim`
inputs through kit buffers.

```
 start --+-> mux2 -> dlclkp -> tree copy --------------------> line_in
 clk  --+|            ^ launch (cal)
        ||
 stop --++-> mux2 -> dlclkp -> line input copy -> sclk tree --> sclk
                      ^ sample (cal)    (driver, LK on vc, tapbuf)
 line_in -> driver -> [LK 1]->[LK 2]-> ... ->[LK 16]-> [dummy]
                        |vc     |             |
                      tapbuf  tapbuf        tapbuf        (x16)
                        |       |             |
                       DFF     DFF           DFF  <-- sclk
                      q[0]    q[1]  ...     q[15] ---> trim logic
 vdd, vref, vrep --> rail stage (vhi) --+-> R-2R DAC --vc--> all cells
 vdd, vref, vrep --> rail stage (vlo) --+      ^ trim[4:0]
 ibias ----> bias and replica (vrep) --> both rail stages
 clk, rst_n, cal_start, q[15] --> kahlin_trim --> trim[4:0], cal_done,
                                                  cal, launch, sample
```

The blocks are listed in the following table, one subcircuit or module a file.

| Block               | File                       | Contents                                                        |
|---------------------|----------------------------|-----------------------------------------------------------------|
| Lee-Kim cell        | `spice/lk_cell.spice`      | lvt NMOS pair 2.2/0.15, `pfet_01v8` latch 2.8/0.15, lvt starving devices 25/0.35 on `vc` |
| Tap buffer          | `spice/tap_buffer.spice`   | small inverter on both phases, larger inverter on the used one  |
| Unit array (drawn)  | `spice/unit_array.spice`, `layout/unit_array.py` | driver, 16 cells and end dummy at a pitch of 4.14 um, 18 tap buffers under them, 16 `dfxtp_1` in two staggered rows, `clkbuf_8` root and four `clkbuf_2` leaves |
| Front end           | `spice/front_end.spice`    | `mux2_1` then `dlclkp_1` on both the start and the stop path    |
| Tree copy           | `spice/start_tree.spice`   | `clkbuf_2` input buffer, copy of the sampler's `clkbuf_8` root and one `clkbuf_2` leaf, on the line's input |
| `sclk` match        | `spice/sclk_match.spice`   | `clkbuf_2` input buffer with three inverter loads, copies of the line's driver inverters, driver cell on `vc` and tap buffer, on the sampling clock |
| DAC                 | `spice/dac_r2r.spice`      | 5-bit R-2R of 3.6 kOhm `res_high_po_1p41` units, transmission gates to both `vhi` and `vlo` |
| Rails               | `spice/rails.spice`        | bias, replica of 24 starving devices, two difference stages; the rail values |
| Difference stage    | `spice/rail_stage.spice`   | `res_high_po` network summing VDD, `vrep` and `vref` around one amplifier |
| Rail amplifier      | `spice/rail_amp.spice`     | two-stage Miller op-amp, `pfet_01v8_lvt` input pair             |
| Bias mirror         | `spice/bias_mirror.spice`  | wide-swing cascode on `ibias`, amplifier bias and replica feed  |
| Top                 | `spice/kahlin.spice`       | all of the above, logic buffers and estimated wire loads outside the array |
| Trim logic          | `rtl/kahlin_trim.sv`       | SAR with one-hot counters and synchronisers                     |
| Model               | `rtl/model/kahlin_model.sv` | real-number model of the macro: rails, DAC, line, tap buffers, front end and sampler from tables |

## 2 Results

The table below gives every row of the Kahlin specification with the worst
result over the corners, from `signoff run signoff/kahlin.toml` as `.ci/run`
made it in a clean clone of 5ba0931. Every row of the macro is simulated
with the unit array extracted from its drawn layout (capacitance only),
every kit cell outside it extracted from the kit's layout, and the other
blocks (front end, tree copy, `sclk` match, DAC, rails, logic buffers) from
their schematics with estimated wire loads, which the table calls extracted
array. Signoff's own tables label such mixed runs "schematic". The corners
are tt (1.80 V, 27 C), slow (ss, 1.62 V, -40 C) and fast (ff, 1.98 V,
125 C), and the trim rows add both temperature ends at 1.8 V.

| Row                          | Limit           | Result                                                   | Netlist | Status |
|------------------------------|-----------------|----------------------------------------------------------|---------|--------|
| Trimmed line delay error     | 94 ps           | 34.1 ps (ff, 125 C, code 31); 12.4 to 22.9 ps at the other five trim points, the least at ss, -40 C (own row `trim_error_slow_cold`) | extracted array | met |
| Supply shift, 1.62 to 1.98 V | 62.5 ps         | 266 ps (ss, 125 C); 39.3 to 197 ps at the other trim points | extracted array | open, out of reach; signoff cannot read the lock's record, so the stretch row reports it |
| Max DNL                      | 0.5 LSB         | 0.031 LSB (slow)                                         | extracted array | met |
| Max DNL, 20 mismatch samples | 0.5 LSB         | 0.315 LSB (tt)                                           | extracted array | met |
| End-point INL                | 1 LSB           | 0.025 LSB (fast)                                         | extracted array | met |
| DAC covers 2.0 ns, code 0    | at most 2.0 ns  | 2.11 ns (slow); 1.78 ns (tt), 1.53 ns (fast)             | extracted array | open, `vlo` at slow cannot fall further within the `vref` current and rails power rows |
| DAC covers 2.0 ns, code 31   | at least 2.0 ns | 2.03 ns (fast)                                           | extracted array | met |
| DAC step                     | 60 ps           | 56.0 ps (slow)                                           | extracted array | met |
| Rail amplifier phase margin  | 55 deg          | 66.9 deg (tt, `vlo` loop at code 0); 60.2 deg worst at the supply and temperature ends (ff, -40 C, 1.98 V) | schematic | met |
| Power at tt                  | 2.7 mW          | 3.17 mW, trim code 12                                    | extracted array | open, front end with its copies, sampler and line over their shares |
| Function (errors)            | 0               | 0 at tt and fast after trims to codes 11 and 29; 1 at slow, where the trim ends at code 0 and the 20 intervals convert with a monotonic code | extracted array | open at slow |
| Conversion accuracy at tt    | 1 LSB           | 0.616 LSB, trim code 11                                  | extracted array | met |
| Model against transistors    | 31 ps           | 3.95 ps (fast); both at codes 12, 9 and 31              | model against extracted array | met |
| Logic bench                  | 0 failures      | 0                                                        | model | met |
| Logic reset test             | 0 unknown       | 0 unknown outputs                                        | model | met |
| Logic flow violations        | 0               | 0                                                        | routed netlist | met |
| Logic flow setup slack       | 0 ns            | 0.0433 ns (kit's slow Liberty)                           | routed netlist | met |
| Logic flow hold slack        | 0 ns            | 0.1119 ns (kit's fast Liberty)                           | routed netlist | met |
| Drawn array DNL (array run)  | 0.5 LSB         | 0.035 LSB (slow), on lines of 1.996 to 2.002 ns          | extracted array alone | met |

The stretch rows are printed and gate nothing. The supply shift misses
25 ps at every trim point, and the DNL meets 0.25 LSB at the corners and in
every mismatch sample (0.315 LSB). The power shares against the budget of
the Kahlin Architecture, section 10, are stretch rows as well: the front end
with the tree copy and the `sclk` match (0.456 mW against 0.10), the sampler
(0.810 against 0.55), the line (1.422 against 1.35) and the tap buffers
(0.274 against 0.27) miss, and the DAC ladder (0.012 against 0.02), the
rails (0.138 against 0.15) and the trim logic (0.046 against 0.05) meet.

The trim's search aims 20 to 42 ps above 2.0 ns at the six trim points,
where tap 0 plus the setup time leads its clock by 88 to 111 ps against
cells of 123 to 126 ps (the `trim` bench's `aim_error_ps`, `t0_setup_ps` and
`cell_delay_ps` in the clean-clone run of 5ba0931). The whole circuit with
the trim logic, after a 50 ns supply ramp and `rst_n` released 1 us later,
trims to the same code at power-up and after a later `cal_start` at all six
trim points, with the line 0.2 to 20.9 ps from 2.0 ns (`make trim-logic`,
design run `build/trim_logic`, extracted array).

The project's own rows hold at every corner except where `signoff/pending`
says otherwise, with these worst figures in the same run (limits in
parentheses): shortest line at code 0 1.53 ns (at least 1.2), DAC switch
resistance 101 Ohm at slow, 1.62 V (112), `vc` against the ideal ladder 0.38
mV (2.5), `vc` time constant 6.88 ns at tt (8) and 8.52 ns at slow (10),
ladder power 3.32 uW (50), front-end match 0.010 ps (10), `sclk` skew 1.17
ps (5), capture of both levels with no error, rail headroom 288 mV (at least
50), common-mode margin 288 mV (at least 50), `vref` current 4.75 uA (5),
replica current move 0.052 % (0.2), pull on `vrep` 4.80 % (5), rails power
0.149 mW at tt (0.15), `rst_n` release delay 847 ns with code 16, the reset
code (1000), rail slope 0.71 % of its G (2), `vc` slope 0.234 % (0.3), phase
margin at the supply and temperature ends of each corner 60.2 deg (55),
cell output swing 1.41 % of VDD from a rail at fast (10 %), trim error at
ss, -40 C, 1.8 V 12.4 ps (94), and every reference period of the power
window toggles the last tap twice. Two own rows miss: the rails' start-up
takes 537 to 628 ns (500), and the supply shift at the tt and ff trim points
is 65.2 ps at tt, -40 C and 152 ps at ff, -40 C (62.5), while the 125 C
points meet it (59.4 and 39.3 ps). The figures of the rails and the DAC (the
rail rows, the `rst_n` release, the switch, `vc` and ladder rows) are from
their schematics, and the others from the extracted array.

The run ends SIGNOFF OPEN, its rows open on the items of `signoff/pending`
(`.ci/run` green in 2658 s). One of them is a planted fault that is not
caught: with the DAC's least significant 2R leg drawn as one unit resistor,
`vc` leaves the ideal ladder by 2.00 to 2.18 mV, under the 2.5 mV of
`dac_vc_error`, because the narrower span of this revision shrank the LSB.

The array run (`signoff run signoff/kahlin_array.toml` in the same clean
clone) ends SIGNOFF PASS. It finds no DRC violation, an LVS match of 650
devices and 23 ports and 2869 um2 of layout, the array's own line row met at
every corner (1.996 to 2.002 ns), and its planted fault, the end dummy left
out, caught by LVS. Its DRC runs the kit's KLayout deck `sky130A_mr.drc` and
Magic's rules, neither of which holds the kit's implant rules nsd.5a and
psd.5a (0.125 um of n+ or p+ implant round diffusion and tap).
`tests/test_layout_rules.py`, in `make unit`, measures those two on the
drawn array and fails on any miss.

Design runs outside CI are recorded in the design notes, sections 2 to 5,
each with its run folder. `make histogram` was not run on the tables of
this signoff run, so the model's code density is not measured for this
revision.

## 3 Ports

The macro `kahlin` and the trim logic `kahlin_trim` together have the ports
below. Digital levels are VDD CMOS.

| Port        | Dir    | Block         | Description                                                    |
|-------------|--------|---------------|----------------------------------------------------------------|
| vdd, vss    | supply | both          | 1.62 to 1.98 V, -40 to 125 C                                   |
| start       | in     | `kahlin`      | rising edge starts an interval; held high past stop, low at least 2.5 ns before the next start |
| stop        | in     | `kahlin`      | rising edge samples the line                                   |
| clk         | in     | both          | 500 MHz reference, 50 % duty                                   |
| vref        | in     | `kahlin`      | 0.9 V reference, input current under 5 uA                      |
| ibias       | in     | `kahlin`      | 10 uA sunk into a cascode input, which sits at 0.93 to 1.09 V  |
| cal_start   | in     | `kahlin_trim` | rising edge starts a trim; high for at least 4 ns              |
| rst_n       | in     | `kahlin_trim` | power-on reset, active low; its release starts a trim; released no earlier than 1 us after VDD and `ibias` reach their ranges, which covers the rails' start-up with code 16, the reset code, held through a 100 ns ramp (847 ns at slow) and gave the same trim codes as a later `cal_start` after a 50 ns ramp (`make trim-logic`) |
| q[15:0]     | out    | `kahlin`      | thermometer code, q[0] first cell, valid one clk-to-Q after the sampling clock reaches the flip-flops, which follows stop by the insertion delay of the front end, the `sclk` match and the tree |
| cal_done    | out    | `kahlin_trim` | high once a trim has finished, low during a trim               |
| trim[4:0]   | out    | `kahlin_trim` | DAC code found by the last trim                                |
| cal, launch, sample | internal | both | calibration controls from the logic to the macro          |

## 4 Trim procedure

The trim runs on `clk` and takes 280 cycles (560 ns).

1. Release `rst_n`, or raise `cal_start` for at least 4 ns. The logic lowers
   `cal_done` and sets `cal`, which routes `clk` to both the line input and
   the sampling clock.
2. For each bit from trim[4] down to trim[0], the bit is set and the logic
   waits 24 cycles before sampling. The code is 16 in reset, which is the
   first trial code.
3. Eight samples of four cycles follow. In each, `launch` passes one clk
   pulse into the line and `sample` passes only the next rising clk edge to
   the flip-flops, 2.0 ns later.
4. If q[15] was high in five or more samples, the line is faster than one
   period and the bit is kept. Otherwise it is cleared.
5. After trim[0], `cal` falls, both gates open for measurement, and
   `cal_done` rises. The logic's clock stops except for the `cal_start`
   synchroniser.

q is not valid during a trim or in the first cycle after `cal_done` rises. A
rising `cal_start` during a trim restarts it, and `rst_n` during a trim aborts
it, with `cal_done` low until a later trim ends.

## 5 Use

Two commands do all the set-up on a machine with the tools below.

| Command     | What it does                                                          |
|-------------|-----------------------------------------------------------------------|
| `make sim`  | builds the logic and the layout and runs the whole circuit at typical: reset, trim, 20 intervals; prints the trim code and every converted code |
| `make test` | what CI runs: measurement unit tests, the logic and the layout, then `signoff run` on every configuration in `signoff/`, whose `logic` bench runs the trim logic's testbenches around the model and whose `flow` bench places and routes the trim logic |

Design runs that are too long for CI are separate targets, and their results
are recorded in `doc/design_notes.rst`.

| Target                 | Run                                                                 |
|------------------------|---------------------------------------------------------------------|
| `make layout`          | draws `build/gds/unit_array.gds`; `make layout-png` redraws `doc/unit_array.png` |
| `make array-wire`      | extracts the drawn array and prints the wire capacitance of every cell output, tap wire and `sclk` leaf |
| `make line-points`     | line delay against the replica-referred offset at the nine points   |
| `make crossings`       | each block's shortest bench at the four crossings of the ranges     |
| `make supply-mismatch` | `supply` at typical over five fixed-seed mismatch samples           |
| `make trim-mismatch`   | `trim` at slow and fast over ten fixed-seed mismatch samples each   |
| `make trim-logic`      | the whole circuit with the trim logic at the six trim points: the power-up trim after a 50 ns ramp with `rst_n` released 1 us later, then a `cal_start` trim, each followed by the line delay at its code |
| `make vc-sweep`        | line delay against `vc` at typical, slow and fast, with the rails in force |
| `make supply-codes`    | supply shift at forced codes 2 to 29                                |
| `make bin-edges`       | conversion of the intervals in `tests/cases/bin_edges.csv`          |
| `make histogram`       | code density on the model at every corner and for the 20 mismatch samples, from the tables and tap instants of a signoff run (`RUN`, default `build/signoff/kahlin`) |
| `make flow`            | the kit's OpenROAD flow on `kahlin_trim` at the slow and fast corners, into `build/flow` |
| `make logic-test`      | the trim logic's testbenches around the model                       |
| `make logic-compare`   | the trim logic's outputs against those of an earlier revision's RTL (`REVISION`), cycle for cycle |
| `make power-after-trim` | the routed trim logic through a whole trim at transistor level, and its power after `cal_done` |

The project needs these tools, as installed on the build machine: ngspice 45
with the XSPICE `ivlng` code model, Icarus Verilog, Yosys, Magic, Netgen,
KLayout with its Python module (`PYTHON_EXE`), OpenROAD with the
OpenROAD-flow-scripts under `FLOW_HOME`, the sky130A PDK under `PDK_ROOT`,
Python 3 with pytest and the klayout module (matplotlib only for the
datasheet's plots), and
`signoff`, the sign-off command.
`signoff run signoff/kahlin.toml` judges every row of the specification at the
typical, slow and fast corners on the extracted array, and
`signoff run signoff/kahlin_array.toml` judges the drawn array alone (DRC,
LVS and its DNL). The last line of a run is its verdict, and only SIGNOFF PASS
is signed off. The array run of this revision ends SIGNOFF PASS, and the
macro's run SIGNOFF OPEN: its rows and one planted fault of the DAC, which is
no longer caught, end open on the items of `signoff/pending` (section 2).

## 6 Documents

- `doc/design_notes.rst`: the cell, rails, DAC and array, the line at the
  nine points, the attempts on each open row, the design runs outside CI,
  CPU time, and each design failure met with its cause and fix.
- `doc/design_review.rst`: the findings of the design review, with the run
  that covers each and its result.
- `doc/datasheet.rst`: the datasheet, with its plots in `doc/plots`, each
  made by `doc/plots/plot_datasheet.py` from a named run.
- `doc/unit_array.png`: the drawn array, made by `make layout-png`.
