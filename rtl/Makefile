# =============================================================================
# Makefile   Controller cosimulation library and lint
# =============================================================================

ROOT    := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
RTL     := $(ROOT)/rtl
COSIM   := $(ROOT)/build/cosim
SOURCES := $(RTL)/dll_cosim.sv $(RTL)/dll_ctrl.sv

.PHONY: cosim lint clean

cosim: $(COSIM)/dll_cosim.so

# vlnggen names its output after a *.v argument and falls back to
# ".so" for SystemVerilog sources, so the library is renamed afterwards.
# d_cosim wires the port vectors in the order of outputs.h, which must list
# d_master before d_slave.
$(COSIM)/dll_cosim.so: $(SOURCES)
	mkdir -p $(COSIM)
	cd $(COSIM) && rm -rf _obj_dir .so
	cd $(COSIM) && ngspice vlnggen -- --top-module dll_cosim --build-jobs 2 $(SOURCES)
	cd $(COSIM) && test -f .so
	grep -q 'VL_DATA([0-9]*,d_in,29,0)' $(COSIM)/_obj_dir/inputs.h
	tr -d '\n' < $(COSIM)/_obj_dir/outputs.h | grep -q 'VL_DATA([0-9]*,d_master,19,0)VL_DATA([0-9]*,d_slave,28,0)'
	mv $(COSIM)/.so $@

# The cosimulation top forces controller registers for its preset, and
# Verilator reports every forced flop as SYNCASYNCNET.
lint:
	verilator --lint-only -Wall -Wno-SYNCASYNCNET --top-module dll_cosim $(SOURCES)
	verilator --lint-only -Wall --top-module dll_ctrl $(RTL)/dll_ctrl.sv

clean:
	rm -rf $(COSIM)
