# =============================================================================
# deck.test.tcl   Deck writing and ngspice run checks
# =============================================================================

set here [file dirname [file normalize [info script]]]
source $here/lib/check.tcl
source $here/../benches/lib/deck.tcl

# -----------------------------------------------------------------------------
# Codes
# -----------------------------------------------------------------------------

check::that thermometer {[deck::code_bits 3 0] eq {1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0}}
check::that fine_binary {[lrange [deck::code_bits 0 19] 11 end] eq {1 1 0 0 1}}
check::that top_code {[deck::code_bits 11 31] eq [lrepeat 16 1]}
check::fails coarse_high {deck::code_bits 12 0} {*outside*}
check::fails fine_negative {deck::code_bits 0 -1} {*outside*}
check::that node_order {[lrange [deck::code_nodes m] 10 11] eq {mt10 mf0}}

# -----------------------------------------------------------------------------
# Sources
# -----------------------------------------------------------------------------

check::that pwl_line {[deck::pwl Va a {0 1e-9} {0 {{vdd}}}] eq "Va a 0 pwl(0 0 1e-09 {vdd})"}
set points [deck::clock 2e-9 1e-10 0 10e-9 20e-9 30e-9]
# 15 periods fit, 5 of them are stopped, four points each, plus the origin
check::that clock_points {[llength $points] == 2 * (4 * 10 + 1)}
set stopped 0
foreach {time value} $points {
    if {$time > 10e-9 && $time < 20e-9} {
        incr stopped
    }
}
check::that clock_stopped {$stopped == 0}

# -----------------------------------------------------------------------------
# ngspice runs
# -----------------------------------------------------------------------------

set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] deck.[pid]]
file mkdir $folder
set good [file join $folder good.sp]
set file [open $good w]
puts $file "divider\nV1 a 0 2\nR1 a b 1k\nR2 b 0 3k\n.control\nop\nprint v(b)\n.endc\n.end"
close $file
check::that run_value {[regexp {v\(b\)\s*=\s*1\.5} [deck::run $good [file join $folder good.log]]]}

set bad [file join $folder bad.sp]
set file [open $bad w]
puts $file "broken\nV1 a 0 2\nM1 a a 0 0 nomodel\n.control\nop\n.endc\n.end"
close $file
check::fails run_error {deck::run $bad [file join $folder bad.log]} {*}
check::fails run_missing {deck::run [file join $folder none.sp] [file join $folder none.log]} {*}
# The deck file holds @MAXSTEP@, and the deck that ran is left in its place
set stepped [file join $folder stepped.sp]
set file [open $stepped w]
puts $file "step retry\nV1 a 0 pulse(0 1 0 1p 1p 1n 2n)\nR1 a b 1k\nC1 b 0 1p\n.control\ntran @MAXSTEP@ 4n 0 @MAXSTEP@\nmeas tran top max v(b)\n.endc\n.end"
close $file
check::that run_steps {[regexp {top\s*=} [deck::run_steps $stepped [file join $folder stepped.log] {} {1e-11}]]}
set file [open $stepped]
set ran [read $file]
close $file
check::that run_steps_deck_left {[string first "tran 1e-11 4n 0 1e-11" $ran] >= 0}
check::fails run_steps_no_marker {deck::run_steps $stepped [file join $folder stepped.log] {} {1e-11}} {*no @MAXSTEP@*}
set file [open [file join $folder bad2.sp] w]
puts $file "broken\nM1 a a 0 0 nomodel\n.control\nop\n.endc\n.end\n* @MAXSTEP@"
close $file
check::fails run_steps_no_limits {deck::run_steps [file join $folder bad2.sp] [file join $folder bad2.log] {} {}} {*no step limits*}
check::fails run_steps_other {deck::run_steps [file join $folder bad2.sp] [file join $folder bad2.log] {} {1e-11 2e-11}} {*fault*}

