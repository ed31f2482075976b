# =============================================================================
# deck.tcl   Deck writing and ngspice runs for the command benches
# =============================================================================

namespace eval deck {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

# Title, corner header and netlist from signoff, then the project's levels.
# Blocks come from circuits/ (transistors) or model/ (behavioural stand-ins).
proc deck::head {title circuits models} {
    global env
    variable root
    set lines [list $title ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)"]
    foreach block $circuits {
        lappend lines ".include [file join $root circuits $block.sp]"
    }
    foreach block $models {
        lappend lines ".include [file join $root model $block.sp]"
    }
    lappend lines ".option method=trap noinit"
    return [join $lines "\n"]
}

# Runs a deck, keeps its log, and passes controller update lines on as they
# come. Any error line, a crash or a non-zero exit raises an error.
proc deck::run {deck log {progress {}}} {
    set pipe [open "|stdbuf -oL ngspice -b $deck 2>@1" r]
    set text ""
    set out [open $log w]
    set report {}
    if {$progress ne {}} {
        set report [open $progress a]
    }
    while {[gets $pipe line] >= 0} {
        puts $out $line
        append text $line "\n"
        if {$report ne {} && [string match "update *" $line]} {
            puts $report $line
            flush $report
        }
    }
    close $out
    if {$report ne {}} {
        close $report
    }
    set crashed [catch {close $pipe}]
    if {[regexp -line {^.*(Error|error:|Timestep too small|aborted).*$} $text found]} {
        error "ngspice reported a fault in $deck: [string trim $found] (see $log)"
    }
    if {$crashed} {
        error "ngspice failed on $deck: see $log"
    }
    return $text
}

# Writes and runs a deck whose tran line holds @MAXSTEP@, with each largest
# step in turn. Only a time step that ngspice finds too small moves on to the
# next one, because that failure depends on where the steps fall.
proc deck::run_steps {deck text log progress maxima} {
    foreach maximum $maxima {
        set file [open $deck w]
        puts -nonewline $file [string map [list @MAXSTEP@ [format %.6g $maximum]] $text]
        close $file
        if {![catch {deck::run $deck $log $progress} result]} {
            return $result
        }
        if {![string match "*Timestep too small*" $result]} {
            error $result
        }
    }
    error $result
}

# Supply, source resistance and pad load of ck and dqs, the dqs90 load and
# upd_ok high
proc deck::core_sources {} {
    return [join {
        "Vdd vdd 0 {vdd}"
        "Rck ck_source ck 50"
        "Rdqs dqs_source dqs 50"
        "Cpad_ck ck 0 200f"
        "Cpad_dqs dqs 0 200f"
        "Cdqs90 dqs90 0 200f"
        "Vupd upd_ok 0 {vdd}"
    } "\n"]
}

proc deck::level {bit} {
    return [expr {$bit ? {{vdd}} : 0}]
}

proc deck::pwl {name node times levels} {
    set points {}
    foreach time $times value $levels {
        lappend points [format %.6g $time] $value
    }
    return "$name $node 0 pwl([join $points { }])"
}

# Clock edges from start to end, none from stop to restart
proc deck::clock {period edge start stop restart end} {
    set points [list 0 0]
    set cycles [expr {int(($end - $start) / $period + 1e-6)}]
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set time [expr {$start + $cycle * $period}]
        if {$time >= $stop && $time < $restart} {
            continue
        }
        set high [expr {$time + $period / 2}]
        lappend points [format %.6g $time] 0 [format %.6g [expr {$time + $edge}]] {{vdd}}
        lappend points [format %.6g $high] {{vdd}} [format %.6g [expr {$high + $edge}]] 0
    }
    return $points
}

# Code pins: thermometer t0..t10, then fine f0..f4
proc deck::code_nodes {prefix} {
    set nodes {}
    for {set k 0} {$k < 11} {incr k} {
        lappend nodes ${prefix}t$k
    }
    for {set k 0} {$k < 5} {incr k} {
        lappend nodes ${prefix}f$k
    }
    return $nodes
}

proc deck::code_bits {coarse fine} {
    if {$coarse < 0 || $coarse > 11 || $fine < 0 || $fine > 31} {
        error "code ($coarse, $fine) is outside coarse 0 to 11, fine 0 to 31"
    }
    set bits {}
    for {set k 0} {$k < 11} {incr k} {
        lappend bits [expr {$k < $coarse}]
    }
    for {set k 0} {$k < 5} {incr k} {
        lappend bits [expr {($fine >> $k) & 1}]
    }
    return $bits
}
