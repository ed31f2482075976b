# =============================================================================
# loop_whole.tcl   Whole DLL on transistors, resumed from held codes
# =============================================================================
# Every analog block on transistors and the controller through d_cosim,
# from held codes 50 ps long until lock has held for eight updates. It takes
# hours a corner, so it is run by make, not in CI.
# RATE (MHz, default 533) picks the clock. LOOP_PROGRESS, when set, names a
# file that receives the controller's update lines as they come.
# LOOP_CYCLES, when set, ends the run after that many input cycles, which
# times the CPU an input cycle without waiting for lock.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib loopfig.tcl]
source [file join $root benches lib deck.tcl]
source [file join $root benches lib loopdeck.tcl]

proc fail {message} {
    puts stderr "loop_whole.tcl: $message"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        fail "$name is not set; run it through signoff"
    }
}
set rate [expr {[info exists env(RATE)] ? $env(RATE) : 533}]
if {$rate ni {400 533}} {
    fail "RATE must be 400 or 533, not $rate"
}
set cycles {}
if {[info exists env(LOOP_CYCLES)] && $env(LOOP_CYCLES) ne {}} {
    set cycles $env(LOOP_CYCLES)
    if {![string is integer -strict $cycles] || $cycles < 20} {
        fail "LOOP_CYCLES must be a whole number of at least 20, not $cycles"
    }
}
set cosim [file join $root build cosim dll_cosim.so]
if {![file exists $cosim]} {
    fail "$cosim is missing; run make build"
}

set folder  $env(SIGNOFF_DIR)
set vdd     $env(SIGNOFF_VDD)
set half    [expr {$vdd / 2}]
set period  [expr {$rate == 533 ? 1.876e-9 : 2.5e-9}]
set offset  50e-12
set update  [expr {64 * $period}]
set edge    60e-12
set limit   [deck::step_limit $period]
set maxima  [list $limit [expr {0.8 * $limit}] [expr {0.64 * $limit}]]
set cpu     0

proc run_deck {path {progress {}} {runner deck::run_steps}} {
    global folder cpu
    if {[catch {$runner $path [file join $folder [file rootname [file tail $path]].log] $progress $::maxima} text]} {
        fail $text
    }
    if {[catch {loopfig::cpu_seconds $text} seconds]} {
        fail "$path: $seconds"
    }
    set cpu [expr {$cpu + $seconds}]
    return [list $text $seconds]
}

# -----------------------------------------------------------------------------
# Held codes from the unit table
# -----------------------------------------------------------------------------

set tableWidth 1.7e-9
set tableStop  [expr {0.2e-9 + $tableWidth + 2.6e-9}]

proc unit_table {name codes} {
    global folder vdd edge tableWidth tableStop
    set path [file join $folder $name.sp]
    loopdeck::unit_table $path "loop bench: unit table $name" $codes dly_unit {} $vdd $edge $tableWidth $tableStop {}
    set text [lindex [run_deck $path] 0]
    if {[catch {loopdeck::table_delays $text $codes} delays]} {
        fail "$delays (see $name.log)"
    }
    return $delays
}

if {[catch {loopdeck::held_code ::unit_table $period $offset} held]} {
    fail $held
}
lassign $held heldCoarse heldFine
set tableCpu $cpu

# -----------------------------------------------------------------------------
# Whole loop
# -----------------------------------------------------------------------------

if {[catch {loopdeck::preset_inputs [file join $root build cosim _obj_dir inputs.h]} presetTop]} {
    fail $presetTop
}
set saves {v(xcore.u1_in) v(xcore.line_out) v(lock) v(m_apply)}
set setup [dict create \
    title    "loop bench: whole DLL on transistors at $rate MHz from held codes" \
    ahead    {} \
    circuits {retime dll_core} \
    osdi     {} \
    cosim    $cosim \
    preset   $presetTop \
    coarse   $heldCoarse \
    fine     $heldFine \
    period   $period \
    edge     $edge \
    updates  40 \
    cycles   $cycles \
    wave     [file join $folder whole.txt] \
    saves    $saves]
lassign [loopdeck::cosim_deck $setup] text standbyOff
set path [file join $folder whole.sp]
set file [open $path w]
puts $file $text
close $file

set progress [expr {[info exists env(LOOP_PROGRESS)] ? $env(LOOP_PROGRESS) : ""}]
lassign [run_deck $path $progress deck::run_core] text wholeCpu

if {[catch {
    set updates [loopfig::updates $text]
    set columns [loopfig::read_table [file join $folder whole.txt]]
    set times   [dict get $columns time]
    set end     [lindex $times end]
    set simulated [expr {($end - 1e-9) / $period}]
    if {$simulated < 20} {
        error "the run ended after [format %.1f $simulated] input cycles"
    }
    # Rising-edge error after each update that the run reached, as in the
    # settling run: the last four line edges before the next code change
    set inputs  [loopfig::crossings $times [dict get $columns v(xcore.u1_in)] $half rise]
    set outputs [loopfig::crossings $times [dict get $columns v(xcore.line_out)] $half rise]
    set applies {}
    foreach instant [loopfig::crossings $times [dict get $columns v(m_apply)] $half rise] {
        if {$instant > $standbyOff} {
            lappend applies $instant
        }
    }
    set stepErrors [loopfig::update_errors $updates [list $heldCoarse $heldFine] \
        $applies [loopfig::edge_errors $inputs $outputs $period] $end]
} message]} {
    fail $message
}

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

puts "held_coarse = $heldCoarse"
puts "held_fine = $heldFine"
puts "updates = [llength $updates]"
puts "simulated_cycles = [format %.1f $simulated]"
puts "table_cpu_s = [format %.1f $tableCpu]"
puts "whole_cpu_s = [format %.1f $wholeCpu]"
puts "cpu_per_cycle_s = [format %.3f [expr {$wholeCpu / $simulated}]]"
set index 0
foreach value $stepErrors {
    puts "whole_update${index}_error_ps = [format %.2f [expr {$value * 1e12}]]"
    incr index
}
if {$cycles eq {}} {
    if {[catch {
        set errors {}
        foreach direction {rise fall} {
            set inputs  [loopfig::crossings $times [dict get $columns v(xcore.u1_in)] $half $direction]
            set outputs [loopfig::crossings $times [dict get $columns v(xcore.line_out)] $half $direction]
            lappend errors [loopfig::mean [loopfig::phase_errors $inputs $outputs $period [expr {$end - 8 * $update}] $end]]
        }
    } message]} {
        fail $message
    }
    puts "locked_updates = [loopfig::locked_updates $updates]"
    puts "phase_error_ps = [format %.2f [expr {[lindex $errors 0] * 1e12}]]"
    puts "phase_error_fall_ps = [format %.2f [expr {[lindex $errors 1] * 1e12}]]"
}
