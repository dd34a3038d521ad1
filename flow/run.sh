#!/usr/bin/env bash
# Stock ORFS flow of the sequencer into OUTDIR, then its timing at each corner and its power
set -euo pipefail
out=$(realpath -m "${1:?usage: flow/run.sh OUTDIR}")
root=$(cd "$(dirname "$0")/.." && pwd)
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
results=$out/results/sky130hd/spin_sequencer/base
reports=$out/reports/corspin

# ORFS rebuilds only what it thinks is stale, so a rerun starts from nothing
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results" "$out/activity.vcd"
mkdir -p "$out" "$reports"

# The kit's DRC deck asks for four threads, so the run gets a copy with one
sed 's/^threads([0-9]*)/threads(1)/' "$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc" > "$out/sky130hd.lydrc"

# stock flow to the routed layout, and the kit's DRC on its GDS
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" \
  NUM_CORES=2 KLAYOUT_DRC_FILE="$out/sky130hd.lydrc" finish drc

# timing, one corner a session, with the flow's own libraries
flow_variable() {
  make -s --no-print-directory -f "$root/flow/config.mk" -f - print <<< "print: ; @echo \$($1)"
}
export CORSPIN_RESULTS=$results CORSPIN_SDC=$root/flow/sequencer.sdc
for corner in slow fast; do
  CORSPIN_LIB=$(flow_variable "${corner^^}_LIB_FILES") \
    sta -no_init -no_splash -exit "$root/flow/timing.tcl" > "$reports/${corner}_timing.rpt" 2>&1
done

# activity of the routed netlist over eight spinning cycles, in the kit's
# functional cell models with a unit delay of 1 ps
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.001 -o "$out/activity.vvp" \
  "$root/flow/activity_tb.v" "$results/6_final.v" "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v"
(cd "$out" && vvp -n activity.vvp) > "$reports/activity.log" 2>&1

# power at typical
CORSPIN_LIB=$lib/sky130_fd_sc_hd__tt_025C_1v80.lib CORSPIN_VCD=$out/activity.vcd \
  sta -no_init -no_splash -exit "$root/flow/power.tcl" > "$reports/power.rpt" 2>&1
