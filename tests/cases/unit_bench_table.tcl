# =============================================================================
# unit_bench_table.tcl   Unit bench deck at a few codes, for the model test
# =============================================================================
# Usage: tclsh unit_bench_table.tcl FOLDER COARSE FINE ?COARSE FINE ...?
# with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_TEMP set. Prints one line
# "table COARSE FINE RISE_PS FALL_PS" a code.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches lib deck.tcl]
source [file join $root benches lib unitfig.tcl]
source [file join $root benches lib unitdeck.tcl]

lassign $argv folder
set codes [lrange $argv 1 end]
if {$folder eq {} || ![llength $codes] || [llength $codes] % 2} {
    puts stderr "usage: unit_bench_table.tcl FOLDER COARSE FINE ?COARSE FINE ...?"
    exit 1
}

# The unit bench's own stop for the two ends of the range
set body {}
foreach {coarse fine} $codes {
    lappend body {*}[unitdeck::run_lines delay $coarse $fine 1.8 5.0]
}
set deck [file join $folder unit_bench.sp]
set out [open $deck w]
puts $out [unitdeck::deck [unitdeck::circuit "* unit bench deck for the model test"] $body]
close $out

if {[catch {
    set table [unitfig::parse_delays [deck::run $deck [file join $folder unit_bench.log]] delay]
    foreach {coarse fine} $codes {
        puts [format "table %d %d %.4f %.4f" $coarse $fine {*}[unitfig::edges $table $coarse $fine]]
    }
} message]} {
    puts stderr "unit_bench_table.tcl: $message"
    exit 1
}
