.. ---------------------------------------------------------------------------
.. cap_array.rst  MIM capacitor array and the hrm8 capacitor cells
.. ---------------------------------------------------------------------------

==============================================
MIM capacitor array, datasheet
==============================================

1 Design
========

The capacitor array draws several capacitors from identical kit MIM units,
either around one centroid or as groups in rows. Every unit is one kit cmim device (the SG13_dev cmim
PCell of ``unit_w_nm`` by ``unit_l_nm``), so the schematic and Magic's
extraction both carry one cap_cmim for every unit. A capacitor is a number of
units between a plus net, which is the top plate (TopMetal1), and a minus
net, which is the bottom plate (Metal5). Two capacitors may share nets, so a
capacitor that is split into two halves of opposite orientation is written
as two capacitors with the nets exchanged.

The field ``placement`` chooses between the two placements. The centroid
placement (the default) spreads every capacitor's units over one common
centroid and routes each unit to TopMetal2 tracks. The rows placement draws
each capacitor as one unbroken group of units in a row, which is much
smaller, and is meant for capacitors that need equal units but no common
centroid (section 3.2).

The array uses Metal5, TopMetal1, TopMetal2 and the vias TopVia1 and TopVia2
only, besides the MIM and the PCell's own Vmim. Nothing is drawn at Metal4 or
below, so that a capacitor cell can be placed over a cell whose wiring stays
at Metal4 and below. The cell is drawn by
``klayout -zz -r scripts/draw.py`` from a design table or from a sweep file
whose first line is ``primitive = "cap_array"``, and its symbol, schematic
and netlist are written by ``python3 scripts/views.py`` with the kit's
``sg13g2_pr/cap_cmim.sym``.

2 Parameters
============

The fields of ``CapArray`` and their ranges are given in the following
table. A set outside them is refused with an error that names the field.

==============  =========================================================  ==============================
Field           Range                                                      Refused as
==============  =========================================================  ==============================
name            a cell name                                                name
device          cap_cmim (nokit and transistors are refused)               device
unit_w_nm       1,140 to 100,000 nm on the 5 nm grid (MIM.a)               unit_w_nm
unit_l_nm       1,140 to 100,000 nm on the 5 nm grid (MIM.a)               unit_l_nm
unit area       1.30 to 5,625 µm² (MIM.f, MIM.g)                           unit_w_nm, unit_l_nm
capacitors      1 to 8 entries of [name, units, plus, minus]               capacitors, capacitors[k]
units           1 to 32 a capacitor, at most 64 in all                     capacitors[k].units
dummies         0 to 2 rings of dummy units around the array                dummies
dummy_net       a net name that is no capacitor net                        dummy_net
placement       centroid (the default) or rows                             placement
rows            0 (the default) with centroid, 1 or 2 with rows            rows
==============  =========================================================  ==============================

A capacitor with both plates on one net is refused, and so is a name used
twice. Two checks of the plan are reported under the fields
``capacitors, unit_w_nm, unit_l_nm, dummies``. The first refuses a set that
no grid places on one centroid (two capacitors of a single unit each). The
second refuses a set whose rows hold more top-plate nets than the TopMetal2
tracks that fit over a unit (section 4). A cell of more than 40,000 µm² is
refused as well, as for the other primitives.

The rows placement draws no dummies, so a rows set with ``dummies`` other
than 0 is refused under ``dummies``. A net that lies on two capacitors must
belong to two neighbouring entries of opposite orientation (two halves), or
the set is refused under ``capacitors``. Halves are joined by a bridge that
needs a unit of at least 4.72 µm in length, and a shorter unit is refused
under ``unit_l_nm``. A set whose halves cannot be spread over the rows asked
for (one pair on two rows) is refused under ``rows``.

Every dummy unit has both plates on ``dummy_net``, which becomes a port of
the cell. Floating dummies are not drawn. With ``dummies = 0`` the filler
slots of the grid stay empty, so the cell has no dummy net.

3 Placement
===========

3.1 Centroid
------------

The centroid placement is the unit array's (common-centroid unit array, section 3).
Slots carry doubled offsets from the array centre, a capacitor of an even
count takes mirrored pairs, and odd counts take the centre slot or a triple
with its mirror. Every capacitor's offsets therefore sum to zero. Filler
slots lie on the outermost mirrored pairs. Every grid up to 15 rows is tried
at the fewest columns that place the units, and the outline of least area
is drawn, preferring outlines at most twice as long as they are wide.

3.2 Rows
--------

