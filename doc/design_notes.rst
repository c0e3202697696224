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
Input pair         ``nfet_01v8_lvt``       2.5/0.15        sets the line's floor with the latch
Latch              ``pfet_01v8``           2.0/0.15        a 0.35 um lvt gate loads the outputs
                                                           2.3 times as much
Starving devices   ``pfet_01v8_lvt``       6.0/0.35        replica unit; load on ``vc`` limits it
=================  ======================  ==============  =======================================

The delay line keeps the first cut's structure (single-ended to differential
driver, driver cell, 16 cells, end dummy, a tap buffer on every cell), so
every cell drives one cell and one tap buffer. It is written out inside
``unit_array``, the drawn block, together with the 16 tap buffers and the
sampler.

1.2 Nine points on the schematic, lvt latch
-------------------------------------------

The first sizing of the revision kept every PMOS of the cell lvt: pair
``nfet_01v8_lvt`` 1.26/0.15, latch ``pfet_01v8_lvt`` 1.0/0.35, starving
devices 6.0/0.35. It was run on the schematic line with a tap buffer and a
``dfxtp_1`` D pin on every tap (``benches/line_points.sp`` in its first
form, runs ``build/helper_cell/run1_own``, ``run1_trim`` and
``run2_supply``). ``vc`` was set to the replica's ``vrep`` less an offset, the
replica being 24 copies of the starving device at 20 uA, so that the starving
gate drive is the replica's Vsg plus the offset at every point. The table
below gives the line delay (``pd`` to ``p16``) in ns.

==========  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======
Offset (V)  tt 27   slow    fast    tt -40  tt 125  ss -40  ss 125  ff -40  ff 125  r
==========  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======
0.20        5.622   5.981   4.299   4.880   5.926   5.468   7.013   4.317   4.536   1.63
0.40        2.640   2.744   2.392   2.215   3.040   2.472   3.474   1.995   2.524   1.74
0.60        1.984   2.335   1.783   1.732   2.287   2.029   2.652   1.502   1.935   1.77
0.80        1.826   2.228   1.590   1.624   2.076   1.931   2.438   1.386   1.753   1.76
1.00        1.759   2.182   1.511   1.579   1.985   1.889   2.343   1.338   1.672   1.75
1.50        1.696   2.146   1.427   1.542   1.888   1.858   2.248   1.295   1.582   1.74
==========  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======

The spread r at one offset is 1.63 to 1.77 against a budget of 1.5, ss,
125 C being the slowest point at every offset. A replica unit carries
0.83 uA while a starving device carries 150 to 250 uA in an edge, so the
replica cancels the threshold but not the mobility, and at one offset the
starving current alone falls by 1.4 to 1.6 from -40 to 125 C. Slow and
ss, 125 C stay above 2.0 ns at every offset. No 32-code span covers the nine
points, and the best span over seven of them steps by 152 ps.

With VDD - ``vc`` held, the delay still moves by 15.2 % (ff, -40 C) to
25.4 % (ss, -40 C) from 1.62 to 1.98 V at the 2.0 ns offsets, against 1.6 to
4.2 % in the probe lines of the Kahlin Architecture, section 9. The latch and
the pair see VDD through their gate drive, and their share of the delay grows
with the offset. The slope s that holds the 1.8 V delay is 1.18 to 1.33 at
the high-code end (offset 0.40 V) and 2.6 to 3.3 at the low-code end
(0.96 V, from 1.80 to 1.98 V only, because no offset at 1.62 V reaches the
1.8 V delay there). A stage with the rails' input share of 0.25 and the
0.35 V common-mode bound forms G up to about 1.18, so these slopes cannot be
built (section 2.2).

1.3 The line on the drawn array
-------------------------------

