.. ============================================================================
.. design_notes.rst: Kahlin design notes and design failures
.. ============================================================================

=====================
Kahlin design notes
=====================

Every figure here comes from the schematic in ngspice, with the kit's device
models, junction areas on every transistor and the estimated wire loads of
the netlists. No layout has been drawn, so no figure is extracted, and the
real-number model does not exist yet.

1 Supply compensation
=====================

The cells' delay falls as VDD rises and rises with ``vc``. Both DAC rails
follow VDD at the slope G, so ``vc`` follows VDD at G at every code and the
trimmed delay is unchanged when G equals s, the ratio of the line's supply
sensitivity to its ``vc`` sensitivity at the trimmed ``vc``.

s was measured on the delay line alone (driver, 16 cells, dummy and tap
buffers) by ``make sensitivity``, which runs ``benches/sensitivity.sp`` at the
three process corners and both temperature ends, and by one run of the same
deck at tt, 27 C. At each point the deck sweeps ``vc`` at 1.80 and 1.85 V,
finds the ``vc`` that gives a 2.0 ns line at 1.80 V, and takes both slopes
there. The table below lists the result.

====================  ========  =====  =============  ==============
Point                 vc (V)    s      line (ps/V)    supply (ps/V)
                                       against vc     at fixed vc
====================  ========  =====  =============  ==============
tt, -40 C             0.654     1.198  4129           -4945
tt, 27 C              0.778     1.476  3274           -4832
tt, 125 C             0.957     1.359  2499           -3396
ss, -40 C             0.519     1.319  2854           -3764
ss, 125 C             0.725     1.933  1237           -2391
ff, -40 C             0.788     1.309  4118           -5391
ff, 125 C             1.177     1.523  2325           -3541
====================  ========  =====  =============  ==============

s spreads from 1.20 to 1.93. With one G for every corner, the residual
shift over the 0.36 V supply range is (s - G) x 0.36 V times the line's
sensitivity to ``vc``. G = 1.37 balances the largest small-signal residuals
at tt, -40 C and ss, 125 C, and is set in both rail stages.

The rails are ``vhi`` = 1.06 V and ``vlo`` = 0.50 V at 1.8 V, a span of
0.56 V or 17.5 mV a code. The typical trim then lands near code 16.

1.1 Large-signal shift
----------------------

The ``supply`` testbench of signoff run trims the whole macro at 1.8 V and
then steps VDD with the code held. The table below gives the total line
delay at each trim point.

==================  ====  ==========  ==========  ==========  ========
Point               Code  1.62 V      1.80 V      1.98 V      Shift
                          (ns)        (ns)        (ns)        (ps)
==================  ====  ==========  ==========  ==========  ========
tt, -40 C           8     2.038       1.950       1.926       111
tt, 125 C           25    2.038       1.932       1.882       156
ss, -40 C           1     2.256       1.996       1.959       297
ss, 125 C           12    2.217       1.977       1.861       357
ff, -40 C           15    1.960       1.897       1.831       129
ff, 125 C           31    1.769       1.690       1.634       136
==================  ====  ==========  ==========  ==========  ========

Every point is under-compensated, and most of the shift lies between 1.62
and 1.80 V. The line's delay is convex in VDD, so the small-signal s taken
between 1.80 and 1.85 V understates what the line needs at the low end of
the supply. At ss, -40 C the line slows by 260 ps from 1.80 to 1.62 V but
speeds up by only 37 ps from 1.80 to 1.98 V.

``make supply-codes`` holds the code instead of trimming, at tt. The shift
is 117 ps at best (code 17) and grows to 329 ps at code 2 and 632 ps at
code 29, because s itself depends on ``vc``. The ladder gives the same slope
at every code (1.365 to 1.367 in ``rail_slope``), so this spread belongs to
the cell. A cell whose delay depends on VDD - ``vc`` alone would have
s = 1 at every code. The bleed devices (gate on ``vss``) and the input pair
add a dependence on VDD alone, which is the next thing to remove.

2 Blocks
========

2.1 Lee-Kim cell
----------------

The input pair is ``nfet_01v8_lvt`` 1.0/0.15 so that it overcomes the latch
quickly, which sets a floor of 88 ps a cell at tt and 102 ps at ss, -40 C.
The starving devices are 3.0/0.15 ``pfet_01v8``. An always-on bleed device
(0.42/0.30, gate on ``vss``) in parallel with each starving device bounds the
delay as ``vc`` approaches cut-off, which limits the largest DAC step at the
cold corners.

2.2 DAC
-------

