#!/usr/bin/env tclsh
# =============================================================================
# unitfig.test.tcl   Known-answer tests of the unit bench figures
# =============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here lib check.tcl]
source [file join $here .. benches lib unitfig.tcl]

# -----------------------------------------------------------------------------
# Made-up tables
# -----------------------------------------------------------------------------

# ngspice text for a unit d0 + c*s + f*lsb (ps) on each edge. Each edge
# takes a dict of d0, s, lsb and odd, which is added to every odd coarse
# code. carry sets the codes written.
proc unit_log {rise fall {carry 16}} {
    set lines {}
    foreach code [unitfig::codes $carry] {
        lassign [split $code ,] c f
        set delays {}
        foreach edge [list $rise $fall] {
            set odd [expr {[dict exists $edge odd] ? [dict get $edge odd] : 0.0}]
            set delay [expr {[dict get $edge d0] + $c * [dict get $edge s]
                             + $f * [dict get $edge lsb] + ($c % 2) * $odd}]
            lappend delays [expr {$delay * 1e-12}]
        }
        lappend lines "delay $c $f [join $delays { }]"
    }
    return [join $lines \n]
}

proc linear_log {d0 s lsb {carry 16}} {
    set edge [dict create d0 $d0 s $s lsb $lsb]
    return [unit_log $edge $edge $carry]
}

proc figure {log name {carry 16}} {
    return [dict get [unitfig::figures [unitfig::parse_delays $log] $carry] $name]
}

# Replaces one line of a log
proc with_line {log coarse fine rise fall} {
    return [regsub -line "^delay $coarse $fine \\S+ \\S+$" $log \
        "delay $coarse $fine [expr {$rise * 1e-12}] [expr {$fall * 1e-12}]"]
}

# -----------------------------------------------------------------------------
# Linear unit: d0 300 ps, step 80 ps, LSB 4 ps
# -----------------------------------------------------------------------------

set linear [linear_log 300.0 80.0 4.0]
check::near linear_min_delay     [figure $linear min_delay_ps]       300.0 1e-6
check::near linear_max_delay     [figure $linear max_delay_ps]       [expr {300 + 11 * 80 + 31 * 4}] 1e-6
check::near linear_coarse_step   [figure $linear coarse_step_rise_ps] 80.0 1e-6
check::near linear_fine_lsb      [figure $linear fine_lsb_fall_ps]   4.0 1e-6
check::near linear_fine_over     [figure $linear fine_over_coarse]   [expr {124.0 / 80.0}] 1e-6
check::near linear_end_margin    [figure $linear end_margin_steps]   [expr {(440.0 - 300.0) / 80.0}] 1e-6
# carries give 80 - 16*4 = 16 ps, fine codes 4 ps: the fine step is smallest
check::near linear_fine_min_step [figure $linear fine_min_step_ps]   4.0 1e-6
check::near linear_balance       [figure $linear edge_balance_ps]    0.0 1e-6
check::near linear_steps_per_lsb [figure $linear steps_per_lsb]      20.0 1e-6
check::near linear_carry_k       [figure $linear carry_k]            19 0

# the high end sets the margin when the unit is too short
set short [linear_log 200.0 40.0 2.0]
check::near short_end_margin [figure $short end_margin_steps] [expr {(200 + 440 + 62 - 660.0) / 40.0}] 1e-6

# -----------------------------------------------------------------------------
# Worse edge, each figure with the bad edge first on one side, then the other
# -----------------------------------------------------------------------------

set good [dict create d0 300.0 s 80.0 lsb 4.0]
set slow [dict create d0 330.0 s 80.0 lsb 4.0]
check::near worse_min_fall [figure [unit_log $good $slow] min_delay_ps] 330.0 1e-6
check::near worse_min_rise [figure [unit_log $slow $good] min_delay_ps] 330.0 1e-6
check::near worse_margin_fall [figure [unit_log $good $slow] end_margin_steps] [expr {110.0 / 80.0}] 1e-6
check::near worse_margin_rise [figure [unit_log $slow $good] end_margin_steps] [expr {110.0 / 80.0}] 1e-6
check::near edge_min_delay_rise [figure [unit_log $slow $good] min_delay_rise_ps] 330.0 1e-6
check::near edge_min_delay_fall [figure [unit_log $slow $good] min_delay_fall_ps] 300.0 1e-6

