.. ============================================================================
.. datasheet.rst: Kahlin fine-time interpolator datasheet
.. ============================================================================

==========================================
Kahlin fine-time interpolator, SKY130
==========================================

1 Description
=============

Kahlin is the fine-time interpolator of a direct time-of-flight SPAD imager
on SKY130. A start edge runs down a line of 16 Lee-Kim differential delay
cells, and the stop edge samples every tap into a kit flip-flop, so the
16-bit thermometer code counts the cells that the start edge has passed. One
2.0 ns period of the 500 MHz reference spans the line, which gives bins of
125 ps.

The cells' starving devices take their gate from a control voltage ``vc``,
set by a 5-bit R-2R DAC between two rails, ``vhi`` and ``vlo``. Both rails
are referred to a replica of the starving device and move with VDD at their
own slope, so that the DAC code sets the starving devices' gate drive above
the replica's Vsg. A successive-approximation trim in the logic block
``kahlin_trim`` finds the code at reset release and on every rising
``cal_start``.

The macro is built as shown below. Each logic output reaches the macro
through a kit buffer. The line's input passes a copy of the sampler's clock
tree, and the sampling clock a copy of the line's driver, driver cell and
tap buffer, so that the two paths track over process, supply and
temperature and differ by the flip-flop's setup time, which three inverter
loads on the sampling clock's input buffer stand in for (the search's aim
is given in section 5).

.. code-block:: text

    start --+-> mux2 -> dlclkp -> tree copy --------------------> line_in
    clk  --+|            ^ launch (cal)
           ||
    stop --++-> mux2 -> dlclkp -> line input copy -> sclk tree --> sclk
                         ^ sample (cal)    (driver, LK on vc, tapbuf)
    line_in -> driver -> [LK 1]->[LK 2]-> ... ->[LK 16]-> [dummy]
                           |vc     |             |
                         tapbuf  tapbuf        tapbuf           (x16)
                           |       |             |
                          DFF     DFF           DFF  <-- sclk
                         q[0]    q[1]  ...     q[15] --> kahlin_trim
    vdd, vref, ibias --> rails (replica, vhi, vlo) --> R-2R DAC --> vc
    clk, rst_n, cal_start, q[15] --> kahlin_trim --> trim[4:0], cal_done,
                                                     cal, launch, sample

2 Ports
=======

The macro ``kahlin`` and the logic ``kahlin_trim`` together have the ports
below. Digital levels are VDD CMOS.

=============  ========  ===============  ==================================================
Port           Dir       Block            Description
=============  ========  ===============  ==================================================
vdd, vss       supply    both             1.62 to 1.98 V
start          in        ``kahlin``       rising edge starts an interval; held high past
                                          stop, low at least 2.5 ns before the next start
stop           in        ``kahlin``       rising edge samples the line
clk            in        both             500 MHz reference, 50 % duty
vref           in        ``kahlin``       0.9 V reference
ibias          in        ``kahlin``       10 uA sunk into a cascode input
cal_start      in        ``kahlin_trim``  rising edge starts a trim; high for at least 4 ns
rst_n          in        ``kahlin_trim``  power-on reset, active low; its release starts a
                                          trim
q[15:0]        out       ``kahlin``       thermometer code, q[0] first cell
cal_done       out       ``kahlin_trim``  high once a trim has finished
trim[4:0]      out       ``kahlin_trim``  DAC code found by the last trim
=============  ========  ===============  ==================================================

3 Operating conditions
======================

The macro is specified over the conditions below.

==============================  ===============  ======================================
Condition                       Value            Note
==============================  ===============  ======================================
Supply VDD                      1.62 to 1.98 V
Temperature                     -40 to 125 C
Reference clock                 500 MHz, 50 %    both start and stop of the trim
``vref``                        0.9 V            input current under 5 uA
``ibias``                       10 uA            input sits at 0.93 to 1.09 V
``rst_n`` release               1 us or later    after VDD and ``ibias`` reach their
                                                 ranges, for ramps of 50 and 100 ns
                                                 (section 7)
``cal_start`` high time         4 ns or more
==============================  ===============  ======================================

The sign-off corners are tt (1.80 V, 27 C), slow (ss, 1.62 V, -40 C, high
resistors and capacitors) and fast (ff, 1.98 V, 125 C, low resistors and
capacitors). The trim rows add both temperature ends at 1.8 V for each
process corner, which makes six trim points.

4 Trim procedure
================

The trim runs on ``clk`` and takes 280 cycles (560 ns).

