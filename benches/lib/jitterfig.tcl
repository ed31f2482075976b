# =============================================================================
# jitterfig.tcl   Edge times and peak-to-peak figures of the jitter bench
# =============================================================================

namespace eval jitterfig {}

# A finite number: ngspice prints nan and inf, which Tcl reads as doubles
proc jitterfig::finite {value} {
    return [expr {[string is double -strict $value] && ![catch {expr {$value * 1.0}} scaled]
                  && abs($scaled) < 1e300}]
}

# -----------------------------------------------------------------------------
# Waveform table
# -----------------------------------------------------------------------------

# Reads a wrdata table of count vectors: each line holds a time and a value
# for every vector. Returns {times values1 values2 ...}. A missing or empty
# file, a short or non-numeric line, times that differ on a line or go
# backwards are errors.
proc jitterfig::read_table {path count} {
    if {![file readable $path]} {
        error "no waveform table at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set times {}
    set columns [lrepeat $count {}]
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} {
            continue
        }
        if {[llength $words] != 2 * $count} {
            error "garbled line $number of $path: '$line'"
        }
        foreach word $words {
            if {![finite $word]} {
                error "garbled line $number of $path: '$line'"
            }
        }
        set time [lindex $words 0]
        for {set k 1} {$k < $count} {incr k} {
            if {abs([lindex $words [expr {2 * $k}]] - $time) > 1e-15} {
                error "times differ on line $number of $path"
            }
        }
        if {[llength $times] && $time < [lindex $times end]} {
            error "time goes backwards on line $number of $path"
        }
        lappend times $time
        for {set k 0} {$k < $count} {incr k} {
            lset columns $k end+1 [lindex $words [expr {2 * $k + 1}]]
        }
    }
    if {[llength $times] < 2} {
        error "waveform table $path holds fewer than two points"
    }
    return [list $times {*}$columns]
}

# -----------------------------------------------------------------------------
# Crossings
# -----------------------------------------------------------------------------

# Times at which values cross level in direction rise or fall, interpolated
# between points. A crossing counts only once the signal has gone on past
# level by band, and the next one only after it has come back past level by
# band, so ringing about the threshold gives one edge.
proc jitterfig::crossings {times values level direction {band 0.1}} {
    if {$direction ni {rise fall}} {
        error "direction must be rise or fall, not '$direction'"
    }
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "times and values differ in length or are too short"
    }
    set sign [expr {$direction eq "rise" ? 1.0 : -1.0}]
    set target [expr {$sign * $level}]

    # armed: seen below level - band; candidate: last crossing of level
    set armed 0
    set candidate ""
    set edges {}
    set previous_time ""
    set previous ""
    foreach time $times value $values {
        set value [expr {$sign * $value}]
        if {$previous ne "" && $previous < $target && $value >= $target} {
            set candidate [expr {$previous_time + ($target - $previous) \
                * ($time - $previous_time) / ($value - $previous)}]
        }
        if {$value <= $target - $band} {
            set armed 1
            set candidate ""
        } elseif {$armed && $value >= $target + $band && $candidate ne ""} {
            lappend edges $candidate
            set armed 0
            set candidate ""
        }
        set previous_time $time
        set previous $value
    }
    return $edges
}

# -----------------------------------------------------------------------------
# Delays
# -----------------------------------------------------------------------------

# First edge after time, which must come within one period
proc jitterfig::next_edge {edges time period} {
    foreach edge $edges {
        if {$edge > $time} {
            if {$edge - $time >= $period} {
                break
            }
            return $edge
        }
    }
    error "no output edge within a period of the input edge at [format %.4g $time] s"
}

# Input edges from first to last (inclusive), each paired with the first
# output edge after it. Returns {input_time delay} pairs.
proc jitterfig::edge_delays {inputs outputs period first last} {
    set pairs {}
    foreach input $inputs {
        if {$input >= $first && $input <= $last} {
            lappend pairs [list $input [expr {[next_edge $outputs $input $period] - $input}]]
        }
    }
    if {[llength $pairs] < 2} {
        error "fewer than two input edges between [format %.4g $first] and [format %.4g $last] s"
    }
    return $pairs
}

proc jitterfig::peak_to_peak {values} {
    if {[llength $values] < 2} {
        error "peak-to-peak needs at least two values"
    }
    foreach value $values {
        if {![finite $value]} {
            error "garbled value '$value'"
        }
    }
    return [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
}

proc jitterfig::mean {values} {
    if {![llength $values]} {
        error "mean of no values"
    }
    return [expr {[tcl::mathfunc::double [::tcl::mathop::+ {*}$values]] / [llength $values]}]
}

# The larger of the rising and falling figures, as {edge value}
proc jitterfig::worse {rise fall} {
    foreach value [list $rise $fall] {
        if {![finite $value]} {
            error "garbled figure '$value'"
        }
    }
    return [expr {$fall > $rise ? [list fall $fall] : [list rise $rise]}]
}

# -----------------------------------------------------------------------------
# Ripple phases
# -----------------------------------------------------------------------------

# Number of distinct ripple phases among edge times, for a ripple of the
# given frequency that starts at phase degrees. Phases closer than
# resolution (in cycles) count once.
proc jitterfig::distinct_phases {times frequency phase {resolution 1e-3}} {
    set cycles {}
    foreach time $times {
        set cycle [expr {$time * $frequency + $phase / 360.0}]
        lappend cycles [expr {$cycle - floor($cycle)}]
    }
    set count 0
    set last ""
    foreach cycle [lsort -real $cycles] {
        if {$last eq "" || $cycle - $last >= $resolution} {
            incr count
            set last $cycle
        }
    }
    # the first and last phases may meet across the wrap
    if {$count > 1 && [lindex [lsort -real $cycles] 0] + 1.0 - $last < $resolution} {
        incr count -1
    }
    return $count
}
