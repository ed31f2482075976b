#!/usr/bin/env tclsh
# =============================================================================
# mismatch.tcl   Slave against master units, one mismatch sample
# =============================================================================
# Every run of a sample goes through one ngspice process, so the kit draws
# the mismatch once and each run sees the same devices. Runs differ only in
# their static code levels. In the coarse runs the slave sits at fine 31,
# where its delay gives the first fine code to try. In the fine runs it sits
# at the master code, and the run at the chosen code gives the figures.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib deck.tcl]
source [file join $root benches lib mismatchfig.tcl]

# A sample that stops still reports its CPU, which CI sums by bench
proc fail {message} {
    puts [format "process_cpu_s = %.1f" [deck::process_cpu]]
    flush stdout
    puts stderr "mismatch.tcl: $message"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CORNER} {
    if {![info exists env($name)]} {
        fail "$name is not set; run it through signoff"
    }
}

# The seed is already in the corner header; it is printed for the log
if {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne ""} {
    puts "mismatch sample, seed $env(SIGNOFF_SEED)"
} else {
    puts "mismatch off"
}

set folder    $env(SIGNOFF_DIR)
set vdd       $env(SIGNOFF_VDD)
set half      [expr {$vdd / 2.0}]
set period    1.876e-9
set edge      60e-12
set start     50e-12
set step      [expr {min(10e-12, $period / 200.0)}]
set receivers 0.6e-9
set margin    100e-12
set fineSpan  300e-12
set maxRuns   24

# The clock starts high and falls once before the measured rising edge, so
# every unit has seen the falling edge that precedes a rising one at 533 MHz.
# A run ends when a line of T plus the margin would have switched. The first
# run allows 600 ps for the receivers. Later runs take u1_in's edge from the
# first, which runs at fine 0, and allow it to come up to 300 ps later at a
# higher fine code, because the line's second receiver is a replica of the
# unit's fine stage at the master code.
set measured [expr {$start + $period / 2.0}]
set stop     [expr {$measured + $receivers + $period + $margin}]

# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

set points [list 0 {{vdd}} $start {{vdd}} [expr {$start + $edge}] 0 \
    $measured 0 [expr {$measured + $edge}] {{vdd}} \
    [expr {$measured + $period / 2.0}] {{vdd}} [expr {$measured + $period / 2.0 + $edge}] 0]
set clock {}
foreach {time level} $points {
    lappend clock [format %.6g $time] $level
}

set masterCode [deck::code_nodes m]
set slaveCode  [deck::code_nodes s]

set lines [list [deck::head "mismatch bench: master line and slave unit at $env(SIGNOFF_CORNER)" {rt_clock} {}]]
# Direct Newton iteration never finds the operating point of this deck, so
# gmin stepping starts at once.
lappend lines {*}{
    ".option klu noopiter"
    ""
    "* supply, pads, source resistance"
}
lappend lines [deck::core_sources]
set clock [join $clock { }]
lappend lines "Vck ck_source 0 pwl($clock)" "Vdqs dqs_source 0 pwl($clock)"
lappend lines {*}[subst -nocommands {
    ""
    "* receivers"
    "Xrx_ck    ck      ck_r    vdd 0 ckrx"
    "Xrx_line  ck_r    u1_in   mf0 mf1 mf2 mf3 mf4 vdd 0 ckrx_fine"
    "Xrx_ref   ck_r    ref_in  mf0 mf1 mf2 mf3 mf4 vdd 0 ckrx_fine"
    "Xrx_dqs   dqs     dqs_r   vdd 0 ckrx"
    "Xrx_slave dqs_r   u5_in   sf0 sf1 sf2 sf3 sf4 vdd 0 ckrx_fine"
    ""
    "* master line and slave unit"
    "Xu1 u1_in u2_in    tap1 $masterCode vdd 0 dly_unit"
    "Xu2 u2_in u3_in    tap2 $masterCode vdd 0 dly_unit"
    "Xu3 u3_in u4_in    tap3 $masterCode vdd 0 dly_unit"
    "Xu4 u4_in line_out tap4 $masterCode vdd 0 dly_unit"
    "Xu5 u5_in s_out    tap5 $slaveCode  vdd 0 dly_unit"
    ""
    "* obufs"
    "Xob_ref   ref_in   pd_clk pd_clk_b vdd 0 obuf"
    "Xob_line  line_out pd_d   pd_db    vdd 0 obuf"
    "Xob_slave s_out    dqs90  dqs90_b  vdd 0 obuf"
}]

# Every tap, master or slave, carries the slave's dummy from dll_core: the
# retime's clock stage.
lappend lines "" "* tap loads"
for {set unit 1} {$unit <= 5} {incr unit} {
    lappend lines "Xtap$unit tap$unit tap${unit}_local vdd 0 rt_clock"
}

