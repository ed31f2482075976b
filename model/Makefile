# ============================================================================
# Makefile   Builds the delay unit OSDI model
# ============================================================================

# The OSDI goes to build/ at the project root, wherever make is started.
MODEL := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
BUILD := $(abspath $(MODEL)/../build/model)

all: $(BUILD)/dly_unit.osdi

$(BUILD)/dly_unit.osdi: $(MODEL)/dly_unit.va
	mkdir -p $(BUILD)
	openvaf $< -o $@

clean:
	rm -f $(BUILD)/dly_unit.osdi

.PHONY: all clean
