# =============================================================================
# dly_unit.tcl   Delay unit layout, Magic batch script
# =============================================================================
# Run from build/layout with Magic's sky130A technology. Devices come from the
# kit's generators; the wiring below is drawn by coordinates in um.

snap internal

# -----------------------------------------------------------------------------
# Drawing primitives
# -----------------------------------------------------------------------------
# metal3 is also listed, for clear_column

proc i {x} {return [expr {int(round($x * 200.0))}]}

proc rect {layer x1 y1 x2 y2} {
    set box [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
    if {$layer eq "metal3"} {lappend ::metal3 $box}
    box values {*}[lmap value $box {i $value}]
    paint $layer
}

proc pad {layer x y dx dy} {rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]}
proc hwire {layer y x1 x2 {half 0.13}} {rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]}
proc vwire {layer x y1 y2 {half 0.17}} {rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2}

# via cuts with their metal pads (layer, half width, half height)
set vias {
    via1 {metal1 0.16  0.13  metal2 0.16 0.13  via1 0.13 0.13}
    via2 {metal2 0.185 0.14  metal3 0.17 0.17  via2 0.14 0.14}
    via3 {metal3 0.25  0.25  metal4 0.2  0.2   via3 0.16 0.16}
}

proc via {x y args} {
    foreach cut $args {
        foreach {layer dx dy} [dict get $::vias $cut] {pad $layer $x $y $dx $dy}
    }
}

proc pin {net layer x y} {
    pad $layer $x $y 0.17 0.17
    box values [i $x] [i $y] [i $x] [i $y]
    label $net c $layer
    port make
}

# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------
# One cell a size from the kit's generator, gate contact towards the channel.
# Pads are read back from the saved cell: a and b are the left and right
# diffusion contacts.

set models {n  sky130_fd_pr__nfet_01v8 nl sky130_fd_pr__nfet_01v8_lvt
            p  sky130_fd_pr__pfet_01v8 pl sky130_fd_pr__pfet_01v8_lvt}

