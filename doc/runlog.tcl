# =============================================================================
# runlog.tcl   Figures of a bench's run log, for the doc tables
# =============================================================================

namespace eval runlog {}

# Every "name = value" line of a command bench's log
proc runlog::figures {path} {
    if {[catch {open $path} file]} {
        error "no bench log at $path"
    }
    set found [dict create]
    while {[gets $file line] >= 0} {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set found $name $value
        }
    }
    close $file
    return $found
}

proc runlog::value {figures name} {
    if {![dict exists $figures $name]} {
        error "the bench log has no $name"
    }
    return [dict get $figures $name]
}

# The log of a run at one temperature: signoff run names its folder
# CORNER_temp_T and signoff sim CORNER_temp_T.0
proc runlog::at {folder corner temp} {
    set found [glob -nocomplain -type d -directory $folder "${corner}_temp_${temp}" "${corner}_temp_${temp}.0"]
    if {[llength $found] != 1} {
        error "no single run at $corner, $temp C under $folder"
    }
    return [runlog::figures [file join [lindex $found 0] command.log]]
}

# A cell's form with each {name} replaced by that figure
proc runlog::fill {form figures} {
    set map {}
    foreach {- name} [regexp -all -inline {\{(\w+)\}} $form] {
        lappend map "{$name}" [runlog::value $figures $name]
    }
    return [string map $map $form]
}

# Each corner at both ends of the temperature range, in table order
set runlog::places {{tt -40} {tt 125} {ss -40} {ss 125} {ff -40} {ff 125}}

# The logs of one bench at every place, from the SPEC_DIR on the command
# line; a wrong command line ends the script
proc runlog::bench_logs {script arguments bench} {
    variable places
    if {[llength $arguments] != 1} {
        puts stderr "usage: tclsh doc/$script SPEC_DIR"
        exit 2
    }
    set folder [file join [lindex $arguments 0] $bench]
    return [lmap place $places {runlog::at $folder {*}$place}]
}

# Header and rule of a table with one column a place
proc runlog::place_header {first} {
    variable places
    set labels [lmap place $places {string cat [lindex $place 0] ", " [lindex $place 1] " C"}]
    return "| $first | [join $labels { | }] |\n|---[string repeat {|---} [llength $places]]|"
}