In the rows placement each entry of ``capacitors`` is one group of units
side by side, 0.6 µm apart (MIM.b). The entries fill the rows in table
order. With two rows the table is cut where the longer row is shortest,
never between two halves. Two neighbouring entries of opposite orientation
(CIN0A with IN0 on top and CIN0B with IN4 on top) are joined as halves. The
order of the table therefore sets the surroundings of every capacitor, and
hrm8_cin lists its halves as A B B A along each row, so that every input
capacitor has one half at a row end and one inside.

The units of one capacitor are not spread, so a linear gradient across the
cell moves the capacitors against each other. The kit gives a random sigma
of 0.01/sqrt(area) per unit, which is 0.03% for a 0.3 pF unit, and no
gradient figure was measured here.

4 Layout
========

4.1 Centroid placement
----------------------

Units stand on a grid of pitch ``unit_w_nm`` + 5.38 µm across and at least
``unit_l_nm`` + 1.84 µm up. The drawn TopMetal1 top plate extends 0.1 µm
beyond the MIM, or further on a unit under 1.9 µm, so that a TopVia2 fits on
it with 0.5 µm around it. The Metal5 bottom plate is the PCell's, 0.6 µm
beyond the MIM (MIM.c).

Each row has horizontal TopMetal2 tracks (2 µm wide at a 4 µm pitch) over its
units, one for each net of the row. A unit's top plate takes a TopVia2 to
the track of its plus net where that track crosses it. The bottom plate
reaches with a Metal5 tab into the column gap on its right, where a
TopVia1, a 1.9 µm TopMetal1 pad and a TopVia2 lift it to the track of its
minus net. The gap is as wide as that pad plus 1.64 µm of TopMetal1 space on
each side (TM1.b), which keeps the pad 0.6 µm or more from every MIM (MIM.e).
When a row holds more nets than the tracks over it, the bottom-plate nets
take further tracks in a channel below the row, and every row is given the
same pitch. A top-plate net must have a track over the row, so a short unit
with many top-plate nets in a row is refused.

The tracks run right to a field of vertical Metal5 trunks (0.62 µm wide),
one for each net, where a TopVia1, a TopMetal1 pad and a TopVia2 join each
track to its trunk. The nets that a capacitor joins stand side by side at
0.86 µm, which leaves the 0.24 µm space that rule M5.e asks beside a line
wider than 0.39 µm, and 4 µm lies between them and the nets of another
capacitor, which took the extracted coupling between GM2 and PATH1 of
hrm8_cc from 37.3 fF (with every trunk 0.83 µm from the next, at a 0.21 µm
space) to 3.5 fF. Each trunk
runs up to the top edge of the cell, where its pin is labelled on Metal5.
The outline is the drawn extent.

4.2 Rows placement
------------------

The units of a group share one Metal5 sheet, 0.6 µm beyond the outer MIM
edges, and one TopMetal1 sheet that covers the PCell's top plates and the
gaps between them, 0.1 µm beyond the MIM (or more on a unit under 1.9 µm).
A 2 µm TopMetal2 strap runs along the middle of the group with one TopVia2
on every unit. Groups that share no net stand 1.84 µm apart, which is the
1.64 µm TopMetal1 space (TM1.b) and the two sheets' overhang, and leaves
the straps 2.04 µm apart (TM2.b). A group of one unit under 2.2 µm wide keeps
less than 0.1 µm of its MIM beyond the strap, and the gap then grows to
keep 2 µm between the straps. The two rows stand 1.84 µm apart, which is the TopMetal1
space and the two sheets' overhang.

Two halves stand 3.49 µm apart and are joined by a bridge in two bands. In
the lower band the left group's TopMetal1 reaches over a Metal5 tab of the
right group's sheet, and one TopVia1 joins them. The upper band mirrors it,
so the right group's top plate meets the left group's bottom plate. The gap
is set by the Metal5 space (0.21 µm), the TopVia1 enclosures (0.1 µm in
Metal5, 0.42 µm in TopMetal1) and the 1.64 µm TopMetal1 space to the far
sheet. The tab is 1 µm high, so it runs beside the left group's sheet for
exactly 1 µm, and the 0.24 µm space of rule M5.e, which applies over a run
of more than 1 µm, does not bind it. Each band is 1.64 µm high and the
bands stand 1.64 µm apart, so the unit must be at least 4.72 µm long.

Every net has one pin, on the first group that carries it. The top-plate
net leaves by a 2 µm TopMetal2 stub from the group's strap, and the
bottom-plate net by a 1 µm Metal5 stub from the group's sheet. The stubs of
the lower row run to the bottom edge and those of the upper row to the top
edge, 1 µm beyond the Metal5 sheets, where the pins are labelled. The outline
is the drawn extent, and nothing is drawn at Metal4 or below.

