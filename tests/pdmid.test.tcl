#!/usr/bin/env tclsh
# =============================================================================
# pdmid.test.tcl   Tests of the PD offset measurement procedures
# =============================================================================

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] .. benches pd_offset.tcl]

set passed 0
set failed 0

proc check {name expected script} {
    global passed failed
    if {[catch {uplevel 1 $script} result]} {
        puts "FAIL $name: raised '$result'"
        incr failed
    } elseif {$result ne $expected} {
        puts "FAIL $name: got '$result', expected '$expected'"
        incr failed
    } else {
        incr passed
    }
}

proc check_near {name expected tolerance script} {
    global passed failed
    if {[catch {uplevel 1 $script} result]} {
        puts "FAIL $name: raised '$result'"
        incr failed
    } elseif {![string is double -strict $result] || abs($result - $expected) > $tolerance} {
        puts "FAIL $name: got '$result', expected $expected"
        incr failed
    } else {
        incr passed
    }
}

proc check_error {name pattern script} {
    global passed failed
    if {![catch {uplevel 1 $script} result]} {
        puts "FAIL $name: returned '$result' instead of an error"
        incr failed
    } elseif {![string match -nocase $pattern $result]} {
        puts "FAIL $name: error '$result' does not match '$pattern'"
        incr failed
    } else {
        incr passed
    }
}

# -----------------------------------------------------------------------------
# Midpoint
# -----------------------------------------------------------------------------

set early_to_late {{-10e-12 1} {-2e-12 1} {4e-12 0} {20e-12 0}}
check_near "midpoint known answer" 1e-12 1e-16 {
    dict get [pdmid::midpoint $early_to_late] midpoint
}
check_near "midpoint resolution" 6e-12 1e-16 {
    dict get [pdmid::midpoint $early_to_late] resolution
}
check_near "midpoint independent of sample order" 1e-12 1e-16 {
    dict get [pdmid::midpoint [lreverse $early_to_late]] midpoint
}
check_near "midpoint off zero" -27e-12 1e-16 {
    dict get [pdmid::midpoint {{-40e-12 1} {-30e-12 1} {-24e-12 0} {0 0}}] midpoint
}
check_near "unresolved sample marks the midpoint" 2.5e-12 1e-16 {
    dict get [pdmid::midpoint {{-10e-12 1} {2.5e-12 u} {4e-12 0} {20e-12 0}}] midpoint
}
check_near "unresolved samples, their mean" 3e-12 1e-16 {
    dict get [pdmid::midpoint {{3.5e-12 u} {-10e-12 1} {2.5e-12 u} {4e-12 0}}] midpoint
}
check_near "unresolved sample keeps the bracket's resolution" 14e-12 1e-16 {
    dict get [pdmid::midpoint {{-10e-12 1} {2.5e-12 u} {4e-12 0}}] resolution
}
check_error "unresolved above decision 0" "*unresolved decision*above decision 0*" {
    pdmid::midpoint {{-10e-12 1} {4e-12 0} {6e-12 u}}
}
check_error "decision 1 above unresolved" "*decision 1*above an unresolved*" {
    pdmid::midpoint {{-10e-12 u} {-2e-12 1} {4e-12 0}}
}
check_error "unresolved alone" "*no change*" {
    pdmid::midpoint {{-10e-12 u} {-2e-12 0}}
}
check_error "swapped decision sign" "*decision 1*above decision 0*" {
    pdmid::midpoint {{-10e-12 0} {-2e-12 0} {4e-12 1} {20e-12 1}}
}
check_error "second change of decision" "*decision 1*above decision 0*" {
    pdmid::midpoint {{-10e-12 1} {-2e-12 0} {4e-12 1} {20e-12 0}}
}
check_error "no change of decision" "*no change*" {
    pdmid::midpoint {{-10e-12 1} {-2e-12 1}}
}
check_error "both decisions at one skew" "*same skew*" {
    pdmid::midpoint {{-10e-12 1} {3e-12 1} {3e-12 0} {20e-12 0}}
}
check_error "empty samples" "*at least two*" {
    pdmid::midpoint {}
}
check_error "sample without decision" "*garbled*" {
    pdmid::midpoint {{-10e-12 1} {4e-12}}
}
check_error "non-numeric skew" "*garbled*" {
    pdmid::midpoint {{-10e-12 1} {late 0}}
}
check_error "decision out of range" "*garbled*" {
    pdmid::midpoint {{-10e-12 1} {4e-12 2}}
}

# -----------------------------------------------------------------------------
# Worst midpoint and slowest clock-to-q
# -----------------------------------------------------------------------------

