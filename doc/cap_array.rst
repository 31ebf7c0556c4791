.. ---------------------------------------------------------------------------
.. cap_array.rst  MIM capacitor array and the hrm8 capacitor cells
.. ---------------------------------------------------------------------------

==============================================
MIM capacitor array, datasheet
==============================================

1 Design
========

The capacitor array draws several capacitors from identical kit MIM units
around one centroid. Every unit is one kit cmim device (the SG13_dev cmim
PCell of ``unit_w_nm`` by ``unit_l_nm``), so the schematic and Magic's
extraction both carry one cap_cmim for every unit. A capacitor is a number of
units between a plus net, which is the top plate (TopMetal1), and a minus
net, which is the bottom plate (Metal5). Two capacitors may share nets, so a
capacitor that is split into two halves of opposite orientation is written
as two capacitors with the nets exchanged.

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
==============  =========================================================  ==============================

A capacitor with both plates on one net is refused, and so is a name used
twice. Two checks of the plan are reported under the fields
``capacitors, unit_w_nm, unit_l_nm, dummies``. The first refuses a set that
no grid places on one centroid (two capacitors of a single unit each). The
second refuses a set whose rows hold more top-plate nets than the TopMetal2
tracks that fit over a unit (section 4). A cell of more than 40,000 µm² is
refused as well, as for the other primitives.

Every dummy unit has both plates on ``dummy_net``, which becomes a port of
the cell. Floating dummies are not drawn. With ``dummies = 0`` the filler
slots of the grid stay empty, so the cell has no dummy net.

3 Placement
===========

The placement is the unit array's (common-centroid unit array, section 3).
Slots carry doubled offsets from the array centre, a capacitor of an even
count takes mirrored pairs, and odd counts take the centre slot or a triple
with its mirror. Every capacitor's offsets therefore sum to zero. Filler
slots lie on the outermost mirrored pairs. Every grid up to 15 rows is tried
at the fewest columns that place the units, and the outline of least area
is drawn, preferring outlines at most twice as long as they are wide.

4 Layout
========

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
0.83 µm, and 4 µm lies between them and the nets of another capacitor, which
took the extracted coupling between GM2 and PATH1 of hrm8_cc from 37.3 fF
(trunks all 0.83 µm apart) to 3.5 fF. Each trunk
runs up to the top edge of the cell, where its pin is labelled on Metal5.
The outline is the drawn extent.

5 Ports
=======

The ports are the capacitor nets in natural order (IN2 before IN10), then the
dummy net when dummies are drawn. The pin of every port is a 0.62 µm by
1 µm box on Metal5 at the top edge. The xschem symbol puts the nets that are
only ever bottom plates on the right and all others on the left.

6 Sweep and sign-off
====================

The sweep ``tests/cases/sweep/cap_array.toml`` is written by
``tests/cases/sweep/make_cap_array.py``. Its sets are given in the following
table, with the grid and area from the plan and the area that signoff
reported (``signoff run signoff/hrm8.toml --only drc,lvs,pex,lef,rebuilt``).

=========  ================  ==============  ==============  =======  ========  ========  =========
Set        W x L (µm)        Capacitors      Units           Dummies  Grid      Area µm²  MIM share
=========  ================  ==============  ==============  =======  ========  ========  =========
least      1.14 x 1.145      1               1               0        1 x 1     61.9      0.021
mim_g      56.25 x 100       1               1               0        1 x 1     6,563.8   0.857
u32        5 x 5             1               32              0        8 x 4     3,241.2   0.247
c8         5 x 20            8               2 each          0        4 x 4     10,186.9  0.157
d2         5 x 10            2               2 each          2 rings  8 x 5     6,089.0   0.328
mid        3.005 x 12        3 (shared)      3, 5, 4         1 ring   7 x 5     4,810.6   0.262
=========  ================  ==============  ==============  =======  ========  ========  =========

