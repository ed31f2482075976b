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
# Unit fixture against the line
# -----------------------------------------------------------------------------
# Four units of 366 ps against a line of 1463.2 ps, and of 547.4 ps against
# 2187.8 ps: -0.8 ps and -1.8 ps, so the second is the figure in either order

set codes  {{0 0} {1 16}}
set units  [dict create {0 0} 366e-12 {1 16} 547.4e-12]
set lines  [dict create {0 0} 1463.2e-12 {1 16} 2187.8e-12]
lassign [loopfig::fixture_line $lines $units $codes] worst each
check::near fixture_worst $worst -1.8e-12 1e-16
check::near fixture_first [dict get $each {0 0}] -0.8e-12 1e-16
lassign [loopfig::fixture_line $lines $units [lreverse $codes]] worst
check::near fixture_order $worst -1.8e-12 1e-16
# a unit read half as long leaves a line twice four units' length short
lassign [loopfig::fixture_line $lines [dict create {0 0} 183e-12 {1 16} 273.7e-12] $codes] worst
check::near fixture_factor $worst 1093e-12 1e-16
# the line's sign: a line 3 ps longer than four units is +3 ps, not -3
lassign [loopfig::fixture_line [dict create {0 0} 1467e-12] $units {{0 0}}] worst
check::near fixture_sign $worst 3e-12 1e-16
lassign [loopfig::fixture_line [dict create {0 0} 1467e-12 {1 16} 2188.9e-12] $units $codes] worst
check::near fixture_larger_positive $worst 3e-12 1e-16
check::fails fixture_no_line {loopfig::fixture_line [dict create {0 0} 1463.2e-12] $units $codes} {*line pass has no delay at coarse 1, fine 16*}
check::fails fixture_no_unit {loopfig::fixture_line $lines [dict create {1 16} 547.4e-12] $codes} {*fixture has no delay at coarse 0, fine 0*}
check::fails fixture_garbled {loopfig::fixture_line $lines [dict create {0 0} x {1 16} 547.4e-12] $codes} {*fixture delay at coarse 0, fine 0 is 'x'*}
check::fails fixture_negative {loopfig::fixture_line [dict create {0 0} -1e-12 {1 16} 2187.8e-12] $units $codes} {*line pass delay*}
check::fails fixture_no_codes {loopfig::fixture_line $lines $units {}} {*no shared codes*}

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

# Line 20 ps long, 5 ps short after the apply at 13 ns and 1 ps long after
# the apply at 31 ns. The first three line edges after each apply still
# pass the old code, so a rule that takes the first edges reads 13.75 ps
# and -3.5 ps where the settled edges read -5 ps and 1 ps.
set ports [lrepeat 5 {}]
for {set k 0} {$k < 24} {incr k} {
    set time [expr {$k * 2e-9}]
    set line [expr {2e-9 + ($k < 10 ? 20e-12 : ($k < 19 ? -5e-12 : 1e-12))}]
    for {set port 0} {$port < 5} {incr port} {
        lset ports $port [concat [lindex $ports $port] [expr {$time + $port * $line / 4}]]
    }
}
set pairs [loopfig::chain_errors $ports 2e-9 0 1]
check::near edge_error_first [lindex $pairs 0 1] 20e-12 1e-15
check::near edge_error_old [lindex $pairs 9 1] 20e-12 1e-15
check::near edge_error_time [lindex $pairs 5 0] 10e-9 1e-15
proc code_update {coarse fine lock} {
    return [dict create coarse $coarse fine $fine lock $lock]
}
# the second update keeps its code, so it shares the first one's window
set updates [list [code_update 3 12 0] [code_update 3 12 0] [code_update 3 11 1]]
set found [loopfig::update_errors $updates {3 13} {13e-9 31e-9} $pairs 48e-9]
check::that update_count {[llength $found] == 4}
check::near update_held [lindex $found 0] 20e-12 1e-15
check::near update_first [lindex $found 1] -5e-12 1e-15
check::near update_kept [lindex $found 2] -5e-12 1e-15
check::near update_last [lindex $found 3] 1e-12 1e-15
# windows shorter than four edges take every edge
set short [list {0 30e-12} {2e-9 33e-12} {4e-9 36e-12} {6e-9 39e-12} {8e-9 42e-12}]
set found [loopfig::update_errors [list [code_update 3 12 1]] {3 13} {5e-9} $short 10e-9]
check::near update_short_held [lindex $found 0] 33e-12 1e-15
check::near update_short_last [lindex $found 1] 40.5e-12 1e-15
check::fails update_applies {loopfig::update_errors $updates {3 13} {13e-9} $pairs 48e-9} {*more code changes*}
check::fails update_empty {loopfig::update_errors [list [code_update 3 12 0]] {3 13} {50e-9} $pairs 60e-9} {*no line edge*}
check::fails update_garbled {loopfig::update_errors $updates {3 13} {13e-9 31e-9} [list {0 20e-12} {2e-9 x}] 48e-9} {*non-numeric*}
check::that approach_sign {[loopfig::approach {50 30 10 -4 2}] == 4}
check::that approach_reverse {[loopfig::approach {46 32 18 5 19 5}] == 4}
check::that approach_down_from_below {[loopfig::approach {-50 -30 -10 -25}] == 3}
check::that approach_whole {[loopfig::approach {50 40 30}] == 3}
# -----------------------------------------------------------------------------
# Model lines and the model against the transistor line
# -----------------------------------------------------------------------------

