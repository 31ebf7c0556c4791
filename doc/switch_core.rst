.. ---------------------------------------------------------------------------
.. switch_core.rst  sizing and run time of the switch core
.. ---------------------------------------------------------------------------

==============================
hrm8 switch core, datasheet
==============================

1 Design
========

The switch core hrm8_sw commutates the six transconductor path currents onto
the eight buffer inputs. Switch S(i,j) joins path node PATHi to buffer input
BUFj and conducts in LO slot (j − i) mod 8, so each path node is joined to
exactly one buffer in every slot. Each switch is one sg13_lv_nmos with 5 or 7
fingers of 2 µm by 0.13 µm, in proportion to its path weight, which gives 48
switches, 272 fingers and 34 unit gates on each LO phase.

The cell is drawn by ``klayout -zz -r scripts/draw.py`` from the parameter set
``switch_array`` of ``design/hrm8.toml``. The switches stand in six rows, one
for each path (paths 1, 3, 2, 6, 7 and 5 from the bottom), and eight columns,
one for each buffer. Paths i and i + 4, whose currents add in one slot of a
differential output, lie on mirrored rows (r and 5 − r), so a delay that
grows steadily up the array cancels in their sum. The two 7-finger rows lie
at the third and fourth place, where what does not cancel is largest, since
their slots lie at the peak of the sine. Every column holds one switch of
each path. The column pitch of 4.08 µm is planned
from the kit's PCell as the Activ width of the 7-finger switch (3.87 µm) plus
the least Activ space (0.21 µm). The Metal1, Metal2 and Metal3 of a column
are planned in the same way and need less. The drawing stops with an error
when the PCell it places differs from the one the pitch was planned from. A
two-finger dummy with every terminal on VSS closes each row at both ends.

