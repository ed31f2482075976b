# =============================================================================
# loopdeck.test.tcl   Loop bench decks, tables and held codes
# =============================================================================

set here [file dirname [file normalize [info script]]]
source $here/lib/check.tcl
source $here/../benches/lib/deck.tcl
source $here/../benches/lib/loopfig.tcl
source $here/../benches/lib/loopdeck.tcl

set headerFolder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] loopdeck_header.[pid]]
file mkdir $headerFolder
set out [open [file join $headerFolder header.spice] w]
puts $out "* run at tt\n.temp 27\n.param vdd=1.8\n.param wire_cap=1.0"
close $out
set env(SIGNOFF_HEADER) [file join $headerFolder header.spice]
set env(SIGNOFF_NETLIST) [file join $headerFolder cells.spice]
set out [open $env(SIGNOFF_NETLIST) w]
puts $out ".subckt u in out VDD VSS\nC1 in VSS 2e-15\n.ends"
close $out
set env(SIGNOFF_DIR) $headerFolder
set env(SIGNOFF_WIRE_CAP) 1.0
set env(SIGNOFF_TEMP) 27

# -----------------------------------------------------------------------------
# Unit table
# -----------------------------------------------------------------------------

set log "rise_3_0            =  4.4e-10 targ=  1.0e-09 trig=  6.2e-10\nfall_3_0 = 4.6e-10\nrise_3_31 = 5.3e-10\nfall_3_31 = 5.6e-10\n"
set delays [loopdeck::table_delays $log {3 0 3 31}]
check::near table_rise [dict get $delays rise,3,0] 4.4e-10 1e-18
check::near table_fall [dict get $delays fall,3,31] 5.6e-10 1e-18
check::fails table_missing {loopdeck::table_delays $log {3 0 4 0}} {*no rise delay at coarse 4*}
check::fails table_garbled {loopdeck::table_delays "rise_3_0 = x\nfall_3_0 = 1\n" {3 0}} {*no rise delay*}

set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] loopdeck_table.[pid]]
file mkdir $folder
set path [file join $folder table.sp]
loopdeck::unit_table $path "t" {3 0 3 31} fitted_unit {} 1.8 60e-12 1.7e-9 4.5e-9 model.osdi line_out
set file [open $path]
set text [read $file]
close $file
check::that table_probe {[regexp -line {^meas tran drive_3_31 trig v\(xdut\.line_out\) val=0\.9 rise=1 targ v\(dut_out\) val=0\.9 rise=1$} $text]}
check::that table_osdi {[regexp -line {^pre_osdi model\.osdi$} $text]}
loopdeck::unit_table $path "t" {3 0} dly_unit {} 1.8 60e-12 1.7e-9 4.5e-9 {}
set file [open $path]
set text [read $file]
close $file
check::that table_no_probe {![regexp {meas tran drive_} $text] && [regexp -line {^meas tran rise_3_0 } $text]}
file delete -force $folder

lassign [loopdeck::table_pulse {2 0 3 31 5 0}] width stop
check::near pulse_near_width $width 1.7e-9 1e-15
check::near pulse_near_stop $stop 4.5e-9 1e-15
foreach {name codes} {pulse_far_last {0 0 11 0} pulse_far_first {11 0 0 0}} {
    lassign [loopdeck::table_pulse $codes] width stop
    check::near ${name}_width $width 2.8e-9 1e-15
    check::near ${name}_stop $stop 6.4e-9 1e-15
}

set log "drive_3_0 = 5.0e-11\ndrive_3_31 = 5.2e-11\n"
check::near probe_mean [loopdeck::probe_delay $log {3 0 3 31}] 5.1e-11 1e-18
check::fails probe_missing {loopdeck::probe_delay $log {3 0 4 0}} {*coarse 4, fine 0*}
check::fails probe_negative {loopdeck::probe_delay "drive_3_0 = -1e-12\n" {3 0}} {*coarse 3, fine 0*}

set ranges [loopdeck::range_table [dict create rise,2,0 3.8e-10 rise,3,0 4.4e-10 rise,3,31 5.3e-10] {2 3}]
check::that range_both {[dict get $ranges 3] eq {4.4e-10 5.3e-10}}
check::that range_flat {[dict get $ranges 2] eq {3.8e-10 3.8e-10}}
check::fails range_missing {loopdeck::range_table [dict create rise,2,0 3.8e-10] {2 3}} {*coarse 3*}

# -----------------------------------------------------------------------------
# Held code from a linear unit: 250 ps + 70 ps a coarse code + 3 ps a fine
# -----------------------------------------------------------------------------
# Four units reach 1.926 ns at coarse 3, fine 7; coarse 2 would need fine 31.

