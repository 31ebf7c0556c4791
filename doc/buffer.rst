.. ---------------------------------------------------------------------------
.. buffer.rst  sizing and operating point of the buffers and bias
.. ---------------------------------------------------------------------------

============================================
hrm8 common-gate buffers and bias, datasheet
============================================

1 Design
========

The buffer cell hrm8_cb holds the eight common-gate buffers CB0 to CB7. Each
buffer is five separate sg13_lv_nmos devices of five 5 µm fingers in
parallel, with their sources on the buffer input INj (the switch core's
output node), their gates on VCG and their drains on OUTj.
In the mixer OUTj carries the 1.6 kΩ rppd load to VDD and the baseband
capacitors.

The bias cell hrm8_bias takes the block's IBIAS (20 µA sunk into the block)
and makes three things from it: the eight 250 µA sinks on SNK0 to SNK7, the
gate voltage VCG, and a 20 µA current out of IGM into the IBIAS pin of the
transconductor cell. Every sink is 25 single-finger mirror units to VSS,
mirrored from a diode of two units that carries IBIAS. The ratio 2:25 gives
exactly 250 µA.

VCG comes from a replica stack. A pMOS mirror output of 20 µA feeds a
diode-connected copy of two buffer fingers, whose source sits on two
diode-connected sink units. The replica carries 10 µA per finger, the
density of a buffer at 250 µA, so its V_GS equals a buffer's. The two sink
units carry 10 µA each, the density of the reference diode, so the replica's
source sits at the reference diode's V_GS. A buffer source therefore sits at
the V_GS of the reference diode, and every sink works at the V_DS of its own
reference. This makes the mirror exact without a cascode, and the buffer
source follows the sink's needs over corners. The replica's source could
instead be compared with a fixed 0.30 V by an amplifier, but a fixed level
takes no account of the sink's V_dsat, which moves by 50.5 mV from −40 to
85 °C for the 5/0.8 µm unit at tt (section 2.2), and it needs a reference
that the block does not have.

The current for the transconductor is taken from two further mirror units.
Their drain is held at the sinks' V_DS by a cascode that is a second copy of
two buffer fingers with its gate on VCG. The cascode feeds a pMOS diode of two
units, and two pMOS units of the same size give IGM. Two more pMOS units feed
the replica stack. A cap_cmim of 26 × 26 µm decouples VCG to VSS.

The cells' pins are given in the following table.

===============  =========  ================================================
Pin              Direction  Description
===============  =========  ================================================
IN0 to IN7       in         hrm8_cb buffer inputs, tied to SNK0 to SNK7
OUT0 to OUT7     out        hrm8_cb buffer outputs, loaded outside the cell
VCG              in, out    buffer gate voltage, made in hrm8_bias
IBIAS            in         hrm8_bias, 20 µA sunk into the block
IGM              out        hrm8_bias, 20 µA sourced into hrm8_gm's IBIAS
SNK0 to SNK7     out        hrm8_bias, 250 µA sinks
VDD, VSS         supply     1.2 V and ground, VDD on hrm8_bias alone
===============  =========  ================================================

The netlists are written by ``llaweave/cb_block.py`` from the table
``buffer`` of ``design/hrm8.toml``. Every mirror unit is its own instance.

2 Sizing
========

2.1 Devices
-----------

The device sizes are given in the following table.

==================  ===========  =======  =====  =======
Device              W/L (µm)     Fingers  Count  Current
==================  ===========  =======  =====  =======
buffer unit         25/0.5       5        40     50 µA
sink unit           5/0.8        1        200    10 µA
reference unit      5/0.8        1        2      10 µA
replica             10/0.5       2        1      20 µA
replica sink unit   5/0.8        1        2      10 µA
IGM mirror unit     5/0.8        1        2      10 µA
IGM cascode         10/0.5       2        1      20 µA
pMOS unit           8/2          1        6      10 µA
VCG capacitor       26 × 26      MIM      1
==================  ===========  =======  =====  =======

2.2 Reasons
-----------

The reasons below rest on two scans of single devices, which are run as::

    PYTHONPATH=$PWD python3 scripts/cb_scan.py --out build/cb_scan

