# =============================================================================
# wirecap.test.tcl   Extracted wiring scaled by wire_cap
# =============================================================================

set here [file dirname [file normalize [info script]]]
source $here/lib/check.tcl
source $here/../benches/lib/wirecap.tcl

set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] wirecap_test.[pid]]
file mkdir $folder

# -----------------------------------------------------------------------------
# Values and supply pairs
# -----------------------------------------------------------------------------

check::near farads_suffix [wirecap::farads 2.5f] 2.5e-15 1e-24
check::near farads_plain [wirecap::farads 3.6021e-16] 3.6021e-16 1e-25
check::near farads_pico [wirecap::farads 1.2pF] 1.2e-12 1e-21
check::fails farads_garbled {wirecap::farads 3x} {*not a number*}
check::that supply_pair {[wirecap::supply_pair VDD VSS] && [wirecap::supply_pair vss vdd]}
check::that signal_pair {![wirecap::supply_pair VDD out] && ![wirecap::supply_pair VSS in]}

# -----------------------------------------------------------------------------
# Scaling
# -----------------------------------------------------------------------------
# Two signal capacitors of unequal value, one to VDD, and the supply pair

set text "* unit\n.subckt u in out VDD VSS\nCw0 VDD VSS 2.5e-13\nCw1 VDD out 2e-15\nCw2 in VSS 4e-15\nX0 out in VSS VSS nfet w=1\n.ends"
lassign [wirecap::scale_text $text 1.225] scaled count kept
check::that scaled_count {$count == 2 && $kept == 1}
check::that supply_kept {[regexp -line {^Cw0 VDD VSS 2.5e-13$} $scaled]}
regexp -line {^Cw1 VDD out (\S+)$} $scaled -> to_vdd
regexp -line {^Cw2 in VSS (\S+)$} $scaled -> to_vss
check::near scaled_to_vdd $to_vdd 2.45e-15 1e-20
check::near scaled_to_vss $to_vss 4.9e-15 1e-20
check::that devices_kept {[regexp -line {^X0 out in VSS VSS nfet w=1$} $scaled]}
lassign [wirecap::scale_text $text 0.899] low
regexp -line {^Cw2 in VSS (\S+)$} $low -> to_vss_low
check::near scaled_down $to_vss_low 3.596e-15 1e-20

check::fails short_line {wirecap::scale_text "Cw1 out 2e-15" 1.0} {*not NAME NODE NODE VALUE*}
check::fails garbled_value {wirecap::scale_text "Cw1 out VSS 2e-15x" 1.0} {*not a number*}
check::fails continued_line {wirecap::scale_text "Cw1 out VSS\n+ 2e-15" 1.0} {*}

# -----------------------------------------------------------------------------
# Factor and header
# -----------------------------------------------------------------------------

set env(SIGNOFF_WIRE_CAP) 1.225
check::near factor [wirecap::factor] 1.225 1e-12
unset env(SIGNOFF_WIRE_CAP)
check::fails no_factor {wirecap::factor} {*SIGNOFF_WIRE_CAP is not set*}
set env(SIGNOFF_WIRE_CAP) nominal
check::fails garbled_factor {wirecap::factor} {*not a factor*}
set env(SIGNOFF_WIRE_CAP) 0
check::fails zero_factor {wirecap::factor} {*not a factor*}

set header [file join $folder header.spice]
set file [open $header w]
puts $file ".temp 125\n.param vdd=1.71\n.param wire_cap=1.225"
close $file
check::that header_agrees {[catch {wirecap::check_header $header 1.225}] == 0}
check::fails header_differs {wirecap::check_header $header 0.899} {*sets wire_cap 1.225, SIGNOFF_WIRE_CAP is 0.899*}
set file [open $header w]
puts $file ".temp 125\n.param vdd=1.71"
close $file
check::fails header_without {wirecap::check_header $header 1.225} {*must set .param wire_cap once*}
check::fails header_missing {wirecap::check_header [file join $folder none.spice] 1.0} {*no corner header*}

# -----------------------------------------------------------------------------
# Files
# -----------------------------------------------------------------------------

set netlist [file join $folder cells.spice]
set file [open $netlist w]
puts $file $text
close $file
set out [file join $folder scaled.spice]
check::that write_count {[wirecap::write $netlist $out 2.0] == 2}
set file [open $out]
set written [read $file]
close $file
regexp -line {^Cw2 in VSS (\S+)$} $written -> doubled
check::near written_value $doubled 8e-15 1e-20
check::fails write_missing {wirecap::write [file join $folder none.spice] $out 1.0} {*no netlist*}

# the script form, as the Python benches call it
set env(SIGNOFF_WIRE_CAP) 1.225
set file [open $header w]
puts $file ".temp 125\n.param wire_cap=1.225"
close $file
set env(SIGNOFF_HEADER) $header
exec tclsh [file join $here .. benches lib wirecap.tcl] $netlist $out
set file [open $out]
set written [read $file]
close $file
regexp -line {^Cw1 VDD out (\S+)$} $written -> script_value
check::near script_value $script_value 2.45e-15 1e-20
set env(SIGNOFF_WIRE_CAP) 0.899
check::fails script_header_differs {exec tclsh [file join $here .. benches lib wirecap.tcl] $netlist $out} {*SIGNOFF_WIRE_CAP is 0.899*}

file delete -force $folder
check::done
