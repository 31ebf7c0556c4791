.. ---------------------------------------------------------------------------
.. resistor_array.rst  rppd resistor array and the load cell hrm8_rl
.. ---------------------------------------------------------------------------

========================================
Resistor array and load cell, datasheet
========================================

1 Design
========

The resistor array draws resistors of the kit's rppd (p+ polysilicon,
silicided heads) as straight segments of one width and one length, with
no bends. Every segment is one instance of the kit's rppd PCell with
b = 0. The segments stand side by side in one row with their bodies
vertical, 0.42 µm apart from SalBlock to SalBlock (Sal.b), so the column
pitch is w + 0.82 µm. A resistor of n segments is a chain in series. Its
first segment runs upward from the plus end, the next downward, and so on,
so the joins alternate between the top and the bottom heads. The plus end
is always a bottom head, and the minus end is a bottom head for an even
number of segments and a top head for an odd one.

Two resistors that form a pair are drawn as the block a b b a, repeated for
every two segments, so both have their mean body position at the block's
centre. Pairs are placed first, in the order of the ``pairs`` field, then
every unpaired resistor with its segments side by side in index order.
``dummies`` dummy segments close the row at each end. Their heads are tied
to the ring on Metal1, so each dummy is a resistor shorted to VSS, which
LVS drops, and the schematic holds no dummies.

A closed p-tap ring encloses the row 0.6 µm beyond the PCell's extent, and
the ring net VSS is also the rppd body net (the substrate). Every head that
is wired carries a Via1 and a Metal2 stub that crosses the ring to a
channel beyond it, above the ring for the top heads and below it for the
bottom heads. A net with several heads on one side (a join, or a plus net
shared by several resistors) gets a Metal3 track in that channel, reached
by a Via2 on each of its stubs. Tracks are 0.2 µm wide at 0.45 µm pitch,
and two nets whose track spans do not overlap share one line. A port with
a single head runs on its stub to the cell edge and is pinned there on
Metal2. A shared plus net is a bus whose track runs to the left cell edge,
where it is pinned on Metal3. The ring is pinned on its left side on
Metal1. The drawing uses Metal1 to Metal3 only.

The cell is drawn by ``klayout -zz -r scripts/draw.py`` from a sweep file
whose first line is ``primitive = "resistor_array"``, or from the
``[load_array]`` table of ``design/hrm8.toml``. The generator checks the
drawn body and heads of the PCell, the ring and the cell outline against
the plan (``llaweave/resistor_plan.py``) and fails on a difference.

2 Parameters
============

The fields of ``ResistorArray`` and their ranges are given in the following
table. A set outside them is refused with an error that names the field.

=========  ==========================================================
Field      Range
=========  ==========================================================
name       a cell name
device     rppd
w_nm       0.5 to 10 µm on the 5 nm grid (Rppd.a)
l_nm       0.5 to 50 µm on the 5 nm grid, each segment (Rppd.e)
segments   1 to 16 segments in series for each resistor
resistors  1 to 16 entries (plus net, minus net)
pairs      entries (index, index), each resistor in one pair at most;
           optional, no pairs by default
dummies    0 to 4 dummy segments at each row end
guard      a GuardRing of kind ptap
=========  ==========================================================

A plus net may be shared by several resistors, while a minus net belongs
to one resistor and is no plus net. No end may be VSS, and no end may take
the name of a join net (the minus net followed by _J1, _J2 and so on). A
pair shares its centroid only with whole a b b a blocks, so pairs need an
even number of segments. A set whose outline exceeds 40,000 µm² is refused,
naming every field that sets the size. The 10 µm width and the 50 µm length
bound what one row can sensibly hold, and the kit's PCell draws the same
head and end geometry at every width in that range.

3 Load cell hrm8_rl
===================

3.1 Sizes and value
-------------------

The cell hrm8_rl holds the eight buffer loads R_L of 1.6 kΩ each (llaweave
architecture, section 2.5), from VDD to OUT0 to OUT7. Each load is two
segments of 1 µm by 2.84 µm in series, and the pairs are OUT0/OUT4,
OUT7/OUT3, OUT6/OUT2 and OUT5/OUT1, the two buffers of each baseband
output. One dummy closes each end of the row.

