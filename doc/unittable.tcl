# =============================================================================
# unittable.tcl   README unit table from a sign-off run's unit logs
# =============================================================================
# Usage: tclsh doc/unittable.tcl SPEC_DIR
# Reads SPEC_DIR/unit/CORNER_temp_T/command.log at each corner and both
# temperatures and prints the table of README section 7 in Markdown. A
# missing log or figure is an error.

source [file join [file dirname [file normalize [info script]]] runlog.tcl]

# Each row: its label and the cell's form, in which {name} stands for a figure
set table {
    {"Minimum delay, worse edge (ps)" "{min_delay_ps}"}
    {"Maximum delay, worse edge (ps)" "{max_delay_ps}"}
    {"Largest coarse step, rise / fall (ps)" "{coarse_step_rise_ps} / {coarse_step_fall_ps}"}
    {"Fine LSB, rise / fall (ps)" "{fine_lsb_rise_ps} / {fine_lsb_fall_ps}"}
    {"Fine range over coarse step" "{fine_over_coarse}"}
    {"End margin (coarse steps)" "{end_margin_steps}"}
    {"Edge balance (ps)" "{edge_balance_ps}"}
    {"s/L, rise / fall" "{steps_per_lsb_rise} / {steps_per_lsb_fall}"}
    {"K allowed" "{carry_k}"}
    {"Supply sensitivity (ps/mV)" "{supply_sensitivity_ps_per_mv}"}
}

set logs [runlog::bench_logs unittable.tcl $argv unit]
puts [runlog::place_header Figure]
foreach row $table {
    lassign $row label form
    set cells {}
    foreach values $logs {
        lappend cells [runlog::fill $form $values]
    }
    puts "| $label | [join $cells { | }] |"
}
