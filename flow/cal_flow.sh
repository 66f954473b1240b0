#!/bin/sh
#==============================================================================
# cal_flow.sh   Stock ORFS flow of rhoda_cal, routing and slack figures
#==============================================================================
set -eu

root=$(pwd)
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "cal_flow: error: FLOW_HOME does not hold the OpenROAD flow scripts" >&2
    exit 1
fi

# the sign-off's own folder, else build/flow
if [ -n "${SIGNOFF_DIR:-}" ]; then
    work=$SIGNOFF_DIR/orfs
else
    work=$root/build/flow
fi
rm -rf "$work"
mkdir -p "$work/home"

#---- flow ---------------------------------------------------------------------
# KLayout keeps its settings in HOME, so HOME points into the work folder. The flow runs in
# that folder, since OpenROAD writes scratch files into its working directory.
start=$(date +%s)
status=0
(cd "$work" && HOME="$work/home" make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 finish) \
    > "$work/flow.log" 2>&1 || status=$?
echo "flow_seconds = $(( $(date +%s) - start ))"
if [ "$status" -ne 0 ]; then
    tail -n 40 "$work/flow.log"
    echo "cal_flow: error: the flow stopped with status $status (log: $work/flow.log)" >&2
    exit 1
fi

#---- figures ------------------------------------------------------------------
python3 -m rhoda.flow_report "$work/logs/ihp-sg13g2/rhoda_cal/base"