# Blocks outside the bench are their input gate capacitance, at about
# 1.2 fF a micron of gate width.
lappend lines {*}{
    ""
    "* slave retime clock stage on ck_r"
    "Xrt5 ck_r rt5_local vdd 0 rt_clock"
    ""
    "* div8 clock input, 4.2 um of gate"
    "Cdiv8   ck_r   0 5f"
    "* detector inputs: clk 6.8 um of gate, d and db 2.8 um each"
    "Cpd_clk pd_clk 0 8f"
    "Cpd_d   pd_d   0 3.5f"
    "Cpd_db  pd_db  0 3.5f"
    ""
    "* wire estimates of dll_core"
    "Cw_ck_r   ck_r     0 {cw_ck_fanout}"
    "Cw_u1     u1_in    0 {cw_rx}"
    "Cw_ref    ref_in   0 {cw_rx}"
    "Cw_u5     u5_in    0 {cw_rx}"
    "Cw_u2     u2_in    0 {cw_link}"
    "Cw_u3     u3_in    0 {cw_link}"
    "Cw_u4     u4_in    0 {cw_link}"
    "Cw_line   line_out 0 {cw_link}"
    "Cw_s      s_out    0 {cw_link}"
    "Cw_tap1   tap1     0 {cw_tap}"
    "Cw_tap2   tap2     0 {cw_tap}"
    "Cw_tap3   tap3     0 {cw_tap}"
    "Cw_tap4   tap4     0 {cw_tap}"
    "Cw_tap5   tap5     0 {cw_tap}"
    "Cw_pdclk  pd_clk   0 {cw_pd}"
    "Cw_pdd    pd_d     0 {cw_pd}"
    "Cw_pddb   pd_db    0 {cw_pd}"
    "Cw_pdclkb pd_clk_b 0 {cw_pd}"
    ""
    "* code levels, set before each run"
}
foreach node [concat $masterCode $slaveCode] {
    lappend lines "V$node $node 0 0"
}
lappend lines "" ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" ".endc" ".end"

set deck [file join $folder mismatch.sp]
set file [open $deck w]
puts $file [join $lines \n]
close $file

# -----------------------------------------------------------------------------
# ngspice, driven run by run
# -----------------------------------------------------------------------------

set logFile [open [file join $folder mismatch.log] w]
set spice [open "|stdbuf -oL ngspice -p $deck 2>@1" r+]
fconfigure $spice -buffering line

# Sends commands and reads up to a closing marker. Any error line, or the
# end of ngspice's output, fails the bench.
proc ask {commands} {
    global spice logFile
    foreach command $commands {
        puts $spice $command
    }
    puts $spice "echo @@end"
    set text ""
    while {1} {
        if {[gets $spice line] < 0} {
            fail "ngspice stopped before answering (see mismatch.log)"
        }
        puts $logFile $line
        if {[string trim $line] eq "@@end"} {
            break
        }
        append text $line "\n"
    }
    flush $logFile
    if {[regexp -line {^.*(Error|error:|Timestep too small|aborted|[Ff]atal).*$} $text found]} {
        fail "ngspice: [string trim $found] (see mismatch.log)"
    }
    return $text
}

proc code_levels {prefix coarse fine} {
    global vdd
    set commands {}
    foreach node [deck::code_nodes $prefix] bit [deck::code_bits $coarse $fine] {
        lappend commands "alter V$node dc = [expr {$bit ? $vdd : 0}]"
    }
    return $commands
}

# One run, with the slave at its own code. Returns the line's rising delay
# (empty if longer than the run) and the slave's rising and falling delays,
# in ps.
set runs 0
proc run_code {coarse fine {slaveFine {}}} {
    global folder step stop half runs maxRuns period margin fineSpan
    if {[incr runs] > $maxRuns} {
        fail "the search took more than $maxRuns runs"
    }
    if {$slaveFine eq ""} {
        set slaveFine $fine
    }
    set table [file join $folder run$runs.txt]
    set commands [concat [code_levels m $coarse $fine] [code_levels s $coarse $slaveFine]]
    lappend commands \
        [format "tran %.6g %.6g 0 %.6g" $step $stop $step] \
        "wrdata $table v(u1_in) v(line_out) v(u5_in) v(s_out)" \
        "destroy all"
    ask $commands
    if {[catch {
        set columns [read_table $table]
        set times [dict get $columns time]
        set edges [mismatchfig::crossings $times [dict get $columns v(u1_in)] $half rise]
        if {$runs == 1 && [llength $edges] == 1} {
            set stop [expr {[lindex $edges 0] + $period + $margin + $fineSpan}]
        }
        set results {}
        foreach {input output direction count} {
            u1_in line_out rise 1
            u5_in s_out    rise 1
            u5_in s_out    fall 2
        } {
            set delay [mismatchfig::edge_delay $times [dict get $columns v($input)] \
                [dict get $columns v($output)] $half $direction $count]
            lappend results [expr {$delay eq "" ? "" : $delay * 1e12}]
        }
    } message]} {
        fail "run $runs at coarse $coarse, fine $fine: $message"
    }
    file delete $table
    lassign $results line rise fall
    puts [format "run %2d  coarse %2d  fine %2d  slave fine %2d  line %s" $runs $coarse $fine $slaveFine \
        [expr {$line eq "" ? "longer than the run" : [format "%.2f ps" $line]}]]
    return $results
}

