#!/usr/bin/env bash
# Baolift control logic flow

set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: flow/run.sh WORK_FOLDER" >&2
    exit 2
fi

export FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
flow_dir=$(cd "$(dirname "$0")" && pwd)
work=$(realpath -m "$1")
case "$work/" in
    "$FLOW_HOME"/*) echo "flow: the work folder must lie outside FLOW_HOME" >&2; exit 2 ;;
esac

# Start from an empty work folder
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
mkdir -p "$work"

# Keep TMPDIR short, because Yosys's abc hangs under a long one
export TMPDIR=/tmp

orfs=(make --no-print-directory -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work")

echo "flow: synthesis to detailed routing in $work (log flow.log)"
"${orfs[@]}" finish > "$work/flow.log" 2>&1

echo "flow: timing at both corners and a route check on 6_final.odb (log checks.log)"
"${orfs[@]}" run RUN_SCRIPT="$flow_dir/final_checks.tcl" RUN_LOG_NAME_STEM=7_checks > "$work/checks.log" 2>&1

echo "flow: done"
