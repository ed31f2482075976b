#!/usr/bin/env tclsh
# =============================================================================
# unitparts.test.tcl   Neighbour parts cut from the unit
# =============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here lib check.tcl]
source [file join $here .. benches lib wirecap.tcl]
source [file join $here .. benches lib unitparts.tcl]

# -----------------------------------------------------------------------------
# Cut of a small extracted unit
# -----------------------------------------------------------------------------
# Cell 0's forward nfet and return pull-up, cell 1's forward nfet, one fine
# inverter and a dummy; wire to kept, cut and tied nets

set netlist [join {
    "* dly_unit, extracted by Magic"
    ".subckt dly_unit in out tap t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 f0 f1 f2 f3 f4 VDD VSS"
    "X0 xcoarse_f1 in xcoarse_xcell0_nf VSS sky130_fd_pr__nfet_01v8_lvt w=2.88 l=0.15"
    "X1 cout xcoarse_r1 VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=0.15"
    "X2 xcoarse_f2 xcoarse_f1 xcoarse_xcell1_nf VSS sky130_fd_pr__nfet_01v8_lvt w=2.88 l=0.15"
    "X3 xfine_mid cout VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.1 l=0.15"
    "X4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.88 l=0.15"
    "Cw0 VDD VSS 2.5e-13"
    "Cw1 in xcoarse_f2 1e-15"
    "Cw2 in xcoarse_xcell1_nf 2e-15"
    "Cw3 in VSS 5e-16"
    "Cw4 in xcoarse_r1 4e-16"
    "Cw5 in xcoarse_f1 3e-16"
    "Cw6 xcoarse_f2 xcoarse_r2 7e-16"
    "Cw7 xfine_mid cout 6e-16"
    ".ends"
} "\n"]
set body [unitparts::unit_body $netlist]
check::that body_lines {[llength $body] == 13}

set front [unitparts::cut $body dly_unit_front {in t0 VDD VSS} [concat [unitparts::cell0_nets] t0] {xcoarse_r1 VDD} 2]
check::that front_ports {[lindex [split $front \n] 0] eq ".subckt dly_unit_front in t0 VDD VSS"}
check::that front_cell0 {[regexp -line {^X0 xcoarse_f1 in xcoarse_xcell0_nf VSS } $front]}
check::that front_tied {[regexp -line {^X1 cout VDD VDD VDD } $front]}
check::that front_cell1_cut {![regexp -line {^X2 } $front]}
check::that front_fine_cut {![regexp -line {^X3 } $front]}
check::that front_dummy_cut {![regexp -line {^X4 } $front]}
check::that front_supply_cap_cut {![regexp {2.5e-13} $front]}
check::that front_cut_wire_merged {[regexp -line {^Cpart\d+ VSS in 3.5e-15$} $front]}
check::that front_tied_wire {[regexp -line {^Cpart\d+ VDD in 4e-16$} $front]}
check::that front_kept_wire {[regexp -line {^Cpart\d+ in xcoarse_f1 3e-16$} $front]}
check::that front_no_cut_pair {![regexp {xcoarse_f2|xcoarse_r2} $front]}
check::that front_return_wire {[regexp -line {^Cpart\d+ VSS cout 6e-16$} $front]}
check::that front_cap_count {[llength [regexp -all -inline -line {^Cpart} $front]] == 4}

set back [unitparts::cut $body dly_unit_back {in out tap f0 f1 f2 f3 f4 VDD VSS} [unitparts::back_nets] {xcoarse_r1 VDD t0 VSS} 3]
check::that back_fine {[regexp -line {^X3 xfine_mid cout VSS VSS } $back]}
check::that back_fine_wire {[regexp -line {^Cpart\d+ cout xfine_mid 6e-16$} $back]}
check::that back_end {[lindex [split $back \n] end] eq ".ends"}

check::fails count_moved {unitparts::cut $body dly_unit_front {in t0 VDD VSS} [concat [unitparts::cell0_nets] t0] {xcoarse_r1 VDD} 16} \
    {*2 devices cut from the netlist's dly_unit, where the schematic holds 16*}

# -----------------------------------------------------------------------------
# Netlists and schematic counts
# -----------------------------------------------------------------------------

check::that cell_count {[unitparts::device_count dly_cell] == 16}
check::that first_cell_count {[unitparts::device_count dly_cell0] == 16}
check::that fine_count {[unitparts::device_count dly_fine] == 49}
check::fails no_block {unitparts::device_count nokit_block} {*no schematic*}

set parts [unitparts::text ".subckt ckrx in out VDD VSS\n.ends"]
check::that schematic_back {[regexp -line {^Xfine return out tap f0 f1 f2 f3 f4 VDD VSS dly_fine$} $parts]}
check::that schematic_front {[regexp -line {^Xcell0 in forward VDD return t0 VDD VSS dly_cell0$} $parts]}
check::that schematic_unit {[unitparts::text ".subckt dly_unit in out tap VDD VSS\nXcoarse in cout VDD VSS dly_coarse\n.ends"] eq $parts}
check::fails renamed_nets {unitparts::text $netlist} {*where the schematic holds 16*}
check::fails no_ends {unitparts::unit_body [string map {.ends {}} $netlist]} {*no .ends*}
check::fails garbled_cap {unitparts::cut {{Cw1 in VSS}} p {in VDD VSS} {in} {} 0} {*NAME NODE NODE VALUE*}
check::fails garbled_value {unitparts::cut {{Cw1 in VSS 3x}} p {in VDD VSS} {in} {} 0} {*not a number*}

check::done
