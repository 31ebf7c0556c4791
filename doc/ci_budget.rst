.. ---------------------------------------------------------------------------
.. ci_budget.rst  measured time of each part of CI
.. ---------------------------------------------------------------------------

=====================
llaweave CI budget
=====================

1 Budget
========

CI must end within 60 minutes on a machine of two cores. The plan gives a
line for every part (llaweave architecture, section 7), and each line is
measured as soon as its part exists. A part that is not built yet has no
measured line, and the whole budget stays open as the pending row
``own:ci_time_budget`` until the conv bench is timed on the whole block.

2 Measured lines
================

The measured lines are given in the following table. The two-core figures
were taken on the eight-core development machine with the command pinned to
two cores by ``taskset``, while other work shared the machine.

.. list-table::
   :header-rows: 1
   :widths: 35 30 15 20

   * - Part
     - Command
     - Wall time
     - Note
   * - Drawing of the 31 sweep cells of the first sweep into one GDS
     - ``klayout -zz -r scripts/draw.py -rd out=DIR -rd
       sweep=tests/cases/sweep/switch_array.toml``
     - 5.8 s
     - one core
   * - Views of the same 31 sweep cells
     - ``python3 scripts/views.py --out DIR --sweep
       tests/cases/sweep/switch_array.toml``
     - 2.2 s
     - one core, xschem run once per cell
   * - drc, lvs and pex of the same 31 sweep cells
     - ``signoff run`` on a configuration that holds only the sweep's
       ``[library]`` table, ``--only drc,lvs,pex``
     - 71 s
     - two cores, 134 core-seconds, under the 5 minutes that the plan
       allows
   * - extraction and merging of the 34 cells (``make merged``)
     - ``signoff extract`` and ``scripts/merge_extracted.py``
     - 36 s
     - eight cores, 73 core-seconds
   * - Drawing of the 20 cells of the unit-array sweep into one GDS
     - ``klayout -zz -r scripts/draw.py -rd out=build/gds -rd
       sweep=tests/cases/sweep/unit_array.toml``
     - 6.9 s
     - one core
   * - Views of the same 20 cells
     - ``python3 scripts/views.py --out DIR --sweep
       tests/cases/sweep/unit_array.toml``
     - 2.5 s
     - one core
   * - drc, lvs and pex of the same 20 cells
     - ``signoff run`` on a configuration that holds only these cells,
       ``--only drc,lvs,pex``
     - drc 35 s, lvs 13 s, pex 12 s
     - the seconds that signoff reported for each check, not pinned to two
       cores, with other work on the machine
   * - the whole of ``.ci/run`` on a fresh clone, 33 sweep cells and
       hrm8_sw capacitance-only (commit ef3b297)
     - ``CI=true HOME=$(mktemp -d) taskset -c 6,7 bash .ci/run``
     - 6 min 7 s
     - two cores; pytest 136 s, drc 86 s, lvs and pex 111 s, faults 14 s
   * - the same, with hrm8_sw extracted with wire resistance (commit
       870a8a5)
     - the same command
     - 7 min 47 s
     - two cores, while four other jobs shared the machine; pytest 158 s,
       drc 107 s, lvs and pex 118 s, faults 8 s, the switch-phase check
       91 s of CPU
   * - the same, with the 20 unit-array cells, the LEF views and the
       transconductor benches (commit 5068b82)
     - ``CI=true HOME=$(mktemp -d) taskset -c 4,5 bash .ci/run``
     - 9 min 25 s
     - two cores, while other jobs shared the machine; pytest 210 s,
       drc 110 s, lvs and pex 136 s, lef 20 s, faults 11 s, the
       switch-phase check 76 s of CPU
   * - the same, with the common-gate pair and cascoded mirror sweeps,
       hrm8_gm, hrm8_cb, hrm8_bias and the buffer benches, 80 cells
       (commit 7426ce2)
     - ``CI=true HOME=$(mktemp -d) taskset -c 4,5,6,7 bash .ci/run``
     - 11 min 59 s
     - four cores, while other jobs shared the machine; pytest 259 s,
       drc 120 s, lvs and pex 64 s, lef 20 s, faults 13 s
   * - the same, with the resistor and capacitor arrays, their sweeps,
       hrm8_rl, hrm8_cin, hrm8_cbb and hrm8_cc, the passive-value and
       baseband-pole benches, 101 cells (commit a4ade0b)
     - ``CI=true HOME=$(mktemp -d) taskset -c 6,7 bash .ci/run``
     - 14 min 40 s
     - two cores, while two helpers' runs shared the machine; pytest
       271 s, drc 133 s, lvs and pex 158 s, lef 22 s, faults 10 s

The largest sweep cell (sw_p16_cap) lies at the area limit of the
switch-array check, 40,000 µm², so no accepted set is larger than what was
timed here. No bench of the mixer exists yet, so the conv, iip3 and stretch
lines of the plan are not measured. Their estimate is in the hrm8 switch core
datasheet (section 6.4).