set short_range [dict create d0 300.0 s 70.0 lsb 3.0]
set long_range  [dict create d0 300.0 s 70.0 lsb 5.0]
check::near worse_max_fall [figure [unit_log $long_range $short_range] max_delay_ps] [expr {300 + 770 + 93.0}] 1e-6
check::near worse_max_rise [figure [unit_log $short_range $long_range] max_delay_ps] [expr {300 + 770 + 93.0}] 1e-6
check::near worse_fine_over_fall [figure [unit_log $long_range $short_range] fine_over_coarse] [expr {93.0 / 70.0}] 1e-6
check::near worse_fine_over_rise [figure [unit_log $short_range $long_range] fine_over_coarse] [expr {93.0 / 70.0}] 1e-6
check::near worse_steps_per_lsb [figure [unit_log $short_range $long_range] steps_per_lsb] 14.0 1e-6
check::near worse_carry_k [figure [unit_log $long_range $short_range] carry_k] 13 0

# A step that alternates 60 and 100 ps on the rising edge only: the mean
# step would be 80 ps, the worse edge's largest is 100 ps.
set even [dict create d0 300.0 s 80.0 lsb 4.0]
set alternating [dict create d0 300.0 s 80.0 lsb 4.0 odd 20.0]
set alternating_log [unit_log $alternating $even]
check::near alternating_fine_over_rise [figure [unit_log $alternating $even] fine_over_coarse] 1.24 1e-6
check::near alternating_fine_over_fall [figure [unit_log $even $alternating] fine_over_coarse] 1.24 1e-6
check::near alternating_margin [figure [unit_log $alternating $even] end_margin_steps] 1.4 1e-6
check::near alternating_balance_rise [figure [unit_log $alternating $even] edge_balance_ps] 20.0 1e-6
check::near alternating_balance_fall [figure [unit_log $even $alternating] edge_balance_ps] 20.0 1e-6
# smallest step 60 ps over 4 ps: s/L 15, K 14
check::near alternating_carry_k [figure [unit_log $alternating $even] carry_k] 14 0

# a carry that only goes backwards on the falling edge: step 80 ps, LSB 6
# ps on that edge, K 16, so each carry loses 16 ps
set steep [dict create d0 300.0 s 80.0 lsb 6.0]
check::near worse_fine_min_step_fall [figure [unit_log $good $steep] fine_min_step_ps] -16.0 1e-6
check::near worse_fine_min_step_rise [figure [unit_log $steep $good] fine_min_step_ps] -16.0 1e-6
# with K = 12 the same unit is monotonic again: 80 - 72 = 8 ps > 6 ps
check::near carry_small_k [figure [unit_log $steep $steep 12] fine_min_step_ps 12] 6.0 1e-6

# only the down carry from (4, 0) to (3, 16) loses delay: 80 - 64 - 20 = -4 ps
set down [with_line $linear 3 16 624.0 604.0]
check::near carry_down_only [figure $down fine_min_step_ps] -4.0 1e-6

# -----------------------------------------------------------------------------
# Edge balance, either sign, at either end of the fine range
# -----------------------------------------------------------------------------

set late_fall [with_line $linear 7 31 [expr {300 + 560 + 124.0}] [expr {300 + 560 + 124 + 9.0}]]
set late_rise [with_line $linear 4 0 [expr {300 + 320 + 12.0}] [expr {300 + 320.0}]]
check::near balance_fall_late [figure $late_fall edge_balance_ps] 9.0 1e-6
check::near balance_rise_late [figure $late_rise edge_balance_ps] 12.0 1e-6

# -----------------------------------------------------------------------------
# Largest coarse step, wherever it lies
# -----------------------------------------------------------------------------

set early [with_line $linear 3 0 550.0 550.0]
check::near step_early [figure $early coarse_step_fall_ps] 90.0 1e-6
set narrow [with_line $linear 5 0 724.0 724.0]
# coarse 5 at fine 0 raised by 24 ps: its range is 100 ps and the step into it 104 ps
check::near fine_range_smallest [figure $narrow fine_over_coarse] [expr {100.0 / 104.0}] 1e-6

check::fails no_positive_step {figure [with_line $linear 1 0 300.0 300.0] carry_k} "*coarse step is not positive*"
check::fails carry_k_small {unitfig::carry_k 1.9} "*under two fine LSB*"
check::near carry_k_round_down [unitfig::carry_k 20.97] 19 0

# -----------------------------------------------------------------------------
# Coarse sweeps alone: the end margin
# -----------------------------------------------------------------------------

# Lines of a log at the given codes only
proc only_codes {log codes} {
    set kept {}
    foreach line [split $log \n] {
        lassign $line - c f
        if {"$c,$f" in $codes} {
            lappend kept $line
        }
    }
    return [join $kept \n]
}

set coarse_codes [unitfig::coarse_codes]
check::that coarse_codes_count {[llength $coarse_codes] == 24}
check::that coarse_codes_ends {[lindex $coarse_codes 0] eq "0,0" && [lindex $coarse_codes end] eq "11,31"}
check::that coarse_codes_no_fine {"0,5" ni $coarse_codes}

