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
#   make logic         the control logic's bench and reset test in Icarus (RTL; no corners)
#   make flow          the control logic through the stock OpenROAD flow: slacks, routing, the
#                      committed netlist compared, the logic bench on the routed netlist
#   make ctrl_netlist  cells/salvo_ctrl.sp made again from a flow run (build/flow)
#   make ctrl_spice    cells/salvo_ctrl.sp in ngspice at tt: reset, wake-up, a select change, pd
#   make ctrl_wake     the port's wake-up against the logic's count (CORNER=tt, schematic)
#   make model CORNER=C  the model bench at one corner: fit of model/salvo_buf.va, OpenVAF,
#                      closed-loop bandwidth of the model against the transistors
#   make model-records records on the model at the five corners (gm flatness on a fine grid,
#                      THD against amplitude and frequency; outside CI): doc/model_records.md
#   make datasheet     doc/datasheet.md and its plots from a whole sign-off run's records
#                      (build/signoff/salvo and build/signoff/salvo_core: make signoff first)
SHELL := /bin/bash
CORNER ?= tt
CONFIG ?= signoff/salvo.toml
VENV := build/venv
comma := ,
BENCHES := function noise ac loop gm slew slew_ol thd iq offset mux irefoff biasloop model pd
# the Python with the klayout module (the machine's $PYTHON_EXE)
KLAYOUT_PY ?= $(or $(PYTHON_EXE),python3)

.PHONY: all test signoff datasheet layout layout-png core_loop crossings crossings-runs mismatch mismatch-runs \
	model-records model-fits openvaf-check $(BENCHES) logic flow ctrl_netlist ctrl_spice ctrl_wake clean

all: test

$(BENCHES): $(VENV)/bin/python build/gds/salvo_core.gds
	signoff sim $(CONFIG) $@ --corner $(CORNER)

model: openvaf-check

# the tests run in a venv made from requirements.txt (numpy, pytest, matplotlib for the
# datasheet's plots); any non-zero pytest exit, 5 (no test collected) included, fails the target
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

# the datasheet: measure/datasheet.py reads a whole sign-off run's records (values.csv,
# table.md and each bench's run folders under build/signoff/salvo and build/signoff/salvo_core,
# as `make signoff` or .ci/run leave them) and writes doc/datasheet.md and doc/datasheet_*.png;
# it fails if a record is missing. It runs no simulation.
# (DS_RUN, DS_CORE_RUN: other records' folders, e.g. those of a signoff sim --out FOLDER)
DS_RUN ?= build/signoff/salvo
DS_CORE_RUN ?= build/signoff/salvo_core
datasheet: $(VENV)/bin/python
	$(VENV)/bin/python measure/datasheet.py --run $(DS_RUN) --core-run $(DS_CORE_RUN) \
	  --out doc/datasheet.md --made-by "make datasheet"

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
# runs at once (one core each): make crossings CROSS_JOBS=8 on an 8-core machine
CROSS_JOBS ?= 2
CROSSINGS := ss_hot ff_lowv_hot ff_cold sf_hot fs_cold ss_cold_rlow ff_hot_rhigh
CROSS_BENCHES := mux irefoff iq gm loop function slew
CROSS_RUNS := $(foreach c,$(CROSSINGS),$(foreach b,$(CROSS_BENCHES),build/crossings/$(b).$(c).rc))

crossings: $(VENV)/bin/python build/gds/salvo_core.gds
	rm -rf build/crossings
	$(MAKE) -j$(CROSS_JOBS) crossings-runs
	$(VENV)/bin/python measure/crossings.py --config $(CROSS_CONFIG) --records build/crossings \
	  --corners $(subst $(eval) ,$(comma),$(CROSSINGS)) --benches $(subst $(eval) ,$(comma),$(CROSS_BENCHES)) \
	  --made-by "make crossings CROSS_JOBS=$(CROSS_JOBS)" --out doc/crossings.md

crossings-runs: $(CROSS_RUNS)

build/crossings/%.rc:
	$(call record_run,signoff sim -j 1 --out build/crossings/runs/$* $(CROSS_CONFIG) $(firstword $(subst ., ,$*)) --corner $(lastword $(subst ., ,$*)) --samples 0)

