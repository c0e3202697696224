.. ============================================================================
.. design_notes.rst: Kahlin design notes and design failures
.. ============================================================================

=====================
Kahlin design notes
=====================

Kahlin's line is 16 Lee-Kim cells whose ``pfet_01v8_lvt`` starving devices
take their gate from ``vc``, and ``vc`` comes from a 5-bit R-2R DAC between two
rails that are referred to a replica of the starving device. These notes
record how the revised cell, the rails, the DAC and the drawn array were
sized, what each run gave and which rows stay open after three attempts.

Figures come from ngspice with the kit's models and junction areas on every
transistor. Each names its run and says whether the unit array was the
schematic or the extracted layout (capacitance only). "signoff run" means
``signoff run signoff/kahlin.toml`` as ``.ci/run`` made it in a clean clone of
this revision, "array run" the same for ``signoff/kahlin_array.toml``, and
the other runs are named by their make target or their run folder.

1 Lee-Kim cell
==============

1.1 Cell
--------

A rising ``inp`` pulls ``outm`` down through the input pair, the
cross-coupled latch lets ``outp`` rise with the current of its starving
device, and a higher ``vc`` gives a slower cell. No device is gated from
``vss`` or from VDD alone, and there is no bleed device. The sizes are listed
below.

=================  ======================  ==============  =======================================
Devices            Model                   W/L (um)        Reason
=================  ======================  ==============  =======================================
Input pair         ``nfet_01v8_lvt``       2.2/0.15        sets the line's floor with the latch
Latch              ``pfet_01v8``           2.8/0.15        a 0.35 um lvt gate loads the outputs
                                                           2.3 times as much
Starving devices   ``pfet_01v8_lvt``       25/0.35         lowers the floor at slow at almost no
                                                           cost in power
=================  ======================  ==============  =======================================

Each device is drawn as two fingers around one drain. The pair and the latch
were 2.0 and 2.5 um as in the Kahlin Architecture, section 10, and were
raised to 2.2 and 2.8 um (a size of that section's table) on the drawn
row's wire load, section 3.2.

The delay line keeps the first cut's structure (single-ended to differential
driver, driver cell, 16 cells, end dummy, a tap buffer on every cell), so
every cell drives one cell and one tap buffer. It is written out inside
``unit_array``, the drawn block, together with the 16 tap buffers and the
sampler.

2 Rails and DAC
===============

2.1 Rails
---------

``rails`` holds the ``ibias`` input, the replica and two difference stages.
Each rail is V0 + G (VDD - 1.8 V) - (Vsg - Vsg0), where Vsg is the replica's
source-gate voltage and Vsg0 its value at tt, 27 C and 1.8 V. The replica's
gate sits at ``vrep`` = VDD - Vsg, so each stage forms ``vrep`` + (G - 1) VDD
less a multiple of ``vref``, with the multiple set by resistor ratios. The
values in force are written only in ``spice/rails.spice`` and are listed
below.

==========  =============  ==================================================
Value       Setting        Reason
==========  =============  ==================================================
V0hi        1.323 V        the largest step at tt stays under 60 ps
V0lo        1.185 V        a span near 0.14 V at 1.8 V, so that the largest
                           step at slow stays under 60 ps as well
Ghi, Glo    1.24 at 27 C   code 31 reaches 2.0 ns at fast, and ``vc``'s slope
                           stays within 0.3 % (section 2.2)
Vsg0        0.394 V        the replica at tt, 27 C and 1.8 V (``rail_op``)
NG          4              inputs 288 to 395 mV inside the pair's range
rin         900 kOhm       the dividers' pull on ``vrep``, under 5 %
==========  =============  ==================================================

G rises by about 0.0001 per kelvin through the taps' ``res_generic_nd``.

The replica is 24 units of ``pfet_01v8_lvt`` 0.42/0.35 at 15 uA, fed 2:3
from ``ibias`` by a self-biased wide-swing cascode. A resistor from VDD
injects the dividers' rising pull on ``vrep`` into the cascode's source, so
the replica's own current stays flat with VDD.

Each stage's non-inverting input ``inp`` takes ``vrep`` through 3.6 MOhm and
a VDD tap through 1.2 MOhm, with no branch to ground, so the share of
``vrep`` is 0.25 and ``inp`` sits behind 900 kOhm. The tap divides VDD by
0.073 with ``res_generic_nd`` at its foot, which makes G - 1 rise with
temperature. The inverting input ``inm`` takes the rail through 600 kOhm and
a ``vref`` tap through 200 kOhm, the same ratios six times lower, so that it
recovers quickly from the supply ramp. 60 kOhm of those 200 kOhm are the
``vref`` tap's own Thevenin resistance, mostly ``res_generic_nd``, so a fifth
of the VDD tap's 1.2 MOhm branch is ``res_generic_nd`` as well. The two shares
then move together with temperature. Without it the stage passed ``vrep``
with a gain that fell with temperature, and ``vc``'s slope left G by up to
3 % at ff, 125 C (``build/r2/rail_slope_d``).

The amplifier is a two-stage Miller op-amp. Its devices are listed below.

=================  ======================  ======================  ========================================
Devices            Model                   W/L (um)                Note
=================  ======================  ======================  ========================================
Input pair         ``pfet_01v8_lvt``       20/2                    bulk on the tail
Mirror load        ``nfet_01v8_lvt``       8/4
Tail               ``pfet_01v8_lvt``       2 x 10/2                5 uA
Output sources     ``pfet_01v8_lvt``       8 x 36/0.5 (``vhi``),   own diode 3.75/0.5 at 0.68 uA, so that
                                           8 x 6.5/0.5 (``vlo``)   they stay saturated with ``vhi`` 0.15 V
                                                                   below VDD at ff, 125 C and 1.98 V
Output sink        ``nfet_01v8_lvt``       48/1 (``vhi``),         same W/L; the shorter sink loads the
                                           36/0.75 (``vlo``)       first stage less
Miller capacitor   ``cap_mim_m3_1``        0.31 pF (``vhi``),      40 kOhm (``vhi``) and 95 kOhm (``vlo``)
                                           0.39 pF (``vlo``)       in series, ``res_high_po``
=================  ======================  ======================  ========================================

At code 0 ``vlo`` carries the whole ladder, the on switches' channels, its
2.1 pF decoupling and ``vc``, and its loop needs more phase than ``vhi``'s.
The sink's gate is the first stage's load, so the shorter 36/0.75 sink
raises the second pole, and 95 kOhm puts the zero of the Miller branch at
two to three times the loop's bandwidth. The capacitor across each stage's
feedback divider gives the loop lead near its bandwidth: the divider's ratio
rises from 0.25 at low frequency to about 0.6 above it, because ``inm``
carries less capacitance than the 0.25 pF estimate that sized the
capacitor. Sized to flatten the divider, it left the loop with the earlier
48/1 sink 33 to 37 deg at its worst end (design decks in ``build/pm/decks``),
so it stays.

With the pair's bulk on VDD, the ramp coupled both inputs up through the
gate-to-well capacitance. On the tail, the inputs see the tail instead,
which follows them once the pair conducts, and the pair keeps 277 mV of
headroom at ff, 125 C, where its inputs sit at 0.6 V. A start-up circuit in
each amplifier pulls both bias gates down after a supply ramp, which the
1.25 uA diodes alone took about 500 ns to do. It lets go once a small copy of
an output device carries more than about 0.15 uA, and draws no current
after.

The table below gives the rails' rows at the three corners (``rail_op``,
``amp_loop``, ``rail_slope`` and ``startup``, design run ``build/pm/final``
on commit 6b32bac, schematic rails and DAC). The phase margin at the ends
is the worst of ``phase_margin_ends``, at -40 and 125 C and 1.62 and 1.98 V
within each corner.

=====================================  =======  =======  =======  ============
Figure                                 tt       slow     fast     Limit
=====================================  =======  =======  =======  ============
``vhi`` (V)                            1.325    0.873    1.779
``vlo`` (V)                            1.186    0.731    1.651
Common-mode margin (mV)                358      394      288      50
Pair and tail headroom (mV)            358      394      288      50
``vref`` current (uA)                  4.48     4.75     3.99     5
Pull on ``vrep`` (%)                   3.98     3.21     4.80     5
Replica current move (%)               0.039    0.052    0.034    0.2
Rails power (mW)                       0.149    0.123    0.200    0.15 at tt
Phase margin (deg)                     66.9     84.9     69.1     55
Phase margin at the ends (deg)         62.9     69.5     60.2     55
Rails start-up (ns)                    582      537      628      500
Least ``rst_n`` release delay (ns)     654      847      556      1000
``vc`` slope error, both ends (%)      0.151    0.067    0.234    0.3
=====================================  =======  =======  =======  ============

2.2 Span and replica offset
---------------------------

The rails set the DAC's range at each corner as offsets below ``vrep``. On
the extracted array a 2.0 ns line asks for ``vc`` 0.363 V below ``vrep`` at
slow (0.631 V), 0.173 V at tt (1.233 V) and 0.054 V at fast (1.772 V), and
the line steepens as ``vc`` nears ``vrep``: at tt it moves 5.8 ps/mV at
1.24 V and 12.6 ps/mV at 1.34 V, at slow 0.7 ps/mV at 0.63 V and 14 ps/mV at
0.88 V (``vc_sweep`` with the rails beside the line, run
``build/span/vc_sweep``, extracted array). The step of the top codes at tt
and slow therefore sets how close ``vhi`` may come to ``vrep``, and its
product with the span at 1.8 V sets the step at tt. At fast, code 0 must
stay above about 1.47 V for the 1.2 ns of ``dac_floor``.

The values of section 2.1 give the DAC range below (design runs of
``dac_range``, run ``build/span/final``, extracted array).

=======  ========  ========  ============  =============  ==================
Corner   vlo (V)   vhi (V)   Code 0 (ns)   Code 31 (ns)   Largest step (ps)
=======  ========  ========  ============  =============  ==================
slow     0.728     0.874     2.108         2.872          56.6
tt       1.183     1.326     1.776         2.695          51.7
fast     1.648     1.780     1.528         2.023          24.6
=======  ========  ========  ============  =============  ==================