proc margin {log name} {
    return [dict get [unitfig::margin_figures [unitfig::parse_delays $log]] $name]
}

set coarse_only [only_codes $linear $coarse_codes]
check::near margin_known    [margin $coarse_only end_margin_steps] [expr {140.0 / 80.0}] 1e-9
check::near margin_min      [margin $coarse_only min_delay_ps] 300.0 1e-9
check::near margin_step     [margin $coarse_only coarse_step_fall_ps] 80.0 1e-9
check::near margin_double   [margin [only_codes [linear_log 300.0 160.0 4.0] $coarse_codes] end_margin_steps] \
    [expr {140.0 / 160.0}] 1e-9
check::near margin_high_end [margin [only_codes $short $coarse_codes] end_margin_steps] [expr {42.0 / 40.0}] 1e-9
foreach log [list $linear $short $alternating_log [unit_log $good $slow] [unit_log $slow $good]] {
    check::near margin_as_full [margin [only_codes $log $coarse_codes] end_margin_steps] \
        [figure $log end_margin_steps] 1e-9
}
check::near margin_worse_fall [margin [only_codes [unit_log $good $slow] $coarse_codes] end_margin_steps] \
    [expr {110.0 / 80.0}] 1e-9
check::near margin_worse_rise [margin [only_codes [unit_log $slow $good] $coarse_codes] end_margin_steps] \
    [expr {110.0 / 80.0}] 1e-9
check::near margin_edge_rise [margin [only_codes [unit_log $slow $good] $coarse_codes] end_margin_rise_steps] \
    [expr {110.0 / 80.0}] 1e-9
check::near margin_edge_fall [margin [only_codes [unit_log $slow $good] $coarse_codes] end_margin_fall_steps] \
    [expr {140.0 / 80.0}] 1e-9
check::fails margin_full_needs_fine {figure $coarse_only end_margin_steps} "*coarse 0 fine 1 is missing*"
check::fails margin_missing {margin [regsub -line {^delay 6 31 .*$} $coarse_only ""] end_margin_steps} \
    "*coarse 6 fine 31 is missing*"
check::fails margin_flat_step {margin [with_line $coarse_only 1 0 300.0 300.0] end_margin_steps} \
    "*coarse step is not positive*"

# -----------------------------------------------------------------------------
# Fine sweep at one coarse code
# -----------------------------------------------------------------------------

set fine_codes [unitfig::fine_codes 0]
check::that fine_codes_count {[llength $fine_codes] == 34}
check::that fine_codes_next {[lrange $fine_codes end-1 end] eq {1,0 1,31}}
check::fails fine_codes_last {unitfig::fine_codes 11} "*no next coarse code*"
check::fails fine_codes_garbled {unitfig::fine_codes x} "*no next coarse code*"

proc at_code {log coarse name} {
    set codes [unitfig::fine_codes $coarse]
    return [dict get [unitfig::code_figures [unitfig::parse_delays [only_codes $log $codes]] $coarse] $name]
}

# linear unit: range 124 ps over an 80 ps step, 4 ps a fine code
check::near code_ratio   [at_code $linear 0 fine_over_coarse] [expr {124.0 / 80.0}] 1e-9
check::near code_step    [at_code $linear 0 fine_min_step_ps] 4.0 1e-9
check::near code_range   [at_code $linear 0 fine_range_rise_ps] 124.0 1e-9
check::near code_coarse  [at_code $linear 0 coarse_step_fall_ps] 80.0 1e-9
check::near code_double_lsb  [at_code [linear_log 300.0 80.0 8.0] 0 fine_over_coarse] [expr {248.0 / 80.0}] 1e-9
check::near code_double_step [at_code [linear_log 300.0 160.0 4.0] 0 fine_over_coarse] [expr {124.0 / 160.0}] 1e-9

# the shorter range on either edge
check::near code_worse_fall [at_code [unit_log $long_range $short_range] 0 fine_over_coarse] [expr {93.0 / 70.0}] 1e-9
check::near code_worse_rise [at_code [unit_log $short_range $long_range] 0 fine_over_coarse] [expr {93.0 / 70.0}] 1e-9
check::near code_edge_rise  [at_code [unit_log $short_range $long_range] 0 fine_over_coarse_rise] [expr {93.0 / 70.0}] 1e-9
check::near code_edge_fall  [at_code [unit_log $short_range $long_range] 0 fine_over_coarse_fall] [expr {155.0 / 70.0}] 1e-9

