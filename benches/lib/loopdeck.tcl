# =============================================================================
# loopdeck.tcl   Stand-ins and small decks of the loop benches
# =============================================================================

namespace eval loopdeck {}

# -----------------------------------------------------------------------------
# Fitted delay unit
# -----------------------------------------------------------------------------
# Cell 0 on transistors loads the input as in the unit, and the fine stage
# on transistors at fine code 0 drives the output and tap, so the
# neighbours see their real load and edge. The Verilog-A unit stands in for
# the coarse line and the fine code's delay between them, with one weight
# for each fine bit. Its output is a voltage source, so the node into the
# fine stage, whose wiring the extraction holds, carries no wire estimate.

proc loopdeck::line_model {name d0 s weights} {
    if {[llength $weights] != 5} {
        error "the stand-in needs five fine weights"
    }
    set fields [list d0=[format %.6g $d0] s=[format %.6g $s]]
    set bit 0
    foreach weight $weights {
        lappend fields w$bit=[format %.6g $weight]
        incr bit
    }
    return ".model $name dly_unit ([join $fields { }])"
}

proc loopdeck::front_load {} {
    return [join [list \
        "Xcell0 in front_forward VDD front_return t0 VDD VSS dly_cell0" \
        "* cell 1's forward and turnaround inputs, about 28 um of gate, and its wire" \
        "Cforward front_forward VSS 55f" \
        "* fine stage input, 3.3 um2 of gate, and the wire" \
        "Creturn front_return VSS 40f"] "\n"]
}

# The unit's output stage: its fine stage with every load parked (code 0)
proc loopdeck::output_stage {in out tap} {
    return "Xout $in $out $tap VSS VSS VSS VSS VSS VDD VSS dly_fine"
}

proc loopdeck::fitted_unit {name d0 s weights} {
    set codes [deck::code_nodes {}]
    return [join [list \
        ".subckt $name in out tap [join $codes { }] VDD VSS" \
        [loopdeck::front_load] \
        "Nline in line_out line_tap [join $codes { }] VDD VSS ${name}_line" \
        [loopdeck::output_stage line_out out tap] \
        [loopdeck::line_model ${name}_line $d0 $s $weights] \
        ".ends"] "\n"]
}

# -----------------------------------------------------------------------------
# Line of the settling run
# -----------------------------------------------------------------------------
# Only unit 1's input stage, which loads its receiver, and unit 4's output
# stage, which drives the line's obuf, stay on transistors. Units 1 to 3 are
# Verilog-A alone from input to output and tap, and take in d0 the output
# stage's delay (drive) that the fitted unit measured in the table's bench,
# so the line of four keeps the fitted unit's delay.

proc loopdeck::settle_units {d0 s weights drive} {
    set codes [join [deck::code_nodes {}] { }]
    set inner [expr {$d0 + $drive}]
    return [join [list \
        ".subckt settle_unit_first in out tap $codes VDD VSS" \
        [loopdeck::front_load] \
        "Nline in out tap $codes VDD VSS settle_line_inner" \
        ".ends" \
        ".subckt settle_unit_middle in out tap $codes VDD VSS" \
        "Nline in out tap $codes VDD VSS settle_line_inner" \
        ".ends" \
        ".subckt settle_unit_last in out tap $codes VDD VSS" \
        "Nline in line_out line_tap $codes VDD VSS settle_line_last" \
        [loopdeck::output_stage line_out out tap] \
        ".ends" \
        [loopdeck::line_model settle_line_inner $inner $s $weights] \
        [loopdeck::line_model settle_line_last $d0 $s $weights]] "\n"]
}

