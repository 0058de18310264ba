#!/usr/bin/env bash
# ======================================================================
# run_icarus.sh    compile and run one controller bench in Icarus
# ======================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
top=${1:?usage: run_icarus.sh BENCH}
work=$(realpath -m "${SIGNOFF_DIR:-$root/build/verif/$top}")
mkdir -p "$work"

iverilog -g2012 -Wall -I "$root/verif" -s "$top" -o "$work/$top.vvp" \
    "$root/rtl/etm_ctrl.sv" "$root/verif/etm_ctrl_model.sv" "$root/verif/$top.sv"
vvp -n "$work/$top.vvp" > "$work/$top.log"
cat "$work/$top.log"

# A run that ends without its figures has not passed.
grep -Eq '^[a-z_]+ = [0-9]+$' "$work/$top.log" || { echo "$top: no figures printed" >&2; exit 1; }
