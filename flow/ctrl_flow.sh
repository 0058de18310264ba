#!/usr/bin/env bash
# ======================================================================
# ctrl_flow.sh    controller through the stock OpenROAD flow
# ======================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")
derate_pct=5

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# ----------------------------------------------------------------------
# Stock flow to a routed block
# ----------------------------------------------------------------------
# make runs from the work folder, so nothing is written below FLOW_HOME.
mkdir -p "$work"
cd "$work"
rm -rf logs objects reports results timing sky130hd_one_thread.lydrc

flow=(make --no-print-directory -f "$FLOW_HOME/Makefile"
      FLOW_HOME="$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk"
      PROJECT_ROOT="$root" WORK_HOME="$work" NUM_CORES=2)
"${flow[@]}" finish > flow.log 2>&1 || { tail -40 flow.log; echo "ctrl_flow: stock flow failed" >&2; exit 1; }

# The platform's DRC deck asks for four threads; a run-time copy takes one.
deck=$work/sky130hd_one_thread.lydrc
sed 's/^threads(4)$/threads(1)/' "$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc" > "$deck"
grep -qx 'threads(1)' "$deck" || { echo "ctrl_flow: DRC deck has no threads(4) line" >&2; exit 1; }
"${flow[@]}" KLAYOUT_DRC_FILE="$deck" drc > drc.log 2>&1 \
  || { tail -40 drc.log; echo "ctrl_flow: KLayout DRC failed" >&2; exit 1; }

results=$work/results/sky130hd/etm_ctrl/base
logs=$work/logs/sky130hd/etm_ctrl/base
reports=$work/reports/sky130hd/etm_ctrl/base
for file in "$results/6_final.odb" "$results/6_final.sdc" "$results/6_final.spef" \
            "$results/6_final.gds" "$reports/6_drc.lyrdb"; do
    [ -s "$file" ] || { echo "ctrl_flow: $file missing" >&2; exit 1; }
done

# ----------------------------------------------------------------------
# Timing with derate, one corner at a time
# ----------------------------------------------------------------------
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
mkdir -p timing
for corner in slow fast; do
    case $corner in
        slow) lib=$lib_dir/sky130_fd_sc_hd__ss_n40C_1v60.lib ;;
        fast) lib=$lib_dir/sky130_fd_sc_hd__ff_100C_1v95.lib ;;
    esac
    RESULTS="$results" LIBERTY="$lib" DERATE_PCT=$derate_pct \
      openroad -no_init -no_splash -exit "$root/flow/timing.tcl" > "timing/$corner.log" 2>&1 \
      || { tail -20 "timing/$corner.log"; echo "ctrl_flow: timing at $corner failed" >&2; exit 1; }
done

# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------
cd "$root"
python3 -m measure.flow_figures \
    --route-metrics "$logs/5_2_route.json" \
    --klayout-drc "$reports/6_drc.lyrdb" \
    --timing "$work/timing/slow.log" "$work/timing/fast.log" \
    --derate-pct $derate_pct
