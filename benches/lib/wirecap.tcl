# =============================================================================
# wirecap.tcl   Extracted wiring scaled to the corner's wire_cap
# =============================================================================
# The kit's cap setting reaches only its own capacitor models, so every
# capacitor of an extracted netlist is scaled here by the corner's wire_cap,
# except the VDD to VSS ones, which are supply decoupling and not signal
# wiring. Run as a script, it writes the scaled copy for the Python benches:
#   tclsh benches/lib/wirecap.tcl NETLIST OUT

namespace eval wirecap {}

# The corner's factor, which signoff passes to a command bench
proc wirecap::factor {} {
    global env
    if {![info exists env(SIGNOFF_WIRE_CAP)]} {
        error "SIGNOFF_WIRE_CAP is not set: the corner carries no wire_cap"
    }
    set factor $env(SIGNOFF_WIRE_CAP)
    if {![string is double -strict $factor] || $factor <= 0 || $factor > 4} {
        error "SIGNOFF_WIRE_CAP is '$factor', not a factor between 0 and 4"
    }
    return $factor
}

# The header's own wire_cap must be the factor, so that the wire estimates
# (circuits/wires.sp) and the extracted wiring move together.
proc wirecap::check_header {header factor} {
    if {[catch {open $header} file]} {
        error "no corner header at $header"
    }
    set text [read $file]
    close $file
    set found [regexp -all -inline -line {^\s*\.param\s+wire_cap\s*=\s*(\S+)\s*$} $text]
    if {[llength $found] != 2 || ![string is double -strict [lindex $found 1]]} {
        error "the corner header $header must set .param wire_cap once"
    }
    if {abs([lindex $found 1] - $factor) > 1e-9} {
        error "the corner header sets wire_cap [lindex $found 1], SIGNOFF_WIRE_CAP is $factor"
    }
}

proc wirecap::supply_pair {a b} {
    set pair [lsort [list [string toupper $a] [string toupper $b]]]
    return [expr {$pair eq {VDD VSS}}]
}

# SPICE value with an optional scale suffix, in farads
proc wirecap::farads {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[string is double -strict $text]} {
        return $text
    }
    if {[regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum])f?$} $text -> number suffix]
            && [string is double -strict $number]} {
        return [expr {$number * [dict get $scales [string tolower $suffix]]}]
    }
    error "capacitor value '$text' is not a number"
}

# Every capacitor line of the text scaled; counts of scaled and kept lines
# come back beside it
proc wirecap::scale_text {text factor} {
    set out {}
    set scaled 0
    set kept 0
    foreach line [split $text "\n"] {
        if {[string match +* $line]} {
            if {[llength $out] && [string match -nocase {[c]*} [lindex $out end]]} {
                error "continued capacitor line: '[lindex $out end]'"
            }
        }
        if {![regexp -nocase {^\s*c\S*\s} $line]} {
            lappend out $line
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            error "capacitor line is not NAME NODE NODE VALUE: '$line'"
        }
        lassign $fields name a b value
        set farads [wirecap::farads $value]
        if {$farads < 0} {
            error "negative capacitor: '$line'"
        }
        if {[wirecap::supply_pair $a $b]} {
            incr kept
            lappend out $line
            continue
        }
        incr scaled
        lappend out [format "%s %s %s %.6g" $name $a $b [expr {$farads * $factor}]]
    }
    return [list [join $out "\n"] $scaled $kept]
}

# Writes the scaled netlist and returns the count of scaled capacitors. A
# netlist of schematics alone holds none.
proc wirecap::write {in out factor} {
    if {[catch {open $in} file]} {
        error "no netlist at $in"
    }
    set text [read $file]
    close $file
    lassign [wirecap::scale_text $text $factor] scaled count kept
    set file [open $out w]
    puts $file "* [file tail $in] with every signal capacitor scaled by wire_cap = $factor ($count capacitors)"
    puts -nonewline $file $scaled
    close $file
    return $count
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh wirecap.tcl NETLIST OUT"
        exit 2
    }
    if {[catch {
        set factor [wirecap::factor]
        wirecap::check_header $env(SIGNOFF_HEADER) $factor
        wirecap::write {*}$argv $factor
    } message]} {
        puts stderr "wirecap.tcl: $message"
        exit 1
    }
}
