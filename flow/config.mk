# read by $(FLOW_HOME)/Makefile through DESIGN_CONFIG (flow/run_flow.sh), which writes under WORK_HOME only

LOGAB_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
LOGAB_FLOW := $(LOGAB_ROOT)/flow
KIT_LIB    := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME     = logab_logic
export DESIGN_NICKNAME = logab_logic
export PLATFORM        = ihp-sg13g2

# Read with Yosys's built-in read_slang (SystemVerilog: enums, always_ff).
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(LOGAB_ROOT)/rtl/logab_seq.sv \
                       $(LOGAB_ROOT)/rtl/logab_cfg.sv \
                       $(LOGAB_ROOT)/rtl/logab_logic.sv
export SDC_FILE      = $(LOGAB_FLOW)/logab_logic.sdc

# Corners: the stock flow repairs one corner unless it is given both. The logic
# runs from vddl = vss + 1.2 V at 0..70 C; the kit's slow (1.08 V, 125 C) and
# fast (1.32 V, -40 C) views of sg13g2_stdcell bound that on both sides (setup at
# slow, hold at fast). Synthesis maps against the typical view (1.2 V, 25 C).
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES      = $(TYP_LIB_FILES)

# Synthesis for area: at a 10 us period every path has microseconds of slack.
export ABC_AREA = 1

# Floorplan. The platform's power ring (TopMetal1/2, 4.5 um off the core, two
# 5 um straps 2 um apart) needs a core of 100 um or more and 20 um between core
# and die. The synthesised cells (about 1,800, some 22,500 um2) fill 45 % of a
# square core of about 224 um a side.
export CORE_UTILIZATION  = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 20
export PLACE_DENSITY     = 0.60

# Tracks on the cells' own grid (0.48 um in x, 0.42 um in y on Metal1..Metal5):
# the platform's tracks miss it and routing takes three times as long.
export MAKE_TRACKS   = $(LOGAB_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(LOGAB_FLOW)/fastroute.tcl

# Clock tree: the Liberty's fanout limit of 8 binds the tree's leaves, and the
# root needs a buffer distance.
export CTS_CLUSTER_SIZE     = 8
export CTS_CLUSTER_DIAMETER = 50
export CTS_BUF_DISTANCE     = 50

# Hold repair aims 0.1 ns above zero at the fast corner, so that the sign-off
# STA (each corner loaded on its own, extracted parasitics) keeps a margin over
# the flow's own estimate.
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# Fill cells only: the kit's decap cells break rule M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
