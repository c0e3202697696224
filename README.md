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
the trim logic. The macro trims and converts at typical and fast, but the
slow corner, the supply shift and the power do not close. Every open item is
listed in `signoff/pending`, and section 4 of `doc/design_notes.rst` records
the three attempts on each open row. `doc/datasheet.rst` is the datasheet.

## 1 Block diagram

The macro is built as shown below. The trim logic is the synthesisable
`kahlin_trim`, which drives the macro's `cal`, `launch`, `sample` and `trim`
inputs through kit buffers.

```
 start --+-> mux2 -> dlclkp ----------------------------> line_in
 clk  --+|            ^ launch (cal)
        ||
 stop --++-> mux2 -> dlclkp -> buf_1 -> sclk tree -------> sclk
                      ^ sample (cal)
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
| DAC                 | `spice/dac_r2r.spice`      | 5-bit R-2R of 10 kOhm `res_high_po`, transmission gates to `vhi`, NMOS switches to `vlo` |
| Rails               | `spice/rails.spice`        | bias, replica of 24 starving devices, two difference stages; the rail values |
| Difference stage    | `spice/rail_stage.spice`   | `res_high_po` network summing VDD, `vrep` and `vref` around one amplifier |
| Rail amplifier      | `spice/rail_amp.spice`     | two-stage Miller op-amp, `pfet_01v8_lvt` input pair             |
| Bias mirror         | `spice/bias_mirror.spice`  | wide-swing cascode on `ibias`, amplifier bias and replica feed  |
| Top                 | `spice/kahlin.spice`       | all of the above, logic buffers, `sclk` match and estimated wire loads outside the array |
| Trim logic          | `rtl/kahlin_trim.sv`       | SAR with one-hot counters and synchronisers                     |
| Model               | `rtl/model/kahlin_model.sv` | real-number model of the macro: rails, DAC, line, tap buffers, front end and sampler from tables |

## 2 Results

The table below gives every row of the Kahlin specification with the worst
result over the corners, from `signoff run signoff/kahlin.toml` as `.ci/run`
made it in a clean clone of 939b275. This revision redraws the unit array
as a dense row with a 2.2/2.8 um cell, which the table does not cover yet
except in its last row; section 3 of `doc/design_notes.rst` gives the dense
row's array run and design runs, and `signoff/pending` the rows that it moves.
Every row of the macro is
simulated with the unit array extracted from its drawn layout (capacitance
only) and the other blocks (front end, `sclk` match, DAC, rails, logic
buffers) from their schematics with estimated wire loads; signoff labels such
mixed runs "on the schematic". The model's rows say so. The corners are
tt (1.80 V, 27 C), slow (ss, 1.62 V, -40 C) and fast (ff, 1.98 V, 125 C),
and the trim rows add both temperature ends at 1.8 V.

| Row                          | Limit           | Result                                                   | Netlist | Status |
|------------------------------|-----------------|----------------------------------------------------------|---------|--------|
| Trimmed line delay error     | 94 ps           | 3 to 37 ps at the tt and ff trim points, where tt, 125 C ends at code 0 and ff, -40 C at code 31; 153 ps (ss, -40 C) and 351 ps (ss, 125 C), trim at code 0 | extracted array | open |
| Supply shift, 1.62 to 1.98 V | 62.5 ps         | 378 to 877 ps, out of reach by analysis and three attempts; signoff cannot read the locked row's record of them, so the figure is reported by the stretch row | extracted array | open |
| Max DNL                      | 0.5 LSB         | 0.009 LSB at the corners; 0.345 LSB in 20 mismatch samples at tt | extracted array | met |
| End-point INL                | 1 LSB           | 0.013 LSB                                                | extracted array | met |
| DAC covers 2.0 ns, code 0    | at most 2.0 ns  | 1.91 ns (tt), 1.56 ns (fast), 2.70 ns (slow)            | extracted array | open |
| DAC covers 2.0 ns, code 31   | at least 2.0 ns | 2.54 ns (tt), 3.17 ns (slow), 2.17 ns (fast)            | extracted array | met |
| DAC step                     | 60 ps           | 46 ps (tt), 33 ps (slow), 38 ps (fast)                   | extracted array | met |
| Rail amplifier phase margin  | 55 deg          | 60.05 deg at least (fast)                              | schematic | met |
| Power at tt                  | 2.7 mW          | 3.12 mW (drawn array 2.66, rails 0.22, front end 0.12, logic 0.11), trim code 12 | extracted array | open |
| Function (errors)            | 0               | 0 at tt (trim code 12) and fast (code 26); 1 at slow (trim at code 0)                                                 | extracted array | open |
| Conversion accuracy at tt    | 1 LSB           | 0.732 LSB, trim code 12                                                   | extracted array | met |
| Model against transistors    | 31 ps           | 1.08 ps at most: tt 1.00 ps (both trims at code 12), slow 0.59 ps (code 0), fast 1.08 ps (code 21), trims at 1.8 V | model against extracted array | met |
| Logic bench and reset test   | 0 failures, 0 unknown | 0 failures in 429 checks around the model, 0 unknown outputs | model | met |
| Logic flow                   | no violation, no negative slack | 0 violations; setup slack 0.0005 ns (slow) and 1.0086 ns (fast), hold slack 0.1816 ns (slow) and 0.0922 ns (fast) | routed netlist | met |
| Drawn array DNL (array run)  | 0.5 LSB         | 0.035 LSB at most (0.022 tt, 0.035 slow, 0.023 fast), each on a 2.0 ns line (1.996 to 2.002 ns), dense row of this revision | extracted | met |

Design runs outside CI are recorded in section 5 of `doc/design_notes.rst`:
`make crossings` (every block keeps working at the four crossings, and
two figures miss there: the rails' start-up takes 638 ns at ff, 125 C,
1.98 V with high resistors and capacitors, and the rail amplifiers' common
mode is 0.411 V at ff, 125 C, 1.62 V; the dense row makes a 2.0 ns line at
ss, -40 C, 1.62 V with low resistors and capacitors, which the earlier row
could not), `make trim-mismatch` (ten samples at fast trim at codes 25 to 27
within 51 ps; at slow every sample ends at code 0) and `make
supply-mismatch`. `make histogram` (section 7 of the notes) ran on the
tables and tap instants of the clean-clone run of 939b275: with 10^5 hits a
run the model's code density gives a largest DNL of 0.028 LSB and INL of
0.029 LSB over the corners (codes 1 to 11 at slow, whose 2.70 ns line
reaches only 12 taps in a period), and 0.337 LSB DNL over the 20 mismatch
samples at tt.

The stretch rows are printed and gate nothing: the supply shift misses
25 ps, and the DNL meets 0.25 LSB at the corners but not in every mismatch
sample (0.345 LSB).

The project's own rows hold at every corner except where `signoff/pending`
says otherwise: shortest line at code 0 1.56 ns (at least 1.2), DAC switch
resistance 238 Ohm (under 2R/64 = 312), `vc` against the ideal ladder
0.69 mV (2.5), `vc` time constant 6.39 at tt and 7.02 at most ns (8 at tt, 10 elsewhere),
ladder power 10.4 uW (50), front-end match 3.53 ps (10), `sclk` skew
0.62 ps (5), capture of both levels with no error, rail headroom
254 mV (50), input common mode 0.298 V at slow (0.35), `vref` current
3.06 uA (5), replica current move 0.133 % (0.2), pull on `vrep` 4.13 %
(5), rails power 0.224 mW (0.25), rail start-up 474 ns (500), `rst_n`
release delay 441 ns (1000), rail slope 0.56 % of its G (2) and `vc` slope
0.297 % (0.3). The last tap toggles twice in every period of the power
window. The array run
(`signoff run signoff/kahlin_array.toml`) finds no DRC error in KLayout's deck
or Magic's full rules, an LVS match, and the array's own line row met at
every corner (1.996 to 2.002 ns on the dense row).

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
| rst_n       | in     | `kahlin_trim` | power-on reset, active low; its release starts a trim; released no earlier than 1 us after VDD and `ibias` reach their ranges |
| q[15:0]     | out    | `kahlin`      | thermometer code, q[0] first cell, valid one clk-to-Q after stop |
| cal_done    | out    | `kahlin_trim` | high once a trim has finished, low during a trim               |
| trim[4:0]   | out    | `kahlin_trim` | DAC code found by the last trim                                |
| cal, launch, sample | internal | both | calibration controls from the logic to the macro          |

## 4 Trim procedure

The trim runs on `clk` and takes 280 cycles (560 ns).

1. Release `rst_n`, or raise `cal_start` for at least 4 ns. The logic lowers
   `cal_done` and sets `cal`, which routes `clk` to both the line input and
   the sampling clock.
2. For each bit from trim[4] down to trim[0], the bit is set and the logic
   waits 24 cycles for `vc` to settle.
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
Python 3 with pytest (matplotlib only for the datasheet's plots), and
`signoff`, the sign-off command.
`signoff run signoff/kahlin.toml` judges every row of the specification at the
typical, slow and fast corners on the extracted array, and
`signoff run signoff/kahlin_array.toml` judges the drawn array alone (DRC,
LVS and its DNL). The last line of a run is its verdict, and only SIGNOFF PASS
is signed off. The array run of this revision ends SIGNOFF PASS, and the
macro's run SIGNOFF OPEN, because the items of `signoff/pending` still fail.

## 6 Documents

- `doc/design_notes.rst`: the cell, rails, DAC and array, the line at the
  nine points, the attempts on each open row, the design runs outside CI,
  CPU time, and each design failure met with its cause and fix.
- `doc/design_review.rst`: the findings of the design review, with the run
  that covers each and its result.
- `doc/datasheet.rst`: the datasheet, with its plots in `doc/plots`, each
  made by `doc/plots/plot_datasheet.py` from a named run.
- `doc/unit_array.png`: the drawn array, made by `make layout-png`.