A closed p-tap ring (0.3 µm of Activ under Metal1, contacts at a pitch of at
least 0.5 µm) surrounds the array. Above the gate straps of every row runs a
contacted p-tap strip of the same build. Its Metal1 joins the ring at both
sides, while its Activ stops 0.3 µm short of the ring. The strips keep every
n+ diffusion within 20 µm of a tap (the kit's rule LU.b) for arrays of any
size.

Each path node runs along its row on a Metal2 bar, grown 0.7 µm downward
where the row below leaves room. The gate of every switch rises through a
Via1 and Via2 stack of two cuts at each level to a Metal3 stub 0.75 µm left
of the column centre, and the Metal1 gate bar of the switch reaches the
stack. Each buffer input runs up its column on a Metal3 bus 1.02 µm wide,
from 0.60 to 1.62 µm right of the centre, joined to the drain bar of every
switch by three Via2 cuts. This leaves 1.25 µm between the stub and the bus
of a column and 1.61 µm between the bus and the next column's stub. Every
row carries all eight phases on Metal4 tracks that span the full width of
the array, with a grounded Metal4 shield below, between and above them, and
every phase rises to the top edge on a Metal5 strap 0.8 µm wide, with two
Via4 cuts on each of its tracks, between grounded Metal5 straps 0.2 µm wide
at 0.24 µm. The gate of every switch reaches the tracks through one Metal3
stub of the same length and two Via3 cuts, so the wiring of each phase is
the same whatever its track. Each shield is tied to
the left side of the ring through a via stack whose Metal2 and Metal3 pads
(0.29 µm wide and 0.6 µm high) lie within the width of the ring.

The pins are given in the following table. Every pin is labelled on metal in
the top cell.

======================  =========  ==========================================
Pin                     Layer      Place
======================  =========  ==========================================
PATH1 to PATH3,         Metal2     right edge, one for each row
PATH5 to PATH7
BUF0 to BUF7            Metal3     top edge, one for each column
P0 to P7                Metal5     top edge, left of the array
VSS                     Metal1     the guard ring
======================  =========  ==========================================

The cell measures 39.50 µm by 42.36 µm (1,673.2 µm², figure
``hrm8_sw.area_um2`` of ``signoff run signoff/hrm8.toml``). The wider straps,
buses and cuts of section 4 kept this outline. The first layout, whose
column pitch was not taken from the PCell, measured 44.78 µm by 42.36 µm
(1,897 µm²). The phase tracks and their shields set the
row pitch of 6.72 µm. In the same run the cell passed DRC with the kit's deck,
LVS (48 devices and 23 ports match) and extraction with wire resistance.
That run leaves out the antenna rules, and the density rules are not enabled
for this cell.

All simulations in this document were made with ngspice 45 and the IHP
SG13G2 models through ``.lib cornerMOSlv.lib``, on one ngspice thread with
``OMP_NUM_THREADS=1``, on a machine with 8 cores (AMD EPYC) that other
processes shared during the runs.

2 Unit switch sizing
====================

2.1 Bench
---------

The bench ``benches/switch_unit.sp`` holds one 7-finger switch
(w = 14 µm, l = 0.13 µm, ng = 7) with its gate at 1.2 V, its source at 0.30 V
and 10 mV from drain to source. It prints the on-resistance as ``ron_ohm``.
It also steps the gate of one 2 µm by 0.13 µm finger from 0 to 1.2 V in
30 ps with source and drain held at 0.30 V, integrates the gate current over
1 ns and prints the charge divided by 1.2 V as ``cgate_ff``. A 100 Ω resistor
and a 3 fF capacitor go through the same two measurements and print
``ron_check_ohm`` and ``cgate_check_ff``, which read 100.0 and 3.000 at every
corner below.

The corner and temperature are the ``.lib`` and ``.temp`` lines of the deck
(tt and 27 °C as committed). Each corner ran in its own folder with the
following commands, shown for ss at 85 °C. The tt run copies the deck
unchanged.

.. code-block:: sh

   mkdir -p run/switch_unit_ss_85
   cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit run/switch_unit_ss_85/
   echo "set num_threads=1" >> run/switch_unit_ss_85/.spiceinit
   sed 's/mos_tt/mos_ss/; s/^\.temp 27/.temp 85/' benches/switch_unit.sp \
       > run/switch_unit_ss_85/switch_unit.sp
   cd run/switch_unit_ss_85
   PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b switch_unit.sp

2.2 Results
-----------

The on-resistance of the 7-unit switch and the gate capacitance of one finger
at each corner are given in the following table. The load per phase is 34
times the finger figure and leaves out wiring and the driver output.

======  ======  ===============  ======================  ==================
Corner  Temp.   R_on, 7 units    C_gate, one finger      34 unit gates
======  ======  ===============  ======================  ==================
tt      27 °C   94.0 Ω           2.98 fF                 101 fF
ss      85 °C   113.7 Ω          2.86 fF                 97 fF
ff      −40 °C  80.4 Ω           3.13 fF                 106 fF
sf      27 °C   101.3 Ω          2.92 fF                 99 fF
fs      27 °C   87.2 Ω           3.04 fF                 104 fF
======  ======  ===============  ======================  ==================

The 5-unit switch has 7/5 of these resistances by scaling (132 Ω at tt),
which was not simulated.

2.3 Path impedance budget
-------------------------

The architecture plan (llaweave architecture, section 2.5) asks for
R_sw + Z_cb under 150 Ω at 3·f_LO = 600 MHz for the 7-unit path. With 4 pF
across a buffer input pair, each input sees 8 pF to its virtual ground, and the
magnitude of Z_cb is 1/(2π · 600 MHz · 8 pF) = 33.2 Ω. The sums are given in the
following table, as the plan adds them (magnitudes) and as the magnitude of
the series impedance of a resistance and a capacitance.

======  ===========  ===================  =======================
Corner  R_sw         R_sw + \|Z_cb\|      \|R_sw + Z_cb\|
======  ===========  ===================  =======================
tt      94.0 Ω       127.1 Ω              99.7 Ω
ss      113.7 Ω      146.8 Ω              118.4 Ω
======  ===========  ===================  =======================

At ss and 85 °C the sum of magnitudes is 3.2 Ω under the 150 Ω budget. The
buffer input resistance, which lies in parallel with the 8 pF, is not part
of these figures. These resistances were taken with the source at 0.30 V.
The buffers as sized later put the source at the sink's V_GS, 0.265 to
0.398 V (hrm8 common-gate buffers and bias datasheet), and the review of
that change found 133 Ω for the 7-unit switch at ss and 85 °C and a sum of
166 Ω, over the budget (design review table, finding B1, pending row
``own:path_impedance``). That figure comes from the reviewer's own runs and
was not repeated here.

2.4 LO load
-----------

The plan budgets about 150 fF per phase. The 34 unit gates of a phase take
101 fF at tt and 106 fF at ff and −40 °C. The extracted wiring of section 3
adds 145 fF, so a phase presents about 246 fF at tt to its driver, which is
over the plan's figure. The LO driver must be sized for this load.

3 Extracted wiring
==================

``make`` writes the netlist that the sign-off and the benches use,
``build/merged/hrm8_sw.spice`` (section 6). The command
``python3 scripts/phase_load.py build/merged/hrm8_sw.spice``, which
``make check`` runs after the sign-off, sums the wiring capacitances on each
net, counting every piece of a net extracted with resistance to its net. It
fails when the phase loads differ by more than 2% of their mean. The wiring
capacitance of each net class is given in the following table. The phase
rows come from that command, which passed. The other rows and the couplings
below were summed from a capacitance-only extraction of the same layout
(``build/c.spice`` of section 4.3, which holds the same capacitors) with the
function ``wiring_capacitance`` of ``llaweave.extracted``, and net pair by
net pair over its wiring capacitors.

================  ====================  ====================================
Nets              Wiring capacitance    Note
================  ====================  ====================================
P0 to P7          144.79 to 145.16 fF   spread 0.26% of the mean
BUF0 to BUF7      20.94 to 22.07 fF
PATH1, 3, 5, 7    17.60 to 18.81 fF     5-unit paths
PATH2, PATH6      24.21 fF              7-unit paths
================  ====================  ====================================

The largest coupling between two phases is 0.87 fF (P2 and P3). Each phase
couples 0.73 to 1.23 fF into each of the six buses whose switches it drives
and 0.27 to 0.65 fF into the two buses it only crosses. This puts 5.96 to
6.49 fF of LO coupling on each phase and 5.41 to 6.88 fF on each buffer
input. The Metal3 sidewall coefficient of the kit's Magic extraction rules
(37.7 aF/µm divided by the spacing in µm less 0.045) gives 0.19 fF for the
6.2 µm of the stub beside the bus at 1.25 µm. The rest comes mainly from the
crossings of the phase wiring with the bus and with the Metal2 drain bar of
the switch. The largest coupling between a phase and a buffer input is
1.23 fF, from P3 into BUF0.

The layout before the changes of section 4.3 had a bus 0.3 µm wide, single
cuts and Metal5 phase straps 0.2 µm wide. There each phase read 141.6 to
142.0 fF, each buffer input 17.2 to 17.7 fF, and the LO coupling was 4.6 to
5.0 fF on each phase and 4.1 to 5.0 fF on each buffer input. The wider bus
costs about 1.4 fF more LO coupling on each buffer input.

The first layout had the same stub and bus positions and longer phase tracks
(43.6 µm), and each phase read 153 fF and each buffer input about 17 fF. In
the version of the first layout that had no shields, the same two commands
showed that the outer tracks P0 and P7 had one phase neighbour fewer than the
others and read 95 fF against 140 fF, and each pair of neighbouring phases
shared about 45 fF.

The phase figure can be estimated by hand from the Metal4 and Metal5 sidewall
coefficients of the kit's Magic extraction rules (49.5 aF/µm and 53.1 aF/µm,
each divided by the spacing in µm plus its offset). A phase has six tracks of
38.44 µm (230.6 µm) at 0.22 µm from a shield on both sides and one strap of
about 41.2 µm at 0.24 µm, which gives 2 · 230.6 · 221.1 aF/µm + 2 · 41.2 ·
203.6 aF/µm = 119 fF. The extracted 145 fF adds the coupling to the buses
described above, the crossings with the Metal3 stubs and buses, the area of
the 0.8 µm strap over the Metal4 below it and the fringe to the layers
below.

