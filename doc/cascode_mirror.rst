.. ---------------------------------------------------------------------------
.. cascode_mirror.rst  cascoded current mirror
.. ---------------------------------------------------------------------------

==================================
Cascoded current mirror, datasheet
==================================

1 Design
========

The cascoded current mirror is a low-voltage cascode. Every branch has
mirror units whose gates are all on REF and whose sources are on the ring
net, and cascode units whose gates are all on VCAS. The reference branch's
cascode drain is REF itself, so the reference current that enters REF sets
the mirror gates through the cascode, and VCAS is a separate bias pin. Each
output branch k carries its own mirror units and cascode units, and its
cascode drain is OUTk. The mirror drain of each branch is an inner node
(SR for the reference, Sk for output k) that is the source of its cascode.

The mirror units are one common-centroid unit array in which the reference
and every output are groups on one centroid. The cascode of a branch has as
many cascode units as the branch has mirror units, in a second unit array on
its own centroid. Every cascode then runs at the reference's current
density, so that all mirror drains sit at the same voltage. Every unit is a
separate kit device (unit-array datasheet, section 1), and dummies close
each row at both ends.

The two arrays stand side by side with their bottoms level, 1 µm apart, each
inside its own closed ring of the device's tap kind. The two rings are
joined on Metal1 along their bottom sides. Above both arrays a channel of
Metal4 tracks, one for each net, joins the arrays' Metal3 trunks through
Via3 at 0.45 µm pitch. The cell is drawn by
``klayout -zz -r scripts/draw.py -rd sweep=FILE`` from a sweep file whose
first line is ``primitive = "cascode_mirror"``, and its views are written
by ``python3 scripts/views.py --sweep FILE``.

2 Parameters
============

The fields of ``CascodeMirror`` and their ranges are given in the following
table. A set outside them is refused with an error that names the field.

================  ===============================================
Field             Range
================  ===============================================
name              a cell name
device            sg13_lv_nmos or sg13_lv_pmos
unit_w_nm         0.15 to 20 µm on the 5 nm grid, at least the
                  mirror's routing width
unit_l_nm         0.13 to 10 µm on the 5 nm grid
fingers           1 to 8 fingers a mirror unit
reference         1 to 16 units
outputs           1 to 7 entries of 1 to 16 units
cascode_w_nm      0.15 to 20 µm on the 5 nm grid, at least the
                  cascode's routing width
cascode_l_nm      0.13 to 10 µm on the 5 nm grid
cascode_fingers   1 to 8 fingers a cascode unit
dummies           0 to 4 dummy units at each row end
guard             a GuardRing of kind ptap for nMOS, ntap for pMOS
================  ===============================================

The routing width is 0.29 µm + 0.41 µm × (tracks − 1). A mirror unit holds
the inner node of every branch and the ring net (n + 2 tracks for n
outputs), and a cascode unit holds each branch's inner node and cascode
drain (2n + 2 tracks). One output therefore needs 1.11 µm and 1.52 µm, and
seven outputs need 3.57 µm and 6.44 µm. A reference and an output of one
unit each cannot share the centre, so such a set is refused (field
``outputs``). A set whose outline exceeds 40,000 µm² is refused, naming
every field that sets the size.

3 Ports
=======

The ports are given in the following table, in the order of the netlist.

========  ========  ====================================================
Port      Metal     Description
========  ========  ====================================================
REF       Metal4    reference input and mirror gates, pinned at the left
VCAS      Metal4    cascode gates, pinned at the left
OUTk      Metal4    output k, from OUT1, pinned at the right
VSS, VDD  Metal1    rings, dummies, mirror sources and bulk (VDD for a
                    pMOS mirror), along the rings' bottom sides
========  ========  ====================================================

4 Sweep and sign-off
====================

The sweep ``tests/cases/sweep/cascode_mirror.toml`` is written by
``tests/cases/sweep/make_cascode_mirror.py``. It holds eight nMOS sets that
reach the least and greatest value of every field and one set between, and
the least and middle sets again in pMOS. The sets are given in the following
table, with the area that signoff reported
(``signoff run signoff/hrm8.toml --only drc,lvs,pex,lef,rebuilt``).

===========  ============  ============  ======  ===========  =======  =======
Set          Mirror W x L  Cascode W x   Fin-    Units        Dum-     µm²
             (µm)          L (µm)        gers    (ref/outs)   mies
===========  ============  ============  ======  ===========  =======  =======
cm_n_least   1.11 x 0.13   1.52 x 0.13   1/1     1/2          0        57.981
cm_n_w20000  20 x 0.5      20 x 0.13     1/1     1/2          1        376.28
cm_n_l10000  2 x 10        3 x 10        1/1     2/2          1        2,105
cm_n_f8      2 x 0.5       3 x 0.13      8/8     2/3          1        982.76
cm_n_u16     2 x 0.5       3 x 0.13      1/1     16/16        0        514.57
cm_n_o7      3.57 x 0.5    6.44 x 0.13   1/1     1/2,2,3,2,   0        1,019
                                                 4,2,8
cm_n_d4      2 x 0.5       3 x 0.13      1/1     2/2          4        938.97
cm_n_mid     3.005 x 0.3   4.005 x 0.2   2/3     3/4,6        2        939.37
cm_p_least   1.11 x 0.13   1.52 x 0.13   1/1     1/2          0        67.486
cm_p_mid     3.005 x 0.3   4.005 x 0.2   2/3     3/4,6        2        976.14
===========  ============  ============  ======  ===========  =======  =======

The fingers column gives mirror and cascode fingers. The ring is 0.3 µm wide
at a 0.5 µm contact pitch, except in the least sets (0.34 µm pitch), d4
(5 µm at 2 µm) and the middle sets (1 µm at 0.8 µm). The area of cm_n_least
is found by hand as follows. The mirror array measures 4.12 µm by 2.82 µm
and the cascode array 4.12 µm by 3.23 µm, so the cell is 4.12 + 1 + 4.12 =
9.24 µm wide. The channel holds five tracks (REF, VCAS, OUT1, SR and S1) at
0.45 µm pitch, the first centred 1.1 µm above the taller array, and the last
via pad ends 0.145 µm over the last track's centre. The cell is therefore
3.23 + 1.1 + 4 × 0.45 + 0.145 = 6.275 µm tall, and its area is 9.24 µm ×
6.275 µm = 57.981 µm², as signoff reported.

Every set passed drc, lvs, pex and lef in that run. The own checks
(``python3 scripts/own_checks.py``) find both rings of every set closed,
every branch of both arrays at its unit count with its centroid within 5 nm
of its array's, and the dummy count as planned. The inner nodes carry no
label, so the checks name them by probing their Metal4 tracks.

5 Limits
========

Each array has its own ring, and the cell as a whole is not enclosed by one
ring. A cascode's mismatch moves its branch's mirror drain voltage, which is
not judged. The sweep is the only part of the range that is signed off in
CI.
