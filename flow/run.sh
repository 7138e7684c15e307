#!/bin/sh
set -eu
: "${FLOW_HOME:?FLOW_HOME is not set}"
flow=$(cd "$(dirname "$0")" && pwd)
work=${1:-$flow/../build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

# WORK_HOME keeps every result out of the kit's folder.
cd "$work"
exec make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" DESIGN_CONFIG="$flow/config.mk" \
  WORK_HOME="$work" NUM_CORES=2 finish
