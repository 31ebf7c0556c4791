==================
hrm8 design review
==================

1 Review
========

The plan of llaweave and hrm8 (llaweave architecture) went through one design
review before any design work began. As the introduction of the design review
of the plan describes, three reviewers who had no part in the plan were given
only the requirements and the plan. Each looked for one kind of failure across
the whole design (ordinary operation at the typical corner, limits and mode
changes, and the budgets) and worked concrete cases. Their findings are entered
here as R1 to R9, with the severity that the review gave them.

A second review of the plan found two further cases by reading the plan and the
specification. Nothing was simulated in it. Its findings are entered as S1 and
S2, and no severity is entered for them. For each case the shortest
simulation that shows it was run where the part exists. Case S1 concerns the
transconductor, which is not drawn yet, so nothing was simulated for it.

Four parameter sets that the switch-array check accepted were then drawn at
random and run through drc and lvs (finding H1). The changes made for S1, S2,
H1 and R1 went to one more reviewer (findings V1 to V3), and a prototype of
the signal path was run outside the project at the review after the first cell
(findings P1 to P6 and W1). No severity is entered for these findings.

When the buffers and bias were sized, the plan's cascoded buffer sinks did not
fit under the buffer source, and the sinks became plain mirrors with the
buffer source at the sink's own V_GS (hrm8 common-gate buffers and bias
datasheet, section 2). That change went to one fresh reviewer, who was given
the requirements, the plan and the change and worked with short ngspice runs
of its own and hand calculations outside the project. Its findings are
entered as B1 to B7, with the severity it gave them.

When the passive cells were drawn, the capacitor cells left the plan's
common centroid for a rows placement, to fit the area budget (hrm8 loads
and capacitors datasheet, section 6). That change, with the passive values,
the baseband pole and the stacking trials, went to one fresh reviewer, who
was given the requirements, the plan and the change and worked with
behavioural ngspice models and hand calculations of its own outside the
project. Its findings are entered as C1 to C8, with the severity it gave
them.

2 Findings
==========

The status column gives the state of this repository today. Eight cells of
hrm8 are drawn: the switch core hrm8_sw, the transconductors hrm8_gm, the
common-gate buffers hrm8_cb and their bias hrm8_bias, the loads hrm8_rl, and
the capacitor cells hrm8_cin, hrm8_cbb and hrm8_cc. The switch core holds 48
multi-finger sg13_lv_nmos switches of 5 or 7 fingers of 2 µm × 0.13 µm (272
fingers, 34 on each LO phase), 12 dummies, a p-tap strip along every row and
a closed p-tap guard ring, with its pins on metal. Every cell is drawn by
KLayout from design/hrm8.toml and passes the drc (the kit's main and extra
rule decks, without the antenna rules and without density), lvs (Magic and
netgen with device sizes), pex and lef checks of signoff, and so do the
cells of the primitive sweeps (finding H1 below). The xschem symbol,
schematic, SPICE netlist and LEF of each cell are written from the same
parameter set by scripts/views.py and scripts/write_lef.py. A bad parameter
set is refused field by field (tests/test_params.py and the tests of each
primitive). The LO drivers and the top are not drawn, and no bench of the
whole mixer exists. A part that is not built yet is held as a pending row
of signoff, and the rows are named in the tables.

