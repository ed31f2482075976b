# ============================================================================
# model_stand_ins.test.tcl   Checks the behavioural stand-ins in ngspice
# ============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]

# ----------------------------------------------------------------------------
# Expected figures of tests/model_stand_ins.sp
# ----------------------------------------------------------------------------
# name                        low       high
set expected {
    unit_delay_c0f0_ps         179.0     181.0
    unit_delay_c11f31_ps      1124.9    1126.9
    unit_step_coarse_ps         74.0      76.0
    unit_lsb_ps                  2.9       4.9
    unit_fine_msb_ps            61.4      63.4
    unit_fall_skew_ps           -1.0       1.0
    unit_recovery_ps            -1.0       1.0
    unit_slow_edge_c0f0_ps      -1.0       1.0
    unit_slow_edge_c11f31_ps    -1.0       1.0
    unit_output_edge_ps          1.0      40.0
    unit_tap_skew_ps            -1.0       1.0
    unit_table_s1_ps            49.0      51.0
    unit_table_w4_ps            99.0     101.0
    line_delay_533_rise_ps    1867.6    1871.6
    line_delay_533_fall_ps    1867.6    1871.6
    ckrx_delay_ps               39.0      41.0
    obuf_delay_ps              119.0     121.0
    obuf_complement_skew_ps     -1.0       1.0
    ckrx_set_delay_ps           69.0      71.0
    obuf_set_delay_ps          149.0     151.0
    pd_q_early                   1         1
    pd_q_late                    0         0
    pd_q_late_offset             1         1
    pd_q_early_offset            0         0
    div8_reset_low               1         1
    div8_ratio                   7.99      8.01
    retime_loaded                1         1
    retime_held                  1         1
    retime_reset                 1         1
    retime_blocked               1         1
}

# tests/cases/pd_resolution.sp: the detector at the model loop's 10 ps step,
# data 2 ps before and after its clock for 38 cycles. A detector whose
# inputs are timed only to the step reads the late data as early in every
# cycle; one with its sign swapped reads both wrong.
set resolution {
    early_lead_ps      1.5       3.0
    late_lag_ps        1.5       3.0
    early_ones        38        38
    late_zeros        38        38
}

set passed 0
set failed 0

proc report {ok text} {
    global passed failed
    if {$ok} {
        incr passed
        puts "ok    $text"
    } else {
        incr failed
        puts "FAIL  $text"
    }
}

proc finish {} {
    global passed failed
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}

# ----------------------------------------------------------------------------
# Build and run
# ----------------------------------------------------------------------------
if {[catch {exec make -s -C [file join $root model] 2>@1} message]} {
    report 0 "OSDI build: $message"
    finish
}

proc check_deck {folder deck name expected} {
    global root
    set log [file join $root build model $name.log]
    cd [file join $root $folder]
    set status [catch {exec ngspice -b $deck 2>@1} output]
    file mkdir [file dirname $log]
    set channel [open $log w]
    puts $channel $output
    close $channel

    report [expr {$status == 0}] "$deck: ngspice run (log in [file join build model $name.log])"
    if {[regexp -nocase -line {^.*error.*$} $output line]} {
        report 0 "$deck: ngspice log: $line"
    } else {
        report 1 "$deck: no error in the ngspice log"
    }

    set figures [dict create]
    foreach text [split $output \n] {
        if {[regexp {^\s*(\w+) = ([-+0-9.eE]+)\s*$} $text -> figure value] && [string is double -strict $value]} {
            dict lappend figures $figure $value
        }
    }

    foreach {figure low high} $expected {
        if {![dict exists $figures $figure]} {
            report 0 "$deck: $figure missing"
            continue
        }
        set values [dict get $figures $figure]
        if {[llength $values] != 1} {
            report 0 "$deck: $figure printed [llength $values] times"
            continue
        }
        set value [lindex $values 0]
        report [expr {$value >= $low && $value <= $high}] "$deck: $figure = $value (expected $low to $high)"
    }
}

check_deck . tests/model_stand_ins.sp model_stand_ins $expected
check_deck tests/cases pd_resolution.sp pd_resolution $resolution

finish
