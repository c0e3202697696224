.. ============================================================================
.. design_review.rst: design review findings and the runs that cover them
.. ============================================================================

=======================
Kahlin design review
=======================

The architecture was reviewed before design work by reviewers who had only
the specification and the plan, and who worked concrete cases through it.
Their findings, the fix taken for each and the test or run that covers it are
kept here. Results are from the schematic in ngspice. "signoff run" is
``signoff run signoff/kahlin.toml`` on this revision, and the other runs are
named by their make target. signoff run is the one that ``.ci/run`` made in a
clean clone. No layout or model exists yet, so no result is
extracted or from the model.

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
     - The ladder hangs between ``vhi`` and ``vlo``, both at slope G.
     - ``supply`` at the six trim points; ``make supply-codes`` at tt for
       forced codes 2 to 29 (within 40 ps).
     - Open. signoff run: 111 to 357 ps at the six trim points.
       make supply-codes: 117 ps (code 17) to 632 ps (code 29), run
       before the ``sclk`` delay copy was removed, which this measurement
       of the line alone does not include. The slope is the same at every code
       (``rail_slope``), but the line needs a larger and code-dependent
       slope (design notes, section 1).
   * - R2
     - A PMOS input pair near VDD runs out of headroom at ss, -40 C,
       1.62 V.
     - fatal
     - ``pfet_01v8_lvt`` pair and inputs divided towards ``vss``; ``vref``
       resistor of 360 kOhm.
     - ``rail_op`` at every corner (headroom at least 50 mV, common mode
       under 0.35 V at 1.62 V); ``rail_slope`` within 2 % of G;
       ``amp_loop``.
     - Met. signoff run: headroom 255 mV at least (fast), input common
       mode 0.300 V at slow, rail slope within 0.37 % of G, phase margin
       72.8 deg at least.
   * - R3
     - Full-range ladder steps and switch dead band at slow.
     - serious
     - Span set from the corner needs; NMOS switches to ``vlo``, lvt PMOS
       switches to ``vhi`` with the well on ``vhi``.
     - ``dac_range`` at every corner; ``dac_switch`` at every corner.
     - Switches met: 577 Ohm at slow against 625 Ohm, with a ``vc``
       error of 1.7 mV. Steps and coverage open:
       steps up to 87 ps at tt and 251 ps at slow, code 0 at 2.23 ns at slow, code 31 at 1.64 ns at
       fast.
   * - R4
     - An ``a21o`` gate in the start path only, with enables changing while
       clk was low.
     - serious
     - ``mux2`` then ``dlclkp`` on both paths, enables from rising-edge
       registers.
     - ``front_end`` (clk to ``line_in`` against clk to ``sclk``, both
       modes, within 10 ps); ``top`` at slow and fast.
     - Met. signoff run: 3.4 ps at slow, 1.9 ps at tt and 1.7 ps at fast,
       equal in both modes. ``top`` gives monotonic codes at every corner.
   * - R5
     - With ``sclk`` equal to clk, a read latency fixed at typical takes the
       wrong edge at slow.
     - serious
     - ``sample`` passes only the decision edge, and q holds for four
       cycles.
     - ``tests/logic/tb_trim.sv`` with the q15 latency at 0.5, 1.5, 2.5 and
       3.5 ns; ``top`` at slow.
     - Logic: met in make test (same code at every latency). ``top`` at
       slow: no bubble and monotonic codes, but
       ``errors`` = 1 because the trim ends at code 0 (DAC coverage, open).
   * - R6
     - A binary settle counter and SAR logic do not close at 500 MHz at the
       slow corner.
     - serious
     - One-hot counters and registered outputs.
     - ``flow`` at slow and fast with a 5 % derate.
     - Open: the flow script is not built (pending).
   * - R7
     - Flip-flop and line short-circuit power under-counted.
     - serious
     - Budget re-split; the power testbench prints each block's share.
     - ``power``.
     - Met. signoff run: 2.09 mW at tt with the trim logic's clock
       running (signoff run, tt): line 0.654, sampler
       0.474, logic 0.368, tap buffers 0.282, rail amplifiers 0.209, front
       end 0.096 mW. The logic share is an upper bound, because its clock
       runs through the whole window.
   * - R8
     - A power stimulus that keeps the start rule swallows the start pulse.
     - serious
     - 1.0 ns start pulse every 2.0 ns, stop 1.9 ns later, outside the start
       rule; the last tap must toggle twice in every period.
     - ``power`` (``tap_toggle_errors``).
     - Met. signoff run: 10 toggles in five periods, no period missed, at
       every corner.
   * - R9
     - A truncating code check reads 1.02 LSB for a tap 20 ps late.
     - serious
     - The error is taken from the bin centre (code + 0.5).
     - ``top`` at tt; ``tests/cases/bin_edges.csv`` (k x 125 ps plus and
       minus 3 ps) in the unit tests and in ``make bin-edges``.
     - Met. signoff run: ``errors`` = 0 and 0.584 LSB, trim code 15.
       Unit tests: ideal line 0.476 LSB, tap 1 20 ps late 0.524 LSB.
       make bin-edges: no error, largest bin-centre error 0.524 LSB, trim
       code 15.
   * - R10
     - About 180 CPU-minutes of runs make a 30-minute CI doubtful.
     - serious
     - 20 intervals in ``top``, CPU time in every log, ``minutes`` on every
       bench.
     - CPU time of every bench in signoff run (section 2).
     - Open for ``top``, ``dac_range``, ``power``, ``supply``, ``trim`` and
       ``linearity`` (section 2).

2 CPU time
==========

The time of each bench is what ngspice prints at the end of its log, on one
thread: the elapsed time, and the analysis time without parsing and model
loading. The budget is 15 minutes for ``top`` and 3
minutes for every other run. The table gives the longest run of each bench in
signoff run.

================  ====  =============  =============  ==========
Bench             Runs  Longest        Analysis       Budget
                        elapsed (s)    time (s)       (s)
================  ====  =============  =============  ==========
top               3     1799 (fast)    1794           900
dac_range         3     909 (slow)     896            180
power             3     892 (tt)       307            180
supply            6     311            31             180
trim              6     262            39             180
linearity         23    181            26             180
front_end         3     94             89             180
sampler           3     24             21             180
rail_op           3     13             9              180
rail_slope        3     8              2              180
dac_switch        3     7              4              180
amp_loop          3     2              0.2            180
================  ====  =============  =============  ==========

The elapsed time of the decks that trim by ``alterparam`` and ``reset``
(``power``, ``supply``, ``trim``, ``linearity``) is mostly the reload of the
models after each reset, and it grows under the parallel load of signoff
run. The whole of ``.ci/run`` took 45 minutes on eight cores, against an aim
of 30 for signoff run.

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
     - ``dac_switch``: 6.5 ns at slow and 6.1 ns at tt in signoff run.
   * - A static current was counted in the Lee-Kim cell.
     - The cell has no static path, so none is budgeted.
     - ``power`` measures the line's share with short-circuit current
       included.
