#!/bin/sh
# The converter through the kit's stock OpenROAD-flow-scripts flow: flow/run.sh [TARGET ...]
# (default: finish, the routed and reported design). The flow's work folders are build/flow/
# (WORK_HOME; make runs there, so what the tools write beside them lands there too); nothing is
# written to the repository's sources or to $FLOW_HOME. Every run starts from an empty build/flow/,
# so its results come from rtl/ and flow/ as they stand now.
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set (the kit's OpenROAD-flow-scripts flow folder)}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
work="$root/build/flow"
rm -rf "$work"
mkdir -p "$work"
cd "$work"
[ $# -gt 0 ] || set -- finish
exec make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" "$@"
