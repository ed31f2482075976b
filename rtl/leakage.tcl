# =============================================================================
# leakage.tcl   Controller synthesis onto sky130_fd_sc_hd for leakage
# =============================================================================
# Run as: LIBERTY=... NETLIST=... yosys -c rtl/leakage.tcl
# The multi-supply lpflow cells and the probe cells are left out, as in the
# kit's OpenROAD platform.

set rtl     [file dirname [file normalize [info script]]]
set liberty $::env(LIBERTY)
set netlist $::env(NETLIST)

yosys read_liberty -lib $liberty
yosys read_slang [file join $rtl dll_ctrl.sv] --top dll_ctrl
yosys hierarchy -check -top dll_ctrl

# -----------------------------------------------------------------------------
# Mapping
# -----------------------------------------------------------------------------

yosys synth -top dll_ctrl -flatten
yosys dfflibmap -dont_use *lpflow* -dont_use *probe* -liberty $liberty
yosys abc -dont_use *lpflow* -dont_use *probe* -liberty $liberty
yosys opt_clean -purge
yosys check -assert

yosys write_verilog -noattr $netlist
