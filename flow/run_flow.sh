#!/usr/bin/env bash
# ------------------------------------------------------------------------------------------
# run_flow.sh  stock OpenROAD flow of the sequencer, its figures and the routed netlist's bench
# ------------------------------------------------------------------------------------------
# Runs ORFS from scratch with flow/config.mk, its work folders under build/flow, then times
# the final routed design one corner a session and runs tb/seq on the final gate netlist.
# stdout holds only the six figures; logs stay in build/flow. Any failed step exits 1.
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD

export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
flow_home="${FLOW_HOME:-/opt/orfs/flow}"
work=$root/build/flow
results=$work/results/ihp-sg13g2/sequencer/base
logs=$work/logs/ihp-sg13g2/sequencer/base
reports=$work/reports/ihp-sg13g2/sequencer/base
kit_lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
kit_vlog=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
python=${PYTHON:-python3}

fail() { echo "run_flow: $*" >&2; exit 1; }
# a step's log goes to build/flow; its tail reaches stderr when the step fails
step() {
    local log=$1; shift
    "$@" > "$log" 2>&1 || { tail -n 30 "$log" >&2; fail "failed: $* (log: ${log#"$root"/})"; }
}

[ -f "$flow_home/Makefile" ] || fail "no ORFS at $flow_home (set FLOW_HOME)"
rm -rf "$work"
mkdir -p "$work/sta" "$work/routed"

# ---- stock flow, one thread --------------------------------------------------------------
# The project's make flags (jobs, -s) stay out of ORFS's own make.
step "$work/flow.log" env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL \
    make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1 finish
for file in 6_final.odb 6_final.spef 6_final.v; do
    [ -s "$results/$file" ] || fail "the flow wrote no $file"
done

# ---- timing, one corner a session ----------------------------------------------------------
openroad_run() { openroad -no_init -no_splash -exit -threads 1 "$@"; }
for corner in slow fast; do
    case $corner in
        slow) lib=$kit_lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) lib=$kit_lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    SEQ_CORNER=$corner SEQ_LIB=$lib SEQ_ODB=$results/6_final.odb SEQ_SPEF=$results/6_final.spef \
        SEQ_SDC=$root/flow/constraint.sdc SEQ_REPORT=$work/sta/$corner.rpt \
        step "$work/sta/$corner.log" openroad_run flow/sta_corner.tcl
done
SEQ_ODB=$results/6_final.odb SEQ_REPORT=$work/sta/antennas.rpt \
    step "$work/sta/antennas.log" openroad_run flow/antennas.tcl

"$python" scripts/flow_report.py figures --sta "$work/sta/slow.rpt" "$work/sta/fast.rpt" \
    --drc-report "$reports/5_route_drc.rpt" --route-log "$logs/5_2_route.log" \
    --antenna-log "$work/sta/antennas.log"

# ---- the sequencer bench on the routed netlist -------------------------------------------
# 6_final.v leaves out the physical-only cells (fillers); every other cell has a kit model.
# Without a timescale ahead of the netlist Icarus runs it in 1 s units. The kit's models
# print 'sorry: ifnone with an edge-sensitive path' for every flop, which is harmless.
routed=$work/routed
printf '`timescale 1ns/1ps\n' > "$routed/timescale.v"
compile() {
    set -o pipefail
    iverilog -g2012 -DFUNCTIONAL -s sequencer_tb -o "$routed/sequencer_tb.vvp" "$routed/timescale.v" \
        "$results/6_final.v" "$kit_vlog/sg13g2_udp.v" "$kit_vlog/sg13g2_stdcell.v" \
        tb/seq/sequencer_model.sv tb/seq/sequencer_tb.sv 2>&1 |
        { grep -v 'sorry: ifnone with an edge-sensitive path' || true; }
}
step "$routed/compile.log" compile
step "$routed/bench.log" bash -c 'cd "$1" && vvp -n sequencer_tb.vvp' _ "$routed"
step "$routed/rtl.figures" env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -s seq-bench

"$python" scripts/flow_report.py routed --rtl "$routed/rtl.figures" --routed "$routed/bench.log"