# The core of the settling run, made from circuits/dll_core.sp: the master
# units become the settling run's line, and the slave path, which no figure
# of that run reads, goes. Its retime's clock stages stay, because they load
# the first receiver, and so does its obuf with the input tied low as when
# dqs idles, because nothing else holds dqs90.
proc loopdeck::settle_core {path} {
    if {[catch {open $path} file]} {
        error "no core netlist at $path"
    }
    set text [read $file]
    close $file
    regsub -all {\n\+} $text { } text

    set units   {Xu1 settle_unit_first Xu2 settle_unit_middle Xu3 settle_unit_middle Xu4 settle_unit_last}
    set dropped {Xrx_dqs Xrx_slave Xu5 Xtap5 Cw_dqs_r Cw_u5 Cw_s Cw_tap5 Xrt5 Xrc_line Xrc_ref Xrc_slave}
    # each master receiver takes its code straight from its unit's register
    set receivers {Xrx_line 1 Xrx_ref 4}
    set idle    {Xob_slave}
    set seen {}
    set lines {}
    set inside 0
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} [lindex [split $line ";"] 0]]
        if {![llength $words] || [string index [lindex $words 0] 0] eq "*"} {
            continue
        }
        set name [lindex $words 0]
        if {[string equal -nocase $name .subckt]} {
            if {[lindex $words 1] ne "dll_core"} {
                error "$path: unexpected subcircuit [lindex $words 1]"
            }
            set inside 1
            lappend lines [join [lreplace $words 1 1 settle_core] { }]
            continue
        }
        if {[string equal -nocase $name .ends]} {
            set inside 0
            lappend lines .ends
            continue
        }
        if {!$inside} {
            continue
        }
        if {$name in $dropped} {
            lappend seen $name
            if {$name eq "Xrt5"} {
                set clock [lindex $words 19]
                lappend lines "Xrt5_clock $clock rt5_clock_local VDD VSS retime_clock"
            }
            continue
        }
        if {$name in $idle} {
            lappend seen $name
            lappend lines [join [lreplace $words 1 1 VSS] { }]
            continue
        }
        if {[dict exists $receivers $name]} {
            lappend seen $name
            set unit [dict get $receivers $name]
            set codes [lmap bit {11 12 13 14 15} {set x q${unit}_$bit}]
            lappend lines [join [lreplace $words 3 7 {*}$codes] { }]
            continue
        }
        if {[dict exists $units $name]} {
            lappend seen $name
            lappend lines [join [lreplace $words end end [dict get $units $name]] { }]
            continue
        }
        lappend lines [join $words { }]
    }
    foreach name [concat [dict keys $units] [dict keys $receivers] $dropped $idle] {
        if {$name ni $seen} {
            error "$path has no $name, so the settling run's core cannot be made from it"
        }
    }
    return [join $lines "\n"]
}

# -----------------------------------------------------------------------------
# Retime clock input on transistors
# -----------------------------------------------------------------------------
# The block's clock stage (circuits/rt_clock.sp, which the deck includes)
# and its wire, with the clock pins of the flops that the XSPICE register
# stands for as a capacitor, so a tap sees its real load and the local clock
# its real edge.

proc loopdeck::retime_clock {} {
    return [join {
        ".subckt retime_clock clk clk_local VDD VSS"
        "Xstage clk clk_local VDD VSS rt_clock"
        "Cwclk clk_local VSS {cw_rt_clk}"
        "* clock pins of 18 rt_ff"
        "Cflops clk_local VSS 103f"
        ".ends"
    } "\n"]
}

# Retime for the settling run: the clock stages above and the XSPICE
# register of model/retime.sp. It must come ahead of that file, which holds
# a plain behavioural retime of the same name.
proc loopdeck::fitted_retime {rise fall} {
    set ports {d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 apply upd_ok clk rst_n
               q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 VDD VSS}
    set inner [string map {" clk " " clk_local "} " [join $ports { }] "]
    set outer [linsert $ports end-2 clk_local enable]
    return [join [list \
        ".subckt retime [join $outer { }]" \
        "Xclock clk clk_local VDD VSS retime_clock" \
        "Xregister[string trimright $inner] retime_register rise=[format %.6g $rise] fall=[format %.6g $fall]" \
        "* no level on enable: the settling core takes the receivers' codes from the units'" \
        "Renable enable VSS 1meg" \
        ".ends"] "\n"]
}

# -----------------------------------------------------------------------------
# Unit table deck
# -----------------------------------------------------------------------------
# The unit under test is driven by a unit and loaded by a unit, its tap by a
# retime clock input, as in the core. One pulse a code; both edges are timed.
# dut names the unit's subcircuit: dly_unit on transistors or a fitted one.
# probe, when given, names a node inside the unit under test, and the rising
# delay from it to the unit's output is measured too (drive_C_F).

