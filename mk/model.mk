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

.PHONY: model model-build model-test logic-bench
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

# The model's unit tests (model/model_test.cpp): print each check and exit non-zero when any failed.
model-test: $(MODEL_BUILD)/model_test
	$(MODEL_BUILD)/model_test

model: $(MODEL_BUILD)/keelo_model
	$(MODEL_BUILD)/keelo_model --params $(PARAMS) --ref $(REF) --p $(P) --step $(STEP)

logic-bench: $(MODEL_BUILD)/logic_bench
	$(MODEL_BUILD)/logic_bench --params $(PARAMS)
