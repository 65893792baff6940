# ============================================================================
# Makefile: builds, tests and sign-off of holsram16
# ============================================================================
CONFIG   := signoff/holsram16.toml
SHELL    := /bin/bash
TCLSH    ?= tclsh
export TMPDIR := /tmp

# One ngspice thread a run. Each whole-core run holds up to 3.1 GB with the
# controller from the flow, so the memory sets the count: seven on 8 cores
# and 24 GB. With eight, the kernel stopped two runs for want of memory.
JOBS     ?= $(shell n=$$(nproc); \
              m=$$(awk '/MemAvailable/ { print int($$2 / 3300000) }' /proc/meminfo); \
              [ $$m -lt $$n ] && n=$$m; [ $$n -lt 1 ] && n=1; echo $$n)

.PHONY: all setup generated layout test unit signoff pattern model-table model-offgrid crossings senseamp sense-min-split replica-1v5 plots clean

all: setup generated ctrl-spice ctrl-cosim layout

# system packages on a fresh machine; the EDA tools come with the machine
setup:
	@command -v $(TCLSH) > /dev/null || { apt-get update -qq && apt-get install -y -qq tcl > /dev/null; }
	@for tool in signoff ngspice iverilog vvp yosys openroad magic; do \
	  command -v $$tool > /dev/null || { echo "missing tool: $$tool"; exit 1; }; \
	done
	@test -f "$(FLOW_HOME)/Makefile" || { echo "missing OpenROAD-flow-scripts at FLOW_HOME"; exit 1; }

include mk/ctrl.mk

# committed netlists and stimulus, typed out again from their generators
generated:
	$(TCLSH) generators/gen_core.tcl > spice/holsram16_core.sp
	$(TCLSH) generators/gen_stimulus.tcl
	$(TCLSH) generators/gen_initial.tcl

# drawn column from the kit's device generators
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/holsram16_column.gds

build/layout/holsram16_column.gds: layout/holsram16_column.tcl layout/holsram16_periph.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/holsram16_column.tcl \
	  < /dev/null > build/layout/holsram16_column.log 2>&1
	@test -s $@ || { tail -n 20 build/layout/holsram16_column.log; exit 1; }

unit: all
	$(TCLSH) tests/run.tcl

signoff: all
	signoff run -j $(JOBS) $(CONFIG)

# unit tests, every configuration in signoff/, then what is still open
test: all
	mkdir -p build
	$(TCLSH) tests/run.tcl > build/unit.log; status=$$?; cat build/unit.log; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run -j $(JOBS) $$config || status=1; \
	done; \
	$(TCLSH) benches/bench_times.tcl || status=1; \
	echo "Open items (signoff/pending):"; cat signoff/pending; \
	if [ -n "$$CI_START" ]; then echo "CI wall time: $$(( ($$(date +%s) - CI_START) / 60 )) min"; fi; \
	tail -n 1 build/unit.log; exit $$status

# main job: checkerboard and its inverse at tt, 1.8 V and 27 C through
# d_cosim; it fails unless that run reads back all 512 bits
pattern: all
	mkdir -p build
	set -o pipefail; signoff sim -j $(JOBS) $(CONFIG) pattern --corner tt --at vdd=1.8 --at temp=27 \
	  | tee build/pattern.log
	@grep -E '^pattern .*bits_ok=' build/pattern.log | sed -E 's/^pattern ([^:]*):.*(bits_ok=[0-9.]+).*/\1: \2/'
	@test "$$(grep -cE '^pattern .*bits_ok=' build/pattern.log)" = 1 \
	  || { echo "make pattern: not one pattern run in build/pattern.log"; exit 1; }
	@grep -qE '^pattern .*bits_ok=512([^0-9.]|\.0*([^0-9]|$$)|$$)' build/pattern.log \
	  || { echo "make pattern: the run did not read back 512 bits"; exit 1; }

