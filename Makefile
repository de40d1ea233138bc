# SALVO: benches, tests and sign-off.
#   make function      the main job: the whole port at the typical corner, pad error for each code
#   make BENCH         one bench at one corner (CORNER=tt by default), e.g. make noise CORNER=ff_hot
#   make test          the measurement code's tests (pytest)
#   make signoff       signoff run on each configuration in signoff/ (the sign-off; minutes)
#   make corners-sweep each block's shortest bench at the specification's crossings (outside CI)
SHELL := /bin/bash
CORNER ?= tt
CONFIG ?= signoff/salvo.toml
PYTHON ?= python3
BENCHES := function noise ac loop gm slew thd iq offset mux

.PHONY: all test signoff $(BENCHES) venv clean

all: test

$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for c in signoff/*.toml; do \
	  case $$c in *.limits.toml|*/dev_*) continue;; esac; \
	  echo "== signoff run $$c"; signoff run $$c; \
	done

# the benches at each corner in turn, outside CI (each run prints its figures)
corners-sweep:
	@for c in tt ss_cold ss_hot ff_hot; do for b in gm mux; do \
	  signoff sim $(CONFIG) $$b --corner $$c; done; done

clean:
	rm -rf build spec