``dac_cover_high``, ``dac_floor`` and ``dac_step`` are met at the three
corners and ``dac_cover_low`` at tt and fast. At slow, code 0 gives
2.108 ns, because ``vlo`` there sits 0.266 V below ``vrep`` against the
0.363 V that the line asks. Reaching it while the step at tt stays under
60 ps needs ``vlo`` to fall from 1.8 to 1.62 V about 0.12 V more than
``vhi``, that is Glo near 1.5 with Ghi near 1.35 inside design review R21.
Such rails (V0hi 1.308 V, V0lo 1.128 V, Glo 1.52, Ghi 1.36) put ``vlo`` at
0.628 V at slow and gave a largest step of 59.6 ps at tt, but their ``vlo``
stage's ``vref`` tap drew 6.34 uA from ``vref`` at slow against 5 uA, the
rails took 0.156 mW at tt against 0.15 mW, and the start-up grew to 617 to
753 ns (``rail_op`` and ``dac_range``, runs ``build/span/A_rail_op`` and
``build/span/A_dac_tt``). They were not kept. One slope of 1.22 on both
rails would need a span near 0.29 V at 1.8 V for slow, which puts the top
step at tt over 60 ps unless ``vhi`` drops so far that code 31 at fast stays
under 2.0 ns (estimates from ``vc_sweep``). Code 31 at fast
needs ``vhi`` raised at 1.98 V, which a slope of 1.24 on both rails does.
Ghi above Glo (1.26 and 1.18) served the same end, but put ``vc``'s slope
0.39 % off its target at fast against 0.3 %, through ``vhi``'s own slope
error at -40 C and ``vlo``'s at 125 C (``rail_slope``, run
``build/span/try2``), and was not kept.

``slope_points`` finds the ``vc`` that gives a 2.0 ns line at 1.62, 1.8 and
1.98 V at each trim point, the line's sensitivity there and the slopes of
``vc`` that it asks from 1.62 to 1.8 V, from 1.8 to 1.98 V and between the
ends (run ``build/span/try2``, extracted array). These do not depend on the
rails. The codes and steps in the table below place those ``vc`` values on
the rails in force, whose ends ``rail_slope`` prints at each point (run
``build/span/final/rail_slope``, schematic rails).

==============  =======================  ======================  ==================  ======================
Trim point      vc (V)                   Code                    Step (ps)           Slope low/high/ends
==============  =======================  ======================  ==================  ======================
tt, -40 C       0.899 / 1.128 / 1.342    9.6 / 11.5 / 9.6        19 / 31 / 34        1.276 / 1.185 / 1.230
tt, 125 C       1.135 / 1.380 / 1.603    11.1 / 15.9 / 15.5      12 / 18 / 20        1.364 / 1.239 / 1.302
ff, -40 C       1.048 / 1.266 / 1.478    15.6 / 14.2 / 11.3      28 / 33 / 35        1.212 / 1.176 / 1.194
ff, 125 C       1.327 / 1.553 / 1.772    32.4 / 32.1 / 30.1      18 / 20 / 21        1.255 / 1.216 / 1.236
ss, -40 C       0.631 / 0.988 / 1.206    -22.0 / 8.6 / 8.5       3 / 25 / 30         1.979 / 1.215 / 1.597
ss, 125 C       0.580 / 1.194 / 1.436    -87.1 / 1.7 / 6.1       1 / 11 / 16         3.413 / 1.344 / 2.378
==============  =======================  ======================  ==================  ======================

A code here is that of a 2.0 ns line from ``pd`` to ``p16``. The trimmed
lines are 1.985 to 2.086 ns at codes 0 to 6 above those of the table
(``trim``, run ``build/span/final``), because the trim's decision reads
``q15`` through the front end and the sampler rather than the line alone.
``trim_error`` is 42.9, 28.2, 14.6, 36.4, 85.6 and 73.6 ps at the six
points in the order of the table. ff, 125 C sits above code 29 at
every supply and trims at code 31 at 1.8 V: at 1.8 V its 2.0 ns line lies
0.093 V below ``vrep``, while the step at tt holds ``vhi`` 0.081 V below it.
ss, 125 C at 1.8 V trims inside the range at code 8 (73.6 ps). At 1.62 V both ss
points lie below code 0 (``dac_cover_low``).

Both rails at 1.24 give a slope of 1.231 at tt and 1.248 at ff at -40 C, and
1.248 and 1.265 at 125 C (``rail_slope``), against the 1.230, 1.302, 1.194
and 1.236 that the points ask between the ends. The supply shift with the
1.8 V trim held is given below (``supply``, run ``build/span/final``,
extracted array).

==============  ===========  ======================  ==========
Trim point      Trim code    Line at 1.62/1.8/1.98   Shift (ps)
                             V (ns)
==============  ===========  ======================  ==========
tt, -40 C       13           2.073 / 2.043 / 2.112   68.9
tt, 125 C       18           2.085 / 2.028 / 2.038   56.9
ff, -40 C       14           1.952 / 1.985 / 2.088   136.2
ff, 125 C       31           1.962 / 1.964 / 2.001   38.5
==============  ===========  ======================  ==========

``supply_shift_typical_fast`` holds at tt, 125 C and ff, 125 C and misses at
the two -40 C points. At tt, -40 C the slope is on target, but the line asks
1.276 below 1.8 V and 1.185 above it, so both ends run slower than the
trimmed point. At ff, -40 C the rails' 1.248 exceeds the 1.194 that the line
asks. Ghi at 1.24 is what code 31 at fast needs, and the ``vc`` slope row keeps
Glo with it, so the DAC range rows and the supply row pull apart here, and
the DAC range rows were kept. With Ghi 1.26 and Glo 1.18 the shifts were
58.2, 70.3, 85.4 and 69.3 ps (run ``build/span/try2``).

2.3 DAC
-------

The ladder is 5-bit R-2R with a unit R of 3.6 kOhm (``res_high_po_1p41``,
every R and 2R built of whole units). Both rails follow the replica, from
about 0.7 V at slow to 1.8 V at fast, so every leg switch is a transmission
gate (``pfet_01v8_lvt`` 160/0.35 with its well on ``vhi``,
``nfet_01v8_lvt`` 80/0.15), to ``vhi`` and to ``vlo`` alike. A half-width
dummy in antiphase takes up the channel charge of each PMOS half, and each
rail pin carries 2.1 pF of MIM. ``vc`` has no MIM of its own: the starving
gates (about 3 pF) hold it. In ``dac_switch`` (run
``build/final2/dac_switch``, schematic) the worst switch is 92 Ohm (slow,
1.62 V) against 2R/64 = 112 Ohm, the ``vc`` time constant after the 15 to 16
step is 6.50 ns at tt and 8.01 ns at slow, and ``vc`` stands 0.46 of a code
(tt), 0.23 (slow) and 0.07 (fast) from its final value at the first sample
after that step, and 0.59 at tt, 1.98 V.

The paragraph below is from the clean-clone signoff run of 939b275, with the
earlier cell and rails.

``dac_range`` prints the line at every code and every step (design review
R11). The line's delay falls as a power of the gate drive, so the steps grow
towards the top codes at every corner. At slow (clean-clone signoff run,
extracted array) the line runs from 2.698 ns at
code 0 to 3.168 ns at code 31, and steps 28 to 31 are 27.0, 27.4, 31.3 and
32.8 ps, the largest of that corner; at tt the largest is 45.8 ps, from code
30 to 31. At slow the latch and the pair set most of the delay (section
1.3), so a code moves the line least there.

2.4 Start-up
------------

``rail_op`` ramps VDD from zero in 100 ns and finds when both rails stay
within 5 mV of their final values. ``benches/startup.sp`` ramps VDD and
``ibias`` together with the DAC at code 16 and finds when ``vc`` stays within
half a code. The trim logic takes its first sample 56 ns after ``rst_n`` is
released, so the least release delay is that settling time less 56 ns.

A rail within 5 mV asks ``inp`` within 1.25 mV, and ``inp`` sits behind
900 kOhm, which the 5 % pull on ``vrep`` sets with 15 uA in the replica. The
changes below were each run as ``rail_op`` over tt, slow and fast
(``signoff sim``, schematic).

==========================================================  ==============  ============================
Change                                                      Start-up (ns)   Run
==========================================================  ==============  ============================
Rails of the previous revision                              1038 to 1237    ``build/r2/rail_op_base``,
                                                                            ``build/r2/rail_op_base_tf``
Start-up pull-down on the bias gates, pair bulk on the      645 to 743      ``build/r2/rail_op_a``
tail, ``inm`` network six times lower
``inp`` without its ground branch, 0.16 pF Miller           631 to 695      ``build/r2/rail_op_c``
capacitor on ``vhi``
Output devices on their own diode, ``inm`` network three    565 to 762      ``build/r2/op_i``
times lower
``inm`` six times lower with the matching nd share on       542 to 670      ``build/final2/rails``
``inp``, 0.31 pF on ``vhi`` (in force)
==========================================================  ==============  ============================

The 0.16 pF Miller capacitor left 51 deg of phase margin at slow once the
``inm`` network was three times lower (``build/r2/final_loop``) and was not
kept. In the design in force the slowest part at slow is the ``vlo`` loop,
which settles with a time constant near 150 ns (design decks in
``build/r2/scratch``). At tt and fast ``inp`` ends the ramp 0.1 to 0.25 V
short of its value, and the rails follow it up with its own time constant of
100 to 130 ns (900 kOhm and about 0.12 pF). Three further changes were tried
on design decks in ``build/r2/scratch`` and not kept: a capacitor from
``vrep`` to ``inp`` (0.15 to 0.5 of the feedback capacitor: 464 to 992 ns
over fast, tt, slow and the fast crossing with high resistors and
capacitors, worst at slow, where the gate kick adds to it), a pull-up boost
driven from the pair's ``d1`` side (no change, because the output current is
not what limits the climb), and a self-timed precharge of ``inp`` from a 0.6
MOhm divider (its switch's channel charge moved ``inp`` by 48 mV at slow).

Before this revision the ``inp`` resistors were ``res_xhigh_po``, whose
substrate capacitance is a sixth of ``res_high_po``'s, which gave 455 to
474 ns. The library that signoff loads gives ``res_xhigh_po`` no temperature
dependence, so the rail stage uses ``res_high_po`` with ``res_generic_nd``
only where a gain term must rise with temperature (design review R22).

3 Drawn unit array
==================

3.1 Row
-------

``layout/unit_array.py`` draws exactly the schematic's 18 cells (driver
cell, 16 line cells, end dummy) as columns at a pitch of 4.14 um (nine
sites), every column one instance of the same drawn cell. The input pair
stands on the vss rail, the latch above it in the ``vdd_line`` n well, and
the starving band above the latch (vdd, ``sm``, vdd, ``sp`` and vdd columns,
two 12.5 um fingers for each device). A ``vdd_line`` tap strip runs between
the columns from the latch up to the rail. The three driver inverters sit at
the input end.