# ---------------------------------------------------------------- model table
# The model's whole timing table, every process at all four grid points,
# from the model bench at each corner (its block decks at all four points
# even where the corner sits on one), outside CI. The table names the commit
# and date of the run. It costs about 13 ngspice minutes a corner (four
# points of the path, column and capture decks, and the macro deck), 15 at
# tt. The generator also takes several run folders, one corner each, so the
# corners may run as separate `signoff sim` calls.
MODEL_TABLE_RUN := build/model-table
MODEL_CORNERS   := tt,ss_cold,ff_hot,sf_hot,fs_cold

model-table: all
	commit=$$(git rev-parse --short HEAD); day=$$(date -u +%Y-%m-%d); \
	MODEL_BENCH_GRID=full signoff sim -j $(JOBS) $(CONFIG) model --corner $(MODEL_CORNERS) \
	  --samples 0 --out $(MODEL_TABLE_RUN) \
	&& $(TCLSH) generators/model_table.tcl $$commit $$day $(MODEL_TABLE_RUN)

# The model against the macro off the grid, ss at 1.8 V and 27 C, outside
# CI; doc/notes/model_offgrid.md records the figures.
model-offgrid: all
	mkdir -p build
	set -o pipefail; signoff sim -j $(JOBS) $(CONFIG) model --corner ss_cold --at vdd=1.8 --at temp=27 \
	  --samples 0 --out build/model-offgrid | tee build/model-offgrid.log

# ---------------------------------------------------------------- crossings
# Each block's shortest bench once at the crossings of the ranges, outside
# CI: ss at 1.98 V and -40 C, ss at 1.62 V and 125 C, ff at 1.62 V and
# 125 C, and the estimated wire loads (wire) high with ff and low with ss.
# doc/crossings.rst records the figures.
crossing_ss_1v98_m40  := --corner ss_cold --at vdd=1.98 --at temp=-40
crossing_ss_1v62_125  := --corner ss_cold --at vdd=1.62 --at temp=125
crossing_ff_1v62_125  := --corner ff_hot --at vdd=1.62 --at temp=125
crossing_ff_wire_high := --corner ff_hot --at wire=1.2
crossing_ss_wire_low  := --corner ss_cold --at wire=0.8
CROSSING_RUNS := \
  $(foreach point,ss_1v98_m40 ss_1v62_125 ff_1v62_125, \
    $(foreach bench,snm write column access,build/crossings/$(point).$(bench).log)) \
  $(foreach point,ff_wire_high ss_wire_low, \
    $(foreach bench,column access,build/crossings/$(point).$(bench).log))

crossings: all
	rm -rf build/crossings
	$(MAKE) -j $(JOBS) $(CROSSING_RUNS)
	$(TCLSH) benches/crossings.tcl build/crossings | tee build/crossings/summary.txt

build/crossings/%.log:
	mkdir -p build/crossings
	signoff sim $(CONFIG) $(word 2,$(subst ., ,$*)) $(crossing_$(word 1,$(subst ., ,$*))) \
	  --samples 0 --out build/crossings/$* > $@ 2>&1 || true

# ---------------------------------------------------------------- sense amplifier
# Sense amplifier alone on a 30 fF bitline pair: 100 mV splits from a
# cell, both data, ten mismatch samples at each mismatch corner, outside
# CI. The bench is not in the sign-off configuration, so a copy gets it.
senseamp:
	mkdir -p build
	{ cat $(CONFIG); printf '\n[[bench]]\nname = "senseamp"\ndeck = "benches/senseamp.sp"\nminutes = 5\n'; } > build/senseamp.toml
	signoff sim -j $(JOBS) build/senseamp.toml senseamp --corner ss_cold,fs_cold,sf_hot --samples 10 \
	  --out build/senseamp > build/senseamp.log 2>&1; status=$$?; cat build/senseamp.log; exit $$status

