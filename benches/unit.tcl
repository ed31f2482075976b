#!/usr/bin/env tclsh
# =============================================================================
# unit.tcl   Delay unit code sweep, lock range and edge figures
# =============================================================================
# Range figures are taken on each edge alone and the worse is printed. Both
# edges of every code go to unit_delays.csv in the run folder. The supply
# sensitivity comes from runs at vdd -10 mV and +10 mV at the code whose
# rising delay is nearest T/4 at 400 MHz, on the worse edge, and is positive
# when the unit is slower at the lower supply.

set here [file dirname [file normalize [info script]]]
source [file join $here lib unitfig.tcl]
source [file join $here lib deck.tcl]

set carry [deck::k_reset]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CORNER} {
    if {![info exists env($name)]} {
        puts stderr "unit.tcl: $name is not set"
        exit 1
    }
}

set supply_ps    625.0
set supply_step  0.010

set dir $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)

# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

proc code_lines {coarse fine high} {
    set lines {}
    for {set k 0} {$k < 11} {incr k} {
        lappend lines "alter vt$k dc = [expr {$k < $coarse ? $high : 0}]"
    }
    for {set k 0} {$k < 5} {incr k} {
        lappend lines "alter vf$k dc = [expr {($fine >> $k) & 1 ? $high : 0}]"
    }
    return $lines
}

# The unit input is a 533 MHz clock that starts with a falling edge near
# 0.15 ns. The rising edge is taken first and the falling edge one half
# period after it, so each follows the other edge by T/2 as in a running
# clock. Taken from a settled line, the first edge came out up to 5 ps
# apart from the steady state at coarse 11, and with a narrower pulse the
# fine stage had not settled. The step is held to 10 ps because 20 ps
# moved the delay at coarse 11 by about 20 ps.
proc run_lines {tag coarse fine supply stop} {
    set half [expr {$supply / 2.0}]
    set lines [code_lines $coarse $fine $supply]
    lappend lines \
        "tran 2p [format %.2fn $stop] 0 10p" \
        "meas tran rise trig v(in) val=$half rise=1 targ v(out) val=$half rise=1" \
        "meas tran fall trig v(in) val=$half fall=2 targ v(out) val=$half fall=2" \
        "echo \"$tag $coarse $fine \$&rise \$&fall\"" \
        "destroy all"
    return $lines
}

# Stop time in ns: the measured falling edge enters near 2.1 ns, and the
# unit delay is estimated from the two ends of the code range with 15 % to
# spare.
proc stop_time {coarse fine shortest longest} {
    set share [expr {($coarse + 1.4 * $fine / 31.0) / 12.4}]
    set estimate [expr {$shortest + ($longest - $shortest) * $share}]
    return [expr {2.3 + 1.15 * $estimate / 1000.0}]
}

set circuit [deck::head "* unit delay sweep, corner $env(SIGNOFF_CORNER)" {dly_cell dly_drv} {}]
set circuit [join [list $circuit {
* supplies
Vdd VDD 0 {vdd}
Vss VSS 0 0

* edge source and receiver inverter
Vsrc src 0 pulse(0 {vdd} 100p 80p 80p 0.86n 1.876n)
XRP srcb src VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRN srcb src VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* driver of the preceding unit, then the unit under test
Xprev srcb in tap_prev VDD VSS dly_drv
Xdut in out tap t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 f0 f1 f2 f3 f4 VDD VSS dly_unit

* cell 0 of the following unit
Xnext out next_f VDD next_r VSS VDD VSS dly_cell

* links between units, about 15 um each
Cwin in VSS 1.5f
Cwout out VSS 1.5f

* retime clock loads: one small inverter and its wire on each tap
XTP1 tapb_prev tap_prev VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTN1 tapb_prev tap_prev VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTP2 tapb tap VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTN2 tapb tap VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cwtap_prev tap_prev VSS 2f
Cwtap tap VSS 2f

* code levels}] \n]
for {set k 0} {$k < 11} {incr k} { append circuit "\nVt$k t$k 0 0" }
for {set k 0} {$k < 5} {incr k} { append circuit "\nVf$k f$k 0 0" }

