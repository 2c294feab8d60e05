# LOGAB: one channel of biphasic current stimulator IP on IHP SG13G2.
# Every target runs from the repository root. Simulations run through the
# project's sign-off harness (`signoff sim`), which supplies the kit's models for
# the corner; figures and plots land in reports/.

SHELL    := /bin/bash
PYTHON   ?= python3
SIGNOFF  ?= signoff
KLAYOUT  ?= klayout
PDK_ROOT ?= /opt/pdk
CONFIG   := signoff/logab.toml
VRAIL    ?= 1.35
SAMPLES  ?= 100
CORNERS  := tt slow_cold slow_hot fast_hot
comma    := ,
space    := $(empty) $(empty)

include rtl/rtl.mk

# a target that lacks a tool says so in one line and stops
need = @command -v $(1) >/dev/null 2>&1 || { echo "make $@: $(1) is not installed ($(2))"; exit 127; }
need_kit = @test -d $(PDK_ROOT)/ihp-sg13g2 || { echo "make $@: no ihp-sg13g2 kit under PDK_ROOT=$(PDK_ROOT)"; exit 2; }

LAYOUT_GDS := build/layout/logab_core.gds
LAYOUT_SRC := $(wildcard layout/*.py) $(wildcard ip/*.sp)
MERGED     := logab_core logab_dacbias logab_lvshift
NETLISTS   := $(MERGED:%=build/layout/%_merged.spice)
SIMULATE   := osdi cosim-vvp $(NETLISTS)

.PHONY: all typ corners crossings mc layout netlists pex model osdi seq datasheet test signoff clean

all: typ

# The whole channel at transistor level at typical: the typ bench (one channel, a
# cathodic-first pulse at code 15, 100 us phases, 20 us gap, 5 ms of shorting, at tt,
# 1.5 V, 27 C), then its plots and figures.
typ: $(SIMULATE)
	$(call need,$(SIGNOFF),the sign-off harness)
	$(call need,ngspice,the simulator)
	@echo "make typ: 1/2 simulating the channel at tt (1.5 V, 27 C): a cathodic-first pulse at code 15,"
	@echo "          100 us phases, 20 us gap, 5 ms of shorting (benches/typ.sp; under a minute)"
	@mkdir -p reports
	set -o pipefail; $(SIGNOFF) sim $(CONFIG) typ --corner tt --samples 0 \
	  --out build/typ | tee reports/typ.txt
	@echo "make typ: 2/2 plotting the pulse and the shorting window into reports/"
	$(PYTHON) -m meas.plot_typ "$$(ls -d build/typ/spec/typ/tt* | head -n 1)" reports
	cp reports/typ_pulse.png reports/typ_shorting.png doc/
	@echo "make typ: figures in reports/typ.txt, plots reports/typ_pulse.png reports/typ_shorting.png (copied to doc/ for the README)"

# Every corner bench at every corner of the locked limits, the link-sag bench, the design-review benches
# (power-up, per-term, mismatch terms at samples 0) and the block benches too.
corners: $(SIMULATE)
	$(call need,$(SIGNOFF),the sign-off harness)
	mkdir -p reports
	set -o pipefail; $(SIGNOFF) sim $(CONFIG) pulse tick residual linearity rails sag knee raildrop powerup terms mcterms lvshift short ranges \
	  --corner $(subst $(space),$(comma),$(CORNERS)) --samples 0 --out build/corners \
	  | tee reports/corners.txt

# The specification's corner crossings that no locked corner holds (design review R31),
# outside CI: each block's shortest bench at ff, 70 C and 1.35 V, and with the 1.2 V rail
# at 1.08 V (slow_cold) and at 1.32 V (fast_hot). The short switch has no 1.2 V rail, so
# the harness refuses vlogic for it and it runs at the first crossing only. Every
# crossing runs, and the target fails at the end if any run failed or any row was missed
# (about 30 CPU-minutes).
CROSS_BENCHES := pulse knee lvshift short rangedc raildrop powerup
CROSS_JOBS    ?= 2

crossings: $(SIMULATE)
	$(call need,$(SIGNOFF),the sign-off harness)
	@mkdir -p reports
	@echo "make crossings: slow and cold alone is the locked corner slow_cold, run by $(SIGNOFF) run $(CONFIG)" \
	  | tee reports/crossings.txt
	@status=0; \
	cross() { name=$$1; shift; \
	  echo "$(SIGNOFF) sim $(CONFIG) $$* --samples 0 -j $(CROSS_JOBS) --out build/crossings/$$name" \
	    | tee -a reports/crossings.txt; \
	  $(SIGNOFF) sim $(CONFIG) "$$@" --samples 0 -j $(CROSS_JOBS) --out build/crossings/$$name \
	    | tee -a reports/crossings.txt; \
	  [ $${PIPESTATUS[0]} -eq 0 ] || { echo "make crossings: $$name failed" | tee -a reports/crossings.txt; status=1; }; }; \
	cross fast_hot-vdd1.35 $(CROSS_BENCHES) --corner fast_hot --at vdd=1.35; \
	cross slow_cold-vlogic1.08 $(filter-out short,$(CROSS_BENCHES)) --corner slow_cold --at vlogic=1.08; \
	cross fast_hot-vlogic1.32 $(filter-out short,$(CROSS_BENCHES)) --corner fast_hot --at vlogic=1.32; \
	if grep -E "^row .*(missed|not measured)" reports/crossings.txt; then \
	  echo "make crossings: a row was missed or not measured" | tee -a reports/crossings.txt; status=1; fi; \
	exit $$status

# Mismatch: the pulse bench with fixed seeds at the lowest rail (slow_cold is the
# locked corner at 1.35 V and 0 C).
mc:
	@awk 'BEGIN { exit !("$(VRAIL)" ~ /^[0-9.]+$$/ && "$(VRAIL)" + 0 == 1.35) }' || { echo "make mc: VRAIL=$(VRAIL) is not a corner: only VRAIL=1.35 (corner slow_cold, ss, 0 C) is defined"; exit 2; }
	@$(MAKE) --no-print-directory $(SIMULATE)
	$(call need,$(SIGNOFF),the sign-off harness)
	mkdir -p reports
	set -o pipefail; $(SIGNOFF) sim $(CONFIG) pulse --corner slow_cold --samples $(SAMPLES) \
	  --out build/mc | tee reports/mc.txt

# The sequencer's RTL bench, then the logic (rtl/logab_logic.sv: configuration
# register and sequencer) through the stock OpenROAD flow on ihp-sg13g2 at the
# 100 kHz clock with the slow and fast corners, the routed netlist through one
# 60 Hz frame, OpenSTA at each corner, the kit's DRC on the routed GDS
# (flow/run_flow.sh; a few minutes). Work folder build/flow, figures in
# reports/seq.txt and reports/flow.txt.
FLOW_CORES ?= 2
FLOW_HOME  ?= /opt/orfs/flow
export FLOW_HOME PDK_ROOT
seq: $(SEQ_TB_VVP)
	$(call need,openroad,OpenROAD-flow-scripts)
	$(call need,yosys,OpenROAD-flow-scripts)
	@test -f "$(FLOW_HOME)/Makefile" || { echo "make seq: no OpenROAD-flow-scripts at FLOW_HOME=$(FLOW_HOME)"; exit 2; }
	@mkdir -p reports
	set -o pipefail; $(VVP) -n $(SEQ_TB_VVP) | tee reports/seq.txt
	set -o pipefail; NUM_CORES=$(FLOW_CORES) bash flow/run_flow.sh build/flow | tee reports/flow.txt

# The drawn blocks from the kit's PCells, each into build/layout/<cell>.gds (never
# committed) and doc/layout_<block>.png: the output core (with
# benches/common/core_rails.inc), the bias with the DAC pair, and the switch drive.
# `make layout` always draws; the other targets draw only when a GDS is missing or
# older than its sources.
layout:
	$(call need,$(KLAYOUT),KLayout with the kit's PCell library)
	$(need_kit)
	mkdir -p build/layout
	for script in logab_core logab_dacbias logab_lvshift; do \
	  KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r layout/$$script.py || exit 1; \
	done

$(LAYOUT_GDS): $(LAYOUT_SRC)
	@$(MAKE) --no-print-directory layout

# The netlists of the drawn blocks that the configurations simulate (extracted = ...):
# Magic's extraction of each drawn cell (taken with the merged netlist unset,
# -D merged=), its parallel fingers merged into the schematic's devices and its unnamed
# nets named by layout/merge_fingers.py. `make netlists` always extracts; the other
# targets only when a GDS is newer.
netlists:
	$(call need,$(SIGNOFF),the sign-off harness)
	@test -f $(LAYOUT_GDS) || $(MAKE) --no-print-directory layout
	for cell in $(MERGED); do \
	  $(SIGNOFF) extract -D merged= signoff/$$cell.toml $$cell || exit 1; \
	  $(PYTHON) -m layout.merge_fingers build/extracted/$$cell.spice ip build/layout/$${cell}_merged.spice || exit 1; \
	done

build/layout/%_merged.spice: $(LAYOUT_GDS) layout/merge_fingers.py
	$(call need,$(SIGNOFF),the sign-off harness)
	$(SIGNOFF) extract -D merged= signoff/$*.toml $*
	$(PYTHON) -m layout.merge_fingers build/extracted/$*.spice ip $@

# DRC, LVS and extraction of each drawn block with its own row (signoff/logab_core.toml,
# logab_dacbias.toml, logab_lvshift.toml), then the channel's pulse bench at every
# corner on the three extracted blocks.
pex: osdi layout netlists cosim-vvp
	$(call need,$(SIGNOFF),the sign-off harness)
	mkdir -p reports
	set -o pipefail; $(SIGNOFF) run signoff/logab_core.toml | tee reports/pex.txt
	set -o pipefail; $(SIGNOFF) run signoff/logab_dacbias.toml | tee -a reports/pex.txt
	set -o pipefail; $(SIGNOFF) run signoff/logab_lvshift.toml | tee -a reports/pex.txt
	set -o pipefail; $(SIGNOFF) sim $(CONFIG) pulse \
	  --corner $(subst $(space),$(comma),$(CORNERS)) --samples 0 --out build/pex \
	  | tee -a reports/pex.txt

# The channel's Verilog-A model compiled with OpenVAF. signoff/logab.toml loads it into
# every simulation ([spice] osdi), so every target that runs signoff needs it first.
MODEL_OSDI := build/model/logab_channel.osdi
OPENVAF    ?= openvaf

$(MODEL_OSDI): model/logab_channel.va
	$(call need,$(OPENVAF),the Verilog-A compiler)
	mkdir -p $(dir $@)
	$(OPENVAF) model/logab_channel.va -o $@

osdi: $(MODEL_OSDI)

# The model: the model bench at every corner, which runs the blocks at its corner (DC
# sweeps of the core and the DAC pair, one short channel pulse), fits the model there and
# judges it (a few minutes of CPU); then the same fit from the same runs into the
# committed model/logab_channel_params.inc, and the plots doc/model_pulse.png and
# doc/model_drift.png from the tt run.
MODEL_SIM := build/model/sim
MODEL_JOBS ?= 2

model: $(SIMULATE)
	$(call need,$(SIGNOFF),the sign-off harness)
	@echo "make model: 1/3 the model bench at $(CORNERS) (block runs, fit, pulse, 600 frames)"
	mkdir -p reports
	rm -rf $(MODEL_SIM)
	set -o pipefail; $(SIGNOFF) sim $(CONFIG) model \
	  --corner $(subst $(space),$(comma),$(CORNERS)) --samples 0 -j $(MODEL_JOBS) --out $(MODEL_SIM) \
	  | tee reports/model.txt
	@echo "make model: 2/3 fitting model/logab_channel_params.inc from the bench's block runs"
	$(PYTHON) -m model.fit $(MODEL_SIM)/spec/model model/logab_channel_params.inc
	@echo "make model: 3/3 plots doc/model_pulse.png doc/model_drift.png (tt)"
	$(PYTHON) -m model.plots $(MODEL_SIM)/spec/model/tt doc

# The datasheet: doc/datasheet.md and its curves doc/ds_*.png, generated by
# meas/datasheet.py from the last sign-off run (build/signoff/logab, `signoff run
# signoff/logab.toml`; run here first when there is none, about 20 minutes on 8 cores;
# its verdict goes into the datasheet) and from the per-term and mismatch-term benches
# at every corner without mismatch (build/datasheet, a few minutes); the model plots
# doc/model_pulse.png and doc/model_drift.png are redrawn from the run's model bench.
SIGNOFF_RUN := build/signoff/logab
DS_EXTRA    := build/datasheet

datasheet: $(SIMULATE)
	$(call need,$(SIGNOFF),the sign-off harness)
	@mkdir -p reports
	@if [ ! -f $(SIGNOFF_RUN)/spec/values.csv ]; then \
	  echo "make datasheet: no sign-off run in $(SIGNOFF_RUN): $(SIGNOFF) run $(CONFIG)"; \
	  $(SIGNOFF) run $(CONFIG) | tee reports/signoff.txt || true; fi
	@test -f $(SIGNOFF_RUN)/spec/values.csv || { echo "make datasheet: the sign-off run wrote no values.csv"; exit 1; }
	rm -rf $(DS_EXTRA)
	set -o pipefail; $(SIGNOFF) sim $(CONFIG) terms mcterms \
	  --corner $(subst $(space),$(comma),$(CORNERS)) --samples 0 --out $(DS_EXTRA) \
	  | tee reports/datasheet_terms.txt
	$(PYTHON) -m meas.datasheet $(SIGNOFF_RUN)/spec $(DS_EXTRA)/spec doc/datasheet.md doc
	$(PYTHON) -m model.plots $(SIGNOFF_RUN)/spec/model/tt doc
	@echo "make datasheet: doc/datasheet.md, doc/ds_*.png"

# The README's test command: the blocks drawn (no GDS is committed), unit tests, then
# each drawn block's own sign-off (DRC, LVS, extraction, its row) and the channel's. Each
# runs whole and the target fails at the end if any failed.
test: osdi cosim-vvp layout netlists
	@status=0; \
	$(PYTHON) -m pytest -q tests || status=1; \
	$(SIGNOFF) run signoff/logab_core.toml || status=1; \
	$(SIGNOFF) run signoff/logab_dacbias.toml || status=1; \
	$(SIGNOFF) run signoff/logab_lvshift.toml || status=1; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	exit $$status

clean: rtl-clean
	rm -rf build reports/*.txt
