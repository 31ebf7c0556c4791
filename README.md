# llaweave

llaweave is a Python library of analog layout primitives for the IHP SG13G2 1.2 V CMOS process. Every cell is drawn from a small typed parameter set through the kit's SG13_dev PCells in KLayout, and the same parameter set writes the cell's xschem symbol and schematic and its SPICE subcircuit. The first block built from it is hrm8, an eight-phase current-commutating passive harmonic-rejection mixer for the receive front end of a software-defined radio.

## 1 Status

The switch core `hrm8_sw` is drawn. It holds 48 switches of 5 or 7 fingers (2 µm by 0.13 µm each, 272 fingers, 34 on every LO phase) with dummies at the row ends and a p-tap strip along every row, inside one closed p-tap guard ring, with every pin labelled on metal. It measures 1,673 µm². It is signed off, and its benches run, on an extraction with wire resistance, since the capacitance-only one reads HRR3 0.5 dB high. Its datasheet is `doc/switch_core.rst`, and the design review table is `doc/design_review.rst`.

The switch array that draws it is a library primitive, meant to draw a clean cell for every parameter set that its check accepts. A fixed sweep of 33 sets (`tests/cases/sweep/switch_array.toml`) spans every field's range, from 4 to 32 phases, fingers of 0.88 to 20 µm by 0.13 to 10 µm, 1 to 8 fingers a unit, weights of 0 to 64, 0 to 4 dummies and rings of 0.3 to 5 µm. `make` draws the sweep as the cells of one GDS, and the sign-off runs drc, lvs, pex and lef on every one of them beside `hrm8_sw`. Sets outside the sweep are not checked in CI. The sweep's times are in `doc/ci_budget.rst`. The guard ring is drawn as a p-tap ring around nMOS or as an n-tap ring in an NWell around pMOS, while the switch array still refuses pMOS switches.

The common-centroid unit array is a second primitive, for the transconductor units. Every unit is its own kit device, and each group of units (with its own gate and drain nets and a named or own source) is placed so that its units' offsets from the array centre add up to zero, with dummies at the row ends inside one closed ring. A sweep of 20 sets (`tests/cases/sweep/unit_array.toml`), nMOS and pMOS, spans every field's range and holds an hrm8-like set of groups of 5, 5, 7, 7, 5, 5 and 7 units. The sweep is signed off as one `[[cell]]` table a set, since signoff takes a single `[library]` table. Its datasheet is `doc/unit_array.rst`.

The matched common-gate pair and the cascoded current mirror are built on the unit array, whose groups may now name their gate and drain nets. The pair is two halves A and B of 2 to 16 separate units each on one gate net G and one centroid. The mirror is a low-voltage cascode with a separate cascode bias VCAS. The reference and every output are groups of one mirror array around one centroid, each branch has as many cascode units as mirror units in a second array, and the two arrays stand in their own rings below a Metal4 channel. Their sweeps (`tests/cases/sweep/cg_pair.toml`, 9 sets, and `tests/cases/sweep/cascode_mirror.toml`, 10 sets) pass drc, lvs, pex and lef and the own checks. Their datasheets are `doc/cg_pair.rst` and `doc/cascode_mirror.rst`.

The transconductor block is sized at transistor level and drawn as the cell `hrm8_gm`. Its nMOS and pMOS unit arrays, pMOS source array, IBIAS mirror and two rppd feeds stand in their own rings on either side of a Metal4 channel, in 12,173 µm². It passes drc, lvs, pex and lef and is signed off on Magic's netlist, since a merge would join parallel units. Its unit (nMOS 8/0.6 µm, pMOS 20/0.5 µm, 20 µA) gives 0.60 mS at 220 MHz with the pMOS counted through the source node that both sides share, and its operating point holds at every corner and crossing of the transistor netlist. Over 40 mismatch samples single unit currents move up to 8.3%, over the 5% bound, which stays a pending row. Its datasheet is `doc/transconductor.rst`. A behavioural model of the switch core with ideal switches, taken with the transconductance, output resistance and output capacitance of the unit in the transistor netlist, gives HRR3 42.70 dB with 4 pF across each buffer input pair (`doc/hrr_sweep.rst`). That figure leaves out the wiring of the drawn hrm8_gm, which loads its side outputs, and with the drawn hrm8_gm the cells put together fail the 35 dB HRR3 row.

