# Keelo: the project's make targets (architecture, "Tree and make targets").
#   make loop CORNER=tt          the whole loop on transistors in ngspice, through signoff's loop bench
#   make loop-behav              the behavioural loop (the loop's stand-in) with the plan's numbers
#   make loop-long CORNER=tt     the 200 ps step settled with every block on transistors in one run (hours; mk/loop-long.mk, runs/loop-long.md)
#   make loop-long-partial       the long run's figures from what its waveform holds so far
#   make div P=15 FIN=2.3G CORNER=ss   the divider's count for one word (mk/div.mk)
#   make cml-start               cmldiv2 B's start from free-running at the corners and crossings (mk/cml-start.mk)
#   make model REF=250M P=8 STEP=50ps   the event-driven loop model around the Verilated logic (mk/model.mk)
#   make logic                   the logic's self-checking bench and its Icarus reset test (bench/logic.sh)
#   make test                    the unit tests: the measurement code's and the loop model's
#   make check                   everything CI runs before sign-off: build and unit tests
#   make signoff                 signoff run on every configuration in signoff/, then the pending list
SHELL := /bin/bash
CORNER ?= tt
export TMPDIR ?= /tmp

.PHONY: all check test loop loop-behav logic signoff clean
all: meas model-build

include mk/meas.mk
include mk/div.mk
include mk/model.mk
include mk/rtl.mk
include mk/loop-long.mk
include mk/cml-start.mk

test: model-test

check: meas model-build test rtl-lint

logic:
	bash bench/logic.sh

loop: meas
	signoff sim signoff/keelo.toml loop --corner $(CORNER)

loop-behav: meas
	mkdir -p build/loop_behav && cd build/loop_behav && \
	  ngspice -b ../../bench/loop_behav.sp > loop_behav.log 2>&1 && \
	  ../../meas/build/keelo_meas phase loop_behav.dat --vdd 1.2 --traj loop_behav_traj.csv

signoff: meas
	@rc=0; for cfg in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  signoff run $$cfg || rc=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$rc

clean:
	rm -rf build meas/build model/build
