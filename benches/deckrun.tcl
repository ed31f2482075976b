#!/usr/bin/env tclsh
# =============================================================================
# deckrun.tcl   Plain bench deck run on the corner's wiring
# =============================================================================
# A deck cannot scale the capacitors of the netlist that signoff supplies,
# so a deck that holds the extracted unit runs through here as a command
# bench: the corner header, the netlist scaled by wire_cap and the wire
# estimates go in place of signoff's own lines, and every figure that the
# deck echoes as "name = number" is printed.
#   tclsh benches/deckrun.tcl benches/DECK.sp

set here [file dirname [file normalize [info script]]]
source [file join $here lib deck.tcl]

namespace eval deckrun {}

# Relative .include and .lib paths are taken from the deck's own folder,
# because the run deck sits in the run folder.
proc deckrun::text {deck head} {
    if {[catch {open $deck} file]} {
        error "no deck at $deck"
    }
    set lines [split [read $file] "\n"]
    close $file
    set folder [file dirname [file normalize $deck]]
    set body {}
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^(\s*\.(?:include|inc|lib)\s+)(\S+)(.*)$} $line -> keyword path rest]} {
            set path [string trim $path {"'}]
            if {[file pathtype $path] eq "relative"} {
                set line "$keyword[file normalize [file join $folder $path]]$rest"
            }
        }
        lappend body $line
    }
    if {[string trim [lindex $lines 0]] eq ""} {
        error "$deck has no title line"
    }
    return [join [concat [list $head] $body] "\n"]
}

# Subcircuits that signoff's netlist holds as extracted layout
proc deckrun::extracted_cells {netlist} {
    return [lmap {all name} [regexp -all -inline -line {^\*\s*(\S+), extracted by Magic} $netlist] {set name}]
}

# A probe into an extracted instance names its flattened net: Magic joins
# the schematic's levels with underscores, so v(xdut.xfine.mid) becomes
# v(xdut.xfine_mid). Probes into schematic instances stay as written.
proc deckrun::probes {text cells} {
    set instances {}
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] > 2 && [string match -nocase x* [lindex $words 0]]
                && [lindex $words end] in $cells} {
            lappend instances [string tolower [lindex $words 0]]
        }
    }
    set out {}
    set start 0
    foreach {match instanceAt pathAt} [regexp -all -inline -indices -nocase {v\((x[a-z0-9_]*)\.([a-z0-9_.]+)\)} $text] {
        lassign $match from to
        set probe [string range $text $from $to]
        regexp -nocase {^v\((x[a-z0-9_]*)\.([a-z0-9_.]+)\)$} $probe -> instance path
        if {[string tolower $instance] in $instances} {
            set probe "v($instance.[string map {. _} $path])"
        }
        append out [string range $text $start [expr {$from - 1}]] $probe
        set start [expr {$to + 1}]
    }
    append out [string range $text $start end]
    return $out
}

# The figures a deck echoes, a line each; a value that is not a number is
# an error, because the row would otherwise go without its figure.
proc deckrun::figures {text} {
    set figures {}
    foreach line [split $text "\n"] {
        if {![regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]} {
            continue
        }
        if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
            error "figure $name is '$value', not a number"
        }
        lappend figures $name $value
    }
    if {![llength $figures]} {
        error "the deck printed no figure"
    }
    return $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh benches/deckrun.tcl DECK"
        exit 2
    }
    set deck [lindex $argv 0]
    if {[catch {
        set title [gets [set file [open $deck]]]
        close $file
        set run [file join $env(SIGNOFF_DIR) [file rootname [file tail $deck]].sp]
        set file [open $env(SIGNOFF_NETLIST)]
        set cells [deckrun::extracted_cells [read $file]]
        close $file
        set out [open $run w]
        puts $out [deckrun::probes [deckrun::text $deck [deck::head $title {} {}]] $cells]
        close $out
        set log [deck::run $run [file join $env(SIGNOFF_DIR) [file rootname [file tail $deck]].log]]
        foreach {name value} [deckrun::figures $log] {
            puts "$name = $value"
        }
    } message]} {
        puts stderr "deckrun.tcl: $message"
        exit 1
    }
    # whole bench, the ngspice run included
    puts [format "process_cpu_s = %.1f" [deck::process_cpu]]
}
