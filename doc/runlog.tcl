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
