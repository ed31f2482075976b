# =============================================================================
# unitfig.tcl   Delay table and figures of the unit bench
# =============================================================================
# Delays are kept in ps as a dict keyed "c,f" holding {rise fall}. The
# figures use the mean of both edges.

namespace eval unitfig {
    variable fine_max 31
    variable coarse_max 11
}

# -----------------------------------------------------------------------------
# Parsing
# -----------------------------------------------------------------------------

# Reads "delay C F RISE FALL" lines (seconds) and returns the table in ps.
# Any line that starts with "delay" and does not hold two positive numbers
# is an error, as is a text with no such line.
proc unitfig::parse_delays {text {tag delay}} {
    set table [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne $tag} continue
        if {[llength $words] != 5} {
            error "garbled $tag line: '$line'"
        }
        lassign $words - coarse fine rise fall
        foreach value [list $coarse $fine] {
            if {![string is integer -strict $value] || $value < 0} {
                error "bad code in $tag line: '$line'"
            }
        }
        foreach value [list $rise $fall] {
            if {![string is double -strict $value] || $value <= 0} {
                error "bad delay in $tag line: '$line'"
            }
        }
        dict set table "$coarse,$fine" [list [expr {$rise * 1e12}] [expr {$fall * 1e12}]]
    }
    if {[dict size $table] == 0} {
        error "no $tag lines found"
    }
    return $table
}

# -----------------------------------------------------------------------------
# Table access
# -----------------------------------------------------------------------------

proc unitfig::edges {table coarse fine} {
    if {![dict exists $table "$coarse,$fine"]} {
        error "delay at coarse $coarse fine $fine is missing"
    }
    return [dict get $table "$coarse,$fine"]
}

proc unitfig::mean {table coarse fine} {
    lassign [edges $table $coarse $fine] rise fall
    return [expr {($rise + $fall) / 2.0}]
}

# Codes the bench measures: both coarse sweeps, both fine sweeps and every
# carry at the given K, in order and without repeats.
proc unitfig::codes {carry} {
    variable fine_max
    variable coarse_max
    set list {}
    foreach fine [list 0 $fine_max] {
        for {set c 0} {$c <= $coarse_max} {incr c} { lappend list "$c,$fine" }
    }
    foreach c [list 0 $coarse_max] {
        for {set f 0} {$f <= $fine_max} {incr f} { lappend list "$c,$f" }
    }
    for {set c 0} {$c < $coarse_max} {incr c} {
        lappend list "[expr {$c + 1}],[expr {$fine_max - $carry}]"
        lappend list "$c,$carry"
    }
    return [lsort -unique -command unitfig::order $list]
}

proc unitfig::order {a b} {
    lassign [split $a ,] ca fa
    lassign [split $b ,] cb fb
    if {$ca != $cb} { return [expr {$ca - $cb}] }
    return [expr {$fa - $fb}]
}

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

# Largest coarse step over both coarse sweeps.
proc unitfig::coarse_step {table} {
    variable fine_max
    variable coarse_max
    set largest {}
    foreach fine [list 0 $fine_max] {
        for {set c 0} {$c < $coarse_max} {incr c} {
            set step [expr {[mean $table [expr {$c + 1}] $fine] - [mean $table $c $fine]}]
            if {$largest eq "" || $step > $largest} { set largest $step }
        }
    }
    return $largest
}

# Smallest fine range over the coarse codes of the coarse sweeps.
proc unitfig::fine_range {table} {
    variable fine_max
    variable coarse_max
    set smallest {}
    for {set c 0} {$c <= $coarse_max} {incr c} {
        set range [expr {[mean $table $c $fine_max] - [mean $table $c 0]}]
        if {$smallest eq "" || $range < $smallest} { set smallest $range }
    }
    return $smallest
}

# Smallest delay increase from one fine code to the next. A carry replaces
# (c, 31) by (c+1, 31-K) going up and (c, 0) by (c-1, K) going down.
proc unitfig::fine_min_step {table carry} {
    variable fine_max
    variable coarse_max
    set steps {}
    foreach c [list 0 $coarse_max] {
        for {set f 0} {$f < $fine_max} {incr f} {
            lappend steps [expr {[mean $table $c [expr {$f + 1}]] - [mean $table $c $f]}]
        }
    }
    for {set c 0} {$c < $coarse_max} {incr c} {
        set up [expr {$c + 1}]
        lappend steps [expr {[mean $table $up [expr {$fine_max - $carry}]] - [mean $table $c $fine_max]}]
        lappend steps [expr {[mean $table $up 0] - [mean $table $c $carry]}]
    }
    return [tcl::mathfunc::min {*}$steps]
}

# Mean fine LSB over the two fine sweeps.
proc unitfig::fine_lsb {table} {
    variable fine_max
    variable coarse_max
    set sum 0.0
    foreach c [list 0 $coarse_max] {
        set sum [expr {$sum + [mean $table $c $fine_max] - [mean $table $c 0]}]
    }
    return [expr {$sum / (2.0 * $fine_max)}]
}

# Every figure of the unit bench. low and high are the lock range ends in ps.
proc unitfig::figures {table carry {low 440.0} {high 660.0}} {
    variable fine_max
    variable coarse_max
    set min_delay [mean $table 0 0]
    set max_delay [mean $table $coarse_max $fine_max]
    set step [coarse_step $table]
    if {$step <= 0} {
        error "largest coarse step is not positive ($step ps)"
    }
    set margin_low [expr {($low - $min_delay) / $step}]
    set margin_high [expr {($max_delay - $high) / $step}]
    return [dict create \
        min_delay_ps     $min_delay \
        max_delay_ps     $max_delay \
        coarse_step_ps   $step \
        end_margin_steps [expr {min($margin_low, $margin_high)}] \
        fine_over_coarse [expr {[fine_range $table] / $step}] \
        fine_min_step_ps [fine_min_step $table $carry] \
        fine_lsb_ps      [fine_lsb $table]]
}

# Delay change per mV of supply, positive when the unit is slower at the
# lower supply.
proc unitfig::sensitivity {delay_low delay_high vdd_low vdd_high} {
    set span_mv [expr {($vdd_high - $vdd_low) * 1000.0}]
    if {$span_mv <= 0} {
        error "supply span must be positive ($vdd_low to $vdd_high V)"
    }
    return [expr {($delay_low - $delay_high) / $span_mv}]
}
