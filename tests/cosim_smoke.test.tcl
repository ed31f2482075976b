# =============================================================================
# cosim_smoke.test.tcl   Controller library through d_cosim
# =============================================================================

set here [file dirname [file normalize [info script]]]
source $here/lib/check.tcl
set root [file dirname $here]

cd $root
if {![file exists build/cosim/dll_cosim.so]} {
    puts "FAIL build/cosim/dll_cosim.so is missing; run make cosim"
    puts "0 passed, 1 failed"
    exit 1
}
set status [catch {exec ngspice -b tests/cosim_smoke.sp 2>@1} output]
check::that ngspice_exit {$status == 0}
check::that smoke_ok {[regexp -line {^\s*smoke_ok\s*=\s*1(\.0+)?\s*$} $output]}
if {!$check::passed || $check::failed} {
    puts $output
}
check::done
