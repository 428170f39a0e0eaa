#!/bin/sh
set -eu
ROOT=$(cd "$(dirname "$0")/.." && pwd)
WORK=$ROOT/build/flow
if [ ! -f "${FLOW_HOME:-}/Makefile" ]; then
    echo "no OpenROAD-flow-scripts at FLOW_HOME='${FLOW_HOME:-}'" >&2
    exit 1
fi
export SCITAP_ROOT="$ROOT"
# abc stalls with a long TMPDIR or a dumb terminal
export TMPDIR=/tmp
if [ "${TERM:-dumb}" = dumb ]; then export TERM=xterm; fi

# the stock flow, from a clean folder
rm -rf "$WORK"
mkdir -p "$WORK"
cd "$WORK"
start=$(date +%s)
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$ROOT/flow/config.mk" \
        WORK_HOME="$WORK" FLOW_HOME="$FLOW_HOME" finish > flow.log 2>&1; then
    tail -n 40 flow.log
    echo "flow failed: $WORK/flow.log" >&2
    exit 1
fi
echo "flow_seconds = $(( $(date +%s) - start ))"

# timing at each corner
lib() { make -s -f "$ROOT/flow/config.mk" -f "$ROOT/flow/print.mk" "print-$1"; }
RES=$WORK/results/sky130hd/scitap_logic/base
export SCITAP_ODB="$RES/6_final.odb"
export SCITAP_SPEF="$RES/6_final.spef"
export SCITAP_SDC="$ROOT/flow/constraint.sdc"
export SCITAP_TIMING="$WORK/timing.txt"
SCITAP_SLOW_LIB=$(lib SLOW_LIB_FILES)
SCITAP_FAST_LIB=$(lib FAST_LIB_FILES)
export SCITAP_SLOW_LIB SCITAP_FAST_LIB
rm -f "$SCITAP_TIMING"
if ! openroad -no_init -no_splash -exit "$ROOT/flow/report.tcl" > timing.log 2>&1; then
    tail -n 20 timing.log
    echo "timing report failed: $WORK/timing.log" >&2
    exit 1
fi

cd "$ROOT"
python3 -m scitap.flow "$WORK"
