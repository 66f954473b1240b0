#!/bin/sh
# cal_rtl: self-checking logic bench of the calibration search (rtl/rhoda_cal.sv) around a
# behavioural model of the comparator and trim (benches/cal_rtl_tb.sv), in Icarus Verilog.
# Run from the project root by the sign-off as a command bench; prints the bench's output,
# whose last figure line is `failures = N` (row cal_bench). Builds in $SIGNOFF_DIR (a temporary
# folder, removed after, when that is unset); writes nothing into the repository.
# Exits non-zero when iverilog or vvp fails or when no `failures = ` line was printed.
set -eu

if [ -n "${SIGNOFF_DIR:-}" ]; then
    out=$SIGNOFF_DIR
    mkdir -p "$out"
else
    out=$(mktemp -d "${TMPDIR:-/tmp}/cal_rtl.XXXXXX")
    trap 'rm -rf "$out"' EXIT
fi

# -Wno-timescale: the RTL carries no `timescale and takes the bench's
if ! iverilog -g2012 -Wno-timescale -s cal_rtl_tb -o "$out/cal_rtl.vvp" \
        benches/cal_rtl_tb.sv rtl/rhoda_cal.sv; then
    echo "cal_rtl: error: iverilog failed" >&2
    exit 1
fi

status=0
vvp -n "$out/cal_rtl.vvp" > "$out/cal_rtl.log" 2>&1 || status=$?
cat "$out/cal_rtl.log"
if [ "$status" -ne 0 ]; then
    echo "cal_rtl: error: vvp exited with status $status" >&2
    exit 1
fi
if ! grep -q '^failures = [0-9][0-9]*$' "$out/cal_rtl.log"; then
    echo "cal_rtl: error: the bench printed no 'failures = N' line" >&2
    exit 1
fi