1. Release ``rst_n``, or raise ``cal_start`` for at least 4 ns. The logic
   lowers ``cal_done`` and sets ``cal``, which routes ``clk`` to both the
   line input and the sampling clock.
2. For each bit from trim[4] down to trim[0], the bit is set and the logic
   waits 24 cycles before sampling. The code is 16 in reset, which is the
   first trial code.
3. Eight samples of four cycles follow. In each, ``launch`` passes one clk
   pulse into the line and ``sample`` passes only the next rising clk edge
   to the flip-flops, 2.0 ns later.
4. If q[15] was high in five or more samples, the line is faster than one
   period and the bit is kept. Otherwise it is cleared.
5. After trim[0], ``cal`` falls, both clock gates open for measurement, and
   ``cal_done`` rises. The logic's clock stops except for the ``cal_start``
   synchroniser.

q is not valid during a trim or in the first cycle after ``cal_done``
rises. A rising ``cal_start`` during a trim restarts it, and ``rst_n``
during a trim aborts it, with ``cal_done`` low until a later trim ends.

5 Electrical characteristics
============================

The table below gives every row of the Kahlin specification with its result
at each corner, from ``signoff run signoff/kahlin.toml`` as ``.ci/run`` made
it in a clean clone of 5ba0931, called the signoff run below. The macro's
rows are simulated with the unit array extracted from its layout
(capacitance only), every kit cell outside it extracted from the kit's
layout, and the DAC, rails, front end, tree copy, ``sclk`` match and logic
buffers from their schematics with estimated wire loads, which the table
calls extracted array. The trim and supply rows give the worse of the two
temperature ends at 1.8 V.

==============================  ===============  ==========  ==========  ==========  ================  =======
Row                             Limit            tt          slow        fast        Netlist           Status
==============================  ===============  ==========  ==========  ==========  ================  =======
Trimmed line delay error        at most 94 ps    15.2 ps     16.8 ps     34.1 ps     extracted array   met
Supply shift, 1.62 to 1.98 V    at most 62.5 ps  65.2 ps     266 ps      152 ps      extracted array   open
Max DNL                         at most 0.5 LSB  0.024 LSB   0.031 LSB   0.023 LSB   extracted array   met
Max DNL, 20 mismatch samples    at most 0.5 LSB  0.315 LSB                           extracted array   met
End-point INL                   at most 1 LSB    0.019 LSB   0.024 LSB   0.025 LSB   extracted array   met
Line at code 0                  at most 2.0 ns   1.78 ns     2.11 ns     1.53 ns     extracted array   open
Line at code 31                 at least 2.0 ns  2.70 ns     2.87 ns     2.03 ns     extracted array   met
Largest DAC step                at most 60 ps    51.7 ps     56.0 ps     24.7 ps     extracted array   met
Rail amplifier phase margin     at least 55 deg  66.9 deg    84.9 deg    69.1 deg    schematic         met
Power, 1.8 V, 27 C              at most 2.7 mW   3.17 mW                             extracted array   open
Function errors                 0                0           1           0           extracted array   open
Conversion accuracy             at most 1 LSB    0.616 LSB                           extracted array   met
Model against transistors       at most 31 ps    1.38 ps     1.94 ps     3.95 ps     model             met
Logic bench failures            0                0                                   model             met
Logic reset, unknown outputs    0                0                                   model             met
Flow violations                 0                0                                   routed netlist    met
Flow setup slack                at least 0 ns                0.0433 ns   1.0277 ns   routed netlist    met
Flow hold slack                 at least 0 ns                0.4087 ns   0.1119 ns   routed netlist    met
==============================  ===============  ==========  ==========  ==========  ================  =======

At -40 and 125 C and 1.62 and 1.98 V within each corner the rail
amplifier's loop keeps 62.9 deg (tt), 69.5 deg (slow) and 60.2 deg (fast),
the worst being the ``vlo`` loop at code 0 (the project's
``phase_margin_ends``).

