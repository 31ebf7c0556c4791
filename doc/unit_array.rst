.. ---------------------------------------------------------------------------
.. unit_array.rst  common-centroid unit array and n-tap ring
.. ---------------------------------------------------------------------------

==========================================
Common-centroid unit array, datasheet
==========================================

1 Design
========

The unit array draws groups of identical transistor units around one
centroid, for the transconductor units that set the mixer's path weights.
Every unit is its own kit device (one sg13_lv_nmos or sg13_lv_pmos PCell with
``fingers`` fingers of ``unit_w_nm`` by ``unit_l_nm``), so the extracted
netlist and the schematic both carry one device for every unit and a
mismatch sample draws each unit apart. Each group has a gate and a drain
net (``NAME_G``, ``NAME_D``) and a source net (``NAME_S``) unless the group
names them. Groups that name the same source share it, and a source may be
the ring's own net. Groups that name the same gate share one gate track and
one gate trunk, which is how the common-gate pair and the mirror join their
gates inside the array.

nMOS units sit inside a closed p-tap ring on VSS. pMOS units sit in one NWell
inside a closed n-tap ring on VDD, which is the well tie. Dummy units with
every terminal on the ring net close each row at both ends. The cell is
drawn by ``klayout -zz -r scripts/draw.py -rd sweep=FILE`` from a sweep file
whose first line is ``primitive = "unit_array"``, and its symbol, schematic
and netlist are written by ``python3 scripts/views.py --sweep FILE``.

2 Parameters
============

The fields of ``UnitArray`` and their ranges are given in the following
table. A set outside them is refused with an error that names the field.

=============  ==================================================  ===========
Field          Range                                               Refused as
=============  ==================================================  ===========
name           a cell name                                         name
device         sg13_lv_nmos or sg13_lv_pmos                        device
unit_w_nm      0.7 to 20 µm on the 5 nm grid, at least the          unit_w_nm
               routing width of section 4
unit_l_nm      0.13 to 10 µm on the 5 nm grid                      unit_l_nm
fingers        1 to 8 fingers a unit                               fingers
groups         1 to 12 entries of (name, units), optionally        groups
               followed by source, gate and drain nets in that
               order, 1 to 25 units each
dummies        0 to 4 dummy units at each row end                  dummies
guard          a GuardRing of kind ptap for nMOS, ntap for pMOS     guard
=============  ==================================================  ===========

A set whose outline exceeds 40,000 µm² is refused, naming every field that
sets the size. A gate or drain net may not serve as another group's source,
a gate net may not be a drain net (no diode strap is drawn), and two groups
may not have the same gate, drain and source.

3 Placement
===========

The units stand on a grid of rows and columns at one pitch in each
direction. A group lies on the array's centre exactly when the offsets of
its units from the centre add up to zero in both directions, and the
placement keeps that sum at zero for every group. Two kinds of slot sets
have a zero sum. A pair of slots mirrored through the centre has one, and
so has a triple p, q, −(p + q), whose mirror is a second such triple. The
rule is as follows.

1. An even group takes mirrored pairs.
2. An odd group takes the centre slot, or one triple of a mirrored pair of
   triples whose other triple goes to a second odd group, and pairs for the
   rest of its units. A last odd group with no partner mirrors its triple
   onto three filler dummies.
3. The centre goes to a filler when that leaves the odd groups in pairs,
   otherwise to an odd group (a single-unit group first).
4. Slots left over are filler dummies on the outermost mirrored pairs. The
   groups' pairs are dealt from the centre outwards, each time to the group
   with the smallest share of its pairs placed, so that every group spans the
   array.

A group with an odd count needs an odd number of rows and of columns. Two
groups of a single unit cannot share the centre, so such a set is refused
(field ``groups``). Every grid of up to 15 rows with the fewest columns that
place the groups is tried. The grid of least outline area that is at most
twice as long as wide is taken, or the least area if none is. With the
hrm8-like groups of 5, 5, 7, 7, 5, 5 and 7 units this is 3 rows of 15 slots
with four fillers in the corners.

4 Layout
========

Each row holds its units and dummies at the column pitch, which is the
PCell's Activ width plus the least Activ space (0.21 µm), on a 20 nm grid.
The pitch is planned from a model of the PCell, and the drawing stops with an
error when the PCell it places differs from the model.

Sources and drains are joined on horizontal Metal2 tracks over the fingers,
one track for each source or drain net, at a pitch of 0.41 µm. Each
diffusion strip carries a Via1 on its own net's track. The finger must hold
every track with its Metal1 pad, which sets the routing width
0.29 µm + 0.41 µm × (tracks − 1). One group of separate nets needs 0.7 µm,
and the seven hrm8-like groups on one source need 3.16 µm. Each unit's gate
strap (poly over the finger ends, contacted, with a Metal1 bar) rises on a
Metal1 stub to its group's Metal2 gate track above the row. Metal3 trunks
over the array join every track of a net in all rows and carry the net to a
pin at the top edge of the cell. A source on the ring net is joined to the
ring's right side through Via1 instead, and its pin is the ring's.

A contacted tap strip of the ring's kind runs between rows, and the ring's
top side closes the last row. Dummies and fillers have their strips and gate
bar joined on Metal1 and tied to the tap above. The row pitch is therefore
the finger width plus the gate tracks, the tap strip and 0.33 µm of clearance
to the next finger, which keeps the tap Activ outside pSD.j and pSD.d1.

