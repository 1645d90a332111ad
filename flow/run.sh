#!/bin/sh
# Usage: flow/run.sh OUTPUT_DIR
set -eu

if [ $# -ne 1 ]; then
  echo "usage: $0 OUTPUT_DIR" >&2
  exit 2
fi
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow scripts}"

project=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)

# Synthesis to the routed GDS, then the platform's KLayout deck on it
exec make -C "$FLOW_HOME" --no-print-directory \
  DESIGN_CONFIG="$project/flow/config.mk" \
  WORK_HOME="$work" \
  NUM_CORES="${NUM_CORES:-2}" \
  finish drc