Each output is one li strip from the pair's drain to the latch's, and it runs
on to the next cell on li under the pair, with no via: ``p`` to the next
``inp`` pad left of the pair and ``m`` to the next ``inm`` pad between the
pair's halves, changing track once to clear the ``m`` of the cell before. The
pair's sources reach the vss rail on met1 over those tracks, and the latch's
sources reach the starving drains on met1, so the outputs' li crosses no
other net's li. Under the rail, the tap buffer of each cell sits in the
column after it, and its two input inverters take their gates straight from
that column's ``inp`` and ``inm`` ties. The dummy's tap buffer has a column
of its own. The driver cell's inputs carry no tap buffer, as in the
schematic.

The kit's ``dfxtp_1`` flip-flops stand in two rows under the tap buffers, the
odd columns in the upper row and the even ones in the lower, so each D pin
lies under its own tap buffer and each tap wire is one met2 drop. The clock
row under them holds the ``sclk`` tree. The ``clkbuf_8`` root feeds the four
``clkbuf_2`` leaves on a met3 bar, and each leaf drives its two flip-flops in
each row from a met3 bar of its own, drawn alike for every leaf. The lvt
devices are drawn under LVTN (GDS 125/44). The array measures 86.80 by
33.05 um (``make layout``).

The probed nets (``pd``, ``p16``, ``d0`` to ``d15``, ``clk_leaf0`` to
``clk_leaf3``) are nets of ``unit_array`` itself and are labelled in the top
cell, so the extracted netlist keeps their names.

3.2 Wire on the outputs
-----------------------

``make array-wire`` extracts the row (``signoff extract``) and prints the
wire capacitance of every cell output, that is its capacitance to the
supplies and the substrate and its coupling to other nets, with the
neighbours of the largest. The table below gives its figures for the row of
section 3.1 (extracted layout), against the loads that the Kahlin
Architecture, section 10, asks for.

==================  =====================  ================
Nets                Wire (fF)              Section 10 (fF)
==================  =====================  ================
``p1`` to ``p16``   2.106                  1.5
``m1`` to ``m16``   2.682                  2.5
``d0`` to ``d15``   1.526 to 2.012
``clk_leaf0`` to 3  5.685 to 5.718
==================  =====================  ================

Every cell's outputs are equal within 1 aF, and the tap wires differ by
the lower row's longer drop. The earlier row (outputs on met2 and met3 at a
pitch of 8.28 um, one flip-flop under each cell) put 3.32 fF on ``p`` and
4.05 to 4.07 fF on ``m``. Both outputs still miss section 10. Of ``p5``'s
2.106 fF, 0.373 fF is coupling to ``m5`` of the same cell, where each folded
device's drain strip runs between two gates of the other output, 0.376 fF
goes to the latch's sources ``sm`` and ``sp`` beside the drain strip and
over it on met1, 0.263 fF to ``vdd_line`` through the latch gates' poly and
li over the n well, and 0.795 fF to vss and the substrate. Most of the last
is poly that every output needs: the gates of the latch it drives, the next
cell's input tie and the tap buffer's input gate, which runs from that tie
under the rail. ``m`` carries 0.58 fF more than ``p`` because its track is
about 3.5 um longer, under the ``inp`` half of the next pair to the pad
between the halves.

Because the outputs carry 0.6 and 0.2 fF more than the 1.5 and 2.5 fF of
section 10, the pair and the latch were raised from 2.0 and 2.5 um to 2.2
and 2.8 um, a size of that section's table. Section 10 puts the cost near
0.1 mW of cell power at tt, which is the price of the wire still on ``p``.

3.3 The line on the extracted row
---------------------------------

The array run (``signoff run signoff/kahlin_array.toml -j 2`` on this
revision's working tree, which ends SIGNOFF PASS) finds no DRC error in
the kit's KLayout deck ``sky130A_mr.drc`` or in Magic's full rules, an LVS
match, and 2869 um2 of layout. Its planted fault, the end dummy left out of
the layout script, is caught by LVS. The ``array``
testbench bisects ``vc`` (through 10 kOhm) for a 2.0 ns line on the
extracted array and takes the DNL from each tap's arrival at its D pin less
``sclk``'s arrival at the same flip-flop's CLK pin. The table below gives the
result.

=======  ========  ==========  ===========  ===========
Corner   vc (V)    Line (ns)   DNL (LSB)    CPU (s)
=======  ========  ==========  ===========  ===========
tt       1.231     1.996       0.022        61
slow     0.632     1.999       0.035        63
fast     1.772     2.002       0.023        65
=======  ========  ==========  ===========  ===========

``array_line`` and ``array_dnl`` are met at every corner. The DNL alternates
in sign from tap to tap, because the lower row's tap wires are 0.49 fF
longer than the upper row's.

The DAC range was first run at slow, tt and fast on the extracted array
with the rails as set for the earlier rows (design runs of ``dac_range``,
``signoff sim``). Code 0 at slow gives 1.869 ns, inside the 1.9 ns that the Kahlin
Architecture, section 10, asks of this cell, and ``dac_cover_low`` is met
there. The rails' span was set for the slower earlier rows, so the line now
leaves the range at the other end, as the table below shows (the last
column from the array run).

=======  ============  =============  ==================  ==================
Corner   Code 0 (ns)   Code 31 (ns)   Largest step (ps)   vc for 2.0 ns (V)
=======  ============  =============  ==================  ==================
slow     1.869         1.943          4.8                 0.632
tt       1.335         1.414          4.9                 1.231
fast     1.069         1.140          5.0                 1.772
=======  ============  =============  ==================  ==================

Code 31 stays under 2.0 ns at every corner, and code 0 at fast is under the
1.2 ns of ``dac_floor``. The span and the replica offset were therefore set
again for this cell (Kahlin Architecture, section 10, and design review
R21), as section 2.2 describes.

The ``swing`` bench (``benches/swing.sp``, every cell output in a 500 MHz
pulse train at codes 0 and 31, design runs at fast and tt) finds that
every output reaches both rails at ff, 125 C, 1.98 V (its highs are 1.982 to
1.995 V and its lows undershoot to -0.18 to -0.22 V) and at tt (1.809 to
1.819 V and -0.21 to -0.26 V), so ``line_swing`` is met at both with a rail
gap of 0 %.

The sampler bench at tt gives an ``sclk`` skew of 0.734 ps and no capture
error (design run).

3.4 Sampling clock path
-----------------------

The trim keeps a bit when flip-flop 15 samples tap 15 high at the stop edge,
2.0 ns after the launch edge. Take T_k as tap k's arrival at its D pin after
the launch edge, less the sampling clock's arrival at its CLK pin after the
stop edge. The search then sets T_15 plus the setup time to 2.0 ns, and the
16 cells span 2.0 ns only when T_0 plus the setup time equals one cell
delay. The line's input and the sampling clock therefore pass the same
stages in opposite order, each path holding a copy of the other's, as the
table below shows.

==================  ===========================================================
Path                Stages after the front end's clock gate
==================  ===========================================================
Line input          ``start_tree``: ``clkbuf_2`` input buffer, copy of the
                    tree's ``clkbuf_8`` root and one ``clkbuf_2`` leaf; then
                    the array's driver inverters, driver cell, cells and tap
                    buffer to the D pin
Sampling clock      ``sclk_match``: ``clkbuf_2`` input buffer with three
                    inverter loads, copies of the driver inverters, of the
                    driver cell on ``vc`` and of a tap buffer; then the
                    array's ``clkbuf_8`` root and ``clkbuf_2`` leaf to the
                    CLK pin
==================  ===========================================================

The loads are chosen so that each copy sees the edge and load of its
original. The root copy carries three more ``clkbuf_2`` inputs and the
extracted root wire (10.5 fF), and its light input buffer gives it the sharp
edge that the tap buffer copy gives the array's root. The leaf copy drives
the line's two driver inverters (about 8 fF) where a leaf drives four CLK
pins and 5.7 fF of wire. In ``sclk_match`` the input buffer drives the
driver copies as the leaf copy drives the line's driver, the driver cell
copy carries the drawn row's output wire (2.1 and 2.7 fF) and the next
pair's gates, and the tap buffer copy drives the root's input and the
array's ``sclk`` wire (about 3 fF), as a tap buffer drives a D pin and its
wire. Both front-end outputs see one ``clkbuf_2`` pin and 5 fF of wire, so
``front_end_match`` gives 0.002 to 0.010 ps at the three corners (design
run ``build/t17/fe``).

With exact copies the search would aim one setup time short, and a
successive-approximation search ends up to one step below its aim. Three
driver-size inverters on the ``sclk_match`` input buffer delay the clock by
about the setup time and half a step. Their delay is kit-logic delay and
grows at slow, as the setup time does. With two copies and no such load the
aim lay 13 to 47 ps short (``build/t17/diag_m2``), and with four inverters
34 to 64 ps long (``build/t17/diag_m3``). Driving the root copy straight
from the front end's weak ``dlclkp_1`` put the aim 48 to 112 ps short
(``build/t17/diag_m1``).

The ``trim`` bench bisects the clk period at the code found to 2.3 ps,
which gives the setup time and the search's aim. The table below lists its
figures at the six trim points (design run ``build/t17/trim_m4``, extracted
array and kit cells).

===================  ====  =========  =======  =======  =======  =============  ======  =========
Trim point (1.8 V)   Code  Line (ns)  Error    T_0      Setup    T_0 + setup    Cell    Aim error
===================  ====  =========  =======  =======  =======  =============  ======  =========
tt, -40 C            12    2.015      15.2     63.1     28.5     91.6           126.0   39.8
tt, 125 C            17    2.014      13.9     70.4     35.7     106.1          125.9   26.8
ss, -40 C            9     2.012      12.4     50.3     45.8     96.0           125.8   34.7
ss, 125 C            3     2.017      16.8     60.6     50.7     111.3          126.1   20.3
ff, -40 C            15    2.023      22.9     69.8     21.2     91.0           126.4   40.4
ff, 125 C            31    1.966      34.1     64.4     23.7     88.2           122.9   42.1
===================  ====  =========  =======  =======  =======  =============  ======  =========

Times are in ps except the line. The aim lies 20 to 42 ps above 2.0 ns, and
the codes found sit up to one step below it. At ff, 125 C the search ends at
code 31, the top of the range (``coverage_margin``).

The whole circuit with the trim logic in d_cosim (``make trim-logic``, run
``build/trim_logic``, extracted array and kit cells) ramps VDD and ``ibias``
from zero in 50 ns, releases ``rst_n`` 1 us later, measures the line after
the power-up trim, raises ``cal_start`` 330 ns after ``cal_done`` and
measures the line again after that trim. The table below lists both trims
at the six trim points.

===================  ===============  ==================  ===============  ==================
Trim point (1.8 V)   Power-up code    Power-up error      cal_start code   cal_start error
===================  ===============  ==================  ===============  ==================
tt, -40 C            12               20.8 ps             12               20.9 ps
tt, 125 C            16               6.8 ps              16               6.8 ps
ss, -40 C            9                14.3 ps             9                13.3 ps
ss, 125 C            2                0.3 ps              2                0.2 ps
ff, -40 C            14               17.0 ps             14               17.0 ps
ff, 125 C            31               5.5 ps              31               6.6 ps
===================  ===============  ==================  ===============  ==================

Both trims end at the same code at every point, so the rails' start-up
with code 16 held in reset no longer moves the power-up trim. Three points
end one code below the ``trim`` bench's search (16, 2 and 14 against 17, 3
and 15), which decides each bit from one sample of settled rails, where the
logic takes the majority of eight samples 24 cycles after each step. Each
run took 78 to 82 minutes of CPU beside other runs.

