#!/usr/bin/env tclsh
# =============================================================================
# extract_corners.tcl   Drawn unit's wiring under Magic's corner styles
# =============================================================================
# Extracts the drawn unit with Magic's nominal, high-cap and low-cap styles
# and prints each style's signal capacitance against the nominal one, beside
# the wire_cap that the locked corners carry. A ratio beyond the lock's
# value (above it at ss, below it at ff) is printed as beyond, because the
# corners would then understate the spread of the wiring.
#   tclsh benches/extract_corners.tcl GDS CELL LIMITS FOLDER

set here [file dirname [file normalize [info script]]]
source [file join $here lib wirecap.tcl]

namespace eval corners {
    # style, the corner whose wire_cap it stands for
    variable styles {ngspice() tt ngspice(hrhc) ss ngspice(lrlc) ff}
}

# Sum of the signal capacitors of a netlist text (every capacitor but the
# VDD to VSS ones), in farads
proc corners::signal_total {text} {
    set total 0.0
    set count 0
    foreach line [split $text "\n"] {
        if {![regexp -nocase {^\s*c\S*\s} $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            error "capacitor line is not NAME NODE NODE VALUE: '$line'"
        }
        lassign $fields name a b value
        if {[wirecap::supply_pair $a $b]} {
            continue
        }
        set total [expr {$total + [wirecap::farads $value]}]
        incr count
    }
    if {!$count} {
        error "the netlist holds no signal capacitor"
    }
    return $total
}

# wire_cap of each corner from a limits file: corner -> factor
proc corners::lock_factors {limits} {
    if {[catch {open $limits} file]} {
        error "no limits file at $limits"
    }
    set text [read $file]
    close $file
    set factors [dict create]
    foreach block [lrange [regexp -all -inline -indices {\[\[corner\]\]} $text] 0 end] {
        set start [lindex $block 1]
        set rest [string range $text $start end]
        set next [string first {[[} $rest 2]
        set body [expr {$next < 0 ? $rest : [string range $rest 0 $next]}]
        if {![regexp -line {^name\s*=\s*"([^"]+)"} $body -> name]} {
            error "a corner in $limits has no name"
        }
        if {![regexp -line {wire_cap\s*=\s*([0-9.]+)} $body -> factor]} {
            error "corner $name in $limits carries no wire_cap"
        }
        dict set factors $name $factor
    }
    if {![dict size $factors]} {
        error "no corner in $limits"
    }
    return $factors
}

# nominal, within or beyond: the high-cap style may not exceed the slow
# corner's factor, nor the low-cap style fall below the fast corner's
proc corners::verdict {corner ratio lock} {
    set slack 5e-4
    switch -- $corner {
        tt      { return nominal }
        ss      { return [expr {$ratio <= $lock + $slack ? "within" : "beyond"}] }
        ff      { return [expr {$ratio >= $lock - $slack ? "within" : "beyond"}] }
        default { error "no style stands for corner $corner" }
    }
}

proc corners::extract {gds cell style folder} {
    set tag [string map {( _ ) {}} $style]
    set dir [file join $folder $tag]
    file mkdir $dir
    set script [file join $dir extract.tcl]
    set file [open $script w]
    puts $file [join [list \
        "crashbackups stop" \
        "drc off" \
        "gds read [file normalize $gds]" \
        "load $cell" \
        "select top cell" \
        "expand" \
        "flatten flat_$tag" \
        "load flat_$tag" \
        "extract style $style" \
        "extract do local" \
        "extract no resistance" \
        "extract all" \
        "ext2spice lvs" \
        "ext2spice cthresh 0" \
        "ext2spice -o flat.spice" \
        "puts EXTRACTED" \
        "quit -noprompt"] "\n"]
    close $file
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    if {[catch {exec sh -c "cd '$dir' && magic -dnull -noconsole -rcfile '$rc' extract.tcl </dev/null" 2>@1} log]
            || [string first EXTRACTED $log] < 0} {
        error "Magic did not extract $cell with style $style (see $dir)"
    }
    set file [open [file join $dir flat.spice]]
    set text [read $file]
    close $file
    return [corners::signal_total $text]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh benches/extract_corners.tcl GDS CELL LIMITS FOLDER"
        exit 2
    }
    lassign $argv gds cell limits folder
    if {[catch {
        if {![info exists env(PDK_ROOT)]} {
            error "PDK_ROOT is not set"
        }
        set factors [corners::lock_factors $limits]
        set totals [dict create]
        foreach {style corner} $corners::styles {
            dict set totals $style [corners::extract $gds $cell $style $folder]
        }
        set nominal [dict get $totals ngspice()]
        foreach {style corner} $corners::styles {
            set ratio [expr {[dict get $totals $style] / $nominal}]
            set lock [dict get $factors $corner]
            set verdict [corners::verdict $corner $ratio $lock]
            puts [format "%-14s %-2s signal capacitance %7.1f fF, ratio %.3f, lock wire_cap %s, %s" \
                $style $corner [expr {[dict get $totals $style] * 1e15}] $ratio $lock $verdict]
        }
    } message]} {
        puts stderr "extract_corners.tcl: $message"
        exit 1
    }
}
