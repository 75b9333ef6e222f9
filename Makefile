# ------------------------------------------------------------------------------
# Makefile    Build, benches and tests of the vernier front end
# ------------------------------------------------------------------------------
SHELL    := /bin/bash
.SHELLFLAGS := -eo pipefail -c
SIGNOFF  ?= signoff
CONFIG   := signoff/vernier.toml
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON   ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CELLS    := $(wildcard cells/*.spice)
TOP_LINE := xv S1 S2 RF VTH IB D1 D2 D3 CLK VCC VDDL 0 vernier
BENCHES  := threshold span clkq walk speed levels whole
CORNERS  := tt,ss_cold,ss_hot,ff_cold

.PHONY: all logic layout picture demo crossed test pytest logic-test levels-corners signoff $(BENCHES)

all: logic layout build/extracted/detector_merged.spice build/benches/vce.save build/benches/vce_drawn.save

logic:
	$(MAKE) -C logic all power

build/benches/vce.save: benches/hbt_nodes.py benches/hierarchy.py $(CELLS)
	mkdir -p $(@D)
	$(PYTHON) benches/hbt_nodes.py build/benches/vce "$(TOP_LINE)" $(CELLS)

# the same devices under the node names of the drawn detector's flat netlist
build/benches/vce_drawn.save: benches/hbt_nodes.py benches/hierarchy.py $(CELLS)
	mkdir -p $(@D)
	$(PYTHON) benches/hbt_nodes.py --flat detector build/benches/vce_drawn "$(TOP_LINE)" $(CELLS)

# ------------------------------------------------------------------------------
# Drawn detector and its picture
# ------------------------------------------------------------------------------
layout: build/layout/detector.gds

build/layout/detector.gds: layout/detector.py
	$(PYTHON_EXE) layout/detector.py $@

# Magic's netlist with the MOS fingers merged, the one that the benches simulate
build/extracted/detector_merged.spice: build/layout/detector.gds layout/merge.py layout/extract.toml $(CELLS)
	$(SIGNOFF) extract layout/extract.toml detector
	$(PYTHON) layout/merge.py build/extracted/detector.spice $@

picture: build/layout/detector.gds
	$(PYTHON_EXE) layout/picture.py $< doc/detector_layout.png

# ------------------------------------------------------------------------------
# Whole circuit at tt, 200 ps
# ------------------------------------------------------------------------------
demo: all
	$(SIGNOFF) sim $(CONFIG) whole --corner tt --at skew_ps=200 --out build/demo
	@grep -h '^#' build/demo/spec/whole/*/command.log

# ------------------------------------------------------------------------------
# Crossed corners, outside CI
# ------------------------------------------------------------------------------
CROSSED := ss_cold_high,ff_hot_low,tt_hot_high,ss_passives_fast,ff_passives_slow

crossed: all
	rm -rf build/crossed
	$(SIGNOFF) sim benches/crossed.toml clkq levels whole --corner $(CROSSED) -j 3 --out build/crossed \
	    | tee build/crossed.log

# ------------------------------------------------------------------------------
# One bench at the typical corner
# ------------------------------------------------------------------------------
$(BENCHES): all
	$(SIGNOFF) sim $(CONFIG) $@ --corner tt

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
test: pytest logic-test levels-corners signoff

pytest:
	$(PYTHON) -m pytest -q tests

logic-test:
	$(MAKE) -C logic test

# The levels bench has no row, so the sign-off does not run it; it runs here at every
# corner and fails only when a corner prints no figures.
levels-corners: all
	mkdir -p build
	$(SIGNOFF) sim $(CONFIG) levels --corner $(CORNERS) --out build/signoff/levels | tee build/levels.log
	@for corner in $$(echo $(CORNERS) | tr , ' '); do \
	    grep -q "^levels $$corner: .*lv_stress_max_v=" build/levels.log \
	        || { echo "levels bench gave no figures at $$corner"; exit 1; }; \
	done

signoff: all
	@echo "== signoff/pending"
	@cat signoff/pending
	mkdir -p build
	@for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    $(SIGNOFF) run $$config | tee build/signoff_$$name.log; \
	    tail -n 1 build/signoff_$$name.log | grep -Eq '^SIGNOFF (PASS|OPEN) ' || exit 1; \
	done
