#!/bin/bash
# Stock flow of the offset search logic
set -euo pipefail

root=$(pwd)
work=$root/build/flow
reports=$work/reports/sky130hd/offset_search/base
results=$work/results/sky130hd/offset_search/base
flow=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1)

# Start from an empty work folder, so that no stage is taken from an old run
rm -rf "$work"
mkdir -p "$work"

# Run KLayout's DRC on one thread from a copy of the platform's deck
sed 's/^threads([0-9]*)/threads(1)/' "$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc" > "$work/sky130hd.lydrc"

# Place, route and check
echo "flow: synthesis to the final layout"
"${flow[@]}" finish
echo "flow: DRC of the final layout"
"${flow[@]}" KLAYOUT_DRC_FILE="$work/sky130hd.lydrc" drc

# Time the final layout one corner at a time
for corner in slow fast; do
  echo "flow: timing at the $corner corner"
  CORNER=$corner RESULTS=$results openroad -no_init -exit -threads 1 "$root/flow/sta.tcl" \
    > "$reports/sta_$corner.rpt" 2>&1 || { tail -n 20 "$reports/sta_$corner.rpt"; exit 1; }
done

# Print the figures
python3 -m measure.flow "$reports" "$work/logs/sky130hd/offset_search/base"