Every kit cell outside the array (the front end's ``mux2_1`` and
``dlclkp_1``, the buffers of both copies, the logic's output buffers and the
bench's loads) is simulated from the kit's layout, extracted with its
junction areas and cell wiring, as the array's flip-flops and clock buffers
are. The copies cost power: the front end share with both copies is
0.456 mW at tt against 0.119 mW before (``power``, design run
``build/t17/power``).

4 Rows open after three attempts
================================

The attempts on the rows that stay open are listed below. Attempt 1 is the
first cut (``pfet_01v8`` 3.0/0.15 starving devices with bleed devices, rails
at one slope from ``vss``), attempt 2 the all-lvt revision on the schematic
(section 8), and attempt 3 the revision with the ``pfet_01v8`` latch on the
drawn array (section 8), as run by signoff run.

The table below lists each attempt's change and figure.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Row
     - Attempt 1 (first cut, signoff run of its last revision)
     - Attempt 2 (all-lvt cell, schematic design runs)
     - Attempt 3 (``pfet_01v8`` latch, drawn array, signoff run)
   * - ``trim_error``
     - 103 ps at ff, -40 C and 310 ps at ff, 125 C (code 31)
     - slow and ss, 125 C cannot reach 2.0 ns at any offset (2.146 and
       2.248 ns); no 32-code span covers the nine points
     - 153 ps (ss, -40 C) and 351 ps (ss, 125 C), code 0; the other four
       trim points within 37 ps
   * - ``supply_shift``
     - 111 to 357 ps at the six trim points, one slope G = 1.37
     - 15.2 to 25.4 % of the line (305 to 594 ps) with VDD - ``vc`` held;
       the slopes it asks for (Glo = 2.77) cannot be built
     - 379 to 877 ps at the six trim points, slopes 1.05
   * - ``dac_cover_low``
     - code 0 at 2.23 ns at slow
     - slow floor 2.146 ns at the largest offset
     - code 0 at 2.70 ns at slow; no size then drawn (section 8) falls below
       2.3 ns there
   * - ``function``
     - one error at slow and at fast (trim at code 0 and 31)
     - not run (no rails could be built for it)
     - one error at slow (trim at code 0); tt and fast convert with no
       error
   * - ``power``
     - 2.09 mW, met, with a cell that missed every corner row
     - line 0.875 mW (schematic), but no ``vc`` gave a 2.0 ns line once
       drawn (2.56 ns at tt)
     - 3.12 mW (2.66 mW in the drawn array); 3.20 mW with a 3.0 um pair
       (clean-clone signoff run of the first integration) and 2.99 mW with
       a 1.5 um latch (design run at tt)

The three attempts show where the revision is held. The slow corner at
1.62 V needs the 16 cells under 2.0 ns at the rails' lowest ``vc``, which
asks for a strong latch and pair. The drawn wires then put about three times
the first cut's capacitance on the line, and its power exceeds the total's
budget. The spread r stays near 1.6 because the replica, at 0.8 uA a unit,
cancels the starving devices' threshold but not their mobility. The supply
dependence sits in the latch and the pair, which see VDD itself, and no
slope that a rail stage can form cancels it. A reference whose offset rises
with temperature, and a cell whose latch and pair are not in the delay path
at the trimmed code, are the directions these runs point to.

On the dense row of section 3 the span and the replica offset were set
again (section 2.2), and ``dac_cover_low`` stays open at slow. With the
sampling clock's path of section 3.4, ``trim_error`` is met at the six trim
points (12.4 to 34.1 ps), and ``function`` misses at slow only: the whole
macro trims there (ss, -40 C, 1.62 V) to code 0, where the line is
2.108 ns, and the row counts a trim at a range end as an error, although
the 20 intervals convert with a monotonic code and a largest bin-centre
error of 0.763 LSB, while tt
(code 11) and fast (code 29) meet it (``top``, signoff run of 5ba0931,
extracted array). The attempts on the dense row are listed in the table
below (design runs on the extracted array, in the run folders named);
``function``'s attempts are kept for the record.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Row
     - Attempt 4 (rails rebuilt on a stand-in cell)
     - Attempt 5 (Glo 1.52, Ghi 1.36)
     - Attempt 6 (V0 lowered, slopes raised for fast)
   * - ``dac_cover_low``
     - V0hi 1.368 V, V0lo 1.188 V, G 1.22: ``vlo`` 0.734 V at slow, code 0
       near 2.12 ns there, and top steps near 80 ps (tt) and 99 ps (slow),
       estimates from ``vc_sweep`` (``build/span/vc_sweep``)
     - V0hi 1.308 V, V0lo 1.128 V: ``vlo`` 0.628 V at slow and 59.6 ps at tt
       (``build/span/A_rail_op``, ``build/span/A_dac_tt``), not kept: 6.34 uA
       from ``vref``, 0.156 mW of rails power, start-up 753 ns
     - V0hi 1.323 V, V0lo 1.158 V, Ghi 1.28, Glo 1.18: code 0 at 2.080 ns,
       but 62.4 ps at tt (``build/span/try1``); V0lo 1.173 V with Ghi 1.26:
       2.104 ns, but ``vc``'s slope 0.39 % off at fast
       (``build/span/try2``); both slopes at 1.24: 2.087 ns, but 61.1 ps at
       slow (``build/span/try3``); V0lo 1.185 V (in force): 2.108 ns, every
       other DAC row met (``build/span/final``)
   * - ``function``
     - trim at ss, -40 C, 1.62 V 17.4 codes below code 0 (``slope_points``,
       ``build/span/slope_base``)
     - not run, because the rails rows exclude these values
     - in force: the trim at ss, -40 C, 1.62 V ends at code 5 with the
       line at 2.159 ns (``trim``, ``build/span/final/trim_slow_162``)
   * - ``power``
     - the trim logic's clocks gated, only the ``cal_start`` synchroniser on
       the free-running clock: logic 0.67 to 0.046 mW, the macro 2.71 to
       2.09 mW at tt on the schematic array (``build/power_tt5``)
     - the dense row with the 2.2/2.8 um cell, extracted: 2.828 mW (line
       1.422, tap buffers 0.274, sampler 0.811, front end 0.119, rails
       0.127 mW; integration signoff run of the merged rails and row)
     - the span of section 2.2: 2.833 mW (line 1.423, tap buffers 0.274,
       sampler 0.812, front end 0.119, ladder 0.012, rails 0.138, logic
       0.046 mW; ``power``, design run ``build/final_check``, extracted array)

The power row is held by the drawn sampler and line. The sampler's 16
flip-flops and ``sclk`` tree draw 0.812 mW extracted against 0.40 mW on the
schematic, where the kit cells' own wiring is absent, and the line draws
0.07 mW over its share because the outputs still carry 2.1 and 2.7 fF of
wire and the pair and latch were raised to hold the slow floor (section 3.2).
Since the sampling clock's path and the line's input took their copies
(section 3.4), the front end draws 0.456 mW and the macro 3.168 mW
(``power``, signoff run of 5ba0931).

The slow corner's bottom and the top step at tt together ask for Glo about
0.3 above the slope of the trim points, and that slope's ``vref`` tap draws
more current than ``vref`` may give. Code 0 at slow stays 0.10 V above the
``vc`` of a 2.0 ns line.

The rails' own rows that stay open after the rails were rebuilt for the
cell of the Kahlin Architecture, section 10, have three further attempts,
listed in the table below. Every figure is from ``signoff sim`` on the
schematic rails and DAC, in the run folder named.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Row
     - Attempt 4
     - Attempt 5
     - Attempt 6
   * - ``rail_startup``
     - start-up pull-down on the amplifiers' bias gates, pair bulk on its
       tail, ``inm`` network six times lower: 645 to 743 ns
       (``build/r2/rail_op_a``)
     - ``inp`` without its ground branch, output devices on their own
       diode, a res_generic_nd share on ``inp`` matching ``inm``'s: 542 to
       670 ns, 418 to 993 ns at the crossings (``build/final2/rails``,
       ``build/final2/crossings``)
     - not kept: one input network shared by both stages, which may then
       draw both stages' pull at half the resistance (479 to 785 ns with the
       20/2 pair, ``build/r2/op_sh``; 376 to 543 ns with 10/2 pairs, but the
       ``vc`` slope at ff, 125 C went to 0.65 %, ``build/r2/rails_p10`` and
       ``build/r2/slope_p10``); a capacitor from ``vrep`` to ``inp``, a
       pull-up boost and a self-timed precharge of ``inp`` (section 2.4),
       and a 0.5 pF tail capacitor to either supply rail (685 to 1000 ns
       over fast, tt, slow and the fast crossing with high resistors and
       capacitors; design decks in ``build/r2/scratch``)
   * - ``rail_stage_offset``
     - the rails of attempt 5 (NG 4, 20/2 pair): 3 sigma of
       ``vhi`` - ``vrep`` 32 to 35 mV, of ``vlo`` - ``vrep`` 46 to 51 mV, of
       ``vc`` 18 to 20 mV (``build/final2/rail_mismatch``,
       ``build/final2/rail_mismatch_sigma``)
     - NG 2: the ``vref`` tap needs a negative res_generic_nd share to hold
       V0 over temperature, and the network cannot be built
       (``build/r2/op_u`` does not converge)
     - a mirror load of four times the area (16/8): 3 sigma of 29 and
       45 mV at slow, with the start-up 130 ns slower there
       (``build/r2/mm_load``); 0.69 um resistors on ``inm`` changed nothing
       (``build/r2/mm_w69``)
   * - ``slope_temperature``
     - one res_iso_pw unit (2.65/10, body on ``vref``) at the foot of each
       tap with G = 1.285: the rails' slope rose from 1.267 to 1.298 at tt
       (0.00019 per kelvin), but ``vc`` left G by 0.35 to 1.08 %
       (``build/r2/slope_v``)
     - res_iso_pw units in the ``inp`` tap branch too, to match the shares:
       ``vc`` 9 to 24 % off G and runs that fail (``build/r2/slope_w``). In
       the library a 2.65/20 unit reads 2.4 times a 2.65/10 one at 27 C and
       rises by 2 % instead of 41 % to 125 C (single-resistor runs), so
       its units cannot be combined
     - res_generic_nd alone (kept): 0.0001 per kelvin, G 1.212 to 1.227 at
       tt (``build/final2/rail_slope``)
   * - ``supply_shift_typical_fast``
     - the rails of attempt 5 at G = 1.22: 56.1 and 75.7 ps at tt, -40 C and
       125 C, 109.1 and 25.0 ps at ff, -40 C and 125 C
       (``build/final2/supply``)
     - V0hi 1.323 V, V0lo 1.173 V, Ghi 1.26, Glo 1.18, extracted array:
       58.2 and 70.3 ps at tt, -40 C and 125 C, 85.4 and 69.3 ps at ff,
       -40 C and 125 C (``build/span/try2``)
     - the rails of section 2.1 (G 1.24 on both), extracted array: 68.9
       and 56.9 ps at tt, -40 C and 125 C, 136.2 and 38.5 ps at ff, -40 C
       and 125 C (``build/span/final``)

