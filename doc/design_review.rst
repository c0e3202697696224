.. ============================================================================
.. design_review.rst: design review findings and the runs that cover them
.. ============================================================================

=======================
Kahlin design review
=======================

The architecture was reviewed before design work by reviewers who had only
the specification and the plan, and who worked concrete cases through it. A
second and a third round reviewed the revision after the first cut. The
findings, the fix taken for each and the test or run that covers it are kept
here. "signoff run" is ``signoff run signoff/kahlin.toml`` as ``.ci/run``
made it in a clean clone of 939b275, with the unit array extracted from its
drawn layout (capacitance only) and every other block from its schematic.
"array run" is ``signoff run signoff/kahlin_array.toml`` in the same run.
Other runs are named by their make target. Results from the real-number
model say so. Rows R20 to R26 and the CPU time name their own runs; "the
clean-clone run of 3b78c30" is the same command on the present revision
(dense row, 2.2/2.8 um cell, rails of the Kahlin Architecture, section 10).

1 Findings
==========

The findings are listed in the table below. Severity is that of the review.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 22 20 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result now
   * - R1
     - A ladder referred to ``vss`` gives dvc/dVDD = (code/32) G, so a
       corner trimmed at code 4 shifts by about 700 ps from 1.62 to 1.98 V.
     - fatal
     - The ladder hangs between ``vhi`` and ``vlo``, each with its own slope.
     - ``supply`` at the six trim points; ``make supply-codes`` at tt for
       forced codes 2 to 29 (within 40 ps).
     - Open. signoff run: 379 to 877 ps at the six trim points. The cell's delay moves 15 to 25 %
       with VDD - ``vc`` held, and the slopes it asks for are beyond what a
       rail stage forms (design notes, section 8). make supply-codes at tt
       (design run): 540 to 599 ps at forced codes 2 to 29 (design notes,
       section 5).
   * - R2
     - A PMOS input pair near VDD runs out of headroom at ss, -40 C,
       1.62 V.
     - fatal
     - ``pfet_01v8_lvt`` pair and inputs divided towards ``vss``; ``vref``
       resistors of 360 kOhm a stage.
     - ``rail_op`` at every corner (headroom at least 50 mV, common mode
       under 0.35 V at 1.62 V); ``rail_slope`` within 2 % of G;
       ``amp_loop``.
     - Met. signoff run: headroom 254 mV at least (slow), input common mode 0.298 V at slow, rail slope within 0.557 % of its G (fast), phase margin 60.05 deg at least (fast). make crossings: common mode 0.411 V at ff, 125 C, 1.62 V (pending).
   * - R3
     - Full-range ladder steps and switch dead band at slow.
     - serious
     - Span set from the corner needs; transmission gates to ``vhi``, NMOS
       switches to ``vlo``.
     - ``dac_range`` at every corner, printing every step; ``dac_switch`` at
       every corner.
     - Steps met: 46 ps (tt), 33 ps (slow), 38 ps (fast), every step printed. Switches met: 238 Ohm at most against 312 Ohm (2R/64), ``vc`` within 0.69 mV of the ideal ladder. Coverage open at slow (code 0 at 2.70 ns).
   * - R4
     - An ``a21o`` gate in the start path only, with enables changing while
       clk was low.
     - serious
     - ``mux2`` then ``dlclkp`` on both paths, enables from rising-edge
       registers, and equal loads on both outputs (the ``sclk`` match
       carries two inverters like the line's driver).
     - ``front_end`` with the drawn array and the ``sclk`` match as its
       loads, both modes, within 10 ps; ``top`` at slow and fast.
     - Met. signoff run: 3.53 ps at most (fast), equal in both modes. ``top`` at slow and fast converts with monotonic codes.
   * - R5
     - With ``sclk`` equal to clk, a read latency fixed at typical takes the
       wrong edge at slow.
     - serious
     - ``sample`` passes only the decision edge, and q holds for four
       cycles.
     - ``logic`` (the trim logic around the model) with the q15 latency at
       0.5, 1.5, 2.5 and 3.5 ns; ``top`` at slow.
     - Logic: met. signoff run: ``logic.failures`` = 0, the same code at
       every latency for each of five lines (model). ``top`` at slow: no
       bubble and monotonic codes, but ``errors`` = 1 because the trim ends
       at code 0 (DAC coverage, open).
   * - R6
     - A binary settle counter and SAR logic do not close at 500 MHz at the
       slow corner.
     - serious
     - One-hot counters and registered outputs.
     - ``flow`` at slow and fast with a 5 % derate.
     - Met with no margin. signoff run: routed with 0 violations, setup
       slack 0.0005 ns at slow and 1.0086 ns at fast, hold slack 0.1816 ns
       at slow and 0.0922 ns at fast. The slow paths from ``initialise``
       and ``slot[5]`` into ``decide`` and ``phase``, and from ``decide[0]``
       into ``running``, hold about one clock-to-Q and two gates, and flow
       settings moved the slack between -0.12 and +0.0006 ns (design notes,
       section 7.3). The logic itself was not changed for margin.
   * - R7
     - Flip-flop and line short-circuit power under-counted.
     - serious
     - Budget re-split; the power testbench prints each block's share.
     - ``power``.
     - Open. signoff run: 3.12 mW at tt against 2.7 mW: drawn array 2.66, rails 0.22, front end 0.12, logic 0.11 (held in reset, see the pending list), ladder 0.01 mW.
   * - R8
     - A power stimulus that keeps the start rule swallows the start pulse.
     - serious
     - 1.0 ns start pulse every 2.0 ns, stop 1.9 ns later, outside the start
       rule; the last tap must toggle twice in every period.
     - ``power`` (``tap_toggle_errors``).
     - Met. signoff run: 10 toggles in five periods at every corner.
   * - R9
     - A truncating code check reads 1.02 LSB for a tap 20 ps late.
     - serious
     - The error is taken from the bin centre (code + 0.5).
     - ``top`` at tt; ``tests/cases/bin_edges.csv`` (k x 125 ps plus and
       minus 3 ps) in the unit tests and in ``make bin-edges``.
     - Met. signoff run: ``errors`` = 0 and 0.732 LSB at tt, trim code 12. Unit tests: ideal line 0.476 LSB, tap 1 20 ps late 0.524 LSB. make bin-edges was not run on this revision.
   * - R10
     - About 180 CPU-minutes of runs make a 30-minute CI doubtful.
     - serious
     - 20 intervals in ``top``, CPU time in every log, ``minutes`` on every
       bench.
     - CPU time of every bench in signoff run (section 2).
     - Open. signoff run: ``power`` 445 s, ``model`` 346 s and ``dac_range`` 322 s exceed 3 minutes; ``top`` (675 s) is within its budget, and the whole ``.ci/run`` took 20 minutes (section 2).
   * - R11
     - A delay that falls as a power of the gate drive steps by 62 to 71 ps
       at the top codes of the slowest point unless the spread r at one code
       is at most 1.5.
     - fatal
     - Both rails referred to a replica of the starving device, with the
       starving device alone meant to set the delay.
     - The line at one code over the nine points, r printed (``make
       line-points``); ``dac_range`` at every corner, every step printed.
     - Open. make line-points: r = 1.60 to 1.71 (design notes, section 8). signoff run: steps under 60 ps at every corner, but slow cannot reach 2.0 ns.
   * - R12
     - Two difference stages at 120 kOhm from ``vref`` draw 9.2 uA.
     - minor
     - 360 kOhm from ``vref`` in each stage.
     - ``rail_op``'s ``vref`` current row (5 uA); ``amp_loop``.
     - Met. signoff run: 3.06 uA at most (slow).
   * - R13
     - The ``vlo`` output device cannot stay out of triode at 125 C at the
       lowest ``vlo``.
     - minor
     - Output device sized near weak inversion at the lowest ``vlo``; the
       target is the rail slope within 2 % of its G down to ff, 125 C,
       1.62 V.
     - ``rail_slope`` and ``amp_loop`` at ff, 125 C, 1.62 V (``make
       crossings``).
     - Met. make crossings (after the rails' start-up change): rail slope within 0.56 % of G and phase margin 60.6 deg at ff, 125 C, 1.62 V. The ``vlo`` output device sits near weak inversion, not in it (Vgs - Vth = +23 mV at slow, rails design notes).
   * - R14
     - A leading dummy in the layout gives LVS one cell more than the
       schematic, and a dummy with open inputs can draw crowbar current.
     - minor
     - The row holds exactly the schematic's 18 cells, all drawn alike.
     - LVS of ``unit_array`` (array run); the planted fault that leaves the
       end dummy out.
     - Met. array run: LVS matches; the fault is caught by LVS.
   * - R15
     - The replica's ``ibias`` copy and the dividers' pull move Vsg by 7 to
       15 mV over the supply range, 30 to 100 ps of line.
     - serious
     - Wide-swing cascode feed with a VDD resistor into its source; the
       rails judged by the slope of ``vc`` at codes 2 and 29 within 0.3 %.
     - ``rail_op`` (replica current within 0.2 %); ``rail_slope`` at every
       trim point; ``supply``.
     - Met for the rails: replica current within 0.133 %, ``vc`` slope within 0.297 % of its target at every trim point (signoff run; 0.3 % is the row). ``supply`` open (R1).
   * - R16
     - A replica the size of one starving device has a 20 mV offset, more
       than two codes.
     - serious
     - 24 repeated starving devices; ``ibias`` mirror and amplifier pairs
       sized for 3 sigma inside two codes.
     - ``make trim-mismatch`` (slow and fast, ten samples each).
     - Met at fast, not shown at slow. make trim-mismatch: at fast the ten samples trim at codes 25 to 27 (one sigma 0.74 of a code) within 51 ps, with the 20/2 amplifier pair; at slow every sample ends at code 0 on the cell's floor (671 to 706 ps), so the run says nothing of the low end's margin (design notes, section 5). In the signoff run the ff, -40 C trim point sits at code 31 and tt, 125 C at code 0, the ends of the range, with no margin; neither was run over mismatch (pending, coverage_margin).
   * - R17
     - Dividers of megaohms settle in about 1 us, after the first trim
       decision.
     - serious
     - res_xhigh_po resistors on each non-inverting input, a 20/2 input
       pair and a 0.31 pF Miller capacitor; ``rst_n`` released no earlier
       than 1 us after VDD and ``ibias`` reach their ranges, stated in the
       port table.
     - ``startup`` at every corner (``rail_release``, at most 1 us) and
       ``rail_op`` (``rail_startup``, at most 500 ns).
     - Met at the sign-off corners in design runs (start-up 455 to 474 ns,
       release delay 441 ns at slow, design notes, section 2.3); the
       clean-clone figures are in the README's results table. make
       crossings: 638 ns at ff, 125 C, 1.98 V with high resistors and
       capacitors, over the 500 ns row but inside the 1 us release delay
       (pending). The two res_xhigh_po resistors go against Known traps on
       this machine (section ngspice), since ngspice drops that
       resistor's temperature coefficient: they form the share with each
       other, and the hand estimate of the rail offset their coefficient
       leaves against the tap divider is about 2 mV on both rails alike
       from 27 to 125 C, which no simulation here can show.
   * - R18
     - Single-device switches cannot reach ``vhi`` over its 0.55 to 1.3 V
       range.
     - serious
     - Transmission gates on every switch to ``vhi``, under 2R/64.
     - ``dac_switch`` at every corner and both supply ends, and at the
       crossings.
     - Met. signoff run: 238 Ohm at most over the corners and both supply ends; make crossings: 238 Ohm at ff, 125 C, 1.62 V and 94 Ohm at ss, -40 C, 1.98 V.
   * - R19
     - R11 recorded the ``ibias`` leg, which the replica replaced.
     - minor
     - R11 records the replica reference.
     - none beyond R11's
     - Done.
   * - R20
     - At ss the line at 1.62 V trims within 5 to 15 % of its floor, so the
       slope of ``vc`` needed from 1.62 to 1.8 V is about twice that from
       1.8 to 1.98 V, and no rail linear in VDD holds the supply row there.
     - fatal
     - None within the power row: the supply row is recorded out of reach
       with its attempts; the tt and ff trim points are held to 62.5 ps by
       their own row (``supply_shift_typical_fast``).
     - ``supply`` at the six trim points; ``make slope-points`` printing the
       slope needed on each side of 1.8 V at the six trim points.
     - Open as analysed: ``supply_shift`` stays out of reach, and
       ``supply_shift_typical_fast`` misses at two of its four points.
       ``make slope-points`` (extracted array, run ``build/slope_points`` of
       0cd6651 and ``build/span/try2``) gives the slope needed below and
       above 1.8 V as 1.979 and 1.215 at ss, -40 C and 3.413 and 1.344 at
       ss, 125 C, against 1.176 to 1.364 on either side at the tt and ff
       points. ``supply`` with both rails at 1.24 (design runs,
       ``build/span/final``): 68.9 and 56.9 ps at tt, -40 C and 125 C, 136.2
       and 38.5 ps at ff, -40 C and 125 C; the clean-clone signoff run gives
       every point (README, results).
   * - R21
     - Different slopes on the two rails move the DAC's span with VDD; with
       the wide starving device the steps allow a span of only about
       0.23 V, and ``vlo`` can rise where NMOS switches lose their drive.
     - fatal
     - One slope near 1.3; Glo and Ghi differ only while
       0.18 V x abs(Glo - Ghi) stays under a quarter of the span;
       transmission gates on the ``vlo`` legs.
     - ``dac_range`` at slow and fast printing the span and every step;
       ``dac_switch`` at the corners and the crossings.
     - Met for the span: Glo = Ghi = 1.24, so the span does not move with
       VDD beyond the stages' own error; Glo near 1.5, which the slow
       corner's code 0 asks, was tried and not kept (design notes, section
       2.2). ``dac_range`` (``build/span/final``, extracted array): span
       0.146 V at slow, 0.143 V at tt, 0.132 V at fast, largest step 56.6,
       51.7 and 24.6 ps. Every ``vlo`` and ``vhi`` leg is a transmission
       gate: ``dac_switch`` gives 101 Ohm at most against 2R/64 = 112 Ohm
       (design run ``build/final_check``), 96.7 Ohm at the crossings.
   * - R22
     - The rail stage's input common mode is (G VDD - Vsg) / NG, and its
       offset reaches ``vc`` multiplied by NG.
     - serious
     - NG set from that formula, the common-mode row 50 mV inside the
       pair's range at ss, -40 C, 1.62 V and ff, 125 C, the offset budget
       3 NG sigma inside two codes, ``res_high_po`` resistors.
     - ``rail_op`` at every corner and crossing; a rails mismatch run at
       slow and fast; ``startup``; ``amp_loop``.
     - Partly met: NG = 4 with ``res_high_po`` and ``res_generic_nd``
       networks; common-mode margin 288 to 395 mV at the corners and 162 mV
       at ff, 125 C, 1.62 V (``rail_op``, ``build/span/final`` and
       ``make crossings``); phase margin 60.2 deg at least at every
       supply and temperature end of the corners (R25). Open: 3 NG sigma at ``vc``
       is 18 to 20 mV against two codes (8.9 mV) in a ten-sample rails
       mismatch run (``build/final2/rail_mismatch_sigma``), and the
       start-up takes 537 to 628 ns against 500 ns (``rail_startup`` in
       ``signoff/pending``, ``build/pm/final``).
   * - R23
     - A replica of 24 wide starving devices at 10 to 20 uA sits in weak
       inversion, two to three hundred times below the starving device's
       density in an edge.
     - serious
     - The replica matches the starving device's density at the 1.8 V trim
       point within a factor of three, with at least 24 repeated units.
     - ``make slope-points`` and ``trim`` at the six trim points with the
       real rails.
     - Met: 24 units of ``pfet_01v8_lvt`` 0.42/0.35 at 15 uA, 1.49 uA/um
       against the starving device's mean of 3.35 uA/um in an edge at the
       1.8 V trim point (within 2.25 times; design runs of ``slope_points``
       on the rails' stand-in cell of the same sizes, schematic line). The
       trim points trim at 1.8 V within 14.6 to 85.6 ps (``trim``,
       ``build/span/final``, extracted array).
   * - R24
     - The power run gave the drawn array as one figure, so the split of
       the budget between line, tap buffers and sampler was not measured.
     - minor
     - ``unit_array`` brings the line, the tap buffers and the sampler out on
       their own supply pins, tied in ``kahlin``; ``power`` prints each share.
     - ``power``, printing every share against the Kahlin Architecture,
       section 10.
     - Done: ``power`` prints every share against the budget of the
       Kahlin Architecture, section 10. At tt on the extracted array
       (design run ``build/final_check``): line 1.423 mW (1.35), tap buffers
       0.274 (0.27), sampler 0.812 (0.55), front end 0.119 (0.10), ladder
       0.012 (0.02), rails 0.138 (0.15), routed trim logic 0.046 (0.05),
       total 2.833 mW against 2.7; the power row stays open
       (``signoff/pending``).
   * - R25
     - The ``vlo`` loop at code 0 had 49.3 deg at ff, -40 C, 1.98 V.
     - serious
     - 36/0.75 sink, 95 kOhm, 0.39 pF.
     - ``phase_margin_ends``
     - Met: 60.2 deg worst (``build/pm/final``); 47.9 deg at a crossing's
       end (pending).
   * - R26
     - Extracted kit cells put the ss, -40 C, 1.8 V trim 116 ps long.
     - serious
     - Each clock path holds a copy of the other's stages.
     - ``trim``, ``trim_error_slow_cold``
     - Met: 12.4 to 34.1 ps at the six points (``build/t17/trim_m4``).

2 CPU time
==========

The time of each bench is what ngspice prints at the end of its log, on one
thread, in the clean-clone run of 3b78c30 (eight workers on eight cores, with
three to five design runs of ``make supply-ramp`` beside it for most of the
run). The command benches (``model``, ``logic``, ``flow``, ``power``) are timed
from their logs' start and end, so their figures are wall time under the
same load. The budget is 15 minutes for ``top`` and 3 minutes for every other
run. The table gives the longest run of each bench, and beside it the clean-
clone run of 939b275, the earlier row and cell.

================  ====  ==========  ============
Bench             Runs  3b78c30     939b275
                        (s)         (s)
================  ====  ==========  ============
top               3     963         675
dac_range         3     497         322
model             3     401         346
supply            6     268         154
flow              1     202         123
trim              6     200         113
linearity         23    157         86
swing             3     110
power             3     201         445
front_end         3     89          55
sampler           3     64          43
dac_switch        9     26          18
rail_slope        9     21          28
logic             1     13          7
rail_op           3     6           5
startup           3     6           4
amp_loop          3     3           2
================  ====  ==========  ============

``top`` takes 963 s against its 900 s, and ``dac_range``, ``model``,
``supply``, ``flow`` and ``trim`` exceed 3 minutes in this loaded run; the
whole of ``.ci/run`` took 1916 s (32 minutes) against an aim of 30.
``dac_range`` spends each of its 32 codes on an operating point and a 10 ps
transient of the extracted array (about 1.5 s and 3.3 s a code on the
schematic array, design notes, section 6), and the dense row's extracted
netlist adds nodes to both. The power bench took 106 s at tt and 201 s at slow,
against 445 s when the trim logic trimmed inside its deck. These stay open in
``signoff/pending`` (``cpu_budget``).

3 Minor findings
================

The minor findings are listed below with their handling.

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Finding
     - Handling
     - Test or result
   * - A ``cal_start`` pulse under 2 ns can be missed by the synchroniser.
     - The port needs 4 ns high.
     - Port table of the README. The logic tests use 4 ns pulses.
   * - Switching the ``sclk`` mux while stop is asynchronous can give one
       spurious sample as ``cal_done`` rises.
     - q is invalid in the first cycle after ``cal_done`` rises.
     - Trim procedure of the README. ``top`` reads q only from 15 ns after
       ``cal_done``.
   * - ``vc`` settling at slow is about 12.7 ns against 10 ns.
     - The typical RC is held under 8 ns.
     - ``dac_switch``: 6.39 ns at tt and 7.02 ns at most in signoff run.
   * - A static current was counted in the Lee-Kim cell.
     - The cell has no static path, so none is budgeted.
     - ``power`` measures the line's share with short-circuit current
       included.
