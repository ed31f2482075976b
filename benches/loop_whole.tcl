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
# static_phase_error's limit, which a lock must meet to count as one at T
set lockLimit 20e-12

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

proc unit_table {name codes} {
    global folder vdd edge
    set path [file join $folder $name.sp]
    lassign [loopdeck::table_pulse $codes] width stop
    loopdeck::unit_table $path "loop bench: unit table $name" $codes dly_unit {} $vdd $edge $width $stop {}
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
set ports {xcore.u1_in xcore.u2_in xcore.u3_in xcore.u4_in xcore.line_out}
set saves [concat [lmap node $ports {set x v($node)}] {v(lock) v(m_apply)}]
set setup [dict create \
    title    "loop bench: whole DLL on transistors at $rate MHz from held codes" \
    ahead    {} \
    circuits {retime dll_core} \
    core     dll_core \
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
    if {$simulated < 20 - 1e-3} {
        error "the run ended after [format %.1f $simulated] input cycles"
    }
    # Rising-edge error after each update that the run reached, as in the
    # settling run: the last four line edges before the next code change,
    # each followed through the four unit ports from the end of reset
    set edges [lmap node $ports {loopfig::crossings $times [dict get $columns v($node)] $half rise}]
    set pairs [loopfig::chain_errors $edges $period [expr {1e-9 + 12 * $period}] $end]
    set applies {}
    foreach instant [loopfig::crossings $times [dict get $columns v(m_apply)] $half rise] {
        if {$instant > $standbyOff} {
            lappend applies $instant
        }
    }
    set stepErrors [loopfig::update_errors $updates [list $heldCoarse $heldFine] $applies $pairs $end]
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
# The lock counts only at one period
if {$cycles eq {}} {
    if {[catch {
        set from [expr {$end - 8 * $update}]
        lassign [loopfig::run_lock $columns $ports $half $period $from $end $updates $lockLimit] lockedUpdates reason lineError
        set edges [lmap node $ports {loopfig::crossings $times [dict get $columns v($node)] $half fall}]
        set fallError [loopfig::mean [loopfig::pair_values [loopfig::chain_errors $edges $period $from $end]]]
        if {$lineError eq {}} {
            error "no line edge in the last eight updates"
        }
    } message]} {
        fail $message
    }
    if {$reason ne {}} {
        puts stderr "loop_whole.tcl: not locked at one period: $reason"
    }
    puts "locked_updates = $lockedUpdates"
    puts "line_delay_ps = [format %.2f [expr {($period + $lineError) * 1e12}]]"
    puts "phase_error_ps = [format %.2f [expr {$lineError * 1e12}]]"
    puts "phase_error_fall_ps = [format %.2f [expr {$fallError * 1e12}]]"
}
