#!/usr/bin/env bash
# ==============================================================================
# flow.sh    sky130hd flow, slack and power of raimatch_cal
# ==============================================================================
set -euo pipefail

usage="usage: $0 [build|report]"
step=${1:-all}
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/sky130hd/raimatch_cal/base
logs=$work/logs/sky130hd/raimatch_cal/base
kit=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd
sources=("$root/rtl/raimatch_cal.sv" "$root/rtl/flow/config.mk" "$root/rtl/flow/constraint.sdc")

case $step in build|report|all) ;; *) echo "$usage" >&2; exit 2 ;; esac

# ------------------------------------------------------------------------------
# Stock flow
# ------------------------------------------------------------------------------

if [ "$step" != report ]; then
    start=$(date +%s)
    rm -rf "$work"
    mkdir -p "$work"
    RTL_ROOT=$root make -C "$FLOW_HOME" DESIGN_CONFIG="$root/rtl/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES=2 > "$work/flow.log" 2>&1 \
        || { tail -40 "$work/flow.log"; exit 1; }
    # times runs in this shell, where its second line holds the children's CPU
    times > "$work/times.txt"
    awk -v wall=$(( $(date +%s) - start )) 'NR == 2 {
        split($1, user_time, "m"); split($2, system_time, "m")
        printf "flow: wall %d s, CPU %.0f s\n", wall,
            user_time[1] * 60 + user_time[2] + system_time[1] * 60 + system_time[2]
    }' "$work/times.txt" | tee "$work/cost.txt"
fi
[ "$step" = build ] && exit 0

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# Every sign-off corner runs this part at once, so each writes to its own folder.
out=${SIGNOFF_DIR:-$work/report}
mkdir -p "$out"
for source in "${sources[@]}"; do
    if [ ! "$results/6_final.odb" -nt "$source" ]; then
        echo "error: $results/6_final.odb is missing or older than $source; run make flow" >&2
        exit 1
    fi
done

# router and antenna violations
python3 - "$logs/5_2_route.json" <<'PY'
import json, sys
metrics = json.load(open(sys.argv[1]))
count = sum(int(metrics[key]) for key in (
    "detailedroute__route__drc_errors",
    "detailedroute__antenna__violating__nets",
    "detailedroute__antenna__violating__pins"))
print(f"flow_violations = {count}")
PY

# slack, one corner a run
for corner in slow fast; do
    case $corner in
        slow) lib=$kit/lib/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
        fast) lib=$kit/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
    esac
    FLOW_MODE=timing FLOW_LIB=$lib FLOW_RESULTS=$results \
        openroad -no_init -exit "$root/rtl/flow/report.tcl" > "$out/sta_$corner.log" 2>&1 \
        || { tail -20 "$out/sta_$corner.log"; exit 1; }
    sed -n "s/^\(setup\|hold\)_slack_ns = /\1_slack_${corner}_ns = /p" "$out/sta_$corner.log"
done

# routed netlist held in power-down, then its power at the typical corner
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o "$out/pd_power.vvp" -s pd_power_tb \
    "$root/rtl/flow/pd_power_tb.sv" "$results/6_final.v" \
    "$kit/verilog/primitives.v" "$kit/verilog/sky130_fd_sc_hd.v"
(cd "$out" && vvp -n pd_power.vvp > pd_power_sim.log)
FLOW_MODE=power FLOW_LIB=$kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib FLOW_RESULTS=$results \
    FLOW_VCD=$out/pd_power.vcd \
    openroad -no_init -exit "$root/rtl/flow/report.tcl" > "$out/power.log" 2>&1 \
    || { tail -20 "$out/power.log"; exit 1; }
grep "^# cells\|^pd_" "$out/power.log"

# routed netlist through both testbenches
SIGNOFF_DIR=$out "$root/rtl/tb/run.sh" search "$results/6_final.v" \
    | sed -n "s/^logic_failures = /netlist_failures = /p; /^fail/s/^/# /p"
SIGNOFF_DIR=$out "$root/rtl/tb/run.sh" reset "$results/6_final.v" \
    | sed -n "s/^logic_unknowns = /netlist_unknowns = /p; /^unknown/s/^/# /p"
[ -f "$work/cost.txt" ] && sed 's/^/# /' "$work/cost.txt"