# ---------------------------------------------------------------- small splits
# The smallest split that the far cell reads right at the nominal sample,
# outside CI: the column bench's small-split reads with split_target
# halved from 100 mV until a read is wrong, at ss_cold, fs_cold and sf_hot.
# SENSE_MIN_SPLIT_FLAGS = --schematic runs the schematic column.
# doc/notes/sense_min_split.md records the figures.
SENSE_MIN_SPLIT_CORNERS := ss_cold fs_cold sf_hot
SENSE_MIN_SPLIT_TARGETS := 0.1 0.05 0.025 0.0125 0.00625 0.003125 0.0015625
SENSE_MIN_SPLIT_FLAGS   ?=

sense-min-split: all
	rm -rf build/sense-min-split
	$(MAKE) -j $(JOBS) $(foreach corner,$(SENSE_MIN_SPLIT_CORNERS),build/sense-min-split/$(corner).txt)
	cat $(foreach corner,$(SENSE_MIN_SPLIT_CORNERS),build/sense-min-split/$(corner).txt)

build/sense-min-split/%.txt:
	mkdir -p build/sense-min-split
	@: > $@.part; \
	for target in $(SENSE_MIN_SPLIT_TARGETS); do \
	  run=build/sense-min-split/$*_$$target; \
	  signoff sim $(CONFIG) column --corner $* --samples 0 $(SENSE_MIN_SPLIT_FLAGS) \
	    --at split_target=$$target --out $$run > $$run.log 2>&1; \
	  log=$$(ls $$run/spec/column/*/run.log 2> /dev/null | head -n 1); \
	  errors=$$(awk '$$1 == "small_split_errors" { print $$3 + 0 }' $$log /dev/null); \
	  split=$$(awk '$$1 == "small_split_mv" { print $$3 + 0 }' $$log /dev/null); \
	  if [ -z "$$errors" ] || [ -z "$$split" ]; then \
	    echo "$* target $$target: no figures (see $$run.log)" >> $@.part; break; \
	  fi; \
	  echo "$* target $$target: small_split_errors $$errors small_split_mv $$split" >> $@.part; \
	  [ "$$errors" = 0 ] || break; \
	done; \
	mv $@.part $@

# The replica-timed split with mismatch at the 1.5 V points, outside CI:
# 30 samples at tt and ss_cold, 1.5 V, 0 and 70 C.
# doc/notes/replica_split.md records the figures.
replica-1v5: all
	mkdir -p build
	set -o pipefail; signoff sim -j $(JOBS) $(CONFIG) column --corner tt,ss_cold \
	  --at vdd=1.5 --at temp=0,70 --samples 30 $(SENSE_MIN_SPLIT_FLAGS) \
	  --out build/replica-1v5 | tee build/replica-1v5.log

# ---------------------------------------------------------------- plots
# PNGs of the datasheet: the drawn column from its GDS, and the read
# butterfly and read waveform from a finished sign-off run (PLOT_RUN).
# matplotlib comes from PyPI into a local virtual environment.
PLOT_RUN       ?= build/signoff/holsram16/spec
PLOT_BUTTERFLY ?= sf_hot_temp_125
PLOT_READ      ?= ss_cold
PLOT_PYTHON    := build/plot-venv/bin/python

$(PLOT_PYTHON):
	python3 -m venv build/plot-venv
	build/plot-venv/bin/pip install -q matplotlib

plots: layout $(PLOT_PYTHON)
	$(PYTHON_EXE) doc/plot_layout.py build/layout/holsram16_column.gds doc/column_layout.png
	$(PLOT_PYTHON) doc/plot_butterfly.py $(PLOT_RUN)/snm $(PLOT_BUTTERFLY) \
	    "Read butterfly, $(PLOT_BUTTERFLY) (schematic cell)" doc/read_butterfly.png
	$(PLOT_PYTHON) doc/plot_read.py $(PLOT_RUN)/access/$(PLOT_READ) 99.5 110 \
	    "Read of row 15 at $(PLOT_READ), column 15 extracted" doc/read_waveform.png

clean:
	rm -rf build spec
