# =============================================================================
# unitdeck.tcl   Delay unit deck of the unit bench
# =============================================================================

namespace eval unitdeck {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

# Corner header and levels from deck::head, then the unit fixture that the
# model bench's unit table shares
proc unitdeck::circuit {title} {
    variable root
    set head [deck::head $title {dly_cell dly_drv} {}]
    return [join [list $head ".include [file join $root benches unit_fixture.sp]"] \n]
}

proc unitdeck::code_lines {coarse fine high} {
    set lines {}
    for {set k 0} {$k < 11} {incr k} {
        lappend lines "alter vt$k dc = [expr {$k < $coarse ? $high : 0}]"
    }
    for {set k 0} {$k < 5} {incr k} {
        lappend lines "alter vf$k dc = [expr {($fine >> $k) & 1 ? $high : 0}]"
    }
    return $lines
}

# The fixture's rising edge is taken first and the falling edge one half
# period after it. Taken from a settled line, the first edge came out up to
# 5 ps apart from the steady state at coarse 11, and with a narrower pulse
# the fine stage had not settled. The step is held to 10 ps because 20 ps
# moved the delay at coarse 11 by about 20 ps.
proc unitdeck::run_lines {tag coarse fine supply stop} {
    set half [expr {$supply / 2.0}]
    set lines [unitdeck::code_lines $coarse $fine $supply]
    lappend lines \
        "tran 2p [format %.2fn $stop] 0 10p" \
        "meas tran rise trig v(in) val=$half rise=1 targ v(out) val=$half rise=1" \
        "meas tran fall trig v(in) val=$half fall=2 targ v(out) val=$half fall=2" \
        "echo \"$tag $coarse $fine \$&rise \$&fall\"" \
        "destroy all"
    return $lines
}

# Stop time in ns: the measured falling edge enters near 2.1 ns, and the
# unit delay is estimated from the two ends of the code range with 15 % to
# spare.
proc unitdeck::stop_time {coarse fine shortest longest} {
    set share [expr {($coarse + 1.4 * $fine / 31.0) / 12.4}]
    set estimate [expr {$shortest + ($longest - $shortest) * $share}]
    return [expr {2.3 + 1.15 * $estimate / 1000.0}]
}

# Deck text: the circuit, then a control block holding body
proc unitdeck::deck {circuit body} {
    return [join [concat [list $circuit "" .control "set num_threads=1"] $body [list quit .endc .end]] \n]
}

# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
# These need deck.tcl and unitfig.tcl, which every unit bench sources.

# Writes one deck into folder, runs it and returns its log text
proc unitdeck::simulate {circuit folder name body} {
    set file [file join $folder $name.sp]
    set out [open $file w]
    puts $out [unitdeck::deck $circuit $body]
    close $out
    return [deck::run $file [file join $folder $name.log]]
}

# Slower edge at each end of the code range, from a long run at each: the
# delays that set every other code's stop time
proc unitdeck::range_ends {circuit folder supply} {
    set body {}
    foreach {coarse fine} {0 0 11 31} {
        lappend body {*}[unitdeck::run_lines delay $coarse $fine $supply 5.0]
    }
    set ends [unitfig::parse_delays [unitdeck::simulate $circuit $folder unit_ends $body] delay]
    return [list [tcl::mathfunc::max {*}[unitfig::edges $ends 0 0]] \
                 [tcl::mathfunc::max {*}[unitfig::edges $ends 11 31]]]
}

# One run for each "c,f" code, each stopped as unitdeck::stop_time gives;
# returns the delay table, which must hold every code
proc unitdeck::sweep {circuit folder name codes supply shortest longest} {
    set body {}
    foreach code $codes {
        lassign [split $code ,] coarse fine
        lappend body {*}[unitdeck::run_lines delay $coarse $fine $supply \
            [unitdeck::stop_time $coarse $fine $shortest $longest]]
    }
    set table [unitfig::parse_delays [unitdeck::simulate $circuit $folder $name $body] delay]
    foreach code $codes {
        if {![dict exists $table $code]} {
            error "$name: no delay at code $code"
        }
    }
    return $table
}
