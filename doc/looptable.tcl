# =============================================================================
# looptable.tcl   README loop table from a sign-off run's loop bench logs
# =============================================================================
# Usage: tclsh doc/looptable.tcl SPEC_DIR
# Reads SPEC_DIR/loop/CORNER/command.log for tt, ss and ff and prints the
# table of README section 4 in Markdown. A missing log or figure is an error.

proc figures {path} {
    if {[catch {open $path} file]} {
        error "no loop bench log at $path"
    }
    set found [dict create]
    while {[gets $file line] >= 0} {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set found $name $value
        }
    }
    close $file
    return $found
}

proc value {figures name} {
    if {![dict exists $figures $name]} {
        error "the loop bench log has no $name"
    }
    return [dict get $figures $name]
}

# Each row: its label and the cell's form, in which {name} stands for a figure
set table {
    {"Held code (coarse, fine)" "{held_coarse}, {held_fine}"}
    {"Stand-in d0, s, L (ps)" "{unit_d0_ps}, {unit_step_ps}, {unit_lsb_ps}"}
    {"Retime clock to code, rising / falling (ps)" "{retime_rise_ps} / {retime_fall_ps}"}
    {"Settling run: error before the exit (ps)" "{start_error_ps}"}
    {"Settling run: error after updates 1 to 4 (ps)" "{settle_update1_error_ps}, {settle_update2_error_ps}, {settle_update3_error_ps}, {settle_update4_error_ps}"}
    {"Settling run: updates, of them locked at the end" "{updates}, {locked_updates}"}
    {"Settling run: phase error, rising / falling (ps)" "{phase_error_rise_ps} / {phase_error_fall_ps}"}
    {"Settling run: lock code" "{lock_coarse}, {lock_fine}"}
    {"Transistor run: fine codes stepped" "{transistor_fine} to {transistor_step_fine}"}
    {"Transistor run: line error at the code, rising / falling (ps)" "{transistor_lock_error_ps} / {transistor_lock_error_fall_ps}"}
    {"Transistor run: right samples on the poorer side" "{transistor_side_samples}"}
    {"Transistor run: worst unit step against the table (%)" "{transistor_step_error_pct}"}
    {"Transistor run: divider period ratio" "{transistor_divide_ratio}"}
    {"Model against settling run (% of 50 ps)" "{model_error_pct}"}
    {"One fine step, model / transistor run (ps)" "{model_step_ps} / {transistor_one_step_ps}"}
    {"CPU (s): table, settling run, line pass, transistor run, bench" "{table_cpu_s}, {settle_cpu_s}, {line_cpu_s}, {transistor_cpu_s}, {bench_cpu_s}"}
}

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh doc/looptable.tcl SPEC_DIR"
    exit 2
}
set corners {tt ss ff}
if {[catch {
    set logs [dict create]
    foreach corner $corners {
        dict set logs $corner [figures [file join [lindex $argv 0] loop $corner command.log]]
    }
    set lines [list "| Figure | [join $corners { | }] |" "|---|---|---|---|"]
    foreach row $table {
        lassign $row label form
        set cells {}
        foreach corner $corners {
            set cell $form
            foreach name [regexp -all -inline {\{\w+\}} $form] {
                set cell [string map [list $name [value [dict get $logs $corner] [string trim $name {{}}]]] $cell]
            }
            lappend cells $cell
        }
        lappend lines "| $label | [join $cells { | }] |"
    }
} message]} {
    puts stderr "looptable.tcl: $message"
    exit 1
}
puts [join $lines "\n"]