The supply row is not judged, because the sign-off command reads each
out-of-reach record of the specification's lock as the path of a file and
stops at the first, so its figures are those that the supply bench prints
for its stretch row. The trim rows' search aims 20 to 42 ps above 2.0 ns at
the six trim points (the ``trim`` bench's ``aim_error_ps``), because the
sampling clock's path holds a copy of the line's input path (section 1), and
the codes found are 12 and 17 (tt, -40 and 125 C), 9 and 3 (ss) and 15 and
31 (ff). The function rows convert after a trim to code 11 at tt, 0 at slow
and 29 at fast. At slow the line at code 0 is already longer than the period
(section 11), and the row counts a trim that ends at a range end as an
error, although the 20 intervals convert with a monotonic code and a largest
bin-centre error of 0.763 LSB. The model row compares the model's trimmed
line at 1.8 V with that of the transistors on the extracted array, and both
trim to codes 12, 9 and 31. The logic rows run the trim logic around the
model. The flow rows are the routed trim logic timed with the kit's slow
(ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty, and the violations
count the routed layout's DRC, antenna, slew, capacitance and fanout checks.

The stretch rows gate nothing. The supply shift misses 25 ps at every trim
point (39.3 to 266 ps), and the DNL meets 0.25 LSB at the corners and in
every mismatch sample (0.315 LSB at most).

The signoff run ends SIGNOFF OPEN, open on the four rows above, on two of
the project's own rows and on one planted fault that is not caught, each
listed in ``signoff/pending`` (section 11).

The plots of this datasheet are made by ``doc/plots/plot_datasheet.py``, and
each names the run that it was drawn from. The line delay against the trim
code at the three corners is plotted below, from the ``dac_range`` runs of
the clean-clone run of 3b78c30 (extracted array), whose rails' operating
points the present ones match within 1 mV. Code 0 at slow stays above 2.0 ns, and
code 31 at fast reaches 2.02 ns.

.. image:: plots/dac_range.png
   :alt: line delay against trim code

The trimmed line delay against VDD with the 1.8 V trim held is plotted
below for the six trim points, from the ``supply`` runs of the clean-clone
run of 3b78c30 (extracted array). Both ss trim points run at 2.25 ns at
1.62 V, where code 0 is already longer than the period.

.. image:: plots/supply.png
   :alt: trimmed line delay against VDD

6 Linearity, mismatch and extraction
====================================

The linearity of the trimmed line is taken two ways, and the table below
lists them. The ``linearity`` bench of the signoff run takes each tap's
arrival at its D pin less ``sclk``'s arrival at the same flip-flop's CLK
pin, after a trim at the corner's own supply and temperature. The ``array``
bench of the array run (``signoff run signoff/kahlin_array.toml`` in the
same clean clone) runs the drawn array alone with ``vc`` searched for a
2.0 ns line. The LSB is the end-point one in both cases.

=====================================  ===========  ===========  ===========  ===================
Run and figure (LSB)                   tt           slow         fast         Netlist
=====================================  ===========  ===========  ===========  ===================
``linearity``, max DNL                 0.024        0.031        0.023        extracted array
``linearity``, max INL                 0.019        0.024        0.025        extracted array
``linearity``, mismatch, max DNL       0.315                                  extracted array
``linearity``, mismatch, max INL       0.384                                  extracted array
``array``, max DNL                     0.022        0.035        0.023        extracted array
=====================================  ===========  ===========  ===========  ===================

The mismatch rows are the worst of the 20 fixed-seed samples at tt. The
trim ends at code 12 at tt, 0 at slow and 31 at fast, and at codes 6 to 15
in the mismatch samples, because each sample's tap instants also move its
trim decision. At slow the trimmed line is longer than the period
(section 11). The ``array`` runs find ``vc`` for a line of 1.996 ns (tt),
1.999 ns (slow) and 2.002 ns (fast).

The code density of the model (``make histogram``) was not run on the
tables of this signoff run, so its DNL and INL are not measured for this
revision, and this datasheet carries no code-density plot.

7 Timing
========

The timing of the macro and its logic is listed below. The measured figures
are from the signoff run.

===========================================  ============================================
Parameter                                    Value
===========================================  ============================================
Trim duration                                280 clk cycles (560 ns)
Settling wait for each trim bit              24 clk cycles
q valid after stop                           one clk-to-Q after the sampling clock
                                             reaches the flip-flops, which follows
                                             stop by the insertion delay of the front
                                             end, the ``sclk`` match and the tree
q invalid                                    during a trim and in the first cycle after
                                             ``cal_done`` rises
``cal_start`` high time                      4 ns or more
``rst_n`` release after supply and bias      1 us or more (``rail_release``: 847 ns at
                                             slow with code 16, the reset code, held
                                             through a 100 ns ramp, schematic rails
                                             and DAC)
Rails within 5 mV after a supply ramp        537 ns at slow, 582 ns at tt, 628 ns at
                                             fast (schematic rails)
``vc`` time constant after a code step       6.88 ns at tt, 8.52 ns at slow, 1.62 V
                                             (schematic DAC)
Trim logic setup slack                       0.0433 ns at slow, 1.0277 ns at fast
                                             (routed netlist)
Trim logic hold slack                        0.4087 ns at slow, 0.1119 ns at fast
                                             (routed netlist)
===========================================  ============================================

The rails' start-up misses the project's own 500 ns (section 11), but ``vc``
is within half a code at the first sample for a release 847 ns or more after
a 100 ns ramp (the ``rst_n`` row above), which the 1 us release time of
``rst_n`` covers. With VDD and ``ibias`` ramped in 50 ns and ``rst_n``
released 1 us later, the power-up trim ends at the same code as a later
``cal_start`` trim at all six trim points, with the line 0.2 to 20.9 ps from
2.0 ns after either (``make trim-logic``, design run ``build/trim_logic``,
extracted array with the trim logic in d_cosim). That run compares codes and
line delays; it does not record ``vc``, so the rails' settling after a 50 ns
ramp is not given. Other ramps and a release earlier than 1 us were not run.
The logic is timed with the kit's slow (ss, 100 C, 1.60 V) and fast (ff, -40
C, 1.95 V) Liberty.

8 Power
=======

Power at 1.8 V and 27 C with a full-scale interval every reference period
(start a 1.0 ns pulse every 2.0 ns, stop 1.9 ns after it) is listed below by
share, from the ``power`` run at tt of the signoff run (extracted array,
trim code 12). The line, the tap buffers and the sampler are measured on
the drawn array's own supply pins, and the trim logic is its routed netlist
held in reset with its clock running. The budget is that of the Kahlin
Architecture, section 10.

=============================================  ==========  ===========
Share                                          Power (mW)  Budget (mW)
=============================================  ==========  ===========
Line, driver and dummy                         1.422       1.35
Tap buffers                                    0.274       0.27
Sampler and ``sclk`` tree                      0.810       0.55
Front end, tree copy, ``sclk`` match           0.456       0.10
DAC ladder                                     0.012       0.02
Rails                                          0.138       0.15
Trim logic                                     0.046       0.05
``ibias`` input                                0.010
DAC drivers, logic buffers                     < 0.001
Margin                                                     0.21
Total                                          3.168       2.70
=============================================  ==========  ===========

The total misses the specification's 2.7 mW by 0.47 mW (section 11). The
front end is 0.36 mW over its share, because it now carries the tree copy
on the line's input and the copies of the line's driver, driver cell and
tap buffer on the sampling clock. The sampler is 0.26 mW over its share and
the line 0.07 mW over its own, the tap buffers are slightly over theirs,
and the DAC ladder, the rails and the trim logic stay within theirs. Every
reference period toggles the last tap twice in the power window.

9 Layout
========

The drawn unit array holds the driver cell, the 16 line cells and the end
dummy in one dense row at a pitch of 4.14 um, every column the same drawn
cell with the input pair on the vss rail, the latch above it and the
starving devices above the latch. Each tap buffer sits under the rail in the
column after its cell. The kit's ``dfxtp_1`` flip-flops stand in two rows
under the tap buffers, odd taps in the upper row and even taps in the lower,
so every tap wire is one met2 drop. The ``sclk`` tree (one ``clkbuf_8``
root and four ``clkbuf_2`` leaves) fills the clock row under them, each
leaf driving its flip-flops from a met3 bar drawn alike for every leaf. The
array measures 86.80 by 33.05 um. The DAC, the rails, the front end and the
logic buffers, the tree copy and the ``sclk`` match are not drawn and are
simulated from their schematics with estimated wire loads. Every kit cell
outside the array is simulated from the kit's own layout, extracted with
its junction areas and cell wiring.

The array run (``signoff run signoff/kahlin_array.toml`` as ``.ci/run`` made
it in the same clean clone) ends SIGNOFF PASS. It finds no DRC violation, an
LVS match of 650 devices and 23 ports, 2869 um2 of layout and 620 fF of
extracted wiring capacitance, and its planted fault, the end dummy left out
of the layout script, is caught by LVS. Density and antenna rules are not
run on the array. The kit's implant rules nsd.5a and psd.5a (0.125 um of
n+ or p+ implant round diffusion and tap), which neither the KLayout deck
``sky130A_mr.drc`` nor Magic's rules of that run hold, are measured on the
drawn array by ``tests/test_layout_rules.py`` in ``make unit``.