# a delay that falls from fine 15 to 16 on one edge: 16 ps lost
set dropped [with_line $linear 0 16 [expr {300 + 64 - 16.0}] [expr {300 + 64.0}]]
check::near code_drop_rise [at_code $dropped 0 fine_min_step_ps] -12.0 1e-9
set dropped [with_line $linear 0 16 [expr {300 + 64.0}] [expr {300 + 64 - 16.0}]]
check::near code_drop_fall [at_code $dropped 0 fine_min_step_ps] -12.0 1e-9
check::near code_drop_edge [at_code $dropped 0 fine_min_step_rise_ps] 4.0 1e-9

# the larger step to coarse 1, at fine 31 here: 80 + 10 ps
set wide [with_line $linear 1 31 [expr {300 + 80 + 124 + 10.0}] [expr {300 + 80 + 124 + 10.0}]]
check::near code_wider_step [at_code $wide 0 coarse_step_rise_ps] 90.0 1e-9
check::near code_wider_ratio [at_code $wide 0 fine_over_coarse] [expr {124.0 / 90.0}] 1e-9
# the unit bench's figure is no better than the one at a single code
check::that code_no_better {[figure $wide fine_over_coarse] <= [at_code $wide 0 fine_over_coarse]}

check::fails code_missing {at_code [regsub -line {^delay 0 17 .*$} $linear ""] 0 fine_min_step_ps} \
    "*coarse 0 fine 17 is missing*"
check::fails code_flat_step {at_code [with_line [with_line $linear 1 0 300.0 300.0] 1 31 424.0 424.0] 0 fine_over_coarse} \
    "*coarse step from coarse 0 is not positive*"
check::fails code_garbled {unitfig::code_figures [unitfig::parse_delays "delay 0 0 3e-10 x"] 0} "bad delay*"

# -----------------------------------------------------------------------------
# Supply code and sensitivity
# -----------------------------------------------------------------------------

# linear unit: coarse 3 spans 540 to 664 ps, so 625 ps is fine 21.25
set table [unitfig::parse_delays $linear]
check::that supply_code {[unitfig::supply_code $table 625.0] eq {3 21}}
# coarse 2 reaches 584 ps at fine 31, coarse 3 starts at 540 ps
check::that supply_code_lowest {[unitfig::supply_code $table 560.0] eq {2 25}}
check::fails supply_code_out_of_range {unitfig::supply_code $table 2000.0} "no code reaches*"

check::near sensitivity_slower_low [unitfig::sensitivity 510.0 490.0 1.79 1.81] 1.0 1e-9
check::near sensitivity_faster_low [unitfig::sensitivity 490.0 510.0 1.79 1.81] -1.0 1e-9
check::fails sensitivity_span {unitfig::sensitivity 510.0 490.0 1.81 1.79} "*positive*"

set low  [unitfig::parse_delays "supply_low 3 21 620e-12 640e-12" supply_low]
set high [unitfig::parse_delays "supply_high 3 21 600e-12 630e-12" supply_high]
check::near sensitivity_rise_worse [unitfig::edge_sensitivity $low $high 3 21 1.70 1.72] 1.0 1e-9
set low  [unitfig::parse_delays "supply_low 3 21 620e-12 640e-12" supply_low]
set high [unitfig::parse_delays "supply_high 3 21 610e-12 610e-12" supply_high]
check::near sensitivity_fall_worse [unitfig::edge_sensitivity $low $high 3 21 1.70 1.72] 1.5 1e-9
check::fails sensitivity_missing_code {unitfig::edge_sensitivity $low $high 3 20 1.70 1.72} "*coarse 3 fine 20 is missing*"

# -----------------------------------------------------------------------------
# Missing or garbled input
# -----------------------------------------------------------------------------

set missing [regsub -line {^delay 11 31 .*$} $linear ""]
check::fails missing_code   {figure $missing max_delay_ps} "*coarse 11 fine 31 is missing*"
check::fails no_lines       {unitfig::parse_delays "Circuit: unit\nno measures\n"} "no delay lines*"
check::fails garbled_value  {unitfig::parse_delays "delay 0 0 2.9E-10 &fall"} "bad delay*"
check::fails short_line     {unitfig::parse_delays "delay 0 0 2.9E-10"} "garbled*"
check::fails negative_delay {unitfig::parse_delays "delay 0 0 2.9E-10 -1E-12"} "bad delay*"
check::fails bad_code       {unitfig::parse_delays "delay x 0 2.9E-10 3E-10"} "bad code*"
check::fails bad_edge       {unitfig::delay $table 0 0 both} "unknown edge*"
check::fails no_worse       {unitfig::worse coarse_step_ps 1 2} "no worse edge*"

check::done
