# =============================================================================
# mismatchfig.test.tcl   Known answers for the mismatch bench figures
# =============================================================================

set here [file dirname [file normalize [info script]]]
source $here/lib/check.tcl
source $here/../benches/lib/mismatchfig.tcl

# -----------------------------------------------------------------------------
# Made-up waveforms
# -----------------------------------------------------------------------------

# Trapezoid of 0 to 1 V with 20 ps edges, rising at each of rises and falling
# at each of falls (s), sampled every 5 ps up to stop
proc trapezoid {rises falls stop} {
    set times {}
    set values {}
    for {set k 0} {$k * 5e-12 <= $stop} {incr k} {
        set time [expr {$k * 5e-12}]
        set level 0.0
        foreach edge [lsort -real [concat $rises $falls]] {
            set part [expr {min(max(($time - $edge) / 20e-12, 0.0), 1.0)}]
            if {$edge in $rises} {
                set level [expr {$level + $part}]
            } else {
                set level [expr {$level - $part}]
            }
        }
        lappend times $time
        lappend values $level
    }
    return [list $times $values]
}

# Input high at the start, falling at 100 ps, rising at 1.038 ns, falling
# again at 1.976 ns. The output follows 470 ps later on rising edges and
# 520 ps later on falling ones.
lassign [trapezoid {-1e-9 1.038e-9} {100e-12 1.976e-9} 3e-9] times input
lassign [trapezoid {-1e-9 1.508e-9} {620e-12 2.496e-9} 3e-9] times output

# -----------------------------------------------------------------------------
# Edges
# -----------------------------------------------------------------------------

check::near crossing_mid [lindex [mismatchfig::crossings $times $input 0.5 rise] 0] 1.048e-9 1e-15
check::that falls_counted {[llength [mismatchfig::crossings $times $input 0.5 fall]] == 2}
check::near rise_delay  [mismatchfig::edge_delay $times $input $output 0.5 rise] 470e-12 1e-15
check::near fall_delay  [mismatchfig::edge_delay $times $input $output 0.5 fall 2] 520e-12 1e-15
check::near first_fall  [mismatchfig::edge_delay $times $input $output 0.5 fall 1] 520e-12 1e-15

# swapped ports give no output edge after the input one, or the wrong edge
check::that swapped_fall {[mismatchfig::edge_delay $times $output $input 0.5 fall 2] eq ""}
check::that swapped_rise {[mismatchfig::edge_delay $times $output $input 0.5 rise] eq ""}

# an output that has not switched when the run ends
lassign [trapezoid {-1e-9} {620e-12} 3e-9] times stuck
check::that no_output {[mismatchfig::edge_delay $times $input $stuck 0.5 rise] eq ""}

check::fails missing_input  {mismatchfig::edge_delay $times $input $output 0.5 rise 2} {*1 rise edges, not 2*}
check::fails flat_input     {mismatchfig::edge_delay $times $stuck $output 0.5 rise} {*0 rise edges*}
check::fails bad_direction  {mismatchfig::crossings $times $input 0.5 up} {*rise or fall*}
check::fails ragged         {mismatchfig::crossings {0 1 2} {0 1} 0.5 rise} {*length*}
check::fails garbled_value  {mismatchfig::crossings {0 1 2} {0 x 1} 0.5 rise} {*not a number*}
check::fails backward_time  {mismatchfig::crossings {0 2 1} {0 1 1} 0.5 rise} {*do not increase*}
check::fails empty_wave     {mismatchfig::crossings {} {} 0.5 rise} {*two samples*}

# -----------------------------------------------------------------------------
# Code search on a linear line: 1312 ps + 340 ps a coarse step, 13 ps a fine
# step. Coarse 1 is the last within 1876 ps at fine 0, and fine 17 (1873 ps)
# is nearer than fine 18 (1886 ps).
# -----------------------------------------------------------------------------

proc line {coarse fine} {
    return [expr {1312.0 + 340.0 * $coarse + 13.0 * $fine}]
}

# Runs the search as the bench does, with delays past bound left empty
proc search {target bound {coarseStart 1}} {
    set runs 0
    set coarse [dict create]
    for {set count 0} {$count < 20} {incr count} {
        set code [mismatchfig::next_code $coarse $target 11 $coarseStart]
        if {$code eq ""} break
        set delay [line $code 0]
        dict set coarse $code [expr {$delay > $bound ? "" : $delay}]
        incr runs
    }
    lassign [mismatchfig::bracket $coarse $target] best
    if {$best eq ""} {
        set best 0
    }
    set fine [dict create 0 [dict get $coarse $best]]
    # a slave 2 ps a unit slower than the mean master
    set slaveTop [expr {[line $best 31] / 4.0 + 2.0}]
    set first [mismatchfig::fine_start [dict get $coarse $best] $slaveTop $target 31]
    for {set count 0} {$count < 20} {incr count} {
        set code [mismatchfig::next_code $fine $target 31 $first]
        if {$code eq ""} break
        set delay [line $best $code]
        dict set fine $code [expr {$delay > $bound ? "" : $delay}]
        incr runs
    }
    return [list $best [mismatchfig::nearest $fine $target $bound] $runs]
}

