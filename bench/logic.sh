#!/usr/bin/env bash
# Keelo logic bench (a command bench of signoff, no corners): builds the Verilated keelo_ctrl with the loop
# model and runs its self-checking bench (tb/logic_bench.cpp, figure failures), then the reset test in
# Icarus (tb/reset_tb.sv, figure unknown_outputs). Both are built from the sources here, so a planted
# fault in rtl/ is what runs. Any build or run failure, or a missing figure, exits non-zero.
set -uo pipefail
out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"
params=tests/cases/model_params_tt.txt

make -s model/build/logic_bench > "$out/build.log" 2>&1 || { cat "$out/build.log"; echo "logic bench: build failed"; exit 1; }
model/build/logic_bench --params "$params" > "$out/logic_bench.log" 2>&1
rc=$?
cat "$out/logic_bench.log"
[ $rc -eq 0 ] || { echo "logic bench: the bench exited with $rc"; exit 1; }
grep -q '^failures = [0-9][0-9]*$' "$out/logic_bench.log" || { echo "logic bench: no failures line"; exit 1; }

make -s reset-test RESET_OUT="$out" > "$out/reset_test.log" 2>&1
rc=$?
cat "$out/reset_test.log"
[ $rc -eq 0 ] || { echo "logic bench: the reset test exited with $rc"; exit 1; }
grep -q '^unknown_outputs = [0-9][0-9]*$' "$out/reset_test.log" || { echo "logic bench: no unknown_outputs line"; exit 1; }
