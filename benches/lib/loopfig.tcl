# =============================================================================
# loopfig.tcl   Loop bench figures from waveforms and controller lines
# =============================================================================

namespace eval loopfig {}

# -----------------------------------------------------------------------------
# Waveform table written by ngspice's wrdata (wr_singlescale, wr_vecnames)
# -----------------------------------------------------------------------------

proc loopfig::read_table {path} {
    set file [open $path]
    set header [gets $file]
    set names [regexp -all -inline {\S+} $header]
    if {[llength $names] < 2} {
        close $file
        error "$path: no column names in its first line"
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set row 1
    while {[gets $file line] >= 0} {
        incr row
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} {
            continue
        }
        if {[llength $words] != [llength $names]} {
            close $file
            error "$path: line $row has [llength $words] values, not [llength $names]"
        }
        foreach name $names word $words {
            if {![string is double -strict $word]} {
                close $file
                error "$path: line $row: '$word' is not a number"
            }
            dict lappend columns $name $word
        }
    }
    close $file
    if {$row < 3} {
        error "$path: no samples"
    }
    return $columns
}

# -----------------------------------------------------------------------------
# Threshold crossings, linearly interpolated
# -----------------------------------------------------------------------------

proc loopfig::crossings {times values level direction} {
    if {$direction ni {rise fall}} {
        error "direction must be rise or fall, not '$direction'"
    }
    if {[llength $times] != [llength $values]} {
        error "times and values differ in length"
    }
    set found {}
    set previousTime [lindex $times 0]
    set previousValue [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set up [expr {$previousValue < $level && $value >= $level}]
        set down [expr {$previousValue > $level && $value <= $level}]
        if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
            set share [expr {($level - $previousValue) / ($value - $previousValue)}]
            lappend found [expr {$previousTime + $share * ($time - $previousTime)}]
        }
        set previousTime $time
        set previousValue $value
    }
    return $found
}

# -----------------------------------------------------------------------------
# Line delay less the period, for each input edge in a window
# -----------------------------------------------------------------------------
# Near lock the line delay lies between T/2 and 3T/2, so the output edge that
# belongs to an input edge is the first one later than half a period after it.

proc loopfig::phase_errors {inputEdges outputEdges period from to} {
    if {$period <= 0} {
        error "the period must be positive"
    }
    set errors {}
    foreach edge $inputEdges {
        if {$edge < $from || $edge > $to} {
            continue
        }
        foreach output $outputEdges {
            if {$output > $edge + $period / 2.0} {
                if {$output < $edge + 1.5 * $period} {
                    lappend errors [expr {$output - $edge - $period}]
                }
                break
            }
        }
    }
    return $errors
}

