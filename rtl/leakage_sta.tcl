# =============================================================================
# leakage_sta.tcl   Controller leakage from the kit's Liberty in OpenSTA
# =============================================================================
# Run as: LIBERTY=... NETLIST=... sta -no_init -exit rtl/leakage_sta.tcl
# No clock is set. Only the leakage column is used, because the other
# columns come from the default input activity.

read_liberty $env(LIBERTY)
read_verilog $env(NETLIST)
link_design dll_ctrl
report_power -digits 6
