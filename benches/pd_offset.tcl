#!/usr/bin/env tclsh
# =============================================================================
# pd_offset.tcl   Phase detector decision midpoint through matched obufs
# =============================================================================

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] lib deck.tcl]

namespace eval pdmid {
    variable period      1.875e-9
    variable edge        100e-12
    variable first_edge  0.6e-9
    variable cycles      7
    variable preset      300e-12
    variable search_span 100e-12
    variable search_runs 24
    variable finest_step 0.25e-12
    variable maxima      {2e-12 1.7e-12 1.3e-12}
}

# -----------------------------------------------------------------------------
# Measurement procedures
# -----------------------------------------------------------------------------

proc pdmid::read_figures {text} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $line -> name value]
                && [string is double -strict $value] && ![dict exists $figures $name]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc pdmid::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "measure $name missing from the simulation log"
    }
    return [dict get $figures $name]
}

# A level between 20 % and 80 % of the supply is a latch still resolving at
# the next clock edge (u): the skew lies in the detector's metastable band.
proc pdmid::decision {level vdd} {
    if {![string is double -strict $level] || ![string is double -strict $vdd] || $vdd <= 0} {
        error "garbled level '$level' or supply '$vdd'"
    }
    if {$level > 0.8 * $vdd} {
        return 1
    }
    if {$level < 0.2 * $vdd} {
        return 0
    }
    return u
}

# Samples are {skew decision} pairs. A data edge ahead of the clock (low skew)
# must give 1, so the decisions fall from 1 to 0 exactly once as skew grows.
# Unresolved samples (u) must lie between the two, and then mark the
# midpoint themselves.
proc pdmid::midpoint {samples} {
    if {[llength $samples] < 2} {
        error "midpoint needs at least two samples"
    }
    foreach sample $samples {
        if {[llength $sample] != 2} {
            error "garbled sample '$sample'"
        }
        lassign $sample skew decision
        if {![string is double -strict $skew] || $decision ni {0 1 u}} {
            error "garbled sample '$sample'"
        }
    }

    set last_one   ""
    set first_zero ""
    set open       {}
    foreach sample [lsort -real -index 0 $samples] {
        lassign $sample skew decision
        if {$decision eq "u"} {
            if {$first_zero ne ""} {
                error "unresolved decision at skew $skew above decision 0 at $first_zero"
            }
            lappend open $skew
        } elseif {$decision == 1} {
            if {$first_zero ne ""} {
                error "decision 1 at skew $skew above decision 0 at $first_zero"
            }
            if {[llength $open]} {
                error "decision 1 at skew $skew above an unresolved decision at [lindex $open end]"
            }
            set last_one $skew
        } elseif {$first_zero eq ""} {
            set first_zero $skew
        }
    }
    if {$last_one eq "" || $first_zero eq ""} {
        error "no change of decision across the samples"
    }
    if {$first_zero <= $last_one} {
        error "decisions 1 and 0 at the same skew $first_zero"
    }
    set middle [expr {[llength $open] ? [tcl::mathop::+ {*}$open] / [llength $open] : ($last_one + $first_zero) / 2.0}]
    return [dict create midpoint $middle resolution [expr {$first_zero - $last_one}]]
}

# Midpoint of larger magnitude, sign kept
proc pdmid::worst_midpoint {first second} {
    if {![string is double -strict $first] || ![string is double -strict $second]} {
        error "garbled midpoints '$first' '$second'"
    }
    return [expr {abs($first) >= abs($second) ? $first : $second}]
}

# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

proc pdmid::edge_time {k} {
    variable period
    variable first_edge
    return [expr {$first_edge + $k * $period}]
}

# Mid-crossing times of a square wave starting low: rising at each edge plus
# its own shift, falling half a period after the plain edge.
proc pdmid::transitions {skew shifts} {
    variable period
    set times {}
    set k 0
    foreach shift $shifts {
        lappend times [expr {[edge_time $k] + $skew + $shift}]
        lappend times [expr {[edge_time $k] + $skew + $period / 2.0}]
        incr k
    }
    return $times
}

proc pdmid::pwl {times vdd} {
    variable edge
    set points [list 0 0]
    set level 0
    foreach time $times {
        set next [expr {1 - $level}]
        lappend points [format %.6e [expr {$time - $edge / 2.0}]] [expr {$level * $vdd}]
        lappend points [format %.6e [expr {$time + $edge / 2.0}]] [expr {$next * $vdd}]
        set level $next
    }
    return "pwl([join $points { }])"
}

