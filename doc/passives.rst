.. ---------------------------------------------------------------------------
.. passives.rst  loads, capacitors, baseband pole and floorplan of hrm8
.. ---------------------------------------------------------------------------

=====================================
hrm8 loads and capacitors, datasheet
=====================================

1 Design
========

The passives of hrm8 are four cells. ``hrm8_rl`` holds the eight load
resistors R_L from VDD to the buffer drains OUT0 to OUT7. ``hrm8_cin`` holds
the four capacitors across the buffer input pairs, which absorb the LO-rate
current pulses and keep the shared path impedance small at 3·f_LO.
``hrm8_cbb`` holds the four baseband capacitors across the output pairs.
``hrm8_cc`` holds the six coupling capacitors between the transconductor
outputs and the switch-path nodes, 0.3 pF for each transconductor unit. The
pairs follow the baseband outputs of the top, BB0 = CB0 − CB4, BB1 = CB7 −
CB3, BB2 = CB6 − CB2 and BB3 = CB5 − CB1.

The loads are drawn by the resistor array and the capacitors by the MIM
capacitor array, whose layouts, parameters and sweeps are given in their own
datasheets (resistor array and load cell datasheet, MIM capacitor array
datasheet). This datasheet gives the cells' values at the passive corners,
their matching, the baseband pole that they set with the buffers, and their
place in the floorplan.

The cells and their contents are given in the following table.

==========  ==========================================  ==========  ========
Cell        Contents                                    Area µm²    Layers
==========  ==========================================  ==========  ========
hrm8_rl     8 rppd loads, 2 segments of 1 × 2.84 µm     255.1       M1–M3
hrm8_cin    4 × 4.0 pF, halves of one 2.0 pF unit       12,233      M5–TM2
hrm8_cbb    4 × 0.10 pF, halves of one 50 fF unit       542.35      M5–TM2
hrm8_cc     5, 7, 5, 5, 7, 5 units of 0.3 pF            8,076       M5–TM2
==========  ==========================================  ==========  ========

The areas are signoff's ``CELL.area_um2`` figures of ``signoff run
signoff/hrm8.toml``. Every cell passes drc, lvs, pex and lef there and is
signed off on Magic's capacitance-only netlist.

2 Ports
=======

The ports of the four cells are given in the following table.

==========  ================================================================
Cell        Ports
==========  ================================================================
hrm8_rl     VDD, OUT0 to OUT7, VSS (the p-tap ring and the rppd body)
hrm8_cin    IN0 to IN7, the buffer inputs
hrm8_cbb    OUT0 to OUT7, the buffer outputs
hrm8_cc     GM1, GM2, GM3, GM5, GM6, GM7 (transconductor side, top plates)
            and PATH1, PATH2, PATH3, PATH5, PATH6, PATH7 (switch-path side,
            bottom plates)
==========  ================================================================

3 Values at the passive corners
===============================

3.1 Bench
---------

``scripts/passive_values.py`` runs ``benches/passive_values.sp`` on each
cell's extraction (``build/extracted/CELL.spice``) at the three corners of
the specification that carry the three passive corners: tt (typical, 27 °C),
ss_hot (worst-case passives, 85 °C) and ff_cold (best-case passives,
−40 °C). Every port is held by a source. For the loads VDD is at 1.2 V and
every OUTk at 0.8 V, the budget's 0.4 V drop, and each load is read from the
current of its OUTk source. For a capacitor one plate is driven with 1 V AC
at 10 MHz and every other port held at 0 V, and the capacitor is the
imaginary part of the current into its other plate over ω. Each capacitor is
run from both plates, and the two readings must agree within 0.5%. The
current into the driven plate, less the coupled part, is the plate's other
capacitance, to ground and to every other net. ``make check`` runs it as::

    python3 scripts/passive_values.py --out build/benches/passive_values \
        --samples 40

3.2 Values
----------

The values from that run are given in the following table. Every load and
every capacitor of one size reads the same figure to the digits shown.

