# Draws vco_core and writes build/layout/vco_core.gds; make build/layout/vco_core.gds runs it.

# SIZES
# Must follow xschem/vco_core.sch. Tail fingers are split over rows, which LVS merges.
array set size {
    splitter_units 4
    vic_units 4
    nic_units 2
    r1_l 7.5    r1_w 1
    rb_l 3.8    rb_w 0.5
    rvb_l 12    rvb_w 1
    cc 23       cvb 20      c1 19.5
    mos_w 5     switch_l 0.45   sink_l 1
    ms3_nf 32   mn3_nf {45 45}
    ms1_nf 20   mn1_nf {28 28}
    msb_nf 1    mnb_nf 1
}

# PLACEMENT
set hbtPitch 7.5
set ySplit 0.0
set yNic 12.8
set yVic -12.2
set trackA {4.6 6.0}
set trackB {6.8 8.2}
set trackVcp {-5.6 -4.2}
set trackVcn {-7.8 -6.4}
set trackBase {17.0 18.4}
set trackVb {20.6 22.0}
set trackSh {-18.2 -16.8}
set yCaps 36.2
set yC1 -34.0
set yR1 -21.0
set yTails {-26.0 -34.6 -43.2 -51.8 -60.4}
set yBias -69.0
set xSh 65.75
set xGnd 64.0
set xBias 62.0
set xVb 70.25
set yTieTop 19.5
set yTieVic -19.3

set root [file dirname [file dirname [file normalize [info script]]]]
set gdsOut [file join $root build layout vco_core.gds]
file mkdir [file dirname $gdsOut]

# HELPERS
proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc setbox {x1 y1 x2 y2} {
    set left [grid [expr {min($x1, $x2)}]]
    set right [grid [expr {max($x1, $x2)}]]
    set bottom [grid [expr {min($y1, $y2)}]]
    set top [grid [expr {max($y1, $y2)}]]
    box ${left}um ${bottom}um ${right}um ${top}um
}

proc rect {layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    paint $layer
}

# Metal names by level: 6 is TopMetal1, 7 is TopMetal2
proc metal {level} {
    return m$level
}

# A via of level n joins metal n and metal n+1; both metals overlap it by the kit's margins.
proc via {level x1 y1 x2 y2} {
    set margin [expr {$level == 5 ? 0.35 : 0.05}]
    set lower [expr {$level == 5 ? 0.0 : 0.05}]
    rect [metal $level] [expr {min($x1,$x2) - $lower}] [expr {min($y1,$y2) - $lower}] \
        [expr {max($x1,$x2) + $lower}] [expr {max($y1,$y2) + $lower}]
    rect [metal [expr {$level + 1}]] [expr {min($x1,$x2) - $margin}] [expr {min($y1,$y2) - $margin}] \
        [expr {max($x1,$x2) + $margin}] [expr {max($y1,$y2) + $margin}]
    rect via$level $x1 $y1 $x2 $y2
}

# Metal2 pad on a resistor head, large enough for the minimum area, with a via to metal3
proc head {x y} {
    rect m2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    via 2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc stack {from to x1 y1 x2 y2} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x1 $y1 $x2 $y2
    }
}

proc place {name cell x y {orient 0}} {
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent [grid $x]um [grid $y]um
    identify $name
}

proc generate {name device x y orient parameters} {
    box 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$parameters
    set cell [instance list celldef $name]
    select cell $name
    delete
    place $name $cell $x $y $orient
    return $cell
}

