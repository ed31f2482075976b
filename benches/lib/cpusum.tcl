# =============================================================================
# cpusum.tcl   CPU of each bench from a sign-off run's folders
# =============================================================================
# Command benches print process_cpu_s, their own time and that of every
# ngspice run they waited for. A deck bench is one ngspice run on one
# thread, so its elapsed time from rusage stands in for its CPU.

namespace eval cpusum {}

# Seconds of one run folder's log: {seconds kind}, or an error when the log
# holds no figure or holds it twice
proc cpusum::log_seconds {text} {
    set command [regexp -all -inline -line {^process_cpu_s\s*=\s*(\S+)\s*$} $text]
    set deck    [regexp -all -inline -line {^Total elapsed time \(seconds\)\s*=\s*(\S+)\s*$} $text]
    if {[llength $command] == 2 && ![llength $deck]} {
        set value [lindex $command 1]
        set kind command
    } elseif {[llength $deck] == 2 && ![llength $command]} {
        set value [lindex $deck 1]
        set kind deck
    } elseif {![llength $command] && ![llength $deck]} {
        error "no CPU figure"
    } else {
        error "more than one CPU figure"
    }
    if {![string is double -strict $value] || $value < 0} {
        error "garbled CPU figure '$value'"
    }
    return [list $value $kind]
}

# Sums each bench of a configuration's spec folder: a dict of bench ->
# {seconds runs unread}, where unread counts runs without a readable figure
proc cpusum::spec_folder {folder} {
    set found [dict create]
    foreach bench [lsort [glob -nocomplain -type d -directory $folder *]] {
        set seconds 0.0
        set runs 0
        set unread 0
        foreach run [lsort [glob -nocomplain -type d -directory $bench *]] {
            set log [file join $run command.log]
            if {![file exists $log]} {
                set log [file join $run run.log]
            }
            incr runs
            if {[catch {open $log} file]} {
                incr unread
                continue
            }
            set text [read $file]
            close $file
            if {[catch {cpusum::log_seconds $text} result]} {
                incr unread
                continue
            }
            set seconds [expr {$seconds + [lindex $result 0]}]
        }
        if {$runs} {
            dict set found [file tail $bench] [list $seconds $runs $unread]
        }
    }
    return $found
}

proc cpusum::report {root} {
    set lines {}
    foreach config [lsort [glob -nocomplain -type d -directory $root *]] {
        # the configuration's own runs, then each planted fault's
        set folders [list [file tail $config] [file join $config spec]]
        foreach fault [lsort [glob -nocomplain -type d -directory [file join $config faults] *]] {
            lappend folders "[file tail $config] fault [file tail $fault]" [file join $fault run spec]
        }
        foreach {label spec} $folders {
            if {![file isdirectory $spec]} {
                continue
            }
            dict for {bench entry} [cpusum::spec_folder $spec] {
                lassign $entry seconds runs unread
                set line [format "%-14s %8.1f s in %3d runs" $bench $seconds $runs]
                if {$unread} {
                    append line ", $unread without a CPU figure"
                }
                lappend lines "$label: $line"
            }
        }
    }
    if {![llength $lines]} {
        error "no bench runs under $root"
    }
    return $lines
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh cpusum.tcl BUILD_SIGNOFF_FOLDER"
        exit 2
    }
    if {[catch {cpusum::report [lindex $argv 0]} lines]} {
        puts stderr "cpusum: $lines"
        exit 1
    }
    puts [join $lines "\n"]
}
