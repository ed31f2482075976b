# =============================================================================
# unitfig.tcl   Delay table and figures of the unit bench
# =============================================================================
# Delays are kept in ps as a dict keyed "c,f" holding {rise fall}. Every
# range figure is taken on each edge alone, and the bench prints the worse.

namespace eval unitfig {
    variable fine_max   31
    variable coarse_max 11
    variable edges      {rise fall}
}

# -----------------------------------------------------------------------------
# Parsing
# -----------------------------------------------------------------------------

# Reads "TAG C F RISE FALL" lines (seconds) and returns the table in ps.
# Any line that starts with the tag and does not hold two positive numbers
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

proc unitfig::delay {table coarse fine edge} {
    variable edges
    set index [lsearch -exact $edges $edge]
    if {$index < 0} {
        error "unknown edge '$edge'"
    }
    return [lindex [edges $table $coarse $fine] $index]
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

# Codes of both coarse sweeps, which set the ends of the lock range
proc unitfig::coarse_codes {} {
    variable fine_max
    variable coarse_max
    set list {}
    foreach fine [list 0 $fine_max] {
        for {set c 0} {$c <= $coarse_max} {incr c} { lappend list "$c,$fine" }
    }
    return [lsort -command unitfig::order $list]
}

# Codes of the fine sweep at one coarse code, and the two ends of the next
# coarse code's fine range
proc unitfig::fine_codes {coarse} {
    variable fine_max
    variable coarse_max
    if {![string is integer -strict $coarse] || $coarse < 0 || $coarse >= $coarse_max} {
        error "coarse code '$coarse' has no next coarse code"
    }
    set list {}
    for {set f 0} {$f <= $fine_max} {incr f} { lappend list "$coarse,$f" }
    lappend list "[expr {$coarse + 1}],0" "[expr {$coarse + 1}],$fine_max"
    return $list
}

proc unitfig::order {a b} {
    lassign [split $a ,] ca fa
    lassign [split $b ,] cb fb
    if {$ca != $cb} { return [expr {$ca - $cb}] }
    return [expr {$fa - $fb}]
}

# -----------------------------------------------------------------------------
# Figures of one edge
# -----------------------------------------------------------------------------

# Steps from one coarse code to the next, at fine 0 and at fine 31
proc unitfig::coarse_steps_at {table coarse edge} {
    variable fine_max
    set steps {}
    foreach fine [list 0 $fine_max] {
        lappend steps [expr {[delay $table [expr {$coarse + 1}] $fine $edge]
                             - [delay $table $coarse $fine $edge]}]
    }
    return $steps
}

# Coarse steps of both coarse sweeps
proc unitfig::coarse_steps {table edge} {
    variable coarse_max
    set steps {}
    for {set c 0} {$c < $coarse_max} {incr c} {
        lappend steps {*}[coarse_steps_at $table $c $edge]
    }
    return $steps
}

# Smallest fine range over the coarse codes of the coarse sweeps
proc unitfig::fine_range {table edge} {
    variable fine_max
    variable coarse_max
    set ranges {}
    for {set c 0} {$c <= $coarse_max} {incr c} {
        lappend ranges [expr {[delay $table $c $fine_max $edge] - [delay $table $c 0 $edge]}]
    }
    return [tcl::mathfunc::min {*}$ranges]
}

# Delay increase from each fine code to the next at one coarse code
proc unitfig::fine_steps_at {table coarse edge} {
    variable fine_max
    set steps {}
    for {set f 0} {$f < $fine_max} {incr f} {
        lappend steps [expr {[delay $table $coarse [expr {$f + 1}] $edge] - [delay $table $coarse $f $edge]}]
    }
    return $steps
}

# Smallest delay increase from one fine code to the next. A carry replaces
# (c, 31) by (c+1, 31-K) going up and (c, 0) by (c-1, K) going down.
proc unitfig::fine_min_step {table carry edge} {
    variable fine_max
    variable coarse_max
    set steps {}
    foreach c [list 0 $coarse_max] {
        lappend steps {*}[fine_steps_at $table $c $edge]
    }
    for {set c 0} {$c < $coarse_max} {incr c} {
        set up [expr {$c + 1}]
        lappend steps [expr {[delay $table $up [expr {$fine_max - $carry}] $edge]
                             - [delay $table $c $fine_max $edge]}]
        lappend steps [expr {[delay $table $up 0 $edge] - [delay $table $c $carry $edge]}]
    }
    return [tcl::mathfunc::min {*}$steps]
}

# Mean fine LSB over the two fine sweeps
proc unitfig::fine_lsb {table edge} {
    variable fine_max
    variable coarse_max
    set sum 0.0
    foreach c [list 0 $coarse_max] {
        set sum [expr {$sum + [delay $table $c $fine_max $edge] - [delay $table $c 0 $edge]}]
    }
    return [expr {$sum / (2.0 * $fine_max)}]
}

# Lock range figures of one edge, from the coarse sweeps alone. low and
# high are the lock range ends in ps.
proc unitfig::range_figures {table edge {low 440.0} {high 660.0}} {
    variable fine_max
    variable coarse_max
    set steps [coarse_steps $table $edge]
    set step [tcl::mathfunc::max {*}$steps]
    set smallest [tcl::mathfunc::min {*}$steps]
    if {$smallest <= 0} {
        error "$edge coarse step is not positive ($smallest ps)"
    }
    set min_delay [delay $table 0 0 $edge]
    set max_delay [delay $table $coarse_max $fine_max $edge]
    set margin_low [expr {($low - $min_delay) / $step}]
    set margin_high [expr {($max_delay - $high) / $step}]
    return [dict create \
        min_delay_ps     $min_delay \
        max_delay_ps     $max_delay \
        coarse_step_ps   $step \
        end_margin_steps [expr {min($margin_low, $margin_high)}]]
}

# Range figures of one edge. steps_per_lsb uses the smallest coarse step,
# the one a carry must still climb.
proc unitfig::edge_figures {table carry edge {low 440.0} {high 660.0}} {
    set result [range_figures $table $edge $low $high]
    set step [dict get $result coarse_step_ps]
    set smallest [tcl::mathfunc::min {*}[coarse_steps $table $edge]]
    set lsb [fine_lsb $table $edge]
    if {$lsb <= 0} {
        error "$edge fine LSB is not positive ($lsb ps)"
    }
    return [dict merge $result [dict create \
        fine_over_coarse [expr {[fine_range $table $edge] / $step}] \
        fine_min_step_ps [fine_min_step $table $carry $edge] \
        fine_lsb_ps      $lsb \
        steps_per_lsb    [expr {$smallest / $lsb}]]]
}

# Fine-stage figures of one edge at one coarse code: the fine range there
# over the larger step to the next coarse code, and the smallest step of
# the fine sweep
proc unitfig::code_edge_figures {table coarse edge} {
    variable fine_max
    set step [tcl::mathfunc::max {*}[coarse_steps_at $table $coarse $edge]]
    if {$step <= 0} {
        error "$edge coarse step from coarse $coarse is not positive ($step ps)"
    }
    set range [expr {[delay $table $coarse $fine_max $edge] - [delay $table $coarse 0 $edge]}]
    return [dict create \
        fine_range_ps    $range \
        coarse_step_ps   $step \
        fine_over_coarse [expr {$range / $step}] \
        fine_min_step_ps [tcl::mathfunc::min {*}[fine_steps_at $table $coarse $edge]]]
}

# -----------------------------------------------------------------------------
# Worse of both edges
# -----------------------------------------------------------------------------

# Which end of a figure is the bad one
proc unitfig::worse {name a b} {
    switch -- $name {
        min_delay_ps { return [expr {max($a, $b)}] }
        max_delay_ps - end_margin_steps - fine_over_coarse - fine_min_step_ps - steps_per_lsb {
            return [expr {min($a, $b)}]
        }
        supply_sensitivity_ps_per_mv { return [expr {abs($a) >= abs($b) ? $a : $b}] }
        default { error "no worse edge is defined for $name" }
    }
}

# Largest |fall - rise| over every coarse code at fine 0 and fine 31
proc unitfig::edge_balance {table} {
    variable fine_max
    variable coarse_max
    set largest 0.0
    foreach fine [list 0 $fine_max] {
        for {set c 0} {$c <= $coarse_max} {incr c} {
            lassign [edges $table $c $fine] rise fall
            set largest [expr {max($largest, abs($fall - $rise))}]
        }
    }
    return $largest
}

# K for the controller's reset: one below the smallest steps_per_lsb. The
# small allowance keeps a whole ratio whole after the ps conversion.
proc unitfig::carry_k {steps_per_lsb} {
    set k [expr {int(floor($steps_per_lsb + 1e-9)) - 1}]
    if {$k < 1} {
        error "coarse step is under two fine LSB (s/L $steps_per_lsb)"
    }
    return $k
}

# Each edge's figures under NAME_rise and NAME_fall, and the worse edge's
# under the names listed
proc unitfig::both_edges {rise fall names} {
    variable edges
    set result [dict create]
    foreach edge $edges {
        dict for {name value} [set $edge] {
            regsub {(_ps|_steps)?$} $name "_$edge&" label
            dict set result $label $value
        }
    }
    foreach name $names {
        dict set result $name [worse $name [dict get $rise $name] [dict get $fall $name]]
    }
    return $result
}

# Every figure of the unit bench: the worse edge under the row names, and
# each edge's own under NAME_rise and NAME_fall.
proc unitfig::figures {table carry {low 440.0} {high 660.0}} {
    set result [both_edges \
        [edge_figures $table $carry rise $low $high] [edge_figures $table $carry fall $low $high] \
        {min_delay_ps max_delay_ps end_margin_steps fine_over_coarse fine_min_step_ps steps_per_lsb}]
    dict set result edge_balance_ps [edge_balance $table]
    dict set result carry_k [carry_k [dict get $result steps_per_lsb]]
    return $result
}

# Lock range figures from the coarse sweeps alone, named as in figures
proc unitfig::margin_figures {table {low 440.0} {high 660.0}} {
    return [both_edges [range_figures $table rise $low $high] [range_figures $table fall $low $high] \
        {min_delay_ps max_delay_ps end_margin_steps}]
}

# Fine-stage figures at one coarse code, named as in figures
proc unitfig::code_figures {table coarse} {
    return [both_edges [code_edge_figures $table $coarse rise] [code_edge_figures $table $coarse fall] \
        {fine_over_coarse fine_min_step_ps}]
}

# -----------------------------------------------------------------------------
# Supply sensitivity
# -----------------------------------------------------------------------------

# The code whose rising delay is nearest the target: the lowest coarse code
# whose fine range reaches it, with the fine code interpolated across that
# range, as the controller's upward search would find it.
proc unitfig::supply_code {table target} {
    variable fine_max
    variable coarse_max
    for {set c 0} {$c <= $coarse_max} {incr c} {
        set bottom [delay $table $c 0 rise]
        set top [delay $table $c $fine_max rise]
        if {$top < $target} continue
        if {$top <= $bottom} {
            error "fine range at coarse $c is not positive"
        }
        set fine [expr {round($fine_max * ($target - $bottom) / ($top - $bottom))}]
        return [list $c [expr {max(0, min($fine_max, $fine))}]]
    }
    error "no code reaches [format %.1f $target] ps"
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

# Sensitivity of the worse edge at one code, from the tables at each supply
proc unitfig::edge_sensitivity {low_table high_table coarse fine vdd_low vdd_high} {
    set values {}
    foreach edge {rise fall} {
        lappend values [sensitivity [delay $low_table $coarse $fine $edge] \
                                    [delay $high_table $coarse $fine $edge] $vdd_low $vdd_high]
    }
    return [worse supply_sensitivity_ps_per_mv {*}$values]
}
