#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run.sh  -  sopra_ctrl through the stock OpenROAD flow
# ---------------------------------------------------------------------------
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
work="${1:-$root/build/flow}"
flow_home="${FLOW_HOME:-/opt/orfs/flow}"
cores=2

# work folder under build/ only, emptied first
mkdir -p "$work"
work="$(cd "$work" && pwd)"
case "$work/" in
    "$root/build/"?*) ;;
    *) echo "run.sh: work folder $work is not under $root/build" >&2; exit 2 ;;
esac
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/flow.log"

# The flow's own output goes to flow.log, so that stdout carries no line
# that could be read as a figure.
log="$work/flow.log"
orfs=(make -C "$work" -f "$flow_home/Makefile" DESIGN_CONFIG="$root/flow/config.mk"
      NUM_CORES="$cores" WORK_HOME="$work")

fail() {
    echo "run.sh: $1 failed, last lines of $log:" >&2
    tail -n 40 "$log" >&2
    exit 1
}

start=$(date +%s)

# synthesis to routed odb and gds
"${orfs[@]}" finish >> "$log" 2>&1 || fail "the flow"

# each corner timed alone
for corner in slow fast; do
    SOPRA_CORNER="$corner" "${orfs[@]}" run \
        RUN_SCRIPT="$root/flow/corner_slack.tcl" \
        RUN_LOG_NAME_STEM="6_slack_$corner" >> "$log" 2>&1 || fail "timing at $corner"
done

end=$(date +%s)
echo "run.sh: flow done in $((end - start)) s, work folder $work" >&2