# mismatch: gm with 10 fixed-seed samples at each corner (row gm_ratio_mismatch); slew with 10
# at sf_cold (rows latch_recovery_mismatch, branch_min_mismatch, which signoff/salvo.toml holds)
MISMATCH_CONFIG := signoff/salvo.toml
# runs at once (two cores each): make mismatch MISMATCH_JOBS=4 on an 8-core machine
MISMATCH_JOBS ?= 1
MISMATCH_CORNERS := tt ss_cold sf_cold fs_hot ff_hot
MISMATCH_RUNS := $(foreach c,$(MISMATCH_CORNERS),build/mismatch/gm.$(c).rc) build/mismatch/slew.sf_cold.rc

mismatch: $(VENV)/bin/python build/gds/salvo_core.gds
	rm -rf build/mismatch
	$(MAKE) -j$(MISMATCH_JOBS) mismatch-runs
	$(VENV)/bin/python measure/mismatch.py --config $(MISMATCH_CONFIG) --records build/mismatch \
	  --runs $(subst $(eval) ,$(comma),$(notdir $(basename $(MISMATCH_RUNS)))) \
	  --made-by "make mismatch MISMATCH_JOBS=$(MISMATCH_JOBS)" --out doc/mismatch.md

mismatch-runs: $(MISMATCH_RUNS)

# two cores for each run: its samples go two at a time
build/mismatch/gm.%.rc:
	$(call record_run,signoff sim -j 2 --out build/mismatch/runs/gm.$* $(CONFIG) gm --corner $* --samples 10)

build/mismatch/slew.%.rc:
	$(call record_run,signoff sim -j 2 --out build/mismatch/runs/slew.$* $(MISMATCH_CONFIG) slew --corner $*)

# --- the control logic (rtl/salvo_ctrl.sv) ------------------------------------------------
# command benches with no corners (benches/logic.sh about 3 s, benches/flow.sh about 70 s on two
# cores)
logic flow:
	signoff sim $(CONFIG) $@ --out build/$@_run

# the routed netlist typed into the kit's cells, committed as cells/salvo_ctrl.sp (the flow
# bench's row flow_netlist holds the committed copy to what the flow makes)
ctrl_netlist:
	bash flow/run.sh build/flow
	cp build/flow/salvo_ctrl.sp cells/salvo_ctrl.sp

# the transistor netlist at tt (flow/ctrl_spice.toml, outside CI: no row yet); about 2 minutes
ctrl_spice:
	signoff sim flow/ctrl_spice.toml ctrl_spice --corner tt --out build/ctrl_spice_run

# the port's wake-up driven as the logic would, with its count (HOLD_CLOCKS), schematic: bias
# start-up, bias_ok, the pad's settling after the release (outside CI); seconds
ctrl_wake:
	signoff sim flow/ctrl_spice.toml ctrl_wake --corner $(CORNER) --schematic --out build/ctrl_wake_run/$(CORNER)

# records on the model: the model bench once at each corner (its fitted card and compiled model
# stay in its run folder), then measure/model_records.py runs the long records on the model
MODEL_CORNERS := tt ss_cold sf_cold fs_hot ff_hot
MODEL_FITS := $(foreach c,$(MODEL_CORNERS),build/model_records/fit.$(c).rc)

model-records: $(VENV)/bin/python build/gds/salvo_core.gds openvaf-check
	rm -rf build/model_records
	$(MAKE) -j2 model-fits
	$(VENV)/bin/python measure/model_records.py --records build/model_records \
	  --corners $(subst $(eval) ,$(comma),$(MODEL_CORNERS)) --made-by "make model-records" \
	  --out doc/model_records.md

model-fits: $(MODEL_FITS)

build/model_records/fit.%.rc:
	$(call record_run,signoff sim -j 1 --out build/model_records/runs/fit.$* $(CONFIG) model --corner $*)

# the model bench compiles model/salvo_buf.va with OpenVAF at each run
openvaf-check:
	@command -v openvaf >/dev/null 2>&1 || { echo "missing tool: openvaf" >&2; exit 1; }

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
