# Drovane: build from source and run the reference's main job.
#   make         build, then the power-up and calibration at typical (one run, no mismatch)
#   make check   what CI runs: build, the scripts' tests, `signoff run` on each configuration in
#                signoff/, print signoff/pending; fails on SIGNOFF FAIL or ERROR
#   make cal-1ms, make cal-3ms, make cal-400k, make model-params, make records, make trim-records
#                records too long for CI (see below)
#   make plots   the datasheet's curves
#   make logic-bench, make reset-test (Makefile.logic); flow/run.sh runs the OpenROAD flow
#   make clean
# The sign-off command `signoff` is a tool that the project needs (see README).

SHELL := /bin/bash
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build power-up check clean
all: power-up

include Makefile.logic

build: build/cal_cosim.so layouts build/extracted/vref_res_merged.spice

# Drawn blocks: one Magic script a cell (layout/CELL.tcl, run from build/gds, writes CELL.gds)
LAYOUTS := $(patsubst layout/%.tcl,build/gds/%.gds,$(wildcard layout/*.tcl))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
.PHONY: layouts
layouts: $(LAYOUTS)
build/gds/%.gds: layout/%.tcl
	mkdir -p build/gds
	rm -f $@
	cd build/gds && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl \
	  < /dev/null > $*.log 2>&1 || { cat $*.log; exit 1; }
	@test -f $@ || { cat build/gds/$*.log; echo "layout/$*.tcl wrote no $@"; exit 1; }
# the section's script reads its devices and lengths from the generated netlist
build/gds/ptrim_res.gds: cells/ptrim_res.spice

# The resistor array's extraction with each string merged into one device, for the benches: the
# drawn units simulate some 50 times slower than their schematic
build/extracted/vref_res_merged.spice: build/gds/vref_res.gds scripts/merge_series_resistors.py \
  layout/extract.toml cells/vref_res.spice
	signoff extract layout/extract.toml vref_res > build/extract-vref_res.log 2>&1 \
	  || { cat build/extract-vref_res.log; exit 1; }
	python3 scripts/merge_series_resistors.py build/extracted/vref_res.spice \
	  cells/vref_res.spice $@

# The main job: the whole macro powering up and calibrating at tt, logic acting.
power-up: build
	signoff sim signoff/drovane.toml cal --corner tt --samples 0 | tee build/power-up.txt
	@grep -E '^cal tt:' build/power-up.txt >/dev/null || { echo "power-up printed no figures"; exit 1; }

# Simulations at once in `make check`: at most four. On the 8-core machine of the CI runs a cal run
# took 32 s of CPU alone, 36 s with two at once, 54 s with four and 74 s with eight (nominal deck
# at tt, 2026-12-23; note "CI took 478 CPU-minutes against its aim of 150"), so eight at once
# spend 1.4 times the CPU of four for 1.5 times the pace; a 2-core machine runs two.
SIGNOFF_JOBS ?= $(shell n=$$(nproc); echo $$(( n < 4 ? n : 4 )))

check: build
	python3 -m unittest discover -s tests -v
	@set -o pipefail; rc=0; \
	for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; \
	  signoff run -j $(SIGNOFF_JOBS) $$c | tee build/signoff-$$(basename $$c .toml).txt || rc=1; \
	  last=$$(tail -n 1 build/signoff-$$(basename $$c .toml).txt); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) rc=1 ;; esac; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$rc

clean:
	rm -rf build

# One block bench at one corner, e.g. make block BENCH=core_char CORNER=tt
BENCH ?= core_char
CORNER ?= tt
.PHONY: block
block:
	signoff sim benches/blocks/blocks.toml $(BENCH) --corner $(CORNER)

# Records too long for CI, each kept in build/records/ (results recorded in README)
#   make cal-1ms     power-up and calibration on a 1 ms supply ramp, nominal, at every corner
.PHONY: cal-1ms
cal-1ms: build
	mkdir -p build/records
	set -o pipefail; for c in tt ss_cold ff_hot; do \
	  signoff sim signoff/drovane.toml cal --corner $$c --samples 0 --at tramp=1m \
	    --out build/records/cal-1ms-$$c; \
	done 2>&1 | tee build/records/cal-1ms.txt

#   make -j3 cal-3ms   the same on a 3 ms supply ramp, a corner a job: the clock detector must not
#                      cut the long wait for supply-good short
.PHONY: cal-3ms
cal-3ms: cal-3ms-tt cal-3ms-ss_cold cal-3ms-ff_hot
cal-3ms-%: build
	mkdir -p build/records
	set -o pipefail; signoff sim signoff/drovane.toml cal --corner $* --samples 0 --at tramp=3m \
	  --out build/records/cal-3ms-$* 2>&1 | tee build/records/cal-3ms-$*.txt

#   make cal-400k    power-up and calibration with a 400 kHz clock at ss_cold, nominal: the
#                    slowest clock against the least detector current
.PHONY: cal-400k
cal-400k: build
	mkdir -p build/records
	set -o pipefail; signoff sim signoff/drovane.toml cal --corner ss_cold --samples 0 --at fclk=400k \
	  --out build/records/cal-400k-ss_cold 2>&1 | tee build/records/cal-400k.txt

# The model's fitted parameters at each corner, committed as model/params/CORNER.json (generated:
# the logic bench reads the comparator table from tt.json), and the production trim's step at
# each corner that cal's tester reads, benches/ptrim_steps.spice (generated)
.PHONY: model-params records
model-params: build
	mkdir -p build/records
	set -o pipefail; for c in tt ss_cold ff_hot; do \
	  signoff sim signoff/drovane.toml model --corner $$c --out build/records/model-$$c \
	    | tee build/records/model-$$c.txt; \
	  python3 model/records.py params build/records/model-$$c/spec/model/$$c $$c \
	    model/params/$$c.json || exit 1; \
	done
	python3 model/drovane.py ptrim-steps model/params/tt.json model/params/ss_cold.json \
	  model/params/ff_hot.json > benches/ptrim_steps.spice

# The model's records (build/records/records.md): mismatch fitted from the block benches over 100
# samples a corner, the calibration yield over 10,000 draws, TC over mismatch with the code held,
# the silicon TC estimate with the kit card's res_xhigh_po coefficients, the noise budget by source
RECORD_JOBS ?= 5
RECORD_SAMPLES ?= 100
records: model-params
	set -o pipefail; for c in tt ss_cold ff_hot; do \
	  signoff sim signoff/drovane.toml model --corner $$c --samples $(RECORD_SAMPLES) -j $(RECORD_JOBS) \
	    --out build/records/model-samples-$$c | tee build/records/model-samples-$$c.txt; \
	done
	python3 model/records.py report build/records | tee build/records/records.md

# The production trim's records (build/records/trim-*): the procedure of cal's tester on a draw of
# its own (10 samples a corner, seed 21), TC and VREF over 0 to 70 C at codes 0, 16, 48 and 63 (a
# trim moves TC), and the start-up at codes 0 and 63 on both ramps. The model's trimmed spread
# over 10,000 draws is in make records.
TRIM_JOBS ?= 5
.PHONY: trim-records
trim-records: build
	mkdir -p build/records
	set -o pipefail; signoff sim signoff/drovane.toml cal --samples 10 --seed 21 -j $(TRIM_JOBS) \
	  --out build/records/trim-cal 2>&1 | tee build/records/trim-cal.txt
	set -o pipefail; signoff sim signoff/drovane.toml tc --at pcode=0,16,48,63 -j $(TRIM_JOBS) \
	  --out build/records/trim-tc 2>&1 | tee build/records/trim-tc.txt
	set -o pipefail; signoff sim signoff/drovane.toml startup --samples 0 --at tramp=10u,1m \
	  --at pcode=0,63 -j $(TRIM_JOBS) --out build/records/trim-startup 2>&1 \
	  | tee build/records/trim-startup.txt

# Plots for the datasheet and the review (generated; committed with their generator). Each
# generator runs its bench through signoff sim in its own build/plot_*/ folder; plot_model.py
# reads the nominal model runs of make model-params.
PLOT_JOBS ?= 3
.PHONY: plots
plots: build
	python3 scripts/plot_cal.py tt
	python3 scripts/plot_loop.py -j $(PLOT_JOBS)
	python3 scripts/plot_psrr.py -j $(PLOT_JOBS)
	python3 scripts/plot_trim.py -j $(PLOT_JOBS)
	python3 scripts/plot_noise.py -j $(PLOT_JOBS)
	python3 scripts/plot_tc.py -j $(PLOT_JOBS)
	python3 scripts/plot_spread.py -j $(PLOT_JOBS)
	python3 scripts/plot_model.py
