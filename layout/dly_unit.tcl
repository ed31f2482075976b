# =============================================================================
# dly_unit.tcl   Delay unit layout, Magic batch script
# =============================================================================
# Run from build/layout with Magic's sky130A technology. Devices come from the
# kit's generators; the wiring below is drawn by coordinates in um.

snap internal
set out [pwd]

# -----------------------------------------------------------------------------
# Drawing primitives
# -----------------------------------------------------------------------------

proc i {x} {return [expr {int(round($x * 200.0))}]}

proc rect {layer x1 y1 x2 y2} {
    global metal3
    if {$layer eq "metal3"} {
        lappend metal3 [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
    }
    box values [i [expr {min($x1, $x2)}]] [i [expr {min($y1, $y2)}]] \
               [i [expr {max($x1, $x2)}]] [i [expr {max($y1, $y2)}]]
    paint $layer
}

# Via1 and via2 with their metal pads, centred on x y
proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via12 {x y} {
    via1 $x $y
    via2 $x $y
}

proc pin {net layer x y} {
    box values [i $x] [i $y] [i $x] [i $y]
    label $net c $layer
    port make
}

# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------
# One cell a size, from the kit's generator with no guard ring. Lower-row
# devices (gate contact on top) face the channel above them, upper-row ones
# (gate contact below) the channel beneath. Pads are read back from the
# saved cell: a and b are the left and right diffusion contacts.

set models {n  sky130_fd_pr__nfet_01v8 nl sky130_fd_pr__nfet_01v8_lvt
            p  sky130_fd_pr__pfet_01v8 pl sky130_fd_pr__pfet_01v8_lvt}

proc device {kind w l side} {
    global models geometry
    set name [string map {. p} "${kind}_w${w}_l${l}_$side"]
    if {[info exists geometry($name)]} {
        return $name
    }
    set type [dict get $models $kind]
    set contacts [expr {$side eq "lower" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    load $name -silent
    set parameters [dict merge [sky130::${type}_defaults] [list w $w l $l nf 1 guard 0] $contacts]
    sky130::${type}_draw $parameters
    save $name

    set file [open $name.mag]
    set text [read $file]
    close $file
    set cuts {}
    set gate {}
    set layer {}
    foreach line [split $text "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            set box [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
            if {$layer eq "viali"} {lappend cuts $box}
            if {$layer eq "polycont"} {set gate $box}
        }
    }
    set diffusion [lsearch -all -inline -not -exact $cuts $gate]
    set diffusion [lsort -real -index 0 $diffusion]
    set a [lindex $diffusion 0]
    set b [lindex $diffusion end]
    set geometry($name) [dict create \
        a $a b $b gate $gate \
        bottom [expr {[lindex $a 1] - 0.06}] top [expr {[lindex $a 3] + 0.06}] \
        left [lindex $a 0] right [lindex $b 2]]
    return $name
}

proc place {cell x y} {
    box values [i $x] [i $y] [i $x] [i $y]
    getcell $cell child 0 0
}

# -----------------------------------------------------------------------------
# Row block
# -----------------------------------------------------------------------------
# A lower row of nfets on a VSS rail and an upper row under its own rail
# (pfets under VDD, or nfets under VSS), with a channel of metal2 tracks
# between them. Lower-row pads reach the channel on metal1; upper-row pads
# reach it through via stacks and metal3, so the two sides never meet on
# one layer. A net on no track and no rail joins two neighbouring
# lower-row pads by a metal1 jumper.
#
# Neighbours whose facing pads share a net sit close and share one stub or
# stack. Device entries are kind w l a gate b; {skip X} moves the row on to
# x = X, and {skip @k} to just left of lower device k. A track entry may name several nets whose spans do not meet, or
# "-" for a track left free. Options: lowerHeight (at least this tall a
# lower row), lowerStart, upperStart, ends (upper rail stops short),
# trackPitch, slot (one device pitch for both rows, for arrays).

set rail   0.48
set pitch  0.42
set gap    0.14

proc row_block {name lower upper tracks {options {}}} {
    global geometry rail pitch gap
    set lowerStart  0.9
    set upperStart  0.9
    set lowerHeight 0
    set ends        0
    set trackPitch  $pitch
    set slot        0
    dict with options {}

    foreach side {lower upper} devices [list $lower $upper] {
        foreach entry $devices {
            if {[lindex $entry 0] ne "skip"} {
                device {*}[lrange $entry 0 2] $side
            }
        }
    }
    set upperNet VSS
    foreach entry $upper {
        if {[string index [lindex $entry 0] 0] eq "p"} {
            set upperNet VDD
        }
    }
    load $name -silent
    global metal3
    set metal3 {}

    # lower row: diffusion tops aligned under the channel
    set tallest $lowerHeight
    foreach entry $lower {
        if {[lindex $entry 0] ne "skip"} {
            set tallest [expr {max($tallest, [lindex $entry 1])}]
        }
    }
    set lowerTop [expr {$rail + 0.3 + $tallest}]
    set gateTop  [expr {$lowerTop + 0.39}]

    # channel
    set trackY {}
    set y [expr {$gateTop + $gap + 0.13}]
    foreach entry $tracks {
        foreach net $entry {
            if {$net ne "-"} {
                dict set trackY $net $y
            }
        }
        set y [expr {$y + $trackPitch}]
    }
    set channelTop [expr {$y - $trackPitch + 0.13}]

    # upper row: diffusion bottoms aligned, gate stacks clear of the channel
    set upperBottom [expr {$channelTop + $gap + 0.16 + 0.275 + 0.3}]
    set tallest 0
    foreach entry $upper {
        if {[lindex $entry 0] ne "skip"} {
            set tallest [expr {max($tallest, [lindex $entry 1])}]
        }
    }
    set upperTop  [expr {$upperBottom + $tallest}]
    set railLow   [expr {$upperTop + 0.45}]
    set height    [expr {$railLow + $rail + 0.3}]

    # rows, left to right
    set pads {}
    set places {}
    set lowerCenters {}
    foreach side {lower upper} devices [list $lower $upper] start [list $lowerStart $upperStart] \
            reach {0.44 0.69} {
        set x $start
        set previous {}
        foreach entry $devices {
            lassign $entry kind w l a g b
            if {$kind eq "skip"} {
                if {[string index $w 0] eq "@"} {
                    set w [expr {[lindex $lowerCenters [string range $w 1 end]] - 1.0}]
                }
                set x [expr {max($x, $w)}]
                set previous {}
                continue
            }
            set cell [device $kind $w $l $side]
            set geo $geometry($cell)
            set shared 0
            if {$slot > 0} {
                set x [expr {$start + $slot * ([llength [lsearch -all -index 0 $places $side]] + 0.5)}]
            } elseif {[llength $previous] && [lindex $previous 0] eq $a} {
                # facing pads on one net: one stub (0.39 keeps diffusion
                # spacing), or one stack clear of both gate stacks
                set shared 1
                set rails [expr {$side eq "lower" ? "VSS" : $upperNet}]
                set join 0.39
                if {$side eq "upper" && $a ne $rails} {
                    set join [expr {max(0.39, 2 * (0.64 - [lindex $previous 2]))}]
                }
                set x [expr {[lindex $previous 1] + $join - [dict get $geo left]}]
                lset pads end end $join
            } else {
                set x [expr {$x - [dict get $geo left] + $reach}]
            }
            if {$side eq "lower"} {
                set y [expr {$lowerTop - [dict get $geo top]}]
            } else {
                set y [expr {$upperBottom - [dict get $geo bottom]}]
            }
            place $cell $x $y
            if {$side eq "lower"} {
                lappend lowerCenters $x
            }
            lappend places [list $side $x $y $cell $entry]
            lappend pads [list $side g $g $x $y $cell 0]
            lappend pads [list $side a $a $x $y $cell [expr {$shared ? $join : 0}]]
            lappend pads [list $side b $b $x $y $cell 0]
            set previous [list $b [expr {$x + [dict get $geo right]}] [dict get $geo right]]
            if {$slot > 0} {
                set x [expr {$x + $slot / 2}]
            } else {
                set x [expr {$x + [dict get $geo right] + $reach}]
            }
        }
        set ${side}End $x
    }
    set width [expr {max($lowerEnd, $upperEnd) + 0.6}]

    # rails, taps and wells
    set tapLow  [expr {$rail / 2}]
    set tapHigh [expr {$railLow + $rail / 2}]
    rect metal1 0 0 $width $rail
    rect psd    0.2 [expr {$tapLow - 0.205}] [expr {$width - 0.2}] [expr {$tapLow + 0.205}]
    rect locali 0.2 [expr {$tapLow - 0.085}] [expr {$width - 0.2}] [expr {$tapLow + 0.085}]
    rect psc    0.3 [expr {$tapLow - 0.085}] [expr {$width - 0.3}] [expr {$tapLow + 0.085}]
    rect mcon   0.4 [expr {$tapLow - 0.085}] [expr {$width - 0.4}] [expr {$tapLow + 0.085}]
    set left  $ends
    set right [expr {$width - $ends}]
    rect metal1 $left $railLow $right [expr {$railLow + $rail}]
    if {$upperNet eq "VDD"} {
        rect nwell $left [expr {$upperBottom - 0.7}] $right $height
        set diffusion nsd
        set contact   nsc
    } else {
        set diffusion psd
        set contact   psc
    }
    rect $diffusion [expr {$left + 0.2}] [expr {$tapHigh - 0.205}] [expr {$right - 0.2}] [expr {$tapHigh + 0.205}]
    rect locali     [expr {$left + 0.2}] [expr {$tapHigh - 0.085}] [expr {$right - 0.2}] [expr {$tapHigh + 0.085}]
    rect $contact   [expr {$left + 0.3}] [expr {$tapHigh - 0.085}] [expr {$right - 0.3}] [expr {$tapHigh + 0.085}]
    rect mcon       [expr {$left + 0.4}] [expr {$tapHigh - 0.085}] [expr {$right - 0.4}] [expr {$tapHigh + 0.085}]

    # dummies: one metal1 slab from the rail over every contact
    foreach place $places {
        lassign $place side x y cell entry
        lassign $entry kind w l a g b
        set rails [expr {$side eq "lower" ? "VSS" : $upperNet}]
        if {$a ne $rails || $g ne $rails || $b ne $rails} continue
        set geo $geometry($cell)
        set x1 [expr {$x + [dict get $geo left] - 0.03}]
        set x2 [expr {$x + [dict get $geo right] + 0.03}]
        lassign [dict get $geo gate] gx1 gy1 gx2 gy2
        if {$side eq "lower"} {
            rect metal1 $x1 $rail $x2 [expr {$y + $gy2 + 0.03}]
        } else {
            rect metal1 $x1 [expr {$y + $gy1 - 0.03}] $x2 $railLow
        }
    }

    # pads to rails, tracks and jumpers
    set spans {}
    set jumpers {}
    foreach pad $pads {
        lassign $pad side which net x y cell join
        set geo $geometry($cell)
        set cut [dict get $geo [expr {$which eq "g" ? "gate" : $which}]]
        lassign $cut x1 y1 x2 y2
        set x1 [expr {$x + $x1}]
        set x2 [expr {$x + $x2}]
        set y1 [expr {$y + $y1}]
        set y2 [expr {$y + $y2}]
        set rails [expr {$side eq "lower" ? "VSS" : $upperNet}]
        if {$which eq "g"} {
            set xc [expr {($x1 + $x2) / 2}]
            if {$net eq $rails} {
                continue
            }
            set ty [dict get $trackY $net]
            if {$side eq "lower"} {
                rect metal1 [expr {$xc - 0.145}] [expr {$y1 - 0.03}] [expr {$xc + 0.145}] [expr {$ty + 0.13}]
                via1 $xc $ty
            } else {
                # stack drops 0.05 to stay clear of the diffusion pads
                set yc [expr {($y1 + $y2) / 2 - 0.05}]
                via12 $xc $yc
                rect metal3 [expr {$xc - 0.17}] [expr {$ty - 0.17}] [expr {$xc + 0.17}] [expr {$yc + 0.17}]
                via2 $xc $ty
            }
            dict lappend spans $net $xc
            continue
        }

        # diffusion pad and its stub, outside the gate pad or shared
        set padX1 [expr {$x1 - 0.03}]
        set padX2 [expr {$x2 + 0.03}]
        set padY1 [expr {$y1 - 0.06}]
        set padY2 [expr {$y2 + 0.06}]
        set span [expr {$join > 0 ? $join - 0.06 : 0.26}]
        if {$which eq "a"} {
            set stubX1 [expr {$padX1 - $span}]
            set stubX2 $padX1
        } else {
            set stubX1 $padX2
            set stubX2 [expr {$padX2 + $span}]
        }
        set stubC [expr {($stubX1 + $stubX2) / 2}]
        if {$net eq $rails} {
            if {$side eq "lower"} {
                rect metal1 $stubX1 $rail $stubX2 $padY2
            } else {
                rect metal1 $stubX1 $padY1 $stubX2 $railLow
            }
            rect metal1 $padX1 $padY1 $padX2 $padY2
            continue
        }
        if {![dict exists $trackY $net]} {
            dict lappend jumpers $net [list $padX1 $padX2 $padY1 $padY2]
            continue
        }
        set ty [dict get $trackY $net]
        if {$side eq "lower"} {
            rect metal1 $stubX1 [expr {$padY2 - 0.26}] $stubX2 [expr {$ty + 0.13}]
            rect metal1 $padX1 [expr {$padY2 - 0.26}] $padX2 $padY2
            via1 $stubC $ty
            dict lappend spans $net $stubC
        } else {
            if {$join > 0} {
                set stackX $stubC
            } else {
                set stackX [expr {$which eq "a" ? $padX1 - 0.325 : $padX2 + 0.325}]
            }
            set yc [expr {$padY1 + 0.16}]
            rect metal1 [expr {min($stackX - 0.16, $padX1)}] [expr {$yc - 0.16}] [expr {max($stackX + 0.16, $padX2)}] [expr {$yc + 0.16}]
            via12 $stackX $yc
            rect metal3 [expr {$stackX - 0.17}] [expr {$ty - 0.17}] [expr {$stackX + 0.17}] [expr {$yc + 0.17}]
            via2 $stackX $ty
            dict lappend spans $net $stackX
        }
    }
    dict for {net boxes} $jumpers {
        if {[llength $boxes] != 2} {
            error "$name: net $net has [llength $boxes] pads and no track"
        }
        lassign [lindex $boxes 0] ax1 ax2 ay1 ay2
        lassign [lindex $boxes 1] bx1 bx2 by1 by2
        set top [expr {min($ay2, $by2)}]
        rect metal1 [expr {min($ax1, $bx1)}] [expr {$top - 0.26}] [expr {max($ax2, $bx2)}] $top
    }
    dict for {net xs} $spans {
        set ty [dict get $trackY $net]
        set xs [lsort -real $xs]
        rect metal2 [expr {[lindex $xs 0] - 0.16}] [expr {$ty - 0.13}] [expr {[lindex $xs end] + 0.16}] [expr {$ty + 0.13}]
    }
    return [dict create width $width height $height tracks $trackY places $places spans $spans \
                 vdd $railLow lowerTop $lowerTop upperBottom $upperBottom]
}

# -----------------------------------------------------------------------------
# Coarse cell tile
# -----------------------------------------------------------------------------
# Series pairs sit side by side so their middle nodes are jumpers. fin and
# fout share the bottom track across the tile edge, as do rin and rout the
# top one, so tiles abut with no wiring between them.

proc draw_tile {} {
    set lower {
        {n  0.84 1    selb sel  VSS}
        {nl 2.88 0.15 VSS  sel  nf}
        {nl 2.88 0.15 nf   fin  fout}
        {nl 2.1  0.15 turn fin  nt}
        {nl 2.1  0.15 nt   selb VSS}
        {nl 1.2  0.15 VSS  turn nr1}
        {nl 1.2  0.15 nr1  rin  rout}
        {nl 1.2  0.15 rout turn nr2}
        {nl 1.2  0.15 nr2  rin  VSS}
    }
    set upper {
        {p  2.52 0.15 selb sel  VDD}
        {p  0.84 0.15 VDD  sel  fout}
        {p  5.6  0.15 fout fin  VDD}
        {p  3.52 0.15 VDD  fin  turn}
        {p  0.84 0.15 turn selb VDD}
        {p  3.8  0.15 VDD  turn rout}
        {p  3.8  0.15 rout rin  VDD}
    }
    set geo [row_block dly_tile $lower $upper {fin sel selb turn fout rout rin}]
    set width  [dict get $geo width]
    set height [dict get $geo height]
    set tracks [dict get $geo tracks]
    set spans  [dict get $geo spans]

    # fout down to the next tile's fin track
    set jog [expr {$width - 0.35}]
    set low  [dict get $tracks fin]
    set high [dict get $tracks fout]
    rect metal2 [lindex [lsort -real [dict get $spans fout]] end] [expr {$high - 0.13}] $jog [expr {$high + 0.13}]
    via1 $jog $high
    via1 $jog $low
    rect metal1 [expr {$jog - 0.13}] $low [expr {$jog + 0.13}] $high
    rect metal2 $jog [expr {$low - 0.13}] $width [expr {$low + 0.13}]
    rect metal2 0 [expr {$low - 0.13}] [lindex [lsort -real [dict get $spans fin]] 0] [expr {$low + 0.13}]

    # rout up to the previous tile's rin track
    set jog 0.35
    set low  [dict get $tracks rout]
    set high [dict get $tracks rin]
    rect metal2 $jog [expr {$low - 0.13}] [lindex [lsort -real [dict get $spans rout]] 0] [expr {$low + 0.13}]
    via1 $jog $low
    via1 $jog $high
    rect metal1 [expr {$jog - 0.13}] $low [expr {$jog + 0.13}] $high
    rect metal2 0 [expr {$high - 0.13}] $jog [expr {$high + 0.13}]
    rect metal2 [lindex [lsort -real [dict get $spans rin]] end] [expr {$high - 0.13}] $width [expr {$high + 0.13}]

    # sel leaves on metal3 at the top, over the pfet it drives
    global geometry
    lassign [lindex [dict get $geo places] [expr {[llength $lower] + 1}]] side x y cell
    lassign [dict get $geometry($cell) gate] x1 y1 x2 y2
    set select [expr {$x + ($x1 + $x2) / 2}]
    rect metal3 [expr {$select - 0.17}] [dict get $tracks sel] [expr {$select + 0.17}] $height
    dict set geo select $select
    return $geo
}

proc label_tile {geo} {
    set width  [dict get $geo width]
    set height [dict get $geo height]
    set tracks [dict get $geo tracks]
    pin fin  metal2 0.05 [dict get $tracks fin]
    pin fout metal2 [expr {$width - 0.05}] [dict get $tracks fin]
    pin rout metal2 0.05 [dict get $tracks rin]
    pin rin  metal2 [expr {$width - 0.05}] [dict get $tracks rin]
    pin sel  metal3 [dict get $geo select] [expr {$height - 0.05}]
    pin VSS  metal1 [expr {$width / 2}] 0.24
    pin VDD  metal1 [expr {$width / 2}] [expr {[dict get $geo vdd] + 0.24}]
}

# -----------------------------------------------------------------------------
# Fine stage and driver
# -----------------------------------------------------------------------------
# Each load array is one row of ten capacitors between dummies, bits 4, 3
# and 1 mirrored about its centre and bits 2 and 0 in the middle. Switches
# sit beside their array and the park pfets above them. The first stage's
# and second stage's switched nodes share tracks, one to each side.

proc load_row {stage node l} {
    set row [list [list nl 1.68 $l VSS VSS VSS]]
    foreach bit {4 3 4 1 2 0 1 4 3 4} {
        set w [expr {$bit >= 2 ? 1.68 : 0.42}]
        lappend row [list nl $w $l c$stage$bit $node c$stage$bit]
    }
    lappend row [list nl 1.68 $l VSS VSS VSS]
    return $row
}

proc draw_fine {} {
    set lower {
        {n  0.42 0.15 VSS  f0   c10}
        {n  0.84 0.15 c11  f1   VSS}
        {n  1.68 0.15 VSS  f2   c12}
        {n  3.36 0.15 c13  f3   VSS}
        {n  6.72 0.15 VSS  f4   c14}
    }
    lappend lower {*}[load_row 1 mid 1.5]
    lappend lower {nl 2.1 0.15 mid in VSS} {nl 3.15 0.15 VSS mid fine}
    lappend lower {*}[load_row 2 fine 0.5]
    lappend lower {n  0.42 0.15 c20  f0   VSS} {n  0.84 0.15 VSS  f1   c21} {n  1.68 0.15 c22  f2   VSS} \
                  {n  3.36 0.15 VSS  f3   c23} {n  6.72 0.15 c24  f4   VSS}
    lappend lower {nl 3 0.15 VSS fine drive} {nl 4.55 0.15 out drive VSS} {nl 0.42 0.15 VSS drive tap}

    set upper {
        {p  0.42 0.15 c10  f0   VDD}
        {p  0.42 0.15 VDD  f1   c11}
        {p  0.42 0.15 c12  f2   VDD}
        {p  0.42 0.15 VDD  f3   c13}
        {p  0.42 0.15 c14  f4   VDD}
        {skip @17}
        {pl 5.6  0.35 VDD  in   mid}
        {pl 8.0  0.35 fine mid  VDD}
        {skip @31}
        {p  0.42 0.15 VDD  f0   c20}
        {p  0.42 0.15 c21  f1   VDD}
        {p  0.42 0.15 VDD  f2   c22}
        {p  0.42 0.15 c23  f3   VDD}
        {p  0.42 0.15 VDD  f4   c24}
        {p  5.6  0.15 drive fine VDD}
        {p  7.4  0.15 VDD  drive out}
        {p  0.84 0.15 tap  drive VDD}
    }
    set tracks {mid fine in drive out tap {c10 c20} {c11 c21} {c12 c22} {c13 c23} {c14 c24} f0 f1 f2 f3 f4}
    set geo [row_block fine_core $lower $upper $tracks {trackPitch 0.5}]
    set tracks [dict get $geo tracks]
    set spans  [dict get $geo spans]
    set width  [dict get $geo width]

    # codes and outputs leave at the bottom on metal3, each where its
    # track has a clear column
    foreach net {f0 f1 f2 f3 f4 out tap} {
        set y [dict get $tracks $net]
        set xs [lsort -real [dict get $spans $net]]
        set x [clear_column [lindex $xs 0] [lindex $xs end] 0 [expr {$y + 0.17}] $width]
        rect metal2 [expr {min($x, [lindex $xs 0]) - 0.185}] [expr {$y - 0.13}] [expr {max($x, [lindex $xs end]) + 0.185}] [expr {$y + 0.13}]
        via2 $x $y
        rect metal3 [expr {$x - 0.17}] 0 [expr {$x + 0.17}] [expr {$y + 0.17}]
        dict set geo pins $net $x
    }

    # column for the coarse line's return, from the input track up
    set y [dict get $tracks in]
    set xs [lsort -real [dict get $spans in]]
    set x [clear_column [lindex $xs 0] [lindex $xs end] [expr {$y - 0.17}] [dict get $geo height] $width]
    rect metal2 [expr {min($x, [lindex $xs 0]) - 0.185}] [expr {$y - 0.13}] [expr {max($x, [lindex $xs end]) + 0.185}] [expr {$y + 0.13}]
    via2 $x $y
    rect metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [dict get $geo height]
    dict set geo input $x
    return $geo
}

# The x nearest the span x1 to x2 where a metal3 column from bottom to top
# keeps its spacing to all metal3 drawn so far in this block
proc clear_column {x1 x2 bottom top width} {
    global metal3
    set candidates {}
    for {set x 0.5} {$x <= $width - 0.5} {set x [expr {$x + 0.05}]} {
        lappend candidates [list $x [expr {$x < $x1 ? $x1 - $x : ($x > $x2 ? $x - $x2 : 0)}]]
    }
    foreach candidate [lsort -real -index 1 $candidates] {
        set x [lindex $candidate 0]
        set clear 1
        foreach shape $metal3 {
            lassign $shape sx1 sy1 sx2 sy2
            if {$sy1 < $top + 0.3 && $sy2 > $bottom - 0.3 && $sx1 < $x + 0.47 && $sx2 > $x - 0.47} {
                set clear 0
                break
            }
        }
        if {$clear} {
            return $x
        }
    }
    error "no clear metal3 column near $x1 to $x2"
}

# -----------------------------------------------------------------------------
# Line ends
# -----------------------------------------------------------------------------
# Dummy nfets and pfets as tall as the tile's tallest, on the tile's tracks,
# so the first and last cells see a neighbour on both sides.

proc draw_end {} {
    set lower {{nl 2.88 0.15 VSS VSS VSS} {nl 2.88 0.15 VSS VSS VSS}}
    set upper {{p 5.6 0.15 VDD VDD VDD} {p 5.6 0.15 VDD VDD VDD}}
    return [row_block dly_end $lower $upper {fin sel selb turn fout rout rin}]
}

# -----------------------------------------------------------------------------
# Unit
# -----------------------------------------------------------------------------
# The fine stage and driver sit under the coarse line, input ends together.
# Metal4 straps tie the two rows' rails at both ends.

proc via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc strap {x y1 y2} {
    foreach y [list $y1 $y2] {
        via12 $x $y
        via3 $x $y
    }
    rect metal4 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
}

proc draw_unit {} {
    set tile [draw_tile]
    set end  [draw_end]
    set fine [draw_fine]
    load dly_unit -silent

    set fineWidth [dict get $fine width]
    set tileWidth [dict get $tile width]
    set endWidth  [dict get $end width]
    set height    [dict get $tile height]
    set tracks    [dict get $tile tracks]
    set base      [expr {[dict get $fine height] + 0.5}]

    # fine row, and the coarse line above it from the fine stage's input
    place fine_core 0 0
    set x0 [expr {[dict get $fine input] - 0.45}]
    place dly_end $x0 $base
    for {set k 0} {$k < 12} {incr k} {
        place dly_tile [expr {$x0 + $endWidth + $k * $tileWidth}] $base
    }
    set lineEnd [expr {$x0 + $endWidth + 12 * $tileWidth}]
    place dly_end $lineEnd $base
    set width [expr {max($lineEnd + $endWidth, $fineWidth)}]

    # input to cell 0
    set y [expr {$base + [dict get $tracks fin]}]
    rect metal2 $x0 [expr {$y - 0.13}] [expr {$x0 + $endWidth + 0.1}] [expr {$y + 0.13}]
    pin in metal2 [expr {$x0 + 0.05}] $y

    # cell 0's return down to the fine stage's column
    set x [dict get $fine input]
    set high [expr {$base + [dict get $tracks rin]}]
    rect metal2 [expr {$x - 0.185}] [expr {$high - 0.13}] [expr {$x0 + $endWidth + 0.1}] [expr {$high + 0.13}]
    via2 $x $high
    rect metal3 [expr {$x - 0.17}] [expr {[dict get $fine height] - 0.2}] [expr {$x + 0.17}] $high

    # cell 11 returns from VDD and always turns (sel at VSS)
    set x [expr {$lineEnd + 0.6}]
    rect metal2 [expr {$lineEnd - 0.1}] [expr {$high - 0.13}] [expr {$x + 0.16}] [expr {$high + 0.13}]
    via1 $x $high
    rect metal1 [expr {$x - 0.13}] $high [expr {$x + 0.13}] [expr {$base + [dict get $tile vdd] + 0.2}]
    set select [expr {$lineEnd - $tileWidth + [dict get $tile select]}]
    set top [expr {$base + $height + 0.6}]
    set x [expr {$lineEnd + $endWidth - 0.9}]
    rect metal3 [expr {$select - 0.17}] [expr {$base + $height - 0.2}] [expr {$select + 0.17}] [expr {$top + 0.17}]
    rect metal3 [expr {$select - 0.17}] [expr {$top - 0.17}] [expr {$x + 0.17}] [expr {$top + 0.17}]
    rect metal3 [expr {$x - 0.17}] [expr {$base + 0.24}] [expr {$x + 0.17}] [expr {$top + 0.17}]
    via12 $x [expr {$base + 0.24}]

    # coarse codes leave at the top
    for {set k 0} {$k < 11} {incr k} {
        set x [expr {$x0 + $endWidth + $k * $tileWidth + [dict get $tile select]}]
        rect metal3 [expr {$x - 0.17}] [expr {$base + $height - 0.4}] [expr {$x + 0.17}] [expr {$base + $height}]
        pin t$k metal3 $x [expr {$base + $height - 0.1}]
    }

    # fine codes and outputs leave at the bottom
    dict for {net x} [dict get $fine pins] {
        rect metal3 [expr {$x - 0.17}] 0 [expr {$x + 0.17}] 0.5
        pin $net metal3 $x 0.1
    }

    # supplies: metal4 straps between the rows at both ends of the overlap
    set fineVdd [expr {[dict get $fine vdd] + 0.24}]
    set lineVdd [expr {$base + [dict get $tile vdd] + 0.24}]
    set right [expr {min($fineWidth, $lineEnd + $endWidth)}]
    foreach x [list [expr {$x0 + 1.2}] [expr {$right - 2.0}]] {
        strap $x 0.24 [expr {$base + 0.24}]
        strap [expr {$x + 0.8}] $fineVdd $lineVdd
    }
    foreach net {VSS VDD} y [list [expr {$base + 0.24}] $lineVdd] {
        set x [expr {$x0 + $endWidth + 0.5 * $tileWidth}]
        rect metal1 [expr {$x - 0.5}] [expr {$y - 0.24}] [expr {$x + 0.5}] [expr {$y + 0.24}]
        pin $net metal1 $x $y
    }
    return [dict create width $width height [expr {$base + $height}] tile $tileWidth \
                 line $x0 fine $fineWidth]
}

# -----------------------------------------------------------------------------
# Build
# -----------------------------------------------------------------------------
# Magic's own rules run here so that a drawing error stops the build; the
# sign-off checks run the kit's full decks on the result.

proc drc_errors {cell} {
    load $cell
    select top cell
    drc check
    drc catchup
    set total 0
    foreach {why boxes} [drc listall why] {
        puts "drc $cell: [llength $boxes] x $why, first at [lindex $boxes 0]"
        incr total [llength $boxes]
    }
    return $total
}

set unit [draw_unit]
# Magic's empty start-up cell has no name and is not written
writeall force {*}[lsearch -all -inline -not -exact [cellname list allcells] "(UNNAMED)"]
gds write dly_unit.gds
puts [format "dly_unit: %.2f x %.2f um, tile %.2f um, fine row %.2f um, coarse line from %.2f um" \
          [dict get $unit width] [dict get $unit height] [dict get $unit tile] [dict get $unit fine] \
          [dict get $unit line]]
set errors [drc_errors dly_unit]
puts "dly_unit: $errors drc errors"
if {$errors > 0} {
    exit 1
}
quit -noprompt