proc device {kind w l side} {
    global models geometry
    set name [string map {. p} "${kind}_w${w}_l${l}_$side"]
    if {[info exists geometry($name)]} {return $name}
    set type [dict get $models $kind]
    set contacts [expr {$side eq "lower" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    load $name -silent
    sky130::${type}_draw [dict merge [sky130::${type}_defaults] [list w $w l $l nf 1 guard 0] $contacts]
    save $name

    set file [open $name.mag]
    set cuts {}
    foreach line [split [read $file] "\n"] {
        regexp {^<< (\S+) >>} $line -> layer
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            set box [lmap value [list $x1 $y1 $x2 $y2] {expr {$value / 200.0}}]
            if {$layer eq "viali"} {lappend cuts $box}
            if {$layer eq "polycont"} {set gate $box}
        }
    }
    close $file
    set diffusion [lsort -real -index 0 [lsearch -all -inline -not -exact $cuts $gate]]
    lassign [list [lindex $diffusion 0] [lindex $diffusion end]] a b
    set geometry($name) [dict create a $a b $b gate $gate left [lindex $a 0] right [lindex $b 2] \
        bottom [expr {[lindex $a 1] - 0.06}] top [expr {[lindex $a 3] + 0.06}]]
    return $name
}

# a cell with its origin at x y, mirrored top to bottom on request
proc place {cell x y {flip 0}} {
    box values [i $x] [i $y] [i $x] [i $y]
    getcell $cell {*}[expr {$flip ? "v" : ""}] child 0 0
}

# x and both ends of the first gate (g) or pad (a, b) on a net in a row
proc terminal {geo side which net} {
    foreach place [dict get $geo places] {
        lassign $place row x y cell entry
        if {$row eq $side && [lindex $entry [dict get {a 3 g 4 b 5} $which]] eq $net} {
            lassign [dict get $::geometry($cell) [string map {g gate} $which]] x1 y1 x2 y2
            return [list [expr {$x + ($x1 + $x2) / 2}] [expr {$y + $y1}] [expr {$y + $y2}]]
        }
    }
    error "no $side $which on $net"
}

proc span {geo net which} {return [tcl::mathfunc::$which {*}[dict get $geo spans $net]]}

# -----------------------------------------------------------------------------
# Row block
# -----------------------------------------------------------------------------
# nfets on a VSS rail, pfets under a VDD rail, and metal2 tracks between.
# Lower-row pads reach the tracks on metal1, upper-row pads through via
# stacks and metal3, so the two never meet on one layer. Neighbouring pads
# on one net share a stub or stack; a net with no track and no rail joins
# two neighbouring lower-row pads by a metal1 jumper. Devices are kind w l
# a gate b; {skip X} moves the row on to x = X, {skip @k} to just left of
# lower device k. A track may hold nets whose spans do not meet. upperTap 0
# leaves the VDD tap to the block that shares the rail.

set rail 0.48
set gap  0.14

proc row_block {name lower upper tracks {options {}}} {
    global geometry rail gap metal3
    set options [dict merge {lowerStart 0.9 upperStart 0.9 lowerHeight 0 margin 0.6 width 0
                             trackPitch 0.42 upperTap 1} $options]
    dict with options {}

    set tallest [dict create lower $lowerHeight upper 0]
    foreach side {lower upper} devices [list $lower $upper] {
        foreach entry [lsearch -all -inline -not -index 0 $devices skip] {
            device {*}[lrange $entry 0 2] $side
            dict set tallest $side [expr {max([dict get $tallest $side], [lindex $entry 1])}]
        }
    }
    load $name -silent
    set metal3 {}

    # lower row, channel, upper row
    set lowerTop [expr {$rail + 0.3 + [dict get $tallest lower]}]
    set y [expr {$lowerTop + 0.39 + $gap + 0.13}]
    set trackY {}
    foreach entry $tracks {
        foreach net $entry {dict set trackY $net $y}
        set y [expr {$y + $trackPitch}]
    }
    set upperBottom [expr {$y - $trackPitch + 0.13 + $gap + 0.735}]
    set railLow     [expr {$upperBottom + [dict get $tallest upper] + 0.45}]
    set height      [expr {$railLow + $rail + 0.3}]

    # rows, left to right
    lassign {} pads places lowerCenters
    foreach side {lower upper} devices [list $lower $upper] x [list $lowerStart $upperStart] \
            reach {0.44 0.69} rails {VSS VDD} {
        set previous {}
        foreach entry $devices {
            lassign $entry kind w l a g b
            if {$kind eq "skip"} {
                if {[string match @* $w]} {set w [expr {[lindex $lowerCenters [string range $w 1 end]] - 1.0}]}
                set x [expr {max($x, $w)}]
                set previous {}
                continue
            }
            set cell [device $kind $w $l $side]
            set geo $geometry($cell)
            set join 0
            if {[llength $previous] && [lindex $previous 0] eq $a} {
                # facing pads on one net: one stub (0.39 keeps diffusion
                # spacing), or one stack 0.64 from both gate stacks
                set join 0.39
                if {$side eq "upper" && $a ne $rails} {
                    set join [expr {max(0.39, 2 * (0.64 - min([lindex $previous 2], -[dict get $geo left])))}]
                }
                set x [expr {[lindex $previous 1] + $join - [dict get $geo left]}]
                lset pads end end $join
            } else {
                set x [expr {$x - [dict get $geo left] + $reach}]
            }
            set y [expr {$side eq "lower" ? $lowerTop - [dict get $geo top] : $upperBottom - [dict get $geo bottom]}]
            if {$side eq "lower"} {lappend lowerCenters $x}
            place $cell $x $y
            lappend places [list $side $x $y $cell $entry]
            foreach which {g a b} net [list $g $a $b] share [list 0 $join 0] {
                lappend pads [list $side $which $net $x $y $cell $share]
            }
            set previous [list $b [expr {$x + [dict get $geo right]}] [dict get $geo right]]
            set x [expr {$x + [dict get $geo right] + $reach}]
        }
        set ${side}End $x
    }
    set width [expr {max($width, max($lowerEnd, $upperEnd) + $margin)}]

    # rails, taps and well
    rect metal1 0 0 $width $rail
    rect metal1 0 $railLow $width [expr {$railLow + $rail}]
    rect nwell 0 [expr {$upperBottom - 0.7}] $width $height
    set taps [list [expr {$rail / 2}] {psd psc}]
    if {$upperTap} {lappend taps [expr {$railLow + $rail / 2}] {nsd nsc}}
    foreach {y layers} $taps {
        foreach layer [linsert $layers 1 locali] inset {0.2 0.2 0.3} half {0.205 0.085 0.085} {
            rect $layer $inset [expr {$y - $half}] [expr {$width - $inset}] [expr {$y + $half}]
        }
        rect mcon 0.4 [expr {$y - 0.085}] [expr {$width - 0.4}] [expr {$y + 0.085}]
    }

    # dummies: one metal1 slab from the rail over every contact
    foreach place $places {
        lassign $place side x y cell entry
        if {[lsort -unique [lrange $entry 3 5]] ni {VSS VDD}} continue
        set geo $geometry($cell)
        lassign [dict get $geo gate] gx1 gy1 gx2 gy2
        set y [expr {$side eq "lower" ? $y + $gy2 + 0.03 : $y + $gy1 - 0.03}]
        rect metal1 [expr {$x + [dict get $geo left] - 0.03}] [expr {$side eq "lower" ? $rail : $railLow}] \
                    [expr {$x + [dict get $geo right] + 0.03}] $y
    }

    # pads to rails, tracks and jumpers
    lassign {} spans jumpers
    foreach pad $pads {
        lassign $pad side which net x y cell join
        set rails [expr {$side eq "lower" ? "VSS" : "VDD"}]
        lassign [dict get $geometry($cell) [string map {g gate} $which]] x1 y1 x2 y2
        lassign [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]] x1 y1 x2 y2
        if {$which eq "g"} {
            if {$net eq $rails} continue
            set xc [expr {($x1 + $x2) / 2}]
            set ty [dict get $trackY $net]
            if {$side eq "lower"} {
                rect metal1 [expr {$xc - 0.145}] [expr {$y1 - 0.03}] [expr {$xc + 0.145}] [expr {$ty + 0.13}]
                via $xc $ty via1
            } else {
                # stack drops 0.05 to stay clear of the diffusion pads
                set yc [expr {($y1 + $y2) / 2 - 0.05}]
                via $xc $yc via1 via2
                vwire metal3 $xc [expr {$ty - 0.17}] [expr {$yc + 0.17}]
                via $xc $ty via2
            }
            dict lappend spans $net $xc
            continue
        }

        # diffusion pad and its stub, outside the gate pad or shared
        lassign [list [expr {$x1 - 0.03}] [expr {$y1 - 0.06}]] padX1 padY1
        lassign [list [expr {$x2 + 0.03}] [expr {$y2 + 0.06}]] padX2 padY2
        set reach [expr {$join > 0 ? $join - 0.06 : 0.26}]
        set stubX1 [expr {$which eq "a" ? $padX1 - $reach : $padX2}]
        set stubX2 [expr {$which eq "a" ? $padX1 : $padX2 + $reach}]
        set stubC  [expr {($stubX1 + $stubX2) / 2}]
        if {$net eq $rails} {
            rect metal1 $stubX1 {*}[expr {$side eq "lower" ? [list $rail $stubX2 $padY2] : [list $padY1 $stubX2 $railLow]}]
            rect metal1 $padX1 $padY1 $padX2 $padY2
        } elseif {![dict exists $trackY $net]} {
            dict lappend jumpers $net [list $padX1 $padX2 $padY2]
        } elseif {$side eq "lower"} {
            rect metal1 $stubX1 [expr {$padY2 - 0.26}] $stubX2 [expr {[dict get $trackY $net] + 0.13}]
            rect metal1 $padX1 [expr {$padY2 - 0.26}] $padX2 $padY2
            via $stubC [dict get $trackY $net] via1
            dict lappend spans $net $stubC
        } else {
            set stackX [expr {$join > 0 ? $stubC : ($which eq "a" ? $padX1 - 0.325 : $padX2 + 0.325)}]
            set yc [expr {$padY1 + 0.16}]
            rect metal1 [expr {min($stackX - 0.16, $padX1)}] [expr {$yc - 0.16}] \
                        [expr {max($stackX + 0.16, $padX2)}] [expr {$yc + 0.16}]
            via $stackX $yc via1 via2
            vwire metal3 $stackX [expr {[dict get $trackY $net] - 0.17}] [expr {$yc + 0.17}]
            via $stackX [dict get $trackY $net] via2
            dict lappend spans $net $stackX
        }
    }
    dict for {net boxes} $jumpers {
        if {[llength $boxes] != 2} {error "$name: net $net has [llength $boxes] pads and no track"}
        lassign [concat {*}$boxes] ax1 ax2 ay bx1 bx2 by
        set top [expr {min($ay, $by)}]
        rect metal1 [expr {min($ax1, $bx1)}] [expr {$top - 0.26}] [expr {max($ax2, $bx2)}] $top
    }
    dict for {net xs} $spans {
        hwire metal2 [dict get $trackY $net] [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] \
                                             [expr {[tcl::mathfunc::max {*}$xs] + 0.16}]
    }
    return [dict create name $name width $width height $height tracks $trackY places $places \
                 spans $spans vdd $railLow upper $upperBottom metal3 $metal3]
}