# A run in the background: its value, its update lines, its faults
set progressFile [file join $folder progress.txt]
set file [open [file join $folder talk.sp] w]
puts $file "talk\nV1 a 0 2\nR1 a b 1k\nR2 b 0 1k\n.control\nop\necho update 1 state 3\necho other line\nprint v(b)\n.endc\n.end"
close $file
set handle [deck::start [file join $folder talk.sp] [file join $folder talk.log] $progressFile]
check::that start_value {[regexp {v\(b\)\s*=\s*1\.0*e\+00} [deck::finish $handle]]}
set file [open $progressFile]
set told [read $file]
close $file
check::that start_progress {[string trim $told] eq "update 1 state 3"}
check::fails start_error {deck::finish [deck::start $bad [file join $folder bad.log]]} {*}
check::fails start_missing {deck::start [file join $folder none.sp] [file join $folder none.log]} {*no deck*}
set file [open $stepped w]
puts $file "step retry\nV1 a 0 pulse(0 1 0 1p 1p 1n 2n)\nR1 a b 1k\nC1 b 0 1p\n.control\ntran @MAXSTEP@ 4n 0 @MAXSTEP@\nmeas tran top max v(b)\n.endc\n.end"
close $file
check::that start_steps {[regexp {top\s*=} [deck::finish_steps [deck::start_steps $stepped [file join $folder stepped.log] {} {1e-11}]]]}
check::fails start_steps_no_limits {deck::start_steps $stepped [file join $folder stepped.log] {} {}} {*no @MAXSTEP@*}
set file [open [file join $folder bad2.sp] w]
puts $file "broken\nM1 a a 0 0 nomodel\n.control\nop\n.endc\n.end\n* @MAXSTEP@"
close $file
check::fails start_steps_fault {deck::finish_steps [deck::start_steps [file join $folder bad2.sp] [file join $folder bad2.log] {} {1e-11 2e-11}]} {*fault*}
# A step limit that reports too small a time step passes on to the next
set retryDeck "step retry\nV1 a 0 pulse(0 1 0 1p 1p 1n 2n)\nR1 a b 1k\nC1 b 0 1p\n.control\nlet limit = @MAXSTEP@\nif limit > 1.5e-11\necho Timestep too small in this test\nend\ntran 1e-11 4n 0 @MAXSTEP@\nmeas tran top max v(b)\n.endc\n.end"
set file [open $stepped w]
puts $file $retryDeck
close $file
check::that start_steps_retry {[regexp {top\s*=} [deck::finish_steps [deck::start_steps $stepped [file join $folder stepped.log] {} {2e-11 1e-11}]]]}
set file [open $stepped]
set ran [read $file]
close $file
check::that start_steps_retry_deck {[string first "tran 1e-11 4n 0 1e-11" $ran] >= 0}
set file [open $stepped w]
puts $file $retryDeck
close $file
check::fails start_steps_too_small {deck::finish_steps [deck::start_steps $stepped [file join $folder stepped.log] {} {2e-11}]} {*Timestep too small*}

# A run stopped early leaves no ngspice behind
set long [file join $folder long_[pid].sp]
set file [open $long w]
puts $file "long\nV1 a 0 pulse(0 1 0 1p 1p 1n 2n)\nR1 a b 1k\nC1 b 0 1p\n.control\ntran 1p 100u 0 1p\n.endc\n.end"
close $file
set handle [deck::start $long [file join $folder long.log]]
after 500
check::that stop_running {![catch {exec pgrep -f $long}]}
deck::stop $handle
after 500
check::that stop_gone {[catch {exec pgrep -f $long}]}

# A failed measure passes only when it is named
set measured [file join $folder measured.sp]
set file [open $measured w]
puts $file "measure\nV1 a 0 pulse(0 1 0 1p 1p 1n 2n)\nR1 a b 1k\nC1 b 0 1p\n.control\ntran 10p 4n\nmeas tran never trig v(b) val=0.5 rise=1 targ v(b) val=2 rise=1\nmeas tran width trig v(b) val=0.5 rise=1 targ v(b) val=0.5 fall=1\n.endc\n.end"
close $file
check::that may_fail_named {[regexp {width\s*=} [deck::run $measured [file join $folder measured.log] {} {never}]]}
check::fails may_fail_unnamed {deck::run $measured [file join $folder measured.log]} {*measure*never*}
check::fails may_fail_other {deck::run $measured [file join $folder measured.log] {} {width}} {*measure*never*}
check::that expected_line {[deck::expected_failure " meas tran never trig v(b) val=0.5 rise=1 failed!" never]}
check::that other_line {![deck::expected_failure "Error: measure  nevermore  trig(TARG) : out of interval" never]}

