# =============================================================================
# loop.tcl   DLL loop in the split form, from held codes
# =============================================================================
# The whole transistor core costs 20 to 25 s of CPU an input cycle and a
# resume takes about 1,000 cycles, so this bench splits the loop:
#   settle      the controller through d_cosim on a line fitted to this
#               corner's unit table (unit 1's input stage and unit 4's
#               output stage on transistors), retimes as XSPICE registers behind
#               their transistor clock stages, divider behavioural,
#               receivers, obufs and detector on transistors. From held
#               codes through standby exit until lock has held for eight
#               updates.
#   line        four transistor units with their retime clock loads, the
#               receivers, obufs and detector, at given codes.
#   transistor  the whole core on transistors for 31.5 input cycles at the
#               line pass's lock code and the codes on either side, which
#               give the core's own pair and the static phase error.
#   model       the behavioural loop's step response from the held code.
#   fixture     the unit bench's fixture at two codes against a line pass
#               there, before anything else.
# The settling run goes on in the background while the others run, so the
# bench takes two cores for most of its time.
# RATE (MHz, default 533) picks the clock. LOOP_PROGRESS, when set, names a
# file that receives the controller's update lines as they come.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib loopfig.tcl]
source [file join $root benches lib deck.tcl]
source [file join $root benches lib loopdeck.tcl]
source [file join $root benches lib unitfig.tcl]
source [file join $root benches lib unitdeck.tcl]

