#!/usr/bin/env tclsh
# =============================================================================
# unitedit.test.tcl   Candidate units edited from an extracted unit
# =============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here lib check.tcl]
source [file join $here .. benches lib wirecap.tcl]
source [file join $here .. benches lib unitedit.tcl]
source [file join $here .. benches lib unitparts.tcl]

# -----------------------------------------------------------------------------
# Flattened unit
# -----------------------------------------------------------------------------
# Every schematic device under Magic's net names, in reverse order and with
# drain and source swapped on every other one, a dummy and some wiring

proc flat_unit {} {
    set lines {}
    set index 0
    foreach {instance block prefix map} [unitedit::instances] {
        foreach entry [unitedit::schematic $block] {
            lassign $entry name d g s b model w l
            set nets [lmap net [list $d $g $s $b] {
                expr {$net in {VDD VSS} ? $net : ([dict exists $map $net] ? [dict get $map $net] : "$prefix$net")}
            }]
            if {$index % 2} {
                set nets [list [lindex $nets 2] [lindex $nets 1] [lindex $nets 0] [lindex $nets 3]]
            }
            set area [format %.6g [expr {0.29 * $w}]]
            lappend lines "X$index [join $nets { }] $model ad=$area pd=1 as=$area ps=1 w=$w l=$l"
            incr index
        }
    }
    lappend lines "X$index VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=2.88 l=0.15"
    return [join [concat \
        [list "* dly_unit, extracted by Magic" \
              ".subckt dly_unit in out tap t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 f0 f1 f2 f3 f4 VDD VSS"] \
        [lreverse $lines] \
        [list "Cw0 VDD VSS 2.5e-13" "Cw1 xcoarse_f3 VSS 9e-15" "Cw2 xcoarse_f3 xfine_mid 1e-15" \
              "Cw3 out VSS 16.5f" "Cw4 xfine_c14 xfine_mid 2e-16" "Cw5 xfine_c14 VSS 9.9e-15" "Cw6 cout VSS 10e-15" \
              ".ends dly_unit"]] "\n"]
}

set netlist [flat_unit]
set unit [unitedit::parse $netlist]
check::that device_count {[llength [dict get $unit devices]] == 12 * 16 + 49 + 1}
check::that capacitor_count {[llength [dict get $unit capacitors]] == 7}
check::that round_trip {[lrange [split [unitedit::text $unit title] "\n"] 1 end] eq [lrange [split $netlist "\n"] 1 end]}

set roles [unitedit::roles $unit]
check::that role_count {[llength [lsort -unique $roles]] == [llength $roles]}
check::that role_dummy {[lindex $roles 0] eq "dummy.X241"}
check::that role_last {[lindex $roles end] eq "cell0.XPS"}
check::that role_cell11 {"cell11.XNR4" in $roles}
check::that role_fine {"fine.XC1403" in $roles && "fine.XK24" in $roles && "fine.XP2L" in $roles}
check::that role_first_cell {"cell0.XNR4" in $roles}
check::that role_tap {"fine.XN3" in $roles}

# -----------------------------------------------------------------------------
# Edits
# -----------------------------------------------------------------------------

proc device {unit role} {
    set index [lsearch -exact [unitedit::roles $::unit] $role]
    return [lindex [dict get $unit devices] $index]
}

set edits [join {
    "# widths and flavours"
    "scale  cell*.XPF1 1.5"
    "width  fine.XN2   6.7   # output pull-down"
    "length fine.XP2   0.15"
    "model  fine.XP2   sky130_fd_pr__pfet_01v8_lvt"
    "wire   xcoarse_*  0.5"
} "\n"]
lassign [unitedit::apply $unit $edits] edited summary
set forward [device $edited cell3.XPF1]
check::near scaled_width [dict get $forward params w] 16.8 1e-9
check::near scaled_area [dict get $forward params ad] [expr {0.29 * 16.8}] 1e-6
check::near scaled_perimeter [dict get $forward params pd] 1.5 1e-9
check::near set_width [dict get [device $edited fine.XN2] params w] 6.7 1e-9
check::near set_length [dict get [device $edited fine.XP2] params l] 0.15 1e-9
check::that set_model {[dict get [device $edited fine.XP2] model] eq "sky130_fd_pr__pfet_01v8_lvt"}
check::that other_cell_device {[dict get [device $edited cell3.XPF2] params w] == 0.84}
set capacitors [dict get $edited capacitors]
check::that wire_to_rail {[lindex $capacitors 1] eq {Cw1 xcoarse_f3 VSS 4.5e-15}}
check::that wire_across {[lindex $capacitors 2] eq {Cw2 xcoarse_f3 xfine_mid 5e-16}}
check::that wire_elsewhere {[lindex $capacitors 3] eq {Cw3 out VSS 16.5f}}
check::that summary {$summary eq "242 devices, 7 capacitors (2 scaled, 0 dropped)"}