proc linear_table {name codes} {
    set delays [dict create]
    foreach {coarse fine} $codes {
        set value [expr {250e-12 + 70e-12 * $coarse + 3e-12 * $fine}]
        dict set delays rise,$coarse,$fine $value
        dict set delays fall,$coarse,$fine $value
    }
    return $delays
}
lassign [loopdeck::held_code ::linear_table 1.876e-9 50e-12] coarse fine nearby
check::that held_code {$coarse == 3 && $fine == 7}
check::that held_nearby {$nearby eq {2 3 4 5}}
lassign [loopdeck::held_code ::linear_table 2.5e-9 50e-12] coarse fine
check::that held_code_slow {$coarse == 5 && $fine == 13}

# a unit of 470 ps at the shortest code: four are longer than 1,876 ps
proc slow_table {name codes} {
    set delays [dict create]
    foreach {coarse fine} $codes {
        set value [expr {470e-12 + 130e-12 * $coarse + 6e-12 * $fine}]
        dict set delays rise,$coarse,$fine $value
        dict set delays fall,$coarse,$fine $value
    }
    return $delays
}
check::fails held_code_long {loopdeck::held_code ::slow_table 1.876e-9 50e-12} {*1880.0 ps on the rising edge, longer than the period (1876.0 ps)*}
check::that held_code_long_slow {[lrange [loopdeck::held_code ::slow_table 2.5e-9 50e-12] 0 1] eq {1 6}}

# -----------------------------------------------------------------------------
# Controller inputs
# -----------------------------------------------------------------------------

set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] loopdeck.[pid]]
file mkdir $folder
set header [file join $folder inputs.h]
foreach {width expected} {29 1 19 0} {
    set file [open $header w]
    puts $file "VL_IN(&d_in,$width,0);\n VL_DATA(32,d_in,$width,0)"
    close $file
    check::that inputs_$width {[loopdeck::preset_inputs $header] == $expected}
}
set file [open $header w]
puts $file "VL_DATA(32,d_in,23,0)"
close $file
check::fails inputs_unknown {loopdeck::preset_inputs $header} {*unknown*}
check::fails inputs_missing {loopdeck::preset_inputs [file join $folder none.h]} {*missing*}
file delete -force $folder

# -----------------------------------------------------------------------------
# Cosimulation deck
# -----------------------------------------------------------------------------

set setup [dict create title "t" ahead {} circuits {dll_core} core dll_core osdi {} cosim lib.so preset 1 coarse 5 fine 18 \
    period 1.876e-9 edge 60e-12 updates 4 cycles {} wave wave.txt saves {v(lock)}]
lassign [loopdeck::cosim_deck $setup] text exit
regexp -line {^Ain \[([^\]]*)\]} $text -> inputs
check::that preset_width {[llength $inputs] == 30}
check::that preset_order {[lrange $inputs 0 5] eq {ctl_clk rst_n pd_q standby reg_ovr reg_restart}}
check::that preset_tail {[lrange $inputs 19 end] eq {reg_k4 preset pc0 pc1 pc2 pc3 pf0 pf1 pf2 pf3 pf4}}
check::that preset_coarse {[regexp -line {^Vpc0 pc0 0 \{vdd\}$} $text] && [regexp -line {^Vpc1 pc1 0 0$} $text] && [regexp -line {^Vpc2 pc2 0 \{vdd\}$} $text]}
check::that preset_fine {[regexp -line {^Vpf1 pf1 0 \{vdd\}$} $text] && [regexp -line {^Vpf4 pf4 0 \{vdd\}$} $text] && [regexp -line {^Vpf0 pf0 0 0$} $text]}
check::that preset_registers_low {[regexp -line {^Vrc0 reg_c0 0 0$} $text]}
regexp -line {^Actrl \[[^\]]*\] \[([^\]]*)\]} $text -> outputs
check::that output_width {[llength $outputs] == 49}
check::that output_order {[lindex $outputs 16] eq "d_m_apply" && [lindex $outputs 17] eq "d_lock" && [lindex $outputs 36] eq "d_s_apply"}
regexp -line {^Aout \[([^\]]*)\] \[([^\]]*)\]} $text -> bridged analog
check::that bridged {[llength $bridged] == 35 && [lindex $analog 17] eq "lock" && [lindex $analog 18] eq "st0"}
check::that klu {[string first ".option klu" $text] >= 0}
check::that no_osdi {[string first pre_osdi $text] < 0}

# preset holds for 24 input cycles, standby falls 16 later, and the timer
# fills 8.25 updates after lock rises
regexp -line {^Vpreset preset 0 pwl\(0 0 (\S+) 0 \S+ \{vdd\} (\S+) \{vdd\}} $text -> presetOn presetOff
check::near preset_hold [expr {($presetOff - $presetOn) / 1.876e-9}] 24 1e-3
check::near standby_exit [expr {($exit - $presetOff) / 1.876e-9}] 16 1e-3
regexp -line {^Ctimer timer 0 (\S+)$} $text -> timer
check::near timer_updates [expr {$timer / 1e-6 / (64 * 1.876e-9)}] 8.25 1e-4

dict set setup preset 0
dict set setup cycles 30
lassign [loopdeck::cosim_deck $setup] text
regexp -line {^Ain \[([^\]]*)\]} $text -> inputs
check::that override_width {[llength $inputs] == 20}
check::that override_registers {[regexp -line {^Vrc0 reg_c0 0 \{vdd\}$} $text] && [regexp -line {^Vrf1 reg_f1 0 \{vdd\}$} $text]}
regexp -line {^tran 10p (\S+)} $text -> stop
check::near cycle_cap $stop [expr {1e-9 + 30 * 1.876e-9}] 1e-15

