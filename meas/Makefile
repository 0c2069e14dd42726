# Standalone build of the measurement code: make -C meas [meas|test|meas-clean]
MEAS_ROOT := ..
MAKEFLAGS += --no-print-directory
all: meas
include ../mk/meas.mk
.PHONY: all