# whole widths: the drawn 3 um pull-down set to 5 um
lassign [unitedit::apply $unit "width fine.XN1 5"] whole
check::near whole_width_area [dict get [device $whole fine.XN1] params ad] [expr {0.29 * 5}] 1e-6

# the largest first-stage load gone, its wiring with it, and a device added
set trim [join {
    "remove fine.XC14*"
    "remove fine.XS14"
    "remove fine.XK14"
    "add tapP tap xfine_mid VDD VDD sky130_fd_pr__pfet_01v8 0.84 0.15"
} "\n"]
lassign [unitedit::apply $unit $trim] trimmed summary
set names [lmap capacitor [dict get $trimmed capacitors] {lindex $capacitor 0}]
check::that trimmed_summary {$summary eq "237 devices, 5 capacitors (0 scaled, 2 dropped)"}
check::that trimmed_wire {$names eq {Cw0 Cw1 Cw2 Cw3 Cw6}}
set tap [lindex [dict get $trimmed devices] end]
check::that added_nets {[dict get $tap nets] eq {tap xfine_mid VDD VDD} && [dict get $tap name] eq "XtapP"}
check::near added_area [dict get $tap params ad] 0.2436 1e-9
check::near added_perimeter [dict get $tap params ps] 2.26 1e-9

# a rename moves every terminal
lassign [unitedit::apply $unit "rename out unit_out"] renamed
set name [dict get [device $unit fine.XN2] name]
set inverter [lsearch -inline -index 1 [dict get $renamed devices] $name]
check::that renamed_terminal {"unit_out" in [dict get $inverter nets] && "out" ni [dict get $inverter nets]}

# the unit as written gives both neighbour parts, the back one with the tap
# inverter; a unit with devices gone no longer matches the schematic
set parts [unitparts::text [unitedit::text $unit unit]]
check::that parts_back_tap {[regexp -line {^X\d+ tap xfine_mid VSS VSS sky130_fd_pr__nfet_01v8_lvt } $parts]}
check::fails parts_trimmed {unitparts::text [unitedit::text $trimmed trimmed]} {*where the schematic holds*}

# -----------------------------------------------------------------------------
# Faults
# -----------------------------------------------------------------------------

check::fails unknown_edit {unitedit::apply $unit "stretch cell*.XPF1 2"} {*unknown edit 'stretch'*}
check::fails word_count {unitedit::apply $unit "scale cell*.XPF1"} {*takes 2 words*}
check::fails no_role {unitedit::apply $unit "scale cell*.XQQ 2"} {*no device has a role matching*}
check::fails zero_factor {unitedit::apply $unit "scale cell*.XPF1 0"} {*not a positive number*}
check::fails text_factor {unitedit::apply $unit "wire xcoarse_* half"} {*not a positive number*}
check::fails no_wire {unitedit::apply $unit "wire nokit_* 0.5"} {*no capacitor lies on*}
check::fails bad_model {unitedit::apply $unit "model fine.XP2 nokit_pfet"} {*not a kit fet*}
check::fails twice_added {unitedit::apply $unit "add a t m VDD VDD sky130_fd_pr__pfet_01v8 1 0.15\nadd a t m VDD VDD sky130_fd_pr__pfet_01v8 1 0.15"} {*added twice*}
check::fails moved_net {unitedit::roles [unitedit::parse [string map {xfine_mid xfine_node} $netlist]]} {*matches no schematic device*}
check::fails missing_device {unitedit::roles [unitedit::parse [join [lreplace [split $netlist "\n"] 5 5] "\n"]]} {*has no extracted device*}
check::fails no_unit {unitedit::parse ".subckt ckrx in out VDD VSS\n.ends"} {*holds no dly_unit*}
check::fails no_ends {unitedit::parse [string map {{.ends dly_unit} {}} $netlist]} {*no .ends*}
set large [unitedit::parse ".subckt dly_unit in VDD VSS\nX1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 ad=2.2 as=192.1 pd=15.78 ps=1.39162k w=7.6 l=0.15\n.ends"]
check::near suffixed_perimeter [dict get [lindex [dict get $large devices] 0] params ps] 1391.62 1e-6
check::fails garbled_suffix {unitedit::parse ".subckt dly_unit in VDD VSS\nX1 a b c d sky130_fd_pr__pfet_01v8 w=1x l=0.15 ad=1\n.ends"} {*not KEY=NUMBER*}
check::fails garbled_device {unitedit::parse ".subckt dly_unit in VDD VSS\nX1 a b c d sky130_fd_pr__pfet_01v8 w=one l=0.15 ad=1\n.ends"} {*not KEY=NUMBER*}
check::fails garbled_cap {unitedit::parse ".subckt dly_unit in VDD VSS\nC1 a b\n.ends"} {*NAME NODE NODE VALUE*}
check::fails garbled_line {unitedit::parse ".subckt dly_unit in VDD VSS\nR1 a b 10\n.ends"} {*unexpected line*}

check::done