proc fail {message} {
    global settleStarted
    if {[info exists settleStarted]} {
        deck::stop $settleStarted
    }
    puts [format "process_cpu_s = %.1f" [deck::process_cpu]]
    flush stdout
    puts stderr "loop.tcl: $message"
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
set cosim       [file join $root build cosim dll_cosim.so]
set osdi        [file join $root build model dly_unit.osdi]
set modelScript [file join $root model dll_model.py]
foreach built [list $cosim $osdi $modelScript] {
    if {![file exists $built]} {
        fail "$built is missing; run make build"
    }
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
set cpu     [dict create]

# static_phase_error's limit, which a lock must meet to count as one at T
set lockLimit 20e-12
# updates in the static error window, as the lock rows count them
set windowUpdates 8

# Figures that could not be made; the bench prints the rest and exits 1
set missing {}

proc run_deck {part path maxima {progress {}} {runner deck::run_steps}} {
    global folder
    if {[catch {$runner $path [file join $folder [file rootname [file tail $path]].log] $progress $maxima} text]} {
        fail $text
    }
    return [count_cpu $part $path $text]
}

proc add_cpu {part seconds} {
    global cpu
    if {![dict exists $cpu $part]} {
        dict set cpu $part 0
    }
    dict set cpu $part [expr {[dict get $cpu $part] + $seconds}]
}

proc count_cpu {part path text} {
    if {[catch {loopfig::cpu_seconds $text} seconds]} {
        fail "$path: $seconds"
    }
    add_cpu $part $seconds
    return $text
}

proc code_key {coarse fine} {
    return "$coarse $fine"
}

# -----------------------------------------------------------------------------
# Line pass on transistors
# -----------------------------------------------------------------------------
# Four transistor units at given codes, with the receivers ahead, their
# retime clock loads, both obufs and the detector, and the divider and the
# slave retime's clock on the first receiver. One transient steps
# through the codes in rising order, so the detector comes to each code from
# a shorter line, as the transistor run comes to its held code: its latch
# keeps a little of its last decision. Each code holds for six input cycles;
# the first line edge after a change is left out, the next four are timed,
# and the detector is read a period after each reference edge that meets
# one of them. Every error measured goes into lineErrors, by code,
# and the skew at the detector's inputs (pd_d less pd_clk) into
# detectorSkews.

set lineErrors [dict create]
set detectorSkews [dict create]

proc line_pass {name codes {part line}} {
    global folder period edge half maxima lineErrors detectorSkews
    set lead    4
    set segment 6
    set codes   [lsort -unique [lmap code $codes {format "%02d %02d" {*}$code}]]
    set codes   [lmap code $codes {lmap value $code {scan $value %d}}]
    set cycles  [expr {$lead + [llength $codes] * $segment + 1}]
    set stop    [expr {1e-9 + $cycles * $period}]
    set path [file join $folder $name.sp]
    set file [open $path w]
    puts $file [deck::head "loop bench: line of four transistor units" {rt_clock} {} {klu}]
    puts $file [loopdeck::retime_clock]
    puts $file "Vdd vdd 0 {vdd}\nRck ck_source ck 50\nCpad_ck ck 0 200f"
    puts $file "Vck ck_source 0 pwl([join [deck::clock $period $edge 1e-9 $stop $stop $stop] { }])"
    puts $file "Xrx_ck ck ck_r vdd 0 ckrx\nXrx_line ck_r u1_in f0 f1 f2 f3 f4 vdd 0 ckrx_fine\nCw_ck_r ck_r 0 {cw_ck_fanout}"
    puts $file "* the first receiver's other loads: divider and the slave retime's clock"
    puts $file "Vrst rst_n 0 pwl(0 0 0.5n 0 0.56n {vdd})\nXdiv ck_r rst_n ctl_clk vdd 0 div8\nCw_ctl ctl_clk 0 {cw_ctl}"
    puts $file "Xrt5 ck_r clk_local5 vdd 0 retime_clock"
    set chain {u1_in u2_in u3_in u4_in line_out}
    for {set k 1} {$k <= 4} {incr k} {
        puts $file "Xu$k [lindex $chain [expr {$k - 1}]] [lindex $chain $k] tap$k [deck::code_nodes {}] vdd 0 dly_unit"
        puts $file "Cw_tap$k tap$k 0 {cw_tap}\nXrt$k tap$k clk_local$k vdd 0 retime_clock"
    }
    puts $file "Cw_u1_in u1_in 0 {cw_rx}"
    foreach node [lrange $chain 1 end] {
        puts $file "Cw_$node $node 0 {cw_link}"
    }
    puts $file "Xob_line line_out pd_d pd_db vdd 0 obuf"
    puts $file "* reference path and detector as in the core, with its wires"
    puts $file "Xrx_ref ck_r ref_in f0 f1 f2 f3 f4 vdd 0 ckrx_fine\nCw_ref ref_in 0 {cw_rx}"
    puts $file "Xob_ref ref_in pd_clk pd_clk_b vdd 0 obuf"
    puts $file "Cw_pdclk pd_clk 0 {cw_pd}\nCw_pdclkb pd_clk_b 0 {cw_pd}\nCw_pdd pd_d 0 {cw_pd}\nCw_pddb pd_db 0 {cw_pd}"
    puts $file "Xpd pd_clk pd_d pd_db pd_q vdd 0 pd\nCw_pdq pd_q 0 {cw_pdq}"
    # each code changes half a period before the first input edge of its turn
    set times {0}
    set levels [list [lindex $codes 0]]
    for {set k 1} {$k < [llength $codes]} {incr k} {
        set change [expr {1e-9 + ($lead + $k * $segment - 0.5) * $period}]
        lappend times $change [expr {$change + $edge}]
        lappend levels [lindex $codes [expr {$k - 1}]] [lindex $codes $k]
    }
    set position 0
    foreach node [deck::code_nodes {}] {
        set values {}
        foreach code $levels {
            lappend values [deck::level [lindex [deck::code_bits {*}$code] $position]]
        }
        puts $file [deck::pwl V$node $node $times $values]
        incr position
    }
    puts $file ".control\nset num_threads=1"
    puts $file "tran 10p [format %.6g $stop] 0 @MAXSTEP@"
    set k 0
    foreach code $codes {
        lassign $code coarse fine
        set base [expr {$lead + $k * $segment}]
        incr k
        for {set i 0} {$i < 4} {incr i} {
            set rise [expr {$base + 2 + $i}]
            puts $file "meas tran line_${coarse}_${fine}_$i trig v(u1_in) val=$half rise=$rise targ v(line_out) val=$half rise=$rise"
            # the reference edge one period later meets that line edge; its
            # decision is read a period later still, at the next reference
            # edge, because the detector's driver takes up to half a period
            # at ss
            puts $file "meas tran pd_${coarse}_${fine}_$i find v(pd_q) when v(ref_in)=$half rise=[expr {$rise + 2}]"
            puts $file "meas tran pdin_${coarse}_${fine}_$i trig v(pd_clk) val=$half rise=[expr {$rise + 1}] targ v(pd_d) val=$half rise=$rise"
        }
    }
    puts $file "rusage all\n.endc\n.end"
    close $file
    set text [run_deck $part $path $maxima]
    set decisions [dict create]
    foreach code $codes {
        lassign $code coarse fine
        if {[catch {loopfig::line_pass_code $text $coarse $fine $period 4} result]} {
            fail "$result (see $name.log)"
        }
        lassign $result lineError samples skew
        dict set lineErrors [code_key $coarse $fine] $lineError
        dict set detectorSkews [code_key $coarse $fine] $skew
        dict set decisions [code_key $coarse $fine] $samples
    }
    return $decisions
}

# Codes of a list that no line pass has measured yet
proc unmeasured {codes} {
    global lineErrors
    set found {}
    foreach code $codes {
        if {![dict exists $lineErrors [code_key {*}$code]] && $code ni $found} {
            lappend found $code
        }
    }
    return $found
}

# Fine codes of one coarse code from a dict keyed by code
proc by_fine {values coarse} {
    set found [dict create]
    dict for {code value} $values {
        if {[lindex $code 0] == $coarse} {
            dict set found [lindex $code 1] $value
        }
    }
    return $found
}

# -----------------------------------------------------------------------------
# Unit fixture against the transistor line
# -----------------------------------------------------------------------------
# The unit bench's fixture makes the unit tables of the unit bench and of
# the model, and the model judges every lock on four times its table. Four
# times the fixture's rising delay is held to the line pass at coarse 0,
# fine 0 and at coarse 1, fine 16, near the lock codes. It runs first,
# because at ss, 125 C four units at the minimum are longer than T and the
# bench stops at the held code. Its line errors stay out of lineErrors,
# which holds the search's codes.

set fixtureCodes {{0 0} {1 16}}
set body {}
foreach code $fixtureCodes {
    lappend body {*}[unitdeck::run_lines delay {*}$code $vdd 6.0]
}
lappend body "rusage all"
set fixturePath [file join $folder fixture_table.sp]
if {[catch {
    set file [open $fixturePath w]
    puts $file [unitdeck::deck [unitdeck::circuit "* loop bench: unit fixture at the shared codes"] $body]
    close $file
    set text [deck::run $fixturePath [file join $folder fixture_table.log]]
    set fixtureTable [unitfig::parse_delays $text delay]
} message]} {
    fail "unit fixture: $message"
}
count_cpu fixture $fixturePath $text
line_pass line_fixture $fixtureCodes fixture
set fixtureUnits [dict create]
set fixtureLines [dict create]
foreach code $fixtureCodes {
    set key [code_key {*}$code]
    if {![dict exists $fixtureTable [join $code ,]] || ![dict exists $lineErrors $key]} {
        fail "no fixture or line delay at coarse [lindex $code 0], fine [lindex $code 1]"
    }
    dict set fixtureUnits $code [expr {[lindex [dict get $fixtureTable [join $code ,]] 0] * 1e-12}]
    dict set fixtureLines $code [expr {[dict get $lineErrors $key] + $period}]
}
set lineErrors [dict create]
set detectorSkews [dict create]
if {[catch {loopfig::fixture_line $fixtureLines $fixtureUnits $fixtureCodes} fixtureFigure]} {
    fail "fixture against the line: $fixtureFigure"
}
lassign $fixtureFigure fixtureWorst fixtureEach
foreach code $fixtureCodes {
    lassign $code coarse fine
    puts [format "fixture_c%d_f%d_rise_ps = %.2f" $coarse $fine [expr {[dict get $fixtureUnits $code] * 1e12}]]
    puts [format "fixture_line_c%d_f%d_rise_ps = %.2f" $coarse $fine [expr {[dict get $fixtureLines $code] * 1e12}]]
    puts [format "fixture_line_c%d_f%d_difference_ps = %.2f" $coarse $fine [expr {[dict get $fixtureEach $code] * 1e12}]]
}
puts [format "fixture_line_difference_ps = %.2f" [expr {$fixtureWorst * 1e12}]]
puts [format "fixture_line_cpu_s = %.1f" [dict get $cpu fixture]]
flush stdout

# -----------------------------------------------------------------------------
# Unit table on transistors and the held codes
# -----------------------------------------------------------------------------
# The rising edge, which the detector compares, makes the table. The held
# code puts four table units 50 ps longer than the period.

proc unit_table {name codes {dut dly_unit} {extra {}} {probe {}}} {
    global folder vdd edge osdi maxima
    set path [file join $folder $name.sp]
    lassign [loopdeck::table_pulse $codes] width stop
    loopdeck::unit_table $path "loop bench: unit table $name" $codes $dut $extra $vdd $edge $width $stop \
        [expr {$dut eq "dly_unit" ? {} : $osdi}] $probe
    set text [run_deck table $path $maxima]
    if {[catch {loopdeck::table_delays $text $codes} delays]} {
        fail "$delays (see $name.log)"
    }
    if {$probe ne {}} {
        if {[catch {loopdeck::probe_delay $text $codes} drive]} {
            fail "$drive (see $name.log)"
        }
        dict set delays drive $drive
    }
    return $delays
}

# A line longer than T at its shortest code is the unit's figure, not a
# failed simulation: the bench stops there with the figures it has, the
# fixture's comparison among them, and exits 0, so signoff judges those and
# lists every row of the loop as not measured.
if {[catch {
    lassign [loopdeck::held_code ::unit_table $period $offset] heldCoarse heldFine nearby delays
    set table [loopdeck::range_table $delays $nearby]
    lassign [loopfig::fit_local $table $heldCoarse] fitD0 fitS
} message]} {
    if {[string match "*so no code locks at one period*" $message]} {
        puts [format "process_cpu_s = %.1f" [deck::process_cpu]]
        flush stdout
        puts stderr "loop.tcl: $message; the loop's own figures are not measured"
        exit 0
    }
    fail $message
}

# Fine bits of the held coarse code, single and in runs
set bitCodes {}
foreach fine {1 2 4 8 16 3 7 15} {
    lappend bitCodes $heldCoarse $fine
}
set fineDelays [unit_table unit_fine $bitCodes]
set fineTable [dict create 0 [dict get $delays rise,$heldCoarse,0] 31 [dict get $delays rise,$heldCoarse,31]]
foreach {coarse fine} $bitCodes {
    dict set fineTable $fine [dict get $fineDelays rise,$coarse,$fine]
}
if {[catch {loopfig::bit_weights $fineTable} fitted]} {
    fail "fine bits at coarse $heldCoarse: $fitted"
}
lassign $fitted bitWeights bitResidual

# -----------------------------------------------------------------------------
# Fitted unit
# -----------------------------------------------------------------------------
# The stand-in takes d0 + c s + the weights of the fine bits that are set,
# fitted where the loop works, then run in the table's own bench at the
# same step limit and corrected for cell 0, the output stage and the step. ngspice
# cuts trtol from 7 to 1 wherever an XSPICE device is present, as in the
# settling run, and the stand-in's delay moves with it (a line about 9 ps
# shorter at trtol 7 and the 10 ps step), so the stand-in is fitted under
# trtol 1 too.

set fitCodes {}
foreach coarse [list [expr {$heldCoarse - 1}] $heldCoarse [expr {$heldCoarse + 1}]] {
    if {[dict exists $table $coarse]} {
        lappend fitCodes $coarse 0
    }
}
lappend fitCodes $heldCoarse 31
set params [list $fitD0 $fitS $bitWeights]
for {set round 1} {$round <= 2} {incr round} {
    set standin [unit_table fitted_$round $fitCodes fitted_unit \
        [list [loopdeck::fitted_unit fitted_unit {*}$params] ".option trtol=1"] line_out]
    if {[catch {
        set measured [loopdeck::range_table $standin [lsort -integer -unique [lmap {c f} $fitCodes {set c}]]]
        set params [loopfig::refit $table $measured $params $heldCoarse]
    } message]} {
        fail $message
    }
}
set fitMiss [expr {[dict get $standin rise,$heldCoarse,0] - [dict get $delays rise,$heldCoarse,0]}]
set driveDelay [dict get $standin drive]
lassign $params unitD0 unitS unitWeights
puts "loop bench: $rate MHz, held codes coarse $heldCoarse fine $heldFine; stand-in d0 [format %.1f [expr {$unitD0 * 1e12}]] ps,\
      s [format %.2f [expr {$unitS * 1e12}]] ps, weights [join [lmap w $unitWeights {format %.2f [expr {$w * 1e12}]}] { }] ps"

# -----------------------------------------------------------------------------
# Retime clock to code on transistors
# -----------------------------------------------------------------------------
# One retime block, clocked from a unit's tap stage. The code is sampled with
# apply at edge 1 and loaded at edge 2, then inverted and loaded at edge 5,
# where both directions are timed from the local clock at the flops.

set rtStart 0.5e-9
set rtPath [file join $folder retime_clock.sp]
set file [open $rtPath w]
puts $file [deck::head "loop bench: retime clock to code" {retime dly_fine} {} {klu}]
puts $file "Vdd vdd 0 {vdd}"
puts $file "Vsrc src 0 pulse(0 {vdd} [format %.6g $rtStart] $edge $edge [format %.6g [expr {$period / 2 - $edge}]] [format %.6g $period])"
puts $file "Xout src stage_out tap 0 0 0 0 0 vdd 0 dly_fine\nCout stage_out 0 10f\nCwtap tap 0 {cw_tap}"
set pattern {1 0 1 0 1 0 1 0 1 0 1 0 1 0 0 1}
set flip [expr {$rtStart + 2.5 * $period}]
for {set k 0} {$k < 16} {incr k} {
    set bit [lindex $pattern $k]
    puts $file [deck::pwl Vd$k d$k [list 0 $flip [expr {$flip + $edge}]] [list [deck::level $bit] [deck::level $bit] [deck::level [expr {!$bit}]]]]
    puts $file "Cq$k q$k 0 [expr {$k < 11 ? {5f} : [lindex {1.5f 2.5f 4.5f 8.5f 16.5f} [expr {$k - 11}]]}]"
}
set applyTimes {}
set applyLevels {}
foreach cycle {0 3} {
    set open [expr {$rtStart + ($cycle + 0.3) * $period}]
    set close [expr {$open + $period}]
    lappend applyTimes $open [expr {$open + $edge}] $close [expr {$close + $edge}]
    lappend applyLevels 0 {{vdd}} {{vdd}} 0
}
puts $file [deck::pwl Vapply apply [concat 0 $applyTimes] [concat 0 $applyLevels]]
puts $file [deck::pwl Vrst rst_n [list 0 0.2e-9 [expr {0.2e-9 + $edge}]] {0 0 {{vdd}}}]
set bits {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}
puts $file "Xrt [join [lmap k $bits {set x d$k}] { }] apply vdd tap rst_n [join [lmap k $bits {set x q$k}] { }] clk_local enable vdd 0 retime"
puts $file ".control\nset num_threads=1"
puts $file "tran 10p [format %.6g [expr {$rtStart + 6.5 * $period}]] 0 @MAXSTEP@"
set window [format %.6g [expr {$rtStart + 4.7 * $period}]]
foreach {name bit direction} {rise_t q1 rise rise_f q14 rise fall_t q0 fall fall_f q15 fall} {
    puts $file "meas tran $name trig v(clk_local) val=$half td=$window rise=1 targ v($bit) val=$half td=$window $direction=1"
}
puts $file "rusage all\n.endc\n.end"
close $file
set text [run_deck retime $rtPath $maxima]
set clockToQ [dict create]
foreach name {rise_t rise_f fall_t fall_f} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value] || $value <= 0} {
        fail "no retime clock to code $name (see retime_clock.log)"
    }
    dict set clockToQ $name $value
}
set retimeRise [expr {max([dict get $clockToQ rise_t], [dict get $clockToQ rise_f])}]
set retimeFall [expr {max([dict get $clockToQ fall_t], [dict get $clockToQ fall_f])}]