proc loopfig::mean {values} {
    if {![llength $values]} {
        error "no values to average"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# -----------------------------------------------------------------------------
# Controller lines: "update N state S coarse C fine F pd P lock L"
# -----------------------------------------------------------------------------

proc loopfig::updates {text} {
    set found {}
    foreach line [split $text "\n"] {
        if {[regexp {^\s*update\s+(\d+)\s+state\s+(\S+)\s+coarse\s+(\d+)\s+fine\s+(\d+)\s+pd\s+(\S+)\s+lock\s+([01])\s*$} \
                $line -> number state coarse fine pd lock]} {
            lappend found [dict create number $number state $state coarse $coarse fine $fine pd $pd lock $lock]
        } elseif {[regexp {^\s*update\s} $line]} {
            error "unreadable controller line: $line"
        }
    }
    return $found
}

# Updates at the end of the run with lock held throughout
proc loopfig::locked_updates {updates} {
    set count 0
    foreach update [lreverse $updates] {
        if {![dict get $update lock]} {
            break
        }
        incr count
    }
    return $count
}

# -----------------------------------------------------------------------------
# Held codes: the unit code whose delay is nearest a target
# -----------------------------------------------------------------------------
# table: dict of coarse code -> {delay at f = 0, delay at f = 31}. Codes are
# taken where the fine code stays off its ends, so no carry is needed at once.

proc loopfig::pick_code {table target {margin 3}} {
    set best {}
    dict for {coarse ends} $table {
        lassign $ends low high
        if {$high <= $low} {
            error "coarse code $coarse: fine range is not positive"
        }
        set fine [expr {round(31.0 * ($target - $low) / ($high - $low))}]
        if {$fine < $margin || $fine > 31 - $margin} {
            continue
        }
        set miss [expr {abs($low + $fine * ($high - $low) / 31.0 - $target)}]
        if {$best eq {} || abs($fine - 15.5) < abs([lindex $best 1] - 15.5)} {
            set best [list $coarse $fine $miss]
        }
    }
    if {$best eq {}} {
        error "no code reaches [format %.1f [expr {$target * 1e12}]] ps with the fine code inside its range"
    }
    return [lrange $best 0 1]
}

# -----------------------------------------------------------------------------
# Values at given times, linearly interpolated
# -----------------------------------------------------------------------------

proc loopfig::samples {times values instants} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "times and values differ in length or hold under two points"
    }
    set found {}
    set index 1
    foreach instant [lsort -real $instants] {
        if {$instant < [lindex $times 0] || $instant > [lindex $times end]} {
            error "sample time $instant lies outside the waveform"
        }
        while {[lindex $times $index] < $instant} {
            incr index
        }
        set before [expr {$index - 1}]
        set span [expr {[lindex $times $index] - [lindex $times $before]}]
        set share [expr {$span > 0 ? ($instant - [lindex $times $before]) / $span : 0}]
        lappend found [expr {[lindex $values $before] + $share * ([lindex $values $index] - [lindex $values $before])}]
    }
    return $found
}

# -----------------------------------------------------------------------------
# Unit delays: each input edge in the window to the next output edge
# -----------------------------------------------------------------------------
# A unit is shorter than half a period, so its output edge is the first one
# after the input edge.

proc loopfig::unit_delays {inputEdges outputEdges from to} {
    set delays {}
    foreach edge $inputEdges {
        if {$edge < $from || $edge > $to} {
            continue
        }
        foreach output $outputEdges {
            if {$output > $edge} {
                lappend delays [expr {$output - $edge}]
                break
            }
        }
    }
    if {![llength $delays]} {
        error "no edge pairs between $from and $to"
    }
    return $delays
}

# The value farthest from zero, with its sign
proc loopfig::largest {values} {
    if {![llength $values]} {
        error "no values to pick from"
    }
    set found [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($found)} {
            set found $value
        }
    }
    return $found
}

# -----------------------------------------------------------------------------
# Linear unit fitted at one coarse code: exact there, local slopes
# -----------------------------------------------------------------------------

proc loopfig::fit_local {table coarse} {
    if {![dict exists $table $coarse]} {
        error "coarse code $coarse is not in the unit table"
    }
    lassign [dict get $table $coarse] low high
    set below [expr {$coarse - 1}]
    set above [expr {$coarse + 1}]
    if {[dict exists $table $below] && [dict exists $table $above]} {
        set step [expr {([lindex [dict get $table $above] 0] - [lindex [dict get $table $below] 0]) / 2.0}]
    } elseif {[dict exists $table $above]} {
        set step [expr {[lindex [dict get $table $above] 0] - $low}]
    } elseif {[dict exists $table $below]} {
        set step [expr {$low - [lindex [dict get $table $below] 0]}]
    } else {
        error "the unit table needs a neighbour of coarse code $coarse"
    }
    return [list [expr {$low - $coarse * $step}] $step [expr {($high - $low) / 31.0}]]
}

# -----------------------------------------------------------------------------
# CPU seconds of an ngspice run, from its rusage lines
# -----------------------------------------------------------------------------

proc loopfig::cpu_seconds {text} {
    if {![regexp {Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)} $text -> total]} {
        error "the ngspice log holds no analysis time"
    }
    foreach label {{Netlist loading time} {Subckt and Param expansion time} {Netlist parsing time}} {
        if {[regexp "$label\\s*=\\s*(\[0-9.eE+-\]+)" $text -> part]} {
            set total [expr {$total + $part}]
        }
    }
    return $total
}
