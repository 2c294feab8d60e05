# LOGAB: one channel of biphasic current stimulator IP on IHP SG13G2.
# Every target runs from the repository root. Simulations run through the
# project's sign-off harness (`signoff sim`), which supplies the kit's models for
# the corner; figures and plots land in reports/.

SHELL    := /bin/bash
PYTHON   ?= python3
SIGNOFF  ?= signoff
CONFIG   := signoff/logab.toml
VRAIL    ?= 1.35
SAMPLES  ?= 100
CORNERS  := tt slow_cold slow_hot fast_hot
SIMDIR   := build/signoff

include rtl/rtl.mk

.PHONY: all typ corners mc layout pex model seq datasheet test signoff clean

all: typ

# The whole channel at transistor level at typical: the residual bench (a
# cathodic-first pulse at code 15, 100 us phases, 20 us gap, 5 ms of shorting),
# then its plots and figures.
typ: cosim-vvp
	mkdir -p reports
	$(SIGNOFF) sim $(CONFIG) residual --corner tt | tee reports/typ.txt
	$(PYTHON) -m meas.plot_typ $(SIMDIR)/logab.sim.residual/spec/residual/tt reports

# Every corner bench at every corner of the locked limits.
corners: cosim-vvp
	mkdir -p reports
	set -o pipefail; for b in pulse residual linearity rails; do \
	  for c in $(CORNERS); do \
	    $(SIGNOFF) sim $(CONFIG) $$b --corner $$c || exit 1; \
	  done; \
	done | tee reports/corners.txt

# Mismatch: the pulse bench with fixed seeds at the lowest rail (slow_cold is the
# locked corner at 1.35 V and 0 C).
mc: cosim-vvp
	@test "$(VRAIL)" = "1.35" || { echo "make mc: only VRAIL=1.35 (corner slow_cold) is defined"; exit 2; }
	mkdir -p reports
	$(SIGNOFF) sim $(CONFIG) pulse --corner slow_cold --samples $(SAMPLES) | tee reports/mc.txt

seq: seq-bench
	@echo "make seq: the OpenROAD flow of the logic is not built yet (signoff/pending: flow)"; exit 2

layout pex model datasheet:
	@echo "make $@: not built yet; see signoff/pending"; exit 2

# The README's test command: unit tests, then the sign-off.
test: cosim-vvp
	$(PYTHON) -m pytest -q tests
	$(SIGNOFF) run $(CONFIG)

clean: rtl-clean
	rm -rf build reports/*.txt
