#!/bin/sh
# Stock OpenROAD flow for band_cal
set -e

root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:?usage: scripts/flow.sh OUTPUT_FOLDER [RTL]}
rtl=${2:-$root/rtl/band_cal.sv}
test -f "$rtl" || { echo "flow: no RTL at $rtl" >&2; exit 1; }
rtl=$(cd "$(dirname "$rtl")" && pwd)/$(basename "$rtl")
mkdir -p "$out"
out=$(cd "$out" && pwd)

# Start from empty stage folders, because make would keep stages that an
# edit of the SDC or the config does not date.
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results"

# run every stage through the final report
make -C "$FLOW_HOME" --no-print-directory \
  DESIGN_CONFIG="$root/flow/band_cal/config.mk" \
  WORK_HOME="$out" \
  BAND_CAL_RTL="$rtl" \
  OPENROAD_EXE="$(command -v openroad)" \
  YOSYS_EXE="$(command -v yosys)" \
  NUM_CORES="${FLOW_CORES:-2}" \
  finish
