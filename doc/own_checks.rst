.. ---------------------------------------------------------------------------
.. own_checks.rst  guard-ring, ratio, centroid, sine-law and space checks
.. ---------------------------------------------------------------------------

===========================
llaweave own layout checks
===========================

1 Checks
========

The sign-off does not judge guard rings, unit ratios, centroids or the sine
law of the weights, and its drc does not report the space rules beside wide
metal lines between separate lines, so llaweave checks them on the drawn GDS
with KLayout's database module (``llaweave/checks.py``). The command
``python3 scripts/own_checks.py`` runs them on every cell of
``design/hrm8.toml`` and of every sweep, and ``make check`` runs it after
the sign-off. It
prints one PASS or FAIL line for each cell and check, and exits with status
1 when any check fails or any input cannot be read.

The checks are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - Check
     - Method
     - Fails when
   * - guard ring
     - Region operations on Activ, pSD and NWell. The tap shapes that
       enclose a hole are the ring, and the gates must lie in its hole. A
       p-tap is Activ under pSD and guards gates on Activ without pSD. An
       n-tap is Activ in NWell without pSD and guards gates on Activ under
       pSD.
     - no tap encloses a hole (the ring is open or missing), more than
       one does, the ring has more than one hole, the cell has no gate, or
       a gate lies outside the hole
   * - unit ratio
     - KLayout's MOS extraction with nets joined from poly to Metal5 and
       named by the pin labels. Devices are grouped by their gate net and
       the unordered pair of their other two nets, so a mirrored unit stays
       in its group (design review, finding R4).
     - a group has another finger count than its parameter set gives, a
       finger of another size, or a group is drawn that the set does not
       hold
   * - centroid
     - The gate-area centroid of each group that a primitive matches,
       against that of all of them.
     - a centroid lies more than 5 nm from the array's
   * - sine law
     - The weight of each path is read from the units of its switches in
       the extraction.
     - no single scale a puts every weight within half a unit of
       a·\|sin(2πi/N + φ0)\|
   * - space
     - The space rules beside wide lines of the kit's rule table, with the
       values of the table below. The wide part of a metal is what is left
       after an opening by half the rule's width, and every edge of the
       metal is measured against it by projection, without shielding.
     - an edge lies closer than the rule's space to a wide part, over a
       parallel run longer than the rule's run

The switch array asks for no shared centroid, because a switch's threshold
mismatch only moves its edge (llaweave architecture, section 3). Its groups
are judged by their counts. The unit array's groups are judged by their
counts and their centroids, with the dummies and fillers as one more group
on the ring net that is counted but not matched. pMOS units under an n-tap
ring are extracted as PMOS from Activ under pSD. The sine law is
hrm8's, so it judges the weighted arrays of ``design/hrm8.toml``. The sweep
holds weights that follow no law on purpose, and its cells are judged for
ring and ratio only.

The transconductor cell hrm8_gm holds nMOS and pMOS blocks, so each block's
ring is judged in its own cell, and the feed resistors' ring must hold the
rppd bodies (PolyRes) instead of gates. Its devices are read at the top
level, once as nMOS and once as pMOS, where a device of the other kind is
read as tap with its channel cut out. Its internal nets (REP, PB and the
source nodes) carry no label, so each is named by a probe on its Metal4
channel track, and a probe that finds no wire or a net of another name fails
the check. The groups of every array are judged against the transistor
netlist of the block, and the dummies of the arrays under one kind of ring
are judged by their total.

The bias cell hrm8_bias is judged in the same way against the transistor
netlist of the bias cell. The ring of its capacitor block must hold the MIM
(36/0) instead of gates. Each sink's ratio to the reference diode is read
from the layout as the sink's drawn gate area over the reference's, and it
must equal the ratio of sink units to reference units (25/2) within one part
in a million.

The rules of the space check are given in the following table. Each
applies where a line is wider than the given width and runs beside the
space for more than the given length.

.. list-table::
   :header-rows: 1
   :widths: 22 22 18 18 20

   * - Rule
     - Layers
     - Space
     - Width over
     - Run over
   * - M1.e, M1.f
     - Metal1
     - 0.22, 0.6 µm
     - 0.3, 10 µm
     - 1, 10 µm
   * - Mn.e, Mn.f
     - Metal2 to Metal5
     - 0.24, 0.6 µm
     - 0.39, 10 µm
     - 1, 10 µm
   * - TM2.bR (recommended)
     - TopMetal2
     - 5 µm
     - 5 µm
     - 50 µm