Drawn and extracted, the lvt-latch cell was slower than on the schematic by
35 to 55 % of node capacitance: the wires put 2.95 fF on each ``p`` output,
4.75 fF on each ``m`` output and 1.91 fF on each tap wire, against about 9 fF
of the cell's own. The table below gives the extracted line at ``vc`` = 0 V
(the fastest it can be) and at 0.6 V for several cell sizes, each drawn by
``layout/unit_array.py`` and simulated by a ``vc`` sweep of the extracted
array (design runs in a copy of the tree, ``signoff sim`` with the array's
layout key).

===============================================  ============  ============  ============
Pair / latch / starving (W in um)                tt 0 / 0.6 V  slow 0 V      fast 0 V
===============================================  ============  ============  ============
1.26 / 1.0 lvt / 6.0 (first sizing)              2.56 / 2.70   3.39          2.07
3.0 / 3.0 lvt / 8.0                              2.00 / 2.23   2.47          1.73
4.0 / 4.0 lvt / 10.0                             1.88 / 2.11   2.30          1.65
6.0 / 3.0 lvt / 10.0                             1.94 / 2.14   2.50          1.64
3.0 / 2.0 ``pfet_01v8`` / 6.0                    1.76 / 1.98   2.71          1.34
4.0 / 2.0 ``pfet_01v8`` / 6.0                    1.82 / 2.07   2.86          1.38
2.0 / 1.5 ``pfet_01v8`` / 6.0                    1.85 / 2.02   2.82          1.41
===============================================  ============  ============  ============

Every lvt latch leaves the tt line near 2.0 ns with ``vc`` at 0 V, where the
rails cannot reach (section 2), because its 0.35 um minimum length loads both
outputs. A ``pfet_01v8`` latch at 0.15 um gives the tt line a floor of about
1.8 ns, and it is taken with a 2.5/0.15 pair. With V0hi = 0.90 V and the
extracted array, a 3.0 um pair trimmed tt, 27 C at code 6 (design run of
``trim``) and drew 3.20 mW in all (clean-clone signoff run of the first
integration), 2.5 um trimmed at code 14 and drew 3.12 mW, and 2.5 um with a
1.5 um latch trimmed at code 5 and drew 2.99 mW (design runs of ``trim`` and
``power`` at tt). The smaller
pair loads the previous cell less, so the starved edge is faster at one
``vc``. The
first sizing gave r = 1.49 to 1.58 with a ``pfet_01v8`` latch on the
schematic, but raised the supply dependence with VDD - ``vc`` held to 25 %
(tt) and 37 % (ss, -40 C). No size reaches 2.0 ns at slow: the floor there
is 2.3 ns with four times the devices, and the line power grows faster than
the floor falls.

1.4 Nine points on the drawn array
----------------------------------

``make line-points`` runs ``benches/line_points.sp`` on the extracted array
with the final cell and the rails block's own replica (24 starving devices at
20 uA), with ``vc`` set to ``vrep`` less an offset. It was run once on this
revision. The three runs at -40 C and 1.8 V reached the 10-minute limit the
bench then had, under the load of a parallel sign-off run, after the offsets
up to 0.90 V, which the table holds. The table below gives the line delay in
ns.

==========  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======
Offset (V)  tt 27   slow    fast    tt -40  tt 125  ss -40  ss 125  ff -40  ff 125  r
==========  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======
0.60        2.490   3.147   2.128   2.251   2.743   2.571   3.138   1.973   2.291   1.60
0.70        2.221   2.948   1.886   2.055   2.426   2.375   2.782   1.785   2.049   1.65
0.80        2.063   2.825   1.725   1.941   2.227   2.262   2.565   1.676   1.892   1.69
0.90        1.964   2.743   1.618   1.868   2.099   2.189   2.427   1.607   1.789   1.71
==========  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======