# -----------------------------------------------------------------------------
# Settling run
# -----------------------------------------------------------------------------

if {[catch {loopdeck::preset_inputs [file join $root build cosim _obj_dir inputs.h]} presetTop]} {
    fail $presetTop
}
if {[catch {loopdeck::settle_core [file join $root circuits dll_core.sp]} settleCore]} {
    fail $settleCore
}
set ports {xcore.u1_in xcore.u2_in xcore.u3_in xcore.u4_in xcore.line_out}
set saves [concat [lmap node $ports {set x v($node)}] {v(lock) v(m_apply)}]
set setup [dict create \
    title    "loop bench: settling run at $rate MHz from held codes" \
    ahead    [list \
        "* Stand-ins come ahead of the netlist, so that ngspice keeps them and" \
        "* ignores the later definitions of the same blocks." \
        [loopdeck::settle_units $unitD0 $unitS $unitWeights $driveDelay] \
        [loopdeck::retime_clock] \
        [loopdeck::fitted_retime $retimeRise $retimeFall] \
        ".include [file join $root model retime.sp]" \
        ".include [file join $root model div8.sp]" \
        $settleCore] \
    circuits {dly_cell0 dly_fine rt_clock} \
    core     settle_core \
    osdi     $osdi \
    cosim    $cosim \
    preset   $presetTop \
    coarse   $heldCoarse \
    fine     $heldFine \
    period   $period \
    edge     $edge \
    updates  40 \
    cycles   {} \
    wave     [file join $folder settle.txt] \
    saves    $saves]