4 Output phase and harmonic response
====================================

The bench ``benches/switch_phase.sp`` drives the core with the LO order of the
design review (LOk lags LO0 by k·45°, slot m is [m·625 ps, (m+1)·625 ps) with
30 ps edges) and with ideal cosine current sources into the path nodes, of
10 µA times the signed path weight (+5, +7, +5 into paths 1 to 3 and −5, −7,
−5 into paths 5 to 7). Each path node has 40 kΩ per unit to the 0.30 V
reference, as the plan's transconductor output resistance. Each buffer input
has 200 Ω to the reference in place of the common-gate input, and 4 pF lies
across each buffer input pair. The outputs are formed as BB0 = CB0 − CB4,
BB1 = CB7 − CB3, BB2 = CB6 − CB2 and BB3 = CB5 − CB1, and the complex IF current
of each is taken over one 50 ns IF period after 15 ns of settling, at a step
of 10 ps.

The command ``python3 scripts/switch_phase.py NETLIST --out DIR [--harmonic
1|3|5]`` writes and runs the deck and prints the figures. At the fundamental
(RF at 220 MHz) it fails unless every BBk lags BB0 by k·45° within 2° at a
gain within 0.5 dB of BB0's, and BB0 + j·BB2 rotates at +20 MHz. ``make
check`` runs it on the extracted core at tt after the sign-off.

4.1 Results
-----------

The results on the bench netlist of section 6.1 (extracted with wire
resistance, section 4.3) at tt are given in the following table. They come
from one run each of the following commands, with the RF tone at 220 MHz,
620 MHz and 1,020 MHz. The run at the fundamental passed its check.

.. code-block:: sh

   python3 scripts/switch_phase.py build/merged/hrm8_sw.spice \
       --out build/sp/h1 --harmonic 1
   python3 scripts/switch_phase.py build/merged/hrm8_sw.spice \
       --out build/sp/h3 --harmonic 3
   python3 scripts/switch_phase.py build/merged/hrm8_sw.spice \
       --out build/sp/h5 --harmonic 5

