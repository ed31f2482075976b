# =============================================================================
# deckrun.test.tcl   Plain decks run as command benches
# =============================================================================

set here [file dirname [file normalize [info script]]]
source $here/lib/check.tcl
set argv0 test
source $here/../benches/deckrun.tcl

set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] deckrun_test.[pid]]
file mkdir [file join $folder benches]

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

set log "first_rise          =  1.2e-09 targ=  2.2e-09 trig=  1.0e-09\nfirst_edge_shift_ps = 1.078\nidle_dqs90_max_v = -2.5e-3\nTotal elapsed time (seconds) = 3.2\n"
set figures [deckrun::figures $log]
check::that figures_echoed_only {[dict keys $figures] eq {first_edge_shift_ps idle_dqs90_max_v}}
check::near figure_value [dict get $figures first_edge_shift_ps] 1.078 1e-12
check::near figure_negative [dict get $figures idle_dqs90_max_v] -2.5e-3 1e-12
check::fails figure_garbled {deckrun::figures "run_cycles = nan\n"} {*not a number*}
check::fails figure_none {deckrun::figures "Total elapsed time (seconds) = 3.2\n"} {*no figure*}

# -----------------------------------------------------------------------------
# Deck text
# -----------------------------------------------------------------------------

set deck [file join $folder benches burst.sp]
set file [open $deck w]
puts $file "strobe burst\n.include ../circuits/retime.sp\n.include /abs/obuf.sp\nXu in out dly_unit\n.end"
close $file
set text [deckrun::text $deck "strobe burst\n.include header.spice"]
set lines [split $text "\n"]
check::that head_first {[lindex $lines 0] eq "strobe burst" && [lindex $lines 1] eq ".include header.spice"}
check::that title_once {[llength [lsearch -all $lines "strobe burst"]] == 1}
check::that relative_include {[lindex $lines 2] eq ".include [file join $folder circuits retime.sp]"}
check::that absolute_include {[lindex $lines 3] eq ".include /abs/obuf.sp"}
check::that body_kept {[lindex $lines 4] eq "Xu in out dly_unit"}
check::fails deck_missing {deckrun::text [file join $folder none.sp] {}} {*no deck*}
set file [open $deck w]
puts $file "\nXu in out dly_unit"
close $file
check::fails deck_no_title {deckrun::text $deck {}} {*no title line*}

# -----------------------------------------------------------------------------
# Probes into extracted instances
# -----------------------------------------------------------------------------

check::that extracted_named {[deckrun::extracted_cells "* dly_unit, extracted by Magic\n.subckt dly_unit in out\n* ckrx.sp\n"] eq {dly_unit}}
set text "Xdut in out tap dly_unit\nXretime a b retime\nmeas tran a trig v(xdut.xcoarse.xcell1.selb) val=1 targ v(xretime.xbit0.master) val=1\nmeas tran b max v(xdut.cout)\nmeas tran c max v(XDUT.xfine.mid)"
set probed [deckrun::probes $text {dly_unit}]
check::that probe_flattened {[string match "*v(xdut.xcoarse_xcell1_selb)*" $probed]}
check::that probe_schematic_kept {[string match "*v(xretime.xbit0.master)*" $probed]}
check::that probe_port_kept {[string match "*v(xdut.cout)*" $probed]}
check::that probe_case {[string match "*v(XDUT.xfine_mid)*" $probed]}
check::that probe_schematic_unit {[deckrun::probes $text {}] eq $text}

file delete -force $folder
check::done
