#!/usr/bin/env tclsh
# =============================================================================
# jitter.tcl   Supply ripple jitter of the strobe path at 400 MHz
# =============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib deck.tcl]
source [file join $root benches lib jitterfig.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CORNER} {
    if {![info exists env($name)]} {
        puts stderr "jitter.tcl: $name is not set; run it through signoff"
        exit 1
    }
}

proc fail {message} {
    puts stderr "jitter.tcl: $message"
    exit 1
}

# -----------------------------------------------------------------------------
# Settings
# -----------------------------------------------------------------------------

set folder        $env(SIGNOFF_DIR)
set vdd           $env(SIGNOFF_VDD)
set half          [expr {$vdd / 2.0}]
set period        2.5e-9
set edge          60e-12
set start         0.5e-9
set target        [expr {$period / 4 * 1e12}]
set max_step      [expr {min($period / 200, 10e-12)}]
set search_runs   16

set ripple_pp     0.030
set ripple_freq   20e6
set ripple_phases {0 9}
set warm_cycles   2
set cycles        20
set minimum_phases 40

# The IP's supply comes through bond wire, package and the chip grid. 2 ohm
# stands for that path, so the blocks' own current adds its drop to the
# ripple. Against an ideal source it moves the figure by about 0.1 ps.
set supply_ohms   2.0

# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

# Slave path of dll_core from the dqs pad to dqs90, the code pins tied to the
# rippled VDD or to VSS as the retime flops would drive them
proc path_deck {title coarse fine amplitude phase stop} {
    global period edge start supply_ohms ripple_freq max_step

    set code {}
    foreach bit [deck::code_bits $coarse $fine] {
        lappend code [expr {$bit ? "VDD" : "VSS"}]
    }
    set width [expr {$period / 2 - $edge}]

    set lines [list [deck::head $title {rt_clock} {}]]
    lappend lines ".options klu" ""
    lappend lines "* supply: corner level, ripple, source resistance"
    lappend lines "Vsupply supply 0 sin({vdd} [format %.6g $amplitude] [format %.6g $ripple_freq] 0 0 [format %.6g $phase])"
    lappend lines "Rsupply supply VDD $supply_ohms"
    lappend lines "Vss VSS 0 0" ""
    lappend lines "* strobe from a clean source through 50 ohm onto the pad"
    lappend lines "Vdqs dqs_source 0 pulse(0 {vdd} [format %.6g $start] $edge $edge [format %.6g $width] [format %.6g $period])"
    lappend lines "Rdqs dqs_source dqs 50"
    lappend lines "Cpad_dqs dqs VSS 200f" ""
    lappend lines "* receivers, slave unit and its obuf"
    lappend lines "Xrx_dqs   dqs   dqs_r VDD VSS ckrx"
    lappend lines "Xrx_slave dqs_r u5_in [lrange $code 11 15] VDD VSS ckrx_fine"
    lappend lines "Xu5 u5_in s_out tap5 $code VDD VSS dly_unit"
    lappend lines "Xob_slave s_out dqs90 dqs90_b VDD VSS obuf"
    lappend lines "Cdqs90 dqs90 VSS 200f" ""
    lappend lines "* slave tap dummy, as in dll_core"
    lappend lines "Xtap5 tap5 tap5_local VDD VSS rt_clock" ""
    lappend lines "* wire estimates of dll_core"
    lappend lines "Cw_u5   u5_in VSS {cw_rx}"
    lappend lines "Cw_s    s_out VSS {cw_link}"
    lappend lines "Cw_tap5 tap5  VSS {cw_tap}"
    lappend lines "Cw_dqs_r dqs_r VSS {cw_dqs_r}" ""
    lappend lines ".control" "set num_threads=1"
    lappend lines "tran 2p [format %.6g $stop] 0 [format %.6g $max_step]"
    return $lines
}

proc run {name lines} {
    global folder
    set path [file join $folder $name.sp]
    set file [open $path w]
    puts $file [join [concat $lines [list .endc .end]] \n]
    close $file
    if {[catch {deck::run $path [file join $folder $name.log]} text]} {
        fail $text
    }
    return $text
}

