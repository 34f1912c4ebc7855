#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
run=$(realpath -m "${1:-$root/build/flow}")

sources=""
for source in $(make --no-print-directory -s -C "$root" logic-sources); do
    sources="$sources $root/$source"
done

# a fresh run each time, since the flow's own dependencies do not see the SDC or this folder
rm -rf "$run/logs" "$run/objects" "$run/reports" "$run/results"
mkdir -p "$run"

# yosys-abc hangs under a long TMPDIR
export TMPDIR=/tmp

make --no-print-directory -C "$run" -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$run" \
    NUM_CORES="${NUM_CORES:-3}" \
    REIMON_ROOT="$root" \
    REIMON_SDC="$root/logic/reimon_logic.sdc" \
    REIMON_SOURCES="$sources" \
    "$run/logs/ihp-sg13g2/reimon_logic/base/6_report.log"
