# The long loop run: a 200 ps step settled with every block on transistors in one ngspice run
# (bench/loop_long.py, through signoff with mk/loop-long.toml; hours a corner, never part of CI).
#   make loop-long CORNER=tt            the whole run; its folder is build/loop_long/$(CORNER)
#   make loop-long-partial CORNER=tt    the figures from what the running (or stopped) run has on disk
LONG_OUT ?= build/loop_long/$(CORNER)
LONG_DIR = $(LONG_OUT)/spec/loop_long/$(CORNER)

.PHONY: loop-long loop-long-partial
loop-long: meas model-build
	signoff validate mk/loop-long.toml
	signoff sim mk/loop-long.toml loop_long --corner $(CORNER) --out $(LONG_OUT)

loop-long-partial: meas model-build
	python3 bench/loop_long.py --partial $(LONG_DIR)