The findings of the design review of the plan are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 22 15

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - With a switch per unit finger and the long windows of the first conv
       method, the review estimated several hours of two cores for one
       sign-off run. CI allows 60 minutes.
     - high
     - As in the plan. Conv uses two 65 ns transients and compares HRR at
       equal IF, and iip3 uses a 100 ns window with the baseband response
       fitted. Each switch is drawn as one multi-finger device, the weight faults are
       judged at tt through the row hrr3_typical, and the CI time budget is
       written down (llaweave architecture, section 7).
     - The run time per simulated ns of the extracted switch core on one
       thread is measured by scripts/time_switch_core.py and recorded in the
       hrm8 switch core datasheet (section 5). The time of a whole
       sign-off run is recorded as each bench is added.
     - Not met by estimate. Magic extracts every switch finger as a device
       of its own (296 devices, 4.28 CPU s per simulated ns at 1 ps). A
       capacitance-only netlist with the fingers merged runs at 0.17 s per
       ns at the chosen 10 ps step, but the switch core is signed off with
       wire resistance (finding W1), where only 23 fingers merge and the
       core runs at 1.06 to 1.45 s per ns (hrm8 switch core datasheet,
       sections 6.3 and 6.4). Scaled to the whole mixer, a conv run then
       takes about 250 to 300 s and a sign-off two hours or more on two
       cores.
       Pending row ``own:ci_time_budget``.
   * - R2
     - The output conductance of the transconductor units loads each buffer
       input in step with the weight staircase, and the LO-rate ripple that
       folds down through it leaves HRR3 within about 1 dB of its row at tt.
     - high
     - As in the plan. Each transconductor unit has an output resistance of
       at least 40 kΩ, and at least 4 pF is placed across each buffer input
       pair (llaweave architecture, section 2.5).
     - A behavioural sweep over unit output resistance and buffer input
       capacitance, then the schematic conv bench at all corners.
     - Behavioural part met. With the unit's measured transconductance,
       least output resistance (49.7 kΩ) and output capacitance (16.85 fF)
       and 4 pF across each pair, ``scripts/hrr_sweep.py`` gives HRR3
       42.70 dB with ideal switches (hrm8 behavioural harmonic rejection
       datasheet, section 3.4), and it agrees with an ideal-switch ngspice
       deck within 0.01 dB (section 4.2). The model does not reproduce the
       plan's 35.7 and 42.8 dB from the plan's own error term (section
       4.3). The conv bench is not built. Pending rows ``hrm8:spec:*``.
   * - R3
     - A self-biased inverter at moderate gm/Id needs almost the whole 1.2 V
       supply. A cascoded pMOS source above it then has no headroom, and the
       current and gain fall at ss and −40 °C.
     - high
     - As in the plan. Units run at gm/Id of at least 25 V⁻¹ with a long
       channel, each side has one long-channel pMOS source, and all devices
       keep V_DS ≥ V_dsat + 50 mV at all corners and crossings (llaweave
       architecture, section 2.3).
     - An operating-point bench at 5 corners and 3 crossings that fails when
       a device leaves saturation.
     - Met. Units at gm/Id of at least 25.98 and a shared long-channel
       source; ``scripts/gm_op.py`` finds every device at least 78.4 mV
       over V_dsat at every corner and crossing, on the transistor netlist
       and on the extraction of hrm8_gm (hrm8 transconductors datasheet,
       sections 5.2 and 5.4), both in ``make check``.
   * - R4
     - Because KLayout assigns source and drain by geometry, a mirrored
       transconductor unit or a switch is counted in the wrong group, and a
       clean array fails the ratio and centroid check.
     - medium
     - As in the plan. Devices are grouped by their gate net and the
       unordered pair of their other two nets.
     - A clean array with alternately mirrored units passes, and one unit
       moved to another group fails, in both orders.
     - Fixed. ``tests/test_checks.py`` holds both cases on test layouts, and
       ``scripts/own_checks.py`` judges the groups of every drawn cell in
       ``make check`` (llaweave own layout checks, section 1).
   * - R5
     - A malformed width or length string makes the PCell of the kit draw an empty
       cell, a device without contacts or a device of the wrong size, and
       KLayout still exits with status 0.
     - medium
     - Strings are written only from integer nanometres (pcell_size in
       llaweave/kit.py). A finger under 0.3 µm that is no multiple of 10 nm is
       refused in the parameter set. After every PCell call, check_mos in
       llaweave/layout.py checks the drawn cell for gates, contacts on each
       diffusion and the requested drawn W and L, and the draw script exits
       non-zero when the check fails.
     - tests/test_params.py loads the five inputs tests/cases/params/r5_*.toml,
       and each is refused with an error naming the field. tests/test_layout.py
       passes the raw strings to the PCell inside KLayout and checks that
       check_mos refuses what is drawn. The string "2uu" draws a correct 2 µm
       device, so it is caught only by the string writer, which cannot write
       it.
     - Fixed.
   * - R6
     - Because the trnoise source of ngspice gives a different waveform on
       each run even with a fixed seed, a check built on one run can pass once
       and fail the next time.
     - medium
     - As in the plan. The comparison averages 64 segments over whole bands,
       and a repeatable noise waveform comes from a seeded Python generator
       through a PWL source (llaweave architecture, section 6.3).
     - The sizing run made twice gives the same verdict, and a copy with the
       density doubled fails.
     - Not built yet. Pending row ``own:study_trnoise``.
   * - R7
     - Because the impedance of a switch is small against the rest of its
       path, cutting the middle switch from 7 to 5 units moves the path gain by less
       than 2 % and HRR3 stays above its row. The planted switch-weight fault
       is then missed.
     - medium
     - As in the plan. The hrr3_typical entry is kept and listed as a miss
       with this bound, and the sine-law check of the drawn weights catches
       the same patch as a second entry. The design is not weakened to catch
       the fault.
     - The fault run in each sign-off run, the sine-law check, and a unit test
       that recomputes the bound from design/hrm8.toml.
     - The sine-law check and its fault entry are built and caught in
       ``signoff run``, and ``tests/test_bound_r7.py`` recomputes the bound
       (42.8 dB of HRR3 under the fault). The conv run on the faulted copy
       is pending row ``own:fault_switch_weight``.
   * - R8
     - A divide-by-4 Johnson counter at 800 MHz gives 90° steps. Using both
       edges of the clock instead puts its duty error into each slot width,
       which costs HRR5 heavily.
     - low
     - As in the plan. The LO interface names a Johnson counter of four
       flip-flops clocked at 1.6 GHz (llaweave architecture, section 2.2).
     - The staircase model with measured slot widths, run when the PLL is
       designed.
     - Interface fixed in the plan. Pending row ``own:next_pll``.
   * - R9
     - In a static slot state the coupling capacitors block the transconductor
       noise that folds down from the LO harmonics in operation. The
       quasi-static bench therefore reads the 1/f corner too high.
     - low
     - As in the plan. The white floor includes the folded transconductor
       noise, taken from its .noise density and the measured harmonic gains.
     - One seeded-noise transient at tt compared with the quasi-static floor.
     - Not built yet. Pending row ``own:bench_noise``.

