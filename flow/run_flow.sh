#!/usr/bin/env bash
# usage: bash flow/run_flow.sh RUNDIR (make seq: build/flow; signoff's flow bench: $SIGNOFF_DIR)
set -u
set -o pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=${1:-${SIGNOFF_DIR:-}}
if [ -z "$run" ]; then
  echo "run_flow.sh: give a run folder (or set SIGNOFF_DIR)" >&2
  exit 2
fi
mkdir -p "$run" && run=$(cd "$run" && pwd) || exit 2

: "${FLOW_HOME:?run_flow.sh: FLOW_HOME is not set (OpenROAD-flow-scripts)}"
: "${PDK_ROOT:?run_flow.sh: PDK_ROOT is not set}"
PYTHON_EXE=${PYTHON_EXE:-python3}
PYTHON=${PYTHON:-python3}
# two cores by default for the detailed router and placer, because the machine is shared
NUM_CORES=${NUM_CORES:-2}
# Yosys's abc hangs with a dumb terminal and a long TMPDIR.
export TMPDIR=/tmp
case "${TERM:-dumb}" in dumb|"") export TERM=xterm ;; esac

kit=$PDK_ROOT/ihp-sg13g2
lib=$kit/libs.ref/sg13g2_stdcell/lib
cells_v=$kit/libs.ref/sg13g2_stdcell/verilog
results=$run/orfs/results/ihp-sg13g2/logab_logic/base

fail() { echo "run_flow.sh: $*" >&2; exit 1; }
step() { echo "run_flow.sh: $*" >&2; }

rm -rf "$run/orfs" "$run/drc" "$run"/sta_*.log "$run"/sta_*_paths.rpt "$run"/sta_*_paths.sdc \
       "$run/gate.log" "$run/logab_frame.vcd" "$run/drc.rc" "$run/gds_layers.txt"

# 1. the flow
step "1/5 OpenROAD flow (ORFS) on ihp-sg13g2, NUM_CORES=$NUM_CORES: $run/flow.log"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$run/orfs" NUM_CORES="$NUM_CORES" > "$run/flow.log" 2>&1 \
  || fail "the flow failed (tail of $run/flow.log):$(echo; tail -n 15 "$run/flow.log")"
for f in 6_final.odb 6_final.gds 6_final.spef 6_final.v; do
  [ -s "$results/$f" ] || fail "the flow wrote no $results/$f"
done

# 2. gate-level frame
step "2/5 the routed netlist through one 60 Hz frame (Icarus): $run/gate.log"
iverilog -g2012 -o "$run/logab_power_tb.vvp" "$root/flow/logab_power_tb.sv" \
  "$results/6_final.v" "$cells_v/sg13g2_stdcell.v" "$cells_v/sg13g2_udp.v" \
  > "$run/gate_build.log" 2>&1 \
  || fail "cannot build the gate-level bench (see $run/gate_build.log)"
(cd "$run" && vvp -n logab_power_tb.vvp > gate.log 2>&1) \
  || fail "the gate-level bench did not finish (see $run/gate.log)"

# 3. STA and power, one corner a run
step "3/5 OpenSTA: slow, fast (slack), typical (power): $run/sta_*.log"
sta_corner() {  # name liberty [vcd]
  LOGAB_RESULTS=$results LOGAB_SDC=$root/flow/logab_logic.sdc LOGAB_LIB=$2 \
  LOGAB_CORNER=$1 LOGAB_VCD=${3:-} LOGAB_PATHS=$run/sta_$1_paths.rpt \
    openroad -exit -no_init "$root/flow/sta.tcl" > "$run/sta_$1.log" 2>&1 \
    || fail "OpenSTA failed at corner $1 (see $run/sta_$1.log)"
}
sta_corner slow "$lib/sg13g2_stdcell_slow_1p08V_125C.lib"
sta_corner fast "$lib/sg13g2_stdcell_fast_1p32V_m40C.lib"
sta_corner typ  "$lib/sg13g2_stdcell_typ_1p20V_25C.lib" "$run/logab_frame.vcd"

# 4. the kit's DRC deck on the routed GDS
step "4/5 the kit's KLayout DRC on the routed GDS, one thread: $run/drc"
# The GDS's layers, for the report: pins must be on the kit's pin datatype (2).
"$PYTHON_EXE" "$root/flow/gds_layers.py" "$results/6_final.gds" logab_logic \
  > "$run/gds_layers.txt" || fail "cannot read the routed GDS $results/6_final.gds"
# --no_density: every rule of the kit's density table is a whole-chip figure
# (global density of Activ, GatPoly, Metal1..5, TopMetal1/2, LBE) or an
# 800 x 800 um window, larger than this block; the implant chip's fill sets them.
# --antenna: the antenna rules are off by default in the deck; they are checked.
# --density_thr=1: the deck takes its thread count from this option, not from --mp,
# and would otherwise use every core.
# Exit status of run_drc.py: 0 clean, 1 violations found (or a failure: the
# report says which).
"$PYTHON_EXE" "$kit/libs.tech/klayout/tech/drc/run_drc.py" \
  --path="$results/6_final.gds" --topcell=logab_logic --run_dir="$run/drc" \
  --mp=1 --density_thr=1 --no_density --antenna > "$run/drc.log" 2>&1
echo $? > "$run/drc.rc"

# 5. figures
step "5/5 figures"
cd "$root" && "$PYTHON" -m meas.flow_report "$run"
