#!/usr/bin/env bash
# ==============================================================================
# run.sh    Icarus runs of the raimatch_cal testbenches
# ==============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
work=${SIGNOFF_DIR:-$root/build/logic}/$1
mkdir -p "$work"

case $1 in
    search) top=raimatch_cal_tb ;;
    reset)  top=raimatch_cal_reset_tb ;;
    *)      echo "usage: $0 search|reset" >&2; exit 2 ;;
esac

# The kit's clock gate comes from its functional cell models.
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o "$work/$top.vvp" -s "$top" \
    "$root/rtl/tb/$top.sv" "$root/rtl/tb/chain_model.sv" "$root/rtl/raimatch_cal.sv" \
    "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v"
vvp -n "$work/$top.vvp" > "$work/$top.log"

# failures in full, figures last
grep -v "^[a-z_]* = " "$work/$top.log" | grep -v "finish called" || true
grep "^[a-z_]* = " "$work/$top.log"
