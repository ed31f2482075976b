# =============================================================================
# power.tcl   Active and standby power of the DLL
# =============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib loopfig.tcl]
source [file join $root benches lib deck.tcl]
source [file join $root benches lib powerfig.tcl]

proc fail {message} {
    puts stderr "power.tcl: $message"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD PDK_ROOT} {
    if {![info exists env($name)]} {
        fail "$name is not set; run it through signoff"
    }
}
foreach tool {ngspice sta} {
    if {[auto_execok $tool] eq {}} {
        fail "$tool is not on the path"
    }
}
set liberty [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
if {![file exists $liberty]} {
    fail "$liberty is missing"
}

set folder  $env(SIGNOFF_DIR)
set vdd     $env(SIGNOFF_VDD)
set half    [expr {$vdd / 2}]
set period  1.876e-9
set edge    60e-12
set maxima  [list [deck::step_limit $period] [expr {$period / 250}] [expr {$period / 300}]]

# -----------------------------------------------------------------------------
# Controller leakage
# -----------------------------------------------------------------------------
# The controller's routed netlist, which make flow (part of make build) leaves
# in build/flow, and OpenSTA's report_power with the kit's tt Liberty, which
# serves every corner because the row is judged at tt alone. No clock is set:
# only the leakage column is used, the others come from the default activity.

set netlist [file join $root build flow results sky130hd dll_ctrl base 6_final.v]
set rtl [file join $root rtl dll_ctrl.sv]
if {![file isfile $netlist]} {
    fail "no routed netlist of the controller at $netlist: run make flow"
}
if {[file mtime $rtl] > [file mtime $netlist]} {
    fail "the routed netlist is older than rtl/dll_ctrl.sv: run make flow"
}
set script [file join $folder leakage_sta.tcl]
set file [open $script w]
puts $file "read_liberty {$liberty}\nread_verilog {$netlist}\nlink_design dll_ctrl\nreport_power -digits 6"
close $file
if {[catch {exec sta -no_init -no_splash -exit $script 2>@1} report]} {
    fail "sta failed: $report"
}
set file [open [file join $folder sta.log] w]
puts $file $report
close $file
if {[regexp -line {^.*(Error|error:|Warning).*$} $report found]} {
    fail "sta reported: $found (see sta.log)"
}
set file [open $netlist]
set text [read $file]
close $file
if {[catch {
    set controllerCells [powerfig::cell_count $text sky130_fd_sc_hd__]
    set controllerLeakage [powerfig::sta_leakage $report]
} message]} {
    fail "$message (see sta.log)"
}

# -----------------------------------------------------------------------------
# Unit table at this corner
# -----------------------------------------------------------------------------
# One unit on transistors, driven and loaded by units as in the core, one
# pulse a code. The rising edge, which the detector compares, makes the
# table, so each run stops once that edge is through the slowest code.

set tableWidth 1.7e-9
set tableStop  [expr {0.2e-9 + 2.4e-9}]
set cpu [dict create]

proc unit_table {name codes} {
    global folder edge vdd half tableWidth tableStop cpu
    set deck [file join $folder $name.sp]
    set file [open $deck w]
    puts $file [deck::head "power bench: unit table" {} {} {klu}]
        puts $file "Vdd vdd 0 {vdd}"
    puts $file "Vsrc src 0 pulse(0 {vdd} 0.2n $edge $edge $tableWidth 20n 1)"
    puts $file "Rsrc src ck 50"
    puts $file "Xrx1 ck ck_r vdd 0 ckrx"
    puts $file "Xrx2 ck_r drive_in vdd 0 ckrx"
    puts $file "Xdrive drive_in dut_in drive_tap [lrepeat 16 0] vdd 0 dly_unit"
    puts $file "Xdut dut_in dut_out dut_tap [deck::code_nodes {}] vdd 0 dly_unit"
    puts $file "Xload dut_out load_out load_tap [lrepeat 16 0] vdd 0 dly_unit"
    foreach node {dut_in dut_out load_out drive_tap dut_tap load_tap} {
        puts $file "Cw_$node $node 0 [expr {[string match *tap $node] ? {{cw_tap}} : {{cw_link}}}]"
    }
    foreach node [deck::code_nodes {}] {
        puts $file "V$node $node 0 0"
    }
    puts $file ".control\nset num_threads=1"
    foreach {coarse fine} $codes {
        foreach node [deck::code_nodes {}] bit [deck::code_bits $coarse $fine] {
            puts $file "alter v$node dc = [expr {$bit ? $vdd : 0}]"
        }
        puts $file "tran 10p [format %.6g $tableStop]"
        puts $file "meas tran rise_${coarse}_$fine trig v(dut_in) val=$half rise=1 targ v(dut_out) val=$half rise=1"
        puts $file "destroy all"
    }
    puts $file "rusage all"
    puts $file ".endc\n.end"
    close $file

    if {[catch {deck::run $deck [file join $folder $name.log]} text]} {
        fail $text
    }
    dict set cpu $name [loopfig::cpu_seconds $text]
    set delays [dict create]
    foreach {coarse fine} $codes {
        if {![regexp -line "^rise_${coarse}_$fine\\s*=\\s*(\\S+)" $text -> value] || ![powerfig::number $value]} {
            fail "no delay at coarse $coarse, fine $fine (see $name.log)"
        }
        dict set delays $coarse,$fine $value
    }
    return $delays
}

set target [expr {$period / 4}]
set ends [unit_table unit_ends {0 0 11 0}]
set slope [expr {([dict get $ends 11,0] - [dict get $ends 0,0]) / 11}]
set guess [expr {int(floor(($target - [dict get $ends 0,0]) / $slope))}]
set guess [expr {min(max($guess, 1), 9)}]
set codes {}
foreach coarse [list [expr {$guess - 1}] $guess [expr {$guess + 1}]] {
    lappend codes $coarse 0 $coarse 31
}
set delays [unit_table unit_table $codes]

set line [dict create]
foreach {coarse fine} $codes {
    if {$fine == 0} {
        dict set line $coarse [list [expr {4 * [dict get $delays $coarse,0]}] [expr {4 * [dict get $delays $coarse,31]}]]
    }
}
if {[catch {loopfig::pick_code $line $period} held]} {
    fail $held
}
lassign $held heldCoarse heldFine
set heldBits [deck::code_bits $heldCoarse $heldFine]
puts "power bench: held codes coarse $heldCoarse fine $heldFine"

# -----------------------------------------------------------------------------
# Whole core: standby operating point, then 533 MHz locked
# -----------------------------------------------------------------------------
# Every source starts in standby (ck and dqs low, reset released, codes held,
# apply low), so the operating point at time zero gives the core's leakage.
# Each retime's and receiver code block's slave latch is bistable with the
# clock low and the operating point needs gmin stepping, which drops
# nodesets, so the code nodes are held by .ic while that point is found. The core then idles for a while, which
# shows that the held state is its own, and both the codes and the supply
# current are checked at the end of that time. The transient then resets the
# core while ck is low and loads the held code through the retimes as the
# controller does, which takes three tap edges. dqs runs a quarter cycle
# after ck. Power is taken over whole cycles once the line runs at the held
# code.

set quiet     0.2e-9
set resetOn   0.25e-9
set resetEnd  0.55e-9
set loadAt    0.6e-9
set start     0.65e-9
set applyEnd  [expr {$loadAt + 8 * $period}]
set from      [expr {$start + 3.5 * $period}]
set cycles    16
set to        [expr {$from + $cycles * $period}]
set stop      [expr {$to + 0.1 * $period}]
set dqsStart  [expr {$start + $period / 4}]

set codeNodes {}
set held {}
for {set unit 1} {$unit <= 5} {incr unit} {
    for {set index 0} {$index < 16} {incr index} {
        set bit [lindex $heldBits $index]
        set node xcore.q${unit}_$index
        lappend codeNodes $node $bit
        lappend held "v($node)=[expr {$bit ? $vdd : 0}]"
    }
}
# the second receivers' code flops hold the fine bits too
foreach receiver {rl rr rs} {
    for {set index 0} {$index < 5} {incr index} {
        set bit [lindex $heldBits [expr {11 + $index}]]
        set node xcore.$receiver$index
        lappend codeNodes $node $bit
        lappend held "v($node)=[expr {$bit ? $vdd : 0}]"
    }
}

set deck [file join $folder core.sp]
set file [open $deck w]
puts $file [deck::head "power bench: whole core on transistors, standby and 533 MHz locked" {retime dll_core} {} {klu}]
puts $file [deck::core_sources]
puts $file "Cpd_q pd_q 0 {cw_pdq}\nCctl ctl_clk 0 {cw_ctl}"
puts $file "Vck ck_source 0 pwl([join [deck::clock $period $edge $start $stop $stop $stop] { }])"
puts $file "Vdqs dqs_source 0 pwl([join [deck::clock $period $edge $dqsStart $stop $stop $stop] { }])"
puts $file [deck::pwl Vrst rst_n [list 0 $resetOn [expr {$resetOn + $edge}] $resetEnd [expr {$resetEnd + $edge}]] {{{vdd}} {{vdd}} 0 0 {{vdd}}}]
foreach node [concat [deck::code_nodes m] [deck::code_nodes s]] bit [concat $heldBits $heldBits] {
    puts $file "V$node $node 0 [deck::level $bit]"
}
puts $file [deck::pwl Vm_apply m_apply [list 0 $loadAt [expr {$loadAt + $edge}] $applyEnd [expr {$applyEnd + $edge}]] {0 0 {{vdd}} {{vdd}} 0}]
puts $file [deck::pwl Vs_apply s_apply [list 0 $loadAt [expr {$loadAt + $edge}]] {0 0 {{vdd}}}]
puts $file "Xcore ck dqs dqs90 rst_n upd_ok ctl_clk pd_q [deck::code_nodes m] m_apply [deck::code_nodes s] s_apply vdd 0 dll_core"
puts $file ".ic [join $held { }]"
puts $file ".control\nset num_threads=1"
set saved {}
foreach {node bit} $codeNodes {
    lappend saved v($node)
}
puts $file "save i(vdd) v(xcore.u1_in) v(xcore.line_out) v(dqs90) v(ctl_clk) [join $saved { }]"
puts $file "tran @MAXSTEP@ [format %.6g $stop] 0 @MAXSTEP@"
foreach {node bit} $codeNodes {
    puts $file "meas tran hold_[string map {xcore. {}} $node] find v($node) at=[format %.6g $quiet]"
}
puts $file "set wr_singlescale\nset wr_vecnames"
puts $file "wrdata [file join $folder core.txt] i(vdd) v(xcore.u1_in) v(xcore.line_out) v(dqs90) v(ctl_clk)"
puts $file "rusage all"
puts $file ".endc\n.end"
close $file

if {[catch {deck::run_steps $deck [file join $folder core.log] {} $maxima} text]} {
    fail $text
}
dict set cpu core [loopfig::cpu_seconds $text]
if {[catch {
    foreach {node bit} $codeNodes {
        set level [powerfig::printed $text hold_[string map {xcore. {}} $node]]
        if {abs($level - ($bit ? $vdd : 0)) > 0.1 * $vdd} {
            error "code node $node is at $level V in standby, not the held bit $bit"
        }
    }
    set columns [loopfig::read_table [file join $folder core.txt]]
    set times   [dict get $columns time]
    set coreLeakage [powerfig::standby_power $times [dict get $columns i(vdd)] $vdd $quiet]
    set activePower [powerfig::supply_power $times [dict get $columns i(vdd)] $vdd $from $cycles $period]
    set inputs  [loopfig::crossings $times [dict get $columns v(xcore.u1_in)] $half rise]
    set outputs [loopfig::crossings $times [dict get $columns v(xcore.line_out)] $half rise]
    set errors  [loopfig::phase_errors $inputs $outputs $period $from [expr {$to - $period}]]
    set lineError [loopfig::mean $errors]
    set strobes 0
    foreach time [loopfig::crossings $times [dict get $columns v(dqs90)] $half rise] {
        if {$time >= $from && $time < $to} {
            incr strobes
        }
    }
    set dividerEdges [loopfig::crossings $times [dict get $columns v(ctl_clk)] $half rise]
} message]} {
    fail "$message (see core.log)"
}
foreach error $errors {
    if {abs($error - $lineError) > 30e-12} {
        fail "the line is not steady at the held code over the window (errors [format %.1f [expr {$error * 1e12}]] and [format %.1f [expr {$lineError * 1e12}]] ps)"
    }
}
if {$strobes != $cycles} {
    fail "dqs90 rose $strobes times in $cycles cycles"
}
if {[llength $dividerEdges] < 2} {
    fail "the divider did not run"
}

# -----------------------------------------------------------------------------
# Breakdown: the blocks on their own supplies
# -----------------------------------------------------------------------------
# Every receiver, the slave path, one master unit with its retime, the three
# obufs, the detector and the divider, wired and loaded as in the core. The
# master unit drives the line obuf as unit 4 does, so the master line counts
# four times this unit and retime. Once loaded, a retime's codes do not move,
# so here the units take the held code straight from the sources and the
# retimes only run their clocks, with apply low. No code load is needed, so
# the run is short.

set blockFrom   [expr {$start + $period}]
set blockCycles 8
set blockStop   [expr {$blockFrom + $blockCycles * $period + 0.1 * $period}]
set supplies    {vrx vmaster vslave vrtmaster vrtslave vobpd vobdqs vpd vdiv}

set deck [file join $folder blocks.sp]
set file [open $deck w]
puts $file [deck::head "power bench: blocks on separate supplies at 533 MHz" {retime} {} {klu}]
puts $file "Vdd vdd 0 {vdd}"
foreach supply $supplies {
    puts $file "V$supply $supply 0 {vdd}"
}
puts $file "Rck ck_source ck 50\nRdqs dqs_source dqs 50\nCpad_ck ck 0 200f\nCpad_dqs dqs 0 200f"
puts $file "Cdqs90 dqs90 0 200f\nVupd upd_ok 0 {vdd}\nCpd_q pd_q 0 {cw_pdq}\nCctl ctl_clk 0 {cw_ctl}"
puts $file "Vck ck_source 0 pwl([join [deck::clock $period $edge $start $blockStop $blockStop $blockStop] { }])"
puts $file "Vdqs dqs_source 0 pwl([join [deck::clock $period $edge $dqsStart $blockStop $blockStop $blockStop] { }])"
puts $file [deck::pwl Vrst rst_n [list 0 $resetOn [expr {$resetOn + $edge}] $resetEnd [expr {$resetEnd + $edge}]] {{{vdd}} {{vdd}} 0 0 {{vdd}}}]
foreach node [deck::code_nodes h] bit $heldBits {
    puts $file "V$node $node 0 [deck::level $bit]"
}
puts $file "Vapply apply 0 0"
set q1 {}
set q5 {}
for {set k 0} {$k < 16} {incr k} {
    lappend q1 q1_$k
    lappend q5 q5_$k
}
set codes [deck::code_nodes h]
set fineCodes [lrange $codes 11 15]
puts $file "Xrx_ck    ck     ck_r   vrx 0 ckrx"
puts $file "Xrx_line  ck_r   u1_in  rl0 rl1 rl2 rl3 rl4 vrx 0 ckrx_fine"
puts $file "Xrx_ref   ck_r   ref_in rr0 rr1 rr2 rr3 rr4 vrx 0 ckrx_fine"
puts $file "Xrx_dqs   dqs    dqs_r  vrx 0 ckrx"
puts $file "Xrx_slave dqs_r  u5_in  rs0 rs1 rs2 rs3 rs4 vrx 0 ckrx_fine"
puts $file "* the receivers' code flops count with the receivers"
puts $file "Xrc_line  $fineCodes clk1 en1 rst_n rl0 rl1 rl2 rl3 rl4 vrx 0 rx_code"
puts $file "Xrc_ref   $fineCodes clk1 en1 rst_n rr0 rr1 rr2 rr3 rr4 vrx 0 rx_code"
puts $file "Xrc_slave $fineCodes clk5 en5 rst_n rs0 rs1 rs2 rs3 rs4 vrx 0 rx_code"
puts $file "Xu1 u1_in line_out tap1 $codes vmaster 0 dly_unit"
puts $file "Xu5 u5_in s_out tap5 $codes vslave 0 dly_unit"
puts $file "Xrt1 $codes apply vdd tap1 rst_n $q1 clk1 en1 vrtmaster 0 retime"
puts $file "Xrt5 $codes apply upd_ok ck_r rst_n $q5 clk5 en5 vrtslave 0 retime"
puts $file "* slave tap dummy, as in the core"
puts $file "Xtap5 tap5 tap5_local vdd 0 rt_clock"
puts $file "Xob_ref   ref_in   pd_clk pd_clk_b vobpd  0 obuf"
puts $file "Xob_line  line_out pd_d   pd_db    vobpd  0 obuf"
puts $file "Xob_slave s_out    dqs90  dqs90_b  vobdqs 0 obuf"
puts $file "Xpd pd_clk pd_d pd_db pd_q vpd 0 pd"
puts $file "Xdiv ck_r rst_n ctl_clk vdiv 0 div8"
puts $file "* wire estimates of the core"
foreach {node load} {ck_r cw_ck_fanout u1_in cw_rx ref_in cw_rx u5_in cw_rx line_out cw_link s_out cw_link tap1 cw_tap tap5 cw_tap pd_clk cw_pd pd_d cw_pd pd_db cw_pd pd_clk_b cw_pd} {
    puts $file "Cw_$node $node 0 {$load}"
}
puts $file ".control\nset num_threads=1"
set currents {}
foreach supply $supplies {
    lappend currents i(v$supply)
}
puts $file "save [join $currents { }]"
puts $file "tran @MAXSTEP@ [format %.6g $blockStop] 0 @MAXSTEP@"
puts $file "set wr_singlescale\nset wr_vecnames"
puts $file "wrdata [file join $folder blocks.txt] [join $currents { }]"
puts $file "rusage all"
puts $file ".endc\n.end"
close $file

if {[catch {deck::run_steps $deck [file join $folder blocks.log] {} $maxima} text]} {
    fail $text
}
dict set cpu blocks [loopfig::cpu_seconds $text]
if {[catch {
    set columns [loopfig::read_table [file join $folder blocks.txt]]
    set times   [dict get $columns time]
    foreach supply $supplies {
        set part($supply) [powerfig::supply_power $times [dict get $columns i(v$supply)] $vdd $blockFrom $blockCycles $period]
    }
} message]} {
    fail "$message (see blocks.log)"
}
set receivers [expr {$part(vrx)}]
set units     [expr {4 * $part(vmaster) + $part(vslave)}]
set retimes   [expr {4 * $part(vrtmaster) + $part(vrtslave)}]
set obufs     [expr {$part(vobpd) + $part(vobdqs)}]
set parts     [expr {$receivers + $units + $retimes + $obufs + $part(vpd) + $part(vdiv)}]

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

set total 0.0
dict for {run seconds} $cpu {
    set total [expr {$total + $seconds}]
}

puts "held_coarse = $heldCoarse"
puts "held_fine = $heldFine"
puts "line_error_ps = [format %.2f [expr {$lineError * 1e12}]]"
puts "active_cycles = $cycles"
puts "active_mw = [format %.4f [expr {$activePower * 1e3}]]"
puts "receivers_mw = [format %.4f [expr {$receivers * 1e3}]]"
puts "units_mw = [format %.4f [expr {$units * 1e3}]]"
puts "master_unit_mw = [format %.4f [expr {$part(vmaster) * 1e3}]]"
puts "slave_unit_mw = [format %.4f [expr {$part(vslave) * 1e3}]]"
puts "retimes_mw = [format %.4f [expr {$retimes * 1e3}]]"
puts "master_retime_mw = [format %.4f [expr {$part(vrtmaster) * 1e3}]]"
puts "slave_retime_mw = [format %.4f [expr {$part(vrtslave) * 1e3}]]"
puts "obufs_mw = [format %.4f [expr {$obufs * 1e3}]]"
puts "dqs90_obuf_mw = [format %.4f [expr {$part(vobdqs) * 1e3}]]"
puts "pd_mw = [format %.4f [expr {$part(vpd) * 1e3}]]"
puts "div8_mw = [format %.4f [expr {$part(vdiv) * 1e3}]]"
puts "parts_mw = [format %.4f [expr {$parts * 1e3}]]"
puts "standby_core_uw = [format %.5g [expr {$coreLeakage * 1e6}]]"
puts "standby_ctrl_uw = [format %.5g [expr {$controllerLeakage * 1e6}]]"
puts "standby_uw = [format %.5g [expr {($coreLeakage + $controllerLeakage) * 1e6}]]"
puts "ctrl_cells = $controllerCells"
dict for {run seconds} $cpu {
    puts "${run}_cpu_s = [format %.1f $seconds]"
}
puts "cpu_s = [format %.1f $total]"

# whole bench, ngspice runs included
puts [format "process_cpu_s = %.1f" [deck::process_cpu]]