=====================  ===========  ===========  ===========
Element                tt           ss_hot       ff_cold
=====================  ===========  ===========  ===========
R_L (each of 8)        1,599.30 Ω   1,755.50 Ω   1,449.68 Ω
CIN0 to CIN3           4.0122 pF    4.4120 pF    3.6124 pF
CBB0 to CBB3           0.1023 pF    0.1122 pF    0.0925 pF
CC1, CC3, CC5, CC7     1.5056 pF    1.6546 pF    1.3566 pF
CC2, CC6               2.1076 pF    2.3162 pF    1.8990 pF
=====================  ===========  ===========  ===========

At ss_hot the loads read 9.8% over tt and the capacitors 10.0%, and at
ff_cold 9.4% and 10.0% under. The other capacitance on each port at tt,
which the wiring of the cell adds, is given in the following table.

==========  ==============================================================
Cell        Other capacitance on each port at tt
==========  ==============================================================
hrm8_cin    25.09 to 26.35 fF on every IN port
hrm8_cbb    3.51 to 3.69 fF on every OUT port
hrm8_cc     8.79 to 12.32 fF on the GM ports, 13.63 to 19.44 fF on the
            PATH ports (bottom plates)
==========  ==============================================================

3.3 Hand values
---------------

The bench compares each element at tt with a hand value from the elements
of the extracted netlist, and fails when they differ by more than 2% for a
load or 10% for a capacitor. A load segment is 70 Ω·µm of heads over its
width plus 260 Ω per square over a body whose electrical width is the drawn
width plus 12 nm (the kit subcircuit's 6 nm and its model card's xw), so
one load is 2 × (70 + 260 × 2.84/1.012) Ω = 1,599.29 Ω, against 1,599.30 Ω
from the bench. The squares alone at 260 Ω give 1,476.8 Ω, 7.7% low. A MIM
unit is 1.5 fF/µm² of area plus 0.04 fF/µm of perimeter. The hand values
and the bench's readings are given in the following table.

==========  ============  ============  ==========
Element     Hand          Bench (tt)    Difference
==========  ============  ============  ==========
R_L         1,599.29 Ω    1,599.30 Ω    +0.00%
CIN0        4.0013 pF     4.0122 pF     +0.27%
CBB0        0.1000 pF     0.1023 pF     +2.33%
CC1         1.5000 pF     1.5056 pF     +0.37%
CC2         2.1000 pF     2.1076 pF     +0.36%
==========  ============  ============  ==========

The extracted capacitors read higher than the MIM alone by the wiring that
joins their two nets, which is largest in proportion on the small baseband
capacitors. The capacitor bound of 10% lets that wiring pass and still fails
on a factor of 2.

4 Matching
==========

4.1 Loads
---------

The bench's ``--samples 40`` runs the loads 40 more times at tt with the
kit's mismatch library (``res_typ_mismatch``, ``.option seed=1`` to 40). A
single load then moves with a sigma of 0.691%, and the difference of the two
loads of a pair with a sigma of 0.899% (RL5/RL1), 0.935% (RL0/RL4), 1.007%
(RL6/RL2) and 1.025% (RL7/RL3). A pair's difference moves the gain of its
output and not its harmonic rejection, because the two buffers of a pair
carry the odd harmonics in opposite phase (resistor array and load cell
datasheet, section 3.2).

4.2 Capacitors
--------------

The drawn geometry gives the four input capacitors the same value to the
0.1 fF that the bench prints (4.0122 pF at tt), so their systematic spread
is under 0.003%. The two nets of a pair see other capacitance of 25.09 to
26.35 fF, a difference of up to 1.18 fF between the two sides of a pair
(CIN3). The coupling capacitors read 0.30112 and 0.30109 pF per
unit for the five- and seven-unit capacitors, a spread of 0.009% per unit,
so the 5:7:5 ratio holds to 0.01% in the drawn geometry.

The kit's mismatch model draws every cap_cmim unit apart with a relative
sigma of 0.01/sqrt(A) for a unit of A µm². The bench prints the sigma of
each capacitor from its units. It is 0.019% for an input capacitor, so the
difference of two input capacitors has a sigma of 0.027%, and 0.032% and
0.027% for the five- and seven-unit coupling capacitors. The rows placement
of the capacitor cells cancels no gradient across the cell (MIM capacitor
array datasheet), and no gradient figure is measured.

5 Baseband pole
===============

5.1 Bench
---------

