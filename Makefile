# RHODA: an 8-bit, 100 MS/s current-steering transmit DAC on IHP SG13G2.
# The targets follow the design flow: sizing tables, synthesis of the calibration logic, the
# whole-circuit simulation, the sign-off, the tests.

SHELL      := /bin/bash
PYTHON     ?= python3
PDK_ROOT   ?= /opt/pdk
KIT        := $(PDK_ROOT)/ihp-sg13g2
STDCELL    := $(KIT)/libs.ref/sg13g2_stdcell
LIB_TYP    := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CONFIG     := signoff/rhoda.toml
CORNER     ?= tt
export TMPDIR ?= /tmp

.PHONY: all sizing synth sim record-cal-no-clk signoff pending pytest test clean

all: synth

## sizing: gm/ID tables of the kit's MOS devices (committed in sizing/tables, tt at 27 C)
sizing:
	$(PYTHON) sizing/gmid.py --corner tt --temp 27

## synth: the calibration search, rtl/rhoda_cal.sv -> sg13g2 cells -> SPICE subcircuit
synth: build/rtl/rhoda_cal.spice

build/rtl/rhoda_cal.v: rtl/rhoda_cal.sv rtl/synth.tcl
	@mkdir -p build/rtl
	LIB=$(LIB_TYP) OUT=build/rtl yosys -q -l build/rtl/synth.log -c rtl/synth.tcl

build/rtl/rhoda_cal.spice: build/rtl/rhoda_cal.v rtl/v2spice.py
	$(PYTHON) rtl/v2spice.py $< $(STDCELL)/spice/sg13g2_stdcell.spice $@

## sim: the whole circuit at one corner (default tt): reset, calibration, conversion; its
## figures, and a PNG of the calibration and the output in build/sim/
sim: synth
	set -o pipefail; signoff sim $(CONFIG) top --corner $(CORNER) | tee build/sim_top_$(CORNER).log
	$(PYTHON) -m rhoda.plot_top --corner $(CORNER) --out build/sim/top_$(CORNER).png

## record-cal-no-clk: the recorded run of design review R6, outside CI: the whole circuit at tt
## with CLK held low (benches/cal_no_clk.sp); the record is runs/cal_no_clk.md
record-cal-no-clk: synth
	@mkdir -p build/runs/cal_no_clk
	cp $(KIT)/libs.tech/ngspice/.spiceinit build/runs/cal_no_clk/
	set -o pipefail; cd build/runs/cal_no_clk && PDK=ihp-sg13g2 PDK_ROOT=$(PDK_ROOT) ngspice -b $(CURDIR)/benches/cal_no_clk.sp 2>&1 | tee run.log
	@grep -q '^trim_moves = ' build/runs/cal_no_clk/run.log || { echo "record-cal-no-clk: the run printed no figures" >&2; exit 1; }

## signoff: every check of the sign-off on the configuration; only SIGNOFF PASS is signed off
signoff: synth
	signoff run $(CONFIG)

## pending: the list of what is not met yet
pending:
	@cat signoff/pending

pytest:
	$(PYTHON) -m pytest -q tests

## test: what CI runs: build, unit tests of the measurement code, the sign-off, the pending list
test: synth pytest signoff pending

clean:
	rm -rf build
