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
# A tran that fails on its first step limit passes on the next
set stepped [file join $folder stepped.sp]
set text "step retry\nV1 a 0 pulse(0 1 0 1p 1p 1n 2n)\nR1 a b 1k\nC1 b 0 1p\n.control\ntran @MAXSTEP@ 4n 0 @MAXSTEP@\nmeas tran top max v(b)\n.endc\n.end\n"
check::that run_steps {[regexp {top\s*=} [deck::run_steps $stepped $text [file join $folder stepped.log] {} {1e-11}]]}
check::fails run_steps_other {deck::run_steps $bad "broken\nM1 a a 0 0 nomodel\n.control\nop\n.endc\n.end\n" [file join $folder bad2.log] {} {1e-11 2e-11}} {*fault*}
file delete -force $folder

check::done
