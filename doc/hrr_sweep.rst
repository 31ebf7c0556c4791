.. ---------------------------------------------------------------------------
.. hrr_sweep.rst  behavioural HRR over output resistance and capacitance
.. ---------------------------------------------------------------------------

==================================================
hrm8 behavioural harmonic rejection, datasheet
==================================================

1 Design
========

The behavioural model describes the hrm8 switch core between the
transconductors and the common-gate buffers, with ideal switches. Paths 1 to
3 carry the transconductor currents +5, +7 and +5 times g_u·v_RF, and paths 5
to 7 carry −5, −7 and −5 times g_u·v_RF. Paths 0 and 4 are not built. Each
path has its weight times the output admittance of one unit (1/R_out and an
optional capacitance C_unit) to AC ground. Switch S(i,j) is closed in slot
(j − i) mod 8 of eight 625 ps slots at f_LO = 200 MHz, and LOk lags LO0 by
k·45°. Each buffer input BUFj is the common-gate input 1/g_m,cb to AC ground,
with an optional capacitance C_node to ground, and C_pair lies across BUFj
and BUFj+4. The outputs are the buffer current differences BB0 = CB0 − CB4,
BB1 = CB7 − CB3, BB2 = CB6 − CB2 and BB3 = CB5 − CB1.

The output conductance of the units loads each buffer input in proportion to
the weight staircase, whose second harmonic folds the ripple at 2·f_LO on
the buffer input down to baseband (llaweave architecture, section 2.5, and
hrm8 design review, finding R2). A capacitance on the path nodes loads the
buffer inputs in the same way and, in addition, carries the voltage of one
buffer input to the next at every slot edge. The model holds both effects
and the unit transconductance at each RF frequency. It holds nothing else of
the transistors.

The parameters of the model, their defaults and the options of the sweep
command that set them are given in the following table.

==============================  ======================  ====================
Parameter                       Default                 Option
==============================  ======================  ====================
R_out, per unit                 40 kΩ                   ``--r-out-kohm``,
                                                        ``--point``
C_pair, across each input pair  4 pF                    ``--c-pair-pf``,
                                                        ``--point``
C_unit, per unit                0                       ``--c-unit-ff``
C_node, each input to ground    0                       ``--c-node-ff``
1/g_m,cb                        200 Ω (250 µA)          none
g_u at 220, 620, 1,020 MHz      0.529, 0.543, 0.558 mS  ``--gm-ms``
f_LO, IF                        200 MHz, 20 MHz         none
==============================  ======================  ====================

The values of g_u are those of the second transconductor prototype
(llaweave architecture, section 2.3). The measured values of the sizing
study can be given through ``--gm-ms`` when that study exists.

The model returns the complex IF current of BB0 to BB3 per volt of RF
amplitude for RF tones at 220, 620 and 1,020 MHz. HRR3 and HRR5 are the
fundamental response over the harmonic response of the same output, taken
as the worst of BB0 and BB2, as the switch core benches define them.

2 Method
========

The model is ``llaweave/analysis/hrr_model.py``. In each slot every path
node is merged with the buffer input that its closed switch joins it to,
which leaves a linear network of eight nodes that changes at each slot edge.
The periodic steady state for an RF input exp(jωt) is solved exactly, with no
time step and no truncated harmonic series. Inside a slot the nodes without
capacitance are eliminated, and a congruence transform turns the remaining
node equations into independent first-order modes, which are integrated in
closed form. At a slot edge the charge of each new node is the sum of the
charges that its capacitor terminals held, so a path capacitance shares its
charge with the buffer input it joins. One LO period gives an affine map of
the mode amplitudes whose fixed point is the steady state, and the IF phasor
of each output is the closed-form Fourier integral over one period.

The sweep is made by the following command. It prints the HRR3 and HRR5 of
every point of the grid and the figures of one chosen point. It exits with
status 1 when HRR3 at the chosen point is under 42 dB and with status 2 on a
missing or garbled option.

.. code-block:: sh

   python3 scripts/hrr_sweep.py [--r-out-kohm 10,20,40,80]
       [--c-pair-pf 1,2,4,8] [--point 40,4] [--c-unit-ff 0] [--c-node-ff 0]
       [--gm-ms 0.529,0.543,0.558]

