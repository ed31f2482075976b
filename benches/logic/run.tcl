# =============================================================================
# run.tcl   Compiles and runs every controller testbench case
# =============================================================================

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
source [file join $root benches lib deck.tcl]

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work $env(SIGNOFF_DIR)
} else {
    set work [file join $root build logic]
}
file mkdir $work

set cases {
    cold_lock_533
    cold_lock_400
    stuck_low
    stuck_high
    short_line
    standby_settle
    standby_coarse
    standby_fine
    standby_locked
    standby_resume
    standby_override
    standby_failed
    standby_restart
    carry_upd_ok
    upd_ok_phases
    override_reads
    override_clamp
    release_above
    release_below
    release_above_standby
    release_below_standby
    stale_samples
    lock_walk
    carry_locked
    carry_k_limits
    resume_drift_up
    resume_drift_down
    resume_drift_carry
    lost_walk
    lost_hold
    restart_search
    preset_resume
    reset_known
    reset_states
}

proc abort {message} {
    puts stderr "run.tcl: error: $message"
    exit 1
}

# -----------------------------------------------------------------------------
# Compile
# -----------------------------------------------------------------------------
# The bench comes first so that its timescale also covers the controller.
set image [file join $work tb_dll_ctrl.vvp]
set sources [list \
    [file join $root benches logic tb_dll_ctrl.sv] \
    [file join $root rtl dll_cosim.sv] \
    [file join $root rtl dll_ctrl.sv]]

if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} output]} {
    abort "iverilog failed\n$output"
}

# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------
set failures 0
set count    0

foreach name $cases {
    if {[catch {exec vvp -n $image +case=$name 2>@1} output]} {
        abort "vvp failed in case $name\n$output"
    }
    set log [open [file join $work $name.log] w]
    puts -nonewline $log $output
    close $log

    set verdict ""
    set failed  ""
    foreach line [split $output "\n"] {
        if {[regexp "^case $name: (pass|FAIL .*)\$" $line -> result]} {
            set verdict $line
        } elseif {[regexp {^failed checks: (\d+)$} $line -> number]} {
            set failed $number
        }
    }
    if {$verdict eq "" || $failed eq ""} {
        abort "case $name printed no verdict\n$output"
    }

    puts $verdict
    incr failures $failed
    incr count
}

puts "failures = $failures"
puts "cases = $count"

# whole bench, compiles and simulations included
puts [format "process_cpu_s = %.1f" [deck::process_cpu]]
