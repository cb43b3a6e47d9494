#!/usr/bin/env bash
# Output logic from RTL to a routed sky130hd layout, timed at the slow and fast Liberty corners
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out=$(realpath -m "${1:-${SIGNOFF_DIR:-$root/build/flow}}")
work=$out/orfs
sdc=$root/flow/dsm_digital.sdc

fail() {
    echo "flow/run.sh: $*" >&2
    exit 1
}

: "${FLOW_HOME:?FLOW_HOME is not set}" "${PDK_ROOT:?PDK_ROOT is not set}"
for tool in make yosys openroad python3; do
    command -v "$tool" > /dev/null || fail "$tool is not on the path"
done

# A make that calls this script passes its job server and flags on; the stock flow's rules are
# not safe under them, so it starts clean.
unset MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES

orfs=(make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$root/flow/config.mk"
      WORK_HOME="$work" NUM_CORES=2)

# fresh work folder
# A database left by an earlier run must never be timed as this run's result.
rm -rf "$work"
mkdir -p "$work"

# stock flow
if ! "${orfs[@]}" > "$out/flow.log" 2>&1; then
    tail -n 30 "$out/flow.log" >&2
    fail "the flow failed, see $out/flow.log"
fi

results=$work/results/sky130hd/dsm_digital/base
logs=$work/logs/sky130hd/dsm_digital/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$results/6_final.gds" "$logs/5_2_route.json"; do
    [[ -s $file ]] || fail "$file is missing"
done

# slack, one corner loaded in each OpenROAD run
declare -A slack
for corner in slow fast; do
    key=${corner^^}_LIB_FILES
    liberty=$("${orfs[@]}" -s "print-$key" | sed -n "s/^$key: //p")
    [[ -n $liberty ]] || fail "config.mk gives no $key"

    log=$out/slack_$corner.log
    LIBERTY=$liberty RESULTS=$results SDC=$sdc \
        openroad -exit -no_init -threads 1 "$root/flow/slack.tcl" > "$log" 2>&1 \
        || fail "timing at $corner failed, see $log"

    for check in setup hold; do
        value=$(sed -n -E "s/^${check}_slack_ns = (-?[0-9]+\.[0-9]+)$/\1/p" "$log")
        [[ $(wc -l <<< "$value") -eq 1 && -n $value ]] || fail "no ${check} slack in $log"
        slack[${check}_$corner]=$value
    done
done

# Antenna violations count with the router's own, because both are left in the layout.
violations=$(python3 - "$logs/5_2_route.json" <<'EOF'
import json
import sys

metrics = json.load(open(sys.argv[1]))
keys = ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"]
values = [metrics[key] for key in keys]
if not all(isinstance(value, int) and value >= 0 for value in values):
    sys.exit(f"unexpected counts {values}")
print(sum(values))
EOF
) || fail "no violation counts in $logs/5_2_route.json"

echo "setup_slack_slow_ns = ${slack[setup_slow]}"
echo "hold_slack_slow_ns = ${slack[hold_slow]}"
echo "setup_slack_fast_ns = ${slack[setup_fast]}"
echo "hold_slack_fast_ns = ${slack[hold_fast]}"
echo "route_violations = $violations"