The default sweep of 16 points and the chosen point took 1.4 s of wall time
(``time python3 scripts/hrr_sweep.py``). Every command in this document was
run from the root of the project with ``PYTHONPATH`` set to it, on a machine
with 8 cores (AMD EPYC) that other processes shared. The ngspice runs used
ngspice 45 on one thread (``OMP_NUM_THREADS=1``).

3 Results
=========

3.1 Sweep
---------

The HRR3 and HRR5 of the default sweep (``python3 scripts/hrr_sweep.py``,
which passed) are given in the following table, as HRR3 / HRR5 in dB with
C_unit = 0 and the g_u of section 1.

===============  ==============  ==============  ==============  ==============
R_out per unit   C_pair 1 pF     2 pF            4 pF            8 pF
===============  ==============  ==============  ==============  ==============
10 kΩ            33.52 / 44.83   36.90 / 47.03   41.33 / 49.67   44.92 / 51.12
20 kΩ            38.12 / 48.08   41.22 / 49.60   44.59 / 50.98   46.59 / 51.56
40 kΩ            41.84 / 49.97   44.27 / 50.85   46.32 / 51.48   47.22 / 51.71
80 kΩ            44.41 / 50.92   45.99 / 51.38   47.06 / 51.66   47.45 / 51.76
===============  ==============  ==============  ==============  ==============

At 4 pF per pair, HRR3 crosses 42 dB between 11.2 kΩ per unit (41.97 dB,
exit status 1) and 11.3 kΩ (42.02 dB, exit status 0), from
``python3 scripts/hrr_sweep.py --point 11.2,4`` and ``--point 11.3,4``. At
1 pF per pair, 40 kΩ per unit is not enough.

3.2 Point of the plan
---------------------

The figures of the plan's point (40 kΩ per unit, 4 pF per pair) are given in
the following table. They come from the same run as section 3.1, which
passed.

===========================================  ==============
Figure                                       Value
===========================================  ==============
BB0 at 220 MHz                               3,483.06 µA/V
BB0 at 620 MHz                               16.830 µA/V
BB0 at 1,020 MHz                             9.293 µA/V
HRR3                                         46.32 dB
HRR5                                         51.48 dB
===========================================  ==============

Without the tilt of g_u (``--gm-ms 0.529,0.529,0.529``) the same point gives
46.54 dB and 51.94 dB.

3.3 Path capacitance
--------------------

HRR3 falls quickly with capacitance on the path nodes. The results at the
plan's point for several values of C_unit are given in the following table.
They come from ``python3 scripts/hrr_sweep.py --c-unit-ff C`` with C as in
the first column.

=================  ==========  ==========  ============
C_unit per unit    HRR3        HRR5        Exit status
=================  ==========  ==========  ============
0                  46.32 dB    51.48 dB    0
2 fF               45.75 dB    50.89 dB    0
5 fF               44.98 dB    50.07 dB    0
10 fF              43.84 dB    48.85 dB    0
20 fF              41.98 dB    46.85 dB    1
=================  ==========  ==========  ============

The wiring of the drawn switch core alone puts 17.60 to 18.81 fF on each
5-unit path node and 24.21 fF on each 7-unit path node, about 3.5 fF per
unit (hrm8 switch core datasheet, section 3). The junctions of the switches,
the drains of the transconductor units and the coupling capacitors add to
this, and their sum is not known yet.

3.4 Design point
----------------

The transconductor sizing study (hrm8 transconductors datasheet) gives the
unit's own figures, measured by ``python3 scripts/gm_sizing.py --out DIR
--candidate design``: 0.6019, 0.6188 and 0.6506 mS at 220, 620 and
1,020 MHz at tt, an output resistance of 49.70 kΩ per unit at its least
corner (ff and −40 °C) and an output capacitance of 16.85 fF per unit at
tt (16.83 to 16.96 fF over the corners). A second run of the same bench
with the output admittance taken at 200 MHz instead of 1 MHz gave 16.85 fF
per unit as well. With these figures the sweep is given in the following
table, from the command below, which ``make check`` runs. The switch
junctions, the path wiring and the coupling capacitors are still left out.

.. code-block:: sh

   python3 scripts/hrr_sweep.py --gm-ms 0.6019,0.6188,0.6506 \
       --c-unit-ff 16.85 --r-out-kohm 10,20,40,49.7,80 \
       --c-pair-pf 1,2,4,8 --point 49.7,4