======  ==============  ==============  ==============  ==============
Output  IF current      Lag behind BB0  3rd harmonic    5th harmonic
======  ==============  ==============  ==============  ==============
BB0     63.75 µA        0°              0.4765 µA       0.2340 µA
BB1     63.79 µA        44.99°          0.4855 µA       0.2248 µA
BB2     63.79 µA        90.00°          0.4831 µA       0.2331 µA
BB3     63.78 µA        135.00°         0.4765 µA       0.2342 µA
======  ==============  ==============  ==============  ==============

The worst of BB0 and BB2 gives 42.41 dB of third-harmonic rejection and
48.71 dB of fifth, against 47.8 and 52.3 dB for the 5:7:5 staircase with
ideal paths. Most of the difference comes from the stand-ins. Against 40 kΩ
per unit, a 7-unit path loses 5.1% of its current and a 5-unit path 4.2%,
because the 200 Ω buffer input is shared and not scaled with the weight,
which moves the 7-unit weight by about 1%. The image of the fundamental lies
70.3 dB below it: BB0 and BB2 differ by 0.005 dB in gain and 0.004° in phase
(a capacitance-only extraction of the same layout reads 103.6 dB). These
figures describe the core with stand-ins, not the mixer, whose rows are
judged by the conv bench.

By hand, the staircase gives 6.856 times the unit current at the fundamental
(the slot-map model of the design review), which is 68.56 µA. The path
currents reach the buffers at about 0.956 of their value, and 0.980 of the
output current passes the 4 pF across a pair at 20 MHz, which gives 64.2 µA.
The schematic netlist reads 64.04 µA, the capacitance-only extraction
63.92 µA and the bench netlist 63.75 µA. The test
``tests/test_switch_phase.py`` holds the schematic run to the hand figure
within 3%, and shows that reversing the LO order or swapping BB1 and BB3
fails the check.

4.2 Wire resistance in the first layout
---------------------------------------

The layout before the changes of section 4.3 (as at commit 30c0e0e) had
Metal5 phase straps 0.2 µm wide, one cut at each via level of the gate
stacks and a Metal3 bus 0.3 µm wide with one Via2 to each drain bar. The
same bench was run on an extraction of that layout with wire resistance
(``parasitics = "rc"`` on hrm8_sw in a copy of the sign-off configuration,
``signoff run --only lvs,pex``, 2,695 resistors), once at each harmonic,
beside a capacitance-only extraction made in the same copy. The results are
given in the following table. HRR is the worst of BB0 and BB2.

==================  ===============  ===============  ==============
Figure              Capacitance      With resistance  Difference
==================  ===============  ===============  ==============
IF current, BB0     63.93 µA         63.57 µA         −0.05 dB
HRR3                43.08 dB         41.32 dB         −1.76 dB
HRR5                48.81 dB         47.83 dB         −0.98 dB
Image rejection     95.85 dB         61.56 dB         −34.29 dB
==================  ===============  ===============  ==============

Both HRR differences are over the 0.3 dB within which a cell may be signed off
capacitance-only (llaweave architecture, section 5.1).

The cause was narrowed with copies of the RC netlist, made outside the
project, in which the resistors of one net class were set to 1 mΩ and the
same three runs repeated. The results are given in the following table as
differences from the capacitance-only figures.

==========================  ===========  ===========  ===============
Resistors set to 1 mΩ       HRR3         HRR5         Image rejection
==========================  ===========  ===========  ===============
none                        −1.77 dB     −0.95 dB     61.55 dB
PATH nets                   −1.65 dB     −0.83 dB     65.42 dB
BUF nets                    −1.95 dB     −0.58 dB     61.61 dB
P0 to P7                    −0.01 dB     −1.30 dB     70.38 dB
VSS                         −1.77 dB     −0.95 dB     61.55 dB
P0 to P7 and BUF            −0.08 dB     −0.21 dB     70.31 dB
P0 to P7, BUF and PATH      +0.06 dB     −0.01 dB     106.77 dB
==========================  ===========  ===========  ===============

The phase nets set the HRR3 loss, and the phase nets and buffer buses
together set the HRR5 loss. By the Elmore delay of the 0.2 µm Metal5 straps,
with about 40 fF per row on each phase, the rows are reached 0 to 1.8 ps
apart, and the partner paths (1, 5) and (3, 7) then average 1.4 ps apart,
which is of the order of the 1.8 dB seen at the third harmonic.

4.3 Present layout and its sign-off with resistance
---------------------------------------------------

