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

.PHONY: all sizing synth flow layout extract lef sim records crossings signoff pending pytest test clean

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

## flow: the kit's stock OpenROAD flow of rhoda_cal (slow and fast corners, 5% derate) in
## build/flow; prints the route violations and the worst setup and hold slack
flow:
	sh flow/cal_flow.sh

## layout: the drawings of the array (with its tile map), the latch row and the loads, gdstk
## and the kit's PCells, never committed; doc/img/layout.png is drawn by `python3 -m rhoda.plot_layout`
layout: build/layout/rhoda_array.gds build/layout/rhoda_latches.gds build/layout/rhoda_load.gds

build/layout/rhoda_array.gds: layout/rhoda_array.py
	$(PYTHON) layout/rhoda_array.py --gds $@

build/layout/rhoda_latches.gds: layout/rhoda_latches.py layout/rhoda_array.py ip/rhoda_latches.spice
	$(PYTHON) layout/rhoda_latches.py --gds $@

build/layout/rhoda_load.gds: layout/rhoda_load.py
	$(PYTHON) layout/rhoda_load.py --gds $@

## extract: Magic's extraction of the drawn blocks (signoff extract), parallel devices merged;
## the latch row's couplings under 0.5 fF between signal nets go to VSS, which keeps every
## net's capacitance and saves about 7 % of a bench's time
extract: build/extracted/rhoda_array.merged.spice build/extracted/rhoda_latches.merged.spice build/extracted/rhoda_load.spice

build/extracted/rhoda_array.merged.spice: build/layout/rhoda_array.gds layout/merge_extracted.py ip/rhoda_array.spice
	signoff extract signoff/rhoda_array.toml -D merged= rhoda_array
	$(PYTHON) layout/merge_extracted.py build/extracted/rhoda_array.spice $@

build/extracted/rhoda_latches.merged.spice: build/layout/rhoda_latches.gds layout/merge_extracted.py ip/rhoda_latches.spice
	signoff extract signoff/rhoda_latches.toml -D merged= rhoda_latches
	$(PYTHON) layout/merge_extracted.py build/extracted/rhoda_latches.spice $@ --ground VSS --below 0.5f

# the LVS behind the extraction takes the port order from the LEF
build/extracted/rhoda_load.spice: build/layout/rhoda_load.gds build/lef/rhoda_load.lef ip/rhoda_load.spice
	signoff extract signoff/rhoda_load.toml rhoda_load

## lef: LEF abstracts of the drawn blocks in build/lef, never committed
lef: build/lef/rhoda_array.lef build/lef/rhoda_latches.lef build/lef/rhoda_load.lef

build/lef/%.lef: build/layout/%.gds layout/write_lef.py
	$(PYTHON) layout/write_lef.py $< $* $@

## sim: the whole circuit at one corner (default tt): reset, calibration, conversion; its
## figures, and a PNG of the calibration and the output in build/sim/. rhoda.watch prints the
## run's progress every 30 s from ngspice's log and passes signoff's exit status on.
SIM_LOG := build/signoff/rhoda.sim.top/spec/top/$(CORNER)/run.log

sim: synth extract
	set -o pipefail; $(PYTHON) -m rhoda.watch --name "make sim" $(SIM_LOG) -- \
	    signoff sim $(CONFIG) top --corner $(CORNER) | tee build/sim_top_$(CORNER).log
	$(PYTHON) -m rhoda.plot_top --corner $(CORNER) --out build/sim/top_$(CORNER).png

## record-*: recorded runs outside CI (runs/*.md); each prints its figures, the folder
## build/runs/NAME keeps the deck and log. RUN drives plain ngspice at a corner.
RUN       := $(PYTHON) runs/run_deck.py
SLOW_COLD := --process ss --res wcs --cap wcs --temp -40 --param vdd=3.0 --param vddd=1.08
FAST_HOT  := --process ff --res bcs --cap bcs --temp 125 --param vdd=3.6 --param vddd=1.32
RECORDS   := record-cal-no-clk record-clk-high record-ramp record-iref-late record-drift record-soa record-sleep
.PHONY: $(RECORDS)
.PHONY: gradient

records: $(RECORDS)

# design review R6: CLK held low through reset and calibration
record-cal-no-clk: synth
	$(RUN) benches/record_top.sp build/runs/cal_no_clk --param clk_run=0 --param t_stop=4.2u

# R19: a conversion, CLK parked high while the latches hold code 0, then a second calibration
record-clk-high: synth
	$(RUN) benches/record_top.sp build/runs/clk_high --param t_park=3.864u \
	    --param t_rst2=3.92u --param t_rst2_end=3.97u --param t_stop=7.75u

# R11: supplies and IREF ramp from 0 V in 100 ns at slow_cold, reset released at the ramp's end;
# with a 2 ns maximum step the ramp stopped on a time step too small at the IREF pin
record-ramp: synth
	$(RUN) benches/record_top.sp build/runs/ramp $(SLOW_COLD) --param ramp=1 --param t_rst=100n --param tmax=0.5n

record-iref-late: synth
	$(RUN) benches/record_top.sp build/runs/iref_late $(SLOW_COLD) --param ramp=1 --param t_rst=100n \
	    --param iref_delay=1u