# The x nearest the span x1 to x2 where a metal3 column (half as wide as
# given) from bottom to top keeps its spacing to all metal3 drawn so far
proc clear_column {x1 x2 bottom top width {half 0.17}} {
    set candidates {}
    for {set x 0.5} {$x <= $width - 0.5} {set x [expr {$x + 0.05}]} {
        lappend candidates [list $x [expr {max(0, $x1 - $x, $x - $x2)}]]
    }
    foreach candidate [lsort -real -index 1 $candidates] {
        set x [lindex $candidate 0]
        set blocked 0
        foreach shape $::metal3 {
            lassign $shape sx1 sy1 sx2 sy2
            incr blocked [expr {$sy1 < $top + 0.3 && $sy2 > $bottom - 0.3 && $sx1 < $x + $half + 0.3 && $sx2 > $x - $half - 0.3}]
        }
        if {!$blocked} {return $x}
    }
    error "no clear metal3 column near $x1 to $x2"
}

# -----------------------------------------------------------------------------
# Coarse cell tile
# -----------------------------------------------------------------------------
# The forward block (select inverter, forward and turnaround NANDs) sits on
# the return block, which is mirrored so that the nfet rows share the VSS
# rail. turn crosses the forward nfet row on its own nfet's drain strip and
# drops from its foot to the return block's first track. fin and fout share
# a track across the tile edge, fout stepping down on its nfet's stub. rout
# steps up to rin at the left edge, where the return block leaves room.

