#!/usr/bin/env bash
# ==============================================================================
# run.sh    Icarus runs of the raimatch_cal testbenches
# ==============================================================================
set -euo pipefail

usage="usage: $0 search|reset [NETLIST]"
root=$(cd "$(dirname "$0")/../.." && pwd)
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog

case ${1:-} in
    search) top=raimatch_cal_tb ;;
    reset)  top=raimatch_cal_reset_tb ;;
    *)      echo "$usage" >&2; exit 2 ;;
esac

# A netlist stands in for the RTL, and its cells' unit delays need a longer
# response time after PD and SPEED edges.
design=$root/rtl/raimatch_cal.sv
plusargs=()
work=${SIGNOFF_DIR:-$root/build/logic}/$1
if [ $# -gt 1 ]; then
    design=$2
    plusargs=(+response_ns=10)
    work=${work}_netlist
fi
mkdir -p "$work"

# The kit's clock gate comes from its functional cell models.
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o "$work/$top.vvp" -s "$top" \
    "$root/rtl/tb/$top.sv" "$root/rtl/tb/chain_model.sv" "$design" \
    "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v"
vvp -n "$work/$top.vvp" "${plusargs[@]}" > "$work/$top.log"

# failures in full, figures last
grep -v "^[a-z_]* = " "$work/$top.log" | grep -v "finish called" || true
grep "^[a-z_]* = " "$work/$top.log"
