#!/usr/bin/env bash
# Runs the sequencer through the stock OpenROAD flow into the folder given
set -euo pipefail

if [ $# -ne 1 ]; then
  echo "usage: flow/run.sh WORK_FOLDER" >&2
  exit 2
fi
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}"

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "$1")
mkdir -p "$work"

# Make runs in the work folder, because the final report writes a scratch file
# into the current folder.
cd "$work"
# A parallel make above would hand its job server to the flow's make, whose
# stages then race; the flow runs serially.
unset MAKEFLAGS MFLAGS MAKELEVEL
make --no-print-directory --file="$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1 finish