set forward {
    {n  1.68 1    selb sel  VSS}
    {nl 4.2  0.15 VSS  selb nt}
    {nl 4.2  0.15 nt   fin  turn}
    {nl 5.76 0.15 VSS  sel  nf}
    {nl 5.76 0.15 nf   fin  fout}
}
set forwardUp {
    {p  5.04 0.15 selb sel  VDD}
    {p  0.84 0.15 VDD  selb turn}
    {p  7.04 0.15 turn fin  VDD}
    {p  11.2 0.15 VDD  fin  fout}
    {p  0.84 0.15 fout sel  VDD}
}
set returnUp {
    {p  7.6  0.15 VDD  rin  rout}
    {p  7.6  0.15 rout turn VDD}
}
set forwardTracks {fin turn fout selb sel}
set returnTracks  {turn rout rin}

proc return_row {w} {
    return [list [list nl $w 0.15 VSS turn nr1] [list nl $w 0.15 nr1 rin rout] \
                 [list nl $w 0.15 rout turn nr2] [list nl $w 0.15 nr2 rin VSS]]
}

# forward block a on the mirrored return block b, tracks in the tile's y
proc stack {name a b} {
    load $name -silent
    set low  [dict get $b height]
    set base [expr {$low - $::rail}]
    place [dict get $a name] 0 $base
    place [dict get $b name] 0 $low 1
    set tracks [dict map {net y} [dict get $b tracks] {expr {$low - $y}}]
    dict for {net y} [dict get $a tracks] {dict set tracks $net [expr {$base + $y}]}
    return [dict create width [dict get $a width] height [expr {$base + [dict get $a height]}] \
                 tracks $tracks base $base low $low vdd [expr {$low - [dict get $b vdd] - $::rail}] \
                 top [expr {$base + [dict get $a vdd]}]]
}

