#!/usr/bin/env tclsh
# =============================================================================
# unit.tcl   Delay unit code sweep, lock range and edge figures
# =============================================================================
# Range figures are taken on each edge alone and the worse is printed. Both
# edges of every code go to unit_delays.csv in the run folder. The supply
# sensitivity comes from runs at vdd -10 mV and +10 mV at the code whose
# rising delay is nearest T/4 at 400 MHz, on the worse edge, and is positive
# when the unit is slower at the lower supply.

set here [file dirname [file normalize [info script]]]
source [file join $here lib unitfig.tcl]
source [file join $here lib deck.tcl]
source [file join $here lib unitdeck.tcl]

set carry [deck::k_reset]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CORNER} {
    if {![info exists env($name)]} {
        puts stderr "unit.tcl: $name is not set"
        exit 1
    }
}

set supply_ps    625.0
set supply_step  0.010

set dir $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)

# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

set circuit [unitdeck::circuit "* unit delay sweep, corner $env(SIGNOFF_CORNER)"]

proc simulate {name body} {
    global circuit dir
    set file [file join $dir $name.sp]
    set out [open $file w]
    puts $out [unitdeck::deck $circuit $body]
    close $out
    if {[catch {deck::run $file [file join $dir $name.log]} result]} {
        puts stderr "unit.tcl: $result"
        exit 1
    }
    return $result
}

proc figures_or_exit {script} {
    if {[catch {uplevel 1 $script} message]} {
        puts stderr "unit.tcl: $message"
        exit 1
    }
}

# -----------------------------------------------------------------------------
# Range ends
# -----------------------------------------------------------------------------

# A long run at each end sets the stop time of every code
figures_or_exit {
    lassign [unitdeck::range_ends $circuit $dir $vdd] shortest longest
}

# -----------------------------------------------------------------------------
# Code sweep
# -----------------------------------------------------------------------------

set body {}
foreach code [unitfig::codes $carry] {
    lassign [split $code ,] coarse fine
    lappend body {*}[unitdeck::run_lines delay $coarse $fine $vdd \
        [unitdeck::stop_time $coarse $fine $shortest $longest]]
}
set log [simulate unit_sweep $body]
figures_or_exit {
    set table [unitfig::parse_delays $log delay]
    set figures [unitfig::figures $table $carry]
    lassign [unitfig::supply_code $table $supply_ps] supply_coarse supply_fine
}

# -----------------------------------------------------------------------------
# Supply sensitivity
# -----------------------------------------------------------------------------

# Every supply and code level moves with Vdd
set vdd_low  [expr {$vdd - $supply_step}]
set vdd_high [expr {$vdd + $supply_step}]
set stop [unitdeck::stop_time $supply_coarse $supply_fine $shortest $longest]
set body {}
foreach {tag level} [list supply $vdd supply_low $vdd_low supply_high $vdd_high] {
    lappend body "alter Vdd dc = $level"
    lappend body {*}[unitdeck::run_lines $tag $supply_coarse $supply_fine $level $stop]
}
set log [simulate unit_supply $body]
figures_or_exit {
    set nominal [unitfig::parse_delays $log supply]
    set low     [unitfig::parse_delays $log supply_low]
    set high    [unitfig::parse_delays $log supply_high]
    dict set figures supply_sensitivity_ps_per_mv \
        [unitfig::edge_sensitivity $low $high $supply_coarse $supply_fine $vdd_low $vdd_high]
    dict set figures supply_coarse $supply_coarse
    dict set figures supply_fine   $supply_fine
    dict set figures supply_rise_ps [unitfig::delay $nominal $supply_coarse $supply_fine rise]
    dict set figures supply_fall_ps [unitfig::delay $nominal $supply_coarse $supply_fine fall]
}

# -----------------------------------------------------------------------------
# Table and figures
# -----------------------------------------------------------------------------

set out [open [file join $dir unit_delays.csv] w]
puts $out "coarse,fine,rise_ps,fall_ps,fall_less_rise_ps"
foreach code [lsort -command unitfig::order [dict keys $table]] {
    lassign [split $code ,] c f
    lassign [dict get $table $code] rise fall
    puts $out [format "%d,%d,%.2f,%.2f,%.2f" $c $f $rise $fall [expr {$fall - $rise}]]
}
close $out

foreach name {min_delay_ps max_delay_ps end_margin_steps fine_over_coarse fine_min_step_ps
              edge_balance_ps supply_sensitivity_ps_per_mv carry_k
              min_delay_rise_ps min_delay_fall_ps max_delay_rise_ps max_delay_fall_ps
              end_margin_rise_steps end_margin_fall_steps
              fine_over_coarse_rise fine_over_coarse_fall
              fine_min_step_rise_ps fine_min_step_fall_ps
              coarse_step_rise_ps coarse_step_fall_ps fine_lsb_rise_ps fine_lsb_fall_ps
              steps_per_lsb_rise steps_per_lsb_fall
              supply_coarse supply_fine supply_rise_ps supply_fall_ps} {
    puts [format "%s = %.4g" $name [dict get $figures $name]]
}

# whole bench, ngspice runs included
puts [format "process_cpu_s = %.1f" [deck::process_cpu]]