The layout was changed where the table above points (section 1): paths i
and i + 4 on mirrored rows, Metal5 phase straps 0.8 µm wide with two Via4
cuts on every track, two cuts at every via level of the gate stacks, a
buffer bus 1.02 µm wide with three Via2 cuts to each drain bar, and the path
bar grown 0.7 µm. The outline stayed at 1,673.2 µm². The changed array
passes drc, lvs and pex on hrm8_sw and on the 33 sweep cells
(``signoff run signoff/hrm8.toml``).

The comparison was then made with the following commands. The first lines
write a capacitance-only extraction of the present layout
(``build/c.spice``) beside make's netlist, which is extracted with
resistance and has the ground's resistors dropped (section 6.1).

.. code-block:: sh

   make
   sed '/^extracted /d; /^parasitics /d' signoff/hrm8.toml > build/c.toml
   cp build/extracted/hrm8_sw.spice build/rc_extracted.spice
   signoff extract build/c.toml hrm8_sw
   mv build/extracted/hrm8_sw.spice build/c.spice
   mv build/rc_extracted.spice build/extracted/hrm8_sw.spice
   python3 scripts/rc_study.py --c build/c.spice \
       --rc build/merged/hrm8_sw.spice --out build/rc_study --jobs 6

``scripts/rc_study.py`` runs the bench of this section at harmonics 1, 3 and
5 on four netlists, at a 10 ps step, six runs at a time. Besides the
capacitance-only and the RC netlist, it writes two copies of the RC netlist
with ``llaweave.rc_pieces``. The reason is the following. With resistance,
signoff puts each net's wiring capacitance on at most four of the net's
nodes, chosen by node name and capacitance share (its RC writer, read in
``/opt/signoff/signoff/drawing.py``, not changed). On hrm8_sw one of the
four pieces of every phase net, 36 fF, lands on the gate terminal of one
switch, 22 to 38 Ω from the net's own node, where the real wiring near that
gate is a few fF. In the copy "moved", every piece that lies on a device
terminal (329 capacitors, all nets) goes to the net's own node. For a
phase net that node is the top of its strap, within 1.5 Ω of the strap
nodes that hold the net's other three pieces. In the copy "spread", each such
piece is split evenly over the net's nodes that are no device terminal. Each
copy keeps every net's total capacitance (a test checks it). The results
are given in the following table, as differences from the capacitance-only
figures of 42.98 dB (HRR3) and 48.87 dB (HRR5). The CPU time is the sum of
the three runs.

==========================  ===========  ===========  ===============  =========
Netlist                     HRR3         HRR5         Image rejection  CPU
==========================  ===========  ===========  ===============  =========
capacitance only            42.98 dB     48.87 dB     103.59 dB        197 s
with resistance (signoff)   −0.57 dB     −0.16 dB     70.28 dB         282 s
pieces moved                −0.17 dB     −0.25 dB     71.74 dB         226 s
pieces spread               −0.14 dB     −0.34 dB     71.76 dB         343 s
==========================  ===========  ===========  ===============  =========

Against the first layout the HRR3 loss fell from 1.76 to 0.57 dB and the
HRR5 loss from 0.98 to 0.16 dB. With signoff's placement, HRR3 is still
0.27 dB outside the 0.3 dB, and about 0.4 dB of its loss follows the 36 fF
pieces on the gates. With the pieces moved, both figures lie within 0.3 dB;
with them spread, HRR5 lies 0.04 dB outside. No placement gives agreement in
both figures with margin, and the figures depend on a placement that
signoff makes. The two changes that the plan names first, phase straps on
thick metal and tracks fed from the middle, were not tried: the straps now
hold their rows within 1.5 Ω of each other, and the 0.4 dB that follows
signoff's pieces would stay with either. hrm8_sw is therefore signed off
with resistance
(``parasitics = "rc"`` in ``signoff/hrm8.toml``), as the plan allows, and
its benches run on the RC netlist as signoff places it. Of the three RC
netlists it reads the lowest HRR3, but an HRR5 0.09 and 0.18 dB over the
moved and spread copies.
signoff's placement is the pending row ``own:rc_piece_placement`` (a tool
row): it makes the bench figures of every RC cell depend on node names.
Two extractions of the same layout with resistance, made a few minutes
apart, named Magic's terminal nodes differently and gave, with the ground's
resistors dropped, HRR3 42.43 and 42.41 dB and HRR5 48.69 and 48.71 dB.

The present core with resistance still gives a lower image rejection, 70 dB
against 104 dB capacitance-only. That figure comes from gain and phase
differences of 0.005 dB and 0.004° between BB0 and BB2, and the plan sets
no row for it.

5 Run time of the switch core
=============================

5.1 Method
----------

The command ``scripts/time_switch_core.py NETLIST --out DIR [--ns 20]
[--step-ps 1]`` writes the deck ``DIR/switch_timing.sp`` from the template
``benches/switch_timing.sp``, runs it once with the tt models at 27 °C and
prints its figures. The deck includes the netlist and instantiates its
subcircuit ``hrm8_sw`` once, with its ports joined by name, so a netlist with
the same ports in another order is accepted. The stimulus is the following.