# -----------------------------------------------------------------------------
# Stand-ins
# -----------------------------------------------------------------------------

set weights {3e-12 6.5e-12 1.3e-11 2.7e-11 5.4e-11}
set unit [loopdeck::fitted_unit dly_unit 2e-10 7e-11 $weights]
check::that unit_model {[regexp -line {^\.model dly_unit_line dly_unit \(d0=2e-10 s=7e-11 w0=3e-12 w1=6.5e-12 w2=1.3e-11 w3=2.7e-11 w4=5.4e-11\)$} $unit]}
check::that unit_line {[regexp -line {^Nline in line_out line_tap t0 .* f4 VDD VSS dly_unit_line$} $unit]}
check::that unit_front {[regexp -line {^Xcell0 in \S+ VDD \S+ t0 VDD VSS dly_cell0$} $unit]}
check::that unit_output {[regexp -line {^Xout line_out out tap VSS VSS VSS VSS VSS VDD VSS dly_fine$} $unit]}
check::fails unit_weights {loopdeck::fitted_unit dly_unit 2e-10 7e-11 {3e-12}} {*five fine weights*}

# Settling run's line: inner units take the output stage's delay in d0
set line [loopdeck::settle_units 2e-10 7e-11 $weights 5e-11]
check::that settle_inner {[regexp -line {^\.model settle_line_inner dly_unit \(d0=2.5e-10 } $line]}
check::that settle_last {[regexp -line {^\.model settle_line_last dly_unit \(d0=2e-10 } $line]}
check::that settle_first_front {[regexp {\.subckt settle_unit_first [^\n]*\nXcell0 in } $line]}
check::that settle_middle_alone {[regexp {\.subckt settle_unit_middle [^\n]*\nNline in out tap [^\n]*settle_line_inner\n\.ends} $line]}
check::that settle_last_output {[regexp {\.subckt settle_unit_last [^\n]*\nNline in line_out [^\n]*\nXout line_out out tap VSS VSS VSS VSS VSS VDD VSS dly_fine\n\.ends} $line]}

set core [loopdeck::settle_core [file join $here .. circuits dll_core.sp]]
check::that core_name {[regexp -line {^\.subckt settle_core ck dqs dqs90 rst_n .* s_apply VDD VSS$} $core]}
check::that core_units {[regexp -line {^Xu1 u1_in u2_in tap1 .* settle_unit_first$} $core] && [regexp -line {^Xu3 .* settle_unit_middle$} $core] && [regexp -line {^Xu4 u4_in line_out .* settle_unit_last$} $core]}
check::that core_no_slave {![regexp -line {^Xu5 } $core] && ![regexp {u5_in|s_out|Xtap5|tap5_local} $core]}
check::that core_slave_clock {[regexp -line {^Xrt5_clock ck_r \S+ VDD VSS retime_clock$} $core] && ![regexp -line {^Xrt5 } $core]}
check::that core_dqs90_held {[regexp -line {^Xob_slave VSS dqs90 dqs90_b VDD VSS obuf$} $core]}
check::that core_master_retimes {[llength [regexp -all -inline -line {^Xrt[1-4] .* retime$} $core]] == 4}
check::that core_detector {[regexp -line {^Xpd pd_clk pd_d pd_db pd_q VDD VSS pd$} $core] && [regexp -line {^Cw_pdq +pd_q +VSS \{cw_pdq\}$} $core]}
set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] loopdeck_core.[pid]]
file mkdir $folder
set file [open [file join $here .. circuits dll_core.sp]]
set original [read $file]
close $file
set file [open [file join $folder core.sp] w]
puts $file [regsub -line {^Xu5 .*$} $original {}]
close $file
check::fails core_changed {loopdeck::settle_core [file join $folder core.sp]} {*has no Xu5*}
check::fails core_missing {loopdeck::settle_core [file join $folder none.sp]} {*no core netlist*}
file delete -force $folder

set retime [loopdeck::fitted_retime 1.5e-10 1.2e-10]
check::that retime_clock {[regexp -line {^Xclock clk clk_local VDD VSS retime_clock$} $retime]}
check::that retime_register {[regexp -line { apply upd_ok clk_local rst_n .* retime_register rise=1.5e-10 fall=1.2e-10$} $retime]}

file delete -force $headerFolder
check::done
