#!/usr/bin/env tclsh
# =============================================================================
# unit.tcl   Delay unit code sweep and lock range figures
# =============================================================================
# Figures use the mean of the rising and falling 50 % delays. Both edges of
# every code are written to unit_delays.csv in the run folder. The supply
# sensitivity comes from runs at vdd -10 mV and +10 mV at coarse 5, fine 16,
# and is positive when the unit is slower at the lower supply.

source [file join [file dirname [file normalize [info script]]] lib unitfig.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CORNER} {
    if {![info exists env($name)]} {
        puts stderr "unit.tcl: $name is not set"
        exit 1
    }
}

set root    [file normalize [file join [file dirname [info script]] ..]]
set dir     $env(SIGNOFF_DIR)
set vdd     $env(SIGNOFF_VDD)
set carry   16
set supply_code {5 16}
set supply_step 0.010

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

# The input pulse enters at 0.1 ns and falls 0.5 ns later. The step is
# held to 10 ps because 20 ps moved the delay at coarse 11 by about 20 ps.
proc run_lines {tag coarse fine supply stop} {
    set half [expr {$supply / 2.0}]
    set lines [code_lines $coarse $fine $supply]
    lappend lines \
        "tran 2p [format %.2fn $stop] 0 10p" \
        "meas tran rise trig v(in) val=$half rise=1 targ v(out) val=$half rise=1" \
        "meas tran fall trig v(in) val=$half fall=1 targ v(out) val=$half fall=1" \
        "echo \"$tag $coarse $fine \$&rise \$&fall\"" \
        "destroy all"
    return $lines
}

# Stop time in ns: the falling edge enters near 0.8 ns, and the unit delay
# is estimated from the two ends of the code range with 25 % to spare.
proc stop_time {coarse fine shortest longest} {
    set share [expr {($coarse + 1.4 * $fine / 31.0) / 12.4}]
    set estimate [expr {$shortest + ($longest - $shortest) * $share}]
    return [expr {1.0 + 1.25 * $estimate / 1000.0}]
}

proc write_deck {file body} {
    global deck
    set out [open $file w]
    puts $out [join [concat $deck $body [list quit .endc .end]] \n]
    close $out
}

proc run_deck {file log_file} {
    if {[catch {exec ngspice -b $file >& $log_file} message]} {
        puts stderr "unit.tcl: ngspice failed: $message (log $log_file)"
        exit 1
    }
    set in [open $log_file]
    set log [read $in]
    close $in
    set problems [lsearch -all -inline -regexp [split $log \n] {(?i)error|no such variable|out of interval}]
    if {[llength $problems]} {
        puts stderr "unit.tcl: simulation problems in $log_file:"
        foreach line [lrange $problems 0 9] { puts stderr "  $line" }
        exit 1
    }
    return $log
}

set deck [list \
    "* unit delay sweep, corner $env(SIGNOFF_CORNER)" \
    ".include $env(SIGNOFF_HEADER)" \
    ".include $env(SIGNOFF_NETLIST)" \
    ".include $root/circuits/dly_coarse.sp" \
    ".include $root/circuits/dly_unit.sp" \
    ".option method=trap" \
    "" \
    "* supplies" \
    "Vdd VDD 0 {vdd}" \
    "Vss VSS 0 0" \
    "" \
    "* edge source and receiver inverter" \
    "Vsrc src 0 pulse(0 {vdd} 100p 80p 80p 0.5n 10n)" \
    "XRP srcb src VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58" \
    "XRN srcb src VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58" \
    "" \
    "* driver of the preceding unit, then the unit under test" \
    "Xprev srcb in tap_prev VDD VSS dly_drv" \
    "Xdut in out tap t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 f0 f1 f2 f3 f4 VDD VSS dly_unit" \
    "" \
    "* cell 0 of the following unit" \
    "Xnext out next_f VDD next_r VSS VDD VSS dly_cell" \
    "" \
    "* links between units, about 15 um each" \
    "Cwin in VSS 1.5f" \
    "Cwout out VSS 1.5f" \
    "" \
    "* retime clock loads: one small inverter and its wire on each tap" \
    "XTP1 tapb_prev tap_prev VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26" \
    "XTN1 tapb_prev tap_prev VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42" \
    "XTP2 tapb tap VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26" \
    "XTN2 tapb tap VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42" \
    "Cwtap_prev tap_prev VSS 2f" \
    "Cwtap tap VSS 2f" \
    "" \
    "* code levels" \
]
for {set k 0} {$k < 11} {incr k} { lappend deck "Vt$k t$k 0 0" }
for {set k 0} {$k < 5} {incr k} { lappend deck "Vf$k f$k 0 0" }
lappend deck "" ".control" "set num_threads=1"

# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------

# Range ends first, with a long run, to set the stop time of every code
set body {}
foreach {coarse fine} {0 0 11 31} {
    lappend body {*}[run_lines delay $coarse $fine $vdd 8.0]
}
write_deck [file join $dir unit_ends.sp] $body
set log [run_deck [file join $dir unit_ends.sp] [file join $dir unit_ends.log]]
if {[catch {
    set ends [unitfig::parse_delays $log delay]
    set shortest [tcl::mathfunc::max {*}[unitfig::edges $ends 0 0]]
    set longest  [tcl::mathfunc::max {*}[unitfig::edges $ends 11 31]]
} message]} {
    puts stderr "unit.tcl: $message"
    exit 1
}

# Code sweep, then the supply sensitivity at a mid code with every supply
# and code level moved
set body {}
foreach code [unitfig::codes $carry] {
    lassign [split $code ,] coarse fine
    lappend body {*}[run_lines delay $coarse $fine $vdd \
        [stop_time $coarse $fine $shortest $longest]]
}
lassign $supply_code coarse fine
set vdd_low  [expr {$vdd - $supply_step}]
set vdd_high [expr {$vdd + $supply_step}]
foreach {tag level} [list supply_low $vdd_low supply_high $vdd_high] {
    lappend body "alter Vdd dc = $level"
    lappend body {*}[run_lines $tag $coarse $fine $level \
        [stop_time $coarse $fine $shortest $longest]]
}
write_deck [file join $dir unit_sweep.sp] $body
set log [run_deck [file join $dir unit_sweep.sp] [file join $dir unit_sweep.log]]

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

if {[catch {
    set table [unitfig::parse_delays $log delay]
    set figures [unitfig::figures $table $carry]
    set low  [unitfig::mean [unitfig::parse_delays $log supply_low] $coarse $fine]
    set high [unitfig::mean [unitfig::parse_delays $log supply_high] $coarse $fine]
    dict set figures supply_sensitivity_ps_per_mv \
        [unitfig::sensitivity $low $high $vdd_low $vdd_high]
} message]} {
    puts stderr "unit.tcl: $message"
    exit 1
}

set out [open [file join $dir unit_delays.csv] w]
puts $out "coarse,fine,rise_ps,fall_ps,mean_ps"
foreach code [lsort -command unitfig::order [dict keys $table]] {
    lassign [split $code ,] c f
    lassign [dict get $table $code] rise fall
    puts $out [format "%d,%d,%.2f,%.2f,%.2f" $c $f $rise $fall [expr {($rise + $fall) / 2.0}]]
}
close $out

foreach name {min_delay_ps max_delay_ps end_margin_steps fine_over_coarse
              fine_min_step_ps supply_sensitivity_ps_per_mv coarse_step_ps fine_lsb_ps} {
    puts [format "%s = %.4g" $name [dict get $figures $name]]
}
