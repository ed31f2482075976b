# =============================================================================
# loopfig.test.tcl   Known answers for the loop bench figures
# =============================================================================

set here [file dirname [file normalize [info script]]]
source $here/lib/check.tcl
source $here/../benches/lib/loopfig.tcl

# -----------------------------------------------------------------------------
# Crossings
# -----------------------------------------------------------------------------

set times  {0 1 2 3 4 5 6}
set values {0 0 2 2 0 0 2}
check::that rise_count {[llength [loopfig::crossings $times $values 1.0 rise]] == 2}
check::near rise_first [lindex [loopfig::crossings $times $values 1.0 rise] 0] 1.5 1e-12
check::near fall_first [lindex [loopfig::crossings $times $values 1.0 fall] 0] 3.5 1e-12
check::near rise_level [lindex [loopfig::crossings $times $values 0.5 rise] 0] 1.25 1e-12
check::fails bad_direction {loopfig::crossings $times $values 1.0 up} {*rise or fall*}
check::fails ragged {loopfig::crossings {0 1} {0} 1.0 rise} {*length*}

# -----------------------------------------------------------------------------
# Phase error of a line 30 ps longer than the period, then 20 ps shorter
# -----------------------------------------------------------------------------

set period 1.876e-9
set inputs {}
set long {}
set short {}
for {set cycle 0} {$cycle < 20} {incr cycle} {
    set edge [expr {$cycle * $period}]
    lappend inputs $edge
    lappend long [expr {$edge + $period + 30e-12}]
    lappend short [expr {$edge + $period - 20e-12}]
}
set errors [loopfig::phase_errors $inputs $long $period 0 1]
check::near long_mean [loopfig::mean $errors] 30e-12 1e-15
check::that long_count {[llength $errors] == 20}
check::near short_mean [loopfig::mean [loopfig::phase_errors $inputs $short $period 0 1]] -20e-12 1e-15
check::that window {[llength [loopfig::phase_errors $inputs $long $period 5e-9 10e-9]] == 3}

# An output edge a whole period late is not taken for the next one
set late {}
foreach edge $inputs {
    lappend late [expr {$edge + 0.2 * $period}]
}
check::that no_false_edge {[llength [loopfig::phase_errors $inputs $late $period 0 1]] == 19}
check::near wrapped [loopfig::mean [loopfig::phase_errors $inputs $late $period 0 1]] [expr {0.2 * $period}] 1e-15
check::fails no_period {loopfig::phase_errors $inputs $long 0 0 1} {*positive*}
check::fails empty_mean {loopfig::mean {}} {*no values*}

# -----------------------------------------------------------------------------
# Locked updates at the end of the run
# -----------------------------------------------------------------------------

set text "noise\nupdate 1 state TRACK coarse 4 fine 20 pd 1 lock 0\nupdate 2 state TRACK coarse 4 fine 21 pd 0 lock 1\n"
append text "update 3 state TRACK coarse 4 fine 20 pd 1 lock 0\n"
for {set number 4} {$number < 13} {incr number} {
    append text "update $number state TRACK coarse 4 fine 20 pd 1 lock 1\n"
}
set updates [loopfig::updates $text]
check::that parsed {[llength $updates] == 12}
check::that locked {[loopfig::locked_updates $updates] == 9}
check::that lock_lost_at_end {[loopfig::locked_updates [concat $updates [loopfig::updates "update 13 state TRACK coarse 4 fine 19 pd 0 lock 0"]]] == 0}
check::fails garbled {loopfig::updates "update 5 state TRACK coarse x fine 1 pd 1 lock 1"} {*unreadable*}

# -----------------------------------------------------------------------------
# Held code nearest a target delay
# -----------------------------------------------------------------------------

set table [dict create]
for {set coarse 0} {$coarse < 12} {incr coarse} {
    dict set table $coarse [list [expr {180e-12 + $coarse * 75e-12}] [expr {180e-12 + $coarse * 75e-12 + 120e-12}]]
}
# 480 ps is coarse 4 at fine 0 or coarse 3 with the fine code in range
check::that code_mid {[loopfig::pick_code $table 480e-12] eq {3 19}}
check::that code_low {[loopfig::pick_code $table 420e-12] eq {2 23}}
check::fails out_of_range {loopfig::pick_code $table 5e-9} {*no code*}
check::fails flat_fine {loopfig::pick_code [dict create 0 {1e-10 1e-10}] 1e-10} {*not positive*}

