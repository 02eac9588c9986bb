#!/usr/bin/env bash
# A loader through the kit's stock OpenROAD flow, then timed at the slow and fast corners
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
design=${1:-}
out=${SIGNOFF_DIR:-${2:-}}
if [ -z "$out" ] || [ ! -f "$root/flow/$design/config.mk" ]; then
    echo "usage: $0 fp_loader|fp_pair_loader OUTPUT_DIR (or set SIGNOFF_DIR)" >&2
    exit 2
fi
mkdir -p "$out"
out=$(cd "$out" && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"

# The pair loader's flow takes fp_loader's constraints and scripts
flow_dir=$root/flow/$design
common_dir=$root/flow/fp_loader
work=$out/orfs
results=$work/results/ihp-sg13g2/$design/base
logs=$work/logs/ihp-sg13g2/$design/base
libs=$FLOW_HOME/platforms/ihp-sg13g2/lib

# Flow
# Yosys's abc can hang with a long TMPDIR, so it is set to /tmp.
rm -rf "$work"
if ! TMPDIR=/tmp make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow_dir/config.mk" \
        WORK_HOME="$work" NUM_CORES=2 > "$out/flow.log" 2>&1; then
    tail -n 40 "$out/flow.log" >&2
    echo "ERROR: the flow failed, see $out/flow.log" >&2
    exit 1
fi

# Detailed router's final count
violations=$(python3 - "$logs/5_2_route.json" <<'PY'
import json, sys
with open(sys.argv[1]) as file:
    metrics = json.load(file)
print(int(metrics["detailedroute__route__drc_errors"]))
PY
)
echo "route_violations = $violations"

# Routed size, fill and tap cells left out
python3 - "$logs/6_report.json" <<'PY'
import json, sys
with open(sys.argv[1]) as file:
    metrics = json.load(file)
count = metrics["finish__design__instance__count__stdcell"]
area = metrics["finish__design__instance__area__stdcell"]
print(f"routed_cells = {int(count)}")
print(f"routed_area_um2 = {float(area):.1f}")
PY

# Slack, one corner at a time
for corner in slow fast; do
    case $corner in
        slow) liberty=$libs/sg13g2_stdcell_slow_1p08V_125C.lib factor=1.11 ;;
        fast) liberty=$libs/sg13g2_stdcell_fast_1p32V_m40C.lib factor=0.89 ;;
    esac
    log=$out/slack_$corner.log
    if ! DESIGN_NAME=$design LOADER_CORNER=$corner LOADER_LIBERTY=$liberty LOADER_ODB=$results/6_final.odb \
            LOADER_RCX_RULES=$FLOW_HOME/platforms/ihp-sg13g2/rcx_patterns.rules LOADER_RC_FACTOR=$factor \
            LOADER_SPEF=$out/$corner.spef LOADER_SDC=$common_dir/constraint.sdc \
            openroad -exit -no_init -no_splash "$common_dir/slack.tcl" > "$log" 2>&1; then
        cat "$log" >&2
        echo "ERROR: timing at the $corner corner failed" >&2
        exit 1
    fi
    for check in setup hold; do
        line=$(grep -E "^${check}_slack_${corner}_ns = -?[0-9.]+$" "$log" || true)
        if [ -z "$line" ]; then
            echo "ERROR: no ${check} slack in $log" >&2
            exit 1
        fi
        echo "$line"
    done
done