# ngspice works in the deck's own folder, whatever the caller's
set sub [file join $folder sub]
file mkdir $sub
set where [file join $sub where.sp]
set out [open $where w]
puts $out "* working folder\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nwrdata here.txt v(a)\n.endc\n.end"
close $out
deck::run $where [file join $sub where.log]
check::that run_in_deck_folder {[file exists [file join $sub here.txt]] && ![file exists here.txt]}
file delete [file join $sub here.txt]
set handle [deck::start $where [file join $sub where_started.log]]
deck::finish $handle
check::that start_in_deck_folder {[file exists [file join $sub here.txt]] && ![file exists here.txt]}

# -----------------------------------------------------------------------------
# Step limit and options
# -----------------------------------------------------------------------------

check::near step_limit_fast [deck::step_limit 1.876e-9] 9.38e-12 1e-15
check::near step_limit_slow [deck::step_limit 2.5e-9] 10e-12 1e-15
set headerPath [file join $folder header.spice]
set out [open $headerPath w]
puts $out "* run at ss\n.temp -40.0\n.param vdd=1.71\n.param wire_cap=1.225"
close $out
set env(SIGNOFF_HEADER) $headerPath
set env(SIGNOFF_NETLIST) [file join $folder cells.spice]
set out [open $env(SIGNOFF_NETLIST) w]
puts $out ".subckt u in out VDD VSS\nC1 in VSS 2e-15\nC2 VDD VSS 1e-13\n.ends"
close $out
set env(SIGNOFF_DIR) $folder
set env(SIGNOFF_WIRE_CAP) 1.225
set env(SIGNOFF_TEMP) -40
check::that head_klu {[string match "*\n.option klu" [deck::head title {} {} {klu}]]}
check::that head_plain {[string first klu [deck::head title {} {}]] < 0}

# Wiring: the scaled netlist and the wire estimates, never signoff's own copy
set head [deck::head title {} {}]
check::that head_scaled_netlist {[string match "*.include [file join $folder cells_wire_cap.spice]\n*" $head]}
check::that head_not_raw_netlist {[string first ".include $env(SIGNOFF_NETLIST)" $head] < 0}
check::that head_wires {[string match "*circuits/wires.sp*" $head]}
set file [open [file join $folder cells_wire_cap.spice]]
set scaledText [read $file]
close $file
check::that head_netlist_scaled {[regexp -line {^C1 in VSS 2.45e-15$} $scaledText] && [regexp -line {^C2 VDD VSS 1e-13$} $scaledText]}
unset env(SIGNOFF_WIRE_CAP)
check::fails head_no_wire_cap {deck::head title {} {}} {*SIGNOFF_WIRE_CAP is not set*}
set env(SIGNOFF_WIRE_CAP) 0.899
check::fails head_other_wire_cap {deck::head title {} {}} {*sets wire_cap 1.225, SIGNOFF_WIRE_CAP is 0.899*}
set env(SIGNOFF_WIRE_CAP) 1.225