The spread r is 1.60 to 1.71 against the budget of 1.5, with slow the
slowest and ff, -40 C the fastest point. The 2.0 ns offsets are 0.86 V at
tt, 27 C and 0.65 V at fast. At slow the line stays at 2.58 ns even at an
offset of 1.5 V, and ss, 125 C at 2.12 ns. The replica's Vsg is 509 mV at
ss, -40 C, 411 mV at tt, -40 C, 284 mV at tt, 27 C, 123 mV at tt, 125 C and
56 mV at ff, 125 C.

2 Rails and DAC
===============

2.1 Rails
---------

``rails`` holds the ``ibias`` input, the replica and two difference stages.
Each rail is V0 + G (VDD - 1.8 V) - (Vsg - Vsg0), where Vsg is the replica's
source-gate voltage and Vsg0 its value at tt, 27 C and 1.8 V (0.284 V). The
replica's gate sits at ``vrep`` = VDD - Vsg, so each stage forms
``vrep`` + (G - 1) VDD less a multiple of ``vref``, with the multiple set by
resistor ratios. V0hi, V0lo, Ghi, Glo and Vsg0 are written only in
``spice/rails.spice``. The values in force are listed below.

=========  =======  ================================================
Value      Setting  Reason
=========  =======  ================================================
V0lo       0.55 V   the lowest that keeps ``vlo`` regulating at slow
                    (0.134 V there)
V0hi       0.95 V   a 0.40 V span: 0.55 V stepped by 144 ps at tt,
                    0.35 V left ff, -40 C short of 2.0 ns at code 31
Glo, Ghi   1.05     the cell's slopes are out of reach (section 1.2)
=========  =======  ================================================

The replica is 24 diode-connected copies of the starving device fed 1:2 from
``ibias`` by a self-biased wide-swing cascode. A resistor from VDD injects
the dividers' rising pull on ``vrep`` into the cascode's source, so the
replica's own current moves by 0.03 to 0.06 % from 1.62 to 1.98 V. Each
stage divides ``vrep`` and a small VDD tap into the non-inverting input and
the rail and ``vref`` into the inverting one, which keeps the inputs under
0.30 V at 1.62 V. The amplifier is a two-stage Miller op-amp with an lvt
40/4 input pair, 40 uA on the ``vhi`` output and 20 uA on ``vlo``.

In a 30-sample mismatch run of the rails with the DAC at code 16 (run
``build/helper_rails/mc10``, schematic, R = 20 kOhm ladder), one sigma of
``vlo`` is 7.3 mV, of ``vc`` 5.4 mV and of the replica's Vsg 1.6 mV. Three
sigma of ``vlo`` is 22 mV, against two codes of 25 mV on the 0.40 V span.

2.2 DAC
-------

The ladder is 5-bit R-2R of ``res_high_po`` with R = 10 kOhm. Every switch to
``vhi`` is a transmission gate (``pfet_01v8_lvt`` 32/0.35 with its well on
``vhi``, ``nfet_01v8_lvt`` 16/0.15), because ``vhi`` runs from about 0.5 V at
slow to 1.3 V at fast. The ``vlo`` switches are ``nfet_01v8_lvt`` 16/0.15. A
half-width dummy on ``vhi`` in antiphase takes up the channel charge of each
PMOS half, and each rail pin carries 2.1 pF of MIM. ``vc`` has no MIM of its
own: the 36 starving gates (0.64 pF) hold it, and with a 20 kOhm ladder they
set a time constant of 14 to 18 ns against 8 ns. R was halved and the
switches widened 1.6 times to hold 2R/64.

``dac_range`` prints the line at every code and every step (design review
R11). The line's delay falls as a power of the gate drive, so the steps grow
towards the top codes at every corner. At slow (clean-clone signoff run,
extracted array) the line runs from 2.698 ns at
code 0 to 3.168 ns at code 31, and steps 28 to 31 are 27.0, 27.4, 31.3 and
32.8 ps, the largest of that corner; at tt the largest is 45.8 ps, from code
30 to 31. At slow the latch and the pair set most of the delay (section
1.3), so a code moves the line least there.