The sink scan holds each sg13_lv_nmos unit at 10 µA and V_DS = 0.30 V. Its
gate is driven (not diode-referenced) by a bounded high-gain loop through
1 GΩ and 1 F, so the gate is at AC ground for a 1 A probe on the drain at
1 kHz. The buffer scan holds each buffer, one device of 5 µm fingers, at
250 µA from an ideal sink with its source at 0.33 V and 1.6 kΩ to 1.2 V, and
probes the source in the same way. Both scans run mos_tt, mos_ss and mos_ff
at −40, 27 and 85 °C. A run fails when a loop misses its current by more
than 0.1% or its voltage by more than 1 mV, or when r_ds = 1/g_ds of a unit
or the input resistance (1 + g_ds·R_L)/(g_m + g_mb + g_ds) of a buffer
differs by more than 5% from the probe. All 18 runs passed, and the probe
gave the operating-point figures to within one in the last printed digit.
Figures in this section come from that output unless another source is
named, and hand figures are marked as such.

**No cascode in the sinks.** The sink scan read V_dsat (the model's vdss)
of 115.0 to 136.9 mV at −40 °C and 165.3 to 196.1 mV at 85 °C over the
six unit sizes and three corners, which is at least 5.7 thermal voltages
(kT/q is 20.1 mV at −40 °C, hand figure). These figures replace those of an
earlier scratch scan (118 to 138 mV at −40 °C and 172 to 200 mV at 85 °C),
which no committed command reproduces. A cascoded sink needs two such
V_dsat plus 50 mV each, which is 432 mV at 85 °C for two 5/0.8 µm devices
at tt (2 × (165.9 + 50) mV, hand figure), and the buffer source sits at
0.265 to 0.398 V (``scripts/cb_op.py``, section 3.2). The sink is therefore
one long-channel device, and its mirror accuracy comes from the replica,
which sets its V_DS equal to the reference's. A cascode fits only where the
sink has about 0.43 V, which the switch core's headroom does not give.

The sink scan gave the following figures at tt.

=======  =========  =========  =========  ========  ========
Unit     V_dsat     V_dsat     V_dsat     V_GS      r_ds
(µm)     −40 °C     27 °C      85 °C      27 °C     27 °C
         (mV)       (mV)       (mV)       (mV)      (kΩ)
=======  =========  =========  =========  ========  ========
2/0.5    132.0      158.4      183.8      401.6     147.9
3/0.5    119.6      144.8      168.4      366.5     128.9
3/1      136.5      166.6      195.3      381.5     194.3
5/0.8    115.4      141.6      165.9      327.9     144.7
6/1      115.5      142.2      166.9      317.1     156.3
6/2      134.1      165.4      194.9      345.2     235.5
=======  =========  =========  =========  ========  ========

**Sink unit.** Of the six sizes, the 5/0.8 µm unit (W/L 6.25) has the least
V_dsat at tt at every temperature, 0.1 to 1.0 mV under the 6/1 µm unit. It
puts the reference V_GS, and so the buffer source, at 0.331 V at tt
(``scripts/cb_op.py``, section 3.2). A wider unit lowers the source but
leaves less margin at ff with low supply and 85 °C, where V_DS = V_GS falls
to 0.265 V (section 3.2). The area is 4 µm² a unit, 800 µm² for the 200
sink units. The sink's output resistance is 5.98 kΩ at tt
(``scripts/cb_op.py``, section 3.3), so about 4% of the signal current is
lost into the sink at 250 Ω of buffer input resistance (hand figure). A
longer unit gains little. In the sink scan the output resistance of the
6/2 µm unit is 1.185 to 1.234 times that of the 3/1 µm unit over the nine
runs (1.212 at tt and 27 °C), for four times the gate area. These figures
replace the 20% of the scratch scan.

**Buffer length.** The buffer input resistance is
(1 + g_ds·R_L)/(g_m + g_mb + g_ds). With the review's 80/0.2 µm buffer (r_ds
3.35 kΩ at tt and 27 °C) the g_ds·R_L term adds 92 Ω, against 66 Ω for the
125/0.5 µm buffer (hand figures from g_m, g_mb and g_ds in the ngspice.log
of the scan's tt run at 27 °C). A length of 0.5 µm at 125 µm raises r_ds to 4.81 kΩ and
keeps g_m/I_D at 17.44 at tt and 27 °C, so the input resistance is 264.8 Ω
alone and 253.3 Ω with the sink in parallel (``scripts/cb_op.py``,
section 3.3). The buffer scan gave the following figures at tt and 27 °C,
with the change of input resistance against the 125/0.5 µm buffer.

===========  ======  =======  ======  =======  ======  ======
Buffer       g_m     g_m/I_D  r_ds    Input    Change  Gate
(µm)         (mS)             (kΩ)    (Ω)      (%)     (µm²)
===========  ======  =======  ======  =======  ======  ======
80/0.2       4.451   17.80    3.35    283.4    +7.1    16.0
125/0.5      4.360   17.44    4.81    264.8    0       62.5
160/1        3.916   15.66    6.75    275.7    +4.1    160.0
200/1        4.210   16.84    6.26    260.3    −1.7    200.0
240/1        4.457   17.83    5.91    248.9    −6.0    240.0
===========  ======  =======  ======  =======  ======  ======

Over the nine runs the longer buffers change the input resistance by +2.9 to
+5.5% (160/1 µm), −3.2 to −0.4% (200/1 µm) and −7.7 to −4.7% (240/1 µm),
at 2.56 to 3.84 times the gate area. The review's 80/0.2 µm buffer is 1.9
to 12.5% higher. These figures replace the scratch scan's gain of under
10%. Input capacitance is not part of the scan. The buffer is
25 fingers of 5 µm so that the replica and the cascode are whole fingers at
the same density. The 25 fingers are drawn as five units of five fingers,
the units of a matched common-gate pair (section 6), and the netlist lists
the same five devices.

**Supply current.** The bias cell draws 60 µA from VDD (the pMOS diode, IGM
and the replica stack, 20 µA each), inside the 0.1 mA budget. The sinks draw
2.0 mA.

3 Operating point
=================

3.1 Bench
---------

The bench ``benches/cb_op.sp`` connects hrm8_bias and hrm8_cb with SNKj on
INj, a 1.6 kΩ resistor from each OUTj to VDD and an ideal 20 µA IBIAS. IGM
feeds two diode-connected copies of hrm8_gm's mirror devices (4/8 µm), which
is the transconductor's own IBIAS input. The switch paths carry no DC in the
mixer, because the transconductors are AC coupled, so each input gets a 0 A
source. The source on IN0 also carries a 1 A AC probe, and the input
impedance is read at 1 kHz, 20 MHz and 600 MHz. Each sink's output
resistance is the inverse of its units' summed g_ds. V_dsat is read from
the kit model's vdss.

The bench runs the five corners of the specification and the four crossings
of the transconductor bench. The check fails when a device has V_DS under
V_dsat + 50 mV or a sink is more than 2% from 250 µA. It is run as::

    PYTHONPATH=$PWD python3 scripts/cb_op.py --out build/cb_op

3.2 Results
-----------

The run above passed at every corner and crossing, with each buffer as its
five unit devices. The results per run are
given in the following table (all eight buffers read the same at nominal
devices, so one value is given).

===========  =====  =====  ======  =========================  =====  =====
Run          VCG    IN     Sink    Least margin               IGM    I_VDD
             (V)    (V)    (µA)    (mV, device)               (µA)   (mA)
===========  =====  =====  ======  =========================  =====  =====
tt           0.687  0.331  250.67  155.5 IGM cascode          20.01  2.085
ss_hot       0.719  0.345  250.34  84.6 IGM cascode           19.87  2.082
ff_cold      0.663  0.319  250.89  199.4 IGM mirror unit      20.16  2.087
sf           0.735  0.351  250.29  160.6 IGM cascode          20.00  2.082
fs           0.641  0.311  251.03  151.2 IGM cascode          20.01  2.088
ss_cold      0.849  0.398  249.24  64.1 IGM cascode           19.81  2.073
ff_hot_low   0.532  0.265  251.71  88.7 reference unit        20.15  2.094
ss_hot_bcs   0.719  0.345  250.34  84.6 IGM cascode           19.87  2.082
ff_cold_wcs  0.663  0.319  250.89  199.4 IGM mirror unit      20.16  2.087
===========  =====  =====  ======  =========================  =====  =====

I_VDD includes the bench's 20 µA IBIAS source. The least sink margin is
99.0 mV (ff_hot_low), the least buffer margin 298.4 mV (ss_cold), and the
worst sink current is +0.68% (ff_hot_low). The buffer source lies between
0.265 V (ff_hot_low) and 0.398 V (ss_cold).

3.3 Resistances
---------------

The resistances of CB0 are given in the following table. The output
resistance is r_ds + (g_m + g_mb + g_ds)·r_ds·R_sink, with the sink alone at
the source.

===========  =====  =====  ======  =======  =======  =======  =======
Run          r_ds   Sink   Output  Input    Input    Input    Real at
             (kΩ)   (kΩ)   (kΩ)    1 kHz    20 MHz   600 MHz  600 MHz
===========  =====  =====  ======  =======  =======  =======  =======
tt           4.79   5.98   149.3   253.3    286.3    252.9    230.3
ss_hot       4.89   6.56   143.4   293.5    326.8    282.4    252.2
ff_cold      4.69   5.40   159.8   210.5    243.3    219.1    202.9
sf           4.65   6.10   147.3   256.0    289.2    254.4    231.0
fs           4.95   5.88   152.6   249.7    282.6    250.7    229.0
ss_cold      4.19   5.84   151.0   221.5    253.1    223.6    205.0
ff_hot_low   5.25   6.03   144.7   282.0    317.0    277.9    250.2
ss_hot_bcs   4.89   6.56   143.4   293.5    329.3    285.1    254.4
ff_cold_wcs  4.69   5.40   159.8   210.5    241.4    216.7    200.7
===========  =====  =====  ======  =======  =======  =======  =======

Input impedances are in ohms. The input impedance rises by about 12% from
1 kHz to 20 MHz, because the probe drives one buffer alone and its gate
capacitance moves VCG, whose impedance is the replica's 1/g_m with the MIM
capacitor. In the mixer buffers j and j + 4 carry opposite currents, so the
probe overstates this. Splitting each buffer into five unit devices left
every DC figure of section 3.2 unchanged and moved the 20 MHz and 600 MHz
impedances by 1 to 3.4 Ω against the single 25-finger device of the earlier
run. With 286 Ω and 4 pF across a pair (8 pF on each side
to the pair's midpoint) the input pole is near 70 MHz at tt and 61 MHz at
ss_hot, and the 20 MHz output loses about 0.34 dB at tt (hand figures from
the 20 MHz impedances above).

3.4 After extraction
--------------------

The option ``--netlist FILE`` runs the same cases with the buffers taken
from an extraction of hrm8_cb in place of the transistor netlist, and the
option ``--bias-netlist FILE`` takes the bias cell from an extraction of
hrm8_bias. Either option can be given alone. Without ``--bias-netlist`` the
bias cell comes from ``llaweave/cb_block.py``. Magic's
extraction (``build/extracted/hrm8_cb.spice``, written by ``make``) holds
every finger as its own kit device (X0, X1 and so on) with the wiring
capacitance and no resistors. It contains 200 buffer fingers, 220 dummy
fingers and 69 wiring capacitors. Each finger is given its buffer by
``llaweave/cb_extracted.py`` from its model, size and nets, as given in the
following table.

=========  =============  =======  =====  ======  =====  ===================
Part       Model          Drain    Gate   Source  Bulk   Fingers
=========  =============  =======  =====  ======  =====  ===================
buffer j   sg13_lv_nmos   OUTj     VCG    INj     VSS    5/0.5 µm, 25 each
dummy      sg13_lv_nmos   VSS      VSS    VSS     VSS    left out
=========  =============  =======  =====  ======  =====  ===================

The drain and source of one finger must belong to the same buffer. Magic
writes either diffusion of a finger first, so both orders are tried. The
kit's PSP model reports ids, vds and vdss in its own orientation, so a
finger written source first reads like any other. At tt the finger X1
(written IN0, VCG, OUT0) gives the same ids, vds, vdss, g_m, g_mb and g_ds
as X0 (written OUT2, VCG, IN2) to all seven printed digits. The extraction
is refused, naming the file and line, when a device fits no buffer, when a
line is neither a kit nMOS nor a capacitor, or when the subcircuit ports
differ from IN0 to IN7, OUT0 to OUT7, VCG and VSS in name or order. It is
refused as well when a buffer holds another number of fingers than its
units times the fingers of a unit (5 × 5) from the table ``buffer``, or
when the file is missing.

The margin is judged on every finger. The buffer figures are taken per
buffer as in section 3.1, with currents and conductances summed over the 25
fingers and V_DS and V_dsat taken from the finger with the least margin. At
tt the finger X0 carries 10.027 µA, a fifth of the 50.135 µA of the unit
mcb0_1 of the transistor netlist, and the 25 fingers of a buffer carry its
sink's 250.67 µA (``ngspice.log`` of the tt runs below).

The two netlists are compared in the following table. It was made by

::

    make
    PYTHONPATH=$PWD python3 scripts/cb_op.py --out build/cb_op_t
    PYTHONPATH=$PWD python3 scripts/cb_op.py --out build/cb_op_x \
        --netlist build/extracted/hrm8_cb.spice

and both runs pass. The margin is the least buffer margin, which is equal
on every finger of a run to the printed digits. The input impedances are
the magnitudes at IN0 in ohms.

===========  ======  ======  ======  ==========  ==========  ==========  ==========
Run          Sink    IN      Buffer  20 MHz      20 MHz      600 MHz     600 MHz
             (µA)    (V)     (mV)    transistor  extracted   transistor  extracted
===========  ======  ======  ======  ==========  ==========  ==========  ==========
tt           250.67  0.3307  338.7   286.3       292.6       252.9       260.9
ss_hot       250.34  0.3455  303.8   326.8       332.9       282.4       290.5
ff_cold      250.91  0.3194  373.6   243.3       249.6       219.1       226.6
sf           250.29  0.3511  319.4   289.2       295.5       254.4       262.0
fs           251.03  0.3114  357.6   282.6       288.8       250.7       259.0
ss_cold      249.24  0.3978  298.4   253.1       259.4       223.6       230.2
ff_hot_low   251.71  0.2651  320.6   317.0       323.0       277.9       286.8
ss_hot_bcs   250.34  0.3455  303.8   329.3       335.6       285.1       292.8
ff_cold_wcs  250.91  0.3194  373.6   241.4       247.5       216.7       224.4
===========  ======  ======  ======  ==========  ==========  ==========  ==========

The sink currents in the table are those of the transistor netlist. Every
DC figure printed for every run is equal on both netlists, except the sink
current at ff_cold, ff_cold_wcs and fs (0.02 µA at most), r_ds at fs
(0.01 kΩ), VCG and the margins of the IGM mirror and cascode (0.1 mV), IGM
(1 nA) and I_VDD at fs (0.1 µA). The least margin of any device stays
84.6 mV at the corners and 64.1 mV at the crossings (the IGM cascode, at
ss_hot and ss_cold), and the input resistance at 1 kHz is equal on both
netlists at every run. The comparison was made on the two printed
outputs with the device names taken out.

The input impedance of the extraction is 6.0 to 6.3 Ω higher at 20 MHz and
6.6 to 8.9 Ω higher at 600 MHz. The extraction adds the wiring capacitance
(33.9 fF from IN0 to OUT0, 24.2 fF from OUT0 to VCG, 3.4 fF from IN0 to VCG
and 125 fF from VCG to VSS) and gives each finger its own drain and source
areas. Which of the two raises the impedance has not been run separately.

The bias cell's extraction (``build/extracted/hrm8_bias.spice``, written by
``make``) holds 216 fingers, 31 dummy fingers (27 nMOS on VSS and 4 pMOS on
VDD), the cap_cmim and 106 wiring capacitors. It holds no resistors. Each
finger is given its part by ``llaweave/bias_extracted.py`` from its model,
size and nets, as given in the following table. The internal nets NR, XG and
PD carry their labels in the extraction.

============  =============  =====  =====  ======  =====  ==================
Part          Model          Drain  Gate   Source  Bulk   Fingers
============  =============  =====  =====  ======  =====  ==================
reference     sg13_lv_nmos   IBIAS  IBIAS  VSS     VSS    5/0.8 µm, 2
sink j        sg13_lv_nmos   SNKj   IBIAS  VSS     VSS    5/0.8 µm, 25 each
replica sink  sg13_lv_nmos   NR     NR     VSS     VSS    5/0.8 µm, 2
IGM sink      sg13_lv_nmos   XG     IBIAS  VSS     VSS    5/0.8 µm, 2
replica       sg13_lv_nmos   VCG    VCG    NR      VSS    5/0.5 µm, 2
IGM cascode   sg13_lv_nmos   PD     VCG    XG      VSS    5/0.5 µm, 2
pMOS diode    sg13_lv_pmos   PD     PD     VDD     VDD    8/2 µm, 2
IGM output    sg13_lv_pmos   IGM    PD     VDD     VDD    8/2 µm, 2
VCG output    sg13_lv_pmos   VCG    PD     VDD     VDD    8/2 µm, 2
capacitor     cap_cmim       VCG    VSS                   26 × 26 µm, 1
dummy         sg13_lv_nmos   VSS    VSS    VSS     VSS    left out
dummy         sg13_lv_pmos   VDD    VDD    VDD     VDD    left out
============  =============  =====  =====  ======  =====  ==================

The parts and their finger counts are taken from the bias cell's transistor
netlist, so the two cannot drift apart. Both diffusion orders are tried, as
for the buffers. At tt the cascode finger X18 (written PD, VCG, XG) and X62
(written XG, VCG, PD) give the same ids, vds and vdss to all seven printed
digits, and each carries 9.9715 µA, half of the 19.943 µA of mgc in the
transistor netlist. The pMOS diode fingers X128 and X228 carry 9.9714 µA
with 589.4 mV over 227.2 mV, as mpd1 does. The extraction is refused,
naming the file and line, when a device fits no part, when a line is
neither a kit MOS, the cap_cmim, a capacitor nor a resistor of at least
1 TΩ, when the cap_cmim differs from the table ``buffer`` in size or nets,
or when the subcircuit ports differ from IBIAS, IGM, SNK0 to SNK7, VCG, VDD
and VSS in name or order. It is refused as well when a part holds another
number of fingers than the transistor netlist gives it, when the cell holds
no cap_cmim or more than one, or when the file is missing.

The margin is judged on every finger of both cells, and each sink's current
is the sum of its 25 fingers, judged within 2% of 250 µA as before. The
three runs were made by

::

    make
    PYTHONPATH=$PWD python3 scripts/cb_op.py --out build/cb_op_t
    PYTHONPATH=$PWD python3 scripts/cb_op.py --out build/cb_op_x \
        --netlist build/extracted/hrm8_cb.spice
    PYTHONPATH=$PWD python3 scripts/cb_op.py --out build/cb_op_xb \
        --netlist build/extracted/hrm8_cb.spice \
        --bias-netlist build/extracted/hrm8_bias.spice

and all three pass. With both cells extracted every printed DC figure of
every run differs from the run with the extracted buffers alone by one in
the last printed digit at most, except IGM, which moves by 2 nA at ff_cold
and ff_cold_wcs. The eight sink currents of a run are equal to 0.01 µA, and
they differ from those of the transistor netlist by 0.02 µA at most (ff_cold
and ff_cold_wcs). The least margin of any device stays 84.6 mV at the
corners and 64.1 mV at the crossings, on the IGM cascode finger X18 at
ss_hot and ss_cold. The comparison was made on the printed outputs of the
three runs.

The input impedance at IN0 is compared in the following table, in ohms,
between the run with the extracted buffers alone (cb) and the run with both
cells extracted (both).

===========  ======  ======  =======  =======  ==========  ==========
Run          20 MHz  20 MHz  600 MHz  600 MHz  600 MHz     600 MHz
             cb      both    cb       both     real, cb    real, both
===========  ======  ======  =======  =======  ==========  ==========
tt           292.6   291.8   260.9    235.5    237.3       194.6
ss_hot       332.9   331.9   290.5    256.5    258.2       202.9
ff_cold      249.6   249.3   226.6    209.2    210.2       180.0
sf           295.5   294.7   262.0    236.1    237.6       194.1
fs           288.8   288.1   259.0    234.4    236.5       194.7
ss_cold      259.4   258.9   230.2    211.1    211.1       178.6
ff_hot_low   323.0   322.2   286.8    254.8    257.4       204.7
ss_hot_bcs   335.6   334.5   292.8    258.4    260.0       204.1
ff_cold_wcs  247.5   247.1   224.4    207.3    208.2       178.6
===========  ======  ======  =======  =======  ==========  ==========

The 600 MHz impedance falls by 17 to 34 Ω and the 20 MHz impedance by 0.3
to 1.1 Ω. The extraction puts 256.9 fF of wiring capacitance on SNK0, which
is IN0 in the bench. Of this, 111.2 fF goes to VSS, 115.5 fF to SNK1 and
18.5 fF to IBIAS. Each other sink carries 264.5 to 265.6 fF, and neighbouring
sink tracks in the channel are coupled by 115.5 to 116.2 fF. As a hand
check, the tt impedance of the buffer run (260.9 Ω with a real part of
237.3 Ω, taken as capacitive) in parallel with 256.9 fF to ground gives
231.1 Ω with a real part of 186.3 Ω at 600 MHz, against 235.5 Ω and 194.6 Ω
simulated. The hand figure takes all of the capacitance to ground, while
SNK1 and IBIAS are not at AC ground in the bench. In the mixer the coupling
between neighbouring sinks joins buffer inputs of neighbouring phases. Its
effect on harmonic rejection has not been run.

4 Hand comparison
=================

At tt the mirror gives 25/2 × 20 µA = 250.00 µA by hand, and the bench reads
250.67 µA. The buffer's g_m/I_D of 17.42 at 250 µA gives 1/g_m = 229.6 Ω,
against 228.9 Ω from the operating point, which differ only by the sink's
0.27% of extra current. The input resistance from the operating point,
(1 + g_ds·R_L)/(g_m + g_mb + g_ds) in parallel with the sink, is 253.3 Ω,
and the AC probe reads 253.3 Ω at 1 kHz. The script prints these lines with
each run.

5 Layout needs
==============

The device list of each cell is given in the following table.

==========  ===========================================================
Cell        Devices
==========  ===========================================================
hrm8_cb     mcb0_1 to mcb7_5 (25/0.5 µm, 5 fingers), five for each buffer
hrm8_bias   msk0_1 to msk7_25 (200 sink units), mref1 and mref2,
            mrs1 and mrs2, mgs1 and mgs2 (all 5/0.8 µm), mrep and mgc
            (10/0.5 µm, 2 fingers), mpd1, mpd2, mpg1, mpg2, mpr1 and
            mpr2 (pMOS 8/2 µm), xcvcg (cap_cmim 26 × 26 µm)
==========  ===========================================================

The nMOS units of hrm8_bias (200 sink units, the two reference units, the
two replica sink units and the two IGM units) must share one common-centroid
array with dummies at its edges, because the sink current follows the
reference diode and the buffer source follows the replica sink units. Each
sink's 25 units should be spread over the array so that every sink has the
array's centroid. The replica mrep and the cascode mgc should be drawn with
the buffers' finger width and placed next to hrm8_cb, or at least in the
same orientation, because the buffer source follows the replica's V_GS. The
six pMOS units share one row with a common centroid for the diode and its
two outputs. The buffers are drawn as section 6 describes.

6 Layout of hrm8_cb
============
The cell is drawn by llaweave from the table ``cb_cell`` of
``design/hrm8.toml``, which takes its device sizes, unit count and cell name
from the table ``buffer``. Each pair of buffers that forms one baseband
output is one matched common-gate pair (common-gate pair datasheet), whose
halves A and B are the two buffers. A half is five units of five fingers of
5/0.5 µm, so it is the buffer of section 2. The four pairs stand in one row
inside their own closed p-tap rings, with one dummy unit at each row end.
Their gate trunks end on one Metal4 track that carries VCG, and their source
and drain trunks rise on Metal3 past that track to the cell's top edge. The
rings are joined on Metal1 along their bottoms.

The pairs are given in the following table, from left to right.

=============  ======  ======  =================
Cell           Half A  Half B  Baseband output
=============  ======  ======  =================
hrm8_cb_pair0  CB0     CB4     BB0
hrm8_cb_pair1  CB7     CB3     BB1
hrm8_cb_pair2  CB6     CB2     BB2
hrm8_cb_pair3  CB5     CB1     BB3
=============  ======  ======  =================

The pins are given in the following table.

=============  ======  =============================================
Pin            Metal   Place
=============  ======  =============================================
IN0 to IN7     Metal3  top edge, above the source trunk of each half
OUT0 to OUT7   Metal3  top edge, above the drain trunk of each half
VCG            Metal4  left edge
VSS            Metal1  along the bottom sides of the rings
=============  ======  =============================================

The cell measures 144.92 × 21.31 µm, which is 3,088.2 µm² (drawn by
``make``, figure hrm8_cb.area_um2 of ``signoff run signoff/hrm8.toml
--only drc,lvs,pex,lef,rebuilt``). Each pair is 35.48 × 19.41 µm and the
pairs are 1 µm apart. The cell is signed off on Magic's netlist without a
merge of parallel fingers, because a merge would join the separate units.
The own checks (``python3 scripts/own_checks.py``) find every pair's ring
closed, each buffer at five units of five fingers and both halves of each
pair on the pair's centroid.
=======
7 Layout of hrm8_bias
=====================

The bias cell hrm8_bias is drawn by ``llaweave/bias_cell.py`` from the table
``bias_cell`` of ``design/hrm8.toml``, which takes every size and count from
the table ``buffer``. Five blocks stand in their own rings on either side of
a Metal4 channel, as in the transconductor cell. The blocks are given in the
following table.

=====  ==========================================  ======  =====  ========
Block  Devices                                     Ring    Row    Grid
=====  ==========================================  ======  =====  ========
n      mref, msk0 to msk7, mrs, mgs (206 units)    p-tap   lower  9 x 23
cap    xcvcg (cap_cmim 26 x 26 µm)                 p-tap   lower  none
p      mpd, mpg, mpr (6 units)                     n-tap   upper  2 x 3
rep    mrep (10/0.5 µm, 2 fingers)                 p-tap   upper  1 x 1
cas    mgc (10/0.5 µm, 2 fingers)                  p-tap   upper  1 x 1
=====  ==========================================  ======  =====  ========

The 206 nMOS units share one common-centroid unit array of eleven groups
(REF, CB0 to CB7, RS and GM), so each sink, the reference diode, the replica
sink and the IGM units all have the array's centroid. The centre slot of the
9 by 23 grid is a filler, and one dummy closes each row at both ends. The
reference, sink and IGM groups share one gate track (IBIAS), and the
reference's drain joins IBIAS in the channel. The replica and the cascode are
one-unit arrays of two 5 µm fingers, drawn in the same orientation as each
other. The three pMOS groups share one gate track (PD) in one n-tap ring.

The capacitor's bottom plate (Metal5) is taken to VSS through a row of Via4
on its rim. The top plate (TopMetal1) reaches VCG through a TopMetal1 tongue
over the rim to a Metal5 island beside the plate, a TopVia1 and a Via4. The
capacitor's p-tap ring holds no transistor. Every port is a Metal4 pin at the
left (IBIAS, VCG, IGM, VDD, VSS) or right (SNK0 to SNK7) cell edge.

The cell measures 74.40 × 91.23 µm (6,787.5 µm² as signoff reported it). It
passed drc, lvs and pex in ``signoff run build/bias.toml --only
drc,lvs,pex`` on a scratch configuration that lists the cell alone, and
``signoff run signoff/hrm8.toml --only drc,lvs,pex,lef,rebuilt`` then passed
on all 79 drawn cells. It is signed off on Magic's netlist, like hrm8_gm,
because a merge would join its parallel units. The own checks (``python3 scripts/own_checks.py``) judge the
rings, the unit counts and centroids of every array, and each sink's 25:2
ratio to the reference read from the drawn gate areas.

8 Open items
============

The sink's output resistance of about 6 kΩ costs about 4% of the signal
current. The buffer source rises to 0.398 V at ss_cold, above the 0.30 V at
which the switch core's on-resistance was sized, and the switch
on-resistance there has not been run here; the review of the buffer change
found the path impedance over its budget at ss and 85 °C (design review
table, finding B1). No mismatch samples have been run on this bench. The
bench runs with both cells taken from their extractions (section 3.4). The
115.5 to 116.2 fF between neighbouring sink tracks of hrm8_bias couples the
buffer inputs of neighbouring phases, and its effect on harmonic rejection
has not been run.