# Data edges 0 and 1 come early and edges 4 and 5 late, so edge 2 is decided
# after a latched 1 and edge 6 after a latched 0. Either way the latch output
# moves at one of the two and gives the clock-to-q.
proc pdmid::data_shifts {} {
    variable preset
    set early [expr {-$preset}]
    return [list $early $early 0 0 $preset $preset 0]
}

proc pdmid::deck {skew vdd} {
    variable cycles
    set half  [expr {$vdd / 2.0}]
    set stop  [expr {[edge_time $cycles] + 0.2e-9}]
    set plain [lrepeat $cycles 0]

    set lines [list [deck::head "pd offset at skew [format %.3f [expr {$skew * 1e12}]] ps" {} {} {klu}]]
    lappend lines ""
    lappend lines "vsupply VDD 0 $vdd"
    lappend lines "vclock clock_source 0 [pwl [transitions 0 $plain] $vdd]"
    lappend lines "vdata data_source 0 [pwl [transitions $skew [data_shifts]] $vdd]"
    lappend lines "rclock clock_source clock_pad 50" "rdata data_source data_pad 50"
    lappend lines ""
    lappend lines "* receivers as in the core, the second ones at fine 16"
    lappend lines "xreceiver_clock clock_pad clock_r VDD 0 ckrx"
    lappend lines "xreceiver_data data_pad data_r VDD 0 ckrx"
    lappend lines "xsecond_clock clock_r clock_in 0 0 0 0 VDD VDD 0 ckrx_fine"
    lappend lines "xsecond_data data_r data_in 0 0 0 0 VDD VDD 0 ckrx_fine"
    lappend lines "cw_clock_in clock_in 0 {cw_rx}" "cw_data_in data_in 0 {cw_rx}"
    lappend lines "xbuffer_clock clock_in clk clk_b VDD 0 obuf"
    lappend lines "xbuffer_data data_in d db VDD 0 obuf"
    lappend lines "xdetector clk d db q VDD 0 pd"
    lappend lines "xdummy 0 0 clk_b dummy_q VDD 0 pd"
    lappend lines ""
    lappend lines "* wires of the core's floorplan"
    lappend lines "cw_clk clk 0 {cw_pd}" "cw_clk_b clk_b 0 {cw_pd}" "cw_d d 0 {cw_pd}" "cw_db db 0 {cw_pd}"
    lappend lines "cw_q q 0 {cw_pdq}"
    lappend lines ""
    lappend lines ".control" "set num_threads=1" "tran @MAXSTEP@ [format %.6e $stop]"

    foreach k {1 2 5 6} {
        set sample [format %.6e [expr {[edge_time [expr {$k + 1}]] - 0.05e-9}]]
        lappend lines "meas tran q_edge$k find v(q) at=$sample"
    }
    foreach k {2 6} {
        set window [format %.6e [expr {[edge_time $k] - 0.4e-9}]]
        lappend lines "meas tran skew_edge$k trig v(clock_in) val=$half td=$window rise=1\
                       targ v(data_in) val=$half td=$window rise=1"
    }
    set window [format %.6e [expr {[edge_time 2] - 0.4e-9}]]
    lappend lines "meas tran q_fall trig v(clk) val=$half td=$window rise=1 targ v(q) val=$half td=$window fall=1"
    set window [format %.6e [expr {[edge_time 6] - 0.4e-9}]]
    lappend lines "meas tran q_rise trig v(clk) val=$half td=$window rise=1 targ v(q) val=$half td=$window rise=1"
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# -----------------------------------------------------------------------------
# One run
# -----------------------------------------------------------------------------

# The clock-to-q measure of the edge at which the latch holds fails by design.
proc pdmid::simulate {name skew} {
    variable maxima
    set deck_path [file join $::env(SIGNOFF_DIR) $name.sp]
    set channel [open $deck_path w]
    puts $channel [deck $skew $::env(SIGNOFF_VDD)]
    close $channel
    set text [deck::run_steps $deck_path [file join $::env(SIGNOFF_DIR) $name.log] {} $maxima {q_fall q_rise}]
    return [read_figures $text]
}

proc pdmid::run {skew} {
    variable runs
    set vdd $::env(SIGNOFF_VDD)
    set name [format "skew_%02d" [incr runs]]
    set figures [simulate $name $skew]

    foreach k {1 2 5 6} {
        set level($k) [decision [figure $figures q_edge$k] $vdd]
    }
    if {$level(1) ne "1" || $level(5) ne "0"} {
        error "latch not preset by the shifted data edges in $name"
    }

    set result [dict create skew $skew clock_to_q {}]
    dict set result sample1 [list [figure $figures skew_edge2] $level(2)]
    dict set result sample0 [list [figure $figures skew_edge6] $level(6)]
    if {$level(2) eq "0"} {
        dict lappend result clock_to_q [figure $figures q_fall]
    }
    if {$level(6) eq "1"} {
        dict lappend result clock_to_q [figure $figures q_rise]
    }
    return $result
}

# -----------------------------------------------------------------------------
# Search
# -----------------------------------------------------------------------------

proc pdmid::bracket {results state} {
    set samples {}
    foreach result $results {
        lappend samples [dict get $result sample$state]
    }
    return [midpoint $samples]
}

# Source skew halfway across the wider of the two brackets, or nothing once
# both are narrower than the finest step
proc pdmid::next_skew {results} {
    variable finest_step
    set widest {0 0}
    foreach state {1 0} {
        set low  -1
        set high  1
        set settled 0
        foreach result $results {
            set skew [dict get $result skew]
            set decision [lindex [dict get $result sample$state] 1]
            if {$decision eq "u"} {
                set settled 1
            } elseif {$decision} {
                set low [expr {max($low, $skew)}]
            } else {
                set high [expr {min($high, $skew)}]
            }
        }
        # an unresolved sample has found this bracket's midpoint
        if {$settled} {
            continue
        }
        if {$high - $low > [lindex $widest 1] - [lindex $widest 0]} {
            set widest [list $low $high]
        }
    }
    lassign $widest low high
    if {$high - $low < $finest_step} {
        return ""
    }
    return [expr {($low + $high) / 2.0}]
}

proc pdmid::slowest_clock_to_q {results} {
    set times {}
    foreach result $results {
        lappend times {*}[dict get $result clock_to_q]
    }
    if {![llength $times]} {
        error "no output transition to time"
    }
    return [tcl::mathfunc::max {*}$times]
}

proc pdmid::main {} {
    variable search_span
    variable search_runs
    variable runs 0
    foreach name {SIGNOFF_VDD SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    # Ends of the span must disagree
    set ends [list [run [expr {-$search_span}]] [run $search_span]]
    foreach state {1 0} {
        bracket $ends $state
    }

    # Bisection of both brackets
    set results $ends
    for {set step 0} {$step < $search_runs} {incr step} {
        set skew [next_skew $results]
        if {$skew eq ""} {
            break
        }
        lappend results [run $skew]
    }

    set after_one  [bracket $results 1]
    set after_zero [bracket $results 0]
    set midpoint_one  [dict get $after_one midpoint]
    set midpoint_zero [dict get $after_zero midpoint]
    set resolution [expr {max([dict get $after_one resolution], [dict get $after_zero resolution])}]

    puts [format "midpoint_ps = %.2f"            [expr {[worst_midpoint $midpoint_one $midpoint_zero] * 1e12}]]
    puts [format "midpoint_after_one_ps = %.2f"  [expr {$midpoint_one * 1e12}]]
    puts [format "midpoint_after_zero_ps = %.2f" [expr {$midpoint_zero * 1e12}]]
    puts [format "hysteresis_ps = %.2f"          [expr {($midpoint_one - $midpoint_zero) * 1e12}]]
    puts [format "resolution_ps = %.3f"          [expr {$resolution * 1e12}]]
    puts [format "clk_to_q_ps = %.1f"            [expr {[slowest_clock_to_q $ends] * 1e12}]]
    puts [format "clk_to_q_near_ps = %.1f"       [expr {[slowest_clock_to_q [lrange $results 2 end]] * 1e12}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {pdmid::main} message]} {
        puts stderr "pd_offset: $message"
        exit 1
    }
    puts [format "process_cpu_s = %.1f" [deck::process_cpu]]
}
