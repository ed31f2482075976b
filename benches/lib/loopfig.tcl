# =============================================================================
# loopfig.tcl   Loop bench figures from waveforms and controller lines
# =============================================================================

namespace eval loopfig {
    # Edges at the end of each update window that give its line error,
    # because the first edges after a load may still pass through the old code
    variable settledEdges 4
}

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
# belongs to an input edge is the first one later than half a period after
# it. The reading aliases modulo T, so a lock figure takes chain_errors.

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
# Line delay through the unit ports
# -----------------------------------------------------------------------------
# ports: the edges at u1_in, u2_in, u3_in, u4_in and line_out. Each unit is
# shorter than a period, so an edge is followed from port to port by taking
# the first later edge. A line of 2T then reads 2T, where pairing the input
# edge with the first output edge after T/2 would read it as zero. A unit
# that passes no edge within a period voids the reading.
# Returns {input edge, line delay less the period} for each input edge in
# the window whose edge reaches line_out.

proc loopfig::chain_errors {ports period from to} {
    if {$period <= 0} {
        error "the period must be positive"
    }
    if {[llength $ports] < 2} {
        error "the line needs the edges of at least two ports"
    }
    set count [llength $ports]
    set indices [lrepeat $count 0]
    set pairs {}
    foreach edge [lindex $ports 0] {
        if {$edge < $from || $edge > $to} {
            continue
        }
        set at $edge
        set reached 1
        for {set k 1} {$k < $count} {incr k} {
            set edges [lindex $ports $k]
            set index [lindex $indices $k]
            while {$index < [llength $edges] && [lindex $edges $index] <= $at} {
                incr index
            }
            lset indices $k $index
            if {$index >= [llength $edges]} {
                set reached 0
                break
            }
            set next [lindex $edges $index]
            if {$next - $at >= $period} {
                error "unit $k passed no edge within a period of [format %.4g $at] s"
            }
            set at $next
        }
        if {!$reached} {
            break
        }
        lappend pairs [list $edge [expr {$at - $edge - $period}]]
    }
    return $pairs
}

proc loopfig::pair_values {pairs} {
    return [lmap pair $pairs {lindex $pair 1}]
}

# -----------------------------------------------------------------------------
# Line pass results of one code
# -----------------------------------------------------------------------------
# The line pass prints "line_C_F_I = delay" (u1_in to line_out, rising),
# "pd_C_F_I = level" and "pdin_C_F_I = skew" (that line edge at pd_d less
# the next reference edge at pd_clk) for edges I from 0 to count - 1 at
# coarse C, fine F. Returns {mean line delay less the period, detector
# samples, mean detector input skew}.

