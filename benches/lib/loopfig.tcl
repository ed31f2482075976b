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

# -----------------------------------------------------------------------------
# Lock code: the most frequent code over the last updates
# -----------------------------------------------------------------------------
# Ties go to the latest of the tied codes.

proc loopfig::lock_code {updates count} {
    if {$count < 1 || [llength $updates] < $count} {
        error "lock code needs $count updates, the run gave [llength $updates]"
    }
    set tally [dict create]
    set latest [dict create]
    set index 0
    foreach update [lrange $updates end-[expr {$count - 1}] end] {
        set code [list [dict get $update coarse] [dict get $update fine]]
        dict incr tally $code
        dict set latest $code [incr index]
    }
    set best {}
    dict for {code number} $tally {
        if {$best eq {} || $number > [dict get $tally $best]
                || ($number == [dict get $tally $best] && [dict get $latest $code] > [dict get $latest $best])} {
            set best $code
        }
    }
    return $best
}

# -----------------------------------------------------------------------------
# Adjacent fine codes on either side of the detector's decision point
# -----------------------------------------------------------------------------
# The detector decides a few picoseconds away from zero port error (its
# offset and the two obufs' mismatch), so the loop dithers about that point,
# not about zero. decisions: dict of fine code -> detector samples (volts),
# errors: dict of fine code -> line error. Returns {below above nearest}: every
# sample asks for more delay at below and for less at above = below + 1;
# nearest is the one of the two with the smaller line error.

proc loopfig::decision_straddle {decisions errors half} {
    set codes [lsort -integer [dict keys $decisions]]
    set asks [dict create]
    foreach code $codes {
        set samples [dict get $decisions $code]
        if {![llength $samples]} {
            error "no detector sample at fine $code"
        }
        set high 0
        foreach sample $samples {
            if {![string is double -strict $sample]} {
                error "garbled detector sample '$sample' at fine $code"
            }
            incr high [expr {$sample > $half}]
        }
        dict set asks $code [expr {$high == [llength $samples] ? "more" : ($high == 0 ? "less" : "mixed")}]
    }
    foreach code $codes {
        set next [expr {$code + 1}]
        if {![dict exists $asks $next]} {
            continue
        }
        if {[dict get $asks $code] eq "less" && [dict get $asks $next] eq "more"} {
            error "the detector asks for less delay at fine $code and for more at $next"
        }
        if {[dict get $asks $code] eq "more" && [dict get $asks $next] eq "less"} {
            foreach fine [list $code $next] {
                if {![dict exists $errors $fine]} {
                    error "no line error at fine $fine"
                }
            }
            set low [dict get $errors $code]
            set high [dict get $errors $next]
            set nearest [expr {abs($low) <= abs($high) ? $code : $next}]
            return [list $code $next $nearest]
        }
    }
    error "no adjacent fine codes on either side of the detector's decision point"
}

# -----------------------------------------------------------------------------
# Detector samples on one side of the lock point
# -----------------------------------------------------------------------------
# want: more (line short, samples high) or less (line long, samples low). A
# side with a single wrong sample counts nothing.

proc loopfig::right_samples {samples half want} {
    if {$want ni {more less}} {
        error "want must be more or less, not '$want'"
    }
    set right 0
    foreach sample $samples {
        if {![string is double -strict $sample]} {
            error "garbled detector sample '$sample'"
        }
        if {($sample > $half) == ($want eq "more")} {
            incr right
        } else {
            return 0
        }
    }
    return $right
}

# -----------------------------------------------------------------------------
# Worst unit step against its table value, in percent
# -----------------------------------------------------------------------------

proc loopfig::step_error_pct {steps tables} {
    if {![llength $steps] || [llength $steps] != [llength $tables]} {
        error "unit steps and table steps differ in number or are missing"
    }
    set worst {}
    foreach step $steps table $tables {
        if {![string is double -strict $step] || ![string is double -strict $table] || $table == 0} {
            error "garbled unit step '$step' or table step '$table'"
        }
        set error [expr {abs($step / $table - 1.0) * 100.0}]
        if {$worst eq {} || $error > $worst} {
            set worst $error
        }
    }
    return $worst
}

# -----------------------------------------------------------------------------
# Line error after the held code and after each update
# -----------------------------------------------------------------------------
# Each code holds from its apply edge to the next code change; the mean of
# the last four line errors before that change is its error, the same rule
# as the behavioural model's. edgeErrors holds {input edge, error} pairs.

proc loopfig::edge_errors {inputEdges outputEdges period} {
    set pairs {}
    foreach edge $inputEdges {
        foreach output $outputEdges {
            if {$output > $edge + $period / 2.0} {
                if {$output < $edge + 1.5 * $period} {
                    lappend pairs [list $edge [expr {$output - $edge - $period}]]
                }
                break
            }
        }
    }
    return $pairs
}

