# =============================================================================
# modeltable.tcl   README model table from a sign-off run's model logs
# =============================================================================
# Usage: tclsh doc/modeltable.tcl SPEC_DIR
# Reads SPEC_DIR/model/CORNER_temp_T/command.log at each corner and both
# temperatures and prints the run table of README section 5 in Markdown. A
# missing log or run is an error.

source [file join [file dirname [file normalize [info script]]] runlog.tcl]

# A run's cell: its count, then the mean line over the dither less T
proc cell {values run period} {
    set count [runlog::value $values $run]
    if {![dict exists $values ${run}_dither_line_ps]} {
        return $count
    }
    set error [expr {[dict get $values ${run}_dither_line_ps] - $period}]
    return [format "%s (%+.1f)" $count $error]
}

set logs [runlog::bench_logs modeltable.tcl $argv model]

set rows {
    {"cold lock, 400 MHz"                 cold_lock_400                2500}
    {"cold lock, 533 MHz"                 cold_lock_533                1876}
    {"relock, corner to inner, 400 MHz"   relock_400_corner_to_inner   2500}
    {"relock, inner to corner, 400 MHz"   relock_400_inner_to_corner   2500}
    {"relock, corner to inner, 533 MHz"   relock_533_corner_to_inner   1876}
    {"relock, inner to corner, 533 MHz"   relock_533_inner_to_corner   1876}
}
puts [runlog::place_header Run]
foreach row $rows {
    lassign $row label run period
    puts "| $label | [join [lmap values $logs {cell $values $run $period}] { | }] |"
}

# The carry run's name holds its rate; a case that cannot be set up prints
# relock_carry alone
set cells {}
foreach values $logs {
    set runs [lsearch -all -inline -regexp [dict keys $values] {^relock_(400|533)_carry$}]
    if {[llength $runs] == 1} {
        set run [lindex $runs 0]
        set period [expr {[string match *_400_* $run] ? 2500 : 1876}]
        lappend cells "[cell $values $run $period] at [string range $run 7 9] MHz"
    } elseif {[dict exists $values relock_carry]} {
        lappend cells "[dict get $values relock_carry], not set up"
    } else {
        error "the model log has no carry run"
    }
}
puts "| relock with a carry | [join $cells { | }] |"
foreach {label name} {"cold_lock_cycles" cold_lock_cycles "relock_cycles" relock_cycles} {
    puts "| `model.$label` | [join [lmap values $logs {runlog::value $values $name}] { | }] |"
}