# -----------------------------------------------------------------------------
# Unit delays and the largest difference
# -----------------------------------------------------------------------------

set in  {1.0e-9 2.0e-9 3.0e-9 4.0e-9}
set out {0.5e-9 1.4e-9 2.45e-9 3.4e-9 4.45e-9}
check::that unit_pairs {[llength [loopfig::unit_delays $in $out 1.5e-9 3.5e-9]] == 2}
check::near unit_first [lindex [loopfig::unit_delays $in $out 0 1] 0] 0.4e-9 1e-18
check::near unit_mean [loopfig::mean [loopfig::unit_delays $in $out 0 1]] 0.425e-9 1e-18
check::fails unit_empty {loopfig::unit_delays $in $out 5e-9 6e-9} {*no edge pairs*}
check::that largest_negative {[loopfig::largest {1 -3 2}] == -3}
check::that largest_positive {[loopfig::largest {-1 3 -2}] == 3}
check::that largest_order {[loopfig::largest {2 -1}] == 2 && [loopfig::largest {-1 2}] == 2}
check::fails largest_empty {loopfig::largest {}} {*no values*}

# -----------------------------------------------------------------------------
# Samples
# -----------------------------------------------------------------------------

check::that sample_mid {[loopfig::samples {0 1 2} {0 2 0} {0.5 1.5}] eq {1.0 1.0}}
check::that sample_order {[loopfig::samples {0 1 2} {0 2 4} {1.5 0.25}] eq {0.5 3.0}}
check::fails sample_outside {loopfig::samples {0 1} {0 1} {2}} {*outside*}
check::fails sample_ragged {loopfig::samples {0 1} {0} {0.5}} {*length*}

# -----------------------------------------------------------------------------
# Linear fit of the unit at one coarse code
# -----------------------------------------------------------------------------

lassign [loopfig::fit_local $table 3] d0 step lsb
check::near local_d0 $d0 180e-12 1e-16
check::near local_step $step 75e-12 1e-16
set bent [dict create 0 {300e-12 400e-12} 1 {400e-12 500e-12} 2 {460e-12 584e-12}]
lassign [loopfig::fit_local $bent 1] d0 step lsb
check::near bent_step $step 80e-12 1e-16
check::near bent_exact [expr {$d0 + $step}] 400e-12 1e-16
check::near bent_lsb $lsb [expr {100e-12 / 31}] 1e-16
lassign [loopfig::fit_local $bent 2] d0 step lsb
check::near bent_end_step $step 60e-12 1e-16
check::near bent_end_lsb $lsb 4e-12 1e-16
check::fails local_missing {loopfig::fit_local $bent 5} {*not in the unit table*}
check::fails local_alone {loopfig::fit_local [dict create 0 {1 2}] 0} {*neighbour*}

# -----------------------------------------------------------------------------
# CPU seconds
# -----------------------------------------------------------------------------

set log "Netlist loading time = 0.5\nSubckt and Param expansion time = 10\nNetlist parsing time = 0.25\nTotal analysis time (seconds) = 100\n"
check::near cpu_sum [loopfig::cpu_seconds $log] 110.75 1e-9
check::fails cpu_missing {loopfig::cpu_seconds "Netlist loading time = 0.5"} {*no analysis time*}

# -----------------------------------------------------------------------------
# Waveform table
# -----------------------------------------------------------------------------

set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] loopfig.[pid]]
file mkdir $folder
set path [file join $folder wave.txt]
set file [open $path w]
puts $file " time v(a) v(b)\n 0 0 1\n 1e-9 1.8 0\n"
close $file
set columns [loopfig::read_table $path]
check::that columns {[dict keys $columns] eq {time v(a) v(b)}}
check::that samples {[dict get $columns v(a)] eq {0 1.8}}
set file [open $path w]
puts $file " time v(a)\n 0 0\n 1e-9 oops\n"
close $file
check::fails garbled_table {loopfig::read_table $path} {*not a number*}
set file [open $path w]
puts $file " time v(a)\n 0 0 3\n"
close $file
check::fails ragged_table {loopfig::read_table $path} {*values*}
check::fails missing_table {loopfig::read_table [file join $folder none.txt]} {*}
file delete -force $folder

check::done