lassign [loopdeck::cosim_deck $setup] text standbyOff
set settlePath [file join $folder settle.sp]
set file [open $settlePath w]
puts $file $text
close $file

# The settling run goes on in the background while the line passes, the
# model and the transistor run take the foreground; its figures are read
# after them.
set progress [expr {[info exists env(LOOP_PROGRESS)] ? $env(LOOP_PROGRESS) : ""}]
if {[catch {deck::start_steps $settlePath [file join $folder settle.log] $progress $maxima} settleRun]} {
    fail $settleRun
}
set settleStarted [lindex $settleRun 0]

# The first pass takes the held code, where the model starts, and the fine
# codes around the code that puts four table units at T: the held code less
# the 50 ps offset in table LSBs. A wider second pass runs every code again
# if the detector's decision does not flip between two of them.
set lockCoarse $heldCoarse
set tableLsb [expr {([dict get $delays rise,$heldCoarse,31] - [dict get $delays rise,$heldCoarse,0]) / 31.0}]
set lockFine [expr {min(31, max(0, $heldFine - int(round($offset / (4 * $tableLsb)))))}]
set low  [expr {max(0, $lockFine - 3)}]
set high [expr {min(31, max($lockFine + 3, $heldFine))}]
set codes {}
for {set fine $low} {$fine <= $high} {incr fine} {
    lappend codes [list $lockCoarse $fine]
}
set decisions [line_pass line_1 $codes]
set startError [dict get $lineErrors [code_key $heldCoarse $heldFine]]