# -----------------------------------------------------------------------------
# Code search, ripple off
# -----------------------------------------------------------------------------
# The slave takes the code whose unit delay on the rising edge is nearest
# T/4: the highest coarse code at fine 0 that is not longer, then the fine
# code by bisection at that coarse code.

set delays [dict create]
set runs 0

proc unit_delay {coarse fine} {
    global delays runs search_runs start period half
    if {[dict exists $delays $coarse,$fine]} {
        return [dict get $delays $coarse,$fine]
    }
    if {[incr runs] > $search_runs} {
        fail "code search took more than $search_runs runs"
    }
    set name [format search_%02d $runs]
    set lines [path_deck "jitter bench: code $coarse, $fine" $coarse $fine 0 0 [expr {$start + 1.5 * $period}]]
    lappend lines "meas tran unit_rise trig v(u5_in) val=$half rise=1 targ v(s_out) val=$half rise=1"
    set text [run $name $lines]
    if {![regexp -line {^unit_rise\s*=\s*(\S+)} $text -> value] || ![jitterfig::finite $value]} {
        fail "no unit delay at coarse $coarse, fine $fine (see $name.log)"
    }
    set value [expr {$value * 1e12}]
    dict set delays $coarse,$fine $value
    return $value
}

set low 0
set high 11
if {[unit_delay 0 0] <= $target} {
    while {$low < $high} {
        set middle [expr {($low + $high + 1) / 2}]
        if {[unit_delay $middle 0] <= $target} {
            set low $middle
        } else {
            set high [expr {$middle - 1}]
        }
    }
}
set coarse $low

set low 0
set high 31
if {[unit_delay $coarse 0] <= $target} {
    while {$low < $high} {
        set middle [expr {($low + $high + 1) / 2}]
        if {[unit_delay $coarse $middle] <= $target} {
            set low $middle
        } else {
            set high [expr {$middle - 1}]
        }
    }
}
set candidates [list $coarse $low]
if {$low < 31} {
    lappend candidates $coarse [expr {$low + 1}]
} elseif {$coarse < 11} {
    lappend candidates [expr {$coarse + 1}] 0
}
set best ""
foreach {c f} $candidates {
    set miss [expr {abs([unit_delay $c $f] - $target)}]
    if {$best eq "" || $miss < $best} {
        set best $miss
        set code [list $c $f]
    }
}
lassign $code coarse fine

# -----------------------------------------------------------------------------
# Ripple runs
# -----------------------------------------------------------------------------
# 20 cycles of 400 MHz span one ripple period, so each run sees 20 phases 18
# degrees apart on each edge; the second run starts the ripple 9 degrees
# later and fills the gaps. Two cycles come first so the unit leaves its idle
# state before any edge is timed.

set first [expr {$start + $warm_cycles * $period - $edge}]
set last  [expr {$start + ($warm_cycles + $cycles) * $period - $edge}]
set stop  [expr {$last + 2.5e-9}]
set nodes {dqs u5_in s_out dqs90 supply}