==============  ==============  ==============  ==============  ==============
R_out per unit  1 pF            2 pF            4 pF            8 pF
==============  ==============  ==============  ==============  ==============
10 kΩ           32.27 / 39.89   35.17 / 42.50   39.29 / 45.90   43.09 / 48.58
20 kΩ           35.38 / 41.42   37.96 / 43.90   41.45 / 46.81   44.37 / 49.01
40 kΩ           37.24 / 42.22   39.51 / 44.58   42.51 / 47.22   44.91 / 49.19
49.7 kΩ         37.62 / 42.38   39.81 / 44.71   42.70 / 47.29   45.00 / 49.22
80 kΩ           38.20 / 42.63   40.27 / 44.91   42.99 / 47.41   45.14 / 49.27
==============  ==============  ==============  ==============  ==============

At the chosen point, 49.7 kΩ and 4 pF, HRR3 is 42.70 dB and HRR5 47.29 dB,
so the 42 dB bound holds with 0.70 dB to spare. The unit's own output
capacitance costs 3.9 dB of HRR3 there (46.61 dB without it), more than
its output resistance does (43.40 dB with no output conductance), and
doubling the buffer input capacitance to 8 pF recovers 2.3 dB.
Since the path wiring adds about 3.5 fF per unit and the switches and
coupling capacitors more, the margin at 4 pF is small.

4 Comparisons
=============

4.1 Staircase by hand
---------------------

With R_out infinite and g_u the same at every frequency, every path current
reaches its buffer input whole, and the pair capacitance filters all tones
at the same IF. HRR is then that of the 5:7:5 staircase. The command
``python3 scripts/hrr_sweep.py --r-out-kohm inf --c-pair-pf 4 --point inf,4
--gm-ms 0.529,0.529,0.529`` gives 47.82 dB and 52.26 dB. By hand, the sine
coefficients of the staircase are (2/8)(7 + 7 + 4·5·0.707107) = 7.035534 and
(2/8)(4·5·0.707107 − 14) = 0.035534, and the hold ratio at the third
harmonic is 3·sin(22.5°)/sin(67.5°) = 1.242641, which gives
20·log10(7.035534/0.035534 · 1.242641) = 47.820 dB. The fifth harmonic gives
52.257 dB in the same way. The same run gives 3,555.72 µA/V at BB0, and by
hand 0.529 mS · 7.035534 · sin(π/8)/(π/8) · 1/\|1 + j·2π·20 MHz·200 Ω·8 pF\|
= 0.529 mS · 6.856095 · 0.980380 = 3,555.72 µA/V.

With the g_u of section 1 the same point gives 47.59 dB and 51.79 dB, which
is 20·log10(0.543/0.529) = 0.227 dB and 20·log10(0.558/0.529) = 0.464 dB
under the staircase. The tests hold all four output phasors of this point to
the slot-map model of the design (``llaweave/slotmap.py``) within 1e−3 and
the gain to the hand figure within 1e−6.

4.2 ngspice with ideal switches
-------------------------------

``python3 scripts/hrr_check.py --out DIR`` writes the same circuit as an
ngspice deck from the template ``tests/cases/hrr/hrr_check.sp`` for each of
the three tones and compares the twelve output phasors and HRR3 and HRR5
with the model. The
deck has 48 voltage-controlled switches (1 mΩ on, 1 TΩ off) driven by slot
pulses whose 1 ps edges cross the threshold at the slot edges, a 1 ps step,
50 ns of settling and a 50 ns window, sampled between the slot edges. The
check fails when a response differs by more than 0.05 dB or 0.2°, or HRR by
more than 0.1 dB. The results of one run at each of four points are given in
the following table. Each run passed.

=====================================  ============  ============  ==========
Point (options)                        HRR3 model,   HRR5 model,   Largest
                                       ngspice       ngspice       difference
=====================================  ============  ============  ==========
``--r-out-kohm 40 --c-pair-pf 4``      46.32, 46.32  51.48, 51.48  0.006 dB,
                                                                   0.043°
``--r-out-kohm 10.6 --c-pair-pf 2``    37.31, 37.31  47.31, 47.30  0.005 dB,
                                                                   0.024°
``--r-out-kohm inf --c-pair-pf 0``     47.59, 47.59  51.79, 51.79  0.000 dB,
                                                                   0.000°
``--c-unit-ff 10 --c-node-ff 50``      43.86, 43.86  48.87, 48.87  0.000 dB,
                                                                   0.001°
=====================================  ============  ============  ==========