# -----------------------------------------------------------------------------
# Model from the transistor line's error at the held code
# -----------------------------------------------------------------------------
# The model's block measurements run beside the settling run. Its approach,
# from the held code to its first reversal, is then measured on the
# transistor line at every code it visits.

set modelText {}
set status [catch {exec python3 $modelScript step --rate $rate --coarse $heldCoarse --fine $heldFine \
    --error-ps [format %.2f [expr {$startError * 1e12}]] 2>@1} modelText]
set file [open [file join $folder model_step.log] w]
puts $file $modelText
close $file
# A model whose own lock check fails gives no model figures; the transistor
# figures are still made and printed, and the bench exits 0 with the
# model's rows left without a figure. Any other model failure stops the
# bench.
set modelFailure {}
if {$status} {
    set reason "model run failed (see model_step.log): [lindex [split [string trim $modelText] \n] end]"
    if {![regexp -line {^dll_model: step_\d+: lock at .* from T, outside \+-\d+ ps$} $modelText]} {
        fail $reason
    }
    set modelFailure $reason
}
set modelCpu 0.0
# the model prints each part's CPU, and may print their total as well
foreach {- part value} [regexp -all -inline -line {^cpu_(\w+)_s\s*=\s*(\S+)\s*$} $modelText] {
    if {$part eq "total"} {
        continue
    }
    if {![string is double -strict $value]} {
        fail "garbled model CPU line: $value"
    }
    set modelCpu [expr {$modelCpu + $value}]
}
if {$modelCpu <= 0} {
    fail "the model printed no CPU time (see model_step.log)"
}
add_cpu model $modelCpu
set approachCodes {}
if {$modelFailure eq {} && [catch {
    lassign [loopfig::model_steps $modelText] modelErrors modelLock modelCodes
    set approachCodes [loopfig::approach_codes $modelErrors $modelCodes]
    if {[lindex $modelCodes 0] ne [list $heldCoarse $heldFine]} {
        error "the model's update 0 is at code [lindex $modelCodes 0], not at the held code"
    }
} message]} {
    fail "model step: $message"
}
set extra [unmeasured $approachCodes]
if {[llength $extra]} {
    line_pass line_model $extra
}

# -----------------------------------------------------------------------------
# Pair of fine codes across the detector's decision
# -----------------------------------------------------------------------------
# The pair of adjacent fine codes on either side of the line pass's decision
# point (more delay asked at one, less at the next). Its code nearer T
# starts the whole-core run, which finds the core's own pair around it.

set found [catch {loopfig::decision_straddle [by_fine $decisions $lockCoarse] [by_fine $lineErrors $lockCoarse] $half} pair]
if {$found} {
    set codes {}
    for {set fine [expr {max(0, $low - 6)}]} {$fine <= min(31, $high + 6)} {incr fine} {
        lappend codes [list $lockCoarse $fine]
    }
    set decisions [line_pass line_2 $codes]
    if {[catch {loopfig::decision_straddle [by_fine $decisions $lockCoarse] [by_fine $lineErrors $lockCoarse] $half} pair]} {
        fail "line pass at coarse $lockCoarse: $pair"
    }
}
lassign $pair shortFine longFine heldFineT
# -----------------------------------------------------------------------------
# Transistor run: the whole core around the lock point
# -----------------------------------------------------------------------------
# Codes and apply follow the controller's protocol: a code and its apply
# change together and apply stays high for one controller cycle. The code
# of the line pass's pair nearer T loads after reset, the code above it at
# cycle 11 and the code below it at cycle 21, so the core's own detector
# shows on which adjacent pair it changes its decision. Five detector
# samples and six line edges are taken at each code. A start from the
# operating point with the code set in the retime flops was tried and saved
# nothing: the node sets cost gmin stepping, and the units lost line edges
# for the first four cycles.