check "worst midpoint, negative second" -5e-12 {pdmid::worst_midpoint 3e-12 -5e-12}
check "worst midpoint, negative first"  -5e-12 {pdmid::worst_midpoint -5e-12 3e-12}
check "worst midpoint, positive second" 4e-12  {pdmid::worst_midpoint -2e-12 4e-12}
check "worst midpoint, positive first"  4e-12  {pdmid::worst_midpoint 4e-12 -2e-12}
check_error "worst midpoint, garbled" "*garbled*" {pdmid::worst_midpoint 4e-12 {}}

set fast [dict create clock_to_q {1.2e-10}]
set slow [dict create clock_to_q {9.5e-10 1.1e-10}]
set none [dict create clock_to_q {}]
check "slowest clock-to-q, slow last"  9.5e-10 {pdmid::slowest_clock_to_q [list $fast $none $slow]}
check "slowest clock-to-q, slow first" 9.5e-10 {pdmid::slowest_clock_to_q [list $slow $none $fast]}
check_error "no clock-to-q" "*no output transition*" {pdmid::slowest_clock_to_q [list $none]}

# -----------------------------------------------------------------------------
# Search step
# -----------------------------------------------------------------------------

proc result {skew after_one after_zero} {
    dict create skew $skew sample1 [list $skew $after_one] sample0 [list $skew $after_zero]
}
check_near "next skew splits the wider bracket" 10e-12 1e-16 {
    pdmid::next_skew [list [result -10e-12 1 1] [result 0 1 1] [result 5e-12 0 1] [result 15e-12 0 0]]
}
check_near "next skew, brackets in the other order" -5e-12 1e-16 {
    pdmid::next_skew [list [result -10e-12 1 1] [result 0 0 1] [result 2e-12 0 0]]
}
check "next skew stops at the finest step" "" {
    pdmid::next_skew [list [result 1.0e-12 1 1] [result 1.1e-12 0 0]]
}
check_near "next skew leaves an unresolved bracket" 7.5e-12 1e-16 {
    pdmid::next_skew [list [result -10e-12 1 1] [result 0 u 1] [result 5e-12 0 1] [result 10e-12 0 0]]
}
check "next skew stops once both brackets are unresolved" "" {
    pdmid::next_skew [list [result -10e-12 1 1] [result 0 u u] [result 10e-12 0 0]]
}

# -----------------------------------------------------------------------------
# Levels, logs and stimulus
# -----------------------------------------------------------------------------

check "high level" 1 {pdmid::decision 1.62 1.71}
check "low level"  0 {pdmid::decision 0.02 1.71}
check "mid-rail level" u {pdmid::decision 0.9 1.8}
check "just above the low band" u {pdmid::decision 0.37 1.8}
check_error "garbled level" "*garbled*" {pdmid::decision high 1.8}

set log "q_edge2             =  1.800000e+00\nskew_edge2          =  4.375002e-11 targ=  4.16e-09 trig=  4.12e-09\nskew_edge2 = 9\n"
check "figure from a measure line" 4.375002e-11 {pdmid::figure [pdmid::read_figures $log] skew_edge2}
check "plain figure" 1.800000e+00 {pdmid::figure [pdmid::read_figures $log] q_edge2}
check_error "missing figure" "*q_edge6 missing*" {pdmid::figure [pdmid::read_figures $log] q_edge6}
set failed_measure "Error: measure  q_rise  trig(TRIG) : out of interval\n meas tran q_rise trig v(clk) val=0.9 failed!\nq_fall = 1.5e-10\n"
check_error "failed measure leaves its figure missing" "*q_rise missing*" {
    pdmid::figure [pdmid::read_figures $failed_measure] q_rise
}
check_error "garbled value leaves its figure missing" "*q_edge2 missing*" {
    pdmid::figure [pdmid::read_figures "q_edge2 = high\n"] q_edge2
}
check_error "empty log" "*q_edge2 missing*" {pdmid::figure [pdmid::read_figures ""] q_edge2}

set period $pdmid::period
set first  $pdmid::first_edge
check_near "clock rises at the first edge" $first 1e-16 {
    lindex [pdmid::transitions 0 {0 0}] 0
}
check_near "clock falls half a period later" [expr {$first + $period / 2}] 1e-16 {
    lindex [pdmid::transitions 0 {0 0}] 1
}
check_near "skew and shift delay the data edge" [expr {$first + $period + 10e-12 - 300e-12}] 1e-16 {
    lindex [pdmid::transitions 10e-12 {0 -300e-12}] 2
}
check "one data shift a cycle" $pdmid::cycles {llength [pdmid::data_shifts]}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