proc simulate {name body} {
    global circuit dir
    set file [file join $dir $name.sp]
    set out [open $file w]
    puts $out [join [concat [list $circuit "" .control "set num_threads=1"] $body [list quit .endc .end]] \n]
    close $out
    if {[catch {deck::run $file [file join $dir $name.log]} result]} {
        puts stderr "unit.tcl: $result"
        exit 1
    }
    return $result
}

proc figures_or_exit {script} {
    if {[catch {uplevel 1 $script} message]} {
        puts stderr "unit.tcl: $message"
        exit 1
    }
}

# -----------------------------------------------------------------------------
# Range ends
# -----------------------------------------------------------------------------

# A long run at each end sets the stop time of every code
set body {}
foreach {coarse fine} {0 0 11 31} {
    lappend body {*}[run_lines delay $coarse $fine $vdd 5.0]
}
set log [simulate unit_ends $body]
figures_or_exit {
    set ends [unitfig::parse_delays $log delay]
    set shortest [tcl::mathfunc::max {*}[unitfig::edges $ends 0 0]]
    set longest  [tcl::mathfunc::max {*}[unitfig::edges $ends 11 31]]
}

# -----------------------------------------------------------------------------
# Code sweep
# -----------------------------------------------------------------------------

set body {}
foreach code [unitfig::codes $carry] {
    lassign [split $code ,] coarse fine
    lappend body {*}[run_lines delay $coarse $fine $vdd \
        [stop_time $coarse $fine $shortest $longest]]
}
set log [simulate unit_sweep $body]
figures_or_exit {
    set table [unitfig::parse_delays $log delay]
    set figures [unitfig::figures $table $carry]
    lassign [unitfig::supply_code $table $supply_ps] supply_coarse supply_fine
}

# -----------------------------------------------------------------------------
# Supply sensitivity
# -----------------------------------------------------------------------------

# Every supply and code level moves with Vdd
set vdd_low  [expr {$vdd - $supply_step}]
set vdd_high [expr {$vdd + $supply_step}]
set stop [stop_time $supply_coarse $supply_fine $shortest $longest]
set body {}
foreach {tag level} [list supply $vdd supply_low $vdd_low supply_high $vdd_high] {
    lappend body "alter Vdd dc = $level"
    lappend body {*}[run_lines $tag $supply_coarse $supply_fine $level $stop]
}
set log [simulate unit_supply $body]
figures_or_exit {
    set nominal [unitfig::parse_delays $log supply]
    set low     [unitfig::parse_delays $log supply_low]
    set high    [unitfig::parse_delays $log supply_high]
    dict set figures supply_sensitivity_ps_per_mv \
        [unitfig::edge_sensitivity $low $high $supply_coarse $supply_fine $vdd_low $vdd_high]
    dict set figures supply_coarse $supply_coarse
    dict set figures supply_fine   $supply_fine
    dict set figures supply_rise_ps [unitfig::delay $nominal $supply_coarse $supply_fine rise]
    dict set figures supply_fall_ps [unitfig::delay $nominal $supply_coarse $supply_fine fall]
}

# -----------------------------------------------------------------------------
# Table and figures
# -----------------------------------------------------------------------------

set out [open [file join $dir unit_delays.csv] w]
puts $out "coarse,fine,rise_ps,fall_ps,fall_less_rise_ps"
foreach code [lsort -command unitfig::order [dict keys $table]] {
    lassign [split $code ,] c f
    lassign [dict get $table $code] rise fall
    puts $out [format "%d,%d,%.2f,%.2f,%.2f" $c $f $rise $fall [expr {$fall - $rise}]]
}
close $out

foreach name {min_delay_ps max_delay_ps end_margin_steps fine_over_coarse fine_min_step_ps
              edge_balance_ps supply_sensitivity_ps_per_mv carry_k
              min_delay_rise_ps min_delay_fall_ps max_delay_rise_ps max_delay_fall_ps
              end_margin_rise_steps end_margin_fall_steps
              fine_over_coarse_rise fine_over_coarse_fall
              fine_min_step_rise_ps fine_min_step_fall_ps
              coarse_step_rise_ps coarse_step_fall_ps fine_lsb_rise_ps fine_lsb_fall_ps
              steps_per_lsb_rise steps_per_lsb_fall
              supply_coarse supply_fine supply_rise_ps supply_fall_ps} {
    puts [format "%s = %.4g" $name [dict get $figures $name]]
}
