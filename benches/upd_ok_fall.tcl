#!/usr/bin/env tclsh
# =============================================================================
# upd_ok_fall.tcl   Slave code reads around an upd_ok fall
# =============================================================================

package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
source [file join $here lib deck.tcl]
source [file join $here lib updfall.tcl]

namespace eval updfall {
    variable period       1.876e-9
    variable start        1e-9
    variable edge         100e-12
    variable coarse       3
    variable first_offset -200
    variable offset_step  20
    variable offset_count 21

    # Clock cycles of the sources, counted from the first ck edge. Reset is
    # released while ck is low. Phase a changes the code with apply open, so
    # the load edge is edge 4 itself; phase c opens apply with the code, so
    # the registered upd_ok of edge 7 decides the load at edge 8.
    variable release      0.75
    variable change_a     3.5
    variable edge_a       4
    variable apply_closed 4.5
    variable read_a       5.6
    variable upd_ok_high  5.25
    variable change_c     6.5
    variable edge_c       7
    variable read_c       8.6
    variable stop         8.7
}

# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

proc updfall::at {cycles} {
    variable start
    variable period
    return [expr {$start + $cycles * $period}]
}

proc updfall::offsets {} {
    variable first_offset
    variable offset_step
    variable offset_count
    set offsets {}
    for {set k 0} {$k < $offset_count} {incr k} {
        lappend offsets [expr {$first_offset + $k * $offset_step}]
    }
    return $offsets
}

# Codes in port order: before phase a, after it (and before phase c), after c
proc updfall::codes {} {
    variable coarse
    set fifteen [deck::code_bits $coarse 15]
    set sixteen [deck::code_bits $coarse 16]
    return [dict create a [list $fifteen $sixteen] c [list $sixteen $fifteen]]
}

proc updfall::seconds {value} {
    return [format %.6e $value]
}

