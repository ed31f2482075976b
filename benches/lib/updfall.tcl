# =============================================================================
# updfall.tcl   Code reads of the upd_ok fall bench
# =============================================================================

namespace eval updfall {
    variable code_bits 16
    variable fine_bits 5
    variable offset_tolerance 2e-12
}

# -----------------------------------------------------------------------------
# One run
# -----------------------------------------------------------------------------

# Logic value of an output level, x between 20 % and 80 % of the supply
proc updfall::bit {level vdd} {
    if {![string is double -strict $level] || ![string is double -strict $vdd] || $vdd <= 0} {
        error "garbled level '$level' or supply '$vdd'"
    }
    if {$level > 0.8 * $vdd} {
        return 1
    }
    if {$level < 0.2 * $vdd} {
        return 0
    }
    return x
}

# old, new or torn, from the bits read against the codes before and after
proc updfall::state {bits old new} {
    if {[llength $bits] != [llength $old] || [llength $old] != [llength $new]} {
        error "code read '$bits' does not match the codes '$old' and '$new' in length"
    }
    if {$old eq $new} {
        error "old and new codes are equal"
    }
    foreach value $bits {
        if {$value ni {0 1 x}} {
            error "garbled bit '$value' in '$bits'"
        }
    }
    if {$bits eq $old} {
        return old
    }
    if {$bits eq $new} {
        return new
    }
    return torn
}

# Clock edges after the fall up to the load edge, which is the last edge
# before the first output change
proc updfall::load_edges {fall edges change} {
    set load ""
    foreach edge [lsort -real $edges] {
        if {$edge < $change} {
            set load $edge
        }
    }
    if {$load eq ""} {
        error "code changed at $change before every clock edge"
    }
    set count 0
    foreach edge $edges {
        if {$edge > $fall && $edge <= $load} {
            incr count
        }
    }
    return $count
}

# -----------------------------------------------------------------------------
# Log
# -----------------------------------------------------------------------------

# Lines "sample PHASE OFFSET_PS FALL READ EDGE EDGE EDGE CHANGE*5 LEVEL*16",
# times in seconds, with three clock edges around the phase's reference
# edge (the middle one) and -1 for a fine bit that did not move
proc updfall::parse {text} {
    variable code_bits
    variable fine_bits
    set fields [expr {5 + 3 + $fine_bits + $code_bits}]
    set samples {}
    set seen {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne "sample"} {
            continue
        }
        if {[llength $words] != $fields} {
            error "garbled sample line '$line'"
        }
        set phase [lindex $words 1]
        if {![regexp {^[a-z]+$} $phase]} {
            error "garbled phase in '$line'"
        }
        foreach value [lrange $words 2 end] {
            if {![string is double -strict $value]} {
                error "garbled value '$value' in '$line'"
            }
        }
        set offset [expr {round([lindex $words 2])}]
        if {"$phase $offset" in $seen} {
            error "phase $phase at offset $offset ps read twice"
        }
        lappend seen "$phase $offset"
        lappend samples [dict create \
            phase   $phase \
            offset  $offset \
            fall    [lindex $words 3] \
            read    [lindex $words 4] \
            edges   [lrange $words 5 7] \
            changes [lrange $words 8 [expr {7 + $fine_bits}]] \
            levels  [lrange $words [expr {8 + $fine_bits}] end]]
    }
    return $samples
}

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

# Adds to each sample its state (old, new or torn) and, where the code
# moved, the clock edges from the fall to the load. codes: phase -> {old new},
# each a list of bits in port order.
proc updfall::classify {samples codes vdd} {
    variable offset_tolerance
    set classified {}
    foreach sample $samples {
        set phase  [dict get $sample phase]
        set offset [dict get $sample offset]
        if {![dict exists $codes $phase]} {
            error "unknown phase '$phase'"
        }
        lassign [dict get $codes $phase] old new

        # the fall against the reference edge, as asked
        set reference [lindex [dict get $sample edges] 1]
        set fall [dict get $sample fall]
        if {abs(($fall - $reference) - $offset * 1e-12) > $offset_tolerance} {
            error [format "phase %s: upd_ok fell %.1f ps from the edge, not %d ps" \
                       $phase [expr {($fall - $reference) * 1e12}] $offset]
        }

        set bits {}
        foreach level [dict get $sample levels] {
            lappend bits [bit $level $vdd]
        }
        set state [state $bits $old $new]
        dict set sample state $state
        dict set sample load_edges ""

        # A torn code left by an earlier phase may not move at all.
        set change ""
        foreach time [dict get $sample changes] {
            if {$time >= 0 && $time < [dict get $sample read] && ($change eq "" || $time < $change)} {
                set change $time
            }
        }
        if {$state eq "new" && $change eq ""} {
            error "phase $phase at $offset ps: new code with no output crossing"
        }
        if {$state ne "old" && $change ne ""} {
            dict set sample load_edges [load_edges $fall [dict get $sample edges] $change]
        }
        lappend classified $sample
    }
    return $classified
}

# An offset counts as run once every phase has been read at it, and as torn
# if any phase read a torn code there.
proc updfall::figures {classified phases} {
    if {![llength $phases]} {
        error "no phases given"
    }
    set states [dict create]
    set edges_after 0
    foreach sample $classified {
        dict set states [dict get $sample offset] [dict get $sample phase] [dict get $sample state]
        set count [dict get $sample load_edges]
        if {$count ne ""} {
            set edges_after [expr {max($edges_after, $count)}]
        }
    }

    set torn 0
    set run 0
    foreach offset [dict keys $states] {
        set read [dict get $states $offset]
        set complete 1
        foreach phase $phases {
            if {![dict exists $read $phase]} {
                set complete 0
            }
        }
        incr run $complete
        if {"torn" in [dict values $read]} {
            incr torn
        }
    }
    return [dict create torn_codes $torn offsets_run $run last_load_edges $edges_after]
}

# Where a phase stops taking the new code: the smallest offset from which
# every later fall takes it, and the largest up to which every earlier fall
# holds the old one. Either is empty if no offset qualifies.
proc updfall::boundary {samples phase} {
    set states {}
    foreach sample $samples {
        if {[dict get $sample phase] eq $phase} {
            lappend states [list [dict get $sample offset] [dict get $sample state]]
        }
    }
    if {![llength $states]} {
        error "no samples of phase $phase"
    }
    set states [lsort -integer -index 0 $states]
    set taken_from ""
    foreach entry [lreverse $states] {
        if {[lindex $entry 1] ne "new"} {
            break
        }
        set taken_from [lindex $entry 0]
    }
    set held_to ""
    foreach entry $states {
        if {[lindex $entry 1] ne "old"} {
            break
        }
        set held_to [lindex $entry 0]
    }
    return [list $taken_from $held_to]
}