The supply delays of attempt 4 ask for a slope near 1.255 at tt, 125 C and
near 1.205 at ff, -40 C, where the rails give 1.227 at both. The rise of
``slope_temperature`` would be needed to reach them. On the extracted array
the points ask 1.302 at tt, 125 C and 1.194 at ff, -40 C between the ends
(section 2.2), and attempts 5 and 6 trade them against the DAC range rows.

5 Crossings, mismatch and start-up runs
=======================================

``make crossings`` runs each block's shortest bench (``front_end``,
``sampler``, ``dac_switch``, ``rail_op``, ``rail_slope``, ``amp_loop`` and the
drawn array's ``array``) once at the four crossings of the specification's
ranges, with the dense row extracted and the rails and span of section 2
(commit 6b32bac, run folder ``build/crossings``, five workers). Rows that
carry their own supply or temperature points were run at those points within
each crossing: ``vc_slope`` at -40 and 125 C at 1.8 V, ``dac_switch_r`` and
the charge kick at both supply ends, and ``phase_margin_ends`` at both
supply and both temperature ends. The least ``rst_n`` release delay is from
``startup`` at the same crossings (``build/crossings_startup``). The table
below lists the figures, the worse of a row's own points where it has them.

==============================  ===========  ===========  ===========  ===========  ===========
Figure                          ss, -40 C,   ff, 125 C,   ff, 125 C,   ss, -40 C,   Limit
                                1.98 V       1.62 V       1.98 V, RC   1.62 V, RC
                                                          high         low
==============================  ===========  ===========  ===========  ===========  ===========
Front-end match (ps)            5.74         6.32         6.76         3.95         10
``sclk`` skew (ps)              0.76         0.72         0.56         1.17         5
Capture errors                  0            0            0            0            0
Switch resistance (Ohm)         43.4         45.2         30.5         101.2        112
``vc`` time constant (ns)       6.83         7.11         8.43         6.43         10
Charge kick (codes)             0.124        0.390        0.701        1.315        0.5
Phase margin (deg)              78.6         61.7         91.5         61.5         55
Phase margin at the ends (deg)  69.5         60.2         84.9         47.9         55
Common-mode margin (mV)         499          172          271          404          50
``vref`` current (uA)           4.55         4.27         3.17         6.09         5
Rail start-up (ns)              646          481          841          416          500
Least release delay (ns)        820          527          700          472          1000
Rails power (mW)                0.153        0.167        0.198        0.127        0.15 at tt
Rail slope error (%)            0.093        0.719        0.863        0.180        2
``vc`` slope error (%)          0.067        0.234        0.336        0.151        0.3
Array ``vc`` for 2.0 ns (V)     1.206        1.327        1.772        0.632
Array line (ns)                 1.996        1.999        2.002        1.999        1.95 to 2.05
Array DNL (LSB)                 0.022        0.023        0.023        0.035        0.5
==============================  ===========  ===========  ===========  ===========  ===========

Every block keeps working at the crossings, and the dense row makes a
2.0 ns line at all four. The misses are the rails': the start-up at two
crossings (841 ns worst, with high resistors and capacitors at ff, 125 C);
the charge kick with ss and low resistors and capacitors (1.17 and 1.31
codes) and with ff, 125 C and high resistors and capacitors (0.55 and 0.70
of a code); the ``vlo`` loop's phase margin at code 0 at three ends of the ss
crossing with low resistors and capacitors (55.1 deg at -40 C, 1.98 V,
50.7 deg at 125 C, 1.62 V and 47.9 deg at 125 C, 1.98 V), while the four
crossings themselves keep 61.5 deg or more; the ``vc`` slope at ff, 125 C
with high resistors and capacitors (0.336 %); and the ``vref`` current at
ss, -40 C, 1.62 V with low resistors and capacitors (6.09 uA). Each is in
``signoff/pending``. The rails power row holds at tt only.

The charge kick at the first sample is the difference of the two rails'
recoveries: each rail still stands 2.6 to 4.4 codes from its final value
then, and ``vc`` at code 16 lies midway between them (design decks of
``dac_switch``, ``build/pm/decks``). A change of either loop's settling
moves it, and resistors and capacitors at their low or high ends move both
loops apart. Before the ``vlo`` loop was mended the crossings gave 0.48 to
0.73 of a code with high or low resistors and capacitors
(``build/pm/base_cross_kick``). A 0.51 pF Miller capacitor with 110 kOhm in
the ``vlo`` amplifier held 56.9 deg or more at every end of every crossing
(``build/pm/cc16_cross_loop``), but slowed the start-up at the corners to
555 to 697 ns and the least release delay at slow to 920 ns
(``build/pm/cc16``), and was not kept.

``make supply-ramp`` runs the whole macro (``benches/supply_ramp.sp``): it
trims at 1.8 V at the tt and ff trim points, ramps VDD to 1.62 or 1.98 V from
590 to 690 ns, and converts 20 intervals from 500 ns after the ramp (run
folder ``build/supply_ramp`` on commit 3b78c30, the rails and span of
section 2, extracted array, five workers beside other runs, 1685 to 1857 s
of CPU a run). The table below gives the trim code, the conversion errors
and the largest bin-centre error.

==============  =====  ==========================  ==========================
Trim point      Code   Ramp to 1.62 V              Ramp to 1.98 V
==============  =====  ==========================  ==========================
tt, -40 C       12     0 errors, 0.963 LSB         0 errors, 0.995 LSB
tt, 125 C       15     0 errors, 0.847 LSB         0 errors, 0.542 LSB
ff, -40 C       14     0 errors, 1.005 LSB         0 errors, 1.532 LSB
ff, 125 C       31     1 error, 0.774 LSB          1 error, 1.111 LSB
==============  =====  ==========================  ==========================

The tt trim points hold their codes within 1 LSB after either ramp. At
ff, -40 C the codes move by 1.005 and 1.532 LSB, where the rails' slope of
1.248 exceeds the 1.194 that the line asks (``supply_shift_typical_fast``
misses there, section 4), and ff, 125 C trims at code 31, above the range
its 2.0 ns line needs (``coverage_margin``), so each ramp there gives one
conversion error. These runs are listed in ``signoff/pending``
(``supply_ramp_codes``).

``make supply-mismatch`` (``supply`` over five fixed-seed samples at tt,
27 C, besides the nominal tt, -40 C and 125 C trim points; run folder
``build/supply_mismatch`` on commit 2c03d15, extracted array, four workers
beside the clean-clone run) trims the samples at codes 12, 11, 16, 13 and
9 and gives a supply shift of 43.8, 44.5, 47.2, 44.5 and 51.0 ps, within the
62.5 ps of ``supply_shift_typical_fast``, so resistor and device mismatch
move the shift by a few picoseconds and the trim code by up to four codes
about the nominal. The nominal trim points gave 68.8 ps (tt, -40 C) and
56.8 ps (tt, 125 C), as in the clean-clone run.

``make trim-mismatch`` was not run again on this revision: the target trims
ten samples at each of the four slow and fast trim points at 1.8 V, about
40 trim runs, which did not fit beside the clean-clone run. It stays in
``signoff/pending`` (``trim_mismatch``). Its last run, on the earlier row
(clean-clone revision 939b275), ended every slow sample at code 0 (671 to
706 ps) and trimmed the fast samples at codes 25 to 27 within 51 ps.

6 CPU time
==========