The eight common-gate buffers are drawn as the cell `hrm8_cb`, four matched common-gate pairs in one row under a Metal4 VCG track, each pair the two buffers of one baseband output and each buffer five units of five 5/0.5 µm fingers. The cell measures 3,088.2 µm², passes drc, lvs, pex and lef, and is signed off on Magic's netlist. The buffer netlist of the operating-point bench lists the same unit devices, and its operating point holds at every corner and crossing, on the transistor netlist and with the buffers taken from the cell's extraction (`doc/buffer.rst`).

The buffers' bias is drawn as the cell `hrm8_bias` in 6,787.5 µm². Its 206 nMOS mirror units share one common-centroid array, so every 250 µA sink and its reference diode have one centroid, and the replica, the IGM cascode, the pMOS mirror and the 26 × 26 µm VCG capacitor stand in rings of their own beside a Metal4 channel. It passes drc, lvs and pex and is signed off on Magic's netlist. Its layout is section 7 of `doc/buffer.rst`.

The rppd resistor array is a primitive of straight segments side by side in one p-tap ring, each resistor a series chain, matched pairs drawn as a b b a blocks on one centroid and every wire on Metal1 to Metal3. Its sweep of 7 sets (`tests/cases/sweep/resistor_array.toml`) passes drc, lvs, pex and lef. The eight buffer loads are drawn with it as the cell `hrm8_rl`, each two 1/2.84 µm segments of 1,599.3 Ω at tt, in 255.13 µm², signed off on Magic's netlist. Its datasheet is `doc/resistor_array.rst`.

The MIM capacitor array is a primitive of kit cmim units, placed either around one centroid or as one unbroken group of units per capacitor in one or two rows (`placement = "rows"`), drawn with Metal5, TopMetal1, TopMetal2 and their vias only, so that its cells can sit over cells wired at Metal4 and below. Its sweep of 10 sets (`tests/cases/sweep/cap_array.toml`) spans the kit's least and greatest unit, 1 to 32 units, 1 to 8 capacitors, 0 to 2 dummy rings and both placements with 1 and 2 rows. It draws the cells `hrm8_cin` (four 4.0 pF input capacitors, each split into halves of opposite orientation, 12,233 µm²), `hrm8_cbb` (four 0.1 pF baseband capacitors, halved likewise, 542.35 µm²) and `hrm8_cc` (coupling capacitors of 5, 7, 5, 5, 7, 5 units of 0.3 pF, 8,076 µm², in one row) in rows, which pass drc, lvs, pex and lef on Magic's netlist. MIM fills 87%, 48% and 83% of them. Its datasheet is `doc/cap_array.rst`.

The loads and capacitors are measured on their extractions at tt and at the worst- and best-case passive corners (`scripts/passive_values.py`): each load is 1,599.3 Ω at tt (1,755.5 and 1,449.7 Ω), each input capacitor 4.012 pF (4.412 and 3.612 pF), each baseband capacitor 0.102 pF and the coupling capacitors 0.3011 pF per unit, and every figure agrees with the kit's sheet values by hand. With the drawn buffers, bias, loads and capacitors the baseband pole is 65.7 MHz at tt and 50.9 MHz at ss and 85 °C (`scripts/bb_pole.py`). The baseband pole, the conversion gain and the rows of the specification are given with the outputs BB0 to BB3 loaded by hrm8_cbb alone, and a further load from the next stage lowers both the pole and the gain. The capacitor cells are drawn at Metal5 and above, and trials of each over the transconductors or the buffers pass drc, lvs and pex. With the input capacitors drawn to the outline of the transconductors and the coupling capacitors in one row over the buffers, the cells' footprints and the plan's LO drivers take 30,814 µm², which leaves 9,186 µm² of the 40,000 µm² limit for the top wiring. These figures are in `doc/passives.rst`.

