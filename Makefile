# ============================================================================
# Makefile: builds, tests and sign-off of holsram16
# ============================================================================
CONFIG   := signoff/holsram16.toml
TCLSH    ?= tclsh
export TMPDIR := /tmp

# One ngspice thread a run. Each whole-core run holds about 2.5 GB, so the
# memory sets the count: eight on 8 cores and 24 GB. A tenth run beside
# nine was stopped by the kernel for want of memory.
JOBS     ?= $(shell n=$$(nproc); \
              m=$$(awk '/MemAvailable/ { print int($$2 / 2800000) }' /proc/meminfo); \
              [ $$m -lt $$n ] && n=$$m; [ $$n -lt 1 ] && n=1; echo $$n)

.PHONY: all setup generated layout test unit signoff pattern clean

all: setup generated ctrl-spice ctrl-cosim layout

# system packages on a fresh machine; the EDA tools come with the machine
setup:
	@command -v $(TCLSH) > /dev/null || { apt-get update -qq && apt-get install -y -qq tcl > /dev/null; }
	@for tool in signoff ngspice iverilog vvp yosys magic; do \
	  command -v $$tool > /dev/null || { echo "missing tool: $$tool"; exit 1; }; \
	done

include mk/ctrl.mk

# committed netlists and stimulus, typed out again from their generators
generated:
	$(TCLSH) tcl/gen_core.tcl > spice/holsram16_core.sp
	$(TCLSH) tcl/gen_stimulus.tcl
	$(TCLSH) tcl/gen_initial.tcl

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
	$(TCLSH) tcl/bench_times.tcl || status=1; \
	echo "Open items (signoff/pending):"; cat signoff/pending; \
	if [ -n "$$CI_START" ]; then echo "CI wall time: $$(( ($$(date +%s) - CI_START) / 60 )) min"; fi; \
	tail -n 1 build/unit.log; exit $$status

# main job: checkerboard and its inverse at tt through d_cosim
pattern: all
	mkdir -p build
	signoff sim -j $(JOBS) $(CONFIG) pattern --corner tt | tee build/pattern.log
	@grep -E '^pattern .*bits_ok=' build/pattern.log | sed -E 's/^pattern ([^:]*):.*(bits_ok=[0-9.]+).*/\1: \2/'

clean:
	rm -rf build spec
