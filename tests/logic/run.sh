#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
: "${FLOW_HOME:?FLOW_HOME must point at the ORFS flow folder}"

rtl=$root/rtl/milan_seq.sv
benches=$root/tests/logic
platform=$FLOW_HOME/platforms/ihp-sg13g2
cells=$platform/verilog/sg13g2_stdcell.v
liberty=$platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib

mkdir -p "$work"
cd "$work"

# Compile and run one bench, then print the single figure that it ends with.
simulate() {
  local name=$1 figure=$2
  shift 2
  if ! iverilog -g2012 -o "$name.vvp" "$@" > "$name.compile.log" 2>&1; then
    cat "$name.compile.log" >&2
    echo "$name: compile failed" >&2
    return 1
  fi
  if ! vvp -n "$name.vvp" > "$name.log" 2>&1; then
    cat "$name.log" >&2
    echo "$name: simulation failed" >&2
    return 1
  fi
  if [ "$(grep -c "^$figure = [0-9][0-9]*$" "$name.log")" -ne 1 ]; then
    cat "$name.log" >&2
    echo "$name: expected one line '$figure = N' in $name.log" >&2
    return 1
  fi
  sed -n "s/^$figure = \([0-9][0-9]*\)$/\1/p" "$name.log"
}

# GATE-LEVEL NETLIST
# A plain Yosys mapping to the typical library, so that the benches also see
# the kit's flop models start at x.
yosys -q -l yosys.log -p "read_slang $rtl; synth -top milan_seq; \
  dfflibmap -liberty $liberty; abc -liberty $liberty; opt_clean; \
  write_verilog -noattr milan_seq_gates.v"

# BENCHES
rtl_failures=$(simulate rtl_bench failures "$benches/milan_seq_tb.sv" "$rtl")
rtl_unknown=$(simulate rtl_reset unknown_outputs "$benches/milan_seq_reset_tb.sv" "$rtl")
gate_failures=$(simulate gate_bench failures "$benches/milan_seq_tb.sv" milan_seq_gates.v "$cells")
gate_unknown=$(simulate gate_reset unknown_outputs "$benches/milan_seq_reset_tb.sv" milan_seq_gates.v "$cells")

samples() {
  sed -n 's/.*: \([0-9][0-9]*\) samples checked$/\1/p' "$1.log"
}

echo "rtl: $rtl_failures failures in $(samples rtl_bench) samples, $rtl_unknown unknown in $(samples rtl_reset)"
echo "gates: $gate_failures failures in $(samples gate_bench) samples, $gate_unknown unknown in $(samples gate_reset)"
echo "failures = $((rtl_failures + gate_failures))"
echo "unknown_outputs = $((rtl_unknown + gate_unknown))"
