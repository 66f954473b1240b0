#!/bin/sh
#==============================================================================
# icarus.sh   Logic testbench of the calibration logic in Icarus
#==============================================================================
# usage: sh benches/icarus.sh BENCH FIGURE   (benches/BENCH_tb.sv, top module BENCH_tb,
# which must print `FIGURE = N`; cal_rtl failures, cal_reset unknown_outputs)
set -eu
if [ $# -ne 2 ]; then
    echo "usage: sh benches/icarus.sh BENCH FIGURE" >&2
    exit 2
fi
bench=$1
figure=$2
if [ ! -f "benches/${bench}_tb.sv" ]; then
    echo "$bench: error: no testbench benches/${bench}_tb.sv" >&2
    exit 2
fi

# the sign-off's own folder, else a temporary one
if [ -n "${SIGNOFF_DIR:-}" ]; then
    out=$SIGNOFF_DIR
    mkdir -p "$out"
else
    out=$(mktemp -d "${TMPDIR:-/tmp}/$bench.XXXXXX")
    trap 'rm -rf "$out"' EXIT
fi

#---- build --------------------------------------------------------------------
# -Wno-timescale: the RTL carries no `timescale and takes the bench's
if ! iverilog -g2012 -Wno-timescale -s "${bench}_tb" -o "$out/$bench.vvp" \
        "benches/${bench}_tb.sv" rtl/rhoda_cal.sv; then
    echo "$bench: error: iverilog failed" >&2
    exit 1
fi

#---- run ----------------------------------------------------------------------
status=0
vvp -n "$out/$bench.vvp" > "$out/$bench.log" 2>&1 || status=$?
cat "$out/$bench.log"
if [ "$status" -ne 0 ]; then
    echo "$bench: error: vvp exited with status $status" >&2
    exit 1
fi
if ! grep -q "^$figure = [0-9][0-9]*\$" "$out/$bench.log"; then
    echo "$bench: error: the bench printed no '$figure = N' line" >&2
    exit 1
fi