2.3 Start-up
------------

``benches/startup.sp`` ramps VDD and ``ibias`` from zero in 100 ns with the
DAC at code 16 and finds when ``vc`` stays within half a code of its final
value. The trim logic sets trim[4] at the fifth ``clk`` edge after ``rst_n``
is released and takes its first sample 56 ns after the release, so the least
release delay is the settling time less 56 ns.

The first integration's rails took 1.8 to 2.5 us (clean-clone signoff run
of that revision): the supply ramp couples each stage's non-inverting input,
which sits behind about 1 MOhm (``vrep`` may lend each stage only about
0.5 uA), up to near ``vrep``, and the gate capacitance of the 40/4 input pair
(about 0.3 pF effective) with the res_high_po dividers' substrate capacitance
set a time constant near 365 ns. A rail within 5 mV asks ``inp`` within
1.25 mV, because the rail moves by 1 / share of it. The rails were then
changed as follows, each step a design run of ``rail_op`` (``signoff sim``),
at slow where one figure is given and over tt, slow and fast where a range
is given; the other rows' figures are from ``amp_loop`` and ``rail_slope``
in the same steps.

=================================================  ==============  ===========================
Change                                             Start-up (ns)   Other rows
=================================================  ==============  ===========================
40/4 pair, res_high_po dividers (before)           2477
20/2 pair                                          1068            phase margin 42.6 deg
res_xhigh_po on ``inp`` (40/4 pair)                2027            phase margin 70.9 deg
res_xhigh_po and 20/2 pair, cin 0.12 pF            505             phase margin 50.6 deg (fast)
same, ``rrep`` 3.2 MOhm                            329 to 361      pull on ``vrep`` 5.15 % (fast)
same with 10/4 pair                                622 to 695
same with 16/2 pair, cin 0.25 pF                   385 to 451      ``vc`` slope 0.41 % (ff, 125 C)
20/2 pair, cin 0.12 pF, Miller cap 0.31 pF         455 to 474      phase margin 60.0 deg,
                                                                   ``vc`` slope 0.297 %
=================================================  ==============  ===========================

The last line is taken: the two resistors on ``inp`` are res_xhigh_po, whose
substrate capacitance is a sixth of a res_high_po's of the same value, the
pair is 20/2 (L = 2 still holds the ``vc`` slope; 16/2 does not), and the
Miller capacitor grows from 0.23 to 0.31 pF for the phase margin at fast.
The ``startup`` bench then gives a least ``rst_n`` release delay of 441 ns at
slow (design run), and the port table states 1 us.

Known traps on this machine (section ngspice) advises ``res_high_po``,
because ngspice drops ``res_xhigh_po``'s temperature coefficient and its
model can give a false operating point. The two ``res_xhigh_po`` resistors
form the inputs' share with each other, so their own coefficient cancels in
it; against the tap divider, whose Thevenin resistance is 0.7 % of theirs,
the kit's coefficients (-2.47e-3/K for ``res_xhigh_po``, +0.51e-3/K for
``res_high_po``) leave about 2 mV on each rail alike from 27 to 125 C, a
sixth of a code (hand estimate), which no run here can show. ``rail_op``
stops with an error when a rail is out of regulation at its operating point,
so a false operating point does not pass that bench silently; the other
benches have no such check. The figures of the
clean-clone run are in the README's results table.

3 Drawn unit array
==================

``layout/unit_array.py`` draws one row of exactly the schematic's 18 cells
(driver cell, 16 line cells, end dummy) at a pitch of 8.28 um, with every
cell and every tap buffer one instance of the same drawn cell. The three
driver inverters sit at the input end. The kit's ``dfxtp_1`` flip-flops sit
under the 16 line cells' buffers, with a kit tap cell in every column, and
the ``sclk`` tree (``clkbuf_8`` root, four ``clkbuf_2`` leaves) is two
H-trees of met3 bars and met2 drops, so each leaf reaches its four CLK pins
over equal branches. Every tap wire leaves its buffer on met2, jogs once and
drops onto its D pin, with the same shape in every column. The lvt devices
are drawn under LVTN (GDS 125/44), which covers the pair and the starving
devices and leaves 0.50 um to the ``pfet_01v8`` latch. The array measures
157.64 by 22.64 um (``make layout``).