``scripts/bb_pole.py`` runs ``benches/bb_pole.sp`` with the buffers and the
bias from the extractions of hrm8_cb and hrm8_bias, and the loads, input
capacitors and baseband capacitors from the extractions of hrm8_rl,
hrm8_cin and hrm8_cbb. Each input pair takes a differential 1 A AC current,
as the switch paths give it, and the pole of an output pair is the
frequency where its differential transimpedance falls to 0.7071 of its
value at 1 MHz. Besides the buffers, the outputs carry the loads and
hrm8_cbb and nothing else. The bench runs the five corners of the
specification and the four crossings of the buffer bench, and fails when a
pole at tt lies under the 60 MHz of the plan's budget (llaweave
architecture, section 2.5). ``make check`` runs it as::

    python3 scripts/bb_pole.py --out build/benches/bb_pole \
        --netlist build/extracted/hrm8_cb.spice \
        --bias-netlist build/extracted/hrm8_bias.spice

The baseband pole, the conversion gain and the rows of the specification are
given with BB0 to BB3 loaded by hrm8_cbb alone. A further load from the next
stage lowers both the pole and the gain.

5.2 Poles
---------

The least pole of the four outputs in each run is given in the following
table, from the command above and from the same command with
``--without-cbb``, which leaves the baseband capacitors out.

=============  =================  ===================
Run            With hrm8_cbb      Without hrm8_cbb
=============  =================  ===================
tt             65.64 MHz (BB0)    70.10 MHz (BB0)
ss_hot         50.83 MHz (BB0)    53.96 MHz (BB0)
ff_cold        88.29 MHz (BB0)
sf             64.93 MHz (BB0)
fs             66.56 MHz (BB0)
ss_cold        64.55 MHz (BB0)
ff_hot_low     67.96 MHz (BB0)
ss_hot_bcs     65.39 MHz (BB0)    68.66 MHz (BB0)
ff_cold_wcs    67.90 MHz (BB0)
=============  =================  ===================

The greatest pole at tt is 67.62 MHz (BB2), so the four outputs differ by
2.0 MHz. The low-frequency transimpedance is 3,062.9 Ω at tt, and the input
pair's resistance 506.5 Ω.

5.3 Choice of the baseband capacitor
------------------------------------

The pole is set mostly at the buffer inputs, by the 4 pF across each input
pair against the buffers' input resistance. Without any baseband capacitor
the pole is 70.10 MHz at tt and 53.96 MHz at ss_hot, so no baseband
capacitor keeps 60 MHz at ss_hot, where the buffers' transconductance is
lowest and the capacitors are largest. The baseband capacitor is therefore
sized for the plan's budget at tt alone, with room left for the wiring of
the top. At 0.10 pF the pole at tt is 65.64 MHz. The first drawn cell, at
the 0.40 pF of a prototype at review (commit 7b1e967), gave 50.82 MHz at tt
on the same bench. The 20 MHz IF loses 0.62 dB to a single pole at
50.83 MHz, the least of the corners.

5.4 Hand estimate
-----------------

The bench estimates the pole at tt by hand from two real poles, the input
pair's resistance from the same run against the input capacitor, and
2·R_L against the baseband capacitor. It gives 77.57 MHz against 65.64 MHz
from the run (−15.4%), and 78.53 MHz against 70.10 MHz without the
baseband capacitors. The estimate leaves out the buffers' own input and
drain capacitance, so it reads high. The bench fails when the two differ by
more than 25%, which still fails on a factor of 2 in the input capacitor or
the loads.

6 Area and floorplan
====================

6.1 Area
--------

The drawn cells of hrm8 and the metals that each uses are given in the
following table, with signoff's areas. The MIM capacitor cells use Metal5
and above only, so they can sit over a cell whose wiring stays at Metal4 and
below. The kit's MIM rules (MIM.a to MIM.h) name only MIM, Metal5, TopMetal1
and TopVia1, so nothing in them forbids MIM over such a cell.