The signoff drc runs the kit's KLayout deck, which measures each of these
rules between a metal and its own wide part with shielding. The layout of
``tests/cases/checks/make_wide_space.py`` holds one pair of lines 10 nm
under the space of each rule of the table, and the kit's ``run_drc.py``
(``--run_mode flat --no_density``) reported no error on it, while the space
check reports every pair. On the layouts of commit eb06c27, whose centroid
capacitor sets had 0.21 µm between 0.62 µm Metal5 trunks, the signoff drc
passed all 101 cells (``signoff run signoff/hrm8.toml --only drc``), and the
measurement of the space check found 15 spaces of 0.21 µm in six cells of
the capacitor sweep. The space check therefore stands beside the sign-off
for these rules.

A resistor array (hrm8_rl and the sets of the resistor-array sweep) is
judged for ring and ratio. Its ring must be one closed p-tap ring that holds
every rppd body (PolyRes). Its ratio check counts the PolyRes bodies and
requires each to be a box of the set's width and length, and the count to be
the planned number of segments and dummies. The kit's LVS leaves resistor
bodies out of its comparison, so a segment of the wrong size is found here
only.

2 Tests
=======

The test ``tests/test_checks.py`` draws small unit arrays and rings with
``tests/cases/checks/make_layout.py`` and holds each check to its limit. A
ring with a gap of one 5 nm grid step fails, and so do a missing ring, a gate
outside the ring and a missing or garbled GDS. A common-centroid row of
alternately mirrored units passes. One unit moved between two groups fails
in both directions, and unequal groups are judged in both orders. Moving two
units of one group by 20 nm puts each centroid exactly 5 nm from the array's
and passes, and 40 nm (10 nm) fails. Weights of 4.5 and 5.5 on a law of 1
and 1 pass at exactly half a unit, and 4.49 with 5.52 fail, in both orders.

The same test holds the space check to each limit on Metal2 lines 5 µm
high. Lines 0.4 µm wide fail at 0.235 µm and pass at 0.24 µm, lines 0.39 µm
wide pass at 0.23 µm and 0.4 µm lines fail, and a narrow line beside a wide
one passes over a run of exactly 1 µm and fails over 1.01 µm. Two spaces of
0.21 and 0.23 µm give a least space of 0.21 µm in both orders. Two 0.4 µm
lines 0.21 µm apart give the space and its centre, (0.505, 2.5) µm, as
worked out by hand, and the two wide arms of one U-shaped line fail. The
Metal1, 10 µm and TopMetal2 rules are held at their space limits in the same
way, the layout of ``tests/cases/checks/make_wide_space.py`` gives exactly
one problem for each of the eleven rules, and a missing or garbled GDS
fails.

The test ``tests/test_gm_cell.py`` judges the drawn hrm8_gm. Its groups read
against a block of 5, 5 and 5 units fail with 7 units drawn, and against
7, 7 and 7 units with 5 drawn. A probe off every wire, a probe on the RFN
track named RFP, a gap in the feed ring and a ring that holds no resistor
body fail. A group 5 nm from its array's centroid passes, and 6 nm fails on
either side.

The test ``tests/test_bias_cell.py`` judges the drawn hrm8_bias. Its groups
read against a set of 24 sink units fail with 25 drawn, and its sinks read
against a ratio of 12 fail with 12.5 drawn. A ratio one unit of gate area too
high or too low fails for either of two sinks, and a missing reference or
sink fails. A gap in the capacitor's ring fails, and so does the pMOS ring
judged as a ring that must hold a MIM.

3 Planted faults
================

Two planted faults of the plan (llaweave architecture, section 5.5) and
one of the space check are entries of ``signoff/hrm8.toml``. Signoff applies
each patch to a copy of the project, rebuilds the GDS that the patch touches
(``make gds``, or the capacitor-array sweep) and runs the check. The faults
are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Fault
     - Patch
     - Caught by
   * - guard_ring_open
     - ``tests/faults/guard_ring_open.patch`` cuts a 0.2 µm gap into the
       bottom side of every ring
     - the guard-ring check on hrm8_sw
   * - switch_weight_7_to_5
     - ``tests/faults/switch_weight_7_to_5.patch`` draws the switches of
       path 2 with 5 units instead of 7
     - the sine-law check on hrm8_sw
   * - cap_trunk_space
     - ``tests/faults/cap_trunk_space.patch`` draws the centroid capacitor
       array with 0.21 µm between its 0.62 µm Metal5 trunks
     - the space check on cap_c8 (M5.e, eight spaces)

The same switch-weight patch cannot fail the typical HRR3 row. The test
``tests/test_bound_r7.py`` recomputes the bound of design review finding R7
from the design file and the patch. Narrowing the switches of path 2 from 7
to 5 units adds at most 150 Ω × (7/5 − 1) = 60 Ω to a path of at least
3.8 kΩ, so the path gain falls by at most 1.58%. The slot-map model then
gives 42.8 dB of HRR3 for the worse of BB0 and BB2, against 47.8 dB without
the fault and the 35 dB row. The plan's estimate of about 39.5 dB is lower
and also above the row. The conv run at tt on the faulted copy, which would
measure it, is the pending row ``own:fault_switch_weight``.
