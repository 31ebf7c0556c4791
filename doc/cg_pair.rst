.. ---------------------------------------------------------------------------
.. cg_pair.rst  matched common-gate pair
.. ---------------------------------------------------------------------------

===================================
Matched common-gate pair, datasheet
===================================

1 Design
========

The common-gate pair draws two matched common-gate devices, halves A and B,
whose gates share one net (G). Each half is ``units`` separate kit devices
of ``fingers`` fingers of ``unit_w_nm`` by ``unit_l_nm``, and the two halves
are placed around one centroid. The pair is a common-centroid unit array
(unit-array datasheet, sections 3 and 4) with two groups of equal count that
name the same gate net, so both halves' gate bars rise to one gate track and
one Metal3 trunk inside the array. Separate units were kept rather than one
multi-finger device a half, because a mismatch sample then draws each unit
apart and the placement puts both halves on the array's centre exactly,
which an interdigitated pair of two devices does only along one axis.

nMOS units sit in a closed p-tap ring on VSS, pMOS units in one NWell inside
a closed n-tap ring on VDD. Dummy units with every terminal on the ring net
close each row at both ends, and filler dummies take slots that the
placement leaves over. The cell is drawn by
``klayout -zz -r scripts/draw.py -rd sweep=FILE`` from a sweep file whose
first line is ``primitive = "cg_pair"``, and its symbol, schematic and
netlist are written by ``python3 scripts/views.py --sweep FILE``.

2 Parameters
============

The fields of ``CgPair`` and their ranges are given in the following table.
A set outside them is refused with an error that names the field.

=============  ==================================================
Field          Range
=============  ==================================================
name           a cell name
device         sg13_lv_nmos or sg13_lv_pmos
unit_w_nm      1.52 to 20 µm on the 5 nm grid
unit_l_nm      0.13 to 10 µm on the 5 nm grid
fingers        1 to 8 fingers a unit
units          2 to 16 units a half
dummies        0 to 4 dummy units at each row end
guard          a GuardRing of kind ptap for nMOS, ntap for pMOS
=============  ==================================================

The least finger holds the four source and drain tracks (A_D, A_S, B_D and
B_S) with their pads, 0.29 µm + 3 × 0.41 µm. A half of one unit cannot share
a centroid with the other half, so the least count is two. A set whose
outline exceeds 40,000 µm² is refused, naming every field that sets the size.

3 Ports
=======

The ports are given in the following table, in the order of the netlist.

=========  ========  ==============================================
Port       Metal     Description
=========  ========  ==============================================
G          Metal3    common gate of both halves
A_D, B_D   Metal3    drains (outputs)
A_S, B_S   Metal3    sources (buffer inputs)
VSS, VDD   Metal1    ring, dummies and bulk (VDD for a pMOS pair)
=========  ========  ==============================================

4 Sweep and sign-off
====================

The sweep ``tests/cases/sweep/cg_pair.toml`` is written by
``tests/cases/sweep/make_cg_pair.py``. It holds seven nMOS sets that reach
the least and greatest value of every field and one set between, and the
least and middle sets again in pMOS. The sets are given in the following
table, with the area that signoff reported
(``signoff run signoff/hrm8.toml --only drc,lvs,pex,lef,rebuilt``).

===========  ==============  =======  =====  =======  ===========  =======
Set          W x L (µm)      Fingers  Units  Dummies  Ring (µm)    µm²
===========  ==============  =======  =====  =======  ===========  =======
cg_n_least   1.52 x 0.13     1        2      0        0.3 / 0.34   16.602
cg_n_w20000  20 x 0.13       1        2      1        0.3 / 0.5    155.88
cg_n_l10000  2 x 10          1        3      1        0.3 / 0.5    367.81
cg_n_f8      2 x 0.13        8        3      2        0.3 / 0.5    568.74
cg_n_u16     2 x 0.13        1        16     0        0.3 / 0.5    126.87
cg_n_d4      2 x 0.13        1        2      4        5 / 2        297.6
cg_n_mid     3.005 x 0.3     2        5      2        1 / 0.8      287.11
cg_p_least   1.52 x 0.13     1        2      0        0.3 / 0.34   20.294
cg_p_mid     3.005 x 0.3     2        5      2        1 / 0.8      301.64
===========  ==============  =======  =====  =======  ===========  =======

The ring column gives the ring width and its contact pitch. The area of
cg_n_least is found by hand as follows. Its four units stand in one row at
the 1.02 µm column pitch (0.81 µm of Activ and 0.21 µm of space), so the
ring's inner box runs from −0.71 µm to 3.77 µm and from −0.33 µm to
2.24 µm. Adding twice the 0.3 µm ring and the 30 nm pSD edge gives
5.14 µm by 3.23 µm, which is 16.602 µm² as signoff reported.

Every set passed drc, lvs, pex and lef in that run. The own checks
(``python3 scripts/own_checks.py``) find each ring closed, both halves at
their unit counts and both centroids within 5 nm of the pair's.

5 Limits
========

The two halves' units are not mirrored, so every unit's source and drain
face the same way. The sweep is the only part of the range that is signed
off in CI.
