#!/usr/bin/env bash
# et_seq through the stock OpenROAD flow on sky130hd, then timed at the slow and the fast corner
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out=${1:-${SIGNOFF_DIR:?give a folder or set SIGNOFF_DIR}}
mkdir -p "$out/orfs"
out=$(cd "$out" && pwd)
work=$out/orfs
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

# a make above this script (make test) passes its job server and -j down, and the stock flow's
# targets then race (no rule for 2_1_floorplan.sdc), so its flags are dropped here
unset MAKEFLAGS MFLAGS MAKELEVEL

# the flow's tools write beside their working folder, so it runs inside the output folder
(cd "$work" && make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES=2 finish) > "$out/flow.log" 2>&1 || { tail -30 "$out/flow.log"; exit 1; }

results=$work/results/sky130hd/et_seq/base
for file in 6_final.odb 6_final.spef; do
    test -s "$results/$file" || { echo "the flow wrote no $file"; exit 1; }
done

# detailed routing's own count, from its metrics
metrics=$work/logs/sky130hd/et_seq/base/5_2_route.json
violations=$(python3 -c 'import json, sys; print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))' "$metrics") || {
    echo "no routing violation count in $metrics"; exit 1; }

# one corner loaded at a time, the block's own SDC with propagated clocks and a 5% derate
time_corner() {
    openroad -no_init -no_splash -exit <<TCL > "$out/sta_$1.log" 2>&1
read_db $results/6_final.odb
read_liberty $liberty/$2
read_sdc $root/flow/et_seq.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -late 1.05
set_timing_derate -early 0.95
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
puts "setup_slack = [sta::worst_slack -max]"
puts "hold_slack = [sta::worst_slack -min]"
TCL
}

time_corner slow sky130_fd_sc_hd__ss_100C_1v60.lib
time_corner fast sky130_fd_sc_hd__ff_n40C_1v95.lib

# a slack with no path behind it is not a figure
slack() {
    local value
    value=$(sed -n "s/^$2_slack = \([-0-9.eE+]*\)\$/\1/p" "$out/sta_$1.log")
    [[ -n $value ]] && python3 -c 'import sys; v = float(sys.argv[1]); sys.exit(not abs(v) < 1000)' "$value" || {
        echo "no $2 slack at the $1 corner in $out/sta_$1.log" >&2; return 1; }
    python3 -c 'import sys; print(f"{float(sys.argv[1]):.4f}")' "$value"
}

setup_slow=$(slack slow setup)
hold_slow=$(slack slow hold)
setup_fast=$(slack fast setup)
hold_fast=$(slack fast hold)

echo "route_violations = $violations"
echo "setup_slack_slow_ns = $setup_slow"
echo "hold_slack_slow_ns = $hold_slow"
echo "setup_slack_fast_ns = $setup_fast"
echo "hold_slack_fast_ns = $hold_fast"