proc loopfig::line_pass_code {text coarse fine period count} {
    if {$period <= 0} {
        error "the period must be positive"
    }
    set errors {}
    set samples {}
    set inputs {}
    for {set i 0} {$i < $count} {incr i} {
        if {![regexp -line "^line_${coarse}_${fine}_$i\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
            error "no line delay at coarse $coarse, fine $fine, edge $i"
        }
        lappend errors [expr {$value - $period}]
        if {![regexp -line "^pd_${coarse}_${fine}_$i\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
            error "no detector sample at coarse $coarse, fine $fine, edge $i"
        }
        lappend samples $value
        if {![regexp -line "^pdin_${coarse}_${fine}_$i\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
            error "no detector input skew at coarse $coarse, fine $fine, edge $i"
        }
        lappend inputs $value
    }
    return [list [loopfig::mean $errors] $samples [loopfig::mean $inputs]]
}

# -----------------------------------------------------------------------------
# Static phase error over the dither pair
# -----------------------------------------------------------------------------
# In lock the controller alternates between the two adjacent fine codes
# across the detector's decision, so the error over the dither is the plain
# mean of the two codes' errors. values is keyed by fine code.

proc loopfig::pair_mean {values low high} {
    if {![string is integer -strict $low] || ![string is integer -strict $high] || $high != $low + 1} {
        error "fine codes $low and $high are not an adjacent pair"
    }
    foreach fine [list $low $high] {
        if {![dict exists $values $fine] || ![string is double -strict [dict get $values $fine]]} {
            error "no value at fine $fine"
        }
    }
    return [expr {([dict get $values $low] + [dict get $values $high]) / 2.0}]
}

# -----------------------------------------------------------------------------
# Lock at one period
# -----------------------------------------------------------------------------
# A lock counts only at one period: a line within limit of T over the
# locked updates, and a search that never reached the failed state (7).
# lineError is the true line delay less T, or empty when there is none.
# Returns {locked updates, reason}; the count is 0 with a reason otherwise.

proc loopfig::lock_verdict {updates lineError limit} {
    if {![llength $updates]} {
        return [list 0 "the controller made no update"]
    }
    foreach update $updates {
        if {[dict get $update state] == 7} {
            return [list 0 "the search failed (state 7) at update [dict get $update number]"]
        }
    }
    set count [loopfig::locked_updates $updates]
    if {!$count} {
        return [list 0 "lock is low at the last update"]
    }
    if {$lineError eq {} || ![string is double -strict $lineError]} {
        return [list 0 "no line delay over the locked updates"]
    }
    if {abs($lineError) > $limit} {
        return [list 0 [format "the locked line is %.1f ps from one period" [expr {$lineError * 1e12}]]]
    }
    return [list $count {}]
}

# The lock figure of a run from its waveform table: the true line error on
# rising edges from the edges at the unit ports (v(PORT) columns) between
# from and to, and the verdict on it. Returns {locked updates, reason, line
# error or empty}.
proc loopfig::run_lock {columns ports half period from to updates limit} {
    set times [dict get $columns time]
    set edges [lmap node $ports {loopfig::crossings $times [dict get $columns v($node)] $half rise}]
    set pairs [loopfig::chain_errors $edges $period $from $to]
    set lineError [expr {[llength $pairs] ? [loopfig::mean [loopfig::pair_values $pairs]] : {}}]
    return [concat [loopfig::lock_verdict $updates $lineError $limit] [list $lineError]]
}

# -----------------------------------------------------------------------------
# Codes of the static error window
# -----------------------------------------------------------------------------
# The window restarts at every carry (a change of coarse code) and opens at
# the first reversal of the fine code after it, so neither the approach nor
# a walk back after a carry is averaged in. It holds the last count updates,
# each with lock high. held is the code before the first update. Each update
# holds its code for one update period, so a code's share of the window is
# its share of the time.

proc loopfig::lock_window {updates held count} {
    if {$count < 1 || [llength $updates] < $count} {
        error "the window needs $count updates, the run gave [llength $updates]"
    }
    lassign $held coarse fine
    set direction 0
    set opened {}
    set index 0
    foreach update $updates {
        set nextCoarse [dict get $update coarse]
        set nextFine [dict get $update fine]
        if {$nextCoarse != $coarse} {
            set direction 0
            set opened {}
        } elseif {$nextFine != $fine} {
            set move [expr {$nextFine > $fine ? 1 : -1}]
            if {$direction != 0 && $move != $direction && $opened eq {}} {
                set opened $index
            }
            set direction $move
        }
        set coarse $nextCoarse
        set fine $nextFine
        incr index
    }
    if {$opened eq {}} {
        error "the fine code never reversed after the last carry or the start"
    }
    set first [expr {[llength $updates] - $count}]
    if {$first < $opened} {
        set reversal [dict get [lindex $updates $opened] number]
        error "only [expr {[llength $updates] - $opened}] updates follow the first reversal (update $reversal) after the last carry, not $count"
    }
    set codes {}
    foreach update [lrange $updates $first end] {
        if {![dict get $update lock]} {
            error "lock is low at update [dict get $update number], inside the last $count"
        }
        lappend codes [list [dict get $update coarse] [dict get $update fine]]
    }
    return $codes
}

# Mean of errors (dict of "coarse fine" -> error) over a list of codes
proc loopfig::code_mean {codes errors} {
    if {![llength $codes]} {
        error "no codes to average"
    }
    set values {}
    foreach code $codes {
        set key [join $code { }]
        if {![dict exists $errors $key]} {
            error "no line error at coarse [lindex $code 0], fine [lindex $code 1]"
        }
        lappend values [dict get $errors $key]
    }
    return [loopfig::mean $values]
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
# Unit fixture against the line: line delay less four fixture units
# -----------------------------------------------------------------------------
# lines and units map a code {coarse fine} to the rising delay of the line
# of four and of the fixture's unit, in seconds. Returns the difference
# farthest from zero and the difference at each code.

proc loopfig::fixture_line {lines units codes} {
    if {![llength $codes]} {
        error "no shared codes"
    }
    set each [dict create]
    foreach code $codes {
        foreach {what table} [list "line pass" $lines "fixture" $units] {
            if {![dict exists $table $code]} {
                error "the $what has no delay at coarse [lindex $code 0], fine [lindex $code 1]"
            }
            set value [dict get $table $code]
            if {![string is double -strict $value] || $value <= 0} {
                error "the $what delay at coarse [lindex $code 0], fine [lindex $code 1] is '$value'"
            }
        }
        dict set each $code [expr {[dict get $lines $code] - 4 * [dict get $units $code]}]
    }
    return [list [loopfig::largest [dict values $each]] $each]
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
# the last settledEdges line errors before that change, or of every one in a
# shorter window, is its error, the same rule as the behavioural model's.
# edgeErrors holds {input edge, error} pairs.

proc loopfig::update_errors {updates held applies edgeErrors end} {
    variable settledEdges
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
        lappend found [loopfig::mean [lrange $window end-[expr {$settledEdges - 1}] end]]
    }
    return $found
}

# -----------------------------------------------------------------------------
# End of the approach after a phase step
# -----------------------------------------------------------------------------
# Errors after each update, from the held code: the approach ends at the
# first update whose error has changed sign (included), or at the last one
# before a correction in the other direction. A detector offset can hold
# the dither on one side of zero, and the reversal then ends the approach.
# Returns the number of errors in the approach.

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

# Model lines: "step update N coarse C fine F error_ps X", numbered from 0
# (the held code) without gaps, where C and F are the code in force after
# update N, and "step lock_update N". Returns {errors lockUpdate codes}.
proc loopfig::model_steps {text} {
    set found {}
    set codes {}
    set lockUpdate {}
    foreach line [split $text "\n"] {
        if {[regexp {^\s*step\s+update\s+(\d+)\s+coarse\s+(\d+)\s+fine\s+(\d+)\s+error_ps\s+(\S+)\s*$} \
                $line -> number coarse fine value]} {
            lappend codes [list $coarse $fine]
        } elseif {[regexp {^\s*step\s+lock_update\s+(\d+)\s*$} $line -> number]} {
            set lockUpdate $number
            continue
        } elseif {[regexp {^\s*step\s} $line]} {
            error "unreadable model line: $line"
        } else {
            continue
        }
        if {$number != [llength $found] || ![string is double -strict $value]} {
            error "unreadable or out of order model line: $line"
        }
        lappend found [expr {$value * 1e-12}]
    }
    if {![llength $found]} {
        error "the model printed no step lines"
    }
    return [list $found $lockUpdate $codes]
}

# -----------------------------------------------------------------------------
# Model against the transistor line
# -----------------------------------------------------------------------------
# The model's error after each update, from the held code to the end of its
# approach, against the transistor line's error at the model's code (dict of
# "coarse fine" -> error). Returns {largest difference as a share of the
# step in percent, updates compared}.

proc loopfig::approach_codes {modelErrors modelCodes} {
    if {![llength $modelCodes]} {
        error "the model printed no codes with its errors"
    }
    if {[llength $modelCodes] != [llength $modelErrors]} {
        error "the model printed [llength $modelCodes] codes for [llength $modelErrors] errors"
    }
    return [lrange $modelCodes 0 [expr {[loopfig::approach $modelErrors] - 1}]]
}

proc loopfig::model_agreement {modelErrors modelCodes lineErrors step} {
    if {$step <= 0} {
        error "the phase step must be positive"
    }
    set codes [loopfig::approach_codes $modelErrors $modelCodes]
    set worst 0.0
    foreach code $codes model [lrange $modelErrors 0 [expr {[llength $codes] - 1}]] {
        set key [join $code { }]
        if {![dict exists $lineErrors $key]} {
            error "no transistor line error at the model's code $key"
        }
        set line [dict get $lineErrors $key]
        if {![string is double -strict $line] || ![string is double -strict $model]} {
            error "garbled error at code $key"
        }
        set worst [expr {max($worst, abs($model - $line))}]
    }
    return [list [expr {100.0 * $worst / $step}] [llength $codes]]
}

# The model's four-unit delay change from one fine code to another, from its
# fitted bit weights ("fit_corner_weightK_ps = X")
proc loopfig::model_fine_step {text from to} {
    set change 0.0
    for {set bit 0} {$bit < 5} {incr bit} {
        if {![regexp -line "^\\s*fit_corner_weight${bit}_ps\\s*=\\s*(\\S+)\\s*\$" $text -> value]
                || ![string is double -strict $value]} {
            error "the model printed no weight for fine bit $bit"
        }
        set change [expr {$change + ((($to >> $bit) & 1) - (($from >> $bit) & 1)) * $value * 1e-12}]
    }
    return [expr {4 * $change}]
}

# -----------------------------------------------------------------------------
# Fine bit weights by least squares
# -----------------------------------------------------------------------------
# The five fine loads do not add exactly, so each bit's weight is fitted to
# the delays of single bits and runs of bits at one coarse code. delays: dict
# of fine code -> delay, fine 0 included. Returns {weights largest residual}.

proc loopfig::bit_weights {delays} {
    if {![dict exists $delays 0]} {
        error "the fine table needs fine 0"
    }
    set base [dict get $delays 0]
    set normal [lrepeat 5 [lrepeat 5 0.0]]
    set right [lrepeat 5 0.0]
    set rows {}
    dict for {fine delay} $delays {
        if {![string is integer -strict $fine] || $fine < 0 || $fine > 31 || ![string is double -strict $delay]} {
            error "garbled fine table entry '$fine' '$delay'"
        }
        if {$fine == 0} {
            continue
        }
        set bits {}
        for {set bit 0} {$bit < 5} {incr bit} {
            lappend bits [expr {($fine >> $bit) & 1}]
        }
        set added [expr {$delay - $base}]
        lappend rows [list $bits $added]
        for {set i 0} {$i < 5} {incr i} {
            lset right $i [expr {[lindex $right $i] + [lindex $bits $i] * $added}]
            for {set j 0} {$j < 5} {incr j} {
                lset normal $i $j [expr {[lindex $normal $i $j] + [lindex $bits $i] * [lindex $bits $j]}]
            }
        }
    }

    # Gaussian elimination with partial pivoting
    for {set column 0} {$column < 5} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < 5} {incr row} {
            if {abs([lindex $normal $row $column]) > abs([lindex $normal $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $normal $pivot $column]) < 1e-9} {
            error "the fine codes do not fix the weight of bit $column"
        }
        if {$pivot != $column} {
            set swap [lindex $normal $pivot]
            lset normal $pivot [lindex $normal $column]
            lset normal $column $swap
            set swap [lindex $right $pivot]
            lset right $pivot [lindex $right $column]
            lset right $column $swap
        }
        for {set row 0} {$row < 5} {incr row} {
            if {$row == $column} {
                continue
            }
            set factor [expr {[lindex $normal $row $column] / [lindex $normal $column $column]}]
            for {set j $column} {$j < 5} {incr j} {
                lset normal $row $j [expr {[lindex $normal $row $j] - $factor * [lindex $normal $column $j]}]
            }
            lset right $row [expr {[lindex $right $row] - $factor * [lindex $right $column]}]
        }
    }
    set weights {}
    for {set i 0} {$i < 5} {incr i} {
        lappend weights [expr {[lindex $right $i] / [lindex $normal $i $i]}]
    }

    set residual 0.0
    foreach row $rows {
        lassign $row bits added
        set fitted 0.0
        foreach bit $bits weight $weights {
            set fitted [expr {$fitted + $bit * $weight}]
        }
        set residual [expr {max($residual, abs($added - $fitted))}]
    }
    return [list $weights $residual]
}

# -----------------------------------------------------------------------------
# Stand-in parameters corrected against the table
# -----------------------------------------------------------------------------
# target and measured are range tables (coarse -> {fine 0, fine 31}) of the
# transistor unit and of the stand-in run at params {d0 s weights}. s and
# the weights scale by the ratio of the local coarse and fine ranges, and d0
# then closes the miss at fine 0 of the given coarse code.

proc loopfig::refit {target measured params coarse} {
    lassign [loopfig::fit_local $target $coarse] - targetS targetL
    lassign [loopfig::fit_local $measured $coarse] - measuredS measuredL
    lassign $params d0 s weights
    if {[llength $weights] != 5} {
        error "the stand-in needs five fine weights"
    }
    if {$measuredS <= 0 || $measuredL <= 0 || $targetS <= 0 || $targetL <= 0} {
        error "coarse or fine step not positive at coarse $coarse"
    }
    set newS [expr {$s * $targetS / $measuredS}]
    set newWeights [lmap weight $weights {expr {$weight * $targetL / $measuredL}}]
    set miss [expr {[lindex [dict get $target $coarse] 0] - [lindex [dict get $measured $coarse] 0]}]
    set newD0 [expr {$d0 + $miss - $coarse * ($newS - $s)}]
    if {$newD0 <= 0} {
        error "the stand-in needs a negative d0 at coarse $coarse"
    }
    return [list $newD0 $newS $newWeights]
}