The unit resistor is 20 kOhm of ``res_high_po_0p69``. PMOS switches to
``vhi`` are ``pfet_01v8_lvt`` 80/0.35 with the well on ``vhi``, NMOS switches
to ``vlo`` are ``nfet_01v8_lvt`` 10/0.15, and a 167 fF MIM capacitor holds
``vc``.

2.3 Rail amplifier and difference stage
---------------------------------------

The amplifier has a 40/2 ``pfet_01v8_lvt`` input pair with its bulk on VDD,
a 10 uA tail, a 40 uA output stage and a 0.5 pF Miller capacitor with a
20 kOhm zero resistor. Each difference stage divides its inputs towards
``vss`` so that the common mode stays near 0.3 V at 1.62 V.

3 Design failures
=================

Each failure met in the first cut is listed with its cause and fix.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Every tap read 84 ps early in measurement mode at tt
     - Two inverters and a tap buffer on ``sclk`` were meant to copy the
       line's driver, but the ``sclk`` tree alone already matches the driver
       and the tap buffer. The 20 intervals of ``top`` still passed
       (0.96 LSB), because their 111 ps grid missed the worst point.
     - The copy is removed. The ``linearity`` testbench then puts the taps
       5 to 56 ps early at tt, which is the trim residual.
   * - NMOS switches to fixed rails had a dead band
     - With both rails near mid-supply, Vtn + abs(Vtp) exceeds VDD at ss,
       -40 C, so legs near mid-supply floated.
     - NMOS switches go to ``vlo`` and PMOS switches to ``vhi`` only.
   * - PMOS switch resistance too high at a low ``vhi``
     - Body effect with the well on VDD.
     - The PMOS well is tied to ``vhi``, and the device is ``lvt``.
   * - ``vc`` time constant misread
     - A switching glitch on the code step distorted the start of the
       settling curve.
     - The time constant is fitted from the tail of the step.
   * - Rail amplifier loop gain too low
     - The first sizing gave the input pair too little gm for its output
       current.
     - The pair and the output stage were resized (40/2 pair, 40 uA out).
   * - Rail amplifier dead at ff, 125 C
     - With the pair's bulk on its tail, abs(Vt) fell to 0.15 V, the tail
       sank to 0.66 V and the pair's drains entered triode.
     - The pair's bulk is on VDD.
   * - Rail slope 2.1 % off G at ff, 125 C
     - The second-stage NMOS was too small, so ``o1`` moved away from ``d1``
       and the pair's systematic offset followed VDD.
     - The second-stage NMOS is 12 times the load device, matching its
       current density.
   * - A failed operating point passed silently
     - ngspice falls back to a transient operating point when every other
       method fails.
     - Benches check the amplifiers' input offset after the operating
       point and stop with an error when the rails are out of regulation.
   * - No CPU time in the logs
     - ``rusage cputime`` prints nothing in this ngspice build.
     - Every bench ends with ``rusage``, which prints the analysis time.
   * - Post scripts found no records
     - signoff runs a bench's post script in the project root, not in the
       run folder.
     - ``scripts/measure.py`` reads the run folder from ``SIGNOFF_DIR``.
   * - ``dac_range`` gave no value at slow
     - Above code 19 the line takes longer than the 5.5 ns window.
     - Each code's window is 1 ns plus 1.6 times the previous code's delay.
   * - Supply shift of 111 to 357 ps at the trim points
     - G was set from the small-signal s near 1.8 V, and the line's delay is
       convex in VDD (section 1.1).
     - Not fixed. It stays listed as unmet.
   * - Trim ends at code 0 at slow and code 31 at fast
     - The span was set from the trimmed ``vc`` at 1.8 V, but the slow and
       fast corners run at 1.62 and 1.98 V, where the under-compensation
       moves the line by 200 to 400 ps.
     - Not fixed. It stays listed as unmet, with the DAC coverage and step
       rows.
   * - ``top`` over its CPU budget
     - 702 ns of the whole macro at a 50 ps step limit takes up to 30
       CPU-minutes a corner against 15.
     - Not fixed (design review, section 2). A 200 ps step limit saved only
       a fifth of the time and cost accuracy (next row).
   * - Codes fell between intervals 6 ps apart in ``make bin-edges``
     - At a 200 ps step limit, tap 8 arrived between 1616 and 1695 ps after
       start over 30 identical conversions, and ``sclk`` wandered by 37 ps.
       The spread is numerical: it falls to 27 ps at a 50 ps limit and to
       8 ps at 20 ps, around 1636 ps.
     - ``top`` runs at a 50 ps limit and ``bin_edges`` at 20 ps. The bin-edge
       case then gives no error.
