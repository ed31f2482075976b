# =============================================================================
# unitedit.tcl   Candidate delay units edited from the extracted unit
# =============================================================================
# Each extracted device is named by its schematic role (cell3.XPF1,
# fine.XC1101, fine.XP2L) from its nets, flavour and size, and a list of edits
# then works on those roles. Run as a script, it writes one candidate:
#   tclsh benches/lib/unitedit.tcl NETLIST EDITS OUT

source [file join [file dirname [file normalize [info script]]] unitparts.tcl]

namespace eval unitedit {
    variable rails {VDD VSS}
}

# -----------------------------------------------------------------------------
# Netlist
# -----------------------------------------------------------------------------

# A device parameter's value. Magic writes the areas and perimeters of a
# large shared diffusion with a SPICE scale suffix (ps=1.39162k).
proc unitedit::number {text} {
    if {[string is double -strict $text]} {
        return $text
    }
    set scales {meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {[regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[kmunpf])$} $text -> number suffix]
            && [string is double -strict $number]} {
        return [format %.6g [expr {$number * [dict get $scales [string tolower $suffix]]}]]
    }
    error "'$text' is not a number"
}

# The netlist's dly_unit as a dict: ports, devices (dicts of name, nets,
# model, params) and capacitors (lists of name, node, node, value)
proc unitedit::parse {text} {
    set lines [split $text "\n"]
    set start [lsearch -regexp $lines {^\s*\.subckt\s+dly_unit\s}]
    if {$start < 0} {
        error "the netlist holds no dly_unit"
    }
    set ports [lrange [regexp -all -inline {\S+} [lindex $lines $start]] 2 end]
    set devices {}
    set capacitors {}
    foreach line [lrange $lines [expr {$start + 1}] end] {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string match {\**} [lindex $words 0]]} {
            continue
        }
        if {[string match -nocase .ends* [lindex $words 0]]} {
            return [dict create ports $ports devices $devices capacitors $capacitors]
        }
        switch -glob -nocase -- [lindex $words 0] {
            x* {
                if {[llength $words] < 8} {
                    error "device line without its size: '$line'"
                }
                set params [dict create]
                foreach word [lrange $words 6 end] {
                    if {![regexp {^([A-Za-z]+)=(\S+)$} $word -> key value]
                            || [catch {unitedit::number $value} value]} {
                        error "device parameter '$word' is not KEY=NUMBER: '$line'"
                    }
                    dict set params [string tolower $key] $value
                }
                foreach key {w l} {
                    if {![dict exists $params $key]} {
                        error "device line without $key: '$line'"
                    }
                }
                lappend devices [dict create name [lindex $words 0] nets [lrange $words 1 4] \
                    model [lindex $words 5] params $params]
            }
            c* {
                if {[llength $words] != 4} {
                    error "capacitor line is not NAME NODE NODE VALUE: '$line'"
                }
                wirecap::farads [lindex $words 3]
                lappend capacitors $words
            }
            default {
                error "unexpected line in the netlist's dly_unit: '$line'"
            }
        }
    }
    error "the netlist's dly_unit has no .ends"
}

proc unitedit::text {unit title} {
    set lines [list "* $title" ".subckt dly_unit [join [dict get $unit ports] { }]"]
    foreach device [dict get $unit devices] {
        set words [list [dict get $device name] {*}[dict get $device nets] [dict get $device model]]
        dict for {key value} [dict get $device params] {
            lappend words $key=$value
        }
        lappend lines [join $words { }]
    }
    foreach capacitor [dict get $unit capacitors] {
        lappend lines [join $capacitor { }]
    }
    lappend lines ".ends dly_unit"
    return [join $lines "\n"]
}

# -----------------------------------------------------------------------------
# Roles
# -----------------------------------------------------------------------------

# Kit devices of one schematic block: name, d g s b, model, W, L
proc unitedit::schematic {block} {
    set devices {}
    foreach line [split [unitparts::schematic_text $block] "\n"] {
        if {![regexp {^(X\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__\S+)\s+W=(\S+)\s+L=(\S+)} \
                $line -> name d g s b model w l]} {
            continue
        }
        lappend devices [list $name $d $g $s $b $model $w $l]
    }
    return $devices
}

