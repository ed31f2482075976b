# =============================================================================
# unitdeck.tcl   Delay unit deck of the unit bench
# =============================================================================

source [file join [file dirname [file normalize [info script]]] unitparts.tcl]

namespace eval unitdeck {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

# Corner header and levels from deck::head with KLU and without the plain
# Newton start, which fails at every code before gmin stepping (together a
# quarter less CPU than Sparse with it, and the same delays to the printed
# digit on 20 codes at tt, -40 C), the neighbour parts cut from the scaled
# netlist, then the unit fixture that the model bench's unit table shares
proc unitdeck::circuit {title} {
    variable root
    set head [deck::head $title {dly_cell0 dly_fine rt_clock} {} {klu noopiter}]
    set path [deck::netlist]
    if {[catch {open $path} file]} {
        error "no scaled netlist at $path"
    }
    set netlist [read $file]
    close $file
    set parts [unitparts::text $netlist]
    return [join [list $head $parts ".include [file join $root benches unit_fixture.sp]"] \n]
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

# Stop time in ns. The measured falling edge enters about 2 ns plus one
# delay of the previous unit, which runs at coarse 0 and the same fine code.
# Each delay is estimated from the two ends of the code range, and the unit
# under test's with 15 % to spare.
proc unitdeck::stop_time {coarse fine shortest longest} {
    set previous [unitdeck::estimate 0 $fine $shortest $longest]
    set estimate [unitdeck::estimate $coarse $fine $shortest $longest]
    return [expr {2.1 + ($previous + 1.15 * $estimate) / 1000.0}]
}

proc unitdeck::estimate {coarse fine shortest longest} {
    set share [expr {($coarse + 1.4 * $fine / 31.0) / 12.4}]
    return [expr {$shortest + ($longest - $shortest) * $share}]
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
# delays that set every other code's stop time. At ss, 125 C the falling
# edge of coarse 11, fine 31 leaves the unit near 5.2 ns.
proc unitdeck::range_ends {circuit folder supply} {
    set body {}
    foreach {coarse fine} {0 0 11 31} {
        lappend body {*}[unitdeck::run_lines delay $coarse $fine $supply 6.0]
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

# Both edges of every code of a table, in code order, as CSV
proc unitdeck::write_table {path table} {
    set out [open $path w]
    puts $out "coarse,fine,rise_ps,fall_ps"
    foreach code [lsort -command unitfig::order [dict keys $table]] {
        lassign [split $code ,] c f
        lassign [dict get $table $code] rise fall
        puts $out [format "%d,%d,%.2f,%.2f" $c $f $rise $fall]
    }
    close $out
}
