#!/usr/bin/env tclsh
# =============================================================================
# supplytable.test.tcl   Supply sensitivity by stage from a budget log
# =============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here lib check.tcl]
source [file join $here .. doc supplytable.tcl]

# A two-stage path at 1.8 V. The receiver's 100 ps falls by 0.05 ps/mV, so
# S = 0.05 * 1000 * 1.8 / 100 = 0.9; the fine inverter's 200 ps by 0.4, so
# S = 3.6. The falling edge is the worse one.
set log [dict create vdd_v 1.8 \
    path_delay_rise_ps 250 delay_rx_dqs1_rise_ps 100 supply_rx_dqs1_rise_ps_per_mv -0.01 \
    delay_unit_fine1_rise_ps 150 supply_unit_fine1_rise_ps_per_mv -0.1 supply_rise_ps_per_mv -0.11 \
    path_delay_fall_ps 300 delay_rx_dqs1_fall_ps 100 supply_rx_dqs1_fall_ps_per_mv -0.05 \
    delay_unit_fine1_fall_ps 200 supply_unit_fine1_fall_ps_per_mv -0.4 supply_fall_ps_per_mv -0.45]

set rows [supplytable::rows $log]
check::that row_count {[llength $rows] == 3}
check::that first_label {[lindex $rows 0 0] eq "dqs receiver, stage 1"}
check::near first_delay [lindex $rows 0 1] 100 1e-9
check::near first_s [lindex $rows 0 3] 0.9 1e-9
check::near fine_s [lindex $rows 1 3] 3.6 1e-9
check::that path_label {[lindex $rows 2 0] eq "slave path, fall"}
check::near path_s [lindex $rows 2 3] [expr {0.45 * 1800 / 300}] 1e-9

# the rising edge when it is the worse one
set rising [dict replace $log supply_rise_ps_per_mv -0.9]
check::that rise_worse {[lindex [supplytable::rows $rising] end 0] eq "slave path, rise"}

check::that labels {[supplytable::label unit_turn3] eq "cell 3 turnaround NAND" && [supplytable::label obuf4] eq "obuf stage 4"}
check::fails unknown_stage {supplytable::label unit_drv1} {*unknown stage*}
check::fails missing_delay {supplytable::rows [dict remove $log delay_unit_fine1_fall_ps]} {*no delay_unit_fine1_fall_ps*}
check::fails zero_delay {supplytable::rows [dict replace $log delay_rx_dqs1_fall_ps 0]} {*delay of 0*}
check::fails no_supply {supplytable::rows [dict remove $log vdd_v]} {*no vdd_v*}

check::done