proc loopdeck::unit_table {path title codes dut extra vdd edge width stop osdi {probe {}}} {
    set half [expr {$vdd / 2.0}]
    set lines [list [deck::head $title {dly_cell0 dly_fine rt_clock} {} {klu}]]
    lappend lines {*}$extra
    lappend lines [loopdeck::retime_clock]
    lappend lines "Vdd vdd 0 {vdd}"
    lappend lines "Vsrc src 0 pulse(0 {vdd} 0.2n [format %.6g $edge] [format %.6g $edge] [format %.6g $width] 20n 1)"
    lappend lines "Rsrc src ck 50" "Cpad ck 0 200f"
    lappend lines "Xrx1 ck ck_r vdd 0 ckrx" "Xrx2 ck_r drive_in vdd 0 ckrx"
    lappend lines "Xdrive drive_in dut_in drive_tap [lrepeat 16 0] vdd 0 dly_unit"
    lappend lines "Xdut dut_in dut_out dut_tap [deck::code_nodes {}] vdd 0 $dut"
    lappend lines "Xload dut_out load_out load_tap [lrepeat 16 0] vdd 0 dly_unit"
    foreach node {dut_in dut_out load_out} {
        lappend lines "Cw_$node $node 0 {cw_link}"
    }
    foreach node {drive_tap dut_tap load_tap} {
        lappend lines "Cw_$node $node 0 {cw_tap}"
    }
    foreach node {drive_tap dut_tap load_tap} {
        lappend lines "Xrt_$node $node clk_$node vdd 0 retime_clock"
    }
    foreach node [deck::code_nodes {}] {
        lappend lines "V$node $node 0 0"
    }
    lappend lines ".control"
    if {$osdi ne {}} {
        lappend lines "pre_osdi $osdi"
    }
    lappend lines "set num_threads=1"
    foreach {coarse fine} $codes {
        foreach node [deck::code_nodes {}] bit [deck::code_bits $coarse $fine] {
            lappend lines "alter v$node dc = [expr {$bit ? $vdd : 0}]"
        }
        lappend lines "tran 10p [format %.6g $stop] 0 @MAXSTEP@"
        foreach direction {rise fall} {
            lappend lines "meas tran ${direction}_${coarse}_$fine trig v(dut_in) val=$half $direction=1 targ v(dut_out) val=$half $direction=1"
        }
        if {$probe ne {}} {
            lappend lines "meas tran drive_${coarse}_$fine trig v(xdut.$probe) val=$half rise=1 targ v(dut_out) val=$half rise=1"
        }
        lappend lines "destroy all"
    }
    lappend lines "rusage all" ".endc" ".end"
    set file [open $path w]
    puts $file [join $lines "\n"]
    close $file
}

# Pulse width and stop time of a table deck. The falling edge must enter
# the unit under test only after the rising edge has left it, and a unit at
# coarse 11 takes about 2.1 ns at ss, 1.71 V, 125 C, so decks that reach
# past coarse 5 take the longer pulse.
proc loopdeck::table_pulse {codes} {
    set longest 0
    foreach {coarse fine} $codes {
        set longest [expr {max($longest, $coarse)}]
    }
    set width [expr {$longest > 5 ? 2.8e-9 : 1.7e-9}]
    set tail  [expr {$longest > 5 ? 3.4e-9 : 2.6e-9}]
    return [list $width [expr {0.2e-9 + $width + $tail}]]
}

# Rising and falling delays of each code from an ngspice log
proc loopdeck::table_delays {text codes} {
    set delays [dict create]
    foreach {coarse fine} $codes {
        foreach direction {rise fall} {
            if {![regexp -line "^${direction}_${coarse}_$fine\\s*=\\s*(\\S+)" $text -> value]
                    || ![string is double -strict $value]} {
                error "no $direction delay at coarse $coarse, fine $fine"
            }
            dict set delays $direction,$coarse,$fine $value
        }
    }
    return $delays
}

# Mean rising delay from the probed node to the output over the codes
proc loopdeck::probe_delay {text codes} {
    set values {}
    foreach {coarse fine} $codes {
        if {![regexp -line "^drive_${coarse}_$fine\\s*=\\s*(\\S+)" $text -> value]
                || ![string is double -strict $value] || $value <= 0} {
            error "no driver delay at coarse $coarse, fine $fine"
        }
        lappend values $value
    }
    return [loopfig::mean $values]
}

# Table of coarse code -> {rising delay at fine 0, at fine 31}
proc loopdeck::range_table {delays coarseCodes} {
    set table [dict create]
    foreach coarse $coarseCodes {
        if {![dict exists $delays rise,$coarse,0]} {
            error "coarse $coarse at fine 0 is missing from the unit table"
        }
        set low [dict get $delays rise,$coarse,0]
        set high [expr {[dict exists $delays rise,$coarse,31] ? [dict get $delays rise,$coarse,31] : $low}]
        dict set table $coarse [list $low $high]
    }
    return $table
}

# -----------------------------------------------------------------------------
# Held codes from a transistor unit table
# -----------------------------------------------------------------------------
# table: proc that runs a unit table, given a name and codes, and returns
# its delays. The ends of the coarse range come first, then the codes
# around the target. Returns {coarse fine nearby delays}: the held code puts
# four table units offset longer than the period.