lassign [search 1876.0 2026.0] coarse fine runs
check::that search_coarse {$coarse == 1}
check::that search_fine   {$fine == 17}
check::that search_runs   {$runs <= 4}

# target moved by half a fine step either way of fine 19
lassign [search [expr {[line 1 19] + 6.0}] 1e9] coarse fine
check::that nearest_below {$coarse == 1 && $fine == 19}
lassign [search [expr {[line 1 19] + 7.0}] 1e9] coarse fine
check::that nearest_above {$coarse == 1 && $fine == 20}

# coarse 3 within the target, and a start above the answer
lassign [search [line 3 10] 1e9 5] coarse fine runs
check::that search_high_coarse {$coarse == 3 && $fine == 10}
check::that search_high_runs   {$runs <= 9}

# shorter than the shortest code: coarse 0, fine 0
lassign [search 1000.0 1e9] coarse fine
check::that search_floor {$coarse == 0 && $fine == 0}

# longer than the longest code: coarse 11, fine 31
lassign [search 9000.0 1e9] coarse fine
check::that search_ceiling {$coarse == 11 && $fine == 31}

check::that fine_guess     {[mismatchfig::fine_start 1652 [expr {2055.0 / 4}] 1876 31] == 17}
check::that fine_no_slave  {[mismatchfig::fine_start 1652 {} 1876 31] == 16}
check::that fine_low_end   {[mismatchfig::fine_start 1652 [expr {2055.0 / 4}] 1600 31] == 1}
check::that fine_high_end  {[mismatchfig::fine_start 1652 [expr {2055.0 / 4}] 2100 31] == 31}
check::fails fine_short    {mismatchfig::fine_start 1652 400 1876 31} {*not longer*}
check::fails fine_garbled  {mismatchfig::fine_start 1652 x 1876 31} {*not a number*}
check::that next_first {[mismatchfig::next_code {} 1876 11 1] == 1}
check::that next_ramp  {[mismatchfig::next_code {1 1652} 1876 11 1] == 2}
check::that next_down  {[mismatchfig::next_code {1 {}} 1876 11 1] == 0}
check::that next_done  {[mismatchfig::next_code {1 1652 2 {}} 1876 11 1] eq ""}
check::fails out_of_range {mismatchfig::next_code {1 1652 12 {}} 1876 11 1} {*outside 0 to 11*}
check::fails not_rising  {mismatchfig::next_code {0 1700 1 1600} 1876 11 1} {*does not rise*}
check::fails crossed     {mismatchfig::bracket {0 {} 1 1600} 1876} {*does not rise*}
check::fails code_word   {mismatchfig::bracket {one 1600} 1876} {*not an integer*}
check::fails delay_word  {mismatchfig::bracket {1 fast} 1876} {*not a number*}
check::fails none_measured {mismatchfig::nearest {0 {}} 1876 2000} {*no code*}
check::fails far_short   {mismatchfig::nearest {20 1700 21 {}} 1876 2000} {*longer run*}
check::that  near_short  {[mismatchfig::nearest {20 1860 21 {}} 1876 2000] == 20}
check::that  tie_lower   {[mismatchfig::nearest {20 1870 21 1882} 1876 2000] == 20}

# -----------------------------------------------------------------------------
# Worse edge, sign kept
# -----------------------------------------------------------------------------

check::near worse_second_negative [mismatchfig::worse 10 -20] -20 0
check::near worse_first_negative  [mismatchfig::worse -20 10] -20 0
check::near worse_first_positive  [mismatchfig::worse 20 -10] 20 0
check::near worse_second_positive [mismatchfig::worse -10 20] 20 0
check::near worse_tie             [mismatchfig::worse 15 -15] 15 0
check::fails worse_missing  {mismatchfig::worse 10 {}} {*not a number*}
check::fails worse_garbled  {mismatchfig::worse 10 1O} {*not a number*}

# -----------------------------------------------------------------------------
# Quarter-cycle error: line 1876 ps, so the mean unit is 469 ps
# -----------------------------------------------------------------------------

set late [mismatchfig::quarter 1876.0 472.0 521.0]
check::near quarter_mean [dict get $late mean] 469.0 1e-9
check::near quarter_rise [dict get $late rise] 3.0 1e-9
check::near quarter_fall [dict get $late fall] 52.0 1e-9
check::near quarter_late [dict get $late error] 52.0 1e-9

# a slave whose falling edge is early, and one whose rising edge is late
check::near quarter_early [dict get [mismatchfig::quarter 1876.0 472.0 449.0] error] -20.0 1e-9
check::near quarter_rise_worse [dict get [mismatchfig::quarter 1876.0 449.0 472.0] error] -20.0 1e-9

check::fails quarter_missing {mismatchfig::quarter 1876.0 {} 470.0} {*not a number*}
check::fails quarter_zero    {mismatchfig::quarter 0 470.0 470.0} {*not positive*}

check::done
