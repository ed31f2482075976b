# =============================================================================
# mismatchfig.tcl   Edge delays, code search and quarter-cycle error
# =============================================================================

namespace eval mismatchfig {}

proc mismatchfig::number {value what} {
    if {![string is double -strict $value]} {
        error "$what is not a number: '$value'"
    }
    return $value
}

# -----------------------------------------------------------------------------
# Edges
# -----------------------------------------------------------------------------

# Crossing times of a level, linearly interpolated
proc mismatchfig::crossings {times values level direction} {
    if {$direction ni {rise fall}} {
        error "direction must be rise or fall, not '$direction'"
    }
    if {[llength $times] != [llength $values]} {
        error "times and values differ in length"
    }
    if {[llength $times] < 2} {
        error "a waveform needs at least two samples"
    }
    number $level "the level"
    set found {}
    set lastTime [number [lindex $times 0] "a time"]
    set lastValue [number [lindex $values 0] "a value"]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        number $time "a time"
        number $value "a value"
        if {$time <= $lastTime} {
            error "times do not increase at $time"
        }
        set up [expr {$lastValue < $level && $value >= $level}]
        set down [expr {$lastValue > $level && $value <= $level}]
        if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
            set share [expr {($level - $lastValue) / double($value - $lastValue)}]
            lappend found [expr {$lastTime + $share * ($time - $lastTime)}]
        }
        set lastTime $time
        set lastValue $value
    }
    return $found
}

# Delay from the count-th input edge to the next output edge of the same
# direction. A missing input edge is an error. A missing output edge returns
# an empty string, because a line longer than the run has none.
proc mismatchfig::edge_delay {times input output level direction {count 1}} {
    set edges [crossings $times $input $level $direction]
    if {[llength $edges] < $count} {
        error "input has [llength $edges] ${direction} edges, not $count"
    }
    set start [lindex $edges [expr {$count - 1}]]
    foreach edge [crossings $times $output $level $direction] {
        if {$edge > $start} {
            return [expr {$edge - $start}]
        }
    }
    return ""
}

# -----------------------------------------------------------------------------
# Code search
# -----------------------------------------------------------------------------
# results: dict of code -> line delay, with an empty delay for a line that
# had not switched when its run ended (longer than the target).

proc mismatchfig::bracket {results target} {
    set low ""
    set high ""
    dict for {code delay} $results {
        if {![string is integer -strict $code]} {
            error "code '$code' is not an integer"
        }
        if {$delay ne "" && [number $delay "delay at code $code"] <= $target} {
            if {$low eq "" || $code > $low} {
                set low $code
            }
        } elseif {$high eq "" || $code < $high} {
            set high $code
        }
    }
    if {$low ne "" && $high ne "" && $low > $high} {
        error "delay does not rise with the code: $low is within the target and $high is not"
    }
    return [list $low $high]
}

# Next code to run, or an empty string once the target is bracketed by
# adjacent codes (or by an end of the range 0 to top). The guess is linear
# from the two measured codes nearest the bracket, or halves the bracket
# while fewer than two are measured. It always lies strictly inside the
# bracket, so at most top + 1 runs are made.
proc mismatchfig::next_code {results target top start} {
    if {![dict size $results]} {
        return $start
    }
    lassign [bracket $results $target] low high
    if {($low eq "" && $high == 0) || ($high eq "" && $low == $top)
            || ($low ne "" && $high ne "" && $high == $low + 1)} {
        return ""
    }
    set floor [expr {$low eq "" ? -1 : $low}]
    set ceiling [expr {$high eq "" ? $top + 1 : $high}]

    set measured {}
    foreach code [lsort -integer [dict keys $results]] {
        if {$code < 0 || $code > $top} {
            error "code $code is outside 0 to $top"
        }
        if {[dict get $results $code] ne ""} {
            lappend measured $code
        }
    }
    if {[llength $measured] < 2 && $high eq ""} {
        set guess [expr {max($start, $floor + 1)}]
    } elseif {[llength $measured] < 2} {
        set guess [expr {($floor + $ceiling) / 2}]
    } else {
        # the measured pair around or below the bracket
        set index [lsearch -exact $measured $low]
        if {$index < 0} {
            set index 0
        }
        set index [expr {min($index, [llength $measured] - 2)}]
        lassign [lrange $measured $index [expr {$index + 1}]] first second
        set slope [expr {([dict get $results $second] - [dict get $results $first]) / double($second - $first)}]
        if {$slope <= 0} {
            error "delay does not rise from code $first to code $second"
        }
        set guess [expr {int(floor($first + ($target - [dict get $results $first]) / $slope))}]
    }
    return [expr {min(max($guess, $floor + 1), $ceiling - 1)}]
}

# First fine code to run, from the line delay at fine 0 and a slave unit
# delay at the top fine code, both at the chosen coarse code. Four slave
# delays stand in for the line there, so the guess is only a start. Without
# the slave delay, mid-range.
proc mismatchfig::fine_start {low slaveTop target top} {
    if {$slaveTop eq ""} {
        return [expr {($top + 1) / 2}]
    }
    number $low "line delay at fine 0"
    set high [expr {4.0 * [number $slaveTop "slave delay at the top fine code"]}]
    if {$high <= $low} {
        error "four slave delays at the top fine code are not longer than the line at fine 0"
    }
    set guess [expr {round($top * ($target - $low) / ($high - $low))}]
    return [expr {min(max($guess, 1), $top)}]
}

# Measured code whose delay is nearest the target; the lower code on a tie.
# bound is the least delay of a line with an empty result.
proc mismatchfig::nearest {results target bound} {
    set best ""
    foreach code [lsort -integer [dict keys $results]] {
        set delay [dict get $results $code]
        if {$delay eq ""} {
            continue
        }
        set distance [expr {abs([number $delay "delay at code $code"] - $target)}]
        if {$best eq "" || $distance < $bestDistance} {
            set best $code
            set bestDistance $distance
        }
    }
    if {$best eq ""} {
        error "no code has a measured delay"
    }
    if {$bestDistance > $bound - $target && "" in [dict values $results]} {
        error "code $best is $bestDistance from the target, and a longer run could be nearer"
    }
    return $best
}

# -----------------------------------------------------------------------------
# Quarter-cycle error
# -----------------------------------------------------------------------------

# The larger by magnitude, sign kept; the first on a tie
proc mismatchfig::worse {first second} {
    number $first "the first error"
    number $second "the second error"
    return [expr {abs($second) > abs($first) ? $second : $first}]
}

# Each slave edge against the mean master unit rising delay (line over 4)
proc mismatchfig::quarter {line slaveRise slaveFall} {
    foreach {name value} [list "line delay" $line "slave rising delay" $slaveRise "slave falling delay" $slaveFall] {
        if {[number $value $name] <= 0} {
            error "$name is not positive: $value"
        }
    }
    set mean [expr {$line / 4.0}]
    set rise [expr {$slaveRise - $mean}]
    set fall [expr {$slaveFall - $mean}]
    return [dict create mean $mean rise $rise fall $fall error [worse $rise $fall]]
}