# The first tile's rout leaves from the far end of its pull-up's drain
proc draw_tile {name a b first} {
    set tile [stack $name $a $b]
    dict with tile {}
    dict with tracks {}

    # fout down to the next tile's fin on its last stub
    set jog [span $a fout max]
    via $jog $fin via1
    hwire metal2 $fin [expr {$jog - 0.16}] $width
    hwire metal2 $fin 0 [span $a fin min]

    # turn from its nfet's drain to the return block's first track
    lassign [terminal $a lower b turn] column foot
    set high [expr {$base + $foot + 0.16}]
    set deep [expr {$low - [dict get $b tracks turn]}]
    via $column $high via1 via2
    via $column $deep via2
    vwire metal3 $column $deep $high
    hwire metal2 $deep [expr {min($column, [span $b turn min])}] [expr {max($column, [span $b turn max])}]

    # rout up to the previous tile's rin, or down to the fine stage
    hwire metal2 $rin [span $b rin max] $width
    if {$first} {
        lassign [terminal $b upper b rout] x foot end
        dict set tile drop [expr {$low - $end + 0.16}]
        via $x [dict get $tile drop] via1 via2
    } else {
        set jog 0.35
        hwire metal2 $rout $jog [span $b rout min]
        via $jog $rout via1
        via $jog $rin via1
        vwire metal1 $jog $rin $rout 0.13
        hwire metal2 $rin 0 $jog
    }

    # sel leaves on metal3 at the top, over the pfet it drives
    set select [lindex [terminal $a upper g sel] 0]
    vwire metal3 $select $sel $height
    return [dict merge $tile [dict create select $select sel [span $a sel max]]]
}

# -----------------------------------------------------------------------------
# Fine stage
# -----------------------------------------------------------------------------
# Switches, inverter 1 and its loads, inverter 2 and the tap inverter, the
# loads of inverter 2 and its switches. Each array is ten capacitors between
# dummies, bits 4, 3 and 1 mirrored about its centre. The two switch groups'
# codes (f and g) share tracks and meet on metal2 over the arrays, where the
# upper row is empty, which keeps the channel and the pull-ups' stacks short.

proc load_row {stage node l} {
    set row [list [list nl 1.68 $l VSS VSS VSS]]
    foreach bit {4 3 4 1 2 0 1 4 3 4} {
        lappend row [list nl [expr {$bit >= 2 ? 1.68 : 0.52}] $l c$stage$bit $node c$stage$bit]
    }
    return [lappend row [list nl 1.68 $l VSS VSS VSS]]
}

# switches (bit k of 2^k units) or park pfets, neighbours sharing rail pads
proc switches {stage code side} {
    lmap bit {0 1 2 3 4} {
        set pads [expr {$side eq "lower" ? [list VSS $code$bit c$stage$bit] : [list c$stage$bit $code$bit VDD]}]
        set pads [expr {($bit + $stage) % 2 ? $pads : [lreverse $pads]}]
        expr {$side eq "lower" ? [list n [expr {0.42 * 2 ** $bit}] 0.15 {*}$pads] : [list p 0.42 0.15 {*}$pads]}
    }
}