The findings of the second review are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 22 15

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - S1
     - Nothing in the plan sets the DC level of the RF inputs. A bench whose
       ideal RF source carries a DC level hides the omission.
     - not entered
     - The RF gate bias is made inside the block from a replica through rppd
       resistors. The place and area of the RF input coupling capacitors are
       stated and taken into the area budget. All benches drive RF through
       capacitors, and the source sets no DC level.
     - The rule is written into the pending rows. The operating-point
       bench drives RFP and RFN only through series capacitors.
     - Built in the cell. hrm8_gm biases its RF gates from a seven-unit
       replica through two rppd feeds of 12.33 kΩ at tt (at least 11.01 kΩ
       over the corners), drawn in the cell and signed off with drc, lvs,
       pex and lef (hrm8 transconductors datasheet, section 7). Each RF pin
       carries 1.87 pF of gates against the plan's 1.2 to 1.3 pF. Pending
       rows ``own:gm_area``, ``own:gm_rf_load`` and
       ``own:benches_ac_coupled`` (no mixer bench exists yet).
   * - S2
     - The plan defines neither the order of the LO phases nor which buffer
       pair forms each output, and no bench measures output phase. A mirrored
       I/Q spectrum, or BB1 and BB3 swapped, would pass sign-off.
     - not entered
     - The LO order and output map of section 3 are adopted as the interface.
     - ``python3 -m pytest tests/test_slotmap.py`` on the ideal-switch model
       (section 3), and ``scripts/switch_phase.py`` on the extracted switch
       core with ideal transconductor and buffer stand-ins, run by ``make
       check`` (hrm8 switch core datasheet, section 4). The check at the
       mixer's output pins needs the conv bench.
     - Fixed for the plan and checked at the switch core. The check at the
       mixer's outputs is not built yet (pending row