# Temperature: the header's .temp must be SIGNOFF_TEMP, set once
set env(SIGNOFF_TEMP) 125
check::fails head_other_temp {deck::head title {} {}} {*sets .temp -40.0, SIGNOFF_TEMP is 125*}
unset env(SIGNOFF_TEMP)
check::fails head_no_temp {deck::head title {} {}} {*SIGNOFF_TEMP is not set*}
set env(SIGNOFF_TEMP) -40
set out [open $headerPath w]
puts $out "* run at ss\n.temp -40.0\n.temp 125\n"
close $out
check::fails head_two_temps {deck::check_temperature $headerPath} {*must set .temp once*}
set out [open $headerPath w]
puts $out "* run at ss\n.param vdd=1.71"
close $out
check::fails head_missing_temp {deck::check_temperature $headerPath} {*must set .temp once*}
check::fails head_missing_file {deck::check_temperature [file join $folder none.spice]} {*no corner header*}
set out [open $headerPath w]
puts $out "* run at tt\n.temp 27\n.param wire_cap=1.225\n"
close $out
set env(SIGNOFF_TEMP) 27.0
check::that head_same_value {[catch {deck::check_temperature $headerPath}] == 0}
# Whole-core slots: with one slot, a second taker gives up after its rounds
set deck::core_folder [file join $folder slots]
set deck::core_slots 1
set deck::core_rounds 2
set deck::core_wait 10
set first [deck::take_slot]
check::fails slot_busy {deck::take_slot} {*no whole-core slot*}
deck::give_slot $first
set again [deck::take_slot]
check::that slot_freed {$again ne ""}
deck::give_slot $again
set deck::core_slots 2
set first [deck::take_slot]
set second [deck::take_slot]
check::that slot_second {$second ne "" && $second ne $first}
deck::give_slot $first
deck::give_slot $second
file delete -force $folder


# K_RESET read from the RTL: a known file, and one without the parameter
set kdir [file join [pwd] k_reset_case]
file mkdir [file join $kdir rtl]
set saved $deck::root
set deck::root $kdir
set out [open [file join $kdir rtl dll_ctrl.sv] w]
puts $out "  localparam logic \[4:0\]  K_RESET    = 5'd23;"
close $out
check::that k_reset_read {[deck::k_reset] == 23}
set out [open [file join $kdir rtl dll_ctrl.sv] w]
puts $out "  localparam logic \[4:0\]  K_STEP = 5'd23;"
close $out
check::that k_reset_missing {[catch {deck::k_reset}] == 1}
set deck::root $saved
file delete -force $kdir

# Process CPU: user, system and waited children's times, in clock ticks
set stat {4242 (tclsh sweep (2)) S 1 4242 4242 0 -1 4194304 900 12 0 0 150 30 2200 420 20 0 1 0 77 1000 200}
check::near stat_cpu_known [deck::stat_cpu $stat 100] 28.0 1e-9
check::near stat_cpu_ticks [deck::stat_cpu $stat 250] 11.2 1e-9
check::fails stat_cpu_short {deck::stat_cpu {4242 (tclsh) S 1 2 3} 100} {*fields*}
check::fails stat_cpu_garbled {deck::stat_cpu {4242 (tclsh) S 1 4242 4242 0 -1 4194304 900 12 0 0 x 30 2200 420 20} 100} {*garbled time*}
check::fails stat_cpu_no_name {deck::stat_cpu {4242 tclsh S 1} 100} {*garbled process*}
check::fails stat_cpu_zero_ticks {deck::stat_cpu $stat 0} {*clock ticks*}
check::that process_cpu_runs {[deck::process_cpu] >= 0}

# apply high for eight periods from each change, both changes in order
lassign [deck::apply_pulses {1e-9 20e-9} 1e-9 0.1e-9] pulseTimes pulseLevels
check::that apply_count {[llength $pulseTimes] == 9 && [llength $pulseLevels] == 9}
check::near apply_close [lindex $pulseTimes 3] 9e-9 1e-18
check::near apply_second [lindex $pulseTimes 5] 20e-9 1e-18
check::near apply_second_close [lindex $pulseTimes 8] 28.1e-9 1e-18
check::that apply_levels {$pulseLevels eq {0 0 {{vdd}} {{vdd}} 0 0 {{vdd}} {{vdd}} 0}}
check::that apply_none {[deck::apply_pulses {} 1e-9 0.1e-9] eq {0 0}}
check::fails apply_garbled {deck::apply_pulses {soon} 1e-9 0.1e-9} {*non-numeric*}

check::done
