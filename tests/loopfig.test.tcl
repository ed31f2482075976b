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
# Lock code and the pair across the lock point
# -----------------------------------------------------------------------------

proc code_updates {codes} {
    set updates {}
    foreach {coarse fine} $codes {
        lappend updates [dict create coarse $coarse fine $fine lock 1]
    }
    return $updates
}
check::that lock_mode {[loopfig::lock_code [code_updates {3 9 3 10 3 11 3 10 3 9 3 10}] 4] eq {3 10}}
# a tie goes to the later code, whichever code comes first
check::that lock_tie_late {[loopfig::lock_code [code_updates {3 9 3 10 3 9 3 10}] 4] eq {3 10}}
check::that lock_tie_early {[loopfig::lock_code [code_updates {3 10 3 9 3 10 3 9}] 4] eq {3 9}}
check::that lock_window {[loopfig::lock_code [code_updates {2 5 2 5 2 5 3 1 3 1}] 2] eq {3 1}}
check::fails lock_short {loopfig::lock_code [code_updates {3 9}] 4} {*needs 4 updates*}


# -----------------------------------------------------------------------------
# Detector samples
# -----------------------------------------------------------------------------

set lineErr [dict create 10 -12e-12 11 3e-12 12 18e-12 13 33e-12]
check::that decide_up {[loopfig::decision_straddle [dict create 10 {1.8 1.7} 11 {1.8 1.8} 12 {0 0.1} 13 {0 0}] $lineErr 0.9] eq {11 12 11}}
check::that decide_low {[loopfig::decision_straddle [dict create 12 {0 0} 11 {0.2 0} 10 {1.8 1.8}] $lineErr 0.9] eq {10 11 11}}
check::that decide_far {[loopfig::decision_straddle [dict create 12 {1.8 1.8} 13 {0 0}] $lineErr 0.9] eq {12 13 12}}
check::fails decide_mixed {loopfig::decision_straddle [dict create 10 {1.8 1.8} 11 {1.8 0.1} 12 {0 0}] $lineErr 0.9} {*no adjacent*}
check::fails decide_reversed {loopfig::decision_straddle [dict create 10 {0 0} 11 {1.8 1.8}] $lineErr 0.9} {*less delay at fine 10*}
check::fails decide_stuck {loopfig::decision_straddle [dict create 10 {1.8} 11 {1.8} 12 {1.8}] $lineErr 0.9} {*no adjacent*}
check::fails decide_empty {loopfig::decision_straddle [dict create 10 {1.8} 11 {}] $lineErr 0.9} {*no detector sample*}
check::fails decide_garbled {loopfig::decision_straddle [dict create 10 {1.8} 11 {x}] $lineErr 0.9} {*garbled*}
check::fails decide_no_error {loopfig::decision_straddle [dict create 13 {1.8} 14 {0}] $lineErr 0.9} {*no line error at fine 14*}
check::that right_more {[loopfig::right_samples {1.7 1.8 1.75 1.79} 0.9 more] == 4}
check::that right_less {[loopfig::right_samples {0.01 0.02 0 0.1 0.05} 0.9 less] == 5}
# a stuck detector passes neither side
check::that stuck_low {[loopfig::right_samples {0 0 0 0} 0.9 more] == 0}
check::that one_wrong {[loopfig::right_samples {1.8 1.8 0.1 1.8 1.8} 0.9 more] == 0}
check::that no_samples {[loopfig::right_samples {} 0.9 more] == 0}
check::fails want_garbled {loopfig::right_samples {1.8} 0.9 up} {*more or less*}
check::fails sample_garbled {loopfig::right_samples {1.8 x} 0.9 more} {*garbled*}

# -----------------------------------------------------------------------------
# Unit steps against the table
# -----------------------------------------------------------------------------

check::near step_worst_last [loopfig::step_error_pct {2.9e-12 3.0e-12 1.5e-12} {3e-12 3e-12 3e-12}] 50.0 1e-9
check::near step_worst_first [loopfig::step_error_pct {6e-12 3.0e-12 2.9e-12} {3e-12 3e-12 3e-12}] 100.0 1e-9
# a step of the wrong sign is far off
check::near step_sign [loopfig::step_error_pct {-3e-12} {3e-12}] 200.0 1e-9
check::fails step_count {loopfig::step_error_pct {3e-12 3e-12} {3e-12}} {*differ*}
check::fails step_empty {loopfig::step_error_pct {} {}} {*missing*}
check::fails step_zero {loopfig::step_error_pct {3e-12} {0}} {*garbled*}

# -----------------------------------------------------------------------------
# Errors after each update and the model comparison
# -----------------------------------------------------------------------------

