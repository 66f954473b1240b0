#!/bin/sh
#==============================================================================
# cal_reset.sh   Reset test of the calibration logic in Icarus
#==============================================================================
set -eu

# the sign-off's own folder, else a temporary one
if [ -n "${SIGNOFF_DIR:-}" ]; then
    out=$SIGNOFF_DIR
    mkdir -p "$out"
else
    out=$(mktemp -d "${TMPDIR:-/tmp}/cal_reset.XXXXXX")
    trap 'rm -rf "$out"' EXIT
fi

#---- build --------------------------------------------------------------------
# -Wno-timescale: the RTL carries no `timescale and takes the bench's
if ! iverilog -g2012 -Wno-timescale -s cal_reset_tb -o "$out/cal_reset.vvp" \
        benches/cal_reset_tb.sv rtl/rhoda_cal.sv; then
    echo "cal_reset: error: iverilog failed" >&2
    exit 1
fi

#---- run ----------------------------------------------------------------------
status=0
vvp -n "$out/cal_reset.vvp" > "$out/cal_reset.log" 2>&1 || status=$?
cat "$out/cal_reset.log"
if [ "$status" -ne 0 ]; then
    echo "cal_reset: error: vvp exited with status $status" >&2
    exit 1
fi
if ! grep -q '^unknown_outputs = [0-9][0-9]*$' "$out/cal_reset.log"; then
    echo "cal_reset: error: the bench printed no 'unknown_outputs = N' line" >&2
    exit 1
fi
