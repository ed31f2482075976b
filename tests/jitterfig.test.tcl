# =============================================================================
# jitterfig.test.tcl   Known-answer tests of the jitter bench figures
# =============================================================================

set here [file dirname [file normalize [info script]]]
source $here/lib/check.tcl
source $here/../benches/lib/jitterfig.tcl

# -----------------------------------------------------------------------------
# Made-up waveforms
# -----------------------------------------------------------------------------

# Square wave from 0 V to 1 V sampled every 5 ps, with 50 ps linear ramps
# centred on the given rising and falling times
proc square {rising falling stop} {
    set edges {}
    foreach time $rising { lappend edges [list $time 1] }
    foreach time $falling { lappend edges [list $time 0] }
    set edges [lsort -real -index 0 $edges]
    lappend edges [list 1e9 0]
    set times {}
    set values {}
    set level 0.0
    set next 0
    for {set k 0} {$k * 5e-12 <= $stop} {incr k} {
        set time [expr {$k * 5e-12}]
        lassign [lindex $edges $next] at rises
        while {$time >= $at + 25e-12} {
            set level [expr {double($rises)}]
            incr next
            lassign [lindex $edges $next] at rises
        }
        set share [expr {min(1.0, max(0.0, ($time - $at) / 50e-12 + 0.5))}]
        lappend times $time
        lappend values [expr {$rises ? max($level, $share) : min($level, 1.0 - $share)}]
    }
    return [list $times $values]
}

# 40 input periods of 2.5 ns; the output follows by 1 ns plus a sinusoid of
# 7 ps amplitude with a period of 40 edges, so its peak-to-peak is 14 ps on
# both edges. The output stays high for 0.9 ns only, so a falling edge taken
# for a rising one moves the delay by 0.35 ns.
set period 2.5e-9
set amplitude 7e-12
set rising_in {}
set falling_in {}
set rising_out {}
set falling_out {}
for {set k 0} {$k < 40} {incr k} {
    set start [expr {1e-9 + $k * $period}]
    set wobble [expr {$amplitude * sin(2 * acos(-1) * $k / 40.0)}]
    lappend rising_in $start
    lappend falling_in [expr {$start + 0.9e-9}]
    lappend rising_out [expr {$start + 1e-9 + $wobble}]
    lappend falling_out [expr {$start + 1.9e-9 - $wobble / 2}]
}
set stop [expr {1e-9 + 41 * $period}]
lassign [square $rising_in $falling_in $stop] times input
lassign [square $rising_out $falling_out $stop] - output

# -----------------------------------------------------------------------------
# Crossings
# -----------------------------------------------------------------------------

set found [jitterfig::crossings $times $input 0.5 rise]
check::that rise_count {[llength $found] == 40}
check::near rise_first [lindex $found 0] 1e-9 1e-15
check::near rise_last [lindex $found end] [lindex $rising_in end] 1e-15
set found [jitterfig::crossings $times $input 0.5 fall]
check::that fall_count {[llength $found] == 40}
check::near fall_first [lindex $found 0] 1.9e-9 1e-15

# off-centre threshold: a 50 ps ramp reaches 0.8 V 15 ps after its centre
check::near rise_high_level [lindex [jitterfig::crossings $times $input 0.8 rise] 0] 1.015e-9 1e-15
check::near fall_high_level [lindex [jitterfig::crossings $times $input 0.8 fall] 0] 1.885e-9 1e-15

# ringing about the threshold gives one edge at the last crossing
set ring_times  {0 1 2 3 4 5 6}
set ring_values {0 0.58 0.45 0.55 0.9 1 1}
set found [jitterfig::crossings $ring_times $ring_values 0.5 rise]
check::that ring_one_edge {[llength $found] == 1}
check::near ring_last_crossing [lindex $found 0] 2.5 1e-12

check::fails crossing_direction {jitterfig::crossings $times $input 0.5 up} {*rise or fall*}
check::fails crossing_lengths {jitterfig::crossings {0 1 2} {0 1} 0.5 rise} {*length*}

# -----------------------------------------------------------------------------
# Delays and peak-to-peak
# -----------------------------------------------------------------------------

set first 0.5e-9
set last  [expr {1e-9 + 39.5 * $period}]
set rise_pairs [jitterfig::edge_delays \
    [jitterfig::crossings $times $input 0.5 rise] \
    [jitterfig::crossings $times $output 0.5 rise] $period $first $last]
set fall_pairs [jitterfig::edge_delays \
    [jitterfig::crossings $times $input 0.5 fall] \
    [jitterfig::crossings $times $output 0.5 fall] $period $first $last]
set rise_delays [lmap pair $rise_pairs {lindex $pair 1}]
set fall_delays [lmap pair $fall_pairs {lindex $pair 1}]
check::that pairs_rise {[llength $rise_pairs] == 40}
check::near delay_mean [jitterfig::mean $rise_delays] 1e-9 1e-15
check::near rise_pp [jitterfig::peak_to_peak $rise_delays] 14e-12 1e-15
check::near fall_pp [jitterfig::peak_to_peak $fall_delays] 7e-12 1e-15

