#!/usr/bin/env bash
# The flow's LVS step fails as installed and no row needs it, so the flow stops after routing.
set -euo pipefail
root=$(pwd)
work="${SIGNOFF_DIR:-$root/build/flow}/flow"
rm -rf "$work"
mkdir -p "$work"
export FLOW_SRC="$root" TMPDIR=/tmp FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"

# FLOW TO ROUTE
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="${FLOW_CORES:-2}" route > "$work/flow.log" 2>&1 || { tail -20 "$work/flow.log"; exit 1; }
odb=$(ls "$work"/results/ihp-sg13g2/dewtap_ctrl/base/5_*route*.odb | sort | tail -1)
export ROUTED_ODB="$odb"

# TIMING, ONE CORNER A RUN
for corner in slow:sg13g2_stdcell_slow_1p08V_125C.lib fast:sg13g2_stdcell_fast_1p32V_m40C.lib; do
    name=${corner%%:*}
    CORNER_LIB=${corner#*:} openroad -exit -no_splash "$root/flow/timing.tcl" > "$work/timing_$name.log" 2>&1
    setup=$(sed -n 's/^setup_slack_ns = \([-0-9.e]*\)$/\1/p' "$work/timing_$name.log")
    hold=$(sed -n 's/^hold_slack_ns = \([-0-9.e]*\)$/\1/p' "$work/timing_$name.log")
    [[ -n "$setup" && -n "$hold" ]] || { echo "no slack in timing_$name.log"; exit 1; }
    echo "setup_slack_${name}_ns = $setup"
    echo "hold_slack_${name}_ns = $hold"
done

# ROUTE AND AREA
violations=$(grep -o 'Number of violations = [0-9]*' "$work"/logs/ihp-sg13g2/dewtap_ctrl/base/5_2_route.log | tail -1 | awk '{print $NF}')
[[ -n "$violations" ]] || { echo "no violation count in the route log"; exit 1; }
echo "route_violations = $violations"
area=$(sed -n 's/^Design area \([0-9.]*\) um^2.*/\1/p' "$work/timing_slow.log")
cells=$(sed -n 's/^cell_count = \([0-9]*\)$/\1/p' "$work/timing_slow.log")
[[ -n "$area" && -n "$cells" ]] || { echo "no area or cell count"; exit 1; }
echo "area_um2 = $area"
echo "cell_count = $cells"