proc draw_fine {} {
    # inverter 1 keeps apart from the array's dummy: a shared VSS stub
    # would make the dummy's slab wide metal1, with its wider spacing
    set lower [concat [switches 1 f lower] {
        {nl 3.32 0.15 VSS  cout mid}
        {n  0.67 0.15 mid  cout VSS}
        {skip 0}
    } [load_row 1 mid 2.27] {
        {nl 0.42 0.15 tap  mid  VSS}
        {nl 5.0 0.15 VSS  mid  out}
    } [load_row 2 out 0.78] [switches 2 g lower]]
    # inverter 2's and the tap's pull-up gates drop to mid once
    set upper [concat [switches 1 f upper] {
        {skip @5}
        {pl 6.45 0.35 VDD  cout  mid}
        {p  4.24 0.15 mid  cout  VDD}
        {skip @19}
        {p  0.84 0.15 tap  gates VDD}
        {p  11.37 0.15 VDD  gates out}
        {pl 6.92 0.35 out  gates VDD}
        {skip @33}
    } [switches 2 g upper]]
    set tracks {{mid f0 g0} {out f1 g1} {tap f2 g2} {f3 g3} {f4 g4}
                {c10 c20} {c11 c21} {c12 c22} {c13 c23} {c14 c24} {cout gates}}
    set geo [row_block fine_core $lower $upper $tracks {upperTap 0}]
    set tracks [dict get $geo tracks]

    set x [lindex [terminal $geo upper g gates] 0]
    vwire metal3 $x [expr {[dict get $tracks mid] - 0.17}] [dict get $tracks gates]
    via $x [dict get $tracks mid] via2
    hwire metal2 [dict get $tracks mid] [span $geo mid max] [expr {$x + 0.185}]

    # coarse line's return, over the LVT pull-up to its gate
    set x [lindex [terminal $geo upper g cout] 0]
    vwire metal3 $x [dict get $tracks cout] [dict get $geo height]
    dict set geo pins cout $x

    # codes and outputs out at the bottom
    foreach net {out tap f0 f1 f2 f3 f4} {
        set y  [dict get $tracks $net]
        set x1 [span $geo $net min]
        set x2 [span $geo $net max]
        set x  [clear_column $x1 $x2 0 [expr {$y + 0.17}] [dict get $geo width]]
        vwire metal3 $x 0 [expr {$y + 0.17}]
        hwire metal2 $y [expr {min($x, $x1) - 0.185}] [expr {max($x, $x2) + 0.185}]
        via $x $y via2
        dict set geo pins $net $x
    }

    # code lines over the arrays, the park gates rising to them
    foreach place [dict get $geo places] {
        lassign $place side x y cell entry
        if {$side ne "upper" || ![regexp {^[fg]([0-4])$} [lindex $entry 4] -> bit]} continue
        lassign [dict get $::geometry($cell) gate] x1 y1 x2 y2
        set x [expr {$x + ($x1 + $x2) / 2}]
        set line [expr {[dict get $geo upper] + 1.0 + $bit * 0.42}]
        vwire metal3 $x [expr {$y + ($y1 + $y2) / 2 - 0.05}] $line
        via $x $line via2
        dict lappend lines $line $x
    }
    dict for {y xs} $lines {
        hwire metal2 $y [expr {[tcl::mathfunc::min {*}$xs] - 0.185}] [expr {[tcl::mathfunc::max {*}$xs] + 0.185}]
    }
    return [dict replace $geo metal3 $::metal3]
}

# -----------------------------------------------------------------------------
# Unit
# -----------------------------------------------------------------------------
# The fine stage sits under the coarse line and shares its VDD rail, cell
# 0's return dropping onto the first inverter. Dummy blocks at both ends of
# the line give the first and last cells the surroundings of the others.

proc strap {x y1 y2} {
    foreach y [list $y1 $y2] {via $x $y via1 via2 via3}
    rect metal4 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
}