5 Ports
=======

The ports are the capacitor nets in natural order (IN2 before IN10), then the
dummy net when dummies are drawn. In the centroid placement the pin of every
port is a 0.62 µm by 1 µm box on Metal5 at the top edge. In the rows
placement a top-plate pin is a 2 µm by 1 µm box on TopMetal2 and a
bottom-plate pin a 1 µm by 1 µm box on Metal5, at the bottom edge for the
lower row and at the top edge for the upper row. The xschem symbol puts the nets that are
only ever bottom plates on the right and all others on the left.

6 Sweep and sign-off
====================

The sweep ``tests/cases/sweep/cap_array.toml`` is written by
``tests/cases/sweep/make_cap_array.py``. Its sets are given in the following
table, with the grid and area from the plan and the area that signoff
reported (``signoff run signoff/hrm8.toml``).

========== ================  ==============  ==============  =======  ========  ========  =========
Set        W x L (µm)        Capacitors      Units           Dummies  Grid      Area µm²  MIM share
========== ================  ==============  ==============  =======  ========  ========  =========
least      1.14 x 1.145      1               1               0        1 x 1     62.1      0.021
mim_g      56.25 x 100       1               1               0        1 x 1     6,566.9   0.857
u32        5 x 5             1               32              0        8 x 4     3,243.4   0.247
c8         5 x 20            8               2 each          0        4 x 4     10,218.0  0.157
d2         5 x 10            2               2 each          2 rings  8 x 5     6,094.7   0.328
mid        3.005 x 12        3 (shared)      3, 5, 4         1 ring   7 x 5     4,816.3   0.262
rows_least 1.14 x 1.145      1               1               0        1 row     7.8       0.167
rows_u32   5 x 5             1               32              0        1 row     1,294.6   0.618
rows_c8    5 x 5             8 (4 pairs)     2 each          0        2 rows    788.4     0.507
rows_mid   3.005 x 12        3 (1 pair)      3, 3, 4         0        2 rows    729.5     0.494
========== ================  ==============  ==============  =======  ========  ========  =========

The set least is the smallest unit that the kit allows (1.14 µm wide and
1.3053 µm²), and mim_g is the largest (5,625 µm² with the 100 µm side). The
set mid has capacitors A (X to Y), B (Y to X) and C (Z to Y), so two of them
share both nets in opposite orientation and all three share Y. The four
rows sets use the rows placement with 1 and 2 rows, 1 to 8 capacitors and 1
to 32 units, and rows_c8 and rows_mid carry bridged halves. Before the
rows placement was added, the first six sets passed drc, lvs, pex and lef
on a scratch configuration of their own
(``signoff run build/capsweep.toml --only drc,lvs,pex,lef``) in 9.1 s of
wall time (8 s of drc, 1 s of lvs, 1 s of pex). All ten sets and the three
cells then passed drc, lvs, pex, lef and rebuilt in the whole configuration
(``signoff run signoff/hrm8.toml --only drc,lvs,pex,lef,rebuilt``), which
took 140 s of drc. The sets are signed off in ``signoff/hrm8.toml`` as one
``[[cell]]`` table each, on Magic's netlist.

LVS compares each unit's plate order. A copy of the cap_mid netlist with the
plates of one B unit exchanged failed lvs (``signoff run build/capneg.toml
--only lvs``), which reported the cap_cmim areas of A and B as 144.24 and
144.24 µm² in the schematic against 108.18 and 180.3 µm² in the layout.

The own check ``python3 scripts/own_checks.py --only ratio`` traces the nets
of every drawn MIM from Metal5 to TopMetal2, counts the units of every
(top-plate net, bottom-plate net) pair with the dummies, compares the unit
size. In the centroid placement it requires each capacitor's MIM-area
centroid to lie within 5 nm of that of all of them. In the rows placement it
requires instead that the units of each capacitor share one bottom edge and
stand ``unit_w_nm`` + 0.6 µm apart, with no unit missing between them, so
each capacitor is one unbroken group in one row. It passes on the ten sets
and the three cells.

7 Cells of hrm8
===============

7.1 Values and areas
--------------------

The three cells are drawn in the rows placement from the tables
``cin_caps``, ``cbb_caps`` and ``cc_caps`` of ``design/hrm8.toml``. Values
are computed by hand at 1.5 fF/µm² and 0.04 fF/µm of perimeter, the kit's
cap_cmim model at tt, as ``1.5 w l + 0.08 (w + l)`` fF for a unit of w by
l µm. Areas are the ones that signoff reported
(``signoff run signoff/hrm8.toml --only drc,lvs,pex,lef,rebuilt``). The MIM
share is the MIM area over the cell area. They are given in the following
table.

