#!/usr/bin/env tclsh
# =============================================================================
# unit_margin.tcl   Lock range ends of the drawn unit
# =============================================================================
# The drawn unit's row needs only the end margin, which the coarse sweeps at
# fine 0 and 31 give. Every code runs exactly as in the unit bench's sweep,
# and the figure comes from the same procedure, so it equals that bench's
# end_margin_steps.

set here [file dirname [file normalize [info script]]]
source [file join $here lib unitfig.tcl]
source [file join $here lib deck.tcl]
source [file join $here lib unitdeck.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CORNER} {
    if {![info exists env($name)]} {
        puts stderr "unit_margin.tcl: $name is not set"
        exit 1
    }
}

set dir $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)

# -----------------------------------------------------------------------------
# Range ends, then both coarse sweeps
# -----------------------------------------------------------------------------

if {[catch {
    set circuit [unitdeck::circuit "* unit coarse sweeps, corner $env(SIGNOFF_CORNER)"]
    lassign [unitdeck::range_ends $circuit $dir $vdd] shortest longest
    set table [unitdeck::sweep $circuit $dir unit_coarse [unitfig::coarse_codes] $vdd $shortest $longest]
    set figures [unitfig::margin_figures $table]
} message]} {
    puts stderr "unit_margin.tcl: $message"
    exit 1
}

# -----------------------------------------------------------------------------
# Table and figures
# -----------------------------------------------------------------------------

unitdeck::write_table [file join $dir coarse_delays.csv] $table

foreach name {end_margin_steps min_delay_ps max_delay_ps
              end_margin_rise_steps end_margin_fall_steps
              min_delay_rise_ps min_delay_fall_ps max_delay_rise_ps max_delay_fall_ps
              coarse_step_rise_ps coarse_step_fall_ps} {
    puts [format "%s = %.4g" $name [dict get $figures $name]]
}

# whole bench, ngspice runs included
puts [format "process_cpu_s = %.1f" [deck::process_cpu]]
