# Logic of LOGAB: RTL bench and the d_cosim build. Included by the top
# Makefile; every path is relative to the repository root.

IVERILOG ?= iverilog
VVP      ?= vvp
NGSPICE  ?= ngspice

RTL_SRC      := rtl/logab_seq.sv rtl/logab_cfg.sv rtl/logab_logic.sv
RTL_BUILD    := build/rtl
SEQ_TB       := tb/logab_seq_tb.sv
SEQ_TB_VVP   := $(RTL_BUILD)/logab_seq_tb.vvp
COSIM_TOP    := benches/cosim/logab_cosim_top.sv
COSIM_VVP    := $(RTL_BUILD)/logab_cosim_top.vvp

.PHONY: seq-bench cosim-vvp cosim-smoke rtl-clean

$(RTL_BUILD):
	mkdir -p $@

# RTL bench: prints "failures = N" last and exits non-zero when N > 0.
$(SEQ_TB_VVP): $(SEQ_TB) $(RTL_SRC) | $(RTL_BUILD)
	$(call need,$(IVERILOG),Icarus Verilog)
	$(IVERILOG) -g2012 -Wall -s logab_seq_tb -o $@ $(SEQ_TB) $(RTL_SRC)

seq-bench: $(SEQ_TB_VVP)
	$(VVP) -n $(SEQ_TB_VVP)

# Top that ngspice runs through d_cosim (simulation="ivlng"); one .vvp for
# every configuration, chosen by plusargs in the model's sim_args.
$(COSIM_VVP): $(COSIM_TOP) $(RTL_SRC) | $(RTL_BUILD)
	$(call need,$(IVERILOG),Icarus Verilog)
	$(IVERILOG) -g2012 -Wall -s logab_cosim_top -o $@ $(COSIM_TOP) $(RTL_SRC)

cosim-vvp: $(COSIM_VVP)

# smoke runs of the co-simulation (mode 0 on resistors, mode 2 on a behavioural electrode)
cosim-smoke: $(COSIM_VVP)
	for deck in smoke balance; do \
	  rm -rf $(RTL_BUILD)/$$deck && mkdir -p $(RTL_BUILD)/$$deck || exit 1; \
	  (cd $(RTL_BUILD)/$$deck && ROOT=$(CURDIR) $(NGSPICE) -b $(CURDIR)/benches/cosim/$$deck.sp > $$deck.log 2>&1); \
	  rc=$$?; grep -E '^[a-z0-9_]+ = ' $(RTL_BUILD)/$$deck/$$deck.log; [ $$rc -eq 0 ] || exit $$rc; \
	done

rtl-clean:
	rm -rf $(RTL_BUILD)