proc updfall::circuit {vdd} {
    variable period
    variable edge
    variable release
    variable change_a
    variable apply_closed
    variable upd_ok_high
    variable change_c
    variable edge_a
    variable edge_c

    set high [seconds [expr {$period / 2 - $edge}]]
    set lines {}
    lappend lines "" "* driver of a controller output" \
        ".subckt driver in out VDD VSS" \
        "XMN1 mid in  VSS VSS sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42" \
        "XMP1 mid in  VDD VDD sky130_fd_pr__pfet_01v8     W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26" \
        "XMN2 out mid VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26" \
        "XMP2 out mid VDD VDD sky130_fd_pr__pfet_01v8     W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94" \
        ".ends"

    lappend lines "" "* upd_ok source falls, moved run by run" \
        ".param fall_a = [seconds [at $edge_a]]" \
        ".param fall_c = [seconds [at $edge_c]]"

    lappend lines "" "* clock pad and the first receiver, loaded as in the core" \
        "Vdd vdd 0 $vdd" \
        "Vck ck_source 0 pulse(0 $vdd [seconds [at 0]] [seconds $edge] [seconds $edge] $high [seconds $period])" \
        "Rck ck_source ck 50" \
        "Cpad_ck ck 0 200f" \
        "Xrx_ck ck ck_r vdd 0 ckrx" \
        "Xrx_line ck_r line_in 0 0 0 0 0 vdd 0 ckrx_fine" \
        "Xrx_ref ck_r ref_in 0 0 0 0 0 vdd 0 ckrx_fine" \
        "Xdiv ck_r rst_n ctl_clk vdd 0 div8" \
        "Cw_ck_r ck_r 0 {cw_ck_fanout}" \
        "Cline line_in 0 9f" \
        "Cref ref_in 0 9f" \
        "Cctl ctl_clk 0 {cw_ctl}"

    # fine 15 and 16 differ in every fine bit, so two waveforms serve
    set low_bits [list 0 $vdd [at $change_a] $vdd [expr {[at $change_a] + $edge}] 0 \
                     [at $change_c] 0 [expr {[at $change_c] + $edge}] $vdd]
    set top_bit [list 0 0 [at $change_a] 0 [expr {[at $change_a] + $edge}] $vdd \
                       [at $change_c] $vdd [expr {[at $change_c] + $edge}] 0]
    set apply [list 0 $vdd [at $apply_closed] $vdd [expr {[at $apply_closed] + $edge}] 0 \
                   [at $change_c] 0 [expr {[at $change_c] + $edge}] $vdd]
    set reset [list 0 0 [at $release] 0 [expr {[at $release] + $edge}] $vdd]
    lappend lines "" "* controller outputs" \
        [source_line Vreset reset_source $reset] \
        [source_line Vapply apply_source $apply] \
        [source_line Vlow_bits low_bits_source $low_bits] \
        [source_line Vtop_bit top_bit_source $top_bit] \
        "Vupdate update_source 0 pwl(0 $vdd {fall_a} $vdd {fall_a + [seconds $edge]} 0\
         [seconds [at $upd_ok_high]] 0 [seconds [expr {[at $upd_ok_high] + $edge}]] $vdd\
         {fall_c} $vdd {fall_c + [seconds $edge]} 0)" \
        "Vone one 0 $vdd" \
        "Xreset_driver reset_source rst_n vdd 0 driver" \
        "Xapply_driver apply_source apply vdd 0 driver" \
        "Xupdate_driver update_source upd_ok vdd 0 driver"

    set inputs {}
    set bit 0
    foreach value [lindex [dict get [codes] a] 0] {
        if {$bit >= 11 && $bit < 15} {
            set source low_bits_source
        } elseif {$bit == 15} {
            set source top_bit_source
        } elseif {$value} {
            set source one
        } else {
            set source 0
        }
        lappend lines "Xcode$bit $source d$bit vdd 0 driver"
        lappend inputs d$bit
        incr bit
    }

    set outputs {}
    for {set bit 0} {$bit < 16} {incr bit} {
        lappend outputs q$bit
    }
    lappend lines "" "* slave retime and the slave receiver's code flops on its clock" \
        "Xretime [join $inputs] apply upd_ok ck_r rst_n [join $outputs] clk_local enable vdd 0 retime" \
        "Xreceiver [join [lrange $inputs 11 15]] clk_local enable rst_n r0 r1 r2 r3 r4 vdd 0 rx_code"

    # a coarse select, or both fine switches of one weight, and 40 um of wire
    set gates {5f 5f 5f 5f 5f 5f 5f 5f 5f 5f 5f 1f 2f 4f 8f 16.5f}
    lappend lines "" "* code loads"
    for {set bit 0} {$bit < 16} {incr bit} {
        lappend lines "Cgate$bit q$bit 0 [lindex $gates $bit]" "Cwire$bit q$bit 0 {cw_code}"
    }
    foreach bit {0 1 2 3 4} gate [lrange $gates 11 15] {
        lappend lines "Creceiver$bit r$bit 0 $gate"
    }
    return [join $lines \n]
}

proc updfall::source_line {name node points} {
    set values {}
    foreach {moment level} $points {
        lappend values [seconds $moment] $level
    }
    return "$name $node 0 pwl([join $values])"
}

# Measures of one run, then its two sample lines
proc updfall::measures {vdd offset} {
    variable period
    variable change_a
    variable edge_a
    variable read_a
    variable change_c
    variable edge_c
    variable read_c
    set half [expr {$vdd / 2.0}]
    set lines {}
    foreach {phase change reference read} [list a $change_a $edge_a $read_a c $change_c $edge_c $read_c] {
        set window [seconds [at [expr {$reference - 0.6}]]]
        lappend lines "let fall_$phase = -1" \
            "meas tran fall_$phase when v(upd_ok)=$half fall=1 td=$window"

        set edges {}
        foreach k [list [expr {$reference - 1}] $reference [expr {$reference + 1}]] {
            lappend lines "let edge_${phase}$k = -1" \
                "meas tran edge_${phase}$k when v(ck_r)=$half rise=1 td=[seconds [at [expr {$k - 0.3}]]]"
            lappend edges "\$&edge_${phase}$k"
        }

        # Only a bit whose level moved is timed, so no measure fails on a
        # bit that held.
        set changes {}
        for {set bit 11} {$bit < 16} {incr bit} {
            set name change_${phase}$bit
            lappend lines "let $name = -1" \
                "meas tran before find v(q$bit) at=[seconds [at $change]]" \
                "meas tran after_$name find v(q$bit) at=[seconds [at $read]]" \
                "if abs(after_$name - before) > $half" \
                "  meas tran $name when v(q$bit)=$half cross=1 td=[seconds [at $change]]" \
                "end"
            lappend changes "\$&$name"
        }

        set levels {}
        for {set bit 0} {$bit < 16} {incr bit} {
            lappend lines "let level_${phase}$bit = -1" \
                "meas tran level_${phase}$bit find v(q$bit) at=[seconds [at $read]]"
            lappend levels "\$&level_${phase}$bit"
        }
        lappend lines "echo sample $phase $offset \$&fall_$phase [seconds [at $read]] [join $edges]\
                       [join $changes] [join $levels]"
    }
    return $lines
}

