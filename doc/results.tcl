# =============================================================================
# results.tcl   README results table from a sign-off run
# =============================================================================
# Usage: tclsh doc/results.tcl RUN_NAME VALUES_CSV...
# Reads the rows of both configurations and their locked limits, and the
# values that signoff wrote in spec/values.csv for each, and prints the
# table in Markdown.

proc rows {path} {
    set file [open $path]
    set text [read $file]
    close $file
    set found {}
    foreach block [lrange [regexp -all -inline -indices {\[\[spec\]\]} $text] 0 end] {
        set start [lindex $block 1]
        set rest [string range $text [expr {$start + 1}] end]
        set next [string first "\n\[" $rest]
        set body [expr {$next < 0 ? $rest : [string range $rest 0 $next]}]
        set row [dict create min {} max {} corners {tt ss ff} stretch 0 temps 0]
        foreach key {name figure unit} {
            if {![regexp -line "^$key\\s*=\\s*\"(\[^\"\]*)\"" $body -> value]} {
                error "$path: a row has no $key"
            }
            dict set row $key $value
        }
        foreach key {min max} {
            if {[regexp -line "^$key\\s*=\\s*(\\S+)" $body -> value]} {
                dict set row $key $value
            }
        }
        if {[regexp -line {^corners\s*=\s*\[(.*)\]} $body -> list]} {
            dict set row corners [regexp -all -inline {[a-z]+} $list]
        }
        if {[regexp -line {^stretch\s*=\s*true} $body]} {
            dict set row stretch 1
        }
        if {[regexp -line {^at\s*=\s*\{\s*temp\s*=\s*\[\s*-40\s*,\s*125\s*\]\s*\}} $body]} {
            dict set row temps 1
        }
        lappend found $row
    }
    return $found
}

proc limit {row} {
    set min [dict get $row min]
    set max [dict get $row max]
    if {$min ne {} && $max ne {}} {
        return "$min to $max"
    }
    if {$min ne {}} {
        return "at least $min"
    }
    if {$max ne {}} {
        return "at most $max"
    }
    error "row [dict get $row name] has no bound"
}

# Each figure's source, by its bench and name. The loop bench prints the
# settling run's figures and the transistor run's under one bench name.
# Every bench that holds a delay unit simulates the extracted unit, as its
# run folder's cells.spice shows, whatever netlist signoff names for the row
# (it names a row without a cell "schematic"); the blocks around it are
# schematics.
proc source {figure netlist} {
    set bench [lindex [split $figure .] 0]
    if {$netlist eq "layout"} {
        set netlists "extracted unit"
    } elseif {$bench in {unit fine coarse_step burst retime_reset mismatch jitter power loop model taps}} {
        set netlists "extracted unit, schematic blocks"
    } elseif {$netlist in {schematic configured}} {
        set netlists "schematic"
    } else {
        error "unknown netlist '$netlist' for $figure"
    }
    switch -glob -- $figure {
        loop.transistor_*  { return "transistor run: $netlists" }
        loop.model_*       { return "model against the transistor line pass: $netlists" }
        loop.phase_error_* { return "transistor run on the core's pair: $netlists" }
        loop.*             { return "settling run, stand-ins fitted to the extracted unit" }
        model.*            { return "model fitted to the extracted unit" }
        logic.*            { return "RTL simulation" }
        flow.*             { return "routed netlist" }
        budget.*           { return "estimate" }
        default            { return "bench: $netlists" }
    }
}

if {$argc < 2} {
    puts stderr "usage: tclsh doc/results.tcl RUN_NAME VALUES_CSV..."
    exit 2
}
set run [lindex $argv 0]
set root [file dirname [file dirname [file normalize [info script]]]]