set runFines [list $heldFineT [expr {$heldFineT + 1}] [expr {$heldFineT - 1}]]
if {$heldFineT < 1 || $heldFineT > 30} {
    fail "the lock code's fine $heldFineT has no neighbour on one side at coarse $lockCoarse"
}
set stepDelays [unit_table step_table [list $lockCoarse $heldFineT $lockCoarse [expr {$heldFineT + 1}]]]
set tableStep [expr {[dict get $stepDelays rise,$lockCoarse,[expr {$heldFineT + 1}]] - [dict get $stepDelays rise,$lockCoarse,$heldFineT]}]

set trStart [expr {1e-9}]
set trReset [expr {$trStart + 0.8 * $period}]
set segment 10
set trEnd   [expr {$trStart + (1.5 + [llength $runFines] * $segment) * $period}]
set windows {}
set changes {}
for {set k 0} {$k < [llength $runFines]} {incr k} {
    set change [expr {$trStart + (1.3 + $k * $segment) * $period}]
    lappend changes $change
    set from [expr {$change + 3.7 * $period}]
    set to   [expr {$change + ($segment - 0.3) * $period}]
    lappend windows [list $from $to]
}

set trPath [file join $folder transistor.sp]
set file [open $trPath w]
puts $file [deck::head "loop bench: whole core on transistors at $rate MHz" {retime dll_core} {} {klu}]
puts $file [deck::core_sources]
puts $file "Vdqs dqs_source 0 0\nCpd_q pd_q 0 {cw_pdq}\nCctl ctl_clk 0 {cw_ctl}"
puts $file "Vck ck_source 0 pwl([join [deck::clock $period $edge $trStart $trEnd $trEnd $trEnd] { }])"
puts $file [deck::pwl Vrst rst_n [list 0 $trReset [expr {$trReset + $edge}]] {0 0 {{vdd}}}]
set heldBits [deck::code_bits $lockCoarse $heldFineT]
set position 0
foreach node [concat [deck::code_nodes m] [deck::code_nodes s]] {
    set times {0}
    set levels {0}
    set last 0
    foreach change $changes fine $runFines {
        set bits [expr {$position < 16 ? [deck::code_bits $lockCoarse $fine] : $heldBits}]
        set level [deck::level [lindex $bits [expr {$position % 16}]]]
        lappend times $change [expr {$change + $edge}]
        lappend levels $last $level
        set last $level
    }
    puts $file [deck::pwl V$node $node $times $levels]
    incr position
}
lassign [deck::apply_pulses $changes $period $edge] times levels
puts $file [deck::pwl Vm_apply m_apply $times $levels]
puts $file [deck::pwl Vs_apply s_apply [list 0 [lindex $changes 0] [expr {[lindex $changes 0] + $edge}]] {0 0 {{vdd}}}]
puts $file "Xcore ck dqs dqs90 rst_n upd_ok ctl_clk pd_q [deck::code_nodes m] m_apply [deck::code_nodes s] s_apply vdd 0 dll_core"
set vectors {v(xcore.u1_in) v(xcore.u2_in) v(xcore.u3_in) v(xcore.u4_in) v(xcore.line_out) v(pd_q) v(ctl_clk) v(xcore.ref_in)}
puts $file ".control"
puts $file "set num_threads=1"
puts $file "save [join $vectors { }]"
puts $file "tran 10p [format %.6g $trEnd] 0 @MAXSTEP@"
puts $file "set wr_singlescale\nset wr_vecnames"
puts $file "wrdata [file join $folder transistor.txt] [join $vectors { }]"
puts $file "rusage all"
puts $file ".endc\n.end"
close $file

set text [run_deck transistor $trPath $maxima {} deck::run_core]
if {[catch {
    set columns [loopfig::read_table [file join $folder transistor.txt]]
    set times   [dict get $columns time]

    # line errors at each code, both edges
    set coreErrors [dict create]
    set coreFallErrors [dict create]
    foreach direction {rise fall} {
        set edges [lmap node $ports {loopfig::crossings $times [dict get $columns v($node)] $half $direction}]
        foreach fine $runFines window $windows {
            set value [loopfig::mean [loopfig::pair_values [loopfig::chain_errors $edges $period {*}$window]]]
            dict set [expr {$direction eq "rise" ? "coreErrors" : "coreFallErrors"}] $fine $value
        }
    }

    # each unit's own step from the held code to the one above, rising edges
    set unitSteps {}
    for {set k 0} {$k < 4} {incr k} {
        set in  [loopfig::crossings $times [dict get $columns v([lindex $ports $k])] $half rise]
        set out [loopfig::crossings $times [dict get $columns v([lindex $ports [expr {$k + 1}]])] $half rise]
        set unitHeld  [loopfig::mean [loopfig::unit_delays $in $out {*}[lindex $windows 0]]]
        set unitAbove [loopfig::mean [loopfig::unit_delays $in $out {*}[lindex $windows 1]]]
        lappend unitSteps [expr {$unitAbove - $unitHeld}]
    }
    set stepError [loopfig::step_error_pct $unitSteps [lrepeat 4 $tableStep]]

    # the decision on each reference edge of the window, read at the next
    # one; the window starts half a period late, so that every line edge that
    # meets a reference edge in it has passed all four units at the new code
    set references [loopfig::crossings $times [dict get $columns v(xcore.ref_in)] $half rise]
    set coreSamples [dict create]
    foreach fine $runFines window $windows {
        lassign $window from to
        set instants {}
        foreach reference $references {
            if {$reference > $from + $period / 2 && $reference < $to} {
                lappend instants [expr {$reference + $period}]
            }
        }
        dict set coreSamples $fine [loopfig::samples $times [dict get $columns v(pd_q)] $instants]
    }

    # the core's own pair: more delay asked at the shorter code, less at the
    # longer, and its right samples on the poorer side
    lassign [loopfig::decision_straddle $coreSamples $coreErrors $half] coreLow coreHigh
    set lowRight  [loopfig::right_samples [dict get $coreSamples $coreLow] $half more]
    set highRight [loopfig::right_samples [dict get $coreSamples $coreHigh] $half less]
    set sideSamples [expr {min($lowRight, $highRight)}]
    set phaseCore [loopfig::pair_mean $coreErrors $coreLow $coreHigh]

    set dividerEdges [loopfig::crossings $times [dict get $columns v(ctl_clk)] $half rise]
    if {[llength $dividerEdges] < 2} {
        error "the divider gave [llength $dividerEdges] edges"
    }
    set ratio [expr {([lindex $dividerEdges end] - [lindex $dividerEdges 0]) / (([llength $dividerEdges] - 1) * $period)}]
} message]} {
    fail "transistor run: $message"
}
set heldError [dict get $coreErrors $heldFineT]
if {abs($heldError) > $lockLimit} {
    puts stderr "loop.tcl: the transistor line at its lock code is [format %.1f [expr {$heldError * 1e12}]] ps from one period"
}