.. image:: unit_array.png
   :alt: drawn unit array

The picture is made by ``make layout-png`` from ``layout/unit_array.py``.

10 Real-number model
====================

``rtl/model/kahlin_model.sv`` is a real-number SystemVerilog model of the
macro for system simulation in Icarus or any SystemVerilog simulator. Its
ports are those of the macro, with VDD as a real input, and it is driven by
the same ``kahlin_trim`` RTL. It holds the following equations, with every
parameter taken from a table that the ``model`` bench writes at each corner
from block runs of the transistors (the rails and DAC, the extracted array
with the front end, the tree copy and the ``sclk`` match, and a flip-flop
behind a tap buffer).

- Each rail is V0 + G (VDD - 1.8 V), and ``vc`` = ``vlo`` + (code / 32)
  (``vhi`` - ``vlo``), settling to a new code with the ladder's time
  constant.
- Each cell, the driver and each tap buffer have a delay against the gate
  drive VDD - ``vc`` at 1.62, 1.80 and 1.98 V, interpolated by a cubic in
  the gate drive and a quadratic in VDD.
- The front end, the setup time and the clock-to-Q of the flip-flops are
  delays against VDD. The four ``sclk`` leaves pass the driver cell copy of
  the ``sclk`` match, so their delays are taken against the gate drive and
  VDD as the driver's are. Flip-flop k takes its tap's level one setup time
  before its leaf's edge.

