# =============================================================================
# deck.tcl   Deck writing and ngspice runs for the command benches
# =============================================================================

source [file join [file dirname [file normalize [info script]]] wirecap.tcl]

namespace eval deck {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # Whole-core decks take about 2.8 GB each, so no more than four run at
    # once on the machine, whichever bench or copy of the project runs them.
    variable core_slots  4
    variable core_rounds 2160
    variable core_wait   5000
    variable core_folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] carryoverdll-core]
}

# Title, corner header and netlist from signoff, then the project's levels.
# Blocks come from circuits/ (transistors) or model/ (behavioural stand-ins).
# Options such as klu go on their own .option line; KLU suits large
# transients and must stay out of .noise decks.
proc deck::head {title circuits models {options {}}} {
    global env
    variable root
    deck::check_temperature $env(SIGNOFF_HEADER)
    set lines [list $title ".include $env(SIGNOFF_HEADER)" ".include [deck::netlist]"]
    lappend lines ".include [file join $root circuits wires.sp]"
    foreach block $circuits {
        lappend lines ".include [file join $root circuits $block.sp]"
    }
    foreach block $models {
        lappend lines ".include [file join $root model $block.sp]"
    }
    lappend lines ".option method=trap noinit"
    if {[llength $options]} {
        lappend lines ".option [join $options { }]"
    }
    return [join $lines "\n"]
}

# signoff's netlist with its extracted wiring scaled to the corner's
# wire_cap, written into the run folder
proc deck::netlist {} {
    global env
    foreach name {SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_HEADER} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    set factor [wirecap::factor]
    wirecap::check_header $env(SIGNOFF_HEADER) $factor
    set path [file join $env(SIGNOFF_DIR) cells_wire_cap.spice]
    wirecap::write $env(SIGNOFF_NETLIST) $path $factor
    return $path
}

# The run's temperature is SIGNOFF_TEMP, which a row's at can move away
# from the corner's own, so the header must set exactly that temperature.
proc deck::check_temperature {header} {
    global env
    if {![info exists env(SIGNOFF_TEMP)] || ![string is double -strict $env(SIGNOFF_TEMP)]} {
        error "SIGNOFF_TEMP is not set to a number"
    }
    if {[catch {open $header} file]} {
        error "no corner header at $header"
    }
    set text [read $file]
    close $file
    set found [regexp -all -inline -line {^\s*\.temp\s+(\S+)\s*$} $text]
    if {[llength $found] != 2 || ![string is double -strict [lindex $found 1]]} {
        error "the corner header $header must set .temp once"
    }
    if {abs([lindex $found 1] - $env(SIGNOFF_TEMP)) > 1e-9} {
        error "the corner header sets .temp [lindex $found 1], SIGNOFF_TEMP is $env(SIGNOFF_TEMP)"
    }
}

# Runs a deck, keeps its log, and passes controller update lines on as they
# come. Any error line, a crash or a non-zero exit raises an error, except
# the failure of a measure named in mayFail, which leaves its line out.
# ngspice runs in the deck's own folder, because a BSIM4 run can write
# bsim4v5.out into its working folder.
proc deck::run {deck log {progress {}} {mayFail {}}} {
    if {![file readable $deck]} {
        error "no deck at $deck"
    }
    set deck [file normalize $deck]
    set script {cd "$(dirname "$1")" && exec stdbuf -oL ngspice -b "$1"}
    set pipe [open [list |sh -c $script run $deck 2>@1] r]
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
    return [deck::check $deck $log $text $crashed $mayFail]
}

# Any error line of a log, or a crash, raises an error; returns the text
proc deck::check {deck log text crashed mayFail} {
    foreach line [split $text "\n"] {
        if {[deck::expected_failure $line $mayFail]} {
            continue
        }
        if {[regexp {Error|error:|Timestep too small|aborted} $line]} {
            error "ngspice reported a fault in $deck: [string trim $line] (see $log)"
        }
    }
    if {$crashed} {
        error "ngspice failed on $deck: see $log"
    }
    return $text
}