* Each phase P0 to P7 is an ideal pulse from 0 to 1.2 V with 30 ps edges and a
  5 ns period. Pulse Pm starts at m · 625 ps and ends, edges included, at
  (m + 1) · 625 ps, so neighbouring pulses meet at 0 V and are 30 ps apart at
  mid-swing.
* Each buffer input BUF0 to BUF7 is tied to a 0.30 V source through 100 Ω.
* Each path node i carries a DC current of its signed weight times 10 µA
  (+50, +70, +50 µA into paths 1, 2, 3 and −50, −70, −50 µA into paths 5, 6,
  7), with 10 kΩ from the node to the 0.30 V source.
* The transient is ``tran 1p <ns>n``. Its step of 1 ps is also the largest
  step ngspice takes, so a run has at least 1,000 time points per ns.

The command prints ``devices`` (M lines and X lines that call a kit MOS
model), ``fingers``, ``sim_ns``, ``step_ps``, ``points`` (ngspice data rows),
``wall_s``, ``cpu_s`` (CPU seconds of the ngspice process from
``getrusage``, parsing and set-up included), ``analysis_s`` (ngspice's own
analysis time), ``cpu_s_per_ns`` (``cpu_s`` divided by ``sim_ns``) and
``ibuf_ua``. It exits with status 1 and prints no figures when ngspice exits
non-zero, prints an error, stops before the end time or leaves out a figure.

The figure ``ibuf_ua`` is the mean current through the 100 Ω resistor of
BUF0 over the middle half of slot 6 of the last whole LO period. In that
slot BUF0 is joined to PATH2 alone, so by hand the current is
70 µA · 10 kΩ / (10 kΩ + 100 Ω + 94 Ω) = 68.67 µA. The runs below read
68.67 µA with merged switches and 68.77 to 68.82 µA with unit switches.

5.2 Netlists
------------

Besides the extracted netlist, the timing uses two netlists written
from the design file by the same command with ``--reference``. The merged
netlist has one device per switch (48 devices of ng = 5 or 7). The unit
netlist has one device per finger (272 devices of w = 2 µm and ng = 1).
Neither carries wiring capacitance or diffusion areas. They were written and
timed with the following commands.

.. code-block:: sh

   python3 scripts/time_switch_core.py /tmp/swt/hrm8_sw_merged.spice \
       --reference merged --out /tmp/swt/merged20 --ns 20
   python3 scripts/time_switch_core.py /tmp/swt/hrm8_sw_unit.spice \
       --reference unit --out /tmp/swt/unit20 --ns 20

Each netlist was then timed a second time without ``--reference``, and both
were timed twice more with ``--step-ps 10``.

5.3 Results
-----------

The run times of a 20 ns transient are given in the following table. Each
range spans two runs of the same command on the shared machine of section 1.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Devices
     - Fingers
     - Step
     - Points
     - CPU s
     - CPU s per ns
   * - merged switches, from the design file
     - 48
     - 272
     - 1 ps
     - 20,293
     - 13.0 to 16.4
     - 0.65 to 0.82
   * - unit switches, from the design file
     - 272
     - 272
     - 1 ps
     - 20,293
     - 79.5 to 93.9
     - 3.97 to 4.70
   * - merged switches, from the design file
     - 48
     - 272
     - 10 ps
     - 2,277
     - 1.8 to 2.6
     - 0.09 to 0.13
   * - unit switches, from the design file
     - 272
     - 272
     - 10 ps
     - 2,277
     - 9.8 to 14.2
     - 0.49 to 0.71
   * - extracted core, hrm8_sw
     - 296
     - 296
     - 1 ps
     - 20,293
     - 85.6
     - 4.28
   * - extracted core, hrm8_sw
     - 296
     - 296
     - 10 ps
     - 2,495
     - 13.8
     - 0.69

The extracted rows come from one run each of the following commands on the
netlist of the sign-off run of section 1, made side by side on the machine of
section 1. They read ``ibuf_ua`` as 68.74 and 68.71 µA.

.. code-block:: sh

   python3 scripts/time_switch_core.py build/signoff/hrm8/netlists/hrm8_sw.spice \
       --out /tmp/hd2/ext1 --ns 20
   python3 scripts/time_switch_core.py build/signoff/hrm8/netlists/hrm8_sw.spice \
       --out /tmp/hd2/ext10 --ns 20 --step-ps 10

Magic extracts every finger as a device of its own, so the extracted core has
296 devices (272 switch fingers and 24 dummy fingers) and 222 wiring
capacitors, where the schematic has 48 switches. Netgen merges the parallel
fingers again for LVS, but the netlist that the benches simulate keeps them
apart, and it runs at the speed of the unit-switch netlist.