The set least is the smallest unit that the kit allows (1.14 µm wide and
1.3053 µm²), and mim_g is the largest (5,625 µm² with the 100 µm side). The
set mid has capacitors A (X to Y), B (Y to X) and C (Z to Y), so two of them
share both nets in opposite orientation and all three share Y. Every set
passed drc, lvs, pex and lef on a scratch configuration of the six sets
(``signoff run build/capsweep.toml --only drc,lvs,pex,lef``) in 9.1 s of
wall time (8 s of drc, 1 s of lvs, 1 s of pex). The sets are signed off in
``signoff/hrm8.toml`` as one ``[[cell]]`` table each, on Magic's netlist.

LVS compares each unit's plate order. A copy of the cap_mid netlist with the
plates of one B unit exchanged failed lvs (``signoff run build/capneg.toml
--only lvs``), which reported the cap_cmim areas of A and B as 144.24 and
144.24 µm² in the schematic against 108.18 and 180.3 µm² in the layout.

The own check ``python3 scripts/own_checks.py --only ratio`` traces the nets
of every drawn MIM from Metal5 to TopMetal2, counts the units of every
(top-plate net, bottom-plate net) pair with the dummies, compares the unit
size, and requires each capacitor's MIM-area centroid to lie within 5 nm of
that of all of them. It passes on the six sets and the three cells.

7 Cells of hrm8
===============

7.1 Values and areas
--------------------

The three cells are drawn from the tables ``cin_caps``, ``cbb_caps`` and
``cc_caps`` of ``design/hrm8.toml``. Values are computed by hand at
1.5 fF/µm² and 0.04 fF/µm of perimeter, the kit's cap_cmim model at tt, as
``1.5 w l + 0.08 (w + l)`` fF for a unit of w by l µm. Areas are the ones
that signoff reported in the run of section 6. The MIM share is the MIM
area over the cell area.

=========  ================  ==========  ===========================  ====================  =========  ==========  =========
Cell       Unit W x L (µm)   Unit (fF)   Units                        Capacitor             Grid       Area µm²    MIM share
=========  ================  ==========  ===========================  ====================  =========  ==========  =========
hrm8_cin   33.195 x 20       1,000.11    4 a capacitor, halves of 2   4.0004 pF             4 x 4      14,918      0.712
hrm8_cbb   10.965 x 6        100.04      4 a capacitor, halves of 2   0.4002 pF             8 x 2      3,185.9     0.330
hrm8_cc    6.955 x 28.5      300.16      5, 7, 5, 5, 7, 5             1.501, 2.101 pF       5 x 7      22,246      0.303
=========  ================  ==========  ===========================  ====================  =========  ==========  =========

One input capacitor was also simulated. An ngspice AC run at 1 MHz of the
committed ``spice/hrm8_cin.spice`` with ``cornerCAP.lib cap_typ``, IN0
driven and the other seven inputs held at ground, gave 4.000422 pF from IN0,
against 4.00044 pF by hand for the four units of CIN0
(``tests/test_cap_array.py::test_input_capacitor_against_the_kit_model``).
The kit's cap_bcs and cap_wcs corners scale the area term by 0.9 and 1.1, so
an input capacitor is about 3.6 pF at cap_bcs.

Each buffer input capacitor and each baseband capacitor is split into two
halves of opposite orientation, so that both of its nets carry the Metal5
plates of two units. CIN0 is CIN0A (top plate on IN0, bottom on IN4) and
CIN0B (top plate on IN4, bottom on IN0), and likewise for the other three
and for CBB0 to CBB3. The eight halves of a cell share one centroid, so the
four capacitors match each other. The baseband value of 0.4 pF is a
placeholder until the buffer sizing sets it, and the unit size and counts
are the two numbers and the counts of the ``cbb_caps`` table.

In hrm8_cc each of the six capacitors has its top plate on the
transconductor output GMi and its bottom plate on the switch node PATHi,
which is the low-impedance side. The 34 units sit on a 5 by 7 grid whose
centre slot is left empty. The units of all six share one centroid, so the
5:7:5 ratios are set by unit counts of one size.