The finding of the random draw is given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 25 25 25 20

   * - #
     - Failing case
     - Fix
     - Test or run
     - Status
   * - H1
     - Of four parameter sets that the switch-array check accepted, three
       failed the kit's DRC and two had shorted ports (a path shorted to VSS
       among them), because the pitches were fixed for 0.13 µm fingers.
     - Every pitch and offset that depends on the device comes from the
       PCell drawn for the set (llaweave/switch_array.py), and the outline is
       planned from the same extents in plain Python (llaweave/switch_plan.py),
       which a drawn PCell must match or the drawing stops. A p-tap strip runs
       along every row, so large arrays keep every diffusion within 20 µm of a
       tap (rule LU.b). The check refuses, with the field and the reason, a
       finger under 880 nm (its two Metal2 straps and the gate pad would break
       M2.b), a pMOS switch and an n-tap ring (not drawn yet), and an array
       over 40,000 µm², which its sweep could not sign off within CI's time.
     - The 33 sets of tests/cases/sweep/switch_array.toml, the four sets of
       the draw among them, are drawn as cells of one GDS by ``make`` and
       signed off with drc, lvs and pex in ``signoff run
       signoff/hrm8.toml``. tests/test_sweep.py checks that the list spans
       every field's range and that each drawn outline equals the planned
       one, and tests/test_params.py holds a case just past each refusal.
     - Fixed. All 33 sets pass drc, lvs and pex (``signoff run
       signoff/hrm8.toml``). Two later random draws of twelve sets each,
       run outside CI, found two more faults, both fixed: dummy ties off
       the 5 nm grid on fingers of an odd multiple of 5 nm (sweep set
       sw_w2005 fails without the fix), and gate bars 205 nm under the tap
       strip, which failed M1.e in one run of twelve cells but passed
       alone. The n-tap ring is drawn and signed off on the unit-array
       sweep (common-centroid unit array datasheet). pMOS switch arrays are
       still refused, pending row ``own:switch_pmos``.

The findings of the review of the change are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 25 25 25 20

   * - #
     - Failing case
     - Fix
     - Test or run
     - Status
   * - V1
     - The CI budget left out the primitive sweep, the rebuilds in each
       fault's copy and the serial build-to-extraction chain, so it passed
       60 minutes on two cores before any conv run was timed.
     - As in the plan. Every part gets a budget line, timed as it is built,
       the sweep is held to 5 minutes on two cores, each fault rebuilds only
       what its patch touches (llaweave architecture, section 7).
     - The time of each part and of each whole CI run, in the CI budget.
     - The sweep is timed (CI budget, section 2). The whole budget is
       pending row ``own:ci_time_budget``.
   * - V2
     - Self-bias behind series MIM capacitors does not fit the area, and a
       one-unit replica against a five-unit side has no margin at the
       transconductor output.
     - As in the plan. A seven-unit replica side in the common-centroid
       array, and no series capacitor at the RF gates (llaweave
       architecture, section 2.3).
     - The operating-point bench at every corner, crossing and mismatch
       sample.
     - Met at transistor level for the window. The replica through two
       rppd feeds of at least 11 kΩ holds every side output at least
       52.2 mV inside its window at every corner and crossing and 86.9 mV
       in 40 samples, the sides of one transconductor 20.2 mV rms apart
       (hrm8 transconductors datasheet, section 5). Single unit currents
       miss their 5% bound in the samples (pending row
       ``own:gm_unit_spread``). The replica is drawn in hrm8_gm (section 7
       of the same datasheet), and the same bench passes at every corner
       and crossing on its extraction (section 5.4).
   * - V3
     - A switch-weight fault entry on the typical HRR3 row is never caught,
       so it would hold the sign-off open for ever.
     - As in the plan. The fault entry names the sine-law check, and the
       HRR3 under the same patch is measured at tt in every CI run and held
       as a listed miss with the bound of R7.
     - The fault entry in every sign-off run, the own HRR3 step and the
       bound's unit test.
     - The fault entry names the sine-law check and the bound's unit test
       is built. The own HRR3 step is pending row
       ``own:fault_switch_weight``.

