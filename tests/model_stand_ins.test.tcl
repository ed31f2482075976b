# ============================================================================
# model_stand_ins.test.tcl   Checks the behavioural stand-ins in ngspice
# ============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
set log  [file join $root build model model_stand_ins.log]

# ----------------------------------------------------------------------------
# Expected figures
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

cd $root
set status [catch {exec ngspice -b tests/model_stand_ins.sp 2>@1} output]
set channel [open $log w]
puts $channel $output
close $channel

report [expr {$status == 0}] "ngspice run (log in [file join build model model_stand_ins.log])"
if {[regexp -nocase -line {^.*error.*$} $output line]} {
    report 0 "ngspice log: $line"
} else {
    report 1 "no error in the ngspice log"
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
set figures [dict create]
foreach text [split $output \n] {
    if {[regexp {^\s*(\w+) = ([-+0-9.eE]+)\s*$} $text -> name value] && [string is double -strict $value]} {
        dict lappend figures $name $value
    }
}

foreach {name low high} $expected {
    if {![dict exists $figures $name]} {
        report 0 "$name missing"
        continue
    }
    set values [dict get $figures $name]
    if {[llength $values] != 1} {
        report 0 "$name printed [llength $values] times"
        continue
    }
    set value [lindex $values 0]
    report [expr {$value >= $low && $value <= $high}] "$name = $value (expected $low to $high)"
}

finish
