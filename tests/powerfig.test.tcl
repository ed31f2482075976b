# =============================================================================
# powerfig.test.tcl   Known answers for the power bench figures
# =============================================================================

set here [file dirname [file normalize [info script]]]
source $here/lib/check.tcl
source $here/../benches/lib/powerfig.tcl

# -----------------------------------------------------------------------------
# Mean over a window
# -----------------------------------------------------------------------------

# A ramp from 0 to 10 over 10 s: its mean from 2 to 6 is 4
set times  {0 1 2 3 4 5 6 7 8 9 10}
set values {0 1 2 3 4 5 6 7 8 9 10}
check::near ramp_mean [powerfig::mean $times $values 2 6] 4.0 1e-12
check::near ramp_inside [powerfig::mean $times $values 2.5 3.5] 3.0 1e-12
check::near ramp_whole [powerfig::mean $times $values 0 10] 5.0 1e-12
check::fails backwards_window {powerfig::mean $times $values 6 2} {*not after*}
check::fails outside_window {powerfig::mean $times $values 5 11} {*outside*}
check::fails ragged {powerfig::mean {0 1 2} {0 1} 0 1} {*length*}
check::fails garbled_point {powerfig::mean {0 1 x} {0 1 2} 0 1} {*not a pair*}
check::fails time_backwards {powerfig::mean {0 2 1 3} {0 0 0 0} 0 1} {*backwards*}

# -----------------------------------------------------------------------------
# Supply power of a pulsed current
# -----------------------------------------------------------------------------
# Each 2 ns cycle draws 3 mA for about its first half and 1 mA after, with
# ramps of 1 % and 2 % of the cycle between them. The mean is 2.01 mA, so
# 1.8 V gives 3.618 mW. A window that starts inside a cycle gives the same.

set period 2e-9
set times {}
set currents {}
for {set cycle 0} {$cycle < 20} {incr cycle} {
    set start [expr {$cycle * $period}]
    foreach offset {0 0.01 0.49 0.51 0.99} level {-3e-3 -3e-3 -3e-3 -1e-3 -1e-3} {
        lappend times [expr {$start + $offset * $period}]
        lappend currents $level
    }
}
check::near pulse_power [powerfig::supply_power $times $currents 1.8 [expr {2 * $period}] 16 $period] 3.618e-3 1e-9
check::near pulse_power_half_cycle [powerfig::supply_power $times $currents 1.8 [expr {2.3 * $period}] 16 $period] 3.618e-3 1e-9
check::that not_half {abs([powerfig::supply_power $times $currents 1.8 [expr {2 * $period}] 16 $period] - 1.8e-3) > 0.5e-3}
check::that not_double {abs([powerfig::supply_power $times $currents 1.8 [expr {2 * $period}] 16 $period] - 7.2e-3) > 0.5e-3}
check::fails part_cycle {powerfig::supply_power $times $currents 1.8 0 2.5 $period} {*whole number*}
check::fails no_cycles {powerfig::supply_power $times $currents 1.8 0 0 $period} {*whole number*}
check::fails too_long {powerfig::supply_power $times $currents 1.8 0 25 $period} {*outside*}

set drawn {}
foreach current $currents {
    lappend drawn [expr {-$current}]
}
check::fails wrong_sign {powerfig::supply_power $times $drawn 1.8 0 16 $period} {*wrong sign*}

# -----------------------------------------------------------------------------
# Standby at the first point of a transient
# -----------------------------------------------------------------------------
# 150 nA from 1.8 V is 0.27 uW. A latch that flips while the circuit idles
# shows as a current that moves.