proc loopfig::update_errors {updates held applies edgeErrors end} {
    set code $held
    set bounds [list {}]
    set index 0
    foreach update $updates {
        set next [list [dict get $update coarse] [dict get $update fine]]
        if {$next ne $code} {
            if {$index >= [llength $applies]} {
                error "more code changes than apply edges"
            }
            lappend bounds [lindex $applies $index]
            incr index
        } else {
            lappend bounds [lindex $bounds end]
        }
        set code $next
    }
    set found {}
    for {set k 0} {$k < [llength $bounds]} {incr k} {
        set start [lindex $bounds $k]
        set stop $end
        foreach later [lrange $bounds $k+1 end] {
            if {$later ne {} && $later != $start} {
                set stop $later
                break
            }
        }
        set window {}
        foreach pair $edgeErrors {
            lassign $pair edge value
            if {($start eq {} || $edge > $start) && $edge < $stop} {
                lappend window $value
            }
        }
        if {![llength $window]} {
            error "no line edge after update $k"
        }
        lappend found [loopfig::mean [lrange $window end-3 end]]
    }
    return $found
}

# Updates up to and including the first one with lock high
proc loopfig::until_lock {updates} {
    set found {}
    foreach update $updates {
        lappend found $update
        if {[dict get $update lock]} {
            return $found
        }
    }
    error "lock never rose in [llength $updates] updates"
}

# -----------------------------------------------------------------------------
# Model against the settling run on the phase step
# -----------------------------------------------------------------------------
# Errors after each update, from the first update to the end of the
# approach in either run: the first update whose error has changed sign
# (included), or the last one before a correction in the other direction.
# A detector offset can hold one run's dither on one side of zero, and the
# reversal then ends its approach. Returns the largest difference as a share
# of the step, in percent.

proc loopfig::approach {errors} {
    set first [lindex $errors 0]
    set count [llength $errors]
    for {set k 1} {$k < [llength $errors]} {incr k} {
        set error [lindex $errors $k]
        if {($error < 0) != ($first < 0)} {
            return [expr {$k + 1}]
        }
        if {$k >= 2} {
            set start [expr {[lindex $errors 1] - $first}]
            set move [expr {$error - [lindex $errors $k-1]}]
            if {$move * $start < 0} {
                return $k
            }
        }
    }
    return $count
}

proc loopfig::model_error_pct {settled modelled step} {
    if {$step <= 0} {
        error "the phase step must be positive"
    }
    if {![llength $settled]} {
        error "no settling run errors"
    }
    set count [approach $settled]
    if {[llength $modelled] < $count} {
        error "the model gave [llength $modelled] updates, the comparison needs $count"
    }
    set count [expr {min($count, [approach $modelled])}]
    set worst 0.0
    foreach error [lrange $settled 0 $count-1] model [lrange $modelled 0 $count-1] {
        set worst [expr {max($worst, abs($error - $model))}]
    }
    return [expr {100.0 * $worst / $step}]
}

# Model lines: "step update N error_ps X", numbered from 0 (the held code)
# without gaps, and "step lock_update N". Returns {errors lockUpdate}.
proc loopfig::model_steps {text} {
    set found {}
    set lockUpdate {}
    foreach line [split $text "\n"] {
        if {[regexp {^\s*step\s+update\s+(\d+)\s+error_ps\s+(\S+)\s*$} $line -> number value]} {
            if {$number != [llength $found] || ![string is double -strict $value]} {
                error "unreadable or out of order model line: $line"
            }
            lappend found [expr {$value * 1e-12}]
        } elseif {[regexp {^\s*step\s+lock_update\s+(\d+)\s*$} $line -> number]} {
            set lockUpdate $number
        } elseif {[regexp {^\s*step\s} $line]} {
            error "unreadable model line: $line"
        }
    }
    if {![llength $found]} {
        error "the model printed no step lines"
    }
    return [list $found $lockUpdate]
}

# The model's fine LSB from its fit line "fit_corner_lsb_ps = X"
proc loopfig::model_lsb {text} {
    if {![regexp -line {^\s*fit_corner_lsb_ps\s*=\s*(\S+)\s*$} $text -> value] || ![string is double -strict $value]} {
        error "the model printed no fine LSB"
    }
    return [expr {$value * 1e-12}]
}

# -----------------------------------------------------------------------------
# Stand-in parameters corrected against the table
# -----------------------------------------------------------------------------
# target and measured are range tables (coarse -> {fine 0, fine 31}) of the
# transistor unit and of the stand-in run at params {d0 s L}. s and L scale
# by the ratio of the local slopes, and d0 then closes the miss at fine 0 of
# the given coarse code.

proc loopfig::refit {target measured params coarse} {
    lassign [loopfig::fit_local $target $coarse] - targetS targetL
    lassign [loopfig::fit_local $measured $coarse] - measuredS measuredL
    lassign $params d0 s L
    if {$measuredS <= 0 || $measuredL <= 0 || $targetS <= 0 || $targetL <= 0} {
        error "coarse or fine step not positive at coarse $coarse"
    }
    set newS [expr {$s * $targetS / $measuredS}]
    set newL [expr {$L * $targetL / $measuredL}]
    set miss [expr {[lindex [dict get $target $coarse] 0] - [lindex [dict get $measured $coarse] 0]}]
    set newD0 [expr {$d0 + $miss - $coarse * ($newS - $s)}]
    if {$newD0 <= 0} {
        error "the stand-in needs a negative d0 at coarse $coarse"
    }
    return [list $newD0 $newS $newL]
}