The table is written in the bench's run folder at every run. In the signoff
run the model trims at 1.8 V to the transistors' code at all three corners
(12 at tt, 9 at slow and 31 at fast), where its trimmed line lies 1.38,
1.94 and 3.95 ps from theirs (``model_agreement``, model against extracted
array). The model takes
``vc`` as settled at each decision, while the transistors decide 24 cycles
after each step of the rails. The model also runs the code-density
histograms of ``make histogram``, which were not run on this signoff run's
tables (section 6). The self-checking testbench of the trim logic
(``logic``) drives it with synthetic tables whose answers are known.

11 Known limits
===============

The macro does not meet every row of its specification, nor every row that
the project adds for its blocks. The open items are listed below, each with
its best figure and the run that gave it.

- Code 0 at slow. The line at code 0 is 2.11 ns at slow against 2.0 ns
  (``dac_range``, signoff run, extracted array), so at ss, -40 C and
  1.62 V the trim ends near the bottom of the range with the line longer
  than the period. ``vlo`` sits 0.27 V below ``vrep`` there, where a 2.0 ns
  line asks 0.36 V. A steeper ``vlo`` slope reaches it, but its stage then
  draws 6.34 uA from ``vref`` against 5 uA and the rails take 0.156 mW
  against 0.15 mW (design runs of ``rail_op`` and ``dac_range``, schematic
  rails, extracted array). The whole circuit at slow therefore trims to
  code 0, which the function row counts as an error, and then converts 20
  intervals with a monotonic code and a largest bin-centre error of
  0.763 LSB (``top``, signoff run, extracted array).
- Supply shift. The trimmed line moves 39.3 to 266 ps from 1.62 to 1.98 V
  (``supply``, signoff run, extracted array): 197 and 266 ps at the ss trim
  points, 65.2 and 152 ps at the tt and ff points at -40 C, and 59.4 and
  39.3 ps at those points at 125 C. The specification's lock records this
  row as out of reach, but the sign-off command cannot read that record and
  does not judge the row, so it is reported by its stretch row. The project's
  own row for the tt and ff points misses at -40 C, because the rails' slope
  of 1.24, which code 31 at fast needs, exceeds what the line asks there,
  and the rails' slope rises by only about 0.0001 per kelvin (G 1.229 to
  1.247 at tt from -40 to 125 C, ``rail_slope``, signoff run, schematic
  rails) against the 0.0002 to 0.0005 that the Kahlin Architecture,
  section 10, asks.
- Power. The macro draws 3.168 mW at tt against 2.7 mW (``power``, signoff
  run, extracted array). The front end with its two copies, the sampler, the
  line and the tap buffers are over their shares (section 8). The sampler
  draws twice its schematic figure once its flip-flops and ``sclk`` tree are
  drawn, and the dense row puts 2.106 fF of wire on every ``p`` output and
  2.682 fF on every ``m`` output (``make array-wire``, extracted layout)
  against the 1.5 and 2.5 fF of the Kahlin Architecture, section 10.