The findings of the prototype of the signal path, and of the drawn cells
wired together (W2), are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 25 25 25 20

   * - #
     - Failing case
     - Fix
     - Test or run
     - Status
   * - P1
     - With nothing at each side's pMOS source node, the unit gives
       0.317 mS at 220 MHz and the mixer 3.3 dB of gain at tt.
     - As in the plan. The two sides of each transconductor share one pMOS
       source node (llaweave architecture, section 2.3).
     - The sizing study's unit transconductance at 220, 620 and 1,020 MHz,
       and the conv bench's gain at every corner.
     - The sizing study gives 0.6019 mS per unit at 220 MHz at tt with the
       shared source (``scripts/gm_sizing.py``, hrm8 transconductors
       datasheet, section 3). The conv bench is not built yet. Pending row
       ``hrm8:spec:conversion_gain``.
   * - P2
     - The unit transconductance rises with frequency, which costs about
       0.9 dB of HRR3 and 1.7 dB of HRR5.
     - As in the plan. The sizing study reports the tilt with the shared
       source.
     - The same sweep.
     - Measured. With the shared source the unit gives 0.6019, 0.6188 and
       0.6506 mS at 220, 620 and 1,020 MHz at tt, a rise of 8.10%
       (``scripts/gm_sizing.py``, hrm8 transconductors datasheet,
       section 3). In the behavioural sweep at the design point it is
       taken with the unit's output resistance and capacitance (HRR3
       42.70 dB, hrm8 behavioural harmonic rejection datasheet, section
       3.4). Its cost in the mixer is for the conv bench.
   * - P3
     - The 15 ns of settling is shorter than the coupling time constant, so
       a cosine start leaves a DC step behind the coupling capacitors.
     - As in the plan. Tones start at zero phase, or the bench settles for
       five time constants.
     - The conv bench's unused bins 20 dB under the smallest response.
     - Not built yet. Pending row ``own:bench_conv``.
   * - P4
     - With every slot pulse low at t = 0, the path nodes float in the
       operating point.
     - As in the plan. One slot pulse is high at t = 0.
     - The conv bench's operating point.
     - Not built yet. Pending row ``own:bench_conv``.
   * - P5
     - Magic's unmerged netlist and the merged one differ by more than
       0.2 dB in HRR3 and HRR5 at the default tolerance.
     - None in the plan yet. The merged-netlist comparison records it at
       tighter tolerances.
     - The merged-netlist comparison.
     - Not met. The merged netlist's third and fifth harmonic responses lie
       0.43 and 0.75 dB under Magic's at every tolerance from 1e-3 to 1e-5,
       from the kit model's treatment of ng (hrm8 switch core datasheet,
       section 6.2). hrm8_sw's benches now run on its RC netlist, where
       only 23 of 296 fingers merge, so the offset no longer enters them.
       Pending row ``own:merged_netlist``.
   * - P6
     - The shared pMOS source restores the gain, but keeps only 35 mV above
       V_dsat at ss and 85 °C.
     - As in the plan. The source is sized for ss at 85 °C.
     - The transconductor operating-point bench at every corner, crossing
       and sample.
     - Met at transistor level. The shared source keeps 120.2 mV over
       V_dsat at ss and 85 °C and 78.4 mV at ss and −40 °C, the least of
       all corners and crossings (hrm8 transconductors datasheet,
       section 5.2), the same figure on the extraction of the drawn cell
       (section 5.4).
   * - W1
     - Capacitance-only extraction hides the resistance of the phase tracks
       (HRR3 43.0 to 41.1 dB and image rejection 98.8 to 61.7 dB on the first
       layout).
     - As in the plan. A cell is signed off capacitance-only only where RC
       extraction agrees within 0.3 dB in HRR3 and HRR5, and the phase
       distribution is changed first.
     - The same comparison on every layout change of the core and on the
       mixer top.
     - Met by sign-off with resistance. The phase straps, gate cuts and
       buffer buses were widened (hrm8 switch core datasheet, section 4.3).
       The RC loss fell from −1.76 to −0.57 dB in HRR3 and from −0.98 to
       −0.16 dB in HRR5 (``scripts/rc_study.py``). That is still outside
       0.3 dB in HRR3, so hrm8_sw is signed off with
       ``parasitics = "rc"`` and its benches run on the RC netlist. About
       0.4 dB of the HRR3 loss follows where signoff places each net's
       capacitance: pending tool row ``own:rc_piece_placement``.

       ``own:check_output_phase``).
   * - W2
     - The drawn cells' extractions wired together fail HRR3 at every
       corner and the gain at two crossings, from hrm8_gm's side-output
       wiring.
     - None yet.
     - The conv bench on the extracted cells.
     - Not met. Pending rows ``hrm8:spec:hrr3``,
       ``hrm8:spec:hrr3_typical`` and ``hrm8:spec:conversion_gain``.

