# SALVO: benches, tests and sign-off.
#   make function      the main job: the top cell salvo (port and logic) at the typical corner,
#                      pad error for each code
#   make pd            power-down and wake-up of salvo at one corner (CORNER=tt by default)
#   make BENCH         one bench at one corner (CORNER=tt by default), e.g. make noise CORNER=ff_hot
#   make test          the measurement code's tests (pytest)
#   make signoff       signoff run on each configuration in signoff/ (the sign-off; minutes)
#   make layout        the drawn core: build/gds/salvo_core.gds (Magic's device generators, klayout.db)
#   make layout-png    doc/salvo_core_layout.png from that GDS
#   make core_loop     the drawn core's loop bench on its extracted netlist at one corner
#   make crossings     each block's shortest benches at the crossings of the specification's
#                      ranges (crossings/salvo_crossings.toml, outside CI): doc/crossings.md
#   make mismatch      the gm ratio in 10 fixed-seed samples at each corner, and the slew bench's
#                      recovery and branch rows in 10 samples at sf_cold: doc/mismatch.md
SHELL := /bin/bash
CORNER ?= tt
CONFIG ?= signoff/salvo.toml
VENV := build/venv
comma := ,
BENCHES := function noise ac loop gm slew thd iq offset mux irefoff biasloop pd
# the Python with the klayout module (the machine's $PYTHON_EXE)
KLAYOUT_PY ?= $(or $(PYTHON_EXE),python3)

.PHONY: all test signoff layout layout-png core_loop crossings crossings-runs mismatch mismatch-runs $(BENCHES) clean

all: test

$(BENCHES): $(VENV)/bin/python build/gds/salvo_core.gds
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# the tests run in a venv made from requirements.txt (numpy, pytest); any non-zero pytest
# exit, 5 (no test collected) included, fails the target
$(VENV)/bin/python: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

test: $(VENV)/bin/python
	$(VENV)/bin/python -m pytest -q tests

signoff: $(VENV)/bin/python layout
	@set -e; for c in signoff/*.toml; do \
	  case $$c in *.limits.toml|*/dev_*) continue;; esac; \
	  echo "== signoff run $$c"; signoff run $$c; \
	done

# --- records outside CI ------------------------------------------------------------------
# Each run is one `signoff sim` on one core with its own --out folder, so that two runs go at
# once (make -j2); its command, stdout, stderr and "EXIT SECONDS FINISHED" are kept as
# build/RECORDS/NAME.{cmd,out,err,rc}, which measure/ reads into the document. A run that
# fails is recorded, and the document says so; the target then fails.
define record_run
	@mkdir -p $(dir $@)runs; \
	echo '$(1)' > $(basename $@).cmd; \
	SECONDS=0; \
	$(1) > $(basename $@).out 2> $(basename $@).err; status=$$?; \
	echo "$$status $$SECONDS $$(date -u +%Y-%m-%dT%H:%M:%SZ)" > $@; \
	echo "$(notdir $(basename $@)): exit $$status"
endef

# crossings: each block's shortest benches (mux; irefoff, iq; gm; loop, function, slew) once
# at each crossing, nominal matching (--samples 0)
CROSS_CONFIG := crossings/salvo_crossings.toml
CROSSINGS := ss_hot ff_lowv_hot ff_cold sf_hot fs_cold ss_cold_rlow ff_hot_rhigh
CROSS_BENCHES := mux irefoff iq gm loop function slew
CROSS_RUNS := $(foreach c,$(CROSSINGS),$(foreach b,$(CROSS_BENCHES),build/crossings/$(b).$(c).rc))

crossings: $(VENV)/bin/python build/gds/salvo_core.gds
	rm -rf build/crossings
	$(MAKE) -j2 crossings-runs
	$(VENV)/bin/python measure/crossings.py --config $(CROSS_CONFIG) --records build/crossings \
	  --corners $(subst $(eval) ,$(comma),$(CROSSINGS)) --benches $(subst $(eval) ,$(comma),$(CROSS_BENCHES)) \
	  --made-by "make crossings" --out doc/crossings.md

crossings-runs: $(CROSS_RUNS)

build/crossings/%.rc:
	$(call record_run,signoff sim -j 1 --out build/crossings/runs/$* $(CROSS_CONFIG) $(firstword $(subst ., ,$*)) --corner $(lastword $(subst ., ,$*)) --samples 0)

# mismatch: gm with 10 fixed-seed samples at each corner (row gm_ratio_mismatch); slew with 10
# at sf_cold (rows latch_recovery_mismatch, branch_min_mismatch, which signoff/salvo.toml holds)
MISMATCH_CONFIG := signoff/salvo.toml
MISMATCH_CORNERS := tt ss_cold sf_cold fs_hot ff_hot
MISMATCH_RUNS := $(foreach c,$(MISMATCH_CORNERS),build/mismatch/gm.$(c).rc) build/mismatch/slew.sf_cold.rc

mismatch: $(VENV)/bin/python build/gds/salvo_core.gds
	rm -rf build/mismatch
	$(MAKE) -j1 mismatch-runs
	$(VENV)/bin/python measure/mismatch.py --config $(MISMATCH_CONFIG) --records build/mismatch \
	  --runs $(subst $(eval) ,$(comma),$(notdir $(basename $(MISMATCH_RUNS)))) \
	  --made-by "make mismatch" --out doc/mismatch.md

mismatch-runs: $(MISMATCH_RUNS)

# two cores for each run: its samples go two at a time
build/mismatch/gm.%.rc:
	$(call record_run,signoff sim -j 2 --out build/mismatch/runs/gm.$* $(CONFIG) gm --corner $* --samples 10)

build/mismatch/slew.%.rc:
	$(call record_run,signoff sim -j 2 --out build/mismatch/runs/slew.$* $(MISMATCH_CONFIG) slew --corner $*)

# the drawn core (its configuration signoff/salvo_core.toml reads build/gds/salvo_core.gds)
layout: build/gds/salvo_core.gds

build/gds/salvo_core.gds: layout/salvo_core.py
	$(KLAYOUT_PY) layout/salvo_core.py

layout-png: build/gds/salvo_core.gds
	$(KLAYOUT_PY) layout/plot_layout.py

core_loop: build/gds/salvo_core.gds
	signoff sim signoff/salvo_core.toml core_loop --corner $(CORNER)

clean:
	rm -rf build spec