- Rails' start-up. The rails settle within 5 mV 537 ns (slow), 582 ns (tt)
  and 628 ns (fast) after a 100 ns supply ramp against the project's 500 ns
  (``rail_op``, signoff run, schematic rails), and 416 to
  841 ns at the four crossings of the ranges (``make crossings``, design run
  ``build/crossings``, schematic rails). The ``vlo`` loop settles last at
  slow, and at tt and fast the stages' non-inverting inputs recover behind
  900 kOhm. The 1 us release of ``rst_n`` covers the rails' start-up
  (section 7).
- DAC charge kick. At the first sample after the 15 to 16 step ``vc`` stands
  0.01 to 0.39 of a code from its final value at the three corners and both
  supply ends (``dac_switch``, signoff run, schematic DAC and rails), within
  half a code, but 1.17 and 1.31 codes at ss, -40 C with low resistors and
  capacitors and 0.55 and 0.70 of a code at ff, 125 C with high resistors
  and capacitors (``make crossings``). The channel charge of the wide
  switches kicks both rails, each is still 2.6 to 4.4 codes from its final
  value at that sample, and ``vc`` at code 16 lies midway, so its error is
  the difference of the two rails' recoveries. After the steps from 0 to 16
  (a ``cal_start`` trim after one that ended at code 0) and from 16 to 8,
  ``vc`` has not settled within the wait, so those decisions see a slower
  line.
- Rail offset. In a ten-sample fixed-seed mismatch run of the rails,
  ``vc`` moves by 18 to 20 mV at 3 sigma (design run of ``rail_op``,
  schematic rails), against the two codes (8.9 mV of the 0.143 V span at
  tt) that it may move at 3 sigma.
- Ends of the code range. ff, 125 C trims at code 31 (34.1 ps,
  ``trim``, signoff run, extracted array), and its 2.0 ns line lies above
  code 29 at every supply, so it has no margin for mismatch. At 1.62 V both
  ss trim points lie below code 0 (design runs of ``slope_points``,
  extracted array).
- Crossings. At the four crossings of the ranges the ``vlo`` loop keeps
  61.5 deg or more, but with ss and low resistors and capacitors its phase
  margin at code 0 is 55.1 deg at -40 C, 1.98 V, 50.7 deg at 125 C, 1.62 V
  and 47.9 deg at 125 C, 1.98 V against 55 deg. The ``vc`` slope is 0.336 %
  at ff, 125 C, 1.8 V with high resistors and capacitors against 0.3 %, and
  the rail stages draw 6.09 uA from ``vref`` at ss, -40 C, 1.62 V with low
  resistors and capacitors against 5 uA (``make crossings``, design run
  ``build/crossings`` on 6b32bac, schematic rails).
- Supply ramp after a trim. Trimmed at 1.8 V and ramped to 1.62 or 1.98 V,
  the macro holds its codes within 1 LSB at the tt trim points (0.542 to
  0.995 LSB), but at ff, -40 C the largest bin-centre error is 1.005 LSB
  after the ramp to 1.62 V and 1.532 LSB after the ramp to 1.98 V, and at
  ff, 125 C, trimmed at code 31, each ramp gives one conversion error
  (``make supply-ramp``, design run on 3b78c30, extracted array).
- Trim under mismatch. ``make trim-mismatch`` has not been run on the dense
  row with the rails of this revision, so the trim's spread under mismatch
  is not measured.
- Planted DAC fault. With the DAC's least significant 2R leg drawn as one
  unit resistor instead of two, ``vc`` leaves the ideal ladder by 2.00 to
  2.18 mV (``dac_switch`` with the fault, signoff run, schematic DAC), under
  the 2.5 mV of the project's ``dac_vc_error`` row, so the fault is not
  caught; it is a listed miss in ``signoff/pending``. The narrower span of this
  revision (0.143 V at tt) shrank the LSB and with it the error that one leg
  makes, while the row's limit stayed in millivolts.
- Run time. By the elapsed times ngspice prints in each run's log (signoff
  run, eight workers), ``top`` took 1269 s against the 900 s of design
  review R10, and ``dac_range`` 595 s, ``trim`` 544 s, ``supply`` 283 s and
  ``linearity`` 185 s against 180 s. The ``trim`` bench spends eight more
  transients at the code found to bisect the clk period for its aim. The
  whole of ``.ci/run`` took 2658 s against an aim of 30 minutes. The command
  benches (``model``, ``power``, ``flow``) were not timed in this run; the
  clean-clone run of 3b78c30 is timed bench by bench in the design review,
  section 2.
