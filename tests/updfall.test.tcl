#!/usr/bin/env tclsh
# =============================================================================
# updfall.test.tcl   Known-answer tests of the upd_ok fall code reads
# =============================================================================

package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
source [file join $here lib check.tcl]
source [file join $here .. benches lib updfall.tcl]

# -----------------------------------------------------------------------------
# Made-up runs
# -----------------------------------------------------------------------------

set vdd 1.8
set old [list 1 1 1 0 0 0 0 0 0 0 0 1 1 1 1 0]
set new [list 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 1]
set codes [dict create a [list $old $new] c [list $new $old]]

# Sample line of one phase: reference edge at 10 ns, clock period 2 ns, the
# fall offset ps from the edge, the code read from bits, and every fine bit
# that moved crossing at the change time
proc line {phase offset bits {change -1} {fall_shift 0}} {
    set edge 10e-9
    set fall [expr {$edge + ($offset + $fall_shift) * 1e-12}]
    set changes {}
    foreach bit [lrange $bits 11 end] {
        lappend changes [expr {$change < 0 ? -1 : $change}]
    }
    set levels {}
    foreach bit $bits {
        lappend levels [expr {$bit eq "x" ? 0.9 : $bit * 1.8}]
    }
    return "sample $phase $offset $fall 13e-9 8e-9 $edge 12e-9 [join $changes] [join $levels]"
}

proc run {lines} {
    global codes vdd
    return [updfall::classify [updfall::parse [join $lines \n]] $codes $vdd]
}

# -----------------------------------------------------------------------------
# Levels and states
# -----------------------------------------------------------------------------

check::that bit_high   {[updfall::bit 1.5 1.8] eq "1"}
check::that bit_low    {[updfall::bit 0.3 1.8] eq "0"}
check::that bit_middle {[updfall::bit 0.9 1.8] eq "x"}
check::fails bit_garbled {updfall::bit 1.x 1.8} "garbled*"
check::fails bit_no_supply {updfall::bit 1.0 0} "garbled*"

check::that state_old {[updfall::state $old $old $new] eq "old"}
check::that state_new {[updfall::state $new $old $new] eq "new"}
# the top bit loaded alone: fine 15 becomes 31
set torn [lreplace $old 15 15 1]
check::that state_torn {[updfall::state $torn $old $new] eq "torn"}
# one unresolved bit is torn too
check::that state_unresolved {[updfall::state [lreplace $new 12 12 x] $old $new] eq "torn"}
check::fails state_short {updfall::state [lrange $new 0 14] $old $new} "*length*"
check::fails state_equal {updfall::state $old $old $old} "*equal*"

# -----------------------------------------------------------------------------
# Load edges
# -----------------------------------------------------------------------------

set edges {8e-9 10e-9 12e-9}
# fall before edge 10, load at edge 12: two edges
check::that edges_two {[updfall::load_edges 9.9e-9 $edges 12.2e-9] == 2}
# fall after edge 10, load at edge 12: one edge
check::that edges_one {[updfall::load_edges 10.1e-9 $edges 12.2e-9] == 1}
# load at edge 10 before the fall
check::that edges_none {[updfall::load_edges 10.1e-9 $edges 10.2e-9] == 0}
# edges given out of order
check::that edges_unsorted {[updfall::load_edges 9.9e-9 {12e-9 8e-9 10e-9} 12.2e-9] == 2}
check::fails edges_before_all {updfall::load_edges 9.9e-9 $edges 7e-9} "*before every clock edge*"

# -----------------------------------------------------------------------------
# Parse
# -----------------------------------------------------------------------------

set parsed [updfall::parse "header\n[line a -20 $new 10.2e-9]\nnoise"]
check::that parse_count  {[llength $parsed] == 1}
check::that parse_offset {[dict get [lindex $parsed 0] offset] == -20}
check::that parse_phase  {[dict get [lindex $parsed 0] phase] eq "a"}
check::that parse_levels {[llength [dict get [lindex $parsed 0] levels]] == 16}
check::that parse_edges  {[lindex [dict get [lindex $parsed 0] edges] 1] == 10e-9}