# KLU took 8 % less CPU than Sparse on the 21 runs at tt, with the same
# measures to the printed digit.
proc updfall::deck {vdd header netlist runs} {
    variable stop
    set lines [list "slave retime code reads around an upd_ok fall" \
                   ".include $header" ".include $netlist" \
                   ".include [file join $deck::root circuits wires.sp]" \
                   ".include [file join $deck::root circuits retime.sp]" \
                   ".option method=trap noinit" ".option klu" [circuit $vdd] "" ".control" "set num_threads=1"]
    foreach run $runs {
        lassign $run offset fall_a fall_c
        lappend lines "" "alterparam fall_a = [seconds $fall_a]" "alterparam fall_c = [seconds $fall_c]" \
            "reset" "tran 10p [seconds [at $stop]] 0 10p"
        lappend lines {*}[measures $vdd $offset]
        lappend lines "destroy all"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

# The first deck places both falls on their reference edges and gives the
# delay from the upd_ok source to the retime port. The second moves each
# fall by its offset from the edge measured at the port.
proc updfall::main {} {
    variable edge_a
    variable edge_c
    foreach name {SIGNOFF_VDD SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set vdd $::env(SIGNOFF_VDD)
    cd $::env(SIGNOFF_DIR)
    set channel [open .spiceinit w]
    puts $channel "set num_threads=1\nset ngbehavior=hsa"
    close $channel

    # calibration
    set fall_a [at $edge_a]
    set fall_c [at $edge_c]
    set path calibration.sp
    set channel [open $path w]
    puts $channel [deck $vdd $::env(SIGNOFF_HEADER) [deck::netlist] [list [list 0 $fall_a $fall_c]]]
    close $channel
    set samples [parse [deck::run $path calibration.log]]
    if {[llength $samples] != 2} {
        error "calibration run gave [llength $samples] samples, not 2"
    }
    foreach sample $samples {
        set phase [dict get $sample phase]
        set delay($phase) [expr {[dict get $sample fall] - [set fall_$phase]}]
        set reference($phase) [lindex [dict get $sample edges] 1]
        if {$delay($phase) <= 0 || $reference($phase) <= 0} {
            error "calibration run found no fall or no edge in phase $phase"
        }
    }

    # sweep
    set runs {}
    foreach offset [offsets] {
        set shift [expr {$offset * 1e-12}]
        lappend runs [list $offset [expr {$reference(a) + $shift - $delay(a)}] \
                                   [expr {$reference(c) + $shift - $delay(c)}]]
    }
    set path sweep.sp
    set channel [open $path w]
    puts $channel [deck $vdd $::env(SIGNOFF_HEADER) [deck::netlist] $runs]
    close $channel
    set classified [classify [parse [deck::run $path sweep.log]] [codes] $vdd]

    foreach sample $classified {
        puts [format "offset %4d ps: phase %s %s" [dict get $sample offset] \
                  [dict get $sample phase] [dict get $sample state]]
    }
    set figures [figures $classified {a c}]
    lassign [boundary $classified c] taken_from held_to
    puts "torn_codes = [dict get $figures torn_codes]"
    puts "offsets_run = [dict get $figures offsets_run]"
    puts "last_load_edges = [dict get $figures last_load_edges]"
    if {$taken_from ne ""} {
        puts "taken_from_ps = $taken_from"
    }
    if {$held_to ne ""} {
        puts "held_to_ps = $held_to"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {updfall::main} message]} {
        puts stderr "upd_ok_fall: $message"
        exit 1
    }
    puts [format "process_cpu_s = %.1f" [deck::process_cpu]]
}
