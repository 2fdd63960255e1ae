#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
work=${SIGNOFF_DIR:-$root/build/flow}
: "${FLOW_HOME:?FLOW_HOME must point at the ORFS flow folder}"
: "${PDK_ROOT:?PDK_ROOT must point at the kits}"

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
test -s "$results/6_final.gds" || { echo "no routed GDS in $results" >&2; exit 1; }

# KIT DRC
# run_drc.py exits 1 both for violations and for some failures, and with --mp it only logs a
# part that crashed, so the run is judged by its log and by the merged report.
drc=$work/drc
rm -rf "$drc"
drc_start=$(date +%s)
status=0
"${PYTHON_EXE:-/opt/eda/bin/python3}" "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py" \
  --path="$results/6_final.gds" --topcell=milan_seq --run_dir="$drc" --mp=2 --density_thr=1 \
  > "$work/drc.log" 2>&1 || status=$?
if (( status > 1 )) || grep -q "generated an exception" "$work/drc.log" \
    || ! test -s "$drc/6_final_milan_seq_full.lyrdb"; then
  tail -40 "$work/drc.log" >&2
  echo "drc.log: the kit's DRC did not complete" >&2
  exit 1
fi
echo "kit DRC: $(( $(date +%s) - drc_start )) s"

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