check::fails parse_short   {updfall::parse [lrange [line a 0 $new] 0 end-1]} "garbled sample*"
check::fails parse_value   {updfall::parse [string map {13e-9 13e-9x} [line a 0 $new]]} "garbled value*"
check::fails parse_twice   {updfall::parse "[line a 0 $new]\n[line a 0 $new]"} "*read twice*"
check::fails parse_phase   {updfall::parse [string map {"sample a" "sample 7"} [line a 0 $new]]} "garbled phase*"

# -----------------------------------------------------------------------------
# Classify and figures
# -----------------------------------------------------------------------------

# Phase a loads at edge 10 always. Phase c takes the code at edge 12 from
# -40 ps on and holds it below.
set lines {}
foreach offset {-60 -40 0 40} {
    lappend lines [line a $offset $new 10.2e-9]
    if {$offset >= -40} {
        lappend lines [line c $offset $old 12.2e-9]
    } else {
        lappend lines [line c $offset $new]
    }
}
set clean [run $lines]
set figures [updfall::figures $clean {a c}]
check::that clean_torn   {[dict get $figures torn_codes] == 0}
check::that clean_run    {[dict get $figures offsets_run] == 4}
check::that clean_edges  {[dict get $figures last_load_edges] == 2}
check::that clean_bounds {[updfall::boundary $clean c] eq {-40 -60}}
# phase a: -60 and -40 load one edge after the fall, 0 and 40 before it
check::that clean_a_edges {[dict get [lindex $clean 0] load_edges] == 1 && [dict get [lindex $clean 6] load_edges] == 0}

# a torn code at one offset, in either phase
set lines_torn $lines
lset lines_torn 2 [line a -40 $torn 10.2e-9]
check::that torn_phase_a {[dict get [updfall::figures [run $lines_torn] {a c}] torn_codes] == 1}
set lines_torn $lines
lset lines_torn 7 [line c 40 [lreplace $new 11 11 1] 12.2e-9]
check::that torn_phase_c {[dict get [updfall::figures [run $lines_torn] {a c}] torn_codes] == 1}

# a missing phase c run leaves that offset uncounted
set missing [lrange $lines 0 end-1]
check::that missing_run {[dict get [updfall::figures [run $missing] {a c}] offsets_run] == 3}
check::that no_runs {[dict get [updfall::figures {} {a c}] offsets_run] == 0}

# boundaries: taken and held interleaved leave the ends only
set mixed [lreplace $lines 3 3 [line c -40 $new]]
lset mixed 1 [line c -60 $old 12.2e-9]
check::that mixed_bounds {[updfall::boundary [run $mixed] c] eq {0 {}}}
# every fall holds
set held {}
foreach offset {-20 0 20} {
    lappend held [line c $offset $new]
}
check::that held_bounds {[updfall::boundary [run $held] c] eq {{} 20}}
check::fails boundary_no_phase {updfall::boundary [run $held] a} "no samples*"

# edges that do not match the offset
set early_fall [regsub {13e-9 8e-9 10e-9 12e-9} [line c -100 $old 12.2e-9] {13e-9 7.8e-9 9.9e-9 12e-9}]
check::fails offset_check {run [list $early_fall]} "*not -100 ps*"

# the fall must sit at its offset from the reference edge
check::fails fall_misplaced {run [list [line a 20 $new 10.2e-9 5]]} "*not 20 ps*"
# a new code without a crossing cannot be timed
check::fails no_crossing {run [list [line a 20 $new]]} "*no output crossing*"
# a torn code left by phase a stays torn in phase c without moving
set left_torn [run [list [line c 20 $torn]]]
check::that torn_unmoved {[dict get [lindex $left_torn 0] state] eq "torn"}
check::that torn_unmoved_edges {[dict get [lindex $left_torn 0] load_edges] eq ""}
check::that torn_unmoved_count {[dict get [updfall::figures $left_torn {c}] torn_codes] == 1}
# a phase the bench does not know
check::fails unknown_phase {run [list [line b 20 $new 10.2e-9]]} "unknown phase*"
# a garbled level
check::fails garbled_level {run [list [regsub {1\.8$} [line a 20 $new 10.2e-9] {1.8.1}]]} "garbled*"

check::done
