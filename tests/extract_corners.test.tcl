# =============================================================================
# extract_corners.test.tcl   Signal capacitance under the corner styles
# =============================================================================

set here [file dirname [file normalize [info script]]]
source $here/lib/check.tcl
set argv0 test
source $here/../benches/extract_corners.tcl

# -----------------------------------------------------------------------------
# Signal total
# -----------------------------------------------------------------------------

set text "Cw0 VDD VSS 2.5e-13\nCw1 VDD out 2e-15\nC5 in VSS 3f\nX0 out in VSS VSS nfet"
check::near total [corners::signal_total $text] 5e-15 1e-21
check::fails total_none {corners::signal_total "Cw0 VDD VSS 1e-13\nX0 a b c d nfet"} {*no signal capacitor*}
check::fails total_garbled {corners::signal_total "Cw1 out VSS 2e-15 x"} {*not NAME NODE NODE VALUE*}

# -----------------------------------------------------------------------------
# Lock factors
# -----------------------------------------------------------------------------

set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] corners_test.[pid]]
file mkdir $folder
set limits [file join $folder limits.toml]
set file [open $limits w]
puts $file "kind = \"models\"\n\n\[\[corner\]\]\nname    = \"tt\"\nparams  = {wire_cap = 1.0}\n\n\[\[corner\]\]\nname    = \"ss\"\ntemp = 125\nparams  = {wire_cap = 1.225}\n\n\[\[spec\]\]\nname = \"x\"\n"
close $file
set factors [corners::lock_factors $limits]
check::that factors_read {[dict get $factors tt] == 1.0 && [dict get $factors ss] == 1.225 && [dict size $factors] == 2}
set file [open $limits w]
puts $file "\[\[corner\]\]\nname = \"ff\"\ntemp = -40\n"
close $file
check::fails factor_missing {corners::lock_factors $limits} {*corner ff*carries no wire_cap*}
check::fails limits_missing {corners::lock_factors [file join $folder none.toml]} {*no limits file*}
file delete -force $folder

# -----------------------------------------------------------------------------
# Verdicts, both directions
# -----------------------------------------------------------------------------

check::that ss_within {[corners::verdict ss 1.225 1.225] eq "within" && [corners::verdict ss 1.10 1.225] eq "within"}
check::that ss_beyond {[corners::verdict ss 1.30 1.225] eq "beyond"}
check::that ff_within {[corners::verdict ff 0.899 0.899] eq "within" && [corners::verdict ff 0.95 0.899] eq "within"}
check::that ff_beyond {[corners::verdict ff 0.80 0.899] eq "beyond"}
check::that tt_nominal {[corners::verdict tt 1.0 1.0] eq "nominal"}
check::fails unknown_corner {corners::verdict sf 1.0 1.0} {*no style*}

check::done