A whole-macro transient costs about 4 ms an iteration at every timepoint,
whatever part of the macro is active. In ``top`` at tt (first cut, run on an
idle machine) the d_cosim run took 624 s with 29463 accepted and 7393
rejected timepoints, and the same run with the logic's nine outputs replayed
as PWL sources took 391 s with 23048 accepted and 390 rejected timepoints, at
the same 3.8 to 4.0 ms an iteration and with the same trim code and codes.
The digital events of the bridges therefore cost about a third of ``top``,
mostly through rejected timepoints, and the analog macro the rest.

The decks that trim by ``alterparam`` and ``reset`` spend their time in the
transients, not in reloading the models: a deck with the kit's cells parses
in 1.6 s, while each 8 ns transient of the macro at a 10 ps step limit takes
13 to 17 s. Driving the trim inputs by ``alter`` without ``reset`` gives the
same transient times. The synthesised trim logic costs about three times the
macro's time an iteration (13 ms against 4 ms), which is why a power bench
that lets it run a whole trim took 15 CPU-minutes.

``dac_range`` and ``power`` are the two benches over their 3-minute budget
(design review, section 2). ``dac_range`` at tt, timed by ``rusage`` in a
copy of its run deck for its first two codes, spends about 2 s on each
code's operating point (417 and 566 iterations: each transient starts a new
operating point after the code changes) and the rest of about 9 s a code on
the transient, at 3.3 to 3.5 iterations a timepoint. Its windows were first
at least 5.5 ns long with ``stop`` and the falling ``start`` edge inside
them; the bench now keeps ``start`` high and ``stop`` outside the window and
sizes each window from the previous code's line and ``pd`` crossing (the
crossing plus 1.1 times the line, which gave the same delays within 0.25 ps
at tt when the window was a fixed 0.9 ns plus 1.1 lines, ``signoff sim`` at
tt). Those two runs took 376 and 287 s, but the first shared the eight cores
with eight other runs and the second with fewer, so part of that difference
is load. In the two clean-clone signoff runs of this revision the slow case
took 1.74 and 1.13 times the previous revision's, against 1.95 and 1.29
times for ``power``, whose deck did not change: 11 to 12 % less time.
``power`` at tt, timed the same way but run without signoff's ngspice
start-up file (so its figures were not read), spent 45 to 50 s on each of
the first four transients of its trim search, because the synthesised
logic's netlist is in the circuit throughout. A parameter cannot take it out
of the search: wrapping the logic's instance in ngspice's ``.if`` makes
ngspice evaluate every model of the kit's resistor and capacitor files, and
some of their parameters are undefined at the typical corner, so the run
stops.

``power`` now runs the macro and the routed logic in two decks, so the
logic is no longer in the trim search. At tt on the schematic array
(build/power_tt5, shared machine) the macro deck took 56.7 s and the logic
deck 12.8 s elapsed, 70 s for the bench. ``dac_range`` at tt on the schematic
array took 158 s (build/dac_range_tt), 4.8 s a code. A copy of its run deck
timed by ``rusage`` over the first four codes spent 1.4 to 1.9 s of each code
on the operating point and 3.3 s on the transient (272 timepoints at about
four iterations each). The extracted array cannot be simulated on this
branch, because the drawn array does not yet carry the three supply pins
(``unit_array_pins`` in ``signoff/pending``), and its last figure remains
322 s from the clean-clone run.

7 Real-number model, logic bench and flow
==========================================

7.1 Model
---------

``rtl/model/kahlin_model.sv`` is a real-number SystemVerilog model of the
macro that runs in Icarus. It holds the macro's equations, and its
parameters come from a table that the ``model`` bench writes at each corner.

- Each rail is V0 + G (VDD - 1.8 V), with V0 taken at 1.80 V and G across
  1.62 and 1.98 V, and ``vc`` = ``vlo`` + (code / 32) (``vhi`` - ``vlo``).
  ``vc`` settles to a new code with the ladder's time constant.
- The driver, each of the 16 cells and each tap buffer have a delay against
  the gate drive VDD - ``vc`` at 1.62, 1.80 and 1.98 V. The model takes a
  cubic through the four nearest tabulated codes at each supply and a
  quadratic across the three supplies.
- The front end and the sampler are the clock-to-``line_in`` delay (after
  the tree copy), the flip-flop's setup time and its clock-to-Q, each
  against VDD, and the clock-to-leaf delay of each of the four ``sclk``
  leaves, which passes the driver cell copy and is therefore tabulated at
  each code point as the driver is. The calibration mode's front-end delays
  serve both modes, since ``front_end_match`` holds the two modes within
  10 ps.
- Flip-flop k takes its D pin's level one setup time before its leaf's
  clock edge. Both edges of ``line_in`` travel with the rising edge's delays.

The ``model`` bench (``scripts/model_bench.py``, decks in
``benches/model``) runs four block runs at its corner through signoff's
header and netlist, with the extracted array: the rails and the DAC at every
code and supply (operating points), the front end, the tree copy, the
``sclk`` match and the array in one calibration sample at each tabulated code (codes 0, 4
to 28 and 31 at 1.80 V, and 0, 8, 16, 24 and 31 at 1.62 and 1.98 V), and a
flip-flop driven by a tap buffer, whose setup time is bisected to 0.6 ps. It
then trims the transistors with the ``trim`` bench's own deck and the model
with the same RTL, both at 1.8 V, and prints the difference of the trimmed
line delays (pd to p16) as ``error_ps``. The table is written in the run
folder and read there.