# Returns {rising falling} lists of edge records {dqs_time delays} with delays
# of the whole path, the receivers, the unit and the obuf, in ps.
proc ripple_run {name amplitude phase} {
    global coarse fine stop folder nodes half period first last vdd ripple_pp
    set table [file join $folder $name.txt]
    file delete $table
    set lines [path_deck "jitter bench: [string map {_ " "} $name]" $coarse $fine $amplitude $phase $stop]
    lappend lines "wrdata $table [lmap node $nodes {string cat v( $node )}]"
    run $name $lines

    if {[catch {
        set columns [jitterfig::read_table $table [llength $nodes]]
        set times [lindex $columns 0]

        # the ripple source itself, before its resistance
        set supply [lindex $columns end]
        set expected [expr {$vdd + $amplitude * sin($phase * acos(-1) / 180)}]
        if {abs([lindex $supply 0] - $expected) > 1e-4} {
            error "supply starts at [lindex $supply 0] V, not $expected V"
        }
        set swing [expr {[tcl::mathfunc::max {*}$supply] - [tcl::mathfunc::min {*}$supply]}]
        if {abs($swing - 2 * $amplitude) > 0.02 * $ripple_pp} {
            error "supply swings [format %.4f $swing] V, not [format %.4f [expr {2 * $amplitude}]] V"
        }

        set result {}
        foreach direction {rise fall} {
            set edges {}
            foreach node [lrange $nodes 0 3] column [lrange $columns 1 4] {
                lappend edges [jitterfig::crossings $times $column $half $direction]
            }
            set records {}
            foreach pair [jitterfig::edge_delays [lindex $edges 0] [lindex $edges 3] $period $first $last] {
                lassign $pair time total
                set record [list $time [expr {$total * 1e12}]]
                # each block's delay on the edge that this dqs edge launched
                set at $time
                foreach outputs [lrange $edges 1 end] {
                    set next [jitterfig::next_edge $outputs $at $period]
                    lappend record [expr {($next - $at) * 1e12}]
                    set at $next
                }
                if {abs($at - $time - $total) > 1e-15} {
                    error "dqs edge at [format %.4g $time] s reached dqs90 off its own path"
                }
                lappend records $record
            }
            lappend result $records
        }
        set result
    } message]} {
        fail "$name: $message"
    }
    return $result
}

proc column {records index} {
    return [lmap record $records {lindex $record $index}]
}

lassign [ripple_run ripple_off 0 0] off_rise off_fall
set rise {}
set fall {}
set cycles_seen [dict create rise {} fall {}]
foreach phase $ripple_phases {
    lassign [ripple_run ripple_[format %02d $phase] [expr {$ripple_pp / 2}] $phase] r f
    lappend rise {*}$r
    lappend fall {*}$f
    # edge times as seen by a ripple that starts at phase 0
    foreach direction {rise fall} records [list $r $f] {
        foreach time [column $records 0] {
            dict lappend cycles_seen $direction [expr {$time + $phase / 360.0 / $ripple_freq}]
        }
    }
}

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

if {[catch {
    set seen {}
    foreach direction {rise fall} {
        lappend seen [jitterfig::distinct_phases [dict get $cycles_seen $direction] $ripple_freq 0]
    }
    set seen [tcl::mathfunc::min {*}$seen]
    if {$seen < $minimum_phases} {
        error "only $seen distinct ripple phases, $minimum_phases needed"
    }

    set figures [dict create]
    foreach {direction records quiet} [list rise $rise $off_rise fall $fall $off_fall] {
        dict set figures supply_pp_${direction}_ps [jitterfig::peak_to_peak [column $records 1]]
        dict set figures delay_${direction}_ps [jitterfig::mean [column $quiet 1]]
        dict set figures quiet_pp_${direction}_ps [jitterfig::peak_to_peak [column $quiet 1]]
        foreach block {receivers unit obuf} index {2 3 4} {
            dict set figures ${block}_pp_${direction}_ps [jitterfig::peak_to_peak [column $records $index]]
        }
    }
    lassign [jitterfig::worse [dict get $figures supply_pp_rise_ps] [dict get $figures supply_pp_fall_ps]] worse value
    dict set figures supply_pp_ps $value
} message]} {
    fail $message
}

puts "slave_coarse = $coarse"
puts "slave_fine = $fine"
puts [format "unit_delay_ps = %.2f" [unit_delay $coarse $fine]]
puts "search_runs = $runs"
puts "ripple_phases = $seen"
foreach name {supply_pp_ps supply_pp_rise_ps supply_pp_fall_ps delay_rise_ps delay_fall_ps
              quiet_pp_rise_ps quiet_pp_fall_ps
              receivers_pp_rise_ps receivers_pp_fall_ps unit_pp_rise_ps unit_pp_fall_ps
              obuf_pp_rise_ps obuf_pp_fall_ps} {
    puts [format "%s = %.2f" $name [dict get $figures $name]]
}

# whole bench, ngspice runs included
puts [format "process_cpu_s = %.1f" [deck::process_cpu]]