The layouts of hrm8_cin and hrm8_cc are shown below, with Metal5 in blue,
the MIM in ochre, TopMetal1 in green and TopMetal2 in red. Each figure was
made by ``klayout -zz -r scripts/cap_figure.py -rd gds=build/gds/CELL.gds
-rd cell=CELL -rd out=doc/figures/CELL.png -rd width=900``.

.. figure:: figures/hrm8_cin.png
   :width: 100%

   hrm8_cin, 172.0 by 86.7 µm, with the trunks of the four input pairs at
   the right edge.

.. figure:: figures/hrm8_cc.png
   :width: 60%

   hrm8_cc, 113.7 by 195.6 µm, with room for three channel tracks below
   each row.

7.2 Ports
---------

The ports of the three cells are given in the following table. Every pin is
on Metal5 at the top edge of its cell.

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

The three cells draw nothing at Metal4 or below (``tests/test_cap_array.py::
test_nothing_drawn_under_metal5`` checks the drawn layers of the sweep). They
can therefore be placed over hrm8_gm and hrm8_cb, whose wiring stays at
Metal4 and below. They cannot be placed over the Metal5 straps of hrm8_sw,
and not over the VCG capacitor of hrm8_bias, which uses Metal5 and
TopMetal1 itself. The MIM of the three cells adds up to 18,414 µm², more
than the 15,261 µm² of hrm8_gm and hrm8_cb together, and the cells measure
40,350 µm². The plan's area budget (llaweave architecture, section 2.5)
therefore does not close with these cells over hrm8_gm and hrm8_cb alone.

8 Wiring capacitance
====================

The wiring capacitance of each cell's extraction (capacitance only) is given
in the following table, as ``python3 scripts/cap_coupling.py
build/extracted/CELL.spice`` printed it from ``signoff extract``. Own pairs
are the nets that a capacitor joins, where the wiring adds to the
capacitor. Other pairs couple nets of different capacitors.

=========  ==========================  ==================================  ================================
Cell       To the substrate (fF)       Own pairs (fF)                      Largest other pairs (fF)
=========  ==========================  ==================================  ================================
hrm8_cin   13.5 (IN4) to 28.8 (IN5)    30.6 (IN1-IN5) to 49.3 (IN0-IN4)    19.7 (IN3-IN4), 19.7 (IN5-IN6),
                                                                           19.5 (IN1-IN2), 19.1 (IN0-IN7)
hrm8_cbb   3.5 (OUT4) to 8.0 (OUT5)    20.0 to 22.5                        4.2 (OUT2-OUT7), 3.9 (OUT5-OUT6)
hrm8_cc    10.7 (GM1) to 33.9 (PATH2)  39.2 (CC3) to 54.1 (CC2)            15.1 (GM2-GM7), 11.6 (GM2-GM6),
                                                                           10.7 (GM6-GM7), 10.2 (GM1-GM6)
=========  ==========================  ==================================  ================================

The two nets of an input pair differ by 0.3 fF (IN0, IN4) to 7.2 fF (IN1,
IN5) to the substrate. The plates are equal by construction, and the
difference comes from the tracks and trunks. In hrm8_cc the largest
coupling between two transconductor outputs is 15.1 fF, 0.7% of the 2.1 pF
capacitor, and it comes from the TopMetal2 tracks of different outputs that
run side by side over a row. Its effect on HRR3 and HRR5 has not been
simulated.

9 Limits
========

The sweep is the only part of the range that is signed off in CI. Every row
has the same pitch, set by the row with the most nets, and each track runs
from its leftmost connection to its trunk over the units of other
capacitors. With many nets and small units the TopMetal2 pitch of 4 µm
dominates the area, so hrm8_cc, with twelve nets, uses 30% of its area for
MIM. Placing each capacitor's units in fewer rows, or sharing one pad gap
between two columns, would raise that share, and neither is drawn. The
placement spreads each capacitor over the array for matching, not for the
fewest nets in a row.
