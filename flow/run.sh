#!/bin/sh
# Usage: flow/run.sh WORK [RTL]
set -eu

if [ $# -lt 1 ]; then
    echo "usage: $0 WORK [RTL]" >&2
    exit 2
fi
here=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)
rtl=$(realpath "${2:-$here/../rtl/lahtr_cal.sv}")
test -f "$rtl"
: "${FLOW_HOME:=/opt/orfs/flow}"
: "${PDK_ROOT:=/opt/pdk}"
export PDK_ROOT

# Every output of the flow stays under WORK, so neither FLOW_HOME nor the tree is written.
cd "$work"
make --no-print-directory -C "$FLOW_HOME" \
    DESIGN_CONFIG="$here/config.mk" \
    WORK_HOME="$work" \
    LAHTR_RTL="$rtl" \
    NUM_CORES="${LAHTR_FLOW_CORES:-1}" \
    finish
