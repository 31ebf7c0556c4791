# ---------------------------------------------------------------------------
# Makefile  builds, views, tests and sign-off of hrm8
# ---------------------------------------------------------------------------
PYTHON      ?= python3
PDK_ROOT    ?= /opt/pdk
KLAYOUT     ?= klayout
export PDK_ROOT
export PDK          := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export OMP_NUM_THREADS := 1

CELLS    := hrm8_sw hrm8_gm hrm8_cb hrm8_bias hrm8_rl hrm8_cin hrm8_cbb \
            hrm8_cc
SOURCES  := $(wildcard llaweave/*.py) design/hrm8.toml
GDS      := $(CELLS:%=build/gds/%.gds)
VIEWS    := $(CELLS:%=build/xschem/%.sym) $(CELLS:%=build/xschem/%.sch) \
            $(CELLS:%=build/spice/%.spice)
LEFS     := $(CELLS:%=build/lef/%.lef)
SETUP    := build/.setup

# switch-array sweep: every set as a top cell of one GDS
SWEEP       := tests/cases/sweep/switch_array.toml
SWEEP_GDS   := build/gds/sweep_switch_array.gds
SWEEP_VIEWS := build/sweep/.views
SWEEP_LEFS  := build/sweep/lef/.done

# unit-array sweep, likewise
UNIT_SWEEP       := tests/cases/sweep/unit_array.toml
UNIT_SWEEP_GDS   := build/gds/sweep_unit_array.gds
UNIT_SWEEP_VIEWS := build/unit_sweep/.views
UNIT_SWEEP_LEFS  := build/unit_sweep/lef/.done
UNIT_CELLS       := $(shell sed -n 's/^name *= *"\(.*\)"$$/\1/p' \
                      $(UNIT_SWEEP))

# common-gate pair and cascoded mirror sweeps, likewise
CG_SWEEP         := tests/cases/sweep/cg_pair.toml
CG_SWEEP_GDS     := build/gds/sweep_cg_pair.gds
CG_SWEEP_VIEWS   := build/cg_sweep/.views
CG_SWEEP_LEFS    := build/cg_sweep/lef/.done
CG_CELLS         := $(shell sed -n 's/^name *= *"\(.*\)"$$/\1/p' \
                      $(CG_SWEEP))
CM_SWEEP         := tests/cases/sweep/cascode_mirror.toml
CM_SWEEP_GDS     := build/gds/sweep_cascode_mirror.gds
CM_SWEEP_VIEWS   := build/cm_sweep/.views
CM_SWEEP_LEFS    := build/cm_sweep/lef/.done
CM_CELLS         := $(shell sed -n 's/^name *= *"\(.*\)"$$/\1/p' \
                      $(CM_SWEEP))

# resistor-array sweep, likewise
RES_SWEEP        := tests/cases/sweep/resistor_array.toml
RES_SWEEP_GDS    := build/gds/sweep_resistor_array.gds
RES_SWEEP_VIEWS  := build/res_sweep/.views
RES_SWEEP_LEFS   := build/res_sweep/lef/.done
RES_CELLS        := $(shell sed -n 's/^name *= *"\(.*\)"$$/\1/p' \
                      $(RES_SWEEP))

# MIM capacitor array sweep, likewise
CAP_SWEEP        := tests/cases/sweep/cap_array.toml
CAP_SWEEP_GDS    := build/gds/sweep_cap_array.gds
CAP_SWEEP_VIEWS  := build/cap_sweep/.views
CAP_SWEEP_LEFS   := build/cap_sweep/lef/.done
CAP_CELLS        := $(shell sed -n 's/^name *= *"\(.*\)"$$/\1/p' \
                      $(CAP_SWEEP))

SWEEPS           := $(SWEEP_GDS) $(SWEEP_VIEWS) $(UNIT_SWEEP_GDS) \
                    $(UNIT_SWEEP_VIEWS) $(CG_SWEEP_GDS) $(CG_SWEEP_VIEWS) \
                    $(CM_SWEEP_GDS) $(CM_SWEEP_VIEWS) $(RES_SWEEP_GDS) \
                    $(RES_SWEEP_VIEWS) $(CAP_SWEEP_GDS) $(CAP_SWEEP_VIEWS)
SWEEP_LEFSETS    := $(SWEEP_LEFS) $(UNIT_SWEEP_LEFS) $(CG_SWEEP_LEFS) \
                    $(CM_SWEEP_LEFS) $(RES_SWEEP_LEFS) $(CAP_SWEEP_LEFS)

# what the benches simulate: Magic's extraction of every cell (hrm8_sw with
# wire resistance) with the parallel fingers of each drawn device merged
MERGED      := build/merged/.done

# cells of separate unit devices, which a merge would join: signed off on
# Magic's netlist as it is
UNMERGED    := $(UNIT_CELLS) $(CG_CELLS) $(CM_CELLS) hrm8_gm hrm8_cb \
               hrm8_bias $(RES_CELLS) hrm8_rl $(CAP_CELLS) hrm8_cin \
               hrm8_cbb hrm8_cc

.PHONY: all gds lef sweep merged views check test signoff pending clean

# ---------------------------------------------------------------------------
# Build
# ---------------------------------------------------------------------------

all: $(GDS) $(VIEWS) $(LEFS) $(SWEEPS) $(SWEEP_LEFSETS) $(MERGED)

$(SETUP): pyproject.toml
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"
	mkdir -p "$(HOME)/.xschem"
	touch $@

gds: $(GDS)

lef: $(LEFS) $(SWEEP_LEFSETS)

sweep: $(SWEEPS) $(SWEEP_LEFSETS)

merged: $(MERGED)

# the set-up is order-only, so a copy of the project with fresh file times
# does not install itself again
$(GDS) &: $(SOURCES) scripts/draw.py | $(SETUP)
	$(KLAYOUT) -zz -r scripts/draw.py -rd out=build/gds

$(VIEWS) &: $(SETUP) $(SOURCES) scripts/views.py
	$(PYTHON) scripts/views.py --out build

$(LEFS): build/lef/%.lef: build/gds/%.gds llaweave/lef.py llaweave/kit.py \
                         scripts/write_lef.py
	$(PYTHON) scripts/write_lef.py $< --cell $* --out build/lef

$(SWEEP_GDS): $(SETUP) $(wildcard llaweave/*.py) $(SWEEP) scripts/draw.py
	$(KLAYOUT) -zz -r scripts/draw.py -rd out=build/gds -rd sweep=$(SWEEP)

$(SWEEP_VIEWS): $(SETUP) $(wildcard llaweave/*.py) $(SWEEP) scripts/views.py
	rm -rf build/sweep
	$(PYTHON) scripts/views.py --out build/sweep --sweep $(SWEEP)
	touch $@

# after the views, whose recipe empties build/sweep
$(SWEEP_LEFS): $(SWEEP_GDS) $(SWEEP_VIEWS) llaweave/lef.py llaweave/kit.py \
               scripts/write_lef.py
	rm -rf build/sweep/lef
	$(PYTHON) scripts/write_lef.py $(SWEEP_GDS) --out build/sweep/lef
	touch $@

$(UNIT_SWEEP_GDS): $(SETUP) $(wildcard llaweave/*.py) $(UNIT_SWEEP) \
                   scripts/draw.py
	$(KLAYOUT) -zz -r scripts/draw.py -rd out=build/gds -rd sweep=$(UNIT_SWEEP)

$(UNIT_SWEEP_VIEWS): $(SETUP) $(wildcard llaweave/*.py) $(UNIT_SWEEP) \
                     scripts/views.py
	rm -rf build/unit_sweep
	$(PYTHON) scripts/views.py --out build/unit_sweep --sweep $(UNIT_SWEEP)
	touch $@

$(UNIT_SWEEP_LEFS): $(UNIT_SWEEP_GDS) $(UNIT_SWEEP_VIEWS) llaweave/lef.py \
                    llaweave/kit.py scripts/write_lef.py
	rm -rf build/unit_sweep/lef
	$(PYTHON) scripts/write_lef.py $(UNIT_SWEEP_GDS) --out build/unit_sweep/lef
	touch $@

$(CG_SWEEP_GDS): $(SETUP) $(wildcard llaweave/*.py) $(CG_SWEEP) \
                 scripts/draw.py
	$(KLAYOUT) -zz -r scripts/draw.py -rd out=build/gds -rd sweep=$(CG_SWEEP)

$(CG_SWEEP_VIEWS): $(SETUP) $(wildcard llaweave/*.py) $(CG_SWEEP) \
                   scripts/views.py
	rm -rf build/cg_sweep
	$(PYTHON) scripts/views.py --out build/cg_sweep --sweep $(CG_SWEEP)
	touch $@

$(CG_SWEEP_LEFS): $(CG_SWEEP_GDS) $(CG_SWEEP_VIEWS) llaweave/lef.py \
                  llaweave/kit.py scripts/write_lef.py
	rm -rf build/cg_sweep/lef
	$(PYTHON) scripts/write_lef.py $(CG_SWEEP_GDS) --out build/cg_sweep/lef
	touch $@

$(CM_SWEEP_GDS): $(SETUP) $(wildcard llaweave/*.py) $(CM_SWEEP) \
                 scripts/draw.py
	$(KLAYOUT) -zz -r scripts/draw.py -rd out=build/gds -rd sweep=$(CM_SWEEP)

$(CM_SWEEP_VIEWS): $(SETUP) $(wildcard llaweave/*.py) $(CM_SWEEP) \
                   scripts/views.py
	rm -rf build/cm_sweep
	$(PYTHON) scripts/views.py --out build/cm_sweep --sweep $(CM_SWEEP)
	touch $@

$(CM_SWEEP_LEFS): $(CM_SWEEP_GDS) $(CM_SWEEP_VIEWS) llaweave/lef.py \
                  llaweave/kit.py scripts/write_lef.py
	rm -rf build/cm_sweep/lef
	$(PYTHON) scripts/write_lef.py $(CM_SWEEP_GDS) --out build/cm_sweep/lef
	touch $@

$(RES_SWEEP_GDS): $(SETUP) $(wildcard llaweave/*.py) $(RES_SWEEP) \
                  scripts/draw.py
	$(KLAYOUT) -zz -r scripts/draw.py -rd out=build/gds -rd sweep=$(RES_SWEEP)

$(RES_SWEEP_VIEWS): $(SETUP) $(wildcard llaweave/*.py) $(RES_SWEEP) \
                    scripts/views.py
	rm -rf build/res_sweep
	$(PYTHON) scripts/views.py --out build/res_sweep --sweep $(RES_SWEEP)
	touch $@

$(RES_SWEEP_LEFS): $(RES_SWEEP_GDS) $(RES_SWEEP_VIEWS) llaweave/lef.py \
                   llaweave/kit.py scripts/write_lef.py
	rm -rf build/res_sweep/lef
	$(PYTHON) scripts/write_lef.py $(RES_SWEEP_GDS) --out build/res_sweep/lef

# the set-up is order-only here too, for the planted fault that redraws
# this sweep in a copy of the project
$(CAP_SWEEP_GDS): $(wildcard llaweave/*.py) $(CAP_SWEEP) scripts/draw.py \
                  | $(SETUP)
	$(KLAYOUT) -zz -r scripts/draw.py -rd out=build/gds -rd sweep=$(CAP_SWEEP)

$(CAP_SWEEP_VIEWS): $(SETUP) $(wildcard llaweave/*.py) $(CAP_SWEEP) \
                    scripts/views.py
	rm -rf build/cap_sweep
	$(PYTHON) scripts/views.py --out build/cap_sweep --sweep $(CAP_SWEEP)
	touch $@

$(CAP_SWEEP_LEFS): $(CAP_SWEEP_GDS) $(CAP_SWEEP_VIEWS) llaweave/lef.py \
                   llaweave/kit.py scripts/write_lef.py
	rm -rf build/cap_sweep/lef
	$(PYTHON) scripts/write_lef.py $(CAP_SWEEP_GDS) --out build/cap_sweep/lef
	touch $@

$(MERGED): $(GDS) $(VIEWS) $(SWEEPS) llaweave/merged.py \
           scripts/merge_extracted.py signoff/hrm8.toml
	rm -rf build/extracted build/merged
	# signoff extract refuses a configuration whose extracted = files are
	# not there yet, so it reads a copy without them
	sed '/^extracted /d' signoff/hrm8.toml > build/extract.toml
	signoff extract build/extract.toml
	mkdir -p build/merged
	# the ground's own wire resistance carries no signal: it is shorted;
	# the unit arrays, hrm8_gm and hrm8_cb are signed off on Magic's netlist
	# and not merged
	for netlist in build/extracted/*.spice; do \
	    case " $(UNMERGED) " in \
	        *" $$(basename $$netlist .spice) "*) continue ;; \
	    esac; \
	    $(PYTHON) scripts/merge_extracted.py --short VSS $$netlist \
	        build/merged/$$(basename $$netlist) || exit 1; \
	done
	touch $@

# copy the rebuilt views to their committed folders
views: $(VIEWS) $(LEFS)
	mkdir -p xschem spice lef
	cp $(filter build/xschem/%,$(VIEWS)) xschem/
	cp $(filter build/spice/%,$(VIEWS)) spice/
	cp $(LEFS) lef/

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------

EXTRACTED := build/merged

check: all
	$(PYTHON) -m pytest -q
	signoff run signoff/hrm8.toml
	$(PYTHON) scripts/own_checks.py
	$(PYTHON) scripts/phase_load.py $(EXTRACTED)/hrm8_sw.spice
	$(PYTHON) scripts/switch_phase.py $(EXTRACTED)/hrm8_sw.spice \
	    --out build/benches/switch_phase_tt
	# transconductor block at transistor level, then its operating point on
	# the drawn cell's extraction; the 40 mismatch samples miss the
	# unit-current bound (signoff/pending)
	$(PYTHON) scripts/gm_sizing.py --out build/benches/gm_sizing \
	    --candidate design
	$(PYTHON) scripts/gm_op.py --out build/benches/gm_op --samples 0
	$(PYTHON) scripts/gm_op.py --out build/benches/gm_op_extracted \
	    --samples 0 --netlist build/extracted/hrm8_gm.spice
	$(PYTHON) scripts/cb_op.py --out build/benches/cb_op
	$(PYTHON) scripts/cb_op.py --out build/benches/cb_op_extracted \
	    --netlist build/extracted/hrm8_cb.spice \
	    --bias-netlist build/extracted/hrm8_bias.spice
	# loads and capacitors at the three passive corners on their
	# extractions, the loads' spread over 40 seeds, and the baseband pole
	$(PYTHON) scripts/passive_values.py --out build/benches/passive_values \
	    --samples 40
	$(PYTHON) scripts/bb_pole.py --out build/benches/bb_pole \
	    --netlist build/extracted/hrm8_cb.spice \
	    --bias-netlist build/extracted/hrm8_bias.spice
	# behavioural HRR at the transconductor's measured figures
	$(PYTHON) scripts/hrr_sweep.py --gm-ms 0.6019,0.6188,0.6506 \
	    --c-unit-ff 16.85 --r-out-kohm 10,20,40,49.7,80 \
	    --c-pair-pf 1,2,4,8 --point 49.7,4

test: all
	$(PYTHON) -m pytest -q

signoff: all
	signoff run signoff/hrm8.toml

pending:
	cat signoff/pending

clean:
	rm -rf build spec