# Static phase error on the core's own pair: the whole core's line error
# there, and beside it the line pass's error and detector skew at the same
# codes.
set extra [unmeasured [list [list $lockCoarse $coreLow] [list $lockCoarse $coreHigh]]]
if {[llength $extra]} {
    line_pass line_core $extra
}
if {[catch {
    set phaseLine [loopfig::pair_mean [by_fine $lineErrors $lockCoarse] $coreLow $coreHigh]
    set phaseSkew [loopfig::pair_mean [by_fine $detectorSkews $lockCoarse] $coreLow $coreHigh]
} message]} {
    fail "static phase error at coarse $lockCoarse: $message"
}

# -----------------------------------------------------------------------------
# Settling run's figures
# -----------------------------------------------------------------------------
# Errors are the line's true delay less T, each edge followed through the
# four unit ports. The lock counts only at one period (loopfig::lock_verdict).

set failed [catch {deck::finish_steps $settleRun} text]
unset settleStarted
if {$failed} {
    fail $text
}
count_cpu settle $settlePath $text
if {[catch {
    set updates [loopfig::updates $text]
    set columns [loopfig::read_table [file join $folder settle.txt]]
    set times   [dict get $columns time]
    set end     [lindex $times end]
    set edges   [lmap node $ports {loopfig::crossings $times [dict get $columns v($node)] $half rise}]
    set pairs   [loopfig::chain_errors $edges $period [expr {$standbyOff - 20 * $period}] $end]
    set before  [loopfig::mean [loopfig::pair_values [loopfig::chain_errors $edges $period [expr {$standbyOff - 20 * $period}] $standbyOff]]]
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
if {[catch {loopfig::run_lock $columns $ports $half $period [expr {$end - $windowUpdates * $update}] $end $updates $lockLimit} lockFigure]} {
    fail $lockFigure
}
lassign $lockFigure lockedUpdates lockReason lockedLine
if {$lockReason ne {}} {
    puts stderr "loop.tcl: settling run not locked at one period: $lockReason"
}

# Settling run's window: the last eight updates after the last carry, each
# code's transistor line error weighted by its share of the window. Codes
# that no line pass has met yet are measured now. It shows where the
# stand-in loop settled against the core's own pair.
set windowCodes {}
if {[catch {loopfig::lock_window $updates [list $heldCoarse $heldFine] $windowUpdates} windowCodes]} {
    lappend missing "settle_window_error_ps: $windowCodes"
    set windowCodes {}
} else {
    set extra [unmeasured $windowCodes]
    if {[llength $extra]} {
        line_pass line_window $extra
    }
    if {[catch {loopfig::code_mean $windowCodes $lineErrors} windowError]} {
        lappend missing "settle_window_error_ps: $windowError"
        set windowCodes {}
    }
}

# -----------------------------------------------------------------------------
# Model against the transistor line
# -----------------------------------------------------------------------------

if {$modelFailure eq {}} {
    if {[catch {loopfig::model_agreement $modelErrors $modelCodes $lineErrors $offset} agreement]} {
        fail "model comparison: $agreement"
    }
    lassign $agreement modelError modelCompared
    if {[catch {loopfig::model_fine_step $modelText $heldFineT [expr {$heldFineT + 1}]} modelStep]} {
        fail "model step: $modelStep"
    }
}

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

proc ps {value {digits 2}} {
    return [format %.${digits}f [expr {$value * 1e12}]]
}

puts "held_coarse = $heldCoarse"
puts "held_fine = $heldFine"
puts "unit_d0_ps = [ps $unitD0]"
puts "unit_step_ps = [ps $unitS]"
puts "unit_lsb_ps = [ps [expr {[tcl::mathop::+ {*}$unitWeights] / 31.0}] 3]"
foreach weight $unitWeights bit {0 1 2 3 4} {
    puts "unit_weight${bit}_ps = [ps $weight 3]"
}
puts "unit_fine_residual_ps = [ps $bitResidual 3]"
puts "unit_fit_miss_ps = [ps $fitMiss]"
puts "unit_drive_ps = [ps $driveDelay]"
puts "retime_rise_ps = [ps $retimeRise 1]"
puts "retime_fall_ps = [ps $retimeFall 1]"
puts "start_error_ps = [ps $before]"
puts "updates = [llength $updates]"
puts "locked_updates = $lockedUpdates"
if {$lockedLine ne {}} {
    puts "settle_line_delay_ps = [ps [expr {$period + $lockedLine}]]"
    puts "settle_line_error_ps = [ps $lockedLine]"
}
puts "phase_error_ps = [ps $phaseCore]"
puts "phase_error_line_ps = [ps $phaseLine]"
puts "phase_error_detector_ps = [ps $phaseSkew]"
puts "phase_error_fine_low = $coreLow"
puts "phase_error_fine_high = $coreHigh"
puts "line_pass_fine_low = $shortFine"
puts "line_pass_fine_high = $longFine"
if {[llength $windowCodes]} {
    puts "settle_window_error_ps = [ps $windowError]"
    puts "settle_window_standin_ps = [ps [loopfig::mean [lrange $stepErrors end-[expr {$windowUpdates - 1}] end]]]"
    set shares [dict create]
    foreach code $windowCodes {
        dict incr shares [join $code { }]
    }
    dict for {code count} $shares {
        lassign $code coarse fine
        puts "window_c${coarse}_f${fine}_updates = $count"
    }
}
set index 0
foreach value $stepErrors {
    puts "settle_update${index}_error_ps = [ps $value]"
    incr index
}
if {[catch {loopfig::lock_code $updates $windowUpdates} lockCode]} {
    lappend missing "lock code: $lockCode"
} else {
    puts "lock_coarse = [lindex $lockCode 0]"
    puts "lock_fine = [lindex $lockCode 1]"
}
puts "line_pass_fine = $lockFine"
puts "line_start_error_ps = [ps $startError]"
foreach key [lsort -dictionary [dict keys $lineErrors]] {
    lassign $key coarse fine
    puts "line_c${coarse}_f${fine}_error_ps = [ps [dict get $lineErrors $key]]"
    puts "line_c${coarse}_f${fine}_detector_ps = [ps [dict get $detectorSkews $key]]"
}
dict for {key samples} $decisions {
    lassign $key coarse fine
    set high 0
    foreach sample $samples {
        incr high [expr {$sample > $half}]
    }
    puts "line_c${coarse}_f${fine}_more_samples = $high"
}
puts "transistor_fine = $heldFineT"
puts "transistor_line_delay_ps = [ps [expr {$period + $heldError}]]"
puts "transistor_lock_error_ps = [ps $heldError]"
puts "transistor_lock_error_fall_ps = [ps [dict get $coreFallErrors $heldFineT]]"
foreach fine [lsort -integer $runFines] {
    puts "transistor_f${fine}_error_ps = [ps [dict get $coreErrors $fine]]"
    puts "transistor_f${fine}_fall_error_ps = [ps [dict get $coreFallErrors $fine]]"
    set high 0
    foreach sample [dict get $coreSamples $fine] {
        incr high [expr {$sample > $half}]
    }
    puts "transistor_f${fine}_more_samples = $high"
    puts "transistor_f${fine}_samples = [llength [dict get $coreSamples $fine]]"
}
puts "transistor_line_step_ps = [ps [expr {[dict get $coreErrors [expr {$heldFineT + 1}]] - $heldError}]]"
foreach step $unitSteps k {1 2 3 4} {
    puts "transistor_unit${k}_step_ps = [ps $step 3]"
}
puts "table_step_ps = [ps $tableStep 3]"
puts "transistor_step_error_pct = [format %.1f $stepError]"
puts "transistor_side_samples = $sideSamples"
puts "transistor_divide_ratio = [format %.4f $ratio]"
if {$modelFailure eq {}} {
    puts "model_error_pct = [format %.2f $modelError]"
    puts "model_compared_updates = $modelCompared"
    set index 0
    foreach value $modelErrors code $modelCodes {
        if {$index >= $modelCompared} {
            break
        }
        puts "model_update${index}_error_ps = [ps $value]"
        puts "model_update${index}_line_error_ps = [ps [dict get $lineErrors [join $code { }]]]"
        incr index
    }
    puts "model_lock_update = $modelLock"
    puts "model_step_ps = [ps [expr {abs($modelStep)}]]"
}
puts "transistor_one_step_ps = [ps [expr {abs([dict get $coreErrors [expr {$heldFineT + 1}]] - $heldError)}]]"
puts "settle_simulated_ns = [format %.1f [expr {$end * 1e9}]]"
set total 0
# the fixture's CPU was printed with its figure
dict for {part seconds} $cpu {
    if {$part ne "fixture"} {
        puts "${part}_cpu_s = [format %.1f $seconds]"
    }
    set total [expr {$total + $seconds}]
}
puts "bench_cpu_s = [format %.1f $total]"
# whole bench, ngspice runs and the model included
puts [format "process_cpu_s = %.1f" [deck::process_cpu]]

if {[llength $missing]} {
    foreach reason $missing {
        puts stderr "loop.tcl: $reason"
    }
    exit 1
}
if {$modelFailure ne {}} {
    puts stderr "loop.tcl: $modelFailure; the model's figures are not printed"
}