# Flattened net names as Magic writes them: ports of each instance mapped
# to the unit's nets, internal nets under the instance path
proc unitedit::instances {} {
    set list {}
    for {set k 0} {$k < 12} {incr k} {
        set map [dict create \
            fin  [expr {$k == 0 ? "in" : "xcoarse_f$k"}] \
            fout xcoarse_f[expr {$k + 1}] \
            rin  [expr {$k == 11 ? "VDD" : "xcoarse_r[expr {$k + 1}]"}] \
            rout [expr {$k == 0 ? "cout" : "xcoarse_r$k"}] \
            sel  [expr {$k == 11 ? "VSS" : "t$k"}]]
        lappend list cell$k [expr {$k == 0 ? "dly_cell0" : "dly_cell"}] xcoarse_xcell${k}_ $map
    }
    set fine [dict create in cout out out tap tap]
    foreach bit {0 1 2 3 4} {
        dict set fine f$bit f$bit
    }
    lappend list fine dly_fine xfine_ $fine
    return $list
}

proc unitedit::key {model w l g d s b} {
    return [list [string tolower $model] [format %.4f $w] [format %.4f $l] $g [lsort [list $d $s]] $b]
}

# Role of every device, in device order. Devices on the rails alone are
# dummies; any other device that matches no schematic device is an error.
proc unitedit::roles {unit} {
    variable rails
    set wanted [dict create]
    foreach {instance block prefix map} [unitedit::instances] {
        foreach entry [unitedit::schematic $block] {
            lassign $entry name d g s b model w l
            set nets {}
            foreach net [list $d $g $s $b] {
                if {$net in $rails} {
                    lappend nets $net
                } elseif {[dict exists $map $net]} {
                    lappend nets [dict get $map $net]
                } else {
                    lappend nets $prefix$net
                }
            }
            lassign $nets d g s b
            dict lappend wanted [unitedit::key $model $w $l $g $d $s $b] $instance.$name
        }
    }
    set roles {}
    foreach device [dict get $unit devices] {
        lassign [dict get $device nets] d g s b
        if {[lsort -unique [list $d $g $s $b]] in [list VDD VSS [lsort $rails]]} {
            lappend roles dummy.[dict get $device name]
            continue
        }
        set params [dict get $device params]
        set key [unitedit::key [dict get $device model] [dict get $params w] [dict get $params l] $g $d $s $b]
        if {![dict exists $wanted $key] || ![llength [dict get $wanted $key]]} {
            error "device [dict get $device name] ([dict get $device nets]) matches no schematic device"
        }
        set left [dict get $wanted $key]
        lappend roles [lindex $left 0]
        dict set wanted $key [lrange $left 1 end]
    }
    dict for {key left} $wanted {
        if {[llength $left]} {
            error "schematic device [lindex $left 0] has no extracted device"
        }
    }
    return $roles
}

# -----------------------------------------------------------------------------
# Edits
# -----------------------------------------------------------------------------

# Drain and source areas and perimeters scale with the width, which keeps
# the diffusion that Magic shares between neighbours. An added device gets
# those of a single-finger device (0.29 um of diffusion each side).
proc unitedit::resize {device w l} {
    set params [dict get $device params]
    # Whole widths such as 15 over 8 would divide as integers.
    set ratio [expr {double($w) / [dict get $params w]}]
    foreach key {ad as pd ps} {
        if {[dict exists $params $key]} {
            dict set params $key [format %.6g [expr {[dict get $params $key] * $ratio}]]
        }
    }
    dict set params w [format %.6g $w]
    dict set params l [format %.6g $l]
    return [dict set device params $params]
}

proc unitedit::single {name nets model w l} {
    set params [dict create ad [expr {0.29 * $w}] pd [expr {2 * $w + 0.58}] \
        as [expr {0.29 * $w}] ps [expr {2 * $w + 0.58}] w $w l $l]
    dict for {key value} $params {
        dict set params $key [format %.6g $value]
    }
    return [dict create name $name nets $nets model $model params $params]
}

# Indices of the devices whose role matches, at least one
proc unitedit::matching {roles pattern} {
    set found [lsearch -all -glob $roles $pattern]
    if {![llength $found]} {
        error "no device has a role matching '$pattern'"
    }
    return $found
}

proc unitedit::positive {value what} {
    if {![string is double -strict $value] || $value <= 0} {
        error "$what '$value' is not a positive number"
    }
    return $value
}

