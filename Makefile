# SALVO: benches, tests and sign-off.
#   make function      the main job: the whole port at the typical corner, pad error for each code
#   make BENCH         one bench at one corner (CORNER=tt by default), e.g. make noise CORNER=ff_hot
#   make test          the measurement code's tests (pytest)
#   make signoff       signoff run on each configuration in signoff/ (the sign-off; minutes)
#   make corners-sweep each block's shortest bench at the specification's crossings (outside CI)
#   make layout        the drawn core: build/gds/salvo_core.gds (Magic's device generators, klayout.db)
#   make layout-png    doc/salvo_core_layout.png from that GDS
#   make core_loop     the drawn core's loop bench on its extracted netlist at one corner
SHELL := /bin/bash
CORNER ?= tt
CONFIG ?= signoff/salvo.toml
VENV := build/venv
BENCHES := function noise ac loop gm slew thd iq offset mux irefoff
# the Python with the klayout module (the machine's $PYTHON_EXE)
KLAYOUT_PY ?= $(or $(PYTHON_EXE),python3)

.PHONY: all test signoff corners-sweep layout layout-png core_loop $(BENCHES) clean

all: test

$(BENCHES): $(VENV)/bin/python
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

# the benches at each corner in turn, outside CI (each run prints its figures)
corners-sweep:
	@for c in tt ss_cold ss_hot ff_hot; do for b in gm mux; do \
	  signoff sim $(CONFIG) $$b --corner $$c; done; done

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
