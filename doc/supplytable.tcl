# =============================================================================
# supplytable.tcl   README supply sensitivity table by stage
# =============================================================================
# Usage: tclsh doc/supplytable.tcl SPEC_DIR
# Reads SPEC_DIR/budget/ss_temp_T/command.log at -40 C and 125 C and prints,
# for the slave path's worse edge at each temperature, every stage's delay,
# its delay change per mV of supply and its relative sensitivity
# S = -d ln t / d ln VDD. A missing log or figure is an error.

source [file join [file dirname [file normalize [info script]]] runlog.tcl]

namespace eval supplytable {}

# Stage names of the budget bench as the table gives them
proc supplytable::label {stage} {
    switch -regexp -matchvar match -- $stage {
        {^rx_dqs(\d)$}    { return "dqs receiver, stage [lindex $match 1]" }
        {^rx_slave(\d)$}  { return "slave receiver, stage [lindex $match 1]" }
        {^unit_fwd(\d+)$} { return "cell [lindex $match 1] forward NAND" }
        {^unit_turn(\d+)$} { return "cell [lindex $match 1] turnaround NAND" }
        {^unit_ret(\d+)$} { return "cell [lindex $match 1] return NAND" }
        {^unit_fine1$}    { return "fine inverter 1" }
        {^unit_fine2$}    { return "fine inverter 2, unit output" }
        {^obuf(\d)$}      { return "obuf stage [lindex $match 1]" }
    }
    error "unknown stage $stage"
}

# The edge whose whole-path sensitivity is larger
proc supplytable::worse_edge {figures} {
    set rise [runlog::value $figures supply_rise_ps_per_mv]
    set fall [runlog::value $figures supply_fall_ps_per_mv]
    return [expr {abs($fall) > abs($rise) ? "fall" : "rise"}]
}

# Rows of one run: stage, delay (ps), ps/mV and S, in path order, then the
# whole path
proc supplytable::rows {figures} {
    set edge [supplytable::worse_edge $figures]
    set vdd [runlog::value $figures vdd_v]
    set rows {}
    dict for {name value} $figures {
        if {![regexp "^supply_(\\w+)_${edge}_ps_per_mv\$" $name -> stage]} {
            continue
        }
        set delay [runlog::value $figures delay_${stage}_${edge}_ps]
        if {$delay <= 0} {
            error "stage $stage has a delay of $delay ps"
        }
        lappend rows [list [supplytable::label $stage] $delay $value [expr {-$value * 1e3 * $vdd / $delay}]]
    }
    if {![llength $rows]} {
        error "the budget log has no stage of the $edge edge"
    }
    set delay [runlog::value $figures path_delay_${edge}_ps]
    set value [runlog::value $figures supply_${edge}_ps_per_mv]
    lappend rows [list "slave path, $edge" $delay $value [expr {-$value * 1e3 * $vdd / $delay}]]
    return $rows
}

# -----------------------------------------------------------------------------
# Script
# -----------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh doc/supplytable.tcl SPEC_DIR"
        exit 2
    }
    set folder [file join [lindex $argv 0] budget]
    foreach temp {-40 125} {
        set rows [supplytable::rows [runlog::at $folder ss $temp]]
        puts "At ss, $temp C (coarse [runlog::value [runlog::at $folder ss $temp] slave_coarse],\
              fine [runlog::value [runlog::at $folder ss $temp] slave_fine]):"
        puts ""
        puts "| Stage | Delay (ps) | ps/mV | S |"
        puts "|---|---|---|---|"
        foreach row $rows {
            lassign $row label delay value sensitivity
            puts [format "| %s | %.1f | %.3f | %.2f |" $label $delay $value $sensitivity]
        }
        puts ""
    }
}
