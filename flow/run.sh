#!/bin/sh
set -eu

flow=$(cd "$(dirname "$0")" && pwd)
work=${1:-build/flow}
: "${FLOW_HOME:?FLOW_HOME is not set}"
mkdir -p "$work"
cd "$work"

# one thread: the flow shares the machine with the other benches
set -- -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow/config.mk" FLOW_DIR="$flow" RTL_DIR="$flow/../rtl" \
  WORK_HOME=. NUM_CORES=1
make "$@" finish
make "$@" run RUN_SCRIPT="$flow/slack.tcl" RUN_LOG_NAME_STEM=7_slack