proc loopdeck::held_code {table period offset} {
    set target [expr {($period + $offset) / 4}]
    set ends [{*}$table unit_ends {0 0 11 0}]
    set shortest [expr {4 * [dict get $ends rise,0,0]}]
    if {$shortest >= $period} {
        error [format "four units at coarse 0, fine 0 are %.1f ps on the rising edge, longer than the period (%.1f ps), so no code locks at one period" \
            [expr {$shortest * 1e12}] [expr {$period * 1e12}]]
    }
    set slope [expr {([dict get $ends rise,11,0] - [dict get $ends rise,0,0]) / 11}]
    set guess [expr {int(floor(($target - [dict get $ends rise,0,0]) / $slope))}]
    set guess [expr {min(max($guess, 1), 9)}]
    set nearby [list [expr {$guess - 1}] $guess [expr {$guess + 1}] [expr {$guess + 2}]]
    set codes {}
    foreach coarse $nearby {
        lappend codes $coarse 0
    }
    lappend codes [expr {$guess - 1}] 31 $guess 31 [expr {$guess + 1}] 31
    set delays [{*}$table unit_table $codes]
    set ranges [loopdeck::range_table $delays $nearby]
    set line [dict create]
    dict for {coarse ends} $ranges {
        lassign $ends low high
        if {$high > $low} {
            dict set line $coarse [list [expr {4 * $low}] [expr {4 * $high}]]
        }
    }
    lassign [loopfig::pick_code $line [expr {$period + $offset}]] coarse fine
    return [list $coarse $fine $nearby $delays]
}

# -----------------------------------------------------------------------------
# Loop deck with the controller through d_cosim
# -----------------------------------------------------------------------------
# The controller holds the codes through its preset inputs in standby while
# the clock runs, so the retimes load them, and resumes at standby exit. A
# controller build without preset (20 inputs) takes them through the
# override instead, with the clock stopped in standby.
# setup: dict of title, ahead (lines before the netlist), circuits, core
# (the name of the core's subcircuit), osdi
# (or empty), cosim, preset (0 or 1), coarse, fine, period, edge, updates
# (the run's longest span in updates), cycles (a cap in input cycles, or
# empty), wave (file for wrdata), saves (vectors for it).
# Returns the deck text and the standby exit time.

