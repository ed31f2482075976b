# =============================================================================
# looptable.tcl   README loop table from a sign-off run's loop bench logs
# =============================================================================
# Usage: tclsh doc/looptable.tcl SPEC_DIR
# Reads SPEC_DIR/loop/CORNER/command.log for tt, ss and ff and prints the
# table of README section 4 in Markdown. A missing log or figure is an error.

source [file join [file dirname [file normalize [info script]]] runlog.tcl]

# Each row: its label and the cell's form, in which {name} stands for a figure
set table {
    {"Held code (coarse, fine)" "{held_coarse}, {held_fine}"}
    {"Stand-in d0, s (ps)" "{unit_d0_ps}, {unit_step_ps}"}
    {"Stand-in fine bit weights (ps)" "{unit_weight0_ps}, {unit_weight1_ps}, {unit_weight2_ps}, {unit_weight3_ps}, {unit_weight4_ps}"}
    {"Retime clock to code, rising / falling (ps)" "{retime_rise_ps} / {retime_fall_ps}"}
    {"Line pass: error at the held code (ps)" "{line_start_error_ps}"}
    {"Settling run: error after updates 0 to 4 (ps)" "{settle_update0_error_ps}, {settle_update1_error_ps}, {settle_update2_error_ps}, {settle_update3_error_ps}, {settle_update4_error_ps}"}
    {"Settling run: updates, of them locked at the end" "{updates}, {locked_updates}"}
    {"Settling run: line delay over the lock window (ps)" "{settle_line_delay_ps}"}
    {"Settling run: lock code" "{lock_coarse}, {lock_fine}"}
    {"Settling run's window: transistor line / stand-in line (ps)" "{settle_window_error_ps} / {settle_window_standin_ps}"}
    {"Line pass's pair (fine)" "{line_pass_fine_low}, {line_pass_fine_high}"}
    {"Core's pair (fine), from the transistor run" "{phase_error_fine_low}, {phase_error_fine_high}"}
    {"Static phase error on the core's pair: transistor run / line pass / detector inputs (ps)" "{phase_error_ps} / {phase_error_line_ps} / {phase_error_detector_ps}"}
    {"Transistor run: lock code's fine" "{transistor_fine}"}
    {"Transistor run: line delay at the code (ps)" "{transistor_line_delay_ps}"}
    {"Transistor run: line error at the code, rising / falling (ps)" "{transistor_lock_error_ps} / {transistor_lock_error_fall_ps}"}
    {"Transistor run: right samples on the poorer side" "{transistor_side_samples}"}
    {"Transistor run: worst unit step against the table (%)" "{transistor_step_error_pct}"}
    {"Transistor run: divider period ratio" "{transistor_divide_ratio}"}
    {"Model against transistor line (% of 50 ps), updates compared" "{model_error_pct}, {model_compared_updates}"}
    {"One fine step above the lock code, model / transistor run (ps)" "{model_step_ps} / {transistor_one_step_ps}"}
    {"ngspice's own times (s): table, settling run, line pass, transistor run, model, sum" "{table_cpu_s}, {settle_cpu_s}, {line_cpu_s}, {transistor_cpu_s}, {model_cpu_s}, {bench_cpu_s}"}
    {"Bench CPU, every child included (s)" "{process_cpu_s}"}
}

# A corner whose bench stopped before its figures gives its reason, the
# bench's own "loop.tcl:" line, under the table
proc stopped {path} {
    if {[catch {open $path} file]} {
        error "no loop bench log at $path"
    }
    set text [read $file]
    close $file
    if {[regexp -line {^updates = } $text]} {
        return {}
    }
    if {![regexp -line {^loop\.tcl: (.+)$} $text -> reason]} {
        error "$path holds neither figures nor the reason the bench stopped"
    }
    return $reason
}

# The reason a bench that printed its figures left some out, or nothing
proc left_out {path} {
    set file [open $path]
    set text [read $file]
    close $file
    if {[regexp -line {^loop\.tcl: (.+; the model's figures are not printed)$} $text -> reason]} {
        return $reason
    }
    return {}
}

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh doc/looptable.tcl SPEC_DIR"
    exit 2
}
set corners {tt ss ff}
if {[catch {
    set logs [dict create]
    set partial [dict create]
    set notes {}
    foreach corner $corners {
        set path [file join [lindex $argv 0] loop $corner command.log]
        set reason [stopped $path]
        dict set logs $corner [expr {$reason eq {} ? [runlog::figures $path] : {}}]
        dict set partial $corner [expr {$reason eq {} ? [left_out $path] : {}}]
        if {$reason ne {}} {
            lappend notes "At $corner the bench stopped: $reason."
        } elseif {[dict get $partial $corner] ne {}} {
            lappend notes "At $corner [dict get $partial $corner]."
        }
    }
    set lines [list "| Figure | [join $corners { | }] |" "|---|---|---|---|"]
    foreach row $table {
        lassign $row label form
        set cells {}
        foreach corner $corners {
            if {![dict size [dict get $logs $corner]]} {
                lappend cells "-"
                continue
            }
            if {[catch {runlog::fill $form [dict get $logs $corner]} cell]} {
                if {[dict get $partial $corner] eq {}} {
                    error $cell
                }
                set cell "none"
            }
            lappend cells $cell
        }
        lappend lines "| $label | [join $cells { | }] |"
    }
    if {[llength $notes]} {
        lappend lines "" {*}$notes
    }
} message]} {
    puts stderr "looptable.tcl: $message"
    exit 1
}
puts [join $lines "\n"]
