#!/bin/bash
# Icarus logic bench
# Usage: bench/logic/icarus.sh BENCH FIGURE...
set -euo pipefail

bench=$1
shift
folder=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}

# Compile into the run folder
command -v iverilog >/dev/null || { echo "iverilog is not installed"; exit 1; }
echo "compiling $bench"
iverilog -g2012 -o "$folder/$bench.vvp" rtl/offset_search.sv "bench/logic/$bench.sv"

# Run, keeping the log
echo "running $bench"
vvp -n "$folder/$bench.vvp" | tee "$folder/$bench.log"

# Fail when a figure is missing
for figure in "$@"; do
  grep -Eq "^$figure = [0-9]+$" "$folder/$bench.log" || { echo "$bench printed no $figure"; exit 1; }
done
