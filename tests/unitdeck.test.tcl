#!/usr/bin/env tclsh
# =============================================================================
# unitdeck.test.tcl   Unit bench deck text
# =============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here lib check.tcl]
source [file join $here .. benches lib deck.tcl]
source [file join $here .. benches lib unitdeck.tcl]
source [file join $here .. benches lib unitfig.tcl]

# -----------------------------------------------------------------------------
# Code levels and measures
# -----------------------------------------------------------------------------

set lines [unitdeck::code_lines 3 5 1.8]
check::that "sixteen code lines" {[llength $lines] == 16}
check::that "t2 high at coarse 3" {[lindex $lines 2] eq "alter vt2 dc = 1.8"}
check::that "t3 low at coarse 3" {[lindex $lines 3] eq "alter vt3 dc = 0"}
check::that "f0 and f2 high at fine 5" {[lindex $lines 11] eq "alter vf0 dc = 1.8" && [lindex $lines 13] eq "alter vf2 dc = 1.8"}
check::that "f1 low at fine 5" {[lindex $lines 12] eq "alter vf1 dc = 0"}

set lines [unitdeck::run_lines delay 11 31 1.8 4.5]
check::that "rising edge first" {[lsearch -exact $lines "meas tran rise trig v(in) val=0.9 rise=1 targ v(out) val=0.9 rise=1"] >= 0}
check::that "falling edge half a period later" {[lsearch -exact $lines "meas tran fall trig v(in) val=0.9 fall=2 targ v(out) val=0.9 fall=2"] >= 0}
check::that "10 ps step" {[lsearch -exact $lines "tran 2p 4.50n 0 10p"] >= 0}

# 2.1 ns, one previous unit at coarse 0 and the same fine code, and 1.15 of
# the estimate: 400 ps at coarse 0 fine 0, 1400 ps at coarse 11 fine 31
# (the previous unit 512.9 ps) and 900 ps halfway
check::near "stop at the short end" [unitdeck::stop_time 0 0 400.0 1400.0] 2.96 1e-9
check::near "stop at the long end" [unitdeck::stop_time 11 31 400.0 1400.0] [expr {2.1 + (400 + 1000 * 1.4 / 12.4 + 1610) / 1000.0}] 1e-9
check::near "stop halfway" [unitdeck::stop_time 6.2 0 400.0 1400.0] 3.535 1e-9
check::near "previous unit at fine 31" [unitdeck::estimate 0 31 400.0 1400.0] [expr {400 + 1000 * 1.4 / 12.4}] 1e-9

# -----------------------------------------------------------------------------
# Fixture
# -----------------------------------------------------------------------------

set fixture [file join $unitdeck::root benches unit_fixture.sp]
check::that "fixture present" {[file readable $fixture]}
set file [open $fixture]
set text [read $file]
close $file
check::that "533 MHz source, edges T/2 apart" {[regexp -line {^Vsrc src 0 pulse\(\{vdd\} 0 0 80p 80p 0\.86n 1\.876n\)$} $text]}
check::that "unit under test" {[regexp -line {^Xdut +in out tap( t\d+){11}( f\d){5} VDD VSS dly_unit$} $text]}
check::that "previous unit at the fine code" {[regexp -line {^Xprev src in tap_prev f0 f1 f2 f3 f4 VDD VSS dly_unit_back$} $text]}
check::that "next unit's cell 0 at the select" {[regexp -line {^Xnext out t0 VDD VSS dly_unit_front$} $text]}
check::that "links at the core's estimate" {[regexp -line {^Cwin +in +VSS \{cw_link\}$} $text] && [regexp -line {^Cwout +out +VSS \{cw_link\}$} $text]}
check::that "retime clock stage on both taps" {[regexp -line {^Xclock_prev +tap_prev clk_prev VDD VSS rt_clock$} $text] && [regexp -line {^Xclock +tap +clk +VDD VSS rt_clock$} $text]}
check::that "no ideal load" {![regexp -line {^C\S* \S+ \S+ [0-9.]+[fp]?$} $text]}
check::that "every code source" {[llength [regexp -all -inline -line {^V[tf]\d+ [tf]\d+ 0 0$} $text]] == 16}

set header [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] unitdeck_test_[pid].spice]
set file [open $header w]
puts $file ".temp 27\n.param vdd=1.8\n.param wire_cap=1.0"
close $file
set env(SIGNOFF_HEADER) $header
set env(SIGNOFF_NETLIST) [file rootname $header].netlist.spice
set file [open $env(SIGNOFF_NETLIST) w]
puts $file ".subckt u in out VDD VSS\nC1 in VSS 2e-15\n.ends"
close $file
set env(SIGNOFF_DIR) [file dirname $header]
set env(SIGNOFF_WIRE_CAP) 1.0
set env(SIGNOFF_TEMP) 27
set circuit [unitdeck::circuit "* title"]
check::that "title first" {[lindex [split $circuit \n] 0] eq "* title"}
check::that "fixture last" {[lindex [split $circuit \n] end] eq ".include $fixture"}
check::that "first cell included" {[string match "*circuits/dly_cell0.sp*" $circuit] && ![string match "*circuits/dly_drv.sp*" $circuit]}
check::that "fine stage and clock stage included" {[string match "*circuits/dly_fine.sp*" $circuit] && [string match "*circuits/rt_clock.sp*" $circuit]}
check::that "parts ahead of the fixture" {[regexp -line {^\.subckt dly_unit_back in out tap f0 f1 f2 f3 f4 VDD VSS$} $circuit] && [regexp -line {^\.subckt dly_unit_front in t0 VDD VSS$} $circuit]}
set deck [unitdeck::deck $circuit {tran}]
check::that "control block ends the deck" {[lrange [split $deck \n] end-3 end] eq {tran quit .endc .end}}