# Applies the edit lines, one a line, and returns the unit and a summary:
#   width  ROLES W       W of every device in ROLES
#   scale  ROLES FACTOR  W times FACTOR
#   length ROLES L
#   model  ROLES MODEL   kit device name, such as sky130_fd_pr__nfet_01v8
#   remove ROLES
#   add    NAME D G S B MODEL W L
#   rename NET NET       every terminal and capacitor end
#   wire   NETS FACTOR   every capacitor with an end on NETS
# ROLES and NETS are glob patterns. A capacitor left on a net that no device
# or port holds any more is dropped with that net.
proc unitedit::apply {unit edits} {
    set roles [unitedit::roles $unit]
    set devices [dict get $unit devices]
    set capacitors [dict get $unit capacitors]
    set scaled 0
    foreach line [split $edits "\n"] {
        set words [regexp -all -inline {\S+} [regsub {#.*$} $line {}]]
        if {![llength $words]} {
            continue
        }
        set args [lrange $words 1 end]
        set counts [dict create width 2 scale 2 length 2 model 2 remove 1 add 8 rename 2 wire 2]
        set verb [lindex $words 0]
        if {![dict exists $counts $verb]} {
            error "unknown edit '$verb' in '$line'"
        }
        if {[llength $args] != [dict get $counts $verb]} {
            error "edit '$verb' takes [dict get $counts $verb] words: '$line'"
        }
        switch -- $verb {
            width - scale - length {
                lassign $args pattern value
                unitedit::positive $value $verb
                foreach index [unitedit::matching $roles $pattern] {
                    set device [lindex $devices $index]
                    set w [dict get $device params w]
                    set l [dict get $device params l]
                    switch -- $verb {
                        width  { set w $value }
                        scale  { set w [expr {$w * $value}] }
                        length { set l $value }
                    }
                    lset devices $index [unitedit::resize $device $w $l]
                }
            }
            model {
                lassign $args pattern model
                if {![regexp {^sky130_fd_pr__[np]fet_\S+$} $model]} {
                    error "model '$model' is not a kit fet"
                }
                foreach index [unitedit::matching $roles $pattern] {
                    lset devices $index [dict replace [lindex $devices $index] model $model]
                }
            }
            remove {
                foreach index [lsort -integer -decreasing [unitedit::matching $roles [lindex $args 0]]] {
                    set devices [lreplace $devices $index $index]
                    set roles [lreplace $roles $index $index]
                }
            }
            add {
                lassign $args name d g s b model w l
                if {"added.$name" in $roles} {
                    error "device $name is added twice"
                }
                if {![regexp {^sky130_fd_pr__[np]fet_\S+$} $model]} {
                    error "model '$model' is not a kit fet"
                }
                lappend devices [unitedit::single X$name [list $d $g $s $b] $model \
                    [unitedit::positive $w W] [unitedit::positive $l L]]
                lappend roles added.$name
            }
            rename {
                lassign $args from to
                set devices [lmap device $devices {
                    dict set device nets [lmap net [dict get $device nets] {expr {$net eq $from ? $to : $net}}]
                }]
                set capacitors [lmap capacitor $capacitors {
                    lassign $capacitor name a b value
                    list $name [expr {$a eq $from ? $to : $a}] [expr {$b eq $from ? $to : $b}] $value
                }]
            }
            wire {
                lassign $args pattern factor
                unitedit::positive $factor "wire factor"
                set hits 0
                set capacitors [lmap capacitor $capacitors {
                    lassign $capacitor name a b value
                    if {[string match $pattern $a] || [string match $pattern $b]} {
                        incr hits
                        set value [format %.6g [expr {[wirecap::farads $value] * $factor}]]
                    }
                    list $name $a $b $value
                }]
                if {!$hits} {
                    error "no capacitor lies on a net matching '$pattern'"
                }
                incr scaled $hits
            }
        }
    }

    # wiring of nets that are gone, and wiring shorted by a rename
    set live [dict create]
    foreach net [dict get $unit ports] {
        dict set live $net 1
    }
    foreach device $devices {
        foreach net [dict get $device nets] {
            dict set live $net 1
        }
    }
    set kept {}
    set dropped 0
    foreach capacitor $capacitors {
        lassign $capacitor name a b
        if {$a eq $b || ![dict exists $live $a] || ![dict exists $live $b]} {
            incr dropped
            continue
        }
        lappend kept $capacitor
    }
    dict set unit devices $devices
    dict set unit capacitors $kept
    set summary [format "%d devices, %d capacitors (%d scaled, %d dropped)" \
        [llength $devices] [llength $kept] $scaled $dropped]
    return [list $unit $summary]
}

# -----------------------------------------------------------------------------
# Script
# -----------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    source [file join [file dirname [file normalize [info script]]] wirecap.tcl]
    if {[llength $argv] != 3} {
        puts stderr "usage: unitedit.tcl NETLIST EDITS OUT"
        exit 1
    }
    if {[catch {
        lassign $argv netlist edits out
        set texts {}
        foreach path [list $netlist $edits] {
            set file [open $path]
            lappend texts [read $file]
            close $file
        }
        lassign [unitedit::apply [unitedit::parse [lindex $texts 0]] [lindex $texts 1]] unit summary
        set file [open $out w]
        puts $file [unitedit::text $unit "dly_unit [file rootname [file tail $edits]], edited from [file tail $netlist]"]
        close $file
        puts "$out: $summary"
    } message]} {
        puts stderr "unitedit.tcl: $message"
        exit 1
    }
}