The value is found by hand from the kit's model. A segment has 35 Ω·µm per
head divided by the width at each of its two heads, and 260 Ω per square
over a body whose effective width is the drawn width plus 12 nm (6 nm in
the subcircuit and the model card's xw of 6 nm). One segment is therefore
70 Ω + 260 Ω × 2.84 / 1.012 = 799.6 Ω, and the load is 1,599.3 Ω. The
xschem symbol's formula counts only the subcircuit's 6 nm and reads
1,608.0 Ω. The length was set with the kit model at tt and 27 °C. The
passive-value bench (hrm8 passives datasheet) holds VDD at 1.2 V and every
OUTk at 0.8 V (the budget's 0.4 V drop) and reads each load from its source
current. Run as ``python3 scripts/passive_values.py --out DIR --netlists
spice --cells hrm8_rl`` on the schematic netlist, it reads 1,599.3 Ω for
every load at 2.84 µm, 0.04% under 1.6 kΩ, and it reads the same on
Magic's extraction (the default ``--netlists build/extracted``), since a
capacitance-only extraction adds no wire resistance.

The kit rates rppd at 1.2 mA for each µm of width, so a 1 µm segment
carries 1.2 mA against the 250 µA of one buffer.

3.2 Matching
------------

The kit's mismatch library (``res_typ_mismatch``) draws the sheet
resistance, width and length of every rppd instance apart, with smm_rsh of
1.5% and smm_w and smm_l of 0.01 µm, which the model scales with the
device's size. ``python3 scripts/passive_values.py --out DIR --cells
hrm8_rl --samples 40`` runs 40 seeds (``.option seed=1`` to 40) on the
cell's extraction after the corner runs. A single load then moves with a
sigma of 0.69%, and the difference of the two loads of a pair with a sigma
of 0.90% to 1.03% (1.03% for OUT7/OUT3). The pair figure is
close to √2 × 0.69% = 0.98%, as for two independent loads.

A load error scales the whole output of its buffer. The buffers j and j + 4
carry odd harmonics in opposite phase, so a load difference within a pair
scales the fundamental and the odd harmonics of that output alike and does
not move HRR3 or HRR5. It sets the gain balance of the pair, and the width
of 1 µm keeps that near 1%. A sigma that falls with the square root of the
area would be about halved at 2 µm, at about twice the cell's area, which
the block's area budget does not favour.

3.3 Layout and ports
--------------------

The cell measures 34.2 µm by 7.46 µm, 255.13 µm² (signoff's
hrm8_rl.area_um2 in ``signoff run signoff/hrm8.toml --only
drc,lvs,pex,lef,rebuilt``). By hand, 18 columns at 1.82 µm pitch, the
0.8 µm from the outer bodies to the ring, the 0.3 µm ring and its 0.03 µm
implant edge on each side give 17 × 1.82 + 1 + 2 × 1.13 = 34.2 µm. The
ring is 5.92 µm tall to its implant edges. The bottom channel holds the VDD
track and the top channel two lines of join tracks, which adds 0.545 µm
below and 0.995 µm above the ring, 7.46 µm in all. Magic's extraction
(``build/extracted/hrm8_rl.spice``, written by ``make``) holds 24.5 fF of
wiring capacitance in all (signoff's hrm8_rl.wiring_fF) and 0.46 fF on
OUT0 (the sum of its Cw elements).

The ports are given in the following table, in the order of the netlist.

========  ========  ====================================================
Port      Metal     Description
========  ========  ====================================================
VDD       Metal3    plus end of every load, a bus pinned at the left edge
OUTk      Metal2    minus end of load k (OUT0 to OUT7), pinned at the
                    bottom edge
VSS       Metal1    ring, dummies and rppd bodies, on the ring's left side
========  ========  ====================================================

The schematic is written from the same parameter set with the kit's rppd
symbol (body on VSS, b = 0), and the SPICE netlist is its xschem netlist.
The cell is signed off on Magic's netlist as it is (``extracted = ""``).
Every segment is a separate rppd in both netlists and there are no MOS
fingers to merge, so a merged netlist would be the same circuit. Magic's
netlist also holds the two shorted dummies and floating nodes of the body
polysilicon with their coupling capacitance, which do not change the DC
value.

4 Sweep and sign-off
====================

The sweep ``tests/cases/sweep/resistor_array.toml`` is written by
``tests/cases/sweep/make_resistor_array.py``. Its sets reach the least and
greatest value of every field and values between, and are given in the
following table with the area that signoff reported.

==========  ==============  ========  ==========  =====  =======  ========
Set         W x L (µm)      Seg-      Resistors   Pairs  Dum-     µm²
                            ments                        mies
==========  ==============  ========  ==========  =====  =======  ========
rs_least    0.5 x 0.5       1         1           0      0        9.8808
rs_wide     10 x 2          2         2 on VDD    1      4        2,253.7
rs_long     0.5 x 50        1         2 on VDD    0      1        360.36
rs_s16      0.5 x 1         16        1           0      1        130.28
rs_r16      0.5 x 1         1         16 own      0      1        102.82
rs_mid      1.505 x 3.005   4         4 on VDD    2      2        489.95
rs_odd      0.805 x 1.505   3         3 on VDD    0      1        118.43
==========  ==============  ========  ==========  =====  =======  ========

The ring is 0.3 µm wide at a 0.5 µm contact pitch, except in rs_least
(0.34 µm pitch), rs_wide (5 µm at 2 µm) and rs_mid (1 µm at 0.8 µm). Every
set and hrm8_rl passed drc, lvs, pex and lef, and drc, lvs, pex and lef of
all eight cells took 9 s of wall time in one run of
``signoff run build/res.toml --only drc,lvs,pex,lef`` (a scratch
configuration of these cells alone). The cells are extracted with
parasitics "c", since Magic's resistance extraction can fail on cells
without MOS. The own checks (``python3 scripts/own_checks.py``) find every
rppd body inside the closed p-tap ring and the number and size of the
bodies as planned. The kit's LVS does not compare resistor bodies, so
the body check is the one that catches a segment of the wrong size.

5 Limits
========

The rppd value is set at tt only, and its spread over the resistor
corners is not characterised here. The pair centroids are placed by the
plan and tested on the plan, while the own checks do not trace them in
the drawn cell. The sweep is the only part of the range that is signed
off in CI.
