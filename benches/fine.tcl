#!/usr/bin/env tclsh
# =============================================================================
# fine.tcl   Fine curve and coarse step at one coarse code
# =============================================================================
# The planted fine-stage faults are judged here, at three corners, and not
# on the unit bench, which sweeps every code at both temperature ends. Each
# code runs exactly as in the unit bench's sweep, so its delays equal that
# table's.

set here [file dirname [file normalize [info script]]]
source [file join $here lib unitfig.tcl]
source [file join $here lib deck.tcl]
source [file join $here lib unitdeck.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CORNER} {
    if {![info exists env($name)]} {
        puts stderr "fine.tcl: $name is not set"
        exit 1
    }
}

set coarse 0
set dir    $env(SIGNOFF_DIR)
set vdd    $env(SIGNOFF_VDD)

# -----------------------------------------------------------------------------
# Range ends, then the fine sweep
# -----------------------------------------------------------------------------

if {[catch {
    set circuit [unitdeck::circuit "* fine sweep at coarse $coarse, corner $env(SIGNOFF_CORNER)"]
    lassign [unitdeck::range_ends $circuit $dir $vdd] shortest longest
    set table [unitdeck::sweep $circuit $dir fine_sweep [unitfig::fine_codes $coarse] $vdd $shortest $longest]
    set figures [unitfig::code_figures $table $coarse]
} message]} {
    puts stderr "fine.tcl: $message"
    exit 1
}

# -----------------------------------------------------------------------------
# Table and figures
# -----------------------------------------------------------------------------

unitdeck::write_table [file join $dir fine_delays.csv] $table

puts "coarse_code = $coarse"
foreach name {fine_over_coarse fine_min_step_ps
              fine_over_coarse_rise fine_over_coarse_fall
              fine_min_step_rise_ps fine_min_step_fall_ps
              fine_range_rise_ps fine_range_fall_ps coarse_step_rise_ps coarse_step_fall_ps} {
    puts [format "%s = %.4g" $name [dict get $figures $name]]
}

# whole bench, ngspice runs included
puts [format "process_cpu_s = %.1f" [deck::process_cpu]]
