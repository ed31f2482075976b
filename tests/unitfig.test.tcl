#!/usr/bin/env tclsh
# =============================================================================
# unitfig.test.tcl   Known-answer tests of the unit bench figures
# =============================================================================

source [file join [file dirname [file normalize [info script]]] .. benches lib unitfig.tcl]

set passed 0
set failed 0

proc check {name script expected {tolerance 1e-6}} {
    global passed failed
    if {[catch {uplevel 1 $script} result]} {
        puts "FAIL $name: error '$result'"
        incr failed
        return
    }
    if {abs($result - $expected) > $tolerance} {
        puts "FAIL $name: got $result, expected $expected"
        incr failed
        return
    }
    incr passed
}

proc check_error {name script pattern} {
    global passed failed
    if {![catch {uplevel 1 $script} result]} {
        puts "FAIL $name: no error, got '$result'"
        incr failed
        return
    }
    if {![string match $pattern $result]} {
        puts "FAIL $name: error '$result' does not match '$pattern'"
        incr failed
        return
    }
    incr passed
}

# -----------------------------------------------------------------------------
# Made-up tables
# -----------------------------------------------------------------------------

# ngspice text for a linear unit d0 + c*s + f*lsb (ps), the falling edge
# slower than the rising one by skew ps. steps is a dict of extra ps added
# to every code at or above a coarse code. carry sets the codes written.
proc linear_log {d0 s lsb {skew 0.0} {steps {}} {carry 16}} {
    set lines {}
    foreach code [unitfig::codes $carry] {
        lassign [split $code ,] c f
        set delay [expr {$d0 + $c * $s + $f * $lsb}]
        dict for {from extra} $steps {
            if {$c >= $from} { set delay [expr {$delay + $extra}] }
        }
        set rise [expr {($delay - $skew / 2.0) * 1e-12}]
        set fall [expr {($delay + $skew / 2.0) * 1e-12}]
        lappend lines "delay $c $f $rise $fall"
    }
    return [join $lines \n]
}

proc figure {log name {carry 16}} {
    return [dict get [unitfig::figures [unitfig::parse_delays $log] $carry] $name]
}

# -----------------------------------------------------------------------------
# Linear unit: d0 300 ps, step 80 ps, LSB 4 ps
# -----------------------------------------------------------------------------

set linear [linear_log 300.0 80.0 4.0]
check linear_min_delay      {figure $linear min_delay_ps}      300.0
check linear_max_delay      {figure $linear max_delay_ps}      [expr {300 + 11 * 80 + 31 * 4}]
check linear_coarse_step    {figure $linear coarse_step_ps}    80.0
check linear_fine_lsb       {figure $linear fine_lsb_ps}       4.0
check linear_fine_over      {figure $linear fine_over_coarse}  [expr {124.0 / 80.0}]
check linear_end_margin     {figure $linear end_margin_steps}  [expr {(440.0 - 300.0) / 80.0}]
# carries give 80 - 16*4 = 16 ps, fine codes 4 ps: the fine step is smallest
check linear_fine_min_step  {figure $linear fine_min_step_ps}  4.0

# the high end sets the margin when the unit is too short
set short [linear_log 200.0 40.0 2.0]
check short_end_margin {figure $short end_margin_steps} [expr {(200 + 440 + 62 - 660.0) / 40.0}]

# -----------------------------------------------------------------------------
# Mean of both edges
# -----------------------------------------------------------------------------

set skewed [linear_log 300.0 80.0 4.0 100.0]
check skew_min_delay {figure $skewed min_delay_ps} 300.0
check skew_edges {lindex [unitfig::edges [unitfig::parse_delays $skewed] 0 0] 1} 350.0

# -----------------------------------------------------------------------------
# Carry that decreases the delay
# -----------------------------------------------------------------------------

# step 80 ps against 16 LSB of 6 ps: both carries lose 16 ps
set backward [linear_log 300.0 80.0 6.0]
check carry_backward {figure $backward fine_min_step_ps} -16.0
# with K = 12 the same unit is monotonic again: 80 - 72 = 8 ps > 6 ps
check carry_small_k {figure [linear_log 300.0 80.0 6.0 0.0 {} 12] fine_min_step_ps 12} 6.0

# only the down carry from (4, 0) to (3, 16) loses delay: 80 - 64 - 20 = -4 ps
set down [regsub -line {^delay 3 16 \S+ \S+$} $linear "delay 3 16 [expr {(300 + 240 + 64 + 20) * 1e-12}] [expr {(300 + 240 + 64 + 20) * 1e-12}]"]
check carry_down_only {figure $down fine_min_step_ps} -4.0

# -----------------------------------------------------------------------------
# Largest coarse step, wherever it lies
# -----------------------------------------------------------------------------

set early [linear_log 300.0 80.0 4.0 0.0 {3 10.0}]
set late  [linear_log 300.0 80.0 4.0 0.0 {9 10.0}]
check step_early {figure $early coarse_step_ps} 90.0
check step_late  {figure $late coarse_step_ps}  90.0
check step_margin_uses_largest {figure $late end_margin_steps} [expr {(440.0 - 300.0) / 90.0}]

# smallest fine range: coarse 5 at fine 0 raised by 24 ps, so its range is
# 100 ps and the step into it 104 ps
set narrow [regsub -line {^delay 5 0 \S+ \S+$} $linear "delay 5 0 724e-12 724e-12"]
check fine_range_smallest {figure $narrow fine_over_coarse} [expr {100.0 / 104.0}]

# -----------------------------------------------------------------------------
# Supply sensitivity
# -----------------------------------------------------------------------------

check sensitivity_slower_low  {unitfig::sensitivity 510.0 490.0 1.79 1.81} 1.0
check sensitivity_faster_low  {unitfig::sensitivity 490.0 510.0 1.79 1.81} -1.0
check_error sensitivity_span  {unitfig::sensitivity 510.0 490.0 1.81 1.79} "*positive*"

# -----------------------------------------------------------------------------
# Missing or garbled input
# -----------------------------------------------------------------------------

set missing [regsub -line {^delay 11 31 .*$} $linear ""]
check_error missing_code   {figure $missing max_delay_ps} "*coarse 11 fine 31 is missing*"
check_error no_lines       {unitfig::parse_delays "Circuit: unit\nno measures\n"} "no delay lines*"
check_error garbled_value  {unitfig::parse_delays "delay 0 0 2.9E-10 &fall"} "bad delay*"
check_error short_line     {unitfig::parse_delays "delay 0 0 2.9E-10"} "garbled*"
check_error negative_delay {unitfig::parse_delays "delay 0 0 2.9E-10 -1E-12"} "bad delay*"
check_error bad_code       {unitfig::parse_delays "delay x 0 2.9E-10 3E-10"} "bad code*"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