proc loopdeck::cosim_deck {setup} {
    dict with setup {}
    set update    [expr {64 * $period}]
    set start     1e-9
    set resetEnd  [expr {$start + 10.75 * $period}]
    # preset holds for three controller edges, one more than the
    # cosimulation top needs
    if {$preset} {
        set presetOn   [expr {$resetEnd + 4 * $period}]
        set presetOff  [expr {$presetOn + 24 * $period}]
        set standbyOff [expr {$presetOff + 16 * $period}]
    } else {
        set standbyOn   [expr {$start + 64 * $period}]
        set clockStop   [expr {$standbyOn + 36 * $period}]
        set overrideOff [expr {$clockStop + 10 * $period}]
        set clockStart  [expr {$clockStop + 30 * $period}]
        set standbyOff  [expr {$clockStart + 36 * $period}]
    }
    set stopTime [expr {$standbyOff + ($updates + 1) * $update}]
    if {$cycles ne {}} {
        set stopTime [expr {min($stopTime, $start + $cycles * $period)}]
    }

    set master   [concat [deck::code_nodes m] m_apply]
    set slave    [concat [deck::code_nodes s] s_apply]
    set readback {rbc0 rbc1 rbc2 rbc3 rbf0 rbf1 rbf2 rbf3 rbf4 rbs0 rbs1 rbs2}

    set lines [list $title]
    lappend lines {*}$ahead
    lappend lines [deck::head "* corner models and blocks" $circuits {} {klu}]
    lappend lines ".model ctl_cosim d_cosim simulation=\"$cosim\" delay=10p"
    lappend lines ".model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p"
    lappend lines ".model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p"
    lappend lines ".model timer_switch sw vt={vdd/2} vh=0.1 ron=10 roff=1e12"
    lappend lines [deck::core_sources]
    lappend lines "Vdqs dqs_source 0 0"
    if {$preset} {
        lappend lines "Vck ck_source 0 pwl([join [deck::clock $period $edge $start $stopTime $stopTime $stopTime] { }])"
        lappend lines [deck::pwl Vstandby standby [list 0 $standbyOff [expr {$standbyOff + $edge}]] {{{vdd}} {{vdd}} 0}]
        lappend lines [deck::pwl Vpreset preset [list 0 $presetOn [expr {$presetOn + $edge}] $presetOff [expr {$presetOff + $edge}]] {0 0 {{vdd}} {{vdd}} 0}]
        lappend lines "Vovr reg_ovr 0 0"
    } else {
        lappend lines "Vck ck_source 0 pwl([join [deck::clock $period $edge $start $clockStop $clockStart $stopTime] { }])"
        lappend lines [deck::pwl Vstandby standby [list 0 $standbyOn [expr {$standbyOn + $edge}] $standbyOff [expr {$standbyOff + $edge}]] {0 0 {{vdd}} {{vdd}} 0}]
        lappend lines [deck::pwl Vovr reg_ovr [list 0 $overrideOff [expr {$overrideOff + $edge}]] {{{vdd}} {{vdd}} 0}]
    }
    lappend lines [deck::pwl Vrst rst_n [list 0 $resetEnd [expr {$resetEnd + $edge}]] {0 0 {{vdd}}}]
    lappend lines "Vrestart reg_restart 0 0"

    set registers {}
    foreach {prefix count value} [list c 4 $coarse f 5 $fine] {
        for {set k 0} {$k < $count} {incr k} {
            set bit [expr {$preset ? 0 : ($value >> $k) & 1}]
            lappend lines "Vr$prefix$k reg_$prefix$k 0 [deck::level $bit]"
            lappend registers reg_$prefix$k
        }
    }
    set carry [deck::k_reset]
    for {set k 0} {$k < 5} {incr k} {
        lappend lines "Vrk$k reg_k$k 0 [deck::level [expr {($carry >> $k) & 1}]]"
        lappend registers reg_k$k
    }
    set presets {}
    if {$preset} {
        lappend presets preset
        foreach {prefix count value} [list pc 4 $coarse pf 5 $fine] {
            for {set k 0} {$k < $count} {incr k} {
                lappend lines "V$prefix$k $prefix$k 0 [deck::level [expr {($value >> $k) & 1}]]"
                lappend presets $prefix$k
            }
        }
    }

    lappend lines "Xcore ck dqs dqs90 rst_n upd_ok ctl_clk pd_q $master $slave vdd 0 $core"
    set analogIn   [concat {ctl_clk rst_n pd_q standby reg_ovr reg_restart} $registers $presets]
    set outputs    [concat $master {lock lost oor} $slave $readback]
    set digitalIn  [lmap node $analogIn {string cat d_ $node}]
    set digitalOut [lmap node $outputs {string cat d_ $node}]
    lappend lines "Ain \[[join $analogIn { }]\] \[[join $digitalIn { }]\] to_digital"
    lappend lines "Actrl \[[join $digitalIn { }]\] \[[join $digitalOut { }]\] ctl_cosim"
    # lost, oor and the readback stay digital: nothing analog reads them
    set used [concat $master lock $slave]
    lappend lines "Aout \[[join [lmap node $used {string cat d_ $node}] { }]\] \[[join $used { }]\] to_analog"

    # The run ends 16 input cycles after the eighth update that follows lock,
    # which leaves the last code's line edges and nine locked updates.
    lappend lines "* Lock timer: charges while lock is high and empties when it falls, so"
    lappend lines "* the run stops once lock has held for a little over eight updates."
    lappend lines "Elock_b lock_b 0 vol='vdd - v(lock)'"
    lappend lines "Itimer 0 timer 1u"
    lappend lines "Stimer timer 0 lock_b 0 timer_switch"
    lappend lines "Ctimer timer 0 [format %.6g [expr {1e-6 * 8.25 * $update}]]"

    lappend lines ".control"
    if {$osdi ne {}} {
        lappend lines "pre_osdi $osdi"
    }
    lappend lines "set num_threads=1"
    lappend lines "save [join [concat $saves v(timer)] { }]"
    lappend lines "stop when v(timer) > 1"
    lappend lines "tran 10p [format %.6g $stopTime] 0 @MAXSTEP@"
    lappend lines "set wr_singlescale" "set wr_vecnames"
    lappend lines "wrdata $wave [join $saves { }]"
    lappend lines "rusage all" ".endc" ".end"
    return [list [join $lines "\n"] $standbyOff]
}

# Controller input width of the built cosimulation library: 1 with the
# preset inputs (30), 0 without (20)
proc loopdeck::preset_inputs {header} {
    if {[catch {open $header} file]} {
        error "$header is missing; run make build"
    }
    set text [read $file]
    close $file
    if {[regexp {d_in,29,0} $text]} {
        return 1
    }
    if {[regexp {d_in,19,0} $text]} {
        return 0
    }
    error "unknown controller input width in $header"
}
