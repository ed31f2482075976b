# =============================================================================
# Makefile   Builds, benches and tests of carryoverdll
# =============================================================================

CORNER ?= tt
RATE   ?= 533
CONFIG := signoff/carryoverdll.toml

.PHONY: build cosim osdi layout flow extract extract-corners layout-png taps loop loop-split unit logic positions crossings model jitter budget mismatch power run-copy plots datasheet tests test clean

# -----------------------------------------------------------------------------
# Build from source
# -----------------------------------------------------------------------------

build: cosim osdi layout extract-corners flow

cosim:
	$(MAKE) -C rtl cosim

osdi:
	$(MAKE) -C model

# The delay unit, drawn by its script and checked against Magic's rules
layout:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	@rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole \
	  -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/dly_unit.tcl </dev/null

# The controller through the kit's OpenROAD flow, each corner timed alone
flow:
	@test -n "$(FLOW_HOME)" || { echo "FLOW_HOME is not set"; exit 1; }
	flow/run.sh

# Extracted netlist (capacitance only) of the drawn unit, matched in netgen
extract: layout
	signoff extract signoff/dly_unit.toml dly_unit

# The drawn unit's signal capacitance under Magic's high-cap and low-cap
# styles against its nominal one, beside the lock's wire_cap at ss and ff
extract-corners: layout
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set: set it to the folder that holds sky130A"; exit 1; }
	tclsh benches/extract_corners.tcl build/layout/dly_unit.gds dly_unit signoff/carryoverdll.limits.toml build/extract_corners

# The README's picture of the drawn unit, from its GDS
layout-png: layout
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE is not set"; exit 1; }
	$(PYTHON_EXE) doc/layout_png.py build/layout/dly_unit.gds dly_unit doc/dly_unit_layout.png

# -----------------------------------------------------------------------------
# Benches, one corner at a time
# -----------------------------------------------------------------------------

# The whole DLL on transistors takes hours a corner, so its configuration
# sits beside the bench. loop-split runs the sign-off bench. The controller's
# update lines are followed live from the progress file.
loop: build
	@mkdir -p build
	@: > build/loop.progress
	@RATE=$(RATE) LOOP_PROGRESS=$(CURDIR)/build/loop.progress \
	  signoff sim benches/loop_whole.toml loop_whole --corner $(CORNER) & bench=$$!; \
	  tail -n +1 --pid=$$bench -f build/loop.progress; wait $$bench

loop-split: build
	@mkdir -p build
	@: > build/loop.progress
	@RATE=$(RATE) LOOP_PROGRESS=$(CURDIR)/build/loop.progress \
	  signoff sim $(CONFIG) loop --corner $(CORNER) & bench=$$!; \
	  tail -n +1 --pid=$$bench -f build/loop.progress; wait $$bench

unit:
	signoff sim $(CONFIG) unit --corner $(CORNER)

# Block measurements at the corner, the fitted behavioural loop, cold lock and relock
model: build
	signoff sim $(CONFIG) model --corner $(CORNER)

# The quarter-cycle error row's 30 fixed-seed samples at ss, at -40 C and
# at 125 C, then each sample's figures
mismatch:
	@status=0; signoff sim $(CONFIG) mismatch --corner ss --out build/mismatch || status=$$?; \
	  for run in $$(ls -v -d build/mismatch/spec/mismatch/ss*_sample_*); do \
	    echo "$$(basename $$run): $$(grep -E '^(quarter|master|code)' $$run/command.log | tr '\n' ' ')"; \
	  done; exit $$status

# Slave unit with its tap dummy against a master with its retime, both
# extracted; no row, so outside CI
taps:
	signoff sim $(CONFIG) taps --corner $(CORNER)

# Active and standby power, judged at tt
power:
	signoff sim $(CONFIG) power --corner $(CORNER)

# The ripple row is judged at ss alone
jitter:
	signoff sim $(CONFIG) jitter --corner ss

# Random jitter estimate at ss, at -40 C and at 125 C, then the plot of
# jitter by source from the 125 C log (the slow corner's own temperature),
# named after the commit it ran on
BUDGET_RUN ?= make budget on commit $(shell git rev-parse --short HEAD 2>/dev/null)

budget: layout
	@status=0; signoff sim $(CONFIG) budget --corner ss --out build/budget || status=$$?; \
	  python3 doc/budget_png.py build/budget/spec/budget/ss_temp_125/command.log doc/jitter_by_source.png "$(BUDGET_RUN)" || status=1; \
	  exit $$status

logic:
	tclsh benches/logic/run.tcl

# The whole core for 29 cycles at each corner, too long for CI. Its row is a
# stretch row, so its own configuration sits beside the bench.
positions:
	signoff sim benches/positions.toml positions --corner $(CORNER)

# -----------------------------------------------------------------------------
# Crossings of the ranges, run once outside CI
# -----------------------------------------------------------------------------

CROSSING_BENCHES := unit coarse_step pd_offset retime retime_reset div8 burst jitter loop
CROSSINGS         = $(shell python3 -c 'import tomllib; print(" ".join("%s:%g" % (c["name"], c["temp"]) for c in tomllib.load(open("benches/crossings.toml", "rb"))["corner"]))')

# The unit and jitter rows sweep temperature through at, so each crossing is
# pinned to its own corner's temperature, read from benches/crossings.toml.
# Every crossing runs whatever the verdict of the one before.
crossings: layout
	@crossings="$(CROSSINGS)"; test -n "$$crossings" || { echo "no corners read from benches/crossings.toml"; exit 1; }; \
	  status=0; for crossing in $$crossings; do \
	    corner=$${crossing%%:*}; temp=$${crossing##*:}; \
	    echo "Crossing $$corner"; \
	    signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $$corner --at temp=$$temp \
	      -j 3 --out build/crossings/$$corner || status=1; \
	  done; exit $$status

# -----------------------------------------------------------------------------
# Datasheet
# -----------------------------------------------------------------------------

# RUN is a sign-off run's build/signoff folder and RUN_NAME the name that the
# documents give it. Without them, make datasheet reads the run copied in doc/run.
RUN      ?=
RUN_NAME ?=

run-copy:
	@test -n "$(RUN)" -a -n "$(RUN_NAME)" || { echo "make run-copy needs RUN=<build/signoff folder> RUN_NAME=<name of the run>"; exit 1; }
	python3 doc/datasheet.py copy $(RUN) "$(RUN_NAME)" doc/run

plots:
	@test -n "$(RUN)" -a -n "$(RUN_NAME)" || { echo "make plots needs RUN=<build/signoff folder> RUN_NAME=<name of the run>"; exit 1; }
	python3 doc/plots.py $(RUN) "$(RUN_NAME)" doc

datasheet:
	@if [ -n "$(RUN)" ]; then $(MAKE) --no-print-directory run-copy; fi
	python3 doc/datasheet.py write doc/run doc doc/datasheet.md

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------

tests:
	tclsh tests/all.tcl
	python3 -m unittest discover -s tests -p '*_test.py'

# Both configurations run whatever the first one's verdict
test: build tests
	@status=0; \
	  signoff run signoff/dly_unit.toml || status=$$?; \
	  signoff run $(CONFIG) || status=$$?; \
	  echo "Open items (signoff/pending):"; \
	  cat signoff/pending; \
	  exit $$status

clean:
	rm -rf build