Each code's sample is a transient of its own, from the operating point,
with ``vc`` fed through 3.6 kOhm (the ladder's unit R) and a 10 ps step
limit, as in the ``trim`` bench. The kit cells come extracted from the
signoff netlist, the stand-alone flip-flops of the setup deck too. In the
signoff run of 5ba0931 both trim to codes 12, 9 and 31 at tt, slow and fast,
with ``error_ps`` of 1.38, 1.94 and 3.95 ps. A design run with the setup
deck's flip-flops from the kit's plain SPICE (``build/hm/model``) trimmed the
model one code high at slow (22.98 ps), because that flip-flop's setup time
was 35.0 ps against the array's 45.8 ps.

``make histogram`` on the tables and tap instants of the clean-clone signoff
run of 939b275, an earlier revision, and not run on this one (10^5 hits a run,
seed 1, 23 runs in 2 minutes on six threads) gave a largest DNL of 0.021,
0.013 and 0.028 LSB and a largest INL of 0.022, 0.026 and 0.029 LSB at tt,
slow and fast, and 0.337 LSB DNL and 0.277 LSB INL over the 20 mismatch
samples at tt (model). At slow the 2.70 ns line reaches only 12 taps in a
period, so only codes 1 to 11 are judged there. At 10^5 hits the counting
noise is about 0.013 LSB a code: at tt the model's own tap instants give
0.007 LSB DNL against the 0.021 LSB counted.

7.2 Logic bench
---------------

The testbenches in ``tests/logic`` drive the model with the trim logic and
write synthetic tables whose line is offset + code x step, so each expected
code follows from the model's own decision rule. They trim at q15
latencies of 0.5, 1.5, 2.5 and 3.5 ns, restart with ``cal_start`` in the
cycles around the first decision and the end of a trim, abort with
``rst_n``, stop the clock during a trim and during reset, sample with no
start, and check the vote patterns of the majority with q15 forced. The
reset test reads every output at every clk edge and on every change and
counts unknown values. ``tests/logic/run.sh`` is the ``logic`` bench and
prints ``failures`` and ``unknown_outputs``.

7.3 Flow
--------

``scripts/flow/run_flow.sh`` runs the kit's stock OpenROAD flow
(OpenROAD-flow-scripts, platform sky130hd) on ``kahlin_trim`` with the kit's
slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty as its two
corners, and is the ``flow`` bench. The constraints are a 2.0 ns clock, a 5 %
derate on cells and nets (early 0.95, late 1.05), q15 arriving one
``dfxtp_1`` clock-to-Q after the edge (0.75 ns slow, 0.20 ns fast), and
``rst_n`` and ``cal_start`` held to one period with no hold check, because
both enter two-register synchronisers. Synthesis maps against the slow
Liberty, where an OR cell is several times slower than a NAND cell. Only the
trim clock gets a tree, of ``buf_8`` and ``buf_16``. ``clk`` reaches its
three registers and both clock gates without a buffer, and the tree builder
adds no delay buffer or dummy load to match them to the trim tree. The tree
step repairs no timing, and a script after the tree reads the constraints
again and repairs setup and hold with 30 and 50 ps of margin. The bench then
loads the routed design with its extracted parasitics and reports each
corner on its own.

``violations`` counts the routing DRC markers of a new check of the final
design, the nets with antenna violations, and the pins over their slew,
capacitance or fanout limit at either corner. The results of the design run
of this revision (``make logic-routed``, build/flow, 128 s elapsed on one
thread) are given in the table below, beside those of the previous revision,
whose tree balanced seven free-running registers against the gated ones.

=====================  ==============  =====================
Figure                 This revision   Previous revision
=====================  ==============  =====================
Setup slack, slow      0.0394 ns       0.0005 ns
Setup slack, fast      1.0225 ns       1.0086 ns
Hold slack, slow       0.4041 ns       0.1816 ns
Hold slack, fast       0.1113 ns       0.0922 ns
Violations             0               0
Cells in the netlist   168             175
=====================  ==============  =====================

The flow gives the same netlist from run to run, and the ``flow`` and
``logic`` benches run by ``signoff sim`` (build/logic_flow_sim) gave the same
slacks with no logic failure and no unknown output.

7.4 Clocks and power of the trim logic
--------------------------------------

The trim logic's registers sit on three clocks, all taken from ``clk``. Only
the ``cal_start`` synchroniser sees every edge. The two gated clocks come
from kit ``sdlclkp_1`` cells, whose enables are outputs of registers on
``clk`` or on the start clock, so every enable is synchronous to ``clk``. The
table below lists the registers of each clock.

===========  ===================================  ==================================================
Clock        Runs                                 Registers
===========  ===================================  ==================================================
clk          always                               ``cal_start_meta``, ``cal_start_sync``,
                                                  ``cal_start_last``
start_clk    in a trim and for a start request    ``power_up``, ``start``, ``initialise``,
                                                  ``finish``, ``running``
trim_clk     in a trim (``running``)              the 42 registers of the search and the outputs
===========  ===================================  ==================================================

A gated register would load the value it holds in every cycle in which its
clock is stopped, except ``power_up``, which holds until the first start. The
outputs are therefore those of the previous revision cycle for cycle.
``make logic-compare`` runs this RTL beside that of 27e8489
(``tests/logic/tb_compare.sv``) with random ``cal_start`` pulses, resets,
stopped ``clk`` and q15, and compares every output after every change and
every ``clk`` edge. Over its eight seeds (5.65 million ``clk`` cycles, 6249
trims) the outputs never differed, while the majority fault of the logic
bench differed 622242 times at the first seed. The logic bench passes
unchanged, and the majority fault still fails it (27 failures).

There is no reset synchroniser. Both gated clocks are stopped in reset and for
the first two ``clk`` edges after its release, so every register takes
``rst_n`` directly, and only the free-running registers see the release.
``cal_start_meta`` may go metastable there, as a synchroniser's first stage
may. ``power_up`` holds the synchroniser's input high from the release until
the first start, so the release reads as one rising edge of ``cal_start``,
with the previous revision's latency. The counters and the vote take no reset,
because the edge with ``initialise`` high loads them before any output reads
them, and a register without reset is the faster one at the slow corner.

The start clock lands about 0.4 ns before the trim tree at the slow corner,
which helps the paths into the trim logic and hurts those out of it.
``initialise``, which loads the counters, therefore sits on the start clock.
The end of a trim crosses back as ``final_decision``, registered on the trim
clock one cycle ahead of ``decide[0]``, so that ``finish`` on the start clock
equals ``decide[0]`` and clears ``running`` one edge later, as before.
``slot_end`` and ``keep`` are registered a cycle ahead for the same reason.

The power of the routed netlist (kit cells with the wire capacitance of the
SPEF) at tt is given in the table below.

==============================================  ===========  ===========  ========================================
Condition                                       This rev.    Previous     Run
==============================================  ===========  ===========  ========================================
Held in reset (``power`` bench, logic deck)     0.046 mW     0.67 mW      build/power_tt5, build/power_tt4
After ``cal_done`` (design run)                 0.038 mW     0.63 mW      build/power_logic_trim
==============================================  ===========  ===========  ========================================

In the design run (``make power-after-trim``) ``cal_done`` rose at 575.7 ns
with the comparator's code 13, and the run took 1330 s of CPU. The power
bench holds the logic in reset, where the same five cells see ``clk``, and
its figure lies 0.008 mW above the one after a trim.

Note that ``clk`` now drives three flip-flop pins, two clock-gate pins and
11.4 fF of wire directly, 24 fF in all (kit Liberty at tt and the SPEF). That
charge comes from the ``clk`` driver outside the logic, about 39 uW at
500 MHz and 1.8 V, and the logic's supply does not carry it. The previous
revision's root ``buf_8`` presented 7.0 fF and its own wire.

8 Design failures
=================

Each failure met is listed with its cause and fix.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The ``vlo`` loop's phase margin at code 0 was 49.3 deg at ff, -40 C,
       1.98 V and under 55 deg at four more supply and temperature ends
       (``amp_loop``, design run ``build/pm/base``)
     - The 48/1 output sink's gate loaded the first stage about as much as
       the Miller capacitor, so the second pole fell near 1.5 MHz, under the
       loop's 2.0 MHz bandwidth with the whole ladder and ``vc`` on ``vlo``.
       ``amp_loop`` ran only at each corner's own supply and temperature.
     - A 36/0.75 sink, 95 kOhm and 0.39 pF in the ``vlo`` amplifier
       (section 2.1), and the row ``phase_margin_ends``: 60.2 deg worst
       (``build/pm/final``).
   * - The model bench stopped at its line run: ``vc`` time constant
       21.5 ns at 1.62 V (integration signoff run of the merged rails and
       dense row)
     - The line run fed ``vc`` through 10 kOhm, the earlier ladder's unit,
       while the two 25 um starving gates of each cell put about 2 pF on
       ``vc``.
     - 3.6 kOhm, the ladder's unit R and output resistance now: 6.3 to
       7.2 ns (``model``, design run ``build/final_check``).
   * - Cell outputs stayed 13.9 % of VDD short of a rail at tt, code 31, in
       the 500 MHz train (``swing``, integration signoff run before the
       span of section 2.2)
     - Code 31 put ``vc`` at 1.37 V, a 3.25 ns line, and the starved
       devices could not recharge the latch's sources between edges.
     - The span of section 2.2 puts code 31 at 2.695 ns at tt: 0.16 % at
       tt and 0.80 % at fast (``build/final_check``).
   * - The earlier all-lvt cell (pair ``nfet_01v8_lvt`` 1.26/0.15, latch
       ``pfet_01v8_lvt`` 1.0/0.35, starving devices 6.0/0.35) spread by
       r = 1.63 to 1.77 over the nine points on the schematic line, against
       1.5, and slow and ss, 125 C stayed above 2.0 ns at every offset
       (2.146 and 2.248 ns at 1.5 V; runs ``build/helper_cell/run1_own`` and
       ``run1_trim``). With VDD - ``vc`` held its delay still moved by 15.2
       to 25.4 % from 1.62 to 1.98 V.
     - The replica at 0.83 uA a unit cancels the starving devices' threshold
       but not their mobility, and the latch and the pair, which see VDD
       through their gate drive, hold a share of the delay that grows as
       the cell is starved. The slopes the low codes then ask for (2.6 to
       3.3) put a rail stage's inputs outside its pair's range.
     - The latch became ``pfet_01v8`` at 0.15 um, and later the starving
       device 25 um wide (section 1.1); the supply row at the ss points is
       out of reach (section 4).
   * - Drawn and extracted, the earlier cells were 35 to 55 % slower than
       on the schematic: the row at a pitch of one flip-flop put 2.95 fF of
       wire on each ``p`` output and 4.75 fF on each ``m`` output. Every lvt
       latch left tt near 2.0 ns at ``vc`` = 0 V, and no size reached 2.0 ns
       at slow: 3.0/3.0 lvt/8.0 gave 2.47 ns there, 4.0/4.0 lvt/10 2.30 ns,
       and a ``pfet_01v8`` 2.0/0.15 latch with a 2.0 to 4.0 um pair 2.71 to
       2.86 ns (``vc`` sweeps of the extracted array, design runs). With a
       2.5 um pair the macro drew 3.12 mW (clean-clone signoff run of
       5f10502), and ``make line-points`` gave r = 1.60 to 1.71 on the
       extracted array.
     - The wires of a row whose pitch is one flip-flop, and starving devices
       6 um wide, which set a floor that only a stronger latch and pair could
       lower, at a power over the budget.
     - The dense row at a pitch of nine sites with the flip-flops in two rows
       (section 3), and the wide starving device of the Kahlin Architecture,
       section 10 (section 1.1).
   * - Every tap read 84 ps early in measurement mode at tt (first cut)
     - Two inverters and a tap buffer on ``sclk`` were meant to copy the
       line's driver, but the ``sclk`` tree alone already matched the driver
       and the tap buffer at the first cut's estimated loads.
     - The copy was removed.
   * - The trim ended at code 0 at tt on the drawn array
     - The drawn tree is faster than the line's driver inverters, driver
       cell and tap buffer together, so the trim centred the 16 cells 67 ps
       short of 2.0 ns, where the rails' lowest ``vc`` already sits.
     - One kit ``buf_1`` on ``sclk`` ahead of the array, with two inverters
       like the line's driver on the front end's ``sclk`` output to match
       its load (``sclk_match``). The tt trim moves to code 12 (signoff run).
   * - The trim at ss, -40 C, 1.8 V ended at code 13 with a 2.116 ns line
       once the kit cells outside the array were extracted (``trim``,
       ``build/t17/trim_x``)
     - The sampling clock passed a kit buffer and the kit tree, the line's
       input its own inverters, the driver cell on ``vc`` and a tap buffer.
       Kit delay grows at slow while a trimmed cell stays at 125 ps, so the
       search aimed long, and the kit's plain SPICE, without junction areas
       or cell wiring, had hidden most of it.
     - Each path holds a copy of the other's stages, with three inverter
       loads for the setup time (section 3.4), and every kit cell is
       simulated extracted. The same point trims to code 9 and 2.012 ns
       (``build/t17/trim_m4``).
   * - The trim bench's search ended at codes 0 to 30 far from 2.0 ns
       (``build/t17/trim_m3``)
     - The new ``period`` parameter of the calibration stimulus shared its
       name with the interval stimulus's 8 ns ``period``, and the later one
       set the clk period, so no sample edge fell in the window.
     - The clk period is ``clk_period``.
   * - ``dac_range`` measured no line at tt and slow (clean-clone run of
       dff2840)
     - ``pd`` moved up to 1.4 ns into each window behind the tree copy, and
       the window, 0.9 ns plus 1.1 line delays, ended before ``p16``.
     - Each window ends 1.1 line delays after the previous code's ``pd``
       crossing, measured in its transient, so it follows the front end and
       the tree copy. At slow it gives the same 32 delays to the digits
       printed as a fixed 1.8 ns plus 1.1 line delays (design run
       ``build/dr_pd`` against the clean-clone run of 69c2a0f).
   * - The trim logic held trim at code 0 in reset, which loads ``vlo`` with
       the whole ladder, while the ``startup`` bench measured the rails
       with code 16 held
     - The rails came up at a code that no trim starts from, so their
       start-up after a fast ramp was not the one that ``rail_release``
       measures.
     - ``kahlin_trim`` holds trim at 16, the search's first trial code, in
       reset.
   * - NMOS switches to fixed rails had a dead band (first cut)
     - With both rails near mid-supply, Vtn + abs(Vtp) exceeds VDD at ss,
       -40 C.
     - NMOS switches to ``vlo``, transmission gates to ``vhi``.
   * - A failed operating point passed silently
     - ngspice falls back to a transient operating point when every other
       method fails.
     - The rail benches check the amplifiers' input offset after the
       operating point and stop with an error when a rail is out of
       regulation.
   * - Post scripts found no records
     - signoff runs a bench's post script in the project root, not in the
       run folder.
     - ``scripts/measure.py`` reads the run folder from ``SIGNOFF_DIR``.
   * - Codes fell between intervals 6 ps apart in ``make bin-edges``
       (first cut)
     - At a 200 ps step limit the tap and ``sclk`` instants wandered by up to
       40 ps between identical conversions.
     - ``top`` runs at a 50 ps limit and ``bin_edges`` at 20 ps.
   * - With the probe lines' sizes the line took 4.29 ns at tt at an offset
       of 1.0 V (run ``build/helper_cell/p1``, schematic)
     - The real tap buffer and the lvt latch's 0.35 um gates load each output
       several times more than the probe lines' 3 fF.
     - Starving devices widened to 6.0 um.
   * - The spread r was 1.63 to 1.77 against 1.5 with every lvt sizing
       (section 8)
     - The replica runs in weak inversion and cancels the threshold, not the
       mobility.
     - None in the cell. A reference whose offset rises with temperature
       (about 3 mV/K at tt) would cancel it: shifting each point's offset by
       1 mV/K in the run 1 delays gives r = 1.37 (an analysis of the data,
       not a simulated circuit). Open.
   * - No ``vc`` gave a 2.0 ns line on the drawn array with the lvt latch
       (array run of the first sizing: 2.56 ns at tt)
     - The drawn wires add 35 to 55 % to the outputs' capacitance, and the
       latch and pair, not the starving devices, set the floor.
     - Pair 3.0/0.15 and a ``pfet_01v8`` 2.0/0.15 latch (section 8).
   * - The rails' proposed slopes (Glo = 2.77) could not be built (run
       ``build/helper_rails/run6_proposed``)
     - Glo = 2.77 puts the non-inverting input at 0.99 to 1.36 V, outside the
       PMOS pair's range, and ``vlo`` at -0.21 V at slow.
     - Glo = Ghi = 1.05. The supply row stays open.
   * - The replica's current moved by 0.67 to 0.78 % from 1.62 to 1.98 V
     - The dividers' pull on ``vrep`` rises with VDD.
     - Wide-swing cascode feed with a VDD resistor into its source (0.03 to
       0.06 %).
   * - A 15 to 16 step kicked ``vhi`` by 0.7 V and ``vc`` took 40 ns to settle
     - The channel charge of the 80 um PMOS switches that turn off lands on
       the rails.
     - 20 um PMOS halves, half-width dummies in antiphase, 2.1 pF on each
       rail pin.
   * - The ``vc`` slope missed 0.3 % at code 2 with L = 1 and 2 in the first
       stage
     - About 45 dB of loop gain let the rail follow VDD short of G.
     - L = 4 pair and loads (0.20 % worst).
   * - ``vc`` settled with a 14 to 18 ns time constant (R = 20 kOhm)
     - The 6.0 um starving gates put 0.64 pF on ``vc``.
     - R = 10 kOhm, no MIM on ``vc``, switches 1.6 times wider (5.8 to
       7.0 ns in a design run of ``dac_switch``).
   * - The rails missed the start-up row, 1.9 to 2.5 us against 500 ns
     - ``vrep`` may lend each stage only about 0.5 uA, so each non-inverting
       input sits behind about 1 MOhm, and the pair's gate pulls it far above
       its final value during the ramp. A buffered ``vrep`` has no headroom
       at fast, where it lies 0.06 V below VDD.
     - res_xhigh_po resistors on ``inp``, a 20/2 pair and a 0.31 pF Miller
       capacitor (section 2.4): 455 to 474 ns in design runs; the port
       table states a 1 us ``rst_n`` release delay.
   * - The synthesised trim logic never began a trim at transistor level
     - Without a clock tree the gated clock of its 38 registers arrives after
       ``start`` has fallen, so ``initialise`` misses it (design run of the
       logic netlist alone, 612 ns at tt). A gate-level run in Icarus with
       the kit's models trims normally.
     - The power bench runs the routed netlist with its clock tree
       (section 7.3), held in reset, and the design run
       ``power_logic_trim`` takes it through a whole trim (section 7.4).
   * - The array's line was too slow after the first drawing (2.77 ns at tt,
       ``vc`` = 0)
     - Long output strips and a 7 um poly run on ``inm``.
     - Bottom-aligned latch, output strips stopped at the latch, ``inm`` on
       met1 (2.56 ns with the same sizes).
   * - Poly and li spacing errors with the 0.15 um latch
     - The cross-coupled contact pads sat where a 0.35 um gate ends, now
       0.1 um from the output strips.
     - The pads keep the 0.35 um positions on a poly bridge.
   * - The n+ implant of the ``vdd_line`` tap between the columns, and of
       the driver's tap where its strip meets the rail's, cleared the tap by
       0.120 um against the 0.125 um of the kit's rule nsd.5a: 37 markers
       on the drawn array (``tests/test_layout_rules.py`` on the earlier
       script), which the sign-off run did not report
     - The layout script drew each implant by hand, the tap column's 0.325 um
       either side of the tap's centre, 0.005 um short, and the driver's
       rail strip started 0.005 um right of the tap below it. The KLayout
       deck and the Magic rules that the sign-off run applies hold no implant
       enclosure rule.
     - One helper draws every diffusion and tap with its implant 0.125 um
       past it, and the rail strip starts flush with the tap below it.
       ``tests/test_layout_rules.py`` measures nsd.5a and psd.5a on the
       drawn array in ``make unit``.
   * - Two trim points end at the limits of the code range: ff, -40 C at
       code 31 and tt, 125 C at code 0 (clean-clone signoff run, ``trim``)
     - The 0.40 V span reaches 2.0 ns at ff, -40 C only at code 31
       (2.003 ns), and at tt, 125 C code 0 already gives 2.027 ns: the
       spread r of the line over the trim points exceeds what the span
       covers with two codes of margin (section 8).
     - None taken: V0hi = 1.00 V moved ff, -40 C to code 27 but put the
       ``vc`` slope at code 29 at 0.329 % at ff, 125 C, over the 0.3 % row
       (section 5). Both trims stay within 37 ps. Open
       (``signoff/pending``, coverage_margin).
   * - One transient of the array took 3.5 minutes with ``parasitics = "rc"``
     - Resistance extraction multiplies the nodes.
     - The array is extracted with capacitance only.
   * - The model could not read its table in Icarus
     - Icarus's ``$fscanf`` cannot write into an element of a
       multi-dimensional array.
     - Each number passes through a scalar before it is stored.
   * - Per-cell delays in the model's table scattered by 10 to 20 ps, and
       the line at code 0 read 32 ps slow (design run at tt)
     - The first line run took every code in one long transient with a
       1 ns step limit, so the edges were crossed in coarse steps.
     - One transient a code from the operating point, with a 10 ps step
       limit as in ``trim``: neighbouring D pins then step within 1 ps.
   * - The line read 20 ps (code 16) to 53 ps (code 31) slow with ``vc``
       from a stiff source (design run at tt)
     - The switching cells kick ``vc`` through their starving gates, and a
       stiff source holds it where the ladder's 10 kOhm lets it move.
     - The model's line run feeds ``vc`` through 10 kOhm.
   * - The flip-flop's clock-to-Q read 639 ps at tt, 1.62 V
     - It was taken at the setup limit, where the flip-flop resolves
       slowly.
     - Clock-to-Q is taken 300 ps clear of the setup limit (252 ps).
   * - Setup failed by 47 ps on the clock gate's enable (flow design runs)
     - The tree builder delays the ungated registers to match the gated
       ones, so ``running`` reaches the gate late by the gate's own delay
       and the tree behind it.
     - ``buf_8`` and ``buf_16`` build the tree, about 60 ps faster a stage
       than ``clkbuf_8`` at slow.
   * - The routed trim logic drew 0.63 mW after a trim against its 0.05 mW
       share (design run ``power_logic_trim``)
     - Seven registers ran on the free-running clock, and the tree builder
       balanced them against the gated tree with eight ``buf_8`` and four
       delay buffers, all switching at 500 MHz.
     - Only the ``cal_start`` synchroniser on ``clk``, the start registers
       behind a second clock gate, no reset synchroniser, and a tree on the
       trim clock alone with no delay buffers: 0.038 mW after a trim
       (section 7.4).
   * - Clock-gate enables and ``running`` failed setup at slow by up to
       0.5 ns (flow design runs)
     - An enable launched by a gated clock loses the gate's delay, and the
       mapper's OR cells take 0.5 to 0.8 ns at the slow corner. ``decide[0]``
       reached ``running`` from a trim tree 0.4 ns later than the start
       clock.
     - ``sdlclkp`` takes the OR between its GATE and SCE pins, synthesis maps
       against the slow Liberty, and ``final_decision`` gives the end of a
       trim a cycle early (section 7.4).
   * - OpenROAD stopped while counting fanout violations
     - Its fanout count fails unless the fanout check has been reported
       first in the same session.
     - The checks script reports the fanout check before it counts.
   * - The model bench's rails deck failed with each stage defined twice
     - Listing ``rail_stage``, ``rail_amp`` and ``bias_mirror`` beside
       ``rails`` in the bench's cells put them twice in signoff's netlist.
     - The bench lists ``rails`` alone.
   * - The rails' bias gates took about 500 ns to come down after a supply
       ramp (``rail_op``, ``build/r2/rail_op_base``)
     - The 1.25 uA diode alone discharges the gates of the tail and the
       eight output devices.
     - A start-up pull-down on both bias gates that lets go once a copy of
       an output device conducts (section 2.1).
   * - ``vc``'s slope left its target by 1.29 % at ff, 125 C
       (``rail_slope``, ``build/r2/rail_slope_base``)
     - ``vhi`` sits 0.15 V below VDD there, and the output devices at
       0.25 uA/um and L = 2 need 0.19 V, so the loop lost its gain while
       sourcing the ladder's current.
     - The output devices run on their own diode at 0.17 uA/um and
       L = 0.5. With the res_generic_nd share of the next entry the worst
       trim point is at 0.297 % (``build/final2/rail_slope``).
   * - The rails' slope fell up to 3 % below G at 125 C once ``inm``'s
       network was six times lower (``build/r2/rail_slope_d``)
     - The ``vref`` tap's Thevenin resistance, mostly res_generic_nd, became
       a larger share of ``inm``'s branch than the VDD tap's of ``inp``'s, so
       the two inputs' shares parted with temperature.
     - A res_generic_nd share in ``inp``'s tap branch that matches it
       (section 2.1).
