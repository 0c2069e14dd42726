# Keelo measurement code: keelo_meas (the benches' post-processing) and its unit tests.
# Included by the project's Makefile (paths from the project's root) and by meas/Makefile
# (which sets MEAS_ROOT = ..). Targets: meas (both programs), test (the unit tests), meas-clean.
MEAS_ROOT ?= .
MEAS_DIR  := $(MEAS_ROOT)/meas
MEAS_OUT  := $(MEAS_DIR)/build
MEAS_CXX  ?= g++
MEAS_FLAGS := -std=c++17 -O2 -Wall -Wextra -Wpedantic

MEAS_BIN  := $(MEAS_OUT)/keelo_meas
MEAS_TEST := $(MEAS_OUT)/meas_test
MEAS_LIB_SRC := $(MEAS_DIR)/wave.cpp $(MEAS_DIR)/commands.cpp
MEAS_HDR  := $(MEAS_DIR)/wave.hpp $(MEAS_DIR)/commands.hpp

.PHONY: meas test meas-test meas-clean

meas: $(MEAS_BIN) $(MEAS_TEST)

$(MEAS_OUT):
	mkdir -p $@

$(MEAS_BIN): $(MEAS_DIR)/keelo_meas.cpp $(MEAS_LIB_SRC) $(MEAS_HDR) | $(MEAS_OUT)
	$(MEAS_CXX) $(MEAS_FLAGS) -o $@ $(MEAS_DIR)/keelo_meas.cpp $(MEAS_LIB_SRC)

$(MEAS_TEST): $(MEAS_DIR)/meas_test.cpp $(MEAS_LIB_SRC) $(MEAS_HDR) | $(MEAS_OUT)
	$(MEAS_CXX) $(MEAS_FLAGS) -o $@ $(MEAS_DIR)/meas_test.cpp $(MEAS_LIB_SRC)

# The test program prints "N passed, M failed" last and exits non-zero when any failed.
meas-test: $(MEAS_TEST)
	$(MEAS_TEST)

test: meas-test

meas-clean:
	rm -rf $(MEAS_OUT)
