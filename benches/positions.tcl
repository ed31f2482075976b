# =============================================================================
# positions.tcl   Slave against master units in their core positions
# =============================================================================
# The whole core on transistors with mismatch off, dqs running like ck. The
# master and slave codes are loaded together at coarse 2 and fine 0, 16 and
# 31 in turn, and each unit's delay is taken between its own ports.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib loopfig.tcl]
source [file join $root benches lib deck.tcl]

proc fail {message} {
    puts stderr "positions.tcl: $message"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        fail "$name is not set; run it through signoff"
    }
}

set folder $env(SIGNOFF_DIR)
set half   [expr {$env(SIGNOFF_VDD) / 2}]
set period 1.876e-9
set edge   60e-12
set coarse 2
set fines  {0 16 31}
set phase  9
set start  1e-9
set reset  [expr {$start + 0.8 * $period}]
set cycles [expr {2 + $phase * [llength $fines]}]
set end    [expr {$start + $cycles * $period}]

# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

set deck [file join $folder positions.sp]
set file [open $deck w]
puts $file [deck::head "positions bench: five units in the core at 533 MHz" {retime dll_core} {} {klu}]
puts $file [deck::core_sources]
puts $file "Cpd_q pd_q 0 {cw_pdq}\nCctl ctl_clk 0 {cw_ctl}"
set clock [join [deck::clock $period $edge $start $end $end $end] { }]
puts $file "Vck ck_source 0 pwl($clock)"
puts $file "Vdqs dqs_source 0 pwl($clock)"
puts $file [deck::pwl Vrst rst_n [list 0 $reset [expr {$reset + $edge}]] {0 0 {{vdd}}}]

# One load a phase: the code and apply rise together, apply stays 8 cycles
set changes {}
foreach fine $fines index {0 1 2} {
    lappend changes [expr {$start + (1.3 + $index * $phase) * $period}]
}
set codes {}
foreach fine $fines {
    lappend codes [deck::code_bits $coarse $fine]
}
foreach node [deck::code_nodes {}] bit0 [lindex $codes 0] bit1 [lindex $codes 1] bit2 [lindex $codes 2] {
    set times {0}
    set values {0}
    foreach change $changes bit [list $bit0 $bit1 $bit2] {
        lappend times $change [expr {$change + $edge}]
        lappend values [lindex $values end] [deck::level $bit]
    }
    puts $file [deck::pwl Vm$node m$node $times $values]
    puts $file [deck::pwl Vs$node s$node $times $values]
}
lassign [deck::apply_pulses $changes $period $edge] times values
puts $file [deck::pwl Vm_apply m_apply $times $values]
puts $file [deck::pwl Vs_apply s_apply $times $values]
puts $file "Xcore ck dqs dqs90 rst_n upd_ok ctl_clk pd_q [deck::code_nodes m] m_apply [deck::code_nodes s] s_apply vdd 0 dll_core"

set nodes {xcore.u1_in xcore.u2_in xcore.u3_in xcore.u4_in xcore.line_out xcore.u5_in xcore.s_out}
set vectors {}
foreach node $nodes {
    lappend vectors v($node)
}
puts $file ".control\nset num_threads=1"
puts $file "save [join $vectors { }]"
puts $file "tran @MAXSTEP@ [format %.6g $end] 0 @MAXSTEP@"
puts $file "set wr_singlescale\nset wr_vecnames"
puts $file "wrdata [file join $folder positions.txt] [join $vectors { }]"
puts $file ".endc\n.end"
close $file

set limit [deck::step_limit $period]
set maxima [list $limit [expr {0.8 * $limit}] [expr {0.64 * $limit}]]
if {[catch {deck::run_core $deck [file join $folder positions.log] {} $maxima} message]} {
    fail $message
}

# -----------------------------------------------------------------------------
# Unit delays, both edges, last four cycles of each phase
# -----------------------------------------------------------------------------

if {[catch {
    set columns [loopfig::read_table [file join $folder positions.txt]]
    set times [dict get $columns time]
    set pairs {
        master1 xcore.u1_in    xcore.u2_in
        master2 xcore.u2_in    xcore.u3_in
        master3 xcore.u3_in    xcore.u4_in
        master4 xcore.u4_in    xcore.line_out
        slave   xcore.u5_in    xcore.s_out
    }
    set worst {}
    foreach fine $fines change $changes {
        set from [expr {$change + ($phase - 4.5) * $period}]
        set to [expr {$change + ($phase - 0.5) * $period}]
        set delays [dict create]
        foreach {unit input output} $pairs {
            set both {}
            foreach direction {rise fall} {
                set in [loopfig::crossings $times [dict get $columns v($input)] $half $direction]
                set out [loopfig::crossings $times [dict get $columns v($output)] $half $direction]
                lappend both [loopfig::mean [loopfig::unit_delays $in $out $from $to]]
            }
            dict set delays $unit [loopfig::mean $both]
        }
        foreach unit {master1 master2 master3 master4} {
            set difference [expr {[dict get $delays slave] - [dict get $delays $unit]}]
            puts "slave_less_${unit}_f${fine}_ps = [format %.2f [expr {$difference * 1e12}]]"
            lappend worst $difference
        }
        puts "slave_f${fine}_ps = [format %.2f [expr {[dict get $delays slave] * 1e12}]]"
    }
    puts "slave_less_master_ps = [format %.2f [expr {[loopfig::largest $worst] * 1e12}]]"
} message]} {
    fail $message
}