The probed nets (``pd``, ``p16``, ``d0`` to ``d15``, ``clk_leaf0`` to
``clk_leaf3``) are nets of ``unit_array`` itself and are labelled in the top
cell, so the extracted netlist keeps their names.

The array run (``signoff run signoff/kahlin_array.toml`` in the clean clone)
finds no DRC error in KLayout's deck on one thread or in Magic's full rules,
an LVS match, and 3568 um2 of layout. Its planted fault, the end dummy left
out of the layout script, is caught by LVS. The ``array`` testbench bisects
``vc`` (through 10 kOhm) for a 2.0 ns line on the extracted array and takes
the DNL from each tap's arrival at its D pin less ``sclk``'s arrival at the
same flip-flop's CLK pin. The table below gives the result.

=======  ========  ==========  ===========  ===========
Corner   vc (V)    Line (ns)   DNL (LSB)    CPU (s)
=======  ========  ==========  ===========  ===========
tt       0.665     1.999       0.0059       93
slow     0.001     2.641       0.0080       103
fast     1.289     1.999       0.0062       108
=======  ========  ==========  ===========  ===========

``array_dnl`` is met at every corner, but at slow only on the fastest line the
array can make, so the own row ``array_line`` (1.95 to 2.05 ns) misses there
and is listed in ``signoff/pending``.

4 Rows open after three attempts
================================

The attempts on the rows that stay open are listed below. Attempt 1 is the
first cut (``pfet_01v8`` 3.0/0.15 starving devices with bleed devices, rails
at one slope from ``vss``), attempt 2 the all-lvt revision on the schematic
(section 1.2), and attempt 3 the revision with the ``pfet_01v8`` latch on the
drawn array (section 1.3), as run by signoff run.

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
     - code 0 at 2.70 ns at slow; no size of section 1.3 falls below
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

5 Crossings, mismatch and start-up runs
=======================================

``make crossings`` runs each block's shortest bench (``front_end``,
``sampler``, ``dac_switch``, ``rail_op``, ``rail_slope``, ``amp_loop`` and the
drawn array's ``array``) once at the four crossings of the specification's
ranges, with the unit array extracted. It was run again after the rails'
start-up change of section 2.3 (run folder ``build/crossings``, three
workers beside ``make trim-mismatch``). The table below lists the figures;
rows that carry their own supply or temperature points (``vc_slope`` at the
trim points, ``dac_switch_r`` at both supply ends) were run at those points
within each crossing.

==============================  ===========  ===========  ===========  ===========  ===========
Figure                          ss, -40 C,   ff, 125 C,   ff, 125 C,   ss, -40 C,   Limit
                                1.98 V       1.62 V       1.98 V, RC   1.62 V, RC
                                                          high         low
==============================  ===========  ===========  ===========  ===========  ===========
Front-end match (ps)            1.84         2.44         3.53         2.71         10
``sclk`` skew (ps)              0.38         0.43         0.37         0.62         5
Capture errors                  0            0            0            0            0
Switch resistance (Ohm)         94           238          238          94           312
``vc`` time constant (ns)       7.02         5.83         7.76         5.27         10
Phase margin (deg)              79.5         60.6         72.3         66.5         55
Rail headroom (mV)              475          218          354          252          50
Input common mode (V)           0.393        0.411        0.506        0.298        0.35 at 1.62 V
Rail start-up (ns)              468          453          638          295          500
Rails power (mW)                0.247        0.205        0.253        0.200        0.25 at tt
Rail slope error (%)            0.305        0.557        0.528        0.363        2
``vc`` slope error (%)          0.234        0.297        0.291        0.283        0.3
Array line (ns) at the found    1.999        1.999        1.999        2.641        2.0
``vc``
Array DNL (LSB)                 0.0065       0.0061       0.0062       0.0080       0.5
==============================  ===========  ===========  ===========  ===========  ===========