The three ngspice runs of each point took 7 to 11 s of CPU time in all. The
test of the check also runs the point of the last row, and it runs the check
against a model with half the pair capacitance, which fails it.

4.3 Error term of the plan
--------------------------

The plan estimates the error as Y_u·1.58·\|Z_cb(2·f_LO)\|. The sweep command
prints it as ``plan_error_pct``, with 1.58 taken from the weights (the
second-harmonic coefficient of the held staircase of \|w\|, 1.75 ·
sin(π/4)/(π/4) = 1.5756) and Z_cb as 1/g_m,cb in parallel with twice C_pair,
which a differential signal sees. The model's error, printed as
``model_error_pct``, is the change in the ratio of BB0's third-harmonic
response to its fundamental from the same network without output admittance.
Both figures and the HRR3 of the plan and of the model are given in the
following table. They come from ``python3 scripts/hrr_sweep.py --point
10.6,2`` (exit status 1) and ``python3 scripts/hrr_sweep.py``.

=============  ============  ============  ==========  ==========  ==========
Point          Plan's term   Model error   HRR3, plan  HRR3,       HRR3,
                                                       model       flat g_u
=============  ============  ============  ==========  ==========  ==========
10.6 kΩ, 2 pF  1.324 %       1.119 %       35.7 dB     37.31 dB    37.53 dB
40 kΩ, 4 pF    0.190 %       0.163 %       42.8 dB     46.32 dB    46.54 dB
=============  ============  ============  ==========  ==========  ==========

The design review gives 1.4% for the first point, with 92 Ω for \|Z_cb\| where
this computation has 89.1 Ω. The model's error is 85% and 86% of the plan's
term, so the term is a fair estimate of the size of the error. The HRR3
figures of the plan are lower than the model's by 1.6 dB and 3.5 dB. The
error does not add to the residue of the staircase (0.406%) in phase. Added
in phase, the plan's terms would give 35.2 dB and 44.5 dB by hand, so the
42.8 dB of the plan does not follow from its term either.

4.4 Drawn switches
------------------

The switch-phase bench of the switch core (hrm8 switch core datasheet,
section 4) has the same stand-ins at the plan's point, 10 µA per unit at
every RF frequency and the transistor switches. It was run once at each tone
on the schematic netlist and on the extracted netlist with wire resistance,
with the following commands for the harmonic H of 1, 3 and 5, after
``make``.

.. code-block:: sh

   python3 scripts/switch_phase.py spice/hrm8_sw.spice --out build/sps/hH \
       --harmonic H
   python3 scripts/switch_phase.py build/merged/hrm8_sw.spice \
       --out build/sp/hH --harmonic H

The model with the same flat current (``python3 scripts/hrr_sweep.py --gm-ms
0.01,0.01,0.01``) is set beside them in the following table. The runs at the
fundamental passed their phase check.

==========================================  ============  =========  =========
Switches                                    BB0, 220 MHz  HRR3       HRR5
==========================================  ============  =========  =========
ideal (model)                               65.84 µA      46.54 dB   51.94 dB
schematic hrm8_sw                           64.04 µA      43.82 dB   49.54 dB
extracted with wire resistance              63.75 µA      42.42 dB   48.70 dB
==========================================  ============  =========  =========

At the plan's point the transistor switches and their wiring cost 2.7 dB and
4.1 dB of HRR3, more than the 1.3 dB that the output resistance costs in the
model (47.82 dB to 46.54 dB with flat g_u). The model leaves out the switch
resistance, the capacitance of the switches and wiring, and the 30 ps edges
of the bench.

5 Limits of the model
=====================

The model does not contain the switch resistance, the LO edges or their
non-overlap gap, or the coupling capacitors between the transconductors and
the path nodes. The transconductors are linear, with one g_u at each RF
frequency, and all units are equal, so mismatch is not modelled. The 42 dB
bound of the sweep is a design target for the model at the plan's point and
not a row of the specification, whose HRR rows are judged by the conv bench.

6 Tests
=======

``tests/test_hrr_model.py`` holds the staircase point of section 4.1, the
plan's term of section 4.3 by hand, the exit status at 11.2 and 11.3 kΩ, the
worst of BB0 and BB2 in both orders, and garbled or missing options and
model inputs, which must fail. It also checks that swapping BB1 and BB3,
pairing CBj with CBj+4 the other way round or reversing the LO order turns
the sense of rotation of the outputs, and it runs the ngspice check of
section 4.2 at one point.
