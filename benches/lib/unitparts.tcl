# =============================================================================
# unitparts.tcl   Neighbour parts of the unit fixture, cut from the unit
# =============================================================================
# The unit fixture drives the unit under test from the previous unit's cell 0
# and fine stage (dly_unit_back), and loads it with the next unit's cell 0
# (dly_unit_front). Both are cut from the netlist's own dly_unit, so they
# carry its extracted wiring. Run as a script, it prints both parts for the
# Python benches:
#   tclsh benches/lib/unitparts.tcl NETLIST

namespace eval unitparts {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

# -----------------------------------------------------------------------------
# Parts
# -----------------------------------------------------------------------------
# Magic names a flattened net by its schematic path, so cell 0 is
# xcoarse_xcell0_*, its forward output xcoarse_f1 and its return input
# xcoarse_r1. With cell 1 gone, r1 holds cell 1's level at coarse 0 (VDD).
# A wire capacitor to a net that is cut away goes to VSS, because that net
# holds still while the unit's input or output edge passes.

proc unitparts::cell0_nets {} {
    return {in cout xcoarse_f1 xcoarse_xcell0_*}
}

proc unitparts::back_nets {} {
    return [concat [unitparts::cell0_nets] {xfine_* out tap f0 f1 f2 f3 f4}]
}

# Parts text from a netlist's text. A netlist whose dly_unit holds no kit
# device is the schematic, and takes the schematic blocks as parts.
proc unitparts::text {netlist} {
    set body [unitparts::unit_body $netlist]
    if {[lsearch -glob $body {*sky130_fd_pr__*}] < 0} {
        return [unitparts::schematic]
    }
    set cell  [unitparts::device_count dly_cell0]
    set front [unitparts::cut $body dly_unit_front {in t0 VDD VSS} \
        [concat [unitparts::cell0_nets] t0] {xcoarse_r1 VDD} $cell]
    set back  [unitparts::cut $body dly_unit_back {in out tap f0 f1 f2 f3 f4 VDD VSS} \
        [unitparts::back_nets] {xcoarse_r1 VDD t0 VSS} [expr {$cell + [unitparts::device_count dly_fine]}]]
    return [join [list $back $front] "\n"]
}

# The element lines of the netlist's dly_unit, or nothing when the netlist
# does not define it (the unit then comes from circuits/)
proc unitparts::unit_body {netlist} {
    set lines [split $netlist "\n"]
    set start [lsearch -regexp $lines {^\s*\.subckt\s+dly_unit\s}]
    if {$start < 0} {
        return {}
    }
    set body {}
    foreach line [lrange $lines [expr {$start + 1}] end] {
        if {[regexp -nocase {^\s*\.ends} $line]} {
            return $body
        }
        if {[string match +* $line]} {
            error "continued line in the netlist's dly_unit: '$line'"
        }
        if {[regexp {^\s*[XxCc]} $line]} {
            lappend body $line
        }
    }
    error "the netlist's dly_unit has no .ends"
}

# A part: every device whose terminals all lie on kept nets or the rails,
# and the wire capacitance of its kept nets, merged by node pair. renames
# ties cut nets to a level. The device count must be the one expected from
# the schematic, or the unit's net names have moved and the part would be
# wrong.
proc unitparts::cut {body name ports keep renames expected} {
    set devices {}
    set pairs [dict create]
    foreach line $body {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase x* [lindex $words 0]]} {
            set nets [lmap net [lrange $words 1 4] {unitparts::net $net $keep $renames}]
            if {"" in $nets || [lsort -unique $nets] in {VDD VSS {VDD VSS}}} {
                continue
            }
            lappend devices [join [concat [lindex $words 0] $nets [lrange $words 5 end]] { }]
            continue
        }
        if {[llength $words] != 4} {
            error "capacitor line is not NAME NODE NODE VALUE: '$line'"
        }
        lassign $words - a b value
        set ends [lsort [lmap net [list $a $b] {unitparts::net $net $keep $renames}]]
        if {"" in $ends} {
            set ends [lsort [lmap net $ends {expr {$net eq "" ? "VSS" : $net}}]]
        }
        if {[lindex $ends 0] eq [lindex $ends 1] || $ends eq {VDD VSS}} {
            continue
        }
        dict set pairs $ends [expr {([dict exists $pairs $ends] ? [dict get $pairs $ends] : 0) + [wirecap::farads $value]}]
    }
    if {[llength $devices] != $expected} {
        error "$name: [llength $devices] devices cut from the netlist's dly_unit, where the schematic holds $expected"
    }
    set lines [list ".subckt $name [join $ports { }]" {*}$devices]
    set index 0
    dict for {ends value} $pairs {
        lappend lines [format "Cpart%d %s %s %.6g" $index {*}$ends $value]
        incr index
    }
    lappend lines ".ends"
    return [join $lines "\n"]
}

# The net as the part sees it: a rail, a kept net, or empty when cut away
proc unitparts::net {net keep renames} {
    if {[dict exists $renames $net]} {
        return [dict get $renames $net]
    }
    if {$net in {VDD VSS}} {
        return $net
    }
    foreach pattern $keep {
        if {[string match $pattern $net]} {
            return $net
        }
    }
    return {}
}

# Text of one block's schematic in circuits/
proc unitparts::schematic_text {block} {
    variable root
    set path [file join $root circuits $block.sp]
    if {[catch {open $path} file]} {
        error "no schematic at $path"
    }
    set text [read $file]
    close $file
    return $text
}

# Kit devices in one of circuits/, the count that a cut must reach
proc unitparts::device_count {block} {
    return [llength [regexp -all -inline -line {^X\S*\s.*sky130_fd_pr__\S+} [unitparts::schematic_text $block]]]
}

# The same parts from the schematic blocks, for a netlist without dly_unit
proc unitparts::schematic {} {
    return [join {
        ".subckt dly_unit_back in out tap f0 f1 f2 f3 f4 VDD VSS"
        "Xcell0 in forward VDD return VSS VDD VSS dly_cell0"
        "Xfine return out tap f0 f1 f2 f3 f4 VDD VSS dly_fine"
        ".ends"
        ".subckt dly_unit_front in t0 VDD VSS"
        "Xcell0 in forward VDD return t0 VDD VSS dly_cell0"
        ".ends"
    } "\n"]
}

# -----------------------------------------------------------------------------
# Script
# -----------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    source [file join [file dirname [file normalize [info script]]] wirecap.tcl]
    if {[llength $argv] != 1} {
        puts stderr "usage: unitparts.tcl NETLIST"
        exit 1
    }
    if {[catch {
        set file [open [lindex $argv 0]]
        set netlist [read $file]
        close $file
        puts [unitparts::text $netlist]
    } message]} {
        puts stderr "unitparts.tcl: $message"
        exit 1
    }
}