Every block keeps working at the crossings, and at ff, 125 C, 1.62 V (R13)
the rail slope error is 0.557 % and the phase margin 60.6 deg. Three figures
miss where the specification's ranges cross. The rails' start-up takes
638 ns at ff, 125 C, 1.98 V with high resistors and capacitors, against the
500 ns of the ``rail_startup`` row (455 to 474 ns at the sign-off corners);
with the port table's 1 us release delay the first decision still comes
after the rails have settled. The rail amplifiers' input common mode is
0.411 V at ff, 125 C and 1.62 V, above the 0.35 V that the common-mode row
holds at the slow corner's 1.62 V, although the pair keeps 218 mV of
headroom there. The crossing ss, -40 C, 1.62 V with low resistors and
capacitors cannot make a 2.0 ns line on the drawn array, as at slow. All
three are listed in ``signoff/pending``. Before the start-up change the
rails took 1673 to 2703 ns at the crossings.

``make trim-mismatch`` (``trim`` over ten fixed-seed samples at slow and at
fast, run folder ``build/trim_mismatch``, schematic rails and DAC with the
extracted array, design review R16) gives the codes below. The samples run at
the corners' own supplies and temperatures (slow at ss, -40 C, 1.62 V; fast
at ff, 125 C, 1.98 V).

======  ==========================================  ===================  ===================
Corner  Trim code of samples 1 to 10                Line (ns)            Error (ps)
======  ==========================================  ===================  ===================
slow    0, 0, 0, 0, 0, 0, 0, 0, 0, 0                2.671 to 2.706       671 to 706
fast    26, 27, 26, 27, 25, 26, 26, 25, 26, 25      1.949 to 1.999       1.2 to 51.1
======  ==========================================  ===================  ===================

At fast the codes spread over 25 to 27 (one sigma 0.74 of a code) and every
sample trims within 51 ps, so the replica's and the amplifiers' offsets stay
well inside two codes there. At slow every sample ends at code 0 on the
cell's floor, as the nominal run does, so the run shows nothing of the
margin at the low end. The same run's nominal trim points put ff, -40 C at
code 31 (2.003 ns, error 2.9 ps) and ff, 125 C at code 21: the ff, -40 C
point lies at the top of the range with no margin. A sample whose line at
code 31 falls short of 2.0 ns there trims at code 31 with the shortfall as
its error; that point was not run over mismatch. V0hi = 1.00 V (a 0.45 V
span) moved ff, -40 C to code 27 (error 22 ps) and ff, 125 C to code 18,
but raised the error of the ``vc`` slope at code 29 to 0.329 % at ff,
125 C, over the 0.3 % row (design runs of ``trim`` at fast and of
``rail_slope`` at tt, slow and fast). At V0hi = 0.95 V the slope of ``vc``
at code 29 there (1.0531) already exceeds both rails' (1.0528 and 1.0504,
``make crossings``), so the excess comes from the ladder's switches, whose
resistance falls as VDD rises, and a higher ``vhi`` leaves the transmission
gates' NMOS halves less gate drive. That is a reading of the figures, not a
run of the switches alone. V0hi stays at 0.95 V.

