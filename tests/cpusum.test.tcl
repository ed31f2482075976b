# =============================================================================
# cpusum.test.tcl   CPU sums of the sign-off run folders
# =============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here lib check.tcl]
source [file join $here .. benches lib cpusum.tcl]

# -----------------------------------------------------------------------------
# One log
# -----------------------------------------------------------------------------

set command "min_delay_ps = 472.5\nprocess_cpu_s = 212.4\n"
set deck "No. of Data Rows : 19307\nTotal elapsed time (seconds) = 35.631 \nperiod_ratio = 8\n"
check::that command_log {[cpusum::log_seconds $command] eq {212.4 command}}
check::that deck_log {[cpusum::log_seconds $deck] eq {35.631 deck}}
check::fails no_figure {cpusum::log_seconds "min_delay_ps = 472.5\n"} {no CPU figure}
check::fails both_figures {cpusum::log_seconds "$command$deck"} {more than one*}
check::fails twice {cpusum::log_seconds "$command$command"} {more than one*}
check::fails garbled {cpusum::log_seconds "process_cpu_s = fast\n"} {garbled*}
check::fails negative {cpusum::log_seconds "process_cpu_s = -3\n"} {garbled*}

# -----------------------------------------------------------------------------
# Folders: two benches, a run with no figure, a fault's copy
# -----------------------------------------------------------------------------

set root [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] cpusum.[pid]]
proc put {path text} {
    file mkdir [file dirname $path]
    set out [open $path w]
    puts -nonewline $out $text
    close $out
}
put [file join $root loop spec unit ss_temp_125 command.log] "process_cpu_s = 100.5\n"
put [file join $root loop spec unit ss_temp_-40 command.log] "process_cpu_s = 20.25\n"
put [file join $root loop spec unit tt_temp_125 command.log] "unit.tcl: ngspice failed\n"
put [file join $root loop spec div8 ss run.log] "Total elapsed time (seconds) = 30\n"
put [file join $root loop faults half_load run spec unit ss_temp_125 command.log] "process_cpu_s = 7\n"

set sums [cpusum::spec_folder [file join $root loop spec]]
check::that bench_names {[lsort [dict keys $sums]] eq {div8 unit}}
lassign [dict get $sums unit] seconds runs unread
check::near unit_sum $seconds 120.75 1e-9
check::that unit_runs {$runs == 3 && $unread == 1}
check::near deck_sum [lindex [dict get $sums div8] 0] 30 1e-9

set lines [cpusum::report $root]
check::that report_lines {[llength $lines] == 3}
check::that report_unread {[string match "loop: unit*120.8 s in   3 runs, 1 without a CPU figure" [lindex $lines 1]]}
check::that report_fault {[string match "loop fault half_load: unit*7.0 s in   1 runs" [lindex $lines 2]]}
file delete -force $root
check::fails empty_root {cpusum::report $root} {no bench runs*}

check::done