==========  ============  ======================  ===========================
Cell        Area µm²      Metals used             MIM over it
==========  ============  ======================  ===========================
hrm8_sw     1,673         Metal1 to Metal5        no, its Metal5 phase straps
hrm8_gm     12,173        Metal1 to Metal4        yes
hrm8_cb     3,088         Metal1 to Metal4        yes
hrm8_bias   6,788         Metal1 to TopMetal1     no, its own MIM and Metal5
hrm8_rl     255           Metal1 to Metal3        yes
hrm8_cin    12,233        Metal5 to TopMetal2
hrm8_cbb    542           Metal5 to TopMetal2
hrm8_cc     8,076         Metal5 to TopMetal2
==========  ============  ======================  ===========================

The cells drawn so far take 44,828 µm² side by side, of which the
capacitor cells take 20,851 µm². hrm8_cin is drawn to the outline of
hrm8_gm (114.8 × 106.5 µm over 114.2 × 106.6 µm), so the two stacked take
one box of 12,235 µm². hrm8_cc is one row of 287.3 × 28.1 µm and covers the
144.9 × 21.3 µm of hrm8_cb, and hrm8_cbb (542 µm²) can lie over hrm8_rl
(255 µm²) or beside it. With the LO drivers at the plan's 1,500 µm², the
footprints add up to 30,814 µm² (hrm8_sw 1,673, hrm8_gm with hrm8_cin
12,235, hrm8_cb with hrm8_cc 8,076, hrm8_bias 6,788, hrm8_rl with hrm8_cbb
542, LO drivers 1,500), which leaves 9,186 µm² (30% of the footprints) for
the top wiring, the spacing and the block ring against the 40,000 µm²
limit. No floorplan of the top is drawn yet, so the area row of the
specification stays open.

hrm8_cc is drawn in one row in path order (CC1, CC2, CC3, CC5, CC6, CC7).
In two rows, CC2 lay over CC6 and their transconductor nodes coupled by
4.7 fF. The two carry opposite signs, and a model of the review put that
coupling at 2 dB of HRR3 (design review, finding C3). In one row the only
neighbours of opposite sign are CC3 and CC5, and every neighbouring pair
couples by 2.5 fF (``python3 scripts/cap_coupling.py
build/extracted/hrm8_cc.spice``).

6.2 Stacking trials
-------------------

``scripts/stack_trial.py`` centres one cell on another, flattens the two
into one top cell, keeps the upper cell's nets apart by a prefix on its pin
labels, and writes a schematic of the two subcircuits and a sign-off
configuration in its output folder. Each trial was run once outside CI as::

    python3 scripts/stack_trial.py --base hrm8_gm --over hrm8_cin \
        --out $PWD/build/stack_hrm8_gm_hrm8_cin
    signoff run build/stack_hrm8_gm_hrm8_cin/stack.toml --only drc,lvs,pex

and likewise for the other pairs. The trials and the coupling that the
extraction of each puts between the upper cell's nets and the signal nets
of the lower cell (supplies left out) are given in the following table.
Every trial passed drc, lvs and pex.

=================  ==========================================================
Trial              Largest coupling onto the upper cell's nets
=================  ==========================================================
hrm8_cin over      12.9 fF from the pMOS source gate bias PB onto IN0,
hrm8_gm            3.5 fF from RFP onto IN6, 3.2 fF from RFN onto IN2; 6.8 to
                   32.0 fF of signal nets in all on one IN port
hrm8_cc over       13.4 fF from PB onto PATH2, 5.2 fF from RFP onto PATH6;
hrm8_gm            41.8 fF of signal nets in all on PATH6 (the two-row cell)
hrm8_cc over       7.6 fF from VCG onto PATH3; under 0.1 fF on any GM port
hrm8_cb
hrm8_cbb over      under 0.5 fF on any OUT port, from VCG and IN2
hrm8_cb
=================  ==========================================================

A path node that couples to an RF gate takes a current that the
transconductor's weight does not set, and the switches then mix it with
that path's weight. The 5.2 fF from RFP onto PATH6 is 6.5 µS at 200 MHz,
0.15% of the 4.2 mS of the seven-unit side, in quadrature. The coupling
capacitors are therefore better placed over the buffers, where they meet
only VCG, which the bias cell holds with its own capacitor, and the input
capacitors over the transconductors, where an RF gate reaches a buffer
input after the switches and is not mixed. The effect of either coupling on
HRR3 and HRR5 needs the conv bench.
