#!/bin/sh
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:=/opt/orfs/flow}"
: "${PDK_ROOT:=/opt/pdk}"
export FLOW_HOME PDK_ROOT

# the flow has its own make, which must not inherit the project's variables (CORNER among them)
unset MAKEFLAGS MFLAGS MAKEOVERRIDES

work=$root/build/flow
rm -rf "$work"
mkdir -p "$work"

make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    PROJECT_ROOT="$root" \
    WORK_HOME="$work" \
    NUM_CORES=3 \
    finish