# a falling output edge paired with a rising input edge
set swapped [jitterfig::edge_delays \
    [jitterfig::crossings $times $input 0.5 rise] \
    [jitterfig::crossings $times $output 0.5 fall] $period $first $last]
check::near swapped_edge [jitterfig::mean [lmap pair $swapped {lindex $pair 1}]] 1.9e-9 1e-15

# next edge: the first one after the time, within one period
check::near next_edge [jitterfig::next_edge {1.0 2.0 3.0} 1.5 1.0] 2.0 1e-12
check::near next_edge_equal [jitterfig::next_edge {1.0 2.0 3.0} 2.0 1.5] 3.0 1e-12
check::fails next_edge_late {jitterfig::next_edge {1.0 3.0} 1.5 1.0} {*no output edge*}
check::fails next_edge_none {jitterfig::next_edge {1.0} 1.5 1.0} {*no output edge*}

# a lost output edge leaves its input edge without a partner in the period
check::fails missing_output {jitterfig::edge_delays $rising_in [lreplace $rising_out 5 5] $period $first $last} {*no output edge*}
check::fails no_edges {jitterfig::edge_delays $rising_in $rising_out $period 200e-9 300e-9} {*fewer than two*}
check::fails pp_one {jitterfig::peak_to_peak {1.0}} {*at least two*}
check::fails pp_garbled {jitterfig::peak_to_peak {1.0 nan 2.0}} {*garbled*}
check::near pp_order [jitterfig::peak_to_peak {3 -2 7 1}] 9.0 1e-12

# -----------------------------------------------------------------------------
# Worse edge
# -----------------------------------------------------------------------------

check::that worse_fall {[jitterfig::worse 20.5 31.25] eq {fall 31.25}}
check::that worse_rise {[jitterfig::worse 31.25 20.5] eq {rise 31.25}}
check::fails worse_garbled {jitterfig::worse 20 {}} {*garbled*}
check::fails worse_nan {jitterfig::worse nan 20} {*garbled*}

# -----------------------------------------------------------------------------
# Ripple phases
# -----------------------------------------------------------------------------

# 20 edges of 400 MHz cover one period of 20 MHz at 18 degree steps; a
# second set started at 9 degrees fills the gaps.
set edges20 {}
for {set k 0} {$k < 20} {incr k} { lappend edges20 [expr {$k * 2.5e-9}] }
check::that phases_20 {[jitterfig::distinct_phases $edges20 20e6 0] == 20}
check::that phases_repeat {[jitterfig::distinct_phases [concat $edges20 $edges20] 20e6 0] == 20}
set both [jitterfig::distinct_phases [concat $edges20 [lmap t $edges20 {expr {$t + 1.25e-9}}]] 20e6 0]
check::that phases_40 {$both == 40}
check::that phases_wrap {[jitterfig::distinct_phases {0 49.99999e-9} 20e6 0] == 1}

# -----------------------------------------------------------------------------
# Waveform table
# -----------------------------------------------------------------------------

set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] jitterfig_test_[pid]]
file mkdir $folder
proc write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}
write $folder/good.txt " 0.0 0.1 0.0 1.7\n 1e-12 0.2 1e-12 1.6\n 2e-12 0.3 2e-12 1.5\n"
set table [jitterfig::read_table $folder/good.txt 2]
check::that table_columns {[llength $table] == 3}
check::near table_value [lindex $table 2 1] 1.6 1e-12
check::near table_time [lindex $table 0 2] 2e-12 1e-20

write $folder/short.txt " 0.0 0.1 0.0 1.7\n 1e-12 0.2 1e-12\n"
check::fails table_short {jitterfig::read_table $folder/short.txt 2} {*garbled*}
write $folder/word.txt " 0.0 0.1 0.0 1.7\n 1e-12 0.2 1e-12 x\n"
check::fails table_word {jitterfig::read_table $folder/word.txt 2} {*garbled*}
write $folder/back.txt " 0.0 0.1 0.0 1.7\n 2e-12 0.2 2e-12 1.6\n 1e-12 0.3 1e-12 1.5\n"
check::fails table_backwards {jitterfig::read_table $folder/back.txt 2} {*backwards*}
write $folder/skew.txt " 0.0 0.1 0.0 1.7\n 1e-12 0.2 3e-12 1.6\n"
check::fails table_times_differ {jitterfig::read_table $folder/skew.txt 2} {*differ*}
write $folder/empty.txt ""
check::fails table_empty {jitterfig::read_table $folder/empty.txt 2} {*fewer than two*}
check::fails table_missing {jitterfig::read_table $folder/none.txt 2} {*no waveform table*}
file delete -force $folder

check::done