proc pin {name layer x y} {
    setbox [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    port make
}

# Track of metal3 from x1 to x2
proc track {track x1 x2} {
    lassign $track bottom top
    rect m3 $x1 $bottom $x2 $top
}

# Vias from metal1 to metal3 where a vertical metal1 strap meets a track
proc drop {x track} {
    lassign $track bottom top
    stack 1 3 [expr {$x - 0.6}] [expr {$bottom + 0.3}] [expr {$x + 0.6}] [expr {$top - 0.3}]
}

# Substrate tie: p+ strip with contacts and metal1
proc tie {x1 x2 y} {
    rect psd $x1 [expr {$y - 0.4}] $x2 [expr {$y + 0.4}]
    rect psc [expr {min($x1,$x2) + 0.2}] [expr {$y - 0.2}] [expr {max($x1,$x2) - 0.2}] [expr {$y + 0.2}]
}

# HBT UNIT
# Via2 over the whole emitter pad of the kit cell: at 9 Ohm a cut, the cuts set most
# of the emitter strap's resistance.
proc emitter {x y flip} {
    set low [expr {$flip ? -0.72 : -0.735}]
    set high [expr {$flip ? 0.735 : 0.72}]
    via 2 [expr {$x - 0.875}] [expr {$y + $low}] [expr {$x + 0.875}] [expr {$y + $high}]
}

# Kit cell npn13G2, origin on the emitter. flip puts the collector below.
proc hbt {name x y flip collector base} {
    set sense [expr {$flip ? -1 : 1}]
    place $name npn13G2 $x $y [expr {$flip ? "v" : "0"}]
    lassign $collector bottom top
    set near [expr {$y + $sense * 1.01}]
    set far [expr {$sense > 0 ? $top : $bottom}]
    rect m1 [expr {$x - 0.8}] $near [expr {$x + 0.8}] $far
    drop $x $collector
    lassign $base bottom top
    set near [expr {$y - $sense * 1.02}]
    set far [expr {$sense > 0 ? $bottom : $top}]
    rect m1 [expr {$x - 0.8}] $near [expr {$x + 0.8}] $far
    drop $x $base
    emitter $x $y $flip
}

# MOS
# Magic's generator, gate contacts on top. Drain columns get vias to a metal3 strap in the
# upper half, source columns to one in the lower half, and the gate a metal3 strap above.
# Returns the strap spans: x1 x2, drain, source and gate y ranges.
proc mos {name x y l nf sense} {
    global size
    set w $size(mos_w)
    generate $name sg13_hv_nmos $x $y [expr {$sense < 0 ? "h" : "0"}] \
        [list w $w l $l nf $nf m 1 guard 0 topc 1 botc 0 conn_gates 1 viagate 0 viasrc 100 viadrn 100]
    set pitch [expr {$l + 0.38}]
    set first [expr {$x - $nf * $pitch / 2.0}]
    set last [expr {$x + $nf * $pitch / 2.0}]
    set drain [list [expr {$y + 0.2}] [expr {$y + 2.2}]]
    set source [list [expr {$y - 2.45}] [expr {$y - 0.2}]]
    set gate [list [expr {$y + $w / 2.0 + 0.1}] [expr {$y + $w / 2.0 + 0.7}]]
    for {set k 0} {$k <= $nf} {incr k} {
        set column [expr {$x + $sense * ($k - $nf / 2.0) * $pitch}]
        if {$k % 2 == 0} {
            via 2 [expr {$column - 0.1}] [expr {$y + 0.35}] [expr {$column + 0.1}] [expr {$y + 2.05}]
        } else {
            via 2 [expr {$column - 0.1}] [expr {$y - 2.3}] [expr {$column + 0.1}] [expr {$y - 0.35}]
        }
    }
    rect m3 [expr {$first - 0.1}] [lindex $drain 0] [expr {$last + 0.1}] [lindex $drain 1]
    rect m3 [expr {$first - 0.1}] [lindex $source 0] [expr {$last + 0.1}] [lindex $source 1]
    rect m1 $first [expr {$y + $w / 2.0 + 0.045}] $last [expr {$y + $w / 2.0 + 0.745}]
    stack 1 3 [expr {$first + 0.2}] [expr {$y + $w / 2.0 + 0.145}] [expr {$last - 0.2}] [expr {$y + $w / 2.0 + 0.645}]
    rect m3 [expr {$first - 0.1}] [lindex $gate 0] [expr {$last + 0.1}] [lindex $gate 1]
    tie [expr {$first - 0.5}] [expr {$last + 0.5}] [expr {$y - 3.7}]
    return [list [expr {$first - 0.1}] [expr {$last + 0.1}] $drain $source $gate]
}

# Extends a strap of a MOS on metal3 to x and drops a via3 there to a metal4 trunk.
proc strap_to {spans which x {via 1}} {
    lassign $spans first last drain source gate
    set range [set $which]
    lassign $range bottom top
    set end [expr {abs($x - $first) < abs($x - $last) ? $first : $last}]
    rect m3 $x $bottom $end $top
    if {$via} {
        via 3 [expr {$x - 0.5}] [expr {$bottom + 0.2}] [expr {$x + 0.5}] [expr {$top - 0.2}]
    }
}

proc tap {spans which x} {
    lassign $spans first last drain source gate
    lassign [set $which] bottom top
    via 3 [expr {$x - 0.5}] [expr {$bottom + 0.2}] [expr {$x + 0.5}] [expr {$top - 0.2}]
}

proc trunk {x y1 y2} {
    rect m4 [expr {$x - 0.75}] $y1 [expr {$x + 0.75}] $y2
}

# START
drc off
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load vco_core -silent
select top cell
erase *

# HALF OF THE CORE
# sense -1 draws the left half (XP, EP, SHP, BP), +1 its mirror image.
proc half {sense} {
    global size hbtPitch ySplit yNic yVic trackA trackB trackVcp trackVcn trackBase trackVb \
        trackSh yCaps yC1 yR1 yTails yBias xSh xGnd xBias yTieTop yTieVic
    if {$sense < 0} {
        array set net {X XP E EP SH SHP B BP near TANKN far TANKP side L}
        set quad {Q1 Q2 Q2 Q1 Q1 Q2 Q2 Q1}
        array set base {Q1 VCP Q2 VCN}
        array set collector {Q1 A Q2 B}
    } else {
        array set net {X XN E EM SH SHN B BN near TANKP far TANKN side R}
        set quad {Q3 Q4 Q4 Q3 Q3 Q4 Q4 Q3}
        array set base {Q3 VCP Q4 VCN}
        array set collector {Q3 A Q4 B}
    }
    set tracks(A) $trackA
    set tracks(B) $trackB
    set tracks(VCP) $trackVcp
    set tracks(VCN) $trackVcn
    set s $sense

    # SPLITTER QUAD
    # Units from the outside in, ABBA twice, so both splitters share the centroid.
    set count [llength $quad]
    for {set k 0} {$k < $count} {incr k} {
        set device [lindex $quad $k]
        set x [expr {$s * (3.75 + $hbtPitch * ($count - 1 - $k))}]
        hbt ${device}_$k $x $ySplit 0 $tracks($collector($device)) $tracks($base($device))
    }
    set outer [expr {$s * (3.75 + $hbtPitch * ($count - 1) + 3.4)}]
    # Emitter strap on metal3 and metal4 over the whole row
    rect m3 [expr {$s * 0.8}] -2.4 $outer 2.4
    rect m4 [expr {$s * 0.8}] -2.4 $outer 2.4
    rect via3 [expr {$s * 1.2}] -2.0 [expr {$outer - $s * 0.4}] 2.0

    # TANK TRACKS
    # Near track A takes this side's splitter A units, far track B the NIC; they cross at the axis.
    track $trackA $outer [expr {$s * 1.6}]
    track $trackB $outer [expr {$s * 1.6}]
    pin $net(far) m3 [expr {$outer - $s * 1.0}] [expr {[lindex $trackB 0] + 0.7}]

    # NIC PAIR
    for {set k 0} {$k < $size(nic_units)} {incr k} {
        set x [expr {$s * (3.75 + $hbtPitch * $k)}]
        hbt [expr {$s < 0 ? "Q7" : "Q8"}]_$k $x $yNic 1 $trackB $trackBase
    }
    # Emitter strap, then a narrow run out to the SH trunk to keep SH's capacitance down
    rect m3 [expr {$s * 0.8}] [expr {$yNic - 2.2}] [expr {$s * 15.0}] [expr {$yNic + 2.2}]
    rect m3 [expr {$s * 15.0}] [expr {$yNic - 0.5}] [expr {$s * $xSh}] [expr {$yNic + 0.5}]
    via 3 [expr {$s * $xSh - 0.5}] [expr {$yNic - 0.3}] [expr {$s * $xSh + 0.5}] [expr {$yNic + 0.3}]
    track $trackBase [expr {$s * 0.8}] [expr {$s * 42.0}]

    # COUPLING CAPACITOR AND BASE RESISTOR
    set xCap [expr {$s * 14.0}]
    generate CC[expr {$s < 0 ? 7 : 8}] cap_cmim $xCap $yCaps 0 [list w $size(cc) l $size(cc)]
    set half [expr {$size(cc) / 2.0 + 0.6}]
    # Bottom plate down to the base track
    rect m5 [expr {$xCap - 2.0}] [expr {$yCaps - $half + 0.5}] [expr {$xCap + 2.0}] [lindex $trackBase 0]
    stack 3 5 [expr {$xCap - 1.5}] [expr {[lindex $trackBase 0] + 0.2}] [expr {$xCap + 1.5}] [expr {[lindex $trackBase 1] - 0.2}]
    # Top plate out to the side, then down on metal4 to the near tank track
    set xTank [expr {$s * 29.5}]
    rect m6 [expr {$xCap + $s * ($half - 2.0)}] [expr {$yCaps - 2.0}] [expr {$xTank + $s * 1.5}] [expr {$yCaps + 2.0}]
    via 5 [expr {$xTank - 0.6}] [expr {$yCaps - 0.6}] [expr {$xTank + 0.6}] [expr {$yCaps + 0.6}]
    via 4 [expr {$xTank - 0.6}] [expr {$yCaps - 0.6}] [expr {$xTank + 0.6}] [expr {$yCaps + 0.6}]
    trunk $xTank [lindex $trackA 0] [expr {$yCaps + 0.65}]
    via 3 [expr {$xTank - 0.5}] [expr {[lindex $trackA 0] + 0.2}] [expr {$xTank + 0.5}] [expr {[lindex $trackA 1] - 0.2}]

    set xRb [expr {$s * 40.0}]
    generate RB[expr {$s < 0 ? 7 : 8}] rppd $xRb 19.5 0 [list w $size(rb_w) l $size(rb_l) bar 0]
    set pinY [expr {$size(rb_l) / 2.0 + 0.24}]
    head $xRb [expr {19.5 - $pinY}]
    head $xRb [expr {19.5 + $pinY}]

    # VIC PAIR
    for {set k 0} {$k < $size(vic_units)} {incr k} {
        set x [expr {$s * (3.75 + $hbtPitch * $k)}]
        set name [expr {$s < 0 ? "Q5" : "Q6"}]_$k
        place $name npn13G2 $x $yVic 0
        # collector up to the splitter emitter strap on metal4
        rect m1 [expr {$x - 0.8}] [expr {$yVic + 1.01}] [expr {$x + 0.8}] [expr {$yVic + 3.0}]
        stack 1 4 [expr {$x - 0.6}] [expr {$yVic + 2.0}] [expr {$x + 0.6}] [expr {$yVic + 2.8}]
        trunk $x [expr {$yVic + 1.95}] 0.0
        # base down to the SH track
        rect m1 [expr {$x - 0.8}] [expr {$yVic - 1.02}] [expr {$x + 0.8}] [lindex $trackSh 0]
        drop $x $trackSh
        emitter $x $yVic 0
    }
    set vicOuter [expr {$s * (3.75 + $hbtPitch * ($size(vic_units) - 1) + 3.4)}]
    rect m3 [expr {$s * 0.8}] [expr {$yVic - 1.8}] $vicOuter [expr {$yVic + 1.4}]
    track $trackSh [expr {$s * 2.0}] [expr {$s * $xSh}]
    via 3 [expr {$s * $xSh - 0.5}] [expr {[lindex $trackSh 0] + 0.2}] [expr {$s * $xSh + 0.5}] [expr {[lindex $trackSh 1] - 0.2}]

    # R1 end: metal3 from the SH track down to the resistor head
    set xHead [expr {$s * ($size(r1_l) / 2.0 + 0.2)}]
    rect m3 [expr {$xHead - 0.4}] [expr {$yR1 - 0.4}] [expr {$xHead + 0.4}] [lindex $trackSh 1]
    head $xHead $yR1

    # TAILS
    lassign $yTails yT1 yT2 yT3 yT4 yT5
    set ms3 [mos MS[expr {$s < 0 ? 3 : 4}] [expr {$s * 50.0}] $yT1 $size(switch_l) $size(ms3_nf) $s]
    set ms1 [mos MS[expr {$s < 0 ? 1 : 2}] [expr {$s * 27.0}] $yT1 $size(switch_l) $size(ms1_nf) $s]
    set rows {}
    set k 0
    foreach nf $size(mn3_nf) y [list $yT2 $yT3] {
        lappend rows [mos MN[expr {$s < 0 ? 3 : 4}]_$k [expr {$s * 37.0}] $y $size(sink_l) $nf $s]
        incr k
    }
    foreach nf $size(mn1_nf) y [list $yT4 $yT5] {
        lappend rows [mos MN[expr {$s < 0 ? 1 : 2}]_$k [expr {$s * 37.0}] $y $size(sink_l) $nf $s]
        incr k
    }
    # SH drain, N3 and N1 joints, E drain
    strap_to $ms3 drain [expr {$s * $xSh}]
    trunk [expr {$s * $xSh}] [expr {[lindex $ms3 2 0]}] [expr {$yNic + 2.2}]
    set xN3 [expr {$s * 45.0}]
    tap $ms3 source $xN3
    tap [lindex $rows 0] drain $xN3
    tap [lindex $rows 1] drain $xN3
    trunk $xN3 [lindex $rows 1 2 0] [lindex $ms3 3 1]
    set xN1 [expr {$s * 31.0}]
    tap $ms1 source $xN1
    tap [lindex $rows 2] drain $xN1
    tap [lindex $rows 3] drain $xN1
    trunk $xN1 [lindex $rows 3 2 0] [lindex $ms1 3 1]
    set xE [expr {$s * 22.0}]
    tap $ms1 drain $xE
    via 3 [expr {$xE - 0.5}] [expr {$yVic - 1.6}] [expr {$xE + 0.5}] [expr {$yVic + 1.2}]
    trunk $xE [lindex $ms1 2 0] [expr {$yVic + 1.25}]
    # ENS gates of both switches, out to the axis
    rect m3 [expr {$s * 0.8}] [lindex $ms3 4 0] [expr {$s * 60.0}] [lindex $ms3 4 1]
    # sink gates to the bias trunk, sources and ties to the ground trunk
    foreach row $rows {
        strap_to $row gate [expr {$s * $xBias}]
        strap_to $row source [expr {$s * $xGnd}]
    }
    trunk [expr {$s * $xBias}] [expr {$yBias - 5.0}] [lindex $rows 0 4 1]
    trunk [expr {$s * $xGnd}] [expr {$yBias - 4.4}] [expr {$yTieTop + 0.5}]
    foreach y [concat $yTails $yBias] {
        set tieY [expr {$y - 3.7}]
        rect m1 [expr {$s * $xGnd}] [expr {$tieY - 0.3}] [expr {$s * ($y == $yBias ? 60.0 : 13.0)}] [expr {$tieY + 0.3}]
        stack 1 4 [expr {$s * $xGnd - 0.5}] [expr {$tieY - 0.25}] [expr {$s * $xGnd + 0.5}] [expr {$tieY + 0.25}]
    }

    # HBT TIES
    # The collectors near the axis are over 20 um from the tail ties, so strips
    # above the NIC row and below the VIC row keep them within reach (LU.b).
    tie 0.0 [expr {$s * 30.0}] $yTieTop
    via 1 [expr {$s * 29.0}] [expr {$yTieTop - 0.2}] [expr {$s * 30.0}] [expr {$yTieTop + 0.2}]
    rect m2 [expr {$s * 29.0}] [expr {$yTieTop - 0.3}] [expr {$s * $xGnd}] [expr {$yTieTop + 0.3}]
    stack 2 4 [expr {$s * $xGnd - 0.5}] [expr {$yTieTop - 0.25}] [expr {$s * $xGnd + 0.5}] [expr {$yTieTop + 0.25}]
    tie 0.0 [expr {$s * 30.0}] $yTieVic
    rect m1 [expr {$s * 30.0}] [expr {$yTieVic - 0.3}] [expr {$s * $xGnd}] [expr {$yTieVic + 0.3}]
    stack 1 4 [expr {$s * $xGnd - 0.5}] [expr {$yTieVic - 0.25}] [expr {$s * $xGnd + 0.5}] [expr {$yTieVic + 0.25}]
}

half -1
half 1

# CROSSING OF THE TANK TRACKS
# TANKN goes from the left near track to the right far track on metal3, TANKP the other way on metal4.
lassign $trackA a0 a1
lassign $trackB b0 b1
rect m3 -1.6 $a0 0.35 $a1
rect m3 -0.35 $a0 0.35 $b1
rect m3 -0.35 $b0 1.6 $b1
via 3 -2.6 [expr {$b0 + 0.2}] -1.8 [expr {$b1 - 0.2}]
via 3 1.8 [expr {$a0 + 0.2}] 2.6 [expr {$a1 - 0.2}]
rect m4 -2.65 $b0 0.35 $b1
rect m4 -0.35 $a0 0.35 $b1
rect m4 -0.35 $a0 2.65 $a1

# CONTROL TRACKS
track $trackVcp -60.0 60.0
track $trackVcn -60.0 60.0
pin VCP m3 -59.0 [expr {[lindex $trackVcp 0] + 0.7}]
pin VCN m3 -59.0 [expr {[lindex $trackVcn 0] + 0.7}]

# VIC CAPACITOR AND NIC RESISTOR
generate C1 cap_cmim 0 $yC1 0 [list w $size(c1) l $size(c1)]
set c1Half [expr {$size(c1) / 2.0 + 0.6}]
# top plate (EP) up to the EP strap on TopMetal1
rect m6 -8.6 [expr {$yC1 + 2.0}] -6.6 [expr {$yVic - 0.6}]
stack 3 6 -8.2 [expr {$yVic - 1.5}] -7.0 [expr {$yVic - 0.3}]
# bottom plate (EM) up to the EM strap on metal5
rect m5 6.6 [expr {$yC1 + $c1Half - 0.5}] 8.6 [expr {$yVic - 0.6}]
stack 3 5 7.0 [expr {$yVic - 1.5}] 8.2 [expr {$yVic - 0.3}]
# no guard ring: its pSD would sit too close to the implant block of rsil
generate R1 rsil 0 $yR1 90 [list w $size(r1_w) l $size(r1_l) bar 0 guard 0]

# ENS ACROSS THE AXIS
set ensY [lindex $yTails 0]
set ensRange [list [expr {$ensY + 2.6}] [expr {$ensY + 3.2}]]
rect m3 -0.8 [lindex $ensRange 0] 0.8 [lindex $ensRange 1]
pin ENS m3 0 [expr {$ensY + 2.9}]

# BIAS SWITCH AND SINK OF VB
set mnb [mos MNB -4.0 $yBias $size(sink_l) $size(mnb_nf) 1]
set msb [mos MSB 4.0 $yBias $size(switch_l) $size(msb_nf) 1]
# NB0: sink drain to switch source on metal4
strap_to $mnb drain -1.5
strap_to $msb source 1.5
rect m4 -2.0 [lindex $mnb 3 0] -1.0 [lindex $mnb 2 1]
rect m4 -2.0 [lindex $msb 3 0] 2.0 [lindex $msb 3 1]
# ENS down beside C1 rather than under it, which would load EM more than EP
set xEns 11.3
strap_to $msb gate $xEns
trunk $xEns [lindex $msb 4 0] [lindex $ensRange 1]
via 3 [expr {$xEns - 0.5}] [expr {[lindex $ensRange 0] + 0.05}] [expr {$xEns + 0.5}] [expr {[lindex $ensRange 1] - 0.05}]
# NBIAS and ground
strap_to $mnb gate -$xBias
strap_to $mnb source -$xGnd
rect m3 -$xBias [expr {$yBias - 5.0}] $xBias [expr {$yBias - 4.2}]
via 3 [expr {-$xBias - 0.5}] [expr {$yBias - 4.9}] [expr {-$xBias + 0.5}] [expr {$yBias - 4.3}]
via 3 [expr {$xBias - 0.5}] [expr {$yBias - 4.9}] [expr {$xBias + 0.5}] [expr {$yBias - 4.3}]
pin NBIAS m3 0 [expr {$yBias - 4.6}]
rect m1 -60.0 [expr {$yBias - 4.0}] 60.0 [expr {$yBias - 3.4}]
pin GND m1 0 [expr {$yBias - 3.7}]
# VB: switch drain out to the right edge and up
strap_to $msb drain $xVb
trunk $xVb [lindex $msb 2 0] [lindex $trackVb 1]
track $trackVb -52.0 [expr {$xVb + 0.75}]
via 3 [expr {$xVb - 0.5}] [expr {[lindex $trackVb 0] + 0.2}] [expr {$xVb + 0.5}] [expr {[lindex $trackVb 1] - 0.2}]

# VB DECOUPLING AND FEED
set xCvb -45.0
generate CVB cap_cmim $xCvb $yCaps 0 [list w $size(cvb) l $size(cvb)]
set cvbHalf [expr {$size(cvb) / 2.0 + 0.6}]
rect m5 [expr {$xCvb - 2.0}] [expr {$yCaps - $cvbHalf + 0.5}] [expr {$xCvb + 2.0}] [lindex $trackVb 0]
stack 3 5 [expr {$xCvb - 1.5}] [expr {[lindex $trackVb 0] + 0.2}] [expr {$xCvb + 1.5}] [expr {[lindex $trackVb 1] - 0.2}]
set yVcc 51.5
rect m6 [expr {$xCvb - 1.0}] [expr {$yCaps + 2.0}] [expr {$xCvb + 1.0}] $yVcc
rect m6 $xCvb [expr {$yVcc - 1.5}] 56.0 [expr {$yVcc + 1.5}]
pin VCC m6 0 $yVcc
set xRvb 52.0
set yRvb [expr {[lindex $trackVb 1] - 0.7 + $size(rvb_l) / 2.0 + 0.24}]
generate RVB rppd $xRvb $yRvb 0 [list w $size(rvb_w) l $size(rvb_l) bar 0]
set head [expr {$size(rvb_l) / 2.0 + 0.24}]
head $xRvb [expr {$yRvb - $head}]
rect m2 [expr {$xRvb - 0.4}] [expr {$yRvb + $head - 0.15}] [expr {$xRvb + 0.4}] [expr {$yVcc - 0.6}]
stack 2 6 [expr {$xRvb - 0.6}] [expr {$yVcc - 0.6}] [expr {$xRvb + 0.6}] [expr {$yVcc + 0.6}]

# RPPD IMPLANT BLOCK
# Magic leaves EXTBlock (111/0) off rppd; layout/extblock.py adds it to the written GDS.

# WRITE
select top cell

gds write $gdsOut
puts "wrote $gdsOut"
quit -noprompt
