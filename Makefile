# =============================================================================
# Makefile   Builds, benches and tests of carryoverdll
# =============================================================================

CORNER ?= tt
RATE   ?= 533
CONFIG := signoff/carryoverdll.toml

.PHONY: build cosim osdi loop unit logic positions tests test clean

# -----------------------------------------------------------------------------
# Build from source
# -----------------------------------------------------------------------------

build: cosim osdi

cosim:
	$(MAKE) -C rtl cosim

osdi:
	$(MAKE) -C model

# -----------------------------------------------------------------------------
# Benches, one corner at a time
# -----------------------------------------------------------------------------

# The controller's update lines are followed live from the progress file.
loop: build
	@mkdir -p build
	@: > build/loop.progress
	@RATE=$(RATE) LOOP_PROGRESS=$(CURDIR)/build/loop.progress \
	  signoff sim $(CONFIG) loop --corner $(CORNER) & bench=$$!; \
	  tail -n +1 --pid=$$bench -f build/loop.progress; wait $$bench

unit:
	signoff sim $(CONFIG) unit --corner $(CORNER)

logic:
	tclsh benches/logic/run.tcl

# The whole core for 29 cycles at each corner, too long for CI. Its row is a
# stretch row, so its own configuration sits beside the bench.
positions:
	signoff sim benches/positions.toml positions --corner $(CORNER)

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------

tests:
	tclsh tests/all.tcl

test: build tests
	signoff run $(CONFIG)
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
