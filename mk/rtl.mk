# Keelo logic checks: make rtl-lint, make reset-test (included by the project's Makefile; paths are from
# the project's root).
#   rtl-lint    Verilator --lint-only -Wall on rtl/*.sv (top keelo_ctrl, no waivers), then Yosys reads the
#               same files through read_slang, synthesises keelo_ctrl and fails on any latch or error
#               (log: build/rtl/yosys.log).
#   reset-test  the reset test tb/reset_tb.sv in Icarus (iverilog -g2012): prints the figure line
#               "unknown_outputs = N" (row logic_reset) and exits non-zero when iverilog or vvp fails, when
#               the bench reports an error (it did not pass through OFF, BIAS, VCO and into the band
#               search), when the line is missing or appears more than once, or when N is not 0.
#               Its files go to RESET_OUT (default build/rtl; the logic bench gives its run folder).
RTL_SRC   := $(sort $(wildcard rtl/*.sv))
RTL_TOP   := keelo_ctrl
RTL_BUILD ?= build/rtl
RESET_OUT ?= $(RTL_BUILD)

.PHONY: rtl-lint reset-test

rtl-lint:
	@test -n "$(RTL_SRC)" || { echo "make rtl-lint: no rtl/*.sv" >&2; exit 2; }
	@mkdir -p $(RTL_BUILD)
	verilator --lint-only -Wall --top-module $(RTL_TOP) $(RTL_SRC)
	TMPDIR=/tmp yosys -q -l $(RTL_BUILD)/yosys.log -p "read_slang $(RTL_SRC) --top $(RTL_TOP); \
	  synth -top $(RTL_TOP); \
	  select -assert-none t:\$$dlatch t:\$$adlatch t:\$$dlatchsr t:\$$_DLATCH_* t:\$$_DLATCHSR_*; \
	  tee -o $(RTL_BUILD)/yosys_stat.txt stat"
	@echo "make rtl-lint: Verilator -Wall clean; Yosys synthesised $(RTL_TOP) with no latch ($(RTL_BUILD)/yosys_stat.txt)"

reset-test:
	@test -n "$(RTL_SRC)" || { echo "make reset-test: no rtl/*.sv" >&2; exit 2; }
	@mkdir -p $(RESET_OUT)
	iverilog -g2012 -Wall -o $(RESET_OUT)/reset_tb.vvp -s reset_tb tb/reset_tb.sv $(RTL_SRC)
	@set -o pipefail; vvp -n $(RESET_OUT)/reset_tb.vvp | tee $(RESET_OUT)/reset_tb.log || \
	  { echo "make reset-test: FAIL: vvp exited non-zero" >&2; exit 1; }
	@if grep -q '^reset_tb: ERROR' $(RESET_OUT)/reset_tb.log; then \
	  echo "make reset-test: FAIL: the bench reported an error" >&2; exit 1; fi; \
	n=$$(grep -c '^unknown_outputs = ' $(RESET_OUT)/reset_tb.log); \
	if [ "$$n" != 1 ]; then echo "make reset-test: FAIL: $$n figure lines unknown_outputs (one expected)" >&2; exit 1; fi; \
	v=$$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$$/\1/p' $(RESET_OUT)/reset_tb.log); \
	if [ -z "$$v" ]; then echo "make reset-test: FAIL: the unknown_outputs line does not parse" >&2; exit 1; fi; \
	if [ "$$v" != 0 ]; then echo "make reset-test: FAIL: $$v outputs unknown" >&2; exit 1; fi; \
	echo "make reset-test: pass, no output unknown"