check::that model_no_lock {[lindex [loopfig::model_steps "step update 0 coarse 0 fine 26 error_ps 50\n"] 1] eq {}}
check::fails model_order {loopfig::model_steps "step update 1 coarse 0 fine 26 error_ps 50\n"} {*out of order*}
check::fails model_bare {loopfig::model_steps "step update 0 error_ps 50\n"} {*unreadable*}
check::fails model_bad_line {loopfig::model_steps "step update one\n"} {*unreadable*}
check::fails model_empty {loopfig::model_steps ""} {*no step lines*}

set modelText "fit_corner_weight0_ps = 4.5\nfit_corner_weight1_ps = 9.0\nfit_corner_weight2_ps = 18.5\n"
append modelText "fit_corner_weight3_ps = 36.0\nfit_corner_weight4_ps = 70.0\n"
append modelText "step update 0 coarse 0 fine 26 error_ps 52.0\nstep update 1 coarse 0 fine 25 error_ps 33.0\n"
append modelText "step update 2 coarse 0 fine 24 error_ps 14.0\nstep update 3 coarse 0 fine 23 error_ps -5.0\n"
append modelText "step update 4 coarse 0 fine 22 error_ps 30.0\nstep lock_update 4\n"
lassign [loopfig::model_steps $modelText] modelErrors modelLock modelCodes
check::that coded_errors {$modelErrors eq {5.2e-11 3.3e-11 1.4e-11 -5e-12 3e-11}}
check::that coded_lock {$modelLock == 4}
check::that coded_codes {$modelCodes eq {{0 26} {0 25} {0 24} {0 23} {0 22}}}
check::fails coded_mixed {loopfig::model_steps "step update 0 coarse 0 fine 26 error_ps 52\nstep update 1 error_ps 33\n"} {*unreadable*}
check::fails coded_order {loopfig::model_steps "step update 0 coarse 0 fine 26 error_ps 52\nstep update 2 coarse 0 fine 25 error_ps 33\n"} {*out of order*}
check::fails coded_garbled {loopfig::model_steps "step update 0 coarse 0 fine 26 error_ps 5x\n"} {*out of order*}
check::fails coded_no_fine {loopfig::model_steps "step update 0 coarse 0 fine error_ps 52\n"} {*unreadable*}

