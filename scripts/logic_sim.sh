#!/usr/bin/env bash
# Logic testbench runner
# Usage: logic_sim.sh TESTBENCH FIGURE
set -euo pipefail

bench=${1:?testbench name, e.g. dac_logic_tb}
figure=${2:?figure the testbench prints, e.g. failures}
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic/$bench}
mkdir -p "$work"

# Compile
echo "compiling $bench"
iverilog -g2012 -Wall -o "$work/$bench.vvp" "$root/rtl/dac_logic.sv" "$root/tb/$bench.sv"

# Simulate
echo "running $bench"
vvp -n "$work/$bench.vvp" > "$work/$bench.log"
grep -v "^$figure = " "$work/$bench.log" || true

# Report the figure, which must be there exactly once
count=$(grep -c "^$figure = [0-9][0-9]*$" "$work/$bench.log" || true)
if [ "$count" != 1 ]; then
  echo "error: $bench printed no single '$figure' line" >&2
  exit 1
fi
grep "^$figure = " "$work/$bench.log"