``make supply-mismatch`` (``supply`` at tt over five fixed-seed samples, run
once with the rails of section 2.3 and the extracted array, run folder
``build/supply_mismatch``) gives a supply shift of 588 to 602 ps, the same as
the nominal run's, so resistor mismatch in the slopes is not what holds the
row; the cell's own supply dependence is (section 4). ``make supply-codes``
(forced codes 2 to 29 at tt, same rails, run folder ``build/supply_codes``,
design review R1) gives 540 to 599 ps, highest near code 7 and falling to
540 ps at code 29; the line runs from 1.69 ns at code 0 to 2.78 ns at code
31.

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
at least 5.5 ns long with ``stop`` and the falling ``start`` edge inside them; the bench now
keeps ``start`` high and ``stop`` outside the window and sizes each window
from the previous code's line (0.9 ns plus 1.1 times it), which gave the
same delays within 0.25 ps at tt (``signoff sim`` at tt). Those two runs
took 376 and 287 s, but the first shared the eight cores with eight other
runs and the second with fewer, so part of that difference is load. In the
two clean-clone signoff runs of this revision the slow case took 1.74 and
1.13 times the previous revision's, against 1.95 and 1.29 times for
``power``, whose deck did not change: 11 to 12 % less time. ``power`` at
tt, timed the same way but run without signoff's ngspice start-up file (so
its figures were not read), spent 45 to 50 s on each of the first four
transients of its trim search,
because the synthesised logic's netlist is in the circuit throughout. A
parameter cannot take it out of the search: wrapping the logic's instance in
ngspice's ``.if`` makes ngspice evaluate every model of the kit's resistor
and capacitor files, and some of their parameters are undefined at the
typical corner, so the run stops.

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
- The front end and the sampler are the clock-to-``line_in`` delay, the
  clock-to-leaf delay of each of the four ``sclk`` leaves, the flip-flop's
  setup time and its clock-to-Q, each against VDD. The calibration mode's
  front-end delays serve both modes, since ``front_end_match`` holds the two
  modes within 10 ps.
- Flip-flop k takes its D pin's level one setup time before its leaf's
  clock edge. Both edges of ``line_in`` travel with the rising edge's delays.

The ``model`` bench (``scripts/model_bench.py``, decks in
``benches/model``) runs four block runs at its corner through signoff's
header and netlist, with the extracted array: the rails and the DAC at every
code and supply (operating points), the front end, the array and the
``sclk`` match in one calibration sample at each tabulated code (codes 0, 4
to 28 and 31 at 1.80 V, and 0, 8, 16, 24 and 31 at 1.62 and 1.98 V), and a
flip-flop driven by a tap buffer, whose setup time is bisected to 0.6 ps. It
then trims the transistors with the ``trim`` bench's own deck and the model
with the same RTL, both at 1.8 V, and prints the difference of the trimmed
line delays (pd to p16) as ``error_ps``. The table is written in the run
folder and read there.

Each code's sample is a transient of its own, from the operating point,
with ``vc`` fed through 10 kOhm (the ladder's output resistance) and a 10 ps
step limit, as in the ``trim`` bench. A design run at tt
(``build/probe/model_tt``, extracted array) trimmed both at code 12, the
transistors to 2.0327 ns and the model to 2.0317 ns (``error_ps`` 0.996),
in 4 minutes 43 s of CPU.

In the clean-clone signoff run of 939b275 the model agreed with the
transistors within 1.00 ps at tt (both at code 12), 0.59 ps at slow (both
at code 0) and 1.08 ps at fast (both at code 21).

``make histogram`` on that run's tables and tap instants (10^5 hits a run,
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
       (section 1.2)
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
     - Pair 3.0/0.15 and a ``pfet_01v8`` 2.0/0.15 latch (section 1.3).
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
       capacitor (section 2.3): 455 to 474 ns in design runs; the port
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
   * - Two trim points end at the limits of the code range: ff, -40 C at
       code 31 and tt, 125 C at code 0 (clean-clone signoff run, ``trim``)
     - The 0.40 V span reaches 2.0 ns at ff, -40 C only at code 31
       (2.003 ns), and at tt, 125 C code 0 already gives 2.027 ns: the
       spread r of the line over the trim points exceeds what the span
       covers with two codes of margin (section 1.4).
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
