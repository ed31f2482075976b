# =============================================================================
# powerfig.tcl   Supply power and leakage figures of the power bench
# =============================================================================

namespace eval powerfig {}

# A finite real number as ngspice or OpenSTA prints it
proc powerfig::number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# -----------------------------------------------------------------------------
# Mean of a waveform over a window, trapezoidal, interpolated at the ends
# -----------------------------------------------------------------------------

proc powerfig::mean {times values from to} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "times and values differ in length or hold under two points"
    }
    if {!($to > $from)} {
        error "window ends at $to, not after its start $from"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "window $from to $to lies outside the waveform ([lindex $times 0] to [lindex $times end])"
    }
    if {![powerfig::number [lindex $times 0]] || ![powerfig::number [lindex $values 0]]} {
        error "waveform point ([lindex $times 0], [lindex $values 0]) is not a pair of numbers"
    }
    set area 0.0
    set lastTime [lindex $times 0]
    set lastValue [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {![powerfig::number $time] || ![powerfig::number $value]} {
            error "waveform point ($time, $value) is not a pair of numbers"
        }
        if {$time < $lastTime} {
            error "time runs backwards at $time"
        }
        if {$time > $from && $lastTime < $to && $time > $lastTime} {
            set start [expr {max($lastTime, $from)}]
            set end [expr {min($time, $to)}]
            set slope [expr {($value - $lastValue) / ($time - $lastTime)}]
            set startValue [expr {$lastValue + $slope * ($start - $lastTime)}]
            set endValue [expr {$lastValue + $slope * ($end - $lastTime)}]
            set area [expr {$area + 0.5 * ($startValue + $endValue) * ($end - $start)}]
        }
        set lastTime $time
        set lastValue $value
    }
    return [expr {$area / ($to - $from)}]
}

# -----------------------------------------------------------------------------
# Power drawn from a supply source over whole input cycles
# -----------------------------------------------------------------------------
# ngspice gives a source's branch current flowing in at its positive node, so
# a supply that delivers power shows a negative current.

proc powerfig::supply_power {times currents vdd from cycles period} {
    if {![string is integer -strict $cycles] || $cycles < 1} {
        error "the window must hold a whole number of cycles, not $cycles"
    }
    if {!($period > 0) || !($vdd > 0)} {
        error "period and supply must be positive"
    }
    set power [expr {-$vdd * [powerfig::mean $times $currents $from [expr {$from + $cycles * $period}]]}]
    if {$power <= 0} {
        error "the supply takes in power ([format %.4g $power] W): the current is read with the wrong sign"
    }
    return $power
}

# -----------------------------------------------------------------------------
# Standby power at the operating point that starts a transient
# -----------------------------------------------------------------------------
# The circuit idles from time zero to quiet. A current that moves in that time
# means that the operating point is not a state the circuit holds.

proc powerfig::standby_power {times currents vdd quiet {tolerance 0.1}} {
    set power [expr {-$vdd * [lindex $currents 0]}]
    set idle [expr {-$vdd * [powerfig::mean $times $currents [lindex $times 0] $quiet]}]
    if {$power <= 0} {
        error "the supply takes in power ([format %.4g $power] W) at the operating point"
    }
    if {abs($idle - $power) > $tolerance * $power} {
        error "the supply current moves while the circuit idles ([format %.4g $power] W at first, [format %.4g $idle] W on average)"
    }
    return $power
}

# -----------------------------------------------------------------------------
# Values printed by ngspice as "name = value"
# -----------------------------------------------------------------------------

proc powerfig::printed {text name} {
    regsub -all {[][{}()*+?.\\^$|]} $name {\\&} quoted
    set pattern "^\\s*$quoted\\s*=\\s*(\\S+)"
    set found [regexp -all -inline -line -nocase $pattern $text]
    if {[llength $found] == 0} {
        error "ngspice printed no value of $name"
    }
    if {[llength $found] > 2} {
        error "ngspice printed $name more than once"
    }
    set value [lindex $found 1]
    if {![powerfig::number $value]} {
        error "$name is '$value', not a number"
    }
    return $value
}

# -----------------------------------------------------------------------------
# Leakage column of OpenSTA's report_power
# -----------------------------------------------------------------------------
# The table's groups must add up to its total, so a row that is cut short or
# misread is caught.

proc powerfig::sta_leakage {text} {
    set lines [split $text \n]
    set header -1
    for {set index 0} {$index < [llength $lines]} {incr index} {
        if {[regexp {^\s*Group\s+Internal\s+Switching\s+Leakage\s+Total\s*$} [lindex $lines $index]]} {
            set header $index
            break
        }
    }
    if {$header < 0} {
        error "the power report has no table header"
    }
    if {![regexp {\(Watts\)} [lindex $lines [expr {$header + 1}]]]} {
        error "the power report does not give its unit as Watts"
    }
    set groups 0.0
    set count 0
    set total {}
    foreach line [lrange $lines [expr {$header + 2}] end] {
        set words [regexp -all -inline {\S+} $line]
        if {[regexp {^-+$} [lindex $words 0]] || [llength $words] == 0} {
            continue
        }
        set name [lindex $words 0]
        if {$name ni {Sequential Combinational Clock Macro Pad Total}} {
            break
        }
        if {[llength $words] != 6} {
            error "the power report's $name row holds [llength $words] fields, not 6"
        }
        set leakage [lindex $words 3]
        if {![powerfig::number $leakage] || $leakage < 0} {
            error "the power report's $name leakage is '$leakage'"
        }
        if {$name eq "Total"} {
            set total $leakage
            break
        }
        set groups [expr {$groups + $leakage}]
        incr count
    }
    if {$total eq {}} {
        error "the power report has no Total row"
    }
    if {$count == 0} {
        error "the power report has no group rows"
    }
    if {$total <= 0} {
        error "the power report gives no leakage"
    }
    if {abs($groups - $total) > 0.02 * $total + 1e-15} {
        error "the power report's groups sum to $groups W against a total of $total W"
    }
    return $total
}

# -----------------------------------------------------------------------------
# Cell instances in a mapped Verilog netlist
# -----------------------------------------------------------------------------

proc powerfig::cell_count {netlist prefix} {
    set count [regexp -all -line "^\\s*${prefix}\\w+\\s+\\S+\\s*\\(" $netlist]
    if {$count == 0} {
        error "the netlist holds no $prefix cell"
    }
    return $count
}