A 5 ns run of the merged netlist took 4.45 CPU seconds, which is 0.89 s per
ns. It was made with the following command. A short run reads higher
because the set-up of about 0.3 s and the first LO period weigh more in it.
In the first period the path nodes start from their DC point with every
switch off.

.. code-block:: sh

   python3 scripts/time_switch_core.py /tmp/swt/hrm8_sw_merged.spice \
       --reference merged --out /tmp/swt/merged5 --ns 5

5.4 Against the plan
--------------------

The plan (llaweave architecture, section 5.2) assumes 0.6 to 0.8 s of one
core per simulated ns for a whole mixer of 480 PSP devices with unit
switches, and about half that with merged switches. With a 1 ps step the
switch core alone takes 0.65 to 0.82 s per ns with merged switches and 3.97
to 4.70 s per ns with unit switches. The unit figure is about six times the
merged one and five to eight times the plan's figure for the whole mixer.
At 10 ps the figures are 0.09 to 0.13 and 0.49 to 0.71 s per ns, so a
tenfold step cuts the run time about as much as merging the fingers does.

The conv bench simulates two transients of 65 ns. On the extracted core at a
1 ps step the switches alone take 4.28 s per ns, or 556 s for the two
transients, against the 90 s that the plan allows for the whole conv bench.
At a 10 ps step they take 90 s, the whole of that allowance. The benches
therefore run on the merged netlist of section 6.

6 Bench netlist
===============

6.1 Merged fingers
------------------

``make`` extracts every drawn cell with ``signoff extract`` and merges the
parallel fingers of each drawn device into one kit device with
``python3 scripts/merge_extracted.py --short VSS build/extracted/CELL.spice
build/merged/CELL.spice``. Fingers merge when they share the model, L, finger
W, bulk, gate and the unordered pair of their other two nets. The merged
device has ng equal to the finger count, the summed W, and the diffusion
areas and perimeters summed on each net. Every wiring capacitor is kept.
``--short VSS`` first drops every resistor and capacitor that lies wholly
inside the ground net and names its pieces VSS; a netlist without wire
resistance has none. ``signoff/hrm8.toml`` gives every cell its merged
netlist through ``extracted =``, and the sign-off's lvs and pex pass on all
of them (``signoff run signoff/hrm8.toml``). The phase-load and switch-phase
checks of ``make check`` read ``build/merged/hrm8_sw.spice``.

The 33 sweep cells are extracted capacitance-only, and their fingers merge
into one device per switch. On a capacitance-only extraction of hrm8_sw the
296 fingers become 48 switches and one dummy device, with the 222 wiring
capacitors unchanged. Since section 4.3, hrm8_sw is extracted with wire
resistance. Its fingers then sit on separate pieces of their path and buffer
nets, so only 23 of them merge: ``make`` reads "296 devices in, 273 devices
out, 888 capacitors and 876 resistors kept, 3261 elements inside VSS
dropped". The ground's resistors carry no signal current. Section 4.3 shows
that dropping them moves no figure of the switch-phase bench by more than
0.01 dB and cuts its run time about threefold.

6.2 Against Magic's netlist
---------------------------

The switch-phase bench of section 4 was run at harmonics 1, 3 and 5 on
Magic's netlist and on the merged one, at a 1 ps step and side by side on the
shared machine of section 1, with the following command. Both netlists were
capacitance-only extractions of the layout before the changes of section
4.3 (commit 30c0e0e), and the runs were not repeated on the present one.

.. code-block:: sh

   python3 scripts/switch_core_study.py --magic build/extracted/hrm8_sw.spice \
       --merged build/merged/hrm8_sw.spice --out /tmp/study2/runs --jobs 4

The results are given in the following table (BB0, the other outputs agree
within 0.006 dB of it).

=========  ==============  ==============  ==========
Harmonic   Magic           Merged          Difference
=========  ==============  ==============  ==========
1          63.922 µA       64.000 µA       +0.010 dB
3          0.4441 µA       0.4227 µA       −0.429 dB
5          0.2321 µA       0.2129 µA       −0.750 dB
=========  ==============  ==============  ==========

The lags of BB1 to BB3 agree within 0.001°. The fundamental is within the
plan's 0.2 dB, but the third and fifth harmonic responses are 0.43 and
0.75 dB lower on the merged netlist, so HRR3 and HRR5 read that much higher
on it. The three runs took 1,327 s of CPU on Magic's netlist and 182 s on the
merged one.