The own layout checks (guard ring, unit ratio and centroid, sine law, and the space beside wide metal lines) run on every drawn cell, and the planted faults of an open guard ring, a 7-to-5 switch weight and a 0.21 µm space between the capacitor array's Metal5 trunks are caught in the sign-off (`doc/own_checks.rst`). The closed forms of the flicker-noise study are written in sympy with per-device sums, and `doc/flicker_study.rst` sets the paper's figures beside the recomputed ones (written by `scripts/flicker_report.py`). Every other cell, bench, own check, planted fault and study of the plan is a row of `signoff/pending`, which CI prints.

## 2 Commands

On a machine of the `chip` kind the two commands below do all the set-up they need (the Python package and its test dependencies are installed by pip).

| Command | What it does |
|---|---|
| `make` | draws every cell into `build/gds/`, writes every view and LEF abstract into `build/`, the sweeps' into `build/sweep/` and `build/unit_sweep/`, and the extracted netlists that the sign-off and the benches use into `build/merged/` |
| `make check` | runs the tests (pytest), `signoff run signoff/hrm8.toml`, the own layout checks of every drawn cell (guard ring, unit ratio, sine law, space beside wide lines; `doc/own_checks.rst`), two own checks on the extracted switch core (the spread of the LO phase loads and the signed output phases), the transconductor sizing and operating-point benches and the buffer operating-point bench at every corner and crossing (on the transistor netlists and on the cells' extractions), the values of the loads and capacitors at the three passive corners on their extractions with the loads' spread over 40 seeds, the baseband pole of the buffers with their loads and capacitors at every corner and crossing, and the behavioural harmonic-rejection sweep |

`make views` copies the rebuilt symbols, schematics, netlists and LEF abstracts into `xschem/`, `spice/` and `lef/`, where they are committed. The sign-off's rebuilt check fails when a committed view differs from the rebuilt one.

## 3 Tools

The project needs the machine's `signoff` command, KLayout, xschem, ngspice, Magic and netgen, and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff` is the project's sign-off. The last line of its output is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

LVS in the sign-off is signoff's Magic extraction matched by netgen, and parasitic extraction is Magic's. Neither the kit's KLayout LVS deck nor klayout-pex is run.

The sign-off's drc runs the kit's KLayout deck, which does not report the space rules beside wide metal lines (M1.e, M1.f, Mn.e, Mn.f and TM2.bR) between separate lines. The own space check judges them on every drawn cell (`doc/own_checks.rst`, section 1).

## 4 Layout

| Path | Contents |
|---|---|
| `llaweave/` | parameter sets, device lists, one drawing module a primitive (`guard_ring.py`, `switch_array.py`, `unit_array.py`, `cg_pair.py`, `cascode_mirror.py`, `resistor_array.py`, `cap_array.py`) and one for each of the transconductor and bias cells (`gm_cell.py`, `bias_cell.py`) over shared helpers (`layout.py`), the plain-Python plans (`switch_plan.py`, `unit_plan.py`, `cascode_plan.py`, `gm_plan.py`, `bias_plan.py`, `resistor_plan.py`, `cap_plan.py`, `cap_rows.py`), xschem and LEF writers, slot-map model, transconductor block netlist and checks |
| `design/hrm8.toml` | the block's parameter sets |
| `xschem/`, `spice/`, `lef/` | generated symbols, schematics, netlists and LEF abstracts (committed) |
| `benches/` | ngspice decks |
| `scripts/` | draw, view and measurement scripts |
| `signoff/` | sign-off configuration, the locked specification copy and the pending list |
| `tests/` | pytest tests, own inputs in `tests/cases/` (the primitive sweep in `tests/cases/sweep/`) |
| `doc/` | datasheets and the design review table |

GDS, waveforms, extraction output and logs are never committed.
