# The loop model (model/, C++) around the Verilated logic (rtl/), and the logic's self-checking bench (tb/).
#   make model REF=250M P=8 STEP=50ps [PARAMS=file]   the model's run (default parameters: tt, committed)
VERILATOR ?= verilator
MODEL_BUILD := model/build
VOBJ := $(MODEL_BUILD)/vobj
RTL_SV := $(sort $(wildcard rtl/*.sv))
MODEL_SRC := model/params.cpp model/loop.cpp model/linear.cpp model/pll.cpp model/scenario.cpp
MODEL_HDR := $(wildcard model/*.hpp)
VROOT = $(shell $(VERILATOR) --getenv VERILATOR_ROOT)
MODEL_CXXFLAGS := -O2 -std=c++17 -Wall -Wno-unused-parameter
REF ?= 250M
P ?= 8
STEP ?= 50ps
PARAMS ?= tests/cases/model_params_tt.txt

.PHONY: model model-build model-test model-p-test logic-bench
$(VOBJ)/Vkeelo_ctrl__ALL.a: $(RTL_SV)
	@test -n "$(RTL_SV)" || { echo "model: no rtl/*.sv"; exit 1; }
	rm -rf $(VOBJ) && mkdir -p $(VOBJ)
	$(VERILATOR) --cc --build -j 1 -Wall --top-module keelo_ctrl -Mdir $(VOBJ) -CFLAGS "-O2" $(RTL_SV)

VCOMMON = $(VOBJ)/Vkeelo_ctrl__ALL.a $(VOBJ)/libverilated.a
VINC = -I$(VOBJ) -isystem $(VROOT)/include -isystem $(VROOT)/include/vltstd

$(MODEL_BUILD)/keelo_model: model/main.cpp $(MODEL_SRC) $(MODEL_HDR) $(VOBJ)/Vkeelo_ctrl__ALL.a
	$(CXX) $(MODEL_CXXFLAGS) $(VINC) -Imodel -o $@ model/main.cpp $(MODEL_SRC) $(VCOMMON) -pthread -latomic

$(MODEL_BUILD)/logic_bench: tb/logic_bench.cpp $(MODEL_SRC) $(MODEL_HDR) $(VOBJ)/Vkeelo_ctrl__ALL.a
	$(CXX) $(MODEL_CXXFLAGS) $(VINC) -Imodel -o $@ tb/logic_bench.cpp $(MODEL_SRC) $(VCOMMON) -pthread -latomic

# The unit tests need no Verilated logic: scenario.cpp's functions read the records only.
$(MODEL_BUILD)/model_test: model/model_test.cpp model/params.cpp model/loop.cpp model/linear.cpp model/scenario.cpp $(MODEL_HDR)
	@mkdir -p $(MODEL_BUILD)
	$(CXX) $(MODEL_CXXFLAGS) -Imodel -o $@ model/model_test.cpp model/params.cpp model/loop.cpp model/linear.cpp model/scenario.cpp

model-build: $(MODEL_BUILD)/keelo_model $(MODEL_BUILD)/logic_bench

# The model's unit tests (model/model_test.cpp): print each check and exit non-zero when any failed;
# then make model's P (model-p-test).
model-test: $(MODEL_BUILD)/model_test model-p-test
	$(MODEL_BUILD)/model_test

# make model honours P (issue "Calibration that fails safe", part 4b): P = 5 and P = 15 at 8.0 GHz (REF =
# 8 GHz / 4P, a target inside the bands) must lock at 4 x P x REF (keelo_model itself fails when f_lock
# differs from the target or when the PDIV write does not take), and P = 5 at REF = 250 MHz (a 5 GHz target,
# below every band) must end in cal_fail. Logs in model/build/ptest_*.log.
PTEST_LOCK = 400M,5 133.333333M,15
model-p-test: $(MODEL_BUILD)/keelo_model
	@set -o pipefail; for c in $(PTEST_LOCK); do ref=$${c%,*}; p=$${c#*,}; log=$(MODEL_BUILD)/ptest_p$$p.log; \
	  $(MODEL_BUILD)/keelo_model --params $(PARAMS) --ref $$ref --p $$p --step $(STEP) > $$log 2>&1 || \
	    { cat $$log; echo "model-p-test: FAIL: P = $$p at REF $$ref did not lock at its target"; exit 1; }; \
	  grep -q '^f_lock_ghz = ' $$log && grep -q '^f_target_ghz = ' $$log || \
	    { cat $$log; echo "model-p-test: FAIL: P = $$p: no f_lock_ghz or f_target_ghz line"; exit 1; }; \
	  echo "model-p-test: ok   P = $$p, REF $$ref: $$(grep -h '^f_lock_ghz\|^f_target_ghz\|^band =' $$log | tr '\n' ' ')"; done
	@log=$(MODEL_BUILD)/ptest_unreachable.log; \
	  if $(MODEL_BUILD)/keelo_model --params $(PARAMS) --ref 250M --p 5 --step $(STEP) > $$log 2>&1; then \
	    cat $$log; echo "model-p-test: FAIL: P = 5 at REF 250M (5 GHz, no band reaches it) claimed lock"; exit 1; fi; \
	  grep -q '^cal_fail = 1$$' $$log || { cat $$log; echo "model-p-test: FAIL: P = 5 at REF 250M printed no cal_fail = 1"; exit 1; }; \
	  echo "model-p-test: ok   P = 5, REF 250M (target 5 GHz): cal_fail = 1"

model: $(MODEL_BUILD)/keelo_model
	$(MODEL_BUILD)/keelo_model --params $(PARAMS) --ref $(REF) --p $(P) --step $(STEP)

logic-bench: $(MODEL_BUILD)/logic_bench
	$(MODEL_BUILD)/logic_bench --params $(PARAMS)
