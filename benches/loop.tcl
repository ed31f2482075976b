# =============================================================================
# loop.tcl   DLL loop from held codes through standby exit
# =============================================================================
# The loop runs in the split form, because the whole transistor deck costs
# about 20 s of CPU an input cycle and a resume takes about 1,000 cycles.
#   settle      units and retimes behavioural, fitted to this corner's unit
#               table; receivers, obufs and detector on transistors; the
#               controller through d_cosim. From held codes in standby, through
#               standby exit, until lock has held for eight updates.
#   transistor  every block on transistors for 20 input cycles from the held
#               codes: the divider's count and the sign of one code step.
# RATE (MHz, default 533) picks the clock. LOOP_PROGRESS, when set, names a
# file that receives the controller's update lines as they come.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib loopfig.tcl]
source [file join $root benches lib deck.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER} {
    if {![info exists env($name)]} {
        puts stderr "loop.tcl: $name is not set; run it through signoff"
        exit 1
    }
}
set rate [expr {[info exists env(RATE)] ? $env(RATE) : 533}]
if {$rate ni {400 533}} {
    puts stderr "loop.tcl: RATE must be 400 or 533, not $rate"
    exit 1
}
set cosim [file join $root build cosim dll_cosim.so]
set osdi  [file join $root build model dly_unit.osdi]
foreach built [list $cosim $osdi] {
    if {![file exists $built]} {
        puts stderr "loop.tcl: $built is missing; run make build"
        exit 1
    }
}

set folder  $env(SIGNOFF_DIR)
set vdd     $env(SIGNOFF_VDD)
set half    [expr {$vdd / 2}]
set period  [expr {$rate == 533 ? 1.876e-9 : 2.5e-9}]
set offset  50e-12
set update  [expr {64 * $period}]
set edge    60e-12

proc fail {message} {
    puts stderr "loop.tcl: $message"
    exit 1
}


# -----------------------------------------------------------------------------
# Unit table at this corner, on transistors
# -----------------------------------------------------------------------------
# The unit under test is driven by a unit and loaded by a unit, its tap by a
# retime clock input and its wire, as in the core. One pulse a code: both
# edges are timed, and the rising edge, which the detector compares, makes
# the table. The ends of the coarse range come first, then the codes around
# the target.

set tableWidth 1.7e-9
set tableStop  [expr {0.2e-9 + $tableWidth + 2.6e-9}]