The difference does not come from the time step or the tolerance. The same
bench at a 10 ps step with ``--reltol`` 1e-3, 1e-4 and 1e-5 moved each
netlist's harmonic currents by at most 1% (Magic 0.444 to 0.449 µA and
0.229 to 0.232 µA, merged 0.423 to 0.425 µA and 0.212 to 0.213 µA). It comes
from the kit's model of a multi-finger device. The two reference netlists of
section 5.2, which carry no wiring and no diffusion areas, differ in the same
direction and by more (0.452 against 0.413 µA at the third harmonic,
0.250 against 0.214 µA at the fifth, with 272 single fingers against 48
devices of ng = 5 or 7), because the kit's subcircuit passes ng to the PSP
model as its finger count. The schematic uses ng as the merged netlist does.
Which of the two is nearer the silicon is not settled here, so the merged
netlist's HRR figures carry 0.43 dB (HRR3) and 0.75 dB (HRR5) of optimism
against Magic's. This is the pending row ``own:merged_netlist``.

6.3 Largest step
----------------

The same command ran the merged netlist at largest steps of 1, 2, 5 and
10 ps. HRR3 and HRR5 (worst of BB0 and BB2) are given in the following
table with the CPU time of the run at the fundamental.

=====  ========  ========  ==============
Step   HRR3      HRR5      CPU, 65 ns
=====  ========  ========  ==============
1 ps   43.59 dB  49.56 dB  52.3 s
2 ps   43.59 dB  49.56 dB  41.0 s
5 ps   43.59 dB  49.56 dB  11.3 s
10 ps  43.54 dB  49.55 dB  10.8 s
=====  ========  ========  ==============

Every step stays within 0.05 dB of 1 ps, so the largest step is 10 ps, the
switch-phase bench's default. The merged core then takes about 0.17 s of one
core per simulated ns, or 22 s for the conv bench's two transients of 65 ns.
These runs were made on the capacitance-only netlist of the layout before
section 4.3.

The bench netlist of the present layout, extracted with resistance, was run
at 1 ps and 10 ps with the following command, which also runs the
capacitance-only netlist of section 4.3 at 1 ps.

.. code-block:: sh

   python3 scripts/switch_core_study.py --magic build/c.spice \
       --merged build/merged/hrm8_sw.spice --out build/step_rc --jobs 6 \
       --steps 1,10

The results are given in the following table (worst of BB0 and BB2, CPU
time of the run at the fundamental, six runs sharing the machine).

=====  ========  ========  ==============
Step   HRR3      HRR5      CPU, 65 ns
=====  ========  ========  ==============
1 ps   42.50 dB  48.62 dB  626.4 s
10 ps  42.41 dB  48.71 dB  94.0 s
=====  ========  ========  ==============

Both figures stay within 0.08 dB of 1 ps at 10 ps, so 10 ps remains the
largest step. One run of 65 ns at 10 ps took 68.7 to 94.0 s of CPU in the
runs of this document, depending on how many other runs shared the machine,
which is 1.06 to 1.45 s per simulated ns, six to eight times the merged
capacitance-only core. At 1 ps the capacitance-only netlist reads HRR3
43.02 dB, 0.52 dB over the RC netlist, as at 10 ps.

6.4 Budget
----------

The whole mixer has not been simulated. A prototype of the signal path with
the merged switch core and 74 MOS devices ran at 0.30 s of one core per
simulated ns at a 10 ps step (Kit and tool notes, section 6). The plan's
mixer adds the LO drivers, the replica and the mirrors, about 250 devices in
all (49 in the merged core, 68 in the transconductor units, 14 in the
replica, 8 buffers, about 30 in mirrors and sources and about 80 in the
drivers). Scaled with the device count, that gives about 1.0 s per ns with
the merged capacitance-only core, of which the core takes 0.17 s.

The switch core is signed off with resistance (section 4.3), so the benches
simulate its RC netlist at 1.06 to 1.45 s per ns (section 6.3). The whole
mixer then takes about 1.9 to 2.3 s per ns, and one conv run (130 ns) 250 to
300 s, against the plan's 90 s. A sign-off needs about 47 × 250 to 300 =
11,800 to 14,100 core-s for the conv runs, about 1,100 to 1,400 for iip3 at
five corners and 600 to 700 for the stretch benches (the earlier 600 and
300 scaled by the same factor), about 300 for drc, lvs, pex and the sweep
(measured, CI budget) and about 500 for make and the tests: about 14,300 to
16,900 core-s, or two hours to two hours and 20 minutes on two cores,
against the 60 minutes of the plan. This estimate is the pending row
``own:ci_time_budget``, which the first timed conv run replaces. The wire
resistance of the core alone doubles the estimate: a sign-off that is to fit
the plan's hour needs fewer conv runs on the RC netlist (for instance the
mismatch samples on a capacitance-only core with the RC difference of
section 4.3 added), which the plan does not allow yet.