The n-tap ring is Activ under Metal1 with contacts at the ring's pitch and no
pSD, inside an NWell that covers the ring and everything it encloses with
0.24 µm beyond the ring (NW.e), as the kit's ntap1 PCell draws it. The kit's
deck takes Activ outside pSD as N+, so no nSD is drawn. A pMOS row carries
one pSD over all its units, 0.18 µm beyond the Activ at the sides (pSD.c),
0.3 µm below the finger and up over the gate strap, so that the gaps between
units' own pSD cannot break pSD.b. The pSD stays 30 nm from the n-tap Activ
of the ring and the strips (pSD.d1).

5 Ports
=======

The ports are given in the following table, in the order of the netlist.

=====================  ========  ===========================================
Port                   Metal     Description
=====================  ========  ===========================================
NAME_G (every group)   Metal3    gate of the group's units
NAME_D (every group)   Metal3    drain of the group's units
source nets            Metal3    each named or default source once, in group
                                 order, except the ring net
VSS or VDD             Metal1    ring, tap strips, dummies and the bulk of
                                 every unit
=====================  ========  ===========================================

6 Sweep and sign-off
====================

The sweep ``tests/cases/sweep/unit_array.toml`` is written by
``tests/cases/sweep/make_unit_array.py`` and holds two hrm8-like sets and
eleven range sets for each device. The hrm8-like sets carry the groups TCA1P 5,
TCA1N 5, TCA2P 7, TCA2N 7, TCA3P 5, TCA3N 5 and REP 7 with a unit of 5 µm by
0.5 µm. The nMOS set has every source on VSS, and the pMOS set joins the
sources of each transconductor's two sides (TCA1S, TCA2S, TCA3S) and gives
the replica its own (REPS). The unit size is two lines at the top of the
generator. The sets are given in the following table, with the grid that the
placement chose and the area that signoff reported
(``signoff run build/ua.toml --only drc,lvs,pex`` on a scratch configuration
that lists the 20 sets as one library).

=================  ============  =======  ======  ===================  =======  =====  =======  =======  =========  =========
Set                W x L (µm)    Fingers  Groups  Units                Dummies  Ring   Grid     Fillers  nMOS µm²   pMOS µm²
=================  ============  =======  ======  ===================  =======  =====  =======  =======  =========  =========
ua_hrm8            5 x 0.5       1        7       5/5/7/7/5/5/7        1        0.3    3 x 15   4        665.46     687.32
least              0.7 x 0.13    1        1       1                    0        0.3    1 x 1    0        5.49       7.64
w20000             20 x 0.13     1        1       2                    1        0.3    1 x 2    0        111.59     123.04
l10000             2 x 10        1        2       1/2                  1        0.3    1 x 3    0        228.82     254.06
f8                 2 x 0.13      8        2       3/3                  2        0.3    5 x 3    9        636.88     659.06
g8_u16             6.44 x 0.13   1        8       16 each              0        0.3    4 x 32   0        1,449.1    1,481.5
d4                 2 x 0.13      1        2       4/2                  4        5      1 x 6    0        334.48     350.73
mid                3.005 x 0.3   2        3       3/3/4                2        1      3 x 5    5        334.73     350.30
single             3.5 x 0.135   4        4       1/6/5/9              3        2.5    3 x 7    0        896.54     922.75
ring_source        2 x 0.13      1        2       2/2                  1        0.3    1 x 4    0        29.58      34.50
=================  ============  =======  ======  ===================  =======  =====  =======  =======  =========  =========

The limits of 12 groups and 25 units a group are those of the bias cell's
mirror array (hrm8 common-gate buffers and bias, section 7). They are
covered by two more sets, which are not in the table above. The set g12_u25
has one group of 25 units and eleven of 2 units on one shared source (SN),
with a unit of 5.3 µm by 0.13 µm and no dummies, placed on 3 rows of 17
slots. The set u25 is one group of 25 units of the base unit (2 µm by
0.13 µm). Both are signed off as ``[[cell]]`` tables like the others.

The ring contact pitch runs from 0.34 µm (least) through 0.5, 0.8 and 1.2 µm
to 2 µm (d4). Every set passed drc, lvs and pex in that run (35 s of drc,
13 s of lvs and 12 s of pex as signoff reported them). The sets are signed
off in ``signoff/hrm8.toml`` as one ``[[cell]]`` table each, because signoff
takes a single ``[library]`` table and that holds the switch-array sweep.
``signoff run signoff/hrm8.toml --only drc,lvs,pex`` then passed drc, lvs
and pex on all 54 drawn cells (hrm8_sw, the 33 switch-array sets and these
20) in 2 min 3 s of wall time on the shared machine.
LVS compares each cell with its schematic netlist. A copy of the ua_n_mid
netlist with one unit's gate moved to another group failed lvs
(3 devices against 4 of that kind after parallel ones were merged).

The own checks of ring, unit ratio and centroid judge every sweep cell. The
ratio check counts the fingers of every (gate net, pair of other nets) group
from KLayout's device extraction, dummies included, and the centroid check
compares each group's gate-area centroid with the array's. Every set
passes both (``python3 scripts/own_checks.py``, which ``make check`` runs).

7 Limits
========

The sweep is the only part of the range that is signed off in CI. A
placement can give a group a slot next to a filler, where its edge
environment differs from that of its inner units. Units of one group are not
mirrored, so every unit's source and drain face the same way. The gate tracks
of all groups run over every row, so each row is as tall as the set with all
groups present in it.