proc unit_table {name codes} {
    global folder edge vdd half tableWidth tableStop
    set deck [file join $folder $name.sp]
    set file [open $deck w]
    puts $file [deck::head "loop bench: unit table" {dly_coarse dly_unit} {}]
    puts $file "Vdd vdd 0 {vdd}"
    puts $file "Vsrc src 0 pulse(0 {vdd} 0.2n $edge $edge $tableWidth 20n 1)"
    puts $file "Rsrc src ck 50"
    puts $file "Xrx1 ck ck_r vdd 0 ckrx"
    puts $file "Xrx2 ck_r drive_in vdd 0 ckrx"
    puts $file "Xdrive drive_in dut_in drive_tap [lrepeat 16 0] vdd 0 dly_unit"
    puts $file "Xdut dut_in dut_out dut_tap [deck::code_nodes {}] vdd 0 dly_unit"
    puts $file "Xload dut_out load_out load_tap [lrepeat 16 0] vdd 0 dly_unit"
    foreach node {dut_in dut_out load_out drive_tap dut_tap load_tap} {
        puts $file "Cw_$node $node 0 [expr {[string match *tap $node] ? {6f} : {3f}}]"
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
        foreach direction {rise fall} {
            puts $file "meas tran ${direction}_${coarse}_$fine trig v(dut_in) val=$half $direction=1 targ v(dut_out) val=$half $direction=1"
        }
        puts $file "destroy all"
    }
    puts $file ".endc\n.end"
    close $file

    if {[catch {deck::run $deck [file join $folder $name.log]} text]} {
        fail $text
    }
    set delays [dict create]
    foreach {coarse fine} $codes {
        foreach direction {rise fall} {
            if {![regexp -line "^${direction}_${coarse}_$fine\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
                fail "no $direction delay at coarse $coarse, fine $fine (see $name.log)"
            }
        }
        regexp -line "^rise_${coarse}_$fine\\s*=\\s*(\\S+)" $text -> value
        dict set delays $coarse,$fine $value
    }
    return $delays
}

set target [expr {($period + $offset) / 4}]
set ends [unit_table unit_ends {0 0 11 0}]
set slope [expr {([dict get $ends 11,0] - [dict get $ends 0,0]) / 11}]
set guess [expr {int(floor(($target - [dict get $ends 0,0]) / $slope))}]
set guess [expr {min(max($guess, 1), 9)}]
set codes {}
foreach coarse [list [expr {$guess - 1}] $guess [expr {$guess + 1}] [expr {$guess + 2}]] {
    lappend codes $coarse 0
}
lappend codes [expr {$guess - 1}] 31 $guess 31 [expr {$guess + 1}] 31
set delays [dict merge $ends [unit_table unit_table $codes]]

# -----------------------------------------------------------------------------
# Held codes and the fitted unit
# -----------------------------------------------------------------------------
# The held code puts four measured units 50 ps longer than the period. The
# stand-in is linear, d0 + c s + f L, so it is fitted where the loop works:
# exact at the held coarse code, with the local coarse step and that code's
# fine step.

set table [dict create]
set line [dict create]
for {set coarse [expr {$guess - 1}]} {$coarse <= $guess + 2} {incr coarse} {
    set low [dict get $delays $coarse,0]
    set high [expr {[dict exists $delays $coarse,31] ? [dict get $delays $coarse,31] : $low}]
    dict set table $coarse [list $low $high]
    if {$high > $low} {
        dict set line $coarse [list [expr {4 * $low}] [expr {4 * $high}]]
    }
}
if {[catch {loopfig::pick_code $line [expr {$period + $offset}]} held]} {
    fail $held
}
lassign $held heldCoarse heldFine
lassign [loopfig::fit_local $table $heldCoarse] unitD0 unitS unitL
puts "loop bench: $rate MHz, held codes coarse $heldCoarse fine $heldFine; fitted unit d0 [format %.1f [expr {$unitD0 * 1e12}]] ps,\
      s [format %.2f [expr {$unitS * 1e12}]] ps, L [format %.3f [expr {$unitL * 1e12}]] ps"

# -----------------------------------------------------------------------------
# Settle run: sequence, in input cycles
# -----------------------------------------------------------------------------
# The codes are written through the override, held in standby with the clock
# stopped, and the loop resumes from them at standby exit.

set start       1e-9
set resetEnd    [expr {$start + 10.75 * $period}]
set standbyOn   [expr {$start + 64 * $period}]
set clockStop   [expr {$standbyOn + 36 * $period}]
set overrideOff [expr {$clockStop + 10 * $period}]
set clockStart  [expr {$clockStop + 30 * $period}]
set standbyOff  [expr {$clockStart + 36 * $period}]
set lastUpdate  40
set stopTime    [expr {$standbyOff + $update + $lastUpdate * $update}]

set master [concat [deck::code_nodes m] m_apply]
set slave  [concat [deck::code_nodes s] s_apply]
set readback {rbc0 rbc1 rbc2 rbc3 rbf0 rbf1 rbf2 rbf3 rbf4 rbs0 rbs1 rbs2}

set deck [file join $folder settle.sp]
set file [open $deck w]
puts $file "loop bench: settle run at $rate MHz from held codes"
puts $file "* Stand-ins are defined ahead of the netlist, so that ngspice keeps them"
puts $file "* and ignores the transistor versions of the same blocks."
foreach block {retime div8} {
    puts $file ".include [file join $root model $block.sp]"
}
puts $file ".subckt dly_unit in out tap [deck::code_nodes {}] VDD VSS"
puts $file "Nunit in out tap [deck::code_nodes {}] VDD VSS fitted_unit"
puts $file ".model fitted_unit dly_unit (d0=[format %.6g $unitD0] s=[format %.6g $unitS] L=[format %.6g $unitL])"
puts $file ".ends"
puts $file [deck::head "* corner models and blocks" {dll_core} {}]
puts $file ".model ctl_cosim d_cosim simulation=\"$cosim\" delay=10p"
puts $file ".model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p"
puts $file ".model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p"
puts $file ".model timer_switch sw vt={vdd/2} vh=0.1 ron=10 roff=1e12"
puts $file [deck::core_sources]
puts $file "Vdqs dqs_source 0 0"
puts $file "Vck ck_source 0 pwl([join [deck::clock $period $edge $start $clockStop $clockStart $stopTime] { }])"
puts $file [deck::pwl Vrst rst_n [list 0 $resetEnd [expr {$resetEnd + $edge}]] {0 0 {{vdd}}}]
puts $file [deck::pwl Vstandby standby [list 0 $standbyOn [expr {$standbyOn + $edge}] $standbyOff [expr {$standbyOff + $edge}]] {0 0 {{vdd}} {{vdd}} 0}]
puts $file [deck::pwl Vovr reg_ovr [list 0 $overrideOff [expr {$overrideOff + $edge}]] {{{vdd}} {{vdd}} 0}]
puts $file "Vrestart reg_restart 0 0"
set registers {}
for {set k 0} {$k < 4} {incr k} {
    puts $file "Vrc$k reg_c$k 0 [deck::level [expr {($heldCoarse >> $k) & 1}]]"
    lappend registers reg_c$k
}
for {set k 0} {$k < 5} {incr k} {
    puts $file "Vrf$k reg_f$k 0 [deck::level [expr {($heldFine >> $k) & 1}]]"
    lappend registers reg_f$k
}
for {set k 0} {$k < 5} {incr k} {
    puts $file "Vrk$k reg_k$k 0 [deck::level [expr {$k == 4}]]"
    lappend registers reg_k$k
}

puts $file "Xcore ck dqs dqs90 rst_n upd_ok ctl_clk pd_q $master $slave vdd 0 dll_core"

set analogIn [concat {ctl_clk rst_n pd_q standby reg_ovr reg_restart} $registers]
set outputs  [concat $master {lock lost oor} $slave $readback]
set digitalIn {}
foreach node $analogIn {
    lappend digitalIn d_$node
}
set digitalOut {}
foreach node $outputs {
    lappend digitalOut d_$node
}
puts $file "Ain \[[join $analogIn { }]\] \[[join $digitalIn { }]\] to_digital"
puts $file "Actrl \[[join $digitalIn { }]\] \[[join $digitalOut { }]\] ctl_cosim"
puts $file "Aout \[[join $digitalOut { }]\] \[[join $outputs { }]\] to_analog"

puts $file "* Lock timer: charges while lock is high and empties when it falls, so"
puts $file "* the run stops once lock has held for a little over eight updates."
puts $file "Elock_b lock_b 0 vol='vdd - v(lock)'"
puts $file "Itimer 0 timer 1u"
puts $file "Stimer timer 0 lock_b 0 timer_switch"
puts $file "Ctimer timer 0 [format %.6g [expr {1e-6 * 8.6 * $update}]]"

puts $file ".control"
puts $file "pre_osdi $osdi"
puts $file "set num_threads=1"
puts $file "save v(xcore.u1_in) v(xcore.line_out) v(lock) v(timer)"
puts $file "stop when v(timer) > 1"
puts $file "tran @MAXSTEP@ [format %.6g $stopTime] 0 @MAXSTEP@"
puts $file "set wr_singlescale\nset wr_vecnames"
puts $file "wrdata [file join $folder settle.txt] v(xcore.u1_in) v(xcore.line_out) v(lock)"
puts $file "rusage all"
puts $file ".endc\n.end"
close $file

set file [open $deck]
set settleText [read $file]
close $file
set progress [expr {[info exists env(LOOP_PROGRESS)] ? $env(LOOP_PROGRESS) : ""}]
if {[catch {deck::run_steps $deck $settleText [file join $folder settle.log] $progress {5e-12 4.1e-12 3.3e-12}} text]} {
    fail $text
}
if {[catch {
    set updates [loopfig::updates $text]
    set columns [loopfig::read_table [file join $folder settle.txt]]
    set times   [dict get $columns time]
    set end     [lindex $times end]
    set errors  {}
    set before  {}
    foreach direction {rise fall} {
        set inputs  [loopfig::crossings $times [dict get $columns v(xcore.u1_in)] $half $direction]
        set outputs [loopfig::crossings $times [dict get $columns v(xcore.line_out)] $half $direction]
        lappend errors [loopfig::mean [loopfig::phase_errors $inputs $outputs $period [expr {$end - 8 * $update}] $end]]
        lappend before [loopfig::mean [loopfig::phase_errors $inputs $outputs $period [expr {$standbyOff - 20 * $period}] $standbyOff]]
    }
} message]} {
    fail $message
}
set settleCpu [loopfig::cpu_seconds $text]

# -----------------------------------------------------------------------------
# Transistor run: 20 cycles of the whole core from the held codes
# -----------------------------------------------------------------------------
# Codes and apply follow the controller's protocol: a code and its apply
# change together and apply stays high for one controller cycle. The held
# code loads after reset; one fine step down follows at cycle 12.

set cycles    20
set trStart   1e-9
set trReset   [expr {$trStart + 0.8 * $period}]
set loadAt    [expr {$trStart + 1.3 * $period}]
set stepAt    [expr {$trStart + 12.3 * $period}]
set trEnd     [expr {$trStart + $cycles * $period}]
set heldBits  [deck::code_bits $heldCoarse $heldFine]
set stepBits  [deck::code_bits $heldCoarse [expr {$heldFine - 1}]]

set deck [file join $folder transistor.sp]
set file [open $deck w]
puts $file [deck::head "loop bench: whole core on transistors at $rate MHz" {dly_coarse dly_unit retime dll_core} {}]
puts $file [deck::core_sources]
puts $file "Vdqs dqs_source 0 0\nCpd_q pd_q 0 5f\nCctl ctl_clk 0 10f"
puts $file "Vck ck_source 0 pwl([join [deck::clock $period $edge $trStart $trEnd $trEnd $trEnd] { }])"
puts $file [deck::pwl Vrst rst_n [list 0 $trReset [expr {$trReset + $edge}]] {0 0 {{vdd}}}]
foreach node [concat [deck::code_nodes m] [deck::code_nodes s]] held [concat $heldBits $heldBits] stepped [concat $stepBits $heldBits] {
    puts $file [deck::pwl V$node $node [list 0 $loadAt [expr {$loadAt + $edge}] $stepAt [expr {$stepAt + $edge}]] \
        [list 0 0 [deck::level $held] [deck::level $held] [deck::level $stepped]]]
}
set applyHigh [expr {$loadAt + 8 * $period}]
set applyAgain [expr {$stepAt + 8 * $period}]
puts $file [deck::pwl Vm_apply m_apply [list 0 $loadAt [expr {$loadAt + $edge}] $applyHigh [expr {$applyHigh + $edge}] \
    $stepAt [expr {$stepAt + $edge}] $applyAgain [expr {$applyAgain + $edge}]] {0 0 {{vdd}} {{vdd}} 0 0 {{vdd}} {{vdd}} 0}]
puts $file [deck::pwl Vs_apply s_apply [list 0 $loadAt [expr {$loadAt + $edge}]] {0 0 {{vdd}}}]
puts $file "Xcore ck dqs dqs90 rst_n upd_ok ctl_clk pd_q [deck::code_nodes m] m_apply [deck::code_nodes s] s_apply vdd 0 dll_core"
puts $file ".control"
puts $file "set num_threads=1"
puts $file "save v(xcore.u1_in) v(xcore.line_out) v(pd_q) v(ctl_clk) v(xcore.ref_in)"
puts $file "tran @MAXSTEP@ [format %.6g $trEnd] 0 @MAXSTEP@"
puts $file "set wr_singlescale\nset wr_vecnames"
puts $file "wrdata [file join $folder transistor.txt] v(xcore.u1_in) v(xcore.line_out) v(pd_q) v(ctl_clk) v(xcore.ref_in)"
puts $file "rusage all"
puts $file ".endc\n.end"
close $file

set file [open $deck]
set transistorText [read $file]
close $file
set maxima [list [expr {$period / 50}] [expr {$period / 60}] [expr {$period / 75}]]
if {[catch {deck::run_steps $deck $transistorText [file join $folder transistor.log] {} $maxima} text]} {
    fail $text
}
if {[catch {
    set columns [loopfig::read_table [file join $folder transistor.txt]]
    set times   [dict get $columns time]
    set held    {}
    set stepped {}
    foreach direction {rise fall} {
        set inputs  [loopfig::crossings $times [dict get $columns v(xcore.u1_in)] $half $direction]
        set outputs [loopfig::crossings $times [dict get $columns v(xcore.line_out)] $half $direction]
        lappend held [loopfig::mean [loopfig::phase_errors $inputs $outputs $period \
            [expr {$trStart + 5 * $period}] [expr {$stepAt - $period}]]]
        lappend stepped [loopfig::mean [loopfig::phase_errors $inputs $outputs $period \
            [expr {$stepAt + 3 * $period}] [expr {$trEnd - 2 * $period}]]]
    }
    set instants {}
    foreach reference [loopfig::crossings $times [dict get $columns v(xcore.ref_in)] $half rise] {
        set instant [expr {$reference + $period / 2}]
        if {($instant > $trStart + 5 * $period && $instant < $stepAt) || ($instant > $stepAt + 3 * $period && $instant < $trEnd)} {
            lappend instants $instant
        }
    }
    set decisions [loopfig::samples $times [dict get $columns v(pd_q)] $instants]
    set dividerEdges [loopfig::crossings $times [dict get $columns v(ctl_clk)] $half rise]
    set ratio [expr {([lindex $dividerEdges end] - [lindex $dividerEdges 0]) / (([llength $dividerEdges] - 1) * $period)}]
} message]} {
    fail $message
}
set transistorCpu [loopfig::cpu_seconds $text]

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

set heldError [lindex $held 0]
set stepError [lindex $stepped 0]
set lessDelay 1
foreach sample $decisions {
    if {$sample > $half} {
        set lessDelay 0
    }
}

puts "held_coarse = $heldCoarse"
puts "held_fine = $heldFine"
puts "unit_d0_ps = [format %.2f [expr {$unitD0 * 1e12}]]"
puts "unit_step_ps = [format %.2f [expr {$unitS * 1e12}]]"
puts "unit_lsb_ps = [format %.3f [expr {$unitL * 1e12}]]"
puts "start_error_ps = [format %.2f [expr {[lindex $before 0] * 1e12}]]"
puts "updates = [llength $updates]"
puts "locked_updates = [loopfig::locked_updates $updates]"
puts "phase_error_ps = [format %.2f [expr {[lindex $errors 0] * 1e12}]]"
puts "phase_error_rise_ps = [format %.2f [expr {[lindex $errors 0] * 1e12}]]"
puts "phase_error_fall_ps = [format %.2f [expr {[lindex $errors 1] * 1e12}]]"
puts "settle_simulated_ns = [format %.1f [expr {$end * 1e9}]]"
puts "settle_cpu_s = [format %.1f $settleCpu]"
puts "transistor_held_error_ps = [format %.2f [expr {$heldError * 1e12}]]"
puts "transistor_held_error_fall_ps = [format %.2f [expr {[lindex $held 1] * 1e12}]]"
puts "transistor_step_ps = [format %.2f [expr {($stepError - $heldError) * 1e12}]]"
puts "transistor_less_delay = $lessDelay"
puts "transistor_pd_samples = [llength $decisions]"
puts "transistor_divide_ratio = [format %.4f $ratio]"
puts "transistor_cpu_s = [format %.1f $transistorCpu]"