# The approach runs to the first sign change (update 3), so update 4 at
# fine 22, which no line pass measured, is outside it.
check::that approach_codes {[loopfig::approach_codes $modelErrors $modelCodes] eq {{0 26} {0 25} {0 24} {0 23}}}
set lineErrors [dict create {0 26} 52e-12 {0 25} 36e-12 {0 24} 10e-12 {0 23} -4e-12]
lassign [loopfig::model_agreement $modelErrors $modelCodes $lineErrors 50e-12] agreement compared
check::near agreement_mid $agreement 8.0 1e-9
check::that agreement_count {$compared == 4}
# the worst difference first, then last
dict set lineErrors {0 25} 45e-12
check::near agreement_first [lindex [loopfig::model_agreement $modelErrors $modelCodes $lineErrors 50e-12] 0] 24.0 1e-9
dict set lineErrors {0 25} 36e-12
dict set lineErrors {0 23} -15e-12
check::near agreement_last [lindex [loopfig::model_agreement $modelErrors $modelCodes $lineErrors 50e-12] 0] 20.0 1e-9
# a model that steps the wrong way is far off at once
check::near agreement_sign [lindex [loopfig::model_agreement {52e-12 -33e-12} {{0 26} {0 25}} $lineErrors 50e-12] 0] 138.0 1e-9
check::fails agreement_missing {loopfig::model_agreement $modelErrors $modelCodes [dict create {0 26} 52e-12] 50e-12} {*no transistor line error at the model's code 0 25*}
check::fails agreement_no_codes {loopfig::model_agreement {52e-12 33e-12} {} $lineErrors 50e-12} {*no codes*}
check::fails agreement_count {loopfig::model_agreement {52e-12 33e-12} {{0 26}} $lineErrors 50e-12} {*1 codes for 2 errors*}
check::fails agreement_garbled {loopfig::model_agreement {52e-12 33e-12} {{0 26} {0 25}} [dict create {0 26} 52e-12 {0 25} x] 50e-12} {*garbled*}
check::fails agreement_step {loopfig::model_agreement $modelErrors $modelCodes $lineErrors 0} {*positive*}

# fine 24 to 23 clears bit 3 and sets bits 0 to 2: 4 (-36 + 4.5 + 9 + 18.5) ps
check::near fine_step_down [loopfig::model_fine_step $modelText 24 23] -16e-12 1e-18
check::near fine_step_up [loopfig::model_fine_step $modelText 23 24] 16e-12 1e-18
check::near fine_step_one [loopfig::model_fine_step $modelText 16 17] 18e-12 1e-18
check::fails fine_step_missing {loopfig::model_fine_step "fit_corner_weight0_ps = 4.5\n" 1 2} {*fine bit 1*}

# -----------------------------------------------------------------------------
# Line delay through the unit ports
# -----------------------------------------------------------------------------

proc line_ports {period unit count {skip {}}} {
    set ports [lrepeat 5 {}]
    for {set cycle 0} {$cycle < $count} {incr cycle} {
        set at [expr {$cycle * $period}]
        for {set k 0} {$k < 5} {incr k} {
            if {[list $k $cycle] ni $skip} {
                lset ports $k [concat [lindex $ports $k] $at]
            }
            set at [expr {$at + $unit}]
        }
    }
    return $ports
}
set period 1.876e-9
set ports [line_ports $period [expr {($period + 30e-12) / 4}] 12 {{4 11}}]
set pairs [loopfig::chain_errors $ports $period 0 1]
check::near chain_one_period [loopfig::mean [loopfig::pair_values $pairs]] 30e-12 1e-16
# the last input edges never reach line_out and are left out
check::that chain_count {[llength $pairs] == 11}
check::that chain_window {[llength [loopfig::chain_errors $ports $period 2e-9 8e-9]] == 3}
set ports [line_ports $period [expr {($period - 12e-12) / 4}] 12]
check::near chain_short [loopfig::mean [loopfig::pair_values [loopfig::chain_errors $ports $period 0 1]]] -12e-12 1e-16

# A line at 2T reads 2T, where the first-edge-after-T/2 pairing reads 20 ps
set ports [line_ports $period [expr {(2 * $period + 20e-12) / 4}] 12]
set twice [loopfig::mean [loopfig::pair_values [loopfig::chain_errors $ports $period 0 1]]]
check::near chain_twice $twice [expr {$period + 20e-12}] 1e-16
check::near chain_aliased [loopfig::mean [loopfig::phase_errors [lindex $ports 0] [lindex $ports 4] $period 0 1]] 20e-12 1e-16
check::fails chain_dropped {loopfig::chain_errors [line_ports $period 470e-12 12 {{2 5}}] $period 0 1} {*unit 2 passed no edge*}
check::fails chain_one_port {loopfig::chain_errors [list {0 1e-9}] $period 0 1} {*at least two ports*}
check::fails chain_period {loopfig::chain_errors $ports 0 0 1} {*positive*}

# -----------------------------------------------------------------------------
# Line pass: a line longer than T reads a positive error
# -----------------------------------------------------------------------------

set period 1.876e-9
set passText "noise\n"
foreach delay {1.904e-9 1.906e-9 1.908e-9 1.906e-9} level {0.02 0.01 0.02 0.03} skew {14e-12 16e-12 15e-12 15e-12} i {0 1 2 3} {
    append passText "line_3_12_$i          =  $delay targ=  4.1e-08 trig=  3.9e-08\n"
    append passText "pd_3_12_$i            =  $level\n"
    append passText "pdin_3_12_$i          =  $skew targ=  4.2e-08 trig=  4.2e-08\n"
    append passText "line_13_12_$i         =  1.856e-09 targ=  6.1e-08 trig=  5.9e-08\n"
    append passText "pd_13_12_$i           =  1.79\n"
    append passText "pdin_13_12_$i         =  -3.5e-11\n"
}
lassign [loopfig::line_pass_code $passText 3 12 $period 4] passError passSamples passSkew
check::near pass_long $passError 30e-12 1e-16
check::that pass_samples {$passSamples eq {0.02 0.01 0.02 0.03}}
check::near pass_skew $passSkew 15e-12 1e-16
lassign [loopfig::line_pass_code $passText 13 12 $period 4] passError passSamples passSkew
check::near pass_short $passError -20e-12 1e-16
check::that pass_short_samples {$passSamples eq {1.79 1.79 1.79 1.79}}
check::near pass_short_skew $passSkew -35e-12 1e-16
check::fails pass_no_skew {loopfig::line_pass_code [string map {pdin_3_12_2 pdin_x} $passText] 3 12 $period 4} {*no detector input skew*edge 2*}
check::fails pass_garbled_skew {loopfig::line_pass_code [string map {-3.5e-11 failed} $passText] 13 12 $period 4} {*no detector input skew at coarse 13*}

# -----------------------------------------------------------------------------
# Mean over the dither pair: a 30 ps step across the decision, both orders
# -----------------------------------------------------------------------------

set pairErrors [dict create 7 -42.2e-12 8 -12.1e-12 9 20e-12]
check::near pair_short [loopfig::pair_mean $pairErrors 7 8] -27.15e-12 1e-16
check::near pair_long [loopfig::pair_mean $pairErrors 8 9] 3.95e-12 1e-16
check::near pair_order [loopfig::pair_mean [dict create 8 -42.2e-12 9 -12.1e-12] 8 9] [loopfig::pair_mean [dict create 8 -12.1e-12 9 -42.2e-12] 8 9] 1e-18
check::fails pair_not_adjacent {loopfig::pair_mean $pairErrors 7 9} {*not an adjacent pair*}
check::fails pair_reversed {loopfig::pair_mean $pairErrors 8 7} {*not an adjacent pair*}
check::fails pair_missing {loopfig::pair_mean $pairErrors 9 10} {*no value at fine 10*}
check::fails pair_garbled {loopfig::pair_mean [dict create 7 x 8 1e-12] 7 8} {*no value at fine 7*}
check::fails pass_missing_edge {loopfig::line_pass_code $passText 3 12 $period 5} {*no line delay at coarse 3, fine 12, edge 4*}
check::fails pass_missing_code {loopfig::line_pass_code $passText 3 11 $period 4} {*no line delay at coarse 3, fine 11*}
check::fails pass_garbled {loopfig::line_pass_code [string map {1.908e-9 failed} $passText] 3 12 $period 4} {*edge 2*}
check::fails pass_no_sample {loopfig::line_pass_code [string map {pd_3_12_1 pd_x} $passText] 3 12 $period 4} {*no detector sample*edge 1*}
check::fails pass_period {loopfig::line_pass_code $passText 3 12 0 4} {*positive*}

# -----------------------------------------------------------------------------
# Lock at one period, a lock at 2T and a failed search
# -----------------------------------------------------------------------------

proc controller_lines {states locks {coarse 0} {fine 24}} {
    set text ""
    set number 1
    foreach state $states lock $locks {
        append text "update $number state $state coarse $coarse fine $fine pd 1 lock $lock\n"
        incr number
    }
    return $text
}
set locked [loopfig::updates [controller_lines {5 3 3 3 3 3 3 3 3 3} {0 0 1 1 1 1 1 1 1 1}]]
check::that verdict_locked {[loopfig::lock_verdict $locked 6e-12 20e-12] eq {8 {}}}
check::that verdict_edge {[lindex [loopfig::lock_verdict $locked -19.9e-12 20e-12] 0] == 8}
lassign [loopfig::lock_verdict $locked $twice 20e-12] count reason
check::that verdict_twice {$count == 0 && [string match "*from one period*" $reason]}
check::that verdict_long {[lindex [loopfig::lock_verdict $locked 21e-12 20e-12] 0] == 0}
check::that verdict_short {[lindex [loopfig::lock_verdict $locked -21e-12 20e-12] 0] == 0}
set failedSearch [loopfig::updates [controller_lines {5 1 1 7 7 7 7 7 7 7} {0 0 0 0 0 0 0 0 0 0} 11 0]]
lassign [loopfig::lock_verdict $failedSearch 5e-12 20e-12] count reason
check::that verdict_failed {$count == 0 && [string match "*state 7*" $reason]}
# a failed state anywhere voids the count, lock high or not
set failedLocked [loopfig::updates [controller_lines {3 7 3 3 3 3 3 3 3 3} {1 1 1 1 1 1 1 1 1 1}]]
check::that verdict_failed_locked {[lindex [loopfig::lock_verdict $failedLocked 5e-12 20e-12] 0] == 0}
set never [loopfig::updates [controller_lines {3 3 3 3 3 3 3 3 3 3} {0 0 0 0 0 0 0 0 0 0}]]
check::that verdict_never {[lindex [loopfig::lock_verdict $never 5e-12 20e-12] 0] == 0}
check::that verdict_no_line {[lindex [loopfig::lock_verdict $locked {} 20e-12] 0] == 0}
check::that verdict_garbled_line {[lindex [loopfig::lock_verdict $locked x 20e-12] 0] == 0}
check::that verdict_no_updates {[lindex [loopfig::lock_verdict {} 5e-12 20e-12] 0] == 0}

# The same verdicts from waveforms at the unit ports: 5 ps samples, 20 ps
# ramps, each unit (line + offset) / 4 long
proc port_waves {period line count} {
    set ports {u1_in u2_in u3_in u4_in line_out}
    set columns [dict create time {}]
    for {set time 0.0} {$time < $count * $period} {set time [expr {$time + 5e-12}]} {
        dict lappend columns time $time
        set k 0
        foreach port $ports {
            set start [expr {$k * $line / 4}]
            set phase [expr {fmod($time - $start + 100 * $period, $period)}]
            if {$time < $start} {
                set value 0.0
            } elseif {$phase < 20e-12} {
                set value [expr {1.8 * $phase / 20e-12}]
            } elseif {$phase < $period / 2} {
                set value 1.8
            } elseif {$phase < $period / 2 + 20e-12} {
                set value [expr {1.8 * (1 - ($phase - $period / 2) / 20e-12)}]
            } else {
                set value 0.0
            }
            dict lappend columns v($port) $value
            incr k
        }
    }
    return $columns
}
set ports {u1_in u2_in u3_in u4_in line_out}
set waves [port_waves $period [expr {$period + 6e-12}] 14]
lassign [loopfig::run_lock $waves $ports 0.9 $period 4e-9 20e-9 $locked 20e-12] count reason lineError
check::that wave_locked {$count == 8 && $reason eq {}}
check::near wave_error $lineError 6e-12 1e-15
set waves [port_waves $period [expr {2 * $period + 6e-12}] 14]
lassign [loopfig::run_lock $waves $ports 0.9 $period 4e-9 18e-9 $locked 20e-12] count reason lineError
check::that wave_twice {$count == 0 && [string match "*from one period*" $reason]}
check::near wave_twice_error $lineError [expr {$period + 6e-12}] 1e-15
lassign [loopfig::run_lock [port_waves $period [expr {$period + 6e-12}] 14] $ports 0.9 $period 4e-9 20e-9 $failedSearch 20e-12] count reason
check::that wave_failed {$count == 0 && [string match "*state 7*" $reason]}
lassign [loopfig::run_lock $waves $ports 0.9 $period 30e-9 40e-9 $locked 20e-12] count reason lineError
check::that wave_no_edges {$count == 0 && $lineError eq {}}
check::fails wave_no_column {loopfig::run_lock [dict remove $waves v(u3_in)] $ports 0.9 $period 4e-9 18e-9 $locked 20e-12} {*}

# -----------------------------------------------------------------------------
# Static error window
# -----------------------------------------------------------------------------

# a carry at update 3 (coarse 1 to 0), a walk back to fine 12, then eight
# locked updates from the first reversal at update 6
set text "update 1 state 3 coarse 1 fine 30 pd 1 lock 1\nupdate 2 state 3 coarse 1 fine 31 pd 1 lock 1\n"
append text "update 3 state 3 coarse 0 fine 14 pd 0 lock 1\nupdate 4 state 3 coarse 0 fine 13 pd 0 lock 1\n"
append text "update 5 state 3 coarse 0 fine 12 pd 0 lock 1\n"
foreach fine {13 12 12 13 12 12 13 12} number {6 7 8 9 10 11 12 13} {
    append text "update $number state 3 coarse 0 fine $fine pd 1 lock 1\n"
}
set updates [loopfig::updates $text]
set window [loopfig::lock_window $updates {1 29} 8]
check::that window_codes {$window eq {{0 13} {0 12} {0 12} {0 13} {0 12} {0 12} {0 13} {0 12}}}
check::fails window_walk {loopfig::lock_window [lrange $updates 0 end-1] {1 29} 8} {*7 updates follow the first reversal (update 6)*}
check::fails window_carry {loopfig::lock_window [concat $updates [loopfig::updates "update 14 state 3 coarse 1 fine 2 pd 1 lock 1"]] {1 29} 8} {*never reversed*}
check::fails window_short {loopfig::lock_window [lrange $updates 0 4] {1 29} 8} {*needs 8 updates*}
check::fails window_lock_low {loopfig::lock_window [concat $updates [loopfig::updates "update 14 state 3 coarse 0 fine 13 pd 1 lock 0"]] {1 29} 8} {*lock is low at update 14*}
check::fails window_failed_search {loopfig::lock_window $failedSearch {0 16} 8} {*never reversed*}
# the approach from the held code counts as a walk as well
set approach [loopfig::updates [controller_lines {3 3 3 3 3 3 3 3 3 3} {1 1 1 1 1 1 1 1 1 1}]]
check::fails window_approach {loopfig::lock_window $approach {0 27} 8} {*never reversed*}

# five updates at fine 12, three at 13: weighted by time, not by code
set errors [dict create {0 12} -6e-12 {0 13} 10e-12]
check::near window_mean [loopfig::code_mean $window $errors] 0.0 1e-18
check::near window_mean_order [loopfig::code_mean [lreverse $window] $errors] 0.0 1e-18
check::near window_mean_uneven [loopfig::code_mean {{0 12} {0 13} {0 13} {0 13}} $errors] 6e-12 1e-18
check::fails window_missing {loopfig::code_mean $window [dict create {0 12} -6e-12]} {*coarse 0, fine 13*}
check::fails window_empty {loopfig::code_mean {} $errors} {*no codes*}

# -----------------------------------------------------------------------------
# Fine bit weights
# -----------------------------------------------------------------------------

set weights {4.3e-12 8.9e-12 18.2e-12 36.5e-12 71.0e-12}
proc fine_table {weights {shift {}}} {
    set table [dict create]
    foreach fine {0 1 2 4 8 16 3 7 15 31} {
        set delay 400e-12
        for {set bit 0} {$bit < 5} {incr bit} {
            if {($fine >> $bit) & 1} {
                set delay [expr {$delay + [lindex $weights $bit]}]
            }
        }
        if {$shift ne {} && $fine == [lindex $shift 0]} {
            set delay [expr {$delay + [lindex $shift 1]}]
        }
        dict set table $fine $delay
    }
    return $table
}
lassign [loopfig::bit_weights [fine_table $weights]] fitted residual
foreach bit {0 1 2 3 4} {
    check::near weight_$bit [lindex $fitted $bit] [lindex $weights $bit] 1e-18
}
check::near weight_residual $residual 0 1e-18
# all five loads together 3 ps short: the weights share it, and no code is
# missed by more than the shortfall
lassign [loopfig::bit_weights [fine_table $weights {31 -3e-12}]] fitted residual
check::that weight_shared {[tcl::mathop::+ {*}$fitted] < [tcl::mathop::+ {*}$weights] && $residual > 0.2e-12 && $residual < 3e-12}
check::fails weight_rank {loopfig::bit_weights [dict create 0 4e-10 1 4.04e-10 2 4.09e-10 4 4.18e-10 8 4.36e-10]} {*weight of bit 4*}
check::fails weight_no_zero {loopfig::bit_weights [dict remove [fine_table $weights] 0]} {*fine 0*}
check::fails weight_garbled {loopfig::bit_weights [dict replace [fine_table $weights] 7 x]} {*garbled*}
# -----------------------------------------------------------------------------
# Stand-in refit
# -----------------------------------------------------------------------------

# transistor unit: 400 ps at coarse 3 fine 0, 70 ps steps, 3.1 ps LSB;
# stand-in 20 ps long, steps 10 % short and LSB 20 % long
set target [dict create 2 {330e-12 426.1e-12} 3 {400e-12 496.1e-12} 4 {470e-12 566.1e-12}]
set measured [dict create 2 {357e-12 476.04e-12} 3 {420e-12 539.04e-12} 4 {483e-12 602.04e-12}]
lassign [loopfig::refit $target $measured {200e-12 63e-12 {3.84e-12 7.68e-12 15.36e-12 30.72e-12 61.44e-12}} 3] d0 s weights
check::near refit_step $s 70e-12 1e-16
check::near refit_weight0 [lindex $weights 0] 3.1e-12 1e-16
check::near refit_weight4 [lindex $weights 4] 49.6e-12 1e-16
check::near refit_d0 $d0 [expr {200e-12 - 20e-12 - 3 * 7e-12}] 1e-16
check::fails refit_flat {loopfig::refit $target [dict create 2 {1 1} 3 {1 1} 4 {1 1}] {1 1 {1 1 1 1 1}} 3} {*not positive*}
check::fails refit_weights {loopfig::refit $target $measured {200e-12 63e-12 {3.84e-12}} 3} {*five fine weights*}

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