=========  ================  ==========  ===========================  ====================  ========  ==========  =========
Cell       Unit W x L (µm)   Unit (fF)   Units                        Capacitor             Rows      Area µm²    MIM share
=========  ================  ==========  ===========================  ====================  ========  ==========  =========
hrm8_cin   26.2 x 50.75      2,000.63    2 a capacitor, halves of 1   4.0013 pF             2 x 4     12,233      0.870
hrm8_cbb   5.875 x 5.57      50.00       2 a capacitor, halves of 1   0.1000 pF             2 x 4     542.35      0.483
hrm8_cc    7.65 x 25.91      300.00      5, 7, 5, 5, 7, 5             1.500, 2.100 pF       1 x 6     8,076       0.834
=========  ================  ==========  ===========================  ====================  ========  ==========  =========

The unit shapes of hrm8_cbb and hrm8_cc were chosen by computing the
planned outline over unit widths at the unit value (``cap_plan.outline_nm``)
and keeping the two-row outline of least area. That search was made with
plain gaps of 2 µm, before the gap was cut to the 1.84 µm that the rules
allow, and it was not repeated. The input capacitor's unit is instead
shaped so that hrm8_cin takes the outline of hrm8_gm, over which it is
meant to lie (114.8 × 106.5 µm against 114.2 × 106.6 µm), with each unit at
least 2.000 pF. hrm8_cc is drawn in one row in path order, so that CC2 and
CC6, whose transconductor nodes carry opposite signs, are not neighbours.
In two rows CC2 lay over CC6, and their TopMetal1 sheets coupled by 4.7 fF
across the row gap (design review, finding C3). The baseband cell is set by
its gaps and stubs, since its eight units hold only 262 µm² of MIM.

Each buffer input capacitor and each baseband capacitor is split into two
halves of opposite orientation, so that both of its nets carry one Metal5
plate. CIN0 is CIN0A (top plate on IN0, bottom on IN4) and CIN0B (top plate
on IN4, bottom on IN0), and likewise for the other three and for CBB0 to
CBB3. The lower row holds CIN0A, CIN0B, CIN1B and CIN1A, the upper row
CIN2A, CIN2B, CIN3B and CIN3A, and the baseband cell follows the same
order. In hrm8_cc each of the six capacitors has its top plate on the
transconductor output GMi and its bottom plate on the switch node PATHi,
which is the low-impedance side. CC1, CC2 and CC3 stand in the lower row
and CC5, CC6 and CC7 in the upper row.

The values of the extracted cells were measured by
``python3 scripts/passive_values.py --out build/benches/passive_values
--cells hrm8_cin,hrm8_cbb,hrm8_cc``, which drives one plate of each
capacitor in ngspice on ``build/extracted/CELL.spice`` and passed at tt,
ss_hot and ff_cold. The values at tt are given in the following table, with
the capacitance of each port to everything else.

=========  ===========================  =========================  ======================
Cell       Capacitor at tt (pF)         Other capacitance (fF)     Against the hand value
=========  ===========================  =========================  ======================
hrm8_cin   4.0101 to 4.0102             26.0 to 26.9               +0.24%
hrm8_cbb   0.1023 (all four)            3.5 to 3.7                 +2.33%
hrm8_cc    1.5056 (CC1, 3, 5, 7),       11.0 (GM) to 23.1 (PATH)   +0.36 to +0.37%
           2.1076 (CC2, 6)
=========  ===========================  =========================  ======================

The four input capacitors differ by at most 0.1 fF, the printed
resolution (a spread of 0.000%), and the four baseband capacitors print
equal. Per unit, the coupling
capacitors are 0.30112 pF (1.5056 pF over 5) and 0.30109 pF (2.1076 pF over
7), which differ by 0.01%. At ss_hot and ff_cold an input capacitor is
4.4100 and 3.6104 pF. The layout before the rows placement gave 4.03 to
4.05 pF for the input capacitors and a unit spread of 0.46% (hrm8_cin) and
0.82% (hrm8_cc).

One input capacitor was also simulated from the schematic. The test
``tests/test_cap_array.py::test_input_capacitor_against_the_kit_model``
drives IN0 of the committed ``spice/hrm8_cin.spice`` at 1 MHz with
``cornerCAP.lib cap_typ`` and the other seven inputs held at ground, and
requires the two units of CIN0 within 0.1% of the hand value of
4.0005 pF.