proc draw_unit {} {
    global forward forwardUp returnUp forwardTracks returnTracks rail metal3
    set fine [draw_fine]

    # blocks: forward, return (cell 0's wider) and the dummy ends
    set ends {lowerStart 0.3 upperStart 0.3 margin 0.3}
    set a [row_block dly_fwd $forward $forwardUp $forwardTracks {lowerStart 0 upperStart 0.1 margin 0}]
    set options [list lowerStart 1.1 upperStart 1.54 lowerHeight 3.24 width [dict get $a width] margin 0]
    set b  [row_block dly_ret  [return_row 2.4]  $returnUp $returnTracks $options]
    set b0 [row_block dly_ret0 [return_row 3.24] $returnUp $returnTracks $options]
    set endA [row_block dly_end_fwd [lrepeat 2 {nl 5.76 0.15 VSS VSS VSS}] \
                  [lrepeat 2 {p 11.2 0.15 VDD VDD VDD}] $forwardTracks $ends]
    set endWidth [dict get $endA width]
    set endB [row_block dly_end_ret [lrepeat 2 {nl 3.24 0.15 VSS VSS VSS}] \
                  [lrepeat 2 {p 7.6 0.15 VDD VDD VDD}] $returnTracks \
                  [dict merge $ends [list lowerHeight 3.24 width $endWidth]]]

    # cell 0's return over the fine stage's input
    set shift [expr {[dict get $fine pins cout] - $endWidth - [lindex [terminal $b0 upper b rout] 0]}]
    set fineX [expr {max(0, -$shift)}]
    set x0    [expr {max(0, $shift)}]
    set tile0 [draw_tile dly_tile0 $a $b0 1]
    set tile  [draw_tile dly_tile  $a $b 0]
    stack dly_end $endA $endB

    load dly_unit -silent
    set metal3 {}
    set tileWidth [dict get $tile width]
    set tracks    [dict get $tile tracks]
    set base      [expr {[dict get $fine vdd] - [dict get $tile vdd]}]
    set lineEnd   [expr {$x0 + $endWidth + 12 * $tileWidth}]
    set width     [expr {max($lineEnd + $endWidth, $fineX + [dict get $fine width])}]
    place fine_core $fineX 0
    place dly_end $x0 $base
    for {set k 0} {$k < 12} {incr k} {
        place [expr {$k ? "dly_tile" : "dly_tile0"}] [expr {$x0 + $endWidth + $k * $tileWidth}] $base
    }
    place dly_end $lineEnd $base

    # input to cell 0, and cell 0's return down to the fine stage
    set y [expr {$base + [dict get $tracks fin]}]
    hwire metal2 $y $x0 [expr {$x0 + $endWidth + 0.1}]
    pin in metal2 [expr {$x0 + 0.05}] $y
    set x [expr {$fineX + [dict get $fine pins cout]}]
    vwire metal3 $x [expr {[dict get $fine height] - 0.2}] [expr {$base + [dict get $tile0 drop]}]

    # cell 11 returns from VDD and always turns (sel at VSS)
    set x [expr {$lineEnd + 0.6}]
    foreach net {rin sel} rails [list [dict get $tile vdd] [dict get $tile base]] {
        set y [expr {$base + [dict get $tracks $net]}]
        hwire metal2 $y [expr {$net eq "sel" ? $lineEnd - $tileWidth + [dict get $tile sel] : $lineEnd - 0.1}] [expr {$x + 0.16}]
        via $x $y via1
        vwire metal1 $x $y [expr {$base + $rails + $rail / 2}] 0.13
    }

    # coarse codes leave at the top, fine codes and outputs at the bottom
    for {set k 0} {$k < 11} {incr k} {
        pin t$k metal3 [expr {$x0 + $endWidth + $k * $tileWidth + [dict get $tile select]}] \
            [expr {$base + [dict get $tile height] - 0.17}]
    }
    dict for {net x} [dict remove [dict get $fine pins] cout] {
        pin $net metal3 [expr {$fineX + $x}] 0.17
    }

    # supply rails and metal4 straps at both ends
    rect metal1 0 0 $width $rail
    foreach box [dict get $fine metal3] {
        lappend metal3 [lmap value $box offset [list $fineX 0 $fineX 0] {expr {$value + $offset}}]
    }
    set vss [list [expr {$rail / 2}] [expr {$base + [dict get $tile base] + $rail / 2}]]
    set vdd [list [expr {$base + [dict get $tile vdd] + $rail / 2}] [expr {$base + [dict get $tile top] + $rail / 2}]]
    foreach x [list [expr {$x0 + 0.8}] [expr {$lineEnd + $endWidth - 0.8}]] step {0.9 -0.9} {
        set x [clear_column $x $x 0 0.6 $width 0.25]
        strap $x {*}$vss
        set x [expr {$x + $step}]
        strap [clear_column $x $x [expr {[lindex $vdd 0] - 0.3}] [expr {[lindex $vdd 0] + 0.3}] $width 0.25] {*}$vdd
    }
    pin VSS metal1 [expr {$x0 + $endWidth + 0.5 * $tileWidth}] [lindex $vss 1]
    pin VDD metal1 [expr {$x0 + $endWidth + 0.5 * $tileWidth}] [lindex $vdd 1]
    return [list $width [expr {$base + [dict get $tile height]}] $tileWidth $x0 $fineX]
}

# -----------------------------------------------------------------------------
# Build
# -----------------------------------------------------------------------------
# Magic's own rules stop the build; sign-off runs the kit's full decks.

set unit [draw_unit]
# Magic's empty start-up cell has no name and is not written
writeall force {*}[lsearch -all -inline -not -exact [cellname list allcells] "(UNNAMED)"]
gds write dly_unit.gds
puts [format "dly_unit: %.2f x %.2f um, tile %.2f um, coarse line from %.2f um, fine row from %.2f um" {*}$unit]

load dly_unit
select top cell
drc check
drc catchup
set errors 0
foreach {why boxes} [drc listall why] {
    puts "drc dly_unit: [llength $boxes] x $why, first at [lindex $boxes 0]"
    incr errors [llength $boxes]
}
puts "dly_unit: $errors drc errors"
if {$errors > 0} {exit 1}
quit -noprompt