# Table written by wrdata with wr_singlescale and wr_vecnames
proc read_table {path} {
    set file [open $path]
    set names [regexp -all -inline {\S+} [gets $file]]
    set rows [split [string trim [read $file]] \n]
    close $file
    if {[llength $names] != 5 || [lindex $names 0] ne "time"} {
        error "$path: unexpected columns '$names'"
    }
    set columns [dict create]
    foreach row $rows {
        set values [regexp -all -inline {\S+} $row]
        if {[llength $values] != 5} {
            error "$path: row '$row' has [llength $values] values"
        }
        foreach name $names value $values {
            dict lappend columns $name $value
        }
    }
    return $columns
}

ask {}

# -----------------------------------------------------------------------------
# Search: coarse at fine 0, then fine at that coarse code
# -----------------------------------------------------------------------------

set target [expr {$period * 1e12}]
set bound  [expr {$target + $margin * 1e12}]
set slave  [dict create]

proc next_run {results top start} {
    global target
    if {[catch {mismatchfig::next_code $results $target $top $start} code]} {
        fail $code
    }
    return $code
}

set coarseDelays [dict create]
set slaveTop [dict create]
while {[set coarse [next_run $coarseDelays 11 1]] ne ""} {
    lassign [run_code $coarse 0 31] line rise fall
    dict set coarseDelays $coarse $line
    dict set slaveTop $coarse $rise
}
if {[catch {mismatchfig::bracket $coarseDelays $target} pair]} {
    fail $pair
}
set coarse [expr {[lindex $pair 0] eq "" ? 0 : [lindex $pair 0]}]
if {![dict exists $coarseDelays $coarse]} {
    lassign [run_code $coarse 0 31] line rise fall
    dict set coarseDelays $coarse $line
    dict set slaveTop $coarse $rise
}

if {[catch {mismatchfig::fine_start [dict get $coarseDelays $coarse] [dict get $slaveTop $coarse] $target 31} first]} {
    fail $first
}
set fineDelays [dict create 0 [dict get $coarseDelays $coarse]]
while {[set fine [next_run $fineDelays 31 $first]] ne ""} {
    lassign [run_code $coarse $fine] line rise fall
    dict set fineDelays $fine $line
    dict set slave $coarse,$fine [list $rise $fall]
}

# The slave still needs a run at the master code when fine 0 is chosen
if {[catch {mismatchfig::nearest $fineDelays $target $bound} fine]} {
    fail "coarse $coarse: $fine"
}
if {![dict exists $slave $coarse,$fine]} {
    lassign [run_code $coarse $fine] line rise fall
    dict set slave $coarse,$fine [list $rise $fall]
}

# CPU time of ngspice, from its process status
if {[catch {
    set status [open /proc/[pid $spice]/stat]
    set fields [split [lindex [split [read $status] )] end]]
    close $status
    puts [format "ngspice CPU time %.1f s" [expr {([lindex $fields 12] + [lindex $fields 13]) / 100.0}]]
}]} {
    puts "ngspice CPU time not read"
}

puts $spice quit
flush $spice
read $spice
if {[catch {close $spice} message]} {
    fail "ngspice ended with an error: $message"
}
close $logFile

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

if {[catch {
    lassign [dict get $slave $coarse,$fine] rise fall
    set quarter [mismatchfig::quarter [dict get $fineDelays $fine] $rise $fall]
} message]} {
    fail "coarse $coarse: $message"
}

puts [format "quarter_error_ps = %.2f" [dict get $quarter error]]
puts [format "quarter_rise_ps = %.2f" [dict get $quarter rise]]
puts [format "quarter_fall_ps = %.2f" [dict get $quarter fall]]
puts [format "master_mean_ps = %.2f" [dict get $quarter mean]]
puts [format "line_less_period_ps = %.2f" [expr {[dict get $fineDelays $fine] - $target}]]
puts "code_coarse = $coarse"
puts "code_fine = $fine"
puts "search_runs = $runs"

# whole bench, ngspice runs included
puts [format "process_cpu_s = %.1f" [deck::process_cpu]]
