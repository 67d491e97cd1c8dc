#!/bin/sh
# usage: flow/run.sh WORK
set -eu
here=$(cd "$(dirname "$0")" && pwd)
work=$(mkdir -p "$1" && cd "$1" && pwd)
flow="make -f $FLOW_HOME/Makefile DESIGN_CONFIG=$here/config.mk WORK_HOME=$work"

# FLOW
# Yosys's abc hangs where TMPDIR is long or TERM unset. Two threads for the router, since the bench
# runs beside the others.
export TMPDIR=/tmp TERM="${TERM:-xterm}" NUM_CORES="${NUM_CORES:-2}"

$flow > "$work/flow.log" 2>&1

# TIMING
# One library corner loaded at a time, since a second corner in the session mixes clock latencies.
results="$work/results/asap7/pll_logic/base"
for corner in slow fast; do
  case $corner in slow) key=WC ;; fast) key=BC ;; esac
  libs=$($flow -s print-${key}_NLDM_LIB_FILES | sed 's/^[^:]*: *//')
  LIB_FILES="$libs" FLOW_RESULTS="$results" FLOW_SDC="$here/constraint.sdc" \
    openroad -no_init -no_splash -exit "$here/sta.tcl" > "$work/sta_$corner.log" 2>&1
done