set times  {0 0.1e-9 0.2e-9 0.3e-9 0.4e-9 0.5e-9}
set steady {-1.5e-7 -1.5e-7 -1.5e-7 -1.5e-7 -1.5e-7 -1e-3}
check::near standby_power [powerfig::standby_power $times $steady 1.8 0.4e-9] 2.7e-7 1e-15
check::that standby_not_double {abs([powerfig::standby_power $times $steady 1.8 0.4e-9] - 5.4e-7) > 1e-7}
set flipping {-1.5e-7 -1.5e-7 -2e-5 -1.5e-7 -1.5e-7 -1.5e-7}
check::fails standby_moves {powerfig::standby_power $times $flipping 1.8 0.4e-9} {*moves*}
set sunk {1.5e-7 1.5e-7 1.5e-7 1.5e-7 1.5e-7 1.5e-7}
check::fails standby_sign {powerfig::standby_power $times $sunk 1.8 0.4e-9} {*takes in power*}
check::fails standby_short {powerfig::standby_power $times $steady 1.8 0.9e-9} {*outside*}

# -----------------------------------------------------------------------------
# Values printed by ngspice
# -----------------------------------------------------------------------------

set log "hold_q1_0           =  1.800000e+00\nhold_q1_1           =  2.965416e-07\n"
check::near printed_high [powerfig::printed $log hold_q1_0] 1.8 1e-12
check::near printed_low [powerfig::printed $log hold_q1_1] 2.965416e-07 1e-15
check::fails printed_missing {powerfig::printed $log hold_q1_2} {*no value*}
check::fails printed_prefix {powerfig::printed $log hold_q1} {*no value*}
check::fails printed_garbled {powerfig::printed "a = nan\n" a} {*not a number*}
check::fails printed_twice {powerfig::printed "a = 1\na = 2\n" a} {*more than once*}

# -----------------------------------------------------------------------------
# OpenSTA power report
# -----------------------------------------------------------------------------

set rule [string repeat - 64]
set report [join [list \
    "Group                  Internal  Switching    Leakage      Total" \
    "                          Power      Power      Power      Power (Watts)" \
    $rule \
    "Sequential             2.14e-04   5.22e-05   1.06e-09   2.67e-04  55.3%" \
    "Combinational          1.10e-04   1.06e-04   7.25e-10   2.16e-04  44.7%" \
    "Clock                  0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%" \
    "Macro                  0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%" \
    "Pad                    0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%" \
    $rule \
    "Total                  3.24e-04   1.58e-04   1.79e-09   4.82e-04 100.0%" \
    "                          67.3%      32.7%       0.0%" \
] \n]
check::near sta_total [powerfig::sta_leakage $report] 1.79e-9 1e-15

set doubled [string map {"1.06e-09   2.67e-04" "2.12e-09   2.67e-04"} $report]
check::fails sta_group_off {powerfig::sta_leakage $doubled} {*sum to*}
check::fails sta_empty {powerfig::sta_leakage ""} {*no table header*}
check::fails sta_no_total {powerfig::sta_leakage [join [lrange [split $report \n] 0 8] \n]} {*no Total row*}
check::fails sta_garbled {powerfig::sta_leakage [string map {1.79e-09 1.79e-O9} $report]} {*leakage is*}
check::fails sta_short_row {powerfig::sta_leakage [string map {"Total                  3.24e-04" "Total"} $report]} {*fields*}
check::fails sta_unit {powerfig::sta_leakage [string map {(Watts) (mW)} $report]} {*Watts*}
check::fails sta_zero {powerfig::sta_leakage [string map {1.06e-09 0.00e+00 7.25e-10 0.00e+00 1.79e-09 0.00e+00} $report]} {*no leakage*}
check::fails sta_no_groups {powerfig::sta_leakage [join [concat [lrange [split $report \n] 0 2] [lrange [split $report \n] 9 end]] \n]} {*no group rows*}

# -----------------------------------------------------------------------------
# Mapped netlist
# -----------------------------------------------------------------------------

set netlist "module top (a, y);\n  sky130_fd_sc_hd__inv_1 _1_ (\n    .A(a),\n    .Y(n));\n  sky130_fd_sc_hd__dfrtp_1 _2_ (.D(n), .Q(y));\nendmodule\n"
check::that two_cells {[powerfig::cell_count $netlist sky130_fd_sc_hd__] == 2}
check::fails no_cells {powerfig::cell_count "module top;\nendmodule\n" sky130_fd_sc_hd__} {*no*cell*}

check::done