The layouts of hrm8_cin and hrm8_cc are shown below, with Metal5 in blue,
the MIM in ochre, TopMetal1 in green and TopMetal2 in red. Each figure was
made by ``klayout -zz -r scripts/cap_figure.py -rd gds=build/gds/CELL.gds
-rd cell=CELL -rd out=doc/figures/CELL.png -rd width=900``.

.. figure:: figures/hrm8_cin.png
   :width: 100%

   hrm8_cin, 114.8 by 106.5 µm, with the bridges between the halves and the
   pin stubs at the top and bottom edges.

.. figure:: figures/hrm8_cc.png
   :width: 100%

   hrm8_cc, 287.3 by 28.1 µm, in one row.

7.2 Ports
---------

The ports of the three cells are given in the following table. The pins
stand at the bottom edge for the lower row and at the top edge for the
upper row, top plates on TopMetal2 and bottom plates on Metal5.

=========  ====================================================  =====================================
Cell       Ports, in subcircuit order                            Capacitors
=========  ====================================================  =====================================
hrm8_cin   IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7                       CIN0 IN0-IN4, CIN1 IN7-IN3,
                                                                 CIN2 IN6-IN2, CIN3 IN5-IN1
hrm8_cbb   OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7               CBB0 OUT0-OUT4, CBB1 OUT7-OUT3,
                                                                 CBB2 OUT6-OUT2, CBB3 OUT5-OUT1
hrm8_cc    GM1 GM2 GM3 GM5 GM6 GM7 PATH1 PATH2 PATH3 PATH5       CCi from GMi (top plate) to PATHi
           PATH6 PATH7                                           (bottom plate), i = 1, 2, 3, 5, 6, 7
=========  ====================================================  =====================================

7.3 Placement over other cells
------------------------------

The three cells draw nothing at Metal4 or below
(``tests/test_cap_array.py::test_rows_layers_and_outline_of_the_cells``
checks the drawn layers of the three cells, and
``test_nothing_drawn_under_metal5`` those of the sweep). They can therefore
be placed over hrm8_gm and hrm8_cb, whose wiring stays at Metal4 and below.
They cannot be placed over the Metal5 straps of hrm8_sw, and not over the
VCG capacitor of hrm8_bias, which uses Metal5 and TopMetal1 itself. The
three cells measure 20,851 µm² and hold 17,638 µm² of MIM. The area sum of
the block and the stacking trials are given in the hrm8 loads and
capacitors datasheet, section 6.

8 Wiring capacitance
====================

The wiring capacitance of each cell's extraction (capacitance only) is given
in the following table, as ``python3 scripts/cap_coupling.py
build/extracted/CELL.spice`` printed it after ``make``. Own pairs are the
nets that a capacitor joins, where the wiring adds to the capacitor. Other
pairs couple nets of different capacitors.

=========  ==========================  ==================================  ================================
Cell       To the substrate (fF)       Own pairs (fF)                      Largest other pairs (fF)
=========  ==========================  ==================================  ================================
hrm8_cin   15.3 (IN2) to 16.9 (IN0)    10.9 (every pair)                   4.8 (IN1-IN2, IN3-IN4),
                                                                           4.4 (IN0-IN6, IN1-IN3, IN2-IN4)
hrm8_cbb   1.3 (OUT4) to 1.6 (OUT0)    2.3 (every pair)                    1.4 (OUT0-OUT6, OUT1-OUT3,
                                                                           OUT2-OUT4, OUT5-OUT7)
hrm8_cc    5.1 (GM3) to 14.6 (PATH2)   5.5 (CC1) to 7.6 (CC2)              2.5 (GM1-GM2, GM2-GM3, GM3-GM5,
                                                                           GM5-GM6, GM6-GM7)
=========  ==========================  ==================================  ================================

The centroid layout gave 15.1 fF between GM2 and GM7 and about 20 fF between
input pairs, from TopMetal2 tracks of different nets that ran side by side
over every row. In the rows placement every net stays over its own group.
In the one-row hrm8_cc every neighbouring pair of transconductor nodes
couples by 2.5 fF, 0.12% of the 2.1 pF capacitor, and only CC3 and CC5 are
neighbours of opposite sign. Its effect on HRR3 and HRR5 has not been
simulated on the mixer.

9 Limits
========

The sweep is the only part of the range that is signed off in CI. The
centroid placement gives every row the same pitch, set by the row with the
most nets, so with many nets and small units the TopMetal2 pitch of 4 µm
dominates its area. The rows placement has at most two rows, since every
group needs an edge for its pins, and it joins only neighbouring halves of
opposite orientation. It cancels no gradient between capacitors, so it
suits capacitors that need equal units and no common centroid.