# deck::run in two halves, so that a bench can run other decks while a
# long one runs: start returns a handle at once, finish waits for the run
# and checks it as deck::run does. The run writes its log itself, and its
# controller update lines go to the progress file as they come. The handle's
# pipe carries only ngspice's exit status, so nothing fills while it runs.
proc deck::start {deck log {progress {}}} {
    if {![file readable $deck]} {
        error "no deck at $deck"
    }
    set deck [file normalize $deck]
    set log [file normalize $log]
    set sink [expr {$progress eq {} ? "/dev/null" : [file normalize $progress]}]
    set script {cd "$(dirname "$1")" || exit 1; stdbuf -oL ngspice -b "$1" 2>&1 | tee "$2" | grep --line-buffered '^update ' >> "$3"; echo "${PIPESTATUS[0]}"}
    set pipe [open [list |bash -c $script run $deck $log $sink] r]
    return [list $pipe $deck $log]
}

proc deck::finish {handle {mayFail {}}} {
    lassign $handle pipe deck log
    set status [gets $pipe]
    catch {close $pipe}
    if {[catch {open $log} file]} {
        error "ngspice left no log for $deck at $log"
    }
    set text [read $file]
    close $file
    set crashed [expr {![string is integer -strict $status] || $status != 0}]
    return [deck::check $deck $log $text $crashed $mayFail]
}

# ngspice reports a failed measure on two lines, "Error: measure  NAME ..."
# and " meas ... NAME ... failed!"
proc deck::expected_failure {line names} {
    foreach name $names {
        if {[regexp "^Error: measure\\s+$name\\s" $line]
                || [regexp "^\\s*\\.?meas\\S*\\s+\\S+\\s+$name\\s.*failed!\\s*$" $line]} {
            return 1
        }
    }
    return 0
}

# Runs a deck file whose tran line holds @MAXSTEP@, with each largest step in
# turn, and leaves the deck that ran in its place. Only a time step that
# ngspice finds too small moves on to the next one, because that failure
# depends on where the steps fall.
proc deck::run_steps {deck log progress maxima {mayFail {}}} {
    set text [deck::template $deck $maxima]
    foreach maximum $maxima {
        deck::place_step $deck $text $maximum
        if {![catch {deck::run $deck $log $progress $mayFail} result]} {
            return $result
        }
        if {![string match "*Timestep too small*" $result]} {
            error $result
        }
    }
    error $result
}

# A deck file's text with @MAXSTEP@ in it
proc deck::template {deck maxima} {
    set file [open $deck]
    set text [read $file]
    close $file
    if {[string first @MAXSTEP@ $text] < 0} {
        error "$deck holds no @MAXSTEP@"
    }
    if {![llength $maxima]} {
        error "no step limits for $deck"
    }
    return $text
}

proc deck::place_step {deck text maximum} {
    set file [open $deck w]
    puts -nonewline $file [string map [list @MAXSTEP@ [format %.6g $maximum]] $text]
    close $file
}

# Ends a run started in the background, for a bench that stops early: the
# shell's children (ngspice and its pipe) and then the shell
proc deck::stop {handle} {
    set pipe [lindex $handle 0]
    if {[catch {pid $pipe} shells]} {
        return
    }
    foreach shell $shells {
        catch {exec pkill -TERM -P $shell}
        catch {exec kill -TERM $shell}
    }
    catch {close $pipe}
}

# run_steps in two halves, as deck::start and deck::finish: the first step
# limit runs in the background, and a time step too small there runs the
# others in turn when finish is called.
proc deck::start_steps {deck log progress maxima} {
    set text [deck::template $deck $maxima]
    deck::place_step $deck $text [lindex $maxima 0]
    return [list [deck::start $deck $log $progress] $text $progress [lrange $maxima 1 end]]
}