set env(SIGNOFF_TEMP) 125
check::fails "header at another temperature" {unitdeck::circuit "* title"} "*SIGNOFF_TEMP is 125*"
file delete $header $env(SIGNOFF_NETLIST) [file join $env(SIGNOFF_DIR) cells_wire_cap.spice]
set env(SIGNOFF_TEMP) 27
check::fails "no header" {unitdeck::circuit "* title"} "*no corner header*"

# -----------------------------------------------------------------------------
# One deck written and run, with deck::run echoing the deck
# -----------------------------------------------------------------------------

set folder [file join [file dirname $header] unitdeck_simulate_[pid]]
file mkdir $folder
rename deck::run real_run
proc deck::run {deck log} {
    set file [open $deck]
    set text [read $file]
    close $file
    return "$log\n$text"
}
set text [unitdeck::simulate "* title" $folder probe {tran}]
check::that "log beside the deck" {[lindex [split $text \n] 0] eq [file join $folder probe.log]}
check::that "deck written whole" {[lrange [split [string trim $text] \n] 1 end] eq {{* title} {} .control {set num_threads=1} tran quit .endc .end}}
check::fails "no run folder" {unitdeck::simulate "* title" [file join $folder none] probe {tran}} "*no such file or directory*"
rename deck::run {}
rename real_run deck::run
file delete -force $folder

# -----------------------------------------------------------------------------
# Range ends and sweeps, with ngspice replaced by a made-up unit
# -----------------------------------------------------------------------------
# The stand-in answers each run's echo line with a unit of 400 ps plus
# 100 ps a coarse code and 4 ps a fine code, the fall 10 ps behind, and
# keeps every deck body it was given.

set bodies [dict create]
set dropCode {}
proc unitdeck::simulate {circuit folder name body} {
    global bodies dropCode
    dict set bodies $name $body
    set lines {}
    foreach line $body {
        if {[regexp {^echo "delay (\d+) (\d+) } $line -> c f] && "$c,$f" ne $dropCode} {
            set rise [expr {(400.0 + 100 * $c + 4 * $f) * 1e-12}]
            lappend lines "delay $c $f $rise [expr {$rise + 10e-12}]"
        }
    }
    return [join $lines \n]
}

set ends [unitdeck::range_ends circuit folder 1.8]
check::near "shortest is the slower edge" [lindex $ends 0] 410.0 1e-9
check::near "longest is the slower edge" [lindex $ends 1] [expr {400 + 1100 + 124 + 10.0}] 1e-9
check::that "ends run 6 ns" {[llength [lsearch -all -exact [dict get $bodies unit_ends] "tran 2p 6.00n 0 10p"]] == 2}

set table [unitdeck::sweep circuit folder probe {0,0 0,16 1,31} 1.8 400.0 1400.0]
check::that "every code in the table" {[lsort [dict keys $table]] eq {0,0 0,16 1,31}}
check::near "delay in ps" [unitfig::delay $table 1 31 fall] [expr {400 + 100 + 124 + 10.0}] 1e-9
set stops [lsearch -all -inline -glob [dict get $bodies probe] "tran *"]
check::that "each code its own stop" {$stops eq [list "tran 2p 2.96n 0 10p" \
    [format "tran 2p %.2fn 0 10p" [unitdeck::stop_time 0 16 400.0 1400.0]] \
    [format "tran 2p %.2fn 0 10p" [unitdeck::stop_time 1 31 400.0 1400.0]]]}

set dropCode 0,16
check::fails "a code with no delay" {unitdeck::sweep circuit folder probe {0,0 0,16} 1.8 400.0 1400.0} "*no delay at code 0,16*"
set dropCode 11,31
check::fails "an end with no delay" {unitdeck::range_ends circuit folder 1.8} "*coarse 11 fine 31 is missing*"

# table file: code order, both edges
set csv [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] unitdeck_table_[pid].csv]
unitdeck::write_table $csv [dict create 1,0 {512.5 520.25} 0,31 {480.0 470.0} 0,0 {400.0 410.0}]
set file [open $csv]
set rows [split [string trim [read $file]] \n]
close $file
file delete $csv
check::that "table header" {[lindex $rows 0] eq "coarse,fine,rise_ps,fall_ps"}
check::that "table in code order" {[lrange $rows 1 end] eq {0,0,400.00,410.00 0,31,480.00,470.00 1,0,512.50,520.25}}

check::done