# R12 and R10: calibrate at one end of the temperature range, convert at the other
record-drift: synth
	set -e; for pair in "-40 125" "125 -40"; do set -- $$pair; \
	  $(RUN) benches/record_top.sp build/runs/drift_cal$$1 --temp $$1; \
	  code=$$(sed -n 's/^trim_code = //p' build/runs/drift_cal$$1/figures.txt); \
	  [ -n "$$code" ] || { echo "record-drift: no trim code at $$1 C" >&2; exit 1; }; \
	  $(RUN) benches/record_fs.sp build/runs/drift_fs$$1_at$$1 --temp $$1 --param trim_code=$$code; \
	  $(RUN) benches/record_fs.sp build/runs/drift_fs$$1_at$$2 --temp $$2 --param trim_code=$$code; \
	done

# R9: fast_hot with the kit's safe-operating-area checks on, over the converting circuit, the
# comparator deciding and the bias at every trim code; warnings folded into soa.txt
record-soa:
	$(RUN) benches/dynamic.sp build/runs/soa_dynamic $(FAST_HOT) --soa
	$(RUN) benches/comp_offset.sp build/runs/soa_comp $(FAST_HOT) --soa
	$(RUN) benches/bias_trim.sp build/runs/soa_bias $(FAST_HOT) --soa

# sleep mode: calibration, conversion, 2 us of sleep with CLK and D held, wake and conversion,
# drawn blocks extracted; doc/img/sleep_run.png is drawn from it
record-sleep: synth extract
	$(RUN) benches/record_sleep.sp build/runs/sleep
	$(PYTHON) -m rhoda.plot_sleep --run build/runs/sleep --out doc/img/sleep_run.png \
	    --title "RHODA whole circuit, tt: calibration, conversion, 2 us sleep (CLK and D held), wake"

## gradient: linearity of the tile-expanded array under a linear temperature gradient, at the
## drawing's tile positions, compensated and uncompensated (design review R4, runs/gradient.md)
gradient: build/layout/rhoda_array_tiles.csv
	set -o pipefail; $(PYTHON) runs/gradient.py --tiles $< --delta 5 | tee build/gradient.log

build/layout/rhoda_array_tiles.csv: build/layout/rhoda_array.gds

## model-plots: the model's spectrum and INL against the transistors, from the sign-off's model
## run at tt, seed 1 (run `make signoff` first)
MODEL_RUN ?= build/signoff/rhoda/spec/model/tt_sample_1
.PHONY: model-plots
model-plots:
	$(PYTHON) -m model.plot --run $(MODEL_RUN) --title "model, tt, seed 1" \
	    --out-spectrum doc/img/spectrum_tt.png --out-inl doc/img/model_inl_tt.png

## tone: the whole signal path with the tone record at one corner (CORNER, default tt), its
## figures with the record's floor and the model's prediction, and a plot of the three spectra
## in build/sim/tone_$(CORNER).png (about 21 CPU-minutes at tt); `make tone CORNER=slow_cold`
## and fast_hot are the recorded corners (runs/tone.md)
.PHONY: tone
tone: synth extract
	set -o pipefail; signoff sim $(CONFIG) tone --corner $(CORNER) --samples 0 --out build/signoff/tone_$(CORNER) \
	    | tee build/tone_$(CORNER).log
	$(PYTHON) -m rhoda.plot_tone --run build/signoff/tone_$(CORNER)/spec/tone/$(CORNER) \
	    --title "RHODA tone, $(CORNER), 13 cycles in 128 samples" --out build/sim/tone_$(CORNER).png

## iq: gain match of two calibrated instances (I and Q) from the model bench's seeds, 10 at
## tt and 5 at slow_cold and fast_hot, two cores (runs/iq.md); prints the ratio's sigma, the
## worst pair and the image rejection of each
IQ_OUT := build/signoff/iq
.PHONY: iq
iq: extract
	signoff sim $(CONFIG) model --corner tt --samples 10 -j 2 --out $(IQ_OUT)_tt
	signoff sim $(CONFIG) model --corner slow_cold --samples 5 -j 2 --out $(IQ_OUT)_slow_cold
	signoff sim $(CONFIG) model --corner fast_hot --samples 5 -j 2 --out $(IQ_OUT)_fast_hot
	set -o pipefail; $(PYTHON) -m model.iq $(IQ_OUT)_tt $(IQ_OUT)_slow_cold $(IQ_OUT)_fast_hot \
	    | tee build/iq.log

## crossings: each block's shortest bench at the crossings of the ranges (runs/crossings.md)
crossings: synth
	$(PYTHON) runs/crossings.py

## signoff: every check of the sign-off on the configuration; only SIGNOFF PASS is signed off
signoff: synth extract lef
	signoff run $(CONFIG)
	signoff run signoff/rhoda_array.toml
	signoff run signoff/rhoda_latches.toml
	signoff run signoff/rhoda_load.toml

## pending: the list of what is not met yet
pending:
	@cat signoff/pending

## pytest: the unit tests; the crossing check among them reads the synthesised netlist
pytest: synth
	$(PYTHON) -m pytest -q tests

## test: what CI runs: build, unit tests of the measurement code, the sign-off, the pending list
test: synth extract pytest signoff pending

clean:
	rm -rf build