proc deck::finish_steps {handle {mayFail {}}} {
    lassign $handle run text progress others
    if {![catch {deck::finish $run $mayFail} result]} {
        return $result
    }
    if {![string match "*Timestep too small*" $result] || ![llength $others]} {
        error $result
    }
    lassign $run pipe deck log
    set file [open $deck w]
    puts -nonewline $file $text
    close $file
    return [deck::run_steps $deck $log $progress $others $mayFail]
}

# A slot is a lock file held by a flock child for as long as its pipe is
# open. The wait is bounded by a count of rounds.
proc deck::take_slot {} {
    variable core_slots
    variable core_rounds
    variable core_wait
    variable core_folder
    file mkdir $core_folder
    for {set round 0} {$round < $core_rounds} {incr round} {
        for {set k 0} {$k < $core_slots} {incr k} {
            set lock [file join $core_folder slot.$k]
            set pipe [open [list |flock -n $lock sh -c {echo taken; exec cat}] r+]
            if {[gets $pipe line] >= 0 && $line eq "taken"} {
                return $pipe
            }
            catch {close $pipe}
        }
        after $core_wait
    }
    error "no whole-core slot came free in $core_rounds rounds"
}

proc deck::give_slot {slot} {
    catch {close $slot}
}

# run_steps for a deck of the whole transistor core
proc deck::run_core {deck log progress maxima {mayFail {}}} {
    set slot [deck::take_slot]
    set failed [catch {deck::run_steps $deck $log $progress $maxima $mayFail} result]
    deck::give_slot $slot
    if {$failed} {
        error $result
    }
    return $result
}

# Step limit of a transient that yields picoseconds: 10 ps or T/200
proc deck::step_limit {period} {
    return [expr {min(10e-12, $period / 200.0)}]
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

# The controller's carry step at reset, read from the RTL
proc deck::k_reset {} {
    variable root
    set path [file join $root rtl dll_ctrl.sv]
    set file [open $path]
    set text [read $file]
    close $file
    if {![regexp {K_RESET\s*=\s*5'd(\d+)\s*;} $text -> value]} {
        error "no K_RESET in $path"
    }
    return $value
}

# Apply as the controller gives it: high for one controller cycle (eight
# input periods) from each code change. Returns {times levels} for deck::pwl.
proc deck::apply_pulses {changes period edge} {
    set times {0}
    set levels {0}
    foreach change $changes {
        set close [expr {$change + 8 * $period}]
        lappend times $change [expr {$change + $edge}] $close [expr {$close + $edge}]
        lappend levels 0 {{vdd}} {{vdd}} 0
    }
    return [list $times $levels]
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

# -----------------------------------------------------------------------------
# CPU of a bench
# -----------------------------------------------------------------------------
# User and system time of this process and of every child it has waited
# for, ngspice runs among them, from a /proc/PID/stat line. The command name
# in parentheses may hold spaces, so the fields are counted after its end.

proc deck::stat_cpu {line ticks} {
    set end [string last ")" $line]
    if {$end < 0} {
        error "garbled process status line: '$line'"
    }
    set fields [regexp -all -inline {\S+} [string range $line [expr {$end + 1}] end]]
    if {[llength $fields] < 15} {
        error "process status line has [llength $fields] fields after the name"
    }
    set total 0
    foreach field [lrange $fields 11 14] {
        if {![string is wideinteger -strict $field] || $field < 0} {
            error "garbled time field '$field' in the process status line"
        }
        incr total $field
    }
    if {![string is integer -strict $ticks] || $ticks <= 0} {
        error "clock ticks must be a positive integer, not '$ticks'"
    }
    return [expr {double($total) / $ticks}]
}

proc deck::process_cpu {} {
    set file [open /proc/self/stat]
    set line [gets $file]
    close $file
    return [deck::stat_cpu $line [exec getconf CLK_TCK]]
}
