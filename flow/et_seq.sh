#!/usr/bin/env bash
# et_seq through the stock OpenROAD flow on sky130hd, then timed at the slow and the fast corner
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out=${1:-${SIGNOFF_DIR:?give a folder or set SIGNOFF_DIR}}
mkdir -p "$out/orfs"
out=$(cd "$out" && pwd)
work=$out/orfs
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
source "$root/flow/sta_checks.sh"

# a make above this script (make test) passes its job server and -j down, and the stock flow's
# targets then race (no rule for 2_1_floorplan.sdc), so its flags are dropped here
unset MAKEFLAGS MFLAGS MAKELEVEL

# the flow's tools write beside their working folder, so it runs inside the output folder
(cd "$work" && make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES=2 finish) > "$out/flow.log" 2>&1 || { tail -30 "$out/flow.log"; fail "the flow stopped"; }

logs=$work/logs/sky130hd/et_seq/base
ls "$logs"/*.log > /dev/null 2>&1 || fail "the flow wrote no logs in $logs"
found=$(errors "$out/flow.log" "$logs"/*.log)
[[ -z $found ]] || { echo "$found" | head -20 >&2; fail "error lines in the flow's logs"; }

results=$work/results/sky130hd/et_seq/base
for file in 6_final.odb 6_final.spef; do
    test -s "$results/$file" || fail "the flow wrote no $file"
done

# detailed routing's own count, from its metrics
metrics=$logs/5_2_route.json
violations=$(python3 -c 'import json, sys; print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))' "$metrics") ||
    fail "no routing violation count in $metrics"

# one corner loaded at a time, the block's own SDC with propagated clocks and a 5% derate; the
# script is read from a file, so that its first error ends it
time_corner() {
    cat > "$out/sta_$1.tcl" <<TCL
read_db $results/6_final.odb
read_liberty $liberty/$2
read_sdc $root/flow/et_seq.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -late 1.05
set_timing_derate -early 0.95
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
set worst [lindex [find_timing_paths -path_delay max -sort_by_slack] 0]
set endpoint [get_property \$worst endpoint]
puts "setup_endpoint = [get_full_name \$endpoint] [get_property \$endpoint direction]"
foreach port [all_outputs] {
    puts "output_slack [get_full_name \$port] = [get_property \$port slack_max]"
}
puts "setup_slack = [sta::worst_slack -max]"
puts "hold_slack = [sta::worst_slack -min]"
TCL
    openroad -no_init -no_splash -exit "$out/sta_$1.tcl" > "$out/sta_$1.log" 2>&1 || fail "OpenSTA stopped at the $1 corner ($out/sta_$1.log)"
    found=$(errors "$out/sta_$1.log")
    [[ -z $found ]] || { echo "$found" >&2; fail "error lines in $out/sta_$1.log"; }
}

# at the supply's low end the cold library is the slower one (the synchroniser's dfrtp_4 CLK-to-Q
# 0.807 ns against 0.785 at ss_100C_1v60 in the routed block)
time_corner slow sky130_fd_sc_hd__ss_n40C_1v60.lib
time_corner fast sky130_fd_sc_hd__ff_n40C_1v95.lib
constrained "$out/sta_slow.log"
constrained "$out/sta_fast.log"

# leakage on VDDD with each fast library: the hot one (100 C, 1.95 V) bounds ff_hot (70 C, 1.98 V),
# where the macro's PD current is worst, and the cold one is the corner timed above
power_corner() {
    cat > "$out/power_$1.tcl" <<TCL
read_db $results/6_final.odb
read_liberty $liberty/$2
read_sdc $root/flow/et_seq.sdc
report_power -digits 6
TCL
    openroad -no_init -no_splash -exit "$out/power_$1.tcl" > "$out/power_$1.log" 2>&1 || fail "OpenSTA stopped in the $1 power report ($out/power_$1.log)"
    found=$(errors "$out/power_$1.log")
    [[ -z $found ]] || { echo "$found" >&2; fail "error lines in $out/power_$1.log"; }
    leakage "$out/power_$1.log" "$(nominal_voltage "$liberty/$2")"
}

leakage_hot=$(power_corner fast_hot sky130_fd_sc_hd__ff_100C_1v95.lib)
leakage_cold=$(power_corner fast sky130_fd_sc_hd__ff_n40C_1v95.lib)

setup_slow=$(slack "$out/sta_slow.log" setup)
hold_slow=$(slack "$out/sta_slow.log" hold)
setup_fast=$(slack "$out/sta_fast.log" setup)
hold_fast=$(slack "$out/sta_fast.log" hold)

echo "route_violations = $violations"
echo "setup_slack_slow_ns = $setup_slow"
echo "hold_slack_slow_ns = $hold_slow"
echo "setup_slack_fast_ns = $setup_fast"
echo "hold_slack_fast_ns = $hold_fast"
echo "leakage_fast_hot_na = $leakage_hot"
echo "leakage_fast_na = $leakage_cold"
