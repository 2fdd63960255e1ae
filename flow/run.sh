#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
work=${SIGNOFF_DIR:-$root/build/flow}
: "${FLOW_HOME:?FLOW_HOME must point at the ORFS flow folder}"

flow=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" MILAN_ROOT="$root"
      WORK_HOME="$work" NUM_CORES=2)
results=$work/results/ihp-sg13g2/milan_seq/base

# Run one step of the flow into its own log, and show the log's end if it fails.
step() {
  local log=$work/$1.log
  shift
  if ! "$@" > "$log" 2>&1; then
    tail -40 "$log" >&2
    echo "$(basename "$log") failed" >&2
    return 1
  fi
}

mkdir -p "$work"
start=$(date +%s)

# STOCK FLOW
step flow "${flow[@]}"
step drc "${flow[@]}" drc
test -s "$results/6_final.gds" || { echo "no routed GDS in $results" >&2; exit 1; }

# SLACK
# One corner's Liberty at a time, because a session with both corners mixes
# their clock latencies.
for corner in slow fast; do
  variable=${corner^^}_LIB_FILES
  liberty=$("${flow[@]}" -s "print-$variable" | sed -n "s/^$variable: //p")
  test -n "$liberty" || { echo "the flow does not define $variable" >&2; exit 1; }
  step "sta_$corner" env LIBERTY="$liberty" RESULTS="$results" MILAN_ROOT="$root" \
    SLACK_FILE="$work/slack_$corner.txt" openroad -no_init -threads 1 -exit "$root/flow/slack.tcl"
done

echo "run time: $(( $(date +%s) - start )) s"
python3 -m flow.figures "$work"