The findings of the review of the buffer change are given in the following
table. The figures are the reviewer's, from its own runs (ran) or by hand.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 22 15

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - B1
     - With the buffer source at the sink's V_GS, the 7-unit switch has
       103 Ω at tt, 133 Ω at ss and 85 °C and 191 Ω at ss and −40 °C
       (ran), so R_sw + \|Z_cb\| at 3·f_LO reaches 166 Ω at ss and 85 °C
       and 156 Ω at sf, over the plan's 150 Ω, and 223 Ω at ss and −40 °C.
     - medium
     - A wider unit switch (2.3 µm covers ss and 85 °C and sf, 3.3 µm
       ss and −40 °C, at up to 64 fF more gate per phase) or longer sink
       units, which lower the buffer source.
     - R_sw + Z_cb printed at each corner's buffer source from the
       extracted core; the iip3 bench at ss and 85 °C, sf and ss and
       −40 °C.
     - Not met. Pending row ``own:path_impedance``.
   * - B2
     - The sinks (25 units of 5/0.8 µm at 250 µA) give 94% of the 1/f
       power at an output, and the flicker corner reaches 210 to 400 kHz
       over the corners and crossings against the 200 kHz stretch row.
     - medium
     - Sink units of 10/1.6 µm (84 to 142 kHz by the reviewer's runs),
       at about 2,400 µm² more gate and less sink headroom (B5).
     - The noise bench at the five corners, with the sinks made noiseless
       once.
     - Not met by estimate. Pending rows ``own:flicker_sinks`` and
       ``own:bench_noise``.
   * - B3
     - The sinks' 5.4 to 6.6 kΩ against the 211 to 318 Ω buffer input
       takes 0.34 to 0.43 dB of conversion gain, equal on every buffer, so
       HRR is not moved.
     - low
     - None needed.
     - The conv bench at ss and 85 °C.
     - Not built yet. Pending row ``own:bench_conv``.
   * - B4
     - At the IIP3 test peak (375 µA) the buffer keeps 71 mV over V_dsat at
       ss and 85 °C against 101 mV with the source at 0.30 V.
     - low
     - None needed. The peak case joins the operating-point bench.
     - The buffer operating-point bench with ±125 µA injected at the
       buffer inputs.
     - Not built yet. Pending row ``own:cb_op_peak``.
   * - B5
     - At ff, 85 °C and 1.14 V the sink keeps 98 mV over V_dsat at DC and
       66 mV at the test peak, and 33 mV with the longer units of B2.
     - low
     - Raise the sink W/L at that crossing if the units are lengthened.
     - The same bench with +125 µA injected.
     - Not built yet. Pending row ``own:cb_op_peak``.
   * - B6
     - The switch threshold follows the buffer source, so the
       non-overlap gap moves by +5.5 to −2.0 ps over the corners and
       crossings and the 10 to 40 ps range can become about 8 to 46 ps.
     - low
     - Characterise the gap at each corner's buffer source.
     - The LO driver timing bench.
     - Not built yet. Pending row ``own:cell_lo_driver``.
   * - B7
     - No failing case: sink linearity (+22 dBm), supply current (249.7 to
       251.6 µA a sink), sink mismatch (3.4 mV rms differential output
       offset), the bias cascode's headroom and the VCG loop's start-up.
     - none
     - None.
     - None.
     - Nothing to do.

The findings of the review of the passive cells are given in the following
table. The figures are the reviewer's, from its own behavioural runs (ran)
or by hand, on the cells as they were sent to it. The status gives what was
done here afterwards.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 22 15

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - C1
     - The drawn cells and the LO drivers take 46,322 µm² side by side.
       hrm8_cin (155 × 78.5 µm) over hrm8_gm (114 × 107 µm) took a box of
       16,585 µm², and the footprints summed to 35,610 µm², which left 12%
       for the top wiring against the plan's 30%.
     - high
     - Draw hrm8_cin to the outline of hrm8_gm.
     - A trial top with every cell as its box and the intended stacks.
     - hrm8_cin is redrawn to 114.8 × 106.5 µm, and its stack over
       hrm8_gm passes drc, lvs and pex in 12,235 µm². The footprints take
       30,814 µm², 9,186 µm² short of the limit. No top is drawn. Pending
       row ``hrm8:spec:area``.
   * - C2
     - Nets under hrm8_cc put current onto the path nodes that the weights
       do not set. 41.8 fF from an RF gate onto PATH6 gives HRR3 38.6 to
       38.9 dB and HRR5 39.9 to 42.9 dB, 5.2 fF gives 42.1 dB (ran).
     - medium
     - Keep hrm8_cc off the transconductors, or shield it.
     - The couplings of each path node by net in the stacking trial; the
       conv bench on the stack.
     - hrm8_cc is placed over the buffers, where the trial couples its
       path nodes only to VCG (7.6 fF at most). Conv bench not built.
       Pending row ``own:passive_coupling``.
   * - C3
     - In two rows CC2 lay over CC6 (opposite signs) and coupled by
       4.7 fF, which gives HRR3 40.4 dB and HRR5 48.2 dB; the same
       coupling between paths 3 and 5 raises HRR3 to 44.0 dB (ran).
     - medium
     - State the row order and keep paths 2 and 6 apart.
     - ``python3 scripts/cap_coupling.py build/extracted/hrm8_cc.spice``.
     - hrm8_cc is redrawn in one row in path order. Every neighbouring
       pair couples by 2.5 fF, and only CC3 and CC5 are of opposite sign.
       Effect on the mixer not simulated. Pending row
       ``own:passive_coupling``.
   * - C4
     - The three poles quoted imply about 0.4 pF on each output beside the
       baseband capacitor, an output pole of 249 MHz without hrm8_cbb. At
       ss and 85 °C the pole is 50.9 MHz and the 20 MHz IF loses 0.62 dB.
     - medium
     - Read the output-node capacitance, and run conv at ss and 85 °C with
       the drawn passives.
     - ``scripts/bb_pole.py`` (in make check) and the conv bench at ss
       and 85 °C.
     - The pole at each corner is in the hrm8 loads and capacitors
       datasheet, section 5. The output-node capacitance is not read
       apart. Conv bench not built. Pending row ``own:bench_conv``.
   * - C5
     - hrm8_cin over hrm8_gm couples 11.8 fF from the pMOS source gate
       bias PB onto a buffer input. LO-rate steps there could reach the
       sources through PB.
     - medium
     - Give PB's decoupling, or shield the input capacitors.
     - The conv bench at tt on the stack against the unstacked cells.
     - 12.9 fF in the redrawn stack. Not simulated. Pending row
       ``own:passive_coupling``.
   * - C6
     - Leaving the centroid costs no measurable HRR (a 1% gradient moves a
       path gain by about 0.04%), but the plan's centroid rule and the
       ratio-and-centroid check must say which cells they leave out.
     - low
     - State the exception and its reason.
     - The own capacitor check (``scripts/own_checks.py``), which judges
       the rows placement by unit count and size and by unbroken rows.
     - The MIM capacitor array datasheet states the rows placement and
       what the own check judges on it. The plan cannot be edited here.
   * - C7
     - hrm8_cin is 3.61 pF at ff and −40 °C, under the 4 pF budget line,
       which gives 0.22% of the plan's error term against 0.4%.
     - low
     - Name the budget line's corner.
     - ``scripts/passive_values.py`` (in make check).
     - 3.6124 pF at ff_cold, 4.0122 pF at tt. The budget line is at the
       typical corner. Nothing to do.
   * - C8
     - With hrm8_cc over hrm8_cb, path nodes couple to VCG by up to 9 fF,
       and unequal coupling from paths i and i + 4 would leave ripple on
       VCG.
     - low
     - Give VCG's decoupling and every path node's coupling to it.
     - The stacking trial's extraction; the conv bench on the stack.
     - 5.8, 7.6, 7.2 and 2.4 fF from PATH2, PATH3, PATH5 and PATH6 to
       VCG in the redrawn trial. VCG carries the bias cell's 26 × 26 µm
       capacitor. Not simulated. Pending row ``own:passive_coupling``.


3 LO order and output map
=========================

The LO phases are ordered so that LOk lags LO0 by k·45°. At 200 MHz, LOk
therefore rises k·625 ps after LO0. Slot pulse Pm = LOm AND NOT LO(m+1) covers
the interval [m·T/8, (m+1)·T/8), where T is the LO period. Switch S(i,j)
conducts in slot (j − i) mod 8, as in the drawn switch core.

The baseband outputs are formed from the buffers as given in the following
table. The phase is that of each output against BB0 for an RF tone above f_LO.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - Output
     - Positive buffer
     - Negative buffer
     - Phase against BB0
   * - BB0 (I)
     - CB0
     - CB4
     - 0°
   * - BB1
     - CB7
     - CB3
     - lags by 45°
   * - BB2 (Q)
     - CB6
     - CB2
     - lags by 90°
   * - BB3
     - CB5
     - CB1
     - lags by 135°

All four outputs have equal gain, and BB0 + j·BB2 rotates at +δ, where
δ = f_RF − f_LO. The plain pairing of CBj with CBj+4 in the signal path of the
plan (llaweave architecture, section 2.1) gives the mirrored spectrum, so the
core must be wired to this map.

The ideal-switch slot-map model (llaweave/slotmap.py) gives the results in the
following table when run as ``python3 -m pytest tests/test_slotmap.py``.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Case
     - Output phase check
   * - LO order and output map of this section
     - passes
   * - LO order reversed (LOk leads LO0 by k·45°)
     - fails
   * - BB1 and BB3 swapped
     - fails
   * - BB1 with its polarity flipped
     - fails
   * - plain map BBk = CBk − CB(k+4)
     - fails

The same model gives HRR3 of 47.8 dB and HRR5 of 52.3 dB for the 5:7:5 weights.
