# Keelo: the project's make targets (architecture, "Tree and make targets").
#   make loop CORNER=tt          the whole loop on transistors in ngspice, through signoff's loop bench
#   make loop-behav              the behavioural loop (the loop's stand-in) with the plan's numbers
#   make div P=15 FIN=2.3G CORNER=ss   the divider's count for one word (mk/div.mk)
#   make test                    the C++ measurement code's unit tests
#   make check                   everything CI runs before sign-off: build and unit tests
#   make signoff                 signoff run on every configuration in signoff/, then the pending list
SHELL := /bin/bash
CORNER ?= tt
export TMPDIR ?= /tmp

.PHONY: all check test loop loop-behav signoff clean
all: meas

include mk/meas.mk
include mk/div.mk

check: meas test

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
	rm -rf build meas/build