# line 20 ps long until the apply at 9.5 ns, then 5 ps short, then 1 ps
set inputs {}
set outputs {}
for {set k 0} {$k < 16} {incr k} {
    set time [expr {$k * 2e-9}]
    lappend inputs $time
    lappend outputs [expr {$time + 2e-9 + ($time < 9.5e-9 ? 20e-12 : ($time < 21e-9 ? -5e-12 : 1e-12))}]
}
set pairs [loopfig::edge_errors $inputs $outputs 2e-9]
check::near edge_error_first [lindex $pairs 0 1] 20e-12 1e-15
check::near edge_error_time [lindex $pairs 5 0] 10e-9 1e-15
proc code_update {coarse fine lock} {
    return [dict create coarse $coarse fine $fine lock $lock]
}
# the second update keeps its code, so it shares the first one's window
set updates [list [code_update 3 12 0] [code_update 3 12 0] [code_update 3 11 1]]
set found [loopfig::update_errors $updates {3 13} {9.5e-9 21e-9} $pairs 32e-9]
check::that update_count {[llength $found] == 4}
check::near update_held [lindex $found 0] 20e-12 1e-15
check::near update_first [lindex $found 1] -5e-12 1e-15
check::near update_kept [lindex $found 2] -5e-12 1e-15
check::near update_last [lindex $found 3] 1e-12 1e-15
check::fails update_applies {loopfig::update_errors $updates {3 13} {9.5e-9} $pairs 32e-9} {*more code changes*}
check::fails update_empty {loopfig::update_errors [list [code_update 3 12 0]] {3 13} {40e-9} $pairs 50e-9} {*no line edge*}
check::that until_lock {[llength [loopfig::until_lock $updates]] == 3}
check::that until_lock_first {[llength [loopfig::until_lock [list [code_update 3 12 1] [code_update 3 12 1]]]] == 1}
check::fails until_lock_never {loopfig::until_lock [list [code_update 3 12 0]]} {*never rose*}

# up to the first sign change: 50, 30, 10, -4; the model's 12 ps miss at the
# third update sets the figure, the later 40 ps miss is outside
check::near model_worst [loopfig::model_error_pct {50e-12 30e-12 10e-12 -4e-12 2e-12} {48e-12 28e-12 22e-12 -5e-12 42e-12} 50e-12] 24.0 1e-9
check::near model_first [loopfig::model_error_pct {50e-12 -30e-12} {40e-12 -31e-12} 50e-12] 20.0 1e-9
check::fails model_short {loopfig::model_error_pct {50e-12 30e-12 -1e-12} {50e-12} 50e-12} {*needs 3*}
check::fails model_none {loopfig::model_error_pct {} {} 50e-12} {*no settling*}

# settling run held on one side by a detector offset: 46, 32, 18, 5, then
# 19 (a correction back up). The dither after 5 is left out, so the model's
# 14 ps miss there does not count and the 3 ps miss at 18 does.
check::near model_reversal [loopfig::model_error_pct {46e-12 32e-12 18e-12 5e-12 19e-12 5e-12} {46e-12 32e-12 15e-12 2e-12 5e-12 -9e-12} 50e-12] 6.0 1e-9
# the same with the runs' roles swapped: the model's own sign change ends it
check::near model_reversal_swapped [loopfig::model_error_pct {46e-12 32e-12 15e-12 2e-12 -12e-12 2e-12} {46e-12 32e-12 18e-12 5e-12 19e-12 5e-12} 50e-12] 6.0 1e-9
check::that approach_sign {[loopfig::approach {50 30 10 -4 2}] == 4}
check::that approach_reverse {[loopfig::approach {46 32 18 5 19 5}] == 4}
check::that approach_down_from_below {[loopfig::approach {-50 -30 -10 -25}] == 3}
check::that approach_whole {[loopfig::approach {50 40 30}] == 3}
check::that model_lines {[loopfig::model_steps "step update 0 error_ps 50\nstep update 1 error_ps -3.5\nstep lock_update 1\nx_ps = 3\n"] eq {{5e-11 -3.5e-12} 1}}
check::that model_no_lock {[lindex [loopfig::model_steps "step update 0 error_ps 50\n"] 1] eq {}}
check::fails model_order {loopfig::model_steps "step update 1 error_ps 50\n"} {*out of order*}
check::fails model_garbled {loopfig::model_steps "step update 0 error_ps x\n"} {*}
check::fails model_bad_line {loopfig::model_steps "step update one\n"} {*unreadable*}
check::fails model_empty {loopfig::model_steps ""} {*no step lines*}

check::near model_lsb [loopfig::model_lsb "fit_corner_d0_ps = 200\nfit_corner_lsb_ps = 2.822\n"] 2.822e-12 1e-18
check::fails model_lsb_missing {loopfig::model_lsb "fit_corner_d0_ps = 200\n"} {*no fine LSB*}

# -----------------------------------------------------------------------------
# Stand-in refit
# -----------------------------------------------------------------------------

# transistor unit: 400 ps at coarse 3 fine 0, 70 ps steps, 3.1 ps LSB;
# stand-in 20 ps long, steps 10 % short and LSB 20 % long
set target [dict create 2 {330e-12 426.1e-12} 3 {400e-12 496.1e-12} 4 {470e-12 566.1e-12}]
set measured [dict create 2 {357e-12 476.04e-12} 3 {420e-12 539.04e-12} 4 {483e-12 602.04e-12}]
lassign [loopfig::refit $target $measured {200e-12 63e-12 3.84e-12} 3] d0 s L
check::near refit_step $s 70e-12 1e-16
check::near refit_lsb $L 3.1e-12 1e-16
check::near refit_d0 $d0 [expr {200e-12 - 20e-12 - 3 * 7e-12}] 1e-16
check::fails refit_flat {loopfig::refit $target [dict create 2 {1 1} 3 {1 1} 4 {1 1}] {1 1 1} 3} {*not positive*}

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