# Mismatch rows come once a sample ("ss sample 3"): the cell shows the
# sample farthest from zero, with its sign, and the number of samples.
set values [dict create]
set samples [dict create]
foreach csv [lrange $argv 1 end] {
    set file [open $csv]
    gets $file header
    if {$header ne "row,where,value,unit,netlist"} {
        error "$csv: unexpected header '$header'"
    }
    while {[gets $file line] >= 0} {
        lassign [split $line ,] name where value unit netlist
        if {![regexp {^(\w+)(?: temp=(-?[0-9.]+))?(?: sample (\d+))?$} $where -> corner temp sample]} {
            error "$csv: unreadable place '$where'"
        }
        set place $corner
        if {$temp ne {}} {
            append place " [format %g $temp]"
        }
        if {$sample ne {}} {
            dict lappend samples $name $place [list $value $netlist]
            continue
        }
        dict set values $name $place [list $value $netlist]
    }
    close $file
}
dict for {name list} $samples {
    foreach {corner entry} $list {
        dict lappend worst $name,$corner $entry
    }
}
if {[info exists worst]} {
    dict for {key entries} $worst {
        lassign [split $key ,] name corner
        set far [lindex [lsort -real -decreasing -command {apply {{a b} {
            expr {abs([lindex $a 0]) < abs([lindex $b 0]) ? -1 : abs([lindex $a 0]) > abs([lindex $b 0])}
        }}} $entries] 0]
        lassign $far value netlist
        dict set values $name $corner [list "$value ([llength $entries] samples)" $netlist]
    }
}

# signoff writes no value of a row whose bench stopped at one place, so the
# other places' figures are read from the bench's own logs there. A log
# that ends in the bench's own stop message ("budget.py: ...") is the run
# that stopped, and its figures are not taken.
set specs [lmap csv [lrange $argv 1 end] {file dirname $csv}]
proc logged {specs figure place} {
    lassign [split $figure .] bench name
    lassign $place corner temp
    set folder [expr {$temp eq {} ? $corner : "${corner}_temp_$temp"}]
    foreach spec $specs {
        set path [file join $spec $bench $folder command.log]
        if {[catch {open $path} file]} {
            continue
        }
        set text [read $file]
        close $file
        if {[regexp -line {^\w+\.(tcl|py): } $text]} {
            continue
        }
        if {[regexp -line "^$name = (\\S+)\$" $text -> value] && [string is double -strict $value]} {
            return $value
        }
    }
    return {}
}

set all {}
foreach name {carryoverdll.limits.toml carryoverdll.toml dly_unit.limits.toml} {
    lappend all {*}[rows [file join $root signoff $name]]
}
# A row run at both ends of the temperature range gives two figures a
# corner, at -40 C and then at 125 C.
puts "| Row | Limit | Unit | tt | ss | ff | Source | Run |"
puts "|---|---|---|---|---|---|---|---|"
foreach row $all {
    set name [dict get $row name]
    set cells {}
    set sources {}
    foreach corner {tt ss ff} {
        if {$corner ni [dict get $row corners]} {
            lappend cells "-"
            continue
        }
        set places [expr {[dict get $row temps] ? [list "$corner -40" "$corner 125"] : [list $corner]}]
        set figures {}
        foreach place $places {
            if {[dict exists $values $name $place]} {
                lassign [dict get $values $name $place] value netlist
                if {[string is double -strict $value]} {
                    set value [format %g $value]
                }
                lappend figures $value
                lappend sources [source [dict get $row figure] $netlist]
            } elseif {[set value [logged $specs [dict get $row figure] $place]] ne {}} {
                lappend figures [format %g $value]
                lappend sources [source [dict get $row figure] configured]
            } else {
                lappend figures "none"
            }
        }
        lappend cells [join $figures " / "]
    }
    set source [join [lsort -unique $sources] ", "]
    if {$source eq ""} {
        set source "-"
    }
    set label $name
    if {[dict get $row stretch]} {
        append label " (stretch)"
    }
    puts "| $label | [limit $row] | [dict get $row unit] | [join $cells { | }] | $source | [expr {$source eq {-} ? {-} : $run}] |"
}
