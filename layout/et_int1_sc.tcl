set kit sky130::sky130_fd_pr__
drc off
cellname rename (UNNAMED) et_int1_sc
load et_int1_sc

# capacitor sizes, as in the schematic
set unit 5.45
set trim 2.0
set bridge 3.54
# room kept for the bridge, so that its size moves nothing else
set bridge_room 3.58

proc g {v} {
    return [format %.3f [expr {round($v / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [g [expr {min($x1, $x2)}]]um [g [expr {min($y1, $y2)}]]um \
        [g [expr {max($x1, $x2)}]]um [g [expr {max($y1, $y2)}]]um
    paint $layer
}

# wires centred on a line
proc hwire {layer y x1 x2 w} {
    set y [g $y]
    rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]
}

proc vwire {layer x y1 y2 w} {
    set x [g $x]
    rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
}

# vias, each metal stretched along the wire that it joins; centres snap to the grid
# first, so that no via loses the width that its cut needs
proc via1 {x y} {
    set x [g $x]
    set y [g $y]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    set x [g $x]
    set y [g $y]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.19}] [expr {$x + 0.165}] [expr {$y + 0.19}]
}

proc via3 {x y} {
    set x [g $x]
    set y [g $y]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m3 [expr {$x - 0.16}] [expr {$y - 0.21}] [expr {$x + 0.16}] [expr {$y + 0.21}]
    rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

proc via4 {x y} {
    set x [g $x]
    set y [g $y]
    rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
    rect m5 [expr {$x - 0.71}] [expr {$y - 0.71}] [expr {$x + 0.71}] [expr {$y + 0.71}]
}

proc mcon {x y} {
    set x [g $x]
    set y [g $y]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
}

proc tag {net layer x y} {
    box values [g [expr {$x - 0.05}]]um [g [expr {$y - 0.05}]]um [g [expr {$x + 0.05}]]um [g [expr {$y + 0.05}]]um
    label $net c $layer
}

# one generated cell for each set of parameters
proc device {model args} {
    global kit made
    set key [list $model {*}$args]
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell ${kit}$model {*}$args]
    }
    return $made($key)
}

proc place {cell name orient x y} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [g $x]um [g $y]um
    identify $name
}

# capacitors by the centre of the MiM layer; the plate contact is on the right,
# or on the left when flipped
proc cap {name side cx cy {orient 0}} {
    set cell [device cap_mim_m3_1 w $side l $side]
    set dx [expr {$orient eq "0" ? 0.73 : -0.73}]
    place $cell $name $orient [expr {$cx + $dx}] $cy
}

proc strip {side cx {orient 0}} {
    if {$orient eq "0"} {
        return [list [expr {$cx + $side / 2.0 + 1.16}] [expr {$cx + $side / 2.0 + 1.64}]]
    }
    return [list [expr {$cx - $side / 2.0 - 1.64}] [expr {$cx - $side / 2.0 - 1.16}]]
}

# Magic cannot stack a via on the MiM contact, so the top plate is taken up to metal 5
# through a via that abuts it, on the left (Cs units) or above (bridges)
proc topvia {side cx cy {where left}} {
    if {$where eq "left"} {
        set xv [expr {$cx - $side / 2.0 - 0.395}]
        via4 $xv $cy
        return $xv
    }
    set yv [expr {$cy + $side / 2.0 + 0.395}]
    via4 $cx $yv
    return $yv
}

# a unit that serves as a dummy: top plate tied to its own plate contact
proc dummy {name side cx cy} {
    cap $name $side $cx $cy
    rect m4 [expr {$cx + $side / 2.0 - 0.3}] [expr {$cy - 0.3}] [lindex [strip $side $cx] 0] [expr {$cy + 0.3}]
}

# bottom-plate contact of a unit run up or down to a track
proc drop {side cx cy ytrack} {
    lassign [strip $side $cx] x1 x2
    set half [expr {$side / 2.0 + 0.14}]
    if {$ytrack > $cy} {
        rect m4 $x1 [expr {$cy + $half}] $x2 [expr {$ytrack + 0.2}]
    } else {
        rect m4 $x1 [expr {$cy - $half}] $x2 [expr {$ytrack - 0.2}]
    }
    return [expr {($x1 + $x2) / 2.0}]
}

# track level k of the gap above a row of units
proc level {side cy k} {
    return [expr {$cy + $side / 2.0 + 0.64 + 0.7 * $k}]
}

# dummies of a ring join on metal 3
proc ringjoin {side pitchx pitchy cx cy dir} {
    set half [expr {$side / 2.0 + 0.2}]
    if {$dir eq "x"} {
        rect m3 [expr {$cx + $side / 2.0 + 1.5}] [expr {$cy - $half}] [expr {$cx + $pitchx - $half + 0.1}] [expr {$cy + $half}]
    } else {
        rect m3 [expr {$cx - $half}] [expr {$cy + $half - 0.1}] [expr {$cx + $side / 2.0 + 1.66}] [expr {$cy + $pitchy - $half + 0.1}]
    }
}

proc ring {prefix side pitchx pitchy xs ys} {
    set cols [llength $xs]
    set rows [llength $ys]
    for {set c 0} {$c < $cols} {incr c} {
        foreach r [list 0 [expr {$rows - 1}]] {
            dummy ${prefix}_${r}_$c $side [lindex $xs $c] [lindex $ys $r]
            if {$c < $cols - 1} {
                ringjoin $side $pitchx $pitchy [lindex $xs $c] [lindex $ys $r] x
            }
        }
    }
    for {set r 1} {$r < $rows - 1} {incr r} {
        foreach c [list 0 [expr {$cols - 1}]] {
            dummy ${prefix}_${r}_$c $side [lindex $xs $c] [lindex $ys $r]
        }
    }
    for {set r 0} {$r < $rows - 1} {incr r} {
        foreach c [list 0 [expr {$cols - 1}]] {
            ringjoin $side $pitchx $pitchy [lindex $xs $c] [lindex $ys $r] y
        }
    }
}

# floor plan
# Channels of metal 2 tracks run across the switch block: A under the NMOS row (sources
# and drains), B between the rows (NMOS gates, then PMOS sources and drains) and C
# over the PMOS row (gates). Metal 3 risers join a net's tracks and bring the
# capacitor arrays down the corridors beside and between the trim arrays.
set channels {
    A  {VSS REFN VCMI INP/INN BP/BN TP/TN XP/XN SUMP SUMN OUTP OUTN FP/FN GP4/GN4 GP3/GN3
        GP2/GN2 GP1/GN1 GP0/GN0 GNAP0/GNAP1/GNAP2/GNAP3/GNAP4/GNAN0/GNAN1/GNAN2/GNAN3/GNAN4
        TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4}
    BL {P1 P2 RST P1D P2DN P2DP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4}
    BU {INP/INN BP/BN REFP FP/FN GP4/GN4 GP3/GN3 GP2/GN2 GP1/GN1 GP0/GN0
        GPAP0/GPAP1/GPAP2/GPAP3/GPAP4/GPAN0/GPAN1/GPAN2/GPAN3/GPAN4 OUTP OUTN
        TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 VDDA}
    C  {P1DB P2DPB P2DNB RSTB TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4}
}
set pitch 0.8
set ybase(A) 1.0
set ynmos [expr {$ybase(A) + $pitch * 22 + 0.8}]
set ybase(BL) [expr {$ynmos + 3.26 + 1.0}]
set ybase(BU) [expr {$ybase(BL) + $pitch * 16}]
set ypmos [expr {$ybase(BU) + $pitch * 17 + 0.8}]
set ybase(C) [expr {$ypmos + 9.575 + 1.0}]
set ytop_switch [expr {$ybase(C) + $pitch * 13 + 0.2}]
foreach {channel nets} $channels {
    set k 0
    foreach group $nets {
        foreach net [split $group /] {
            set track($channel,$net) [expr {$ybase($channel) + $pitch * $k}]
        }
        incr k
    }
}

# corridor of the P-side array nets at the left edge
set x(SUMP) 1.6
set x(TP) 5.2
set x(OUTN) 6.6
set x(BP) 7.4
set x(VSS.main) 8.2

# bridges, trim arrays and the corridor between them
set cbp [expr {10.5 + $bridge_room / 2.0}]
set trimx [expr {$cbp + $bridge_room / 2.0 + 2.7}]
for {set c -1} {$c <= 8} {incr c} {
    set tpx($c) [expr {$trimx + 5.0 * ($c + 1)}]
}
set i 0
foreach net {VSS.trimp FP GP4 GP3 GP2 GP1 GP0 GN0 GN1 GN2 GN3 GN4 FN VSS.trimn} {
    set x($net) [expr {$tpx(8) + 3.3 + $pitch * $i}]
    incr i
}
for {set c -1} {$c <= 8} {incr c} {
    set tnx($c) [expr {$tpx(8) + 16.3 + 5.0 * ($c + 1)}]
}
set cbn [expr {$tnx(8) + 4.1 + $bridge_room / 2.0}]
set x(XP) $cbp
set x(XN) $cbn
set x(BN) [expr {$cbn + $bridge_room / 2.0 + 2.4}]
set width [expr {$x(BN) + 7.4}]
set x(OUTP) [expr {$width - 6.6}]
set x(TN) [expr {$width - 5.2}]
set x(SUMN) [expr {$width - 1.6}]
set ytr [expr {$ytop_switch + 1.3}]
set trimy [expr {$ytop_switch + 3.6}]
for {set r -1} {$r <= 6} {incr r} {
    set ty($r) [expr {$trimy + 4.7 * ($r + 1)}]
}
set mpx [expr {$unit + 3.0}]
set mpy [expr {$unit + 2.0}]
set mainy [expr {$ty(6) + $unit / 2.0 + 3.5}]
for {set r -1} {$r <= 8} {incr r} {
    set my($r) [expr {$mainy + $mpy * ($r + 1)}]
}
set height [expr {$my(8) + $unit / 2.0 + 1.2}]
set mainx [expr {($x(VSS.main) + $x(BN)) / 2.0 - 5.5 * $mpx}]
for {set c -1} {$c <= 12} {incr c} {
    set mx($c) [expr {$mainx + $mpx * $c}]
}

# Cs and Ci of both sides in one array: each row holds two unit types, so that every
# gap between rows carries at most two plate tracks
set rowa {IP SN IP IP SN IP IP SN IP IP SN IP}
set rowb {IN SP IN IN SP IN IN SP IN IN SP IN}
set units [concat $rowa $rowb $rowb $rowa $rowa $rowb $rowb $rowa]
set plates {IP {SUMP OUTN CIP} IN {SUMN OUTP CIN} SP {TP BP CSP} SN {TN BN CSN}}
# bottom plates go up (1) or down (0) to a track
set updown {
    0 {IP 0 SN 1} 1 {SP 0 IN 1} 2 {IN 0 SP 1} 3 {SN 0 IP 1}
    4 {IP 0 SN 1} 5 {SP 0 IN 1} 6 {IN 0 SP 1} 7 {SN 0 IP 1}
}
set gaps {
    0 {OUTN 1} 1 {BN 0 BP 1} 2 {OUTP 0} 3 {BP 0 BN 1} 4 {OUTN 0}
    5 {BN 0 BP 1} 6 {OUTP 0} 7 {BP 0 BN 1} 8 {OUTN 0}
}
set exit {SUMP left TP left OUTN left BP left SUMN right TN right OUTP right BN right}
set count {CIP 0 CIN 0 CSP 0 CSN 0}

# The plate tracks run on metal 1 along the gaps under a grounded metal 2 sheet, and
# metal 4 in the gaps of the Cs bottom plates is grounded too, so that no bottom plate
# sees a summing node or a top plate of the other side. Ci top plates reach their
# summing-node line over the gap of their own bottom plates; Cs top plates keep a line
# over the row, on the side away from it (metal 5 needs 1.6 um between lines).
proc gap_middle {g} {
    global my mpy
    return [expr {$my([expr {$g - 1}]) + $mpy / 2.0}]
}

proc lane {g net} {
    global gaps
    set tracks [dict get $gaps $g]
    if {[dict size $tracks] == 1} {
        return [gap_middle $g]
    }
    return [expr {[gap_middle $g] + ([dict get $tracks $net] ? 0.3 : -0.3)}]
}

set xs {}
set ys {}
for {set c -1} {$c <= 12} {incr c} { lappend xs $mx($c) }
for {set r -1} {$r <= 8} {incr r} { lappend ys $my($r) }
ring DMAIN $unit $mpx $mpy $xs $ys
rect m3 [expr {$x(VSS.main) - 0.2}] [expr {$my(-1) - 0.5}] [expr {$mx(-1) - $unit / 2.0 - 0.1}] [expr {$my(-1) + 0.5}]

for {set r 0} {$r < 8} {incr r} {
    for {set c 0} {$c < 12} {incr c} {
        set type [lindex $units [expr {12 * $r + $c}]]
        lassign [dict get $plates $type] top bottom prefix
        set k [dict get $count $prefix]
        dict set count $prefix [expr {$k + 1}]
        cap X${prefix}_$k $unit $mx($c) $my($r)

        # bottom plate down to its track, from the plate beside the MiM layer
        set up [dict get $updown $r $type]
        set gap [expr {$r + $up}]
        if {[dict size [dict get $gaps $gap]] == 2 && [dict get $gaps $gap $bottom] == $up} {
            error "track of $bottom in gap $gap lies beyond the other track"
        }
        set xv [expr {$mx($c) + $unit / 2.0 + 0.575}]
        set yv [expr {$my($r) + ($up ? 1 : -1) * ($unit / 2.0 - 0.175)}]
        set yt [lane $gap $bottom]
        via1 $xv $yv
        via2 $xv $yv
        vwire m1 $xv [expr {min($yv, $yt) - 0.15}] [expr {max($yv, $yt) + 0.15}] 0.3
        lappend plate($bottom,$gap) $xv

        # top plate to its line; a Ci plate through a neck into the gap
        if {$type in {IP IN}} {
            set yg [gap_middle $gap]
            vwire m4 $mx($c) [expr {$my($r) + ($up ? 1 : -1) * ($unit / 2.0 - 0.4)}] $yg 1.18
            via4 $mx($c) $yg
            lappend line($top,$yg) $mx($c)
        } else {
            set yl [expr {$my($r) + ($r % 2 ? -1.6 : 1.6)}]
            lappend line($top,$yl) [topvia $unit $mx($c) $yl]
        }
    }
}

# plate tracks out to their corridor, on metal 3 there
foreach key [array names plate] {
    lassign [split $key ,] net gap
    set y [lane $gap $net]
    set xp [lsort -real $plate($key)]
    if {[dict get $exit $net] eq "left"} {
        hwire m1 $y [expr {$x($net) - 0.2}] [expr {[lindex $xp end] + 0.15}] 0.3
    } else {
        hwire m1 $y [expr {[lindex $xp 0] - 0.15}] [expr {$x($net) + 0.2}] 0.3
    }
    via1 $x($net) $y
    via2 $x($net) $y
    lappend reach($net) $y
}

# grounded sheets over the gaps, tied to the dummy ring at both ends; metal 4 keeps
# 0.4 um from the top plates, which are wider than 3 um
set wide 0.4
set strip_end [expr {$unit / 2.0 + 0.14}]
set xring1 [expr {$mx(-1) + $unit / 2.0 + 0.9}]
set xring2 [expr {$mx(12) - $unit / 2.0 + 0.3}]
for {set g 0} {$g <= 8} {incr g} {
    set y [gap_middle $g]
    if {$g == 0 || $g == 8} {
        # The outer gaps hold OUTN's third track, and a whole sheet over it gave OUTN
        # 30 fF more ground than OUTP. Here the sheet covers the Cs units only, where it
        # screens BN from SUMP, and a narrow strip on the dummy side ties it to the ring.
        set row [expr {$g == 0 ? 0 : 7}]
        hwire m2 [expr {$y + ($g == 0 ? -0.675 : 0.675)}] [expr {$xring1 - 0.3}] [expr {$xring2 + 0.3}] 0.3
        hwire m2 $y [expr {$xring1 - 0.3}] [expr {$xring1 + 0.6}] 1.65
        hwire m2 $y [expr {$xring2 - 0.6}] [expr {$xring2 + 0.3}] 1.65
        for {set c 0} {$c < 12} {incr c} {
            if {[lindex $units [expr {12 * $row + $c}]] in {SP SN}} {
                hwire m2 $y [expr {$mx($c) - $unit / 2.0 - 0.65}] [expr {$mx($c) + $unit / 2.0 + 0.65}] 1.65
            }
        }
    } else {
        hwire m2 $y [expr {$xring1 - 0.3}] [expr {$xring2 + 0.3}] 1.65
    }
    foreach xr [list $xring1 $xring2] {
        via2 $xr $y
    }
    if {[dict size [dict get $gaps $g]] == 2} {
        hwire m4 $y [expr {$xring1 - 0.3}] [expr {$xring2 + 0.3}] [expr {$mpy - 2 * ($strip_end + $wide)}]
        foreach xr [list $xring1 $xring2] {
            via3 $xr $y
        }
    }
}

# Grounded metal 4 stands between the plate contact of each unit and the Ci top plate on
# its right. Magic couples a summing-node line to any Cs bottom plate it can see through
# a slot in metal 4, so each Cs top plate is widened over its whole bottom plate but the
# contact strip, and a grounded strip lies beyond it under the line.
set plate_m4 [expr {$unit / 2.0 - 0.195}]
for {set r 0} {$r < 8} {incr r} {
    set side [expr {$r % 2 ? 1 : -1}]
    set yfar [expr {$my($r) + $side * $mpy / 2.0}]
    # beside a dummy row the strip runs on into the dummies' top plates
    if {$r == 0 || $r == 7} {
        set yfar [expr {$my($r) + $side * ($mpy - $plate_m4 + 0.1)}]
    }
    for {set c -1} {$c < 11} {incr c} {
        if {[lindex $units [expr {12 * $r + $c + 1}]] ni {IP IN}} {
            continue
        }
        rect m4 [expr {$mx($c) + $unit / 2.0 + 1.64 + $wide}] [expr {$my($r) - $mpy / 2.0}] \
            [expr {$mx($c) + $mpx - $plate_m4 - $wide}] [expr {$my($r) + $mpy / 2.0}]
    }
    for {set c 0} {$c < 12} {incr c} {
        if {[lindex $units [expr {12 * $r + $c}]] ni {SP SN}} {
            continue
        }
        set cx $mx($c)
        set yedge [expr {$my($r) + $side * ($unit / 2.0 + 0.225)}]
        rect m4 [expr {$cx - $unit / 2.0 - 0.205}] [expr {$my($r) - $side * $strip_end}] \
            [expr {$cx + $unit / 2.0 + 1.16 - $wide}] $yedge
        rect m4 [expr {$cx - $unit / 2.0 - 0.3}] [expr {$yedge + $side * $wide}] \
            [expr {$cx + $mpx - $plate_m4 - $wide}] $yfar
    }
}

# SUMP has a line in three gaps and SUMN in two. Grounded metal 4 fills the N gaps
# between the necks, and a grounded strip lies under the SUMN spine, so that both
# summing nodes see the same ground. The fill keeps 0.4 um from the necks, plate
# contacts and Cs top plates, which are wide metal.
for {set g 2} {$g <= 6} {incr g 4} {
    set y [gap_middle $g]
    for {set c 0} {$c < 12} {incr c} {
        if {[lindex $units [expr {12 * $g + $c}]] ne "IN"} {
            continue
        }
        rect m4 [expr {$mx($c) - 2.93}] [expr {$y - 0.375}] [expr {$mx($c) - 0.99}] [expr {$y + 0.375}]
        if {$c < 11} {
            set next [expr {[lindex $units [expr {12 * $g + $c + 1}]] eq "IN" ? $mx($c) + 4.765 : $mx($c) + 5.425}]
        } else {
            set next [expr {$x(TN) - 1.0}]
        }
        rect m4 [expr {$mx($c) + 0.99}] [expr {$y - 0.375}] $next [expr {$y + 0.375}]
    }
    via3 $mx(12) $y
}
rect m4 [expr {$x(SUMN) - 1.2}] [expr {$ytr + 1.0}] [expr {$x(SUMN) + 1.35}] [expr {$my(8) + 0.3}]
hwire m4 $my(8) [expr {$mx(12) + 3.6}] [expr {$x(SUMN) + 1.2}] 0.6

# The clock tracks no longer pass under SUMP's riser, which now sees the substrate there as
# SUMN's does, and SUMP came out 1.4 fF heavier. The strip under the SUMN spine runs on down
# over SUMN's riser, around its via stack, to make that up.
rect m4 [expr {$x(SUMN) + 0.9}] [expr {$ytr - 12.0}] [expr {$x(SUMN) + 1.35}] [expr {$ytr + 1.1}]
rect m4 [expr {$x(SUMN) - 0.6}] [expr {$ytr - 12.0}] [expr {$x(SUMN) + 1.35}] [expr {$ytr - 0.9}]

# top-plate lines out to their spines: summing nodes on metal 5, top plates on metal 4
foreach key [array names line] {
    lassign [split $key ,] net y
    set xp [lsort -real $line($key)]

    # The lines of the outer gaps lean 0.45 um towards the dummies, off the slot in
    # metal 4 beside the Cs top plates of the end rows, through which they saw BN and
    # TN. A pad as wide as the line still covers each via.
    set yline $y
    if {$y == [gap_middle 0]} {
        set yline [expr {$y - 0.45}]
    } elseif {$y == [gap_middle 8]} {
        set yline [expr {$y + 0.45}]
    }
    if {[dict get $exit $net] eq "left"} {
        hwire m5 $yline [expr {$x($net) - 0.8}] [expr {[lindex $xp end] + 0.8}] 1.6
    } else {
        hwire m5 $yline [expr {[lindex $xp 0] - 0.8}] [expr {$x($net) + 0.8}] 1.6
    }
    if {$yline != $y} {
        foreach xv $xp {
            hwire m5 $y [expr {$xv - 0.8}] [expr {$xv + 0.8}] 1.6
        }
    }
    if {$net in {TP TN}} {
        via4 $x($net) $y
    }
    lappend reach($net) $y
}
foreach net {SUMP SUMN} {
    vwire m5 $x($net) [expr {$ytr - 0.8}] $height 2.0
    via4 $x($net) $ytr
    via3 $x($net) $ytr
    tag $net m5 $x($net) [expr {$height - 0.5}]
}
foreach net {TP TN} {
    set ys [lsort -real $reach($net)]
    vwire m4 $x($net) [expr {$ytr - 0.3}] [expr {[lindex $ys end] + 0.6}] 1.2
    via3 $x($net) $ytr
    tag $net m4 $x($net) [expr {$ytr + 2.0}]
}
foreach net {OUTN OUTP} {
    tag $net m3 $x($net) [expr {$height - 0.5}]
}

# trim arrays
# Rows 0, 1, 4 and 5 hold the fixed units and bit 4 in a checkerboard, so that code 16
# cancels unit against unit; rows 2 and 3 hold bits 3 to 0 about the same centre. The
# P array is drawn here with column 0 outermost; the N array is its mirror image.
# Each row sends one net up to the lowest track of the gap above and one down to the
# highest of the gap below, so every unit of bits 4 and 3 and of the fixed set sees the
# same tracks beside the bridge-node lines. Bit 0 sits next to the corridor so that its
# short track passes over no other strip. The spare unit is a dummy joined to the ring
# beside it: on bit 2's track it added 1.1 fF of the bridge-node line's fringe to bit 2.
set pattern {
    0 {F G4 F G4 F G4 F G4}
    1 {G4 F G4 F G4 F G4 F}
    2 {G2 G3 G2 G3 G3 G2 G3 G2}
    3 {D G3 G1 G3 G3 G1 G3 G0}
    4 {F G4 F G4 F G4 F G4}
    5 {G4 F G4 F G4 F G4 F}
}
# kind: up (1) or down (0), and the track level in that gap
set route {
    0 {F {1 0} G4 {0 2}}
    1 {F {0 2} G4 {1 0}}
    2 {G3 {0 2} G2 {1 0}}
    3 {G3 {1 0} G1 {0 1} G0 {0 2} D {0 0}}
    4 {F {1 0} G4 {0 2}}
    5 {F {1 0} G4 {0 2}}
}
set ybridge [expr {($ty(2) + $ty(3)) / 2.0}]

foreach side {P N} {
    if {$side eq "P"} {
        for {set c -1} {$c <= 8} {incr c} { set ux($c) $tpx($c) }
    } else {
        for {set c -1} {$c <= 8} {incr c} { set ux($c) $tnx($c) }
    }
    set xs {}
    set ys {}
    for {set c -1} {$c <= 8} {incr c} { lappend xs $ux($c) }
    for {set r -1} {$r <= 6} {incr r} { lappend ys $ty($r) }
    ring DTRIM$side $trim 5.0 4.7 $xs $ys
    array unset strips
    set count {}
    for {set r 0} {$r <= 5} {incr r} {
        for {set c 0} {$c <= 7} {incr c} {
            set kind [lindex [dict get $pattern $r] [expr {$side eq "P" ? $c : 7 - $c}]]
            set net [expr {$kind eq "F" ? "F$side" : "G$side[string range $kind 1 end]"}]
            if {$kind eq "D"} {
                dummy DTRIM${side}_x $trim $ux($c) $ty($r)
                ringjoin $trim 5.0 4.7 $ux([expr {$side eq "P" ? $c - 1 : $c}]) $ty($r) x
                continue
            } else {
                set n [expr {[dict exists $count $kind] ? [dict get $count $kind] : 0}]
                dict set count $kind [expr {$n + 1}]
                if {$kind eq "F"} {
                    set name XCF$side$n
                } else {
                    set name XCG$side[string range $kind 1 end]_$n
                }
                cap $name $trim $ux($c) $ty($r)
                topvia $trim $ux($c) $ty($r)
            }
            lassign [dict get $route $r $kind] up lev
            set gap [expr {$r + $up}]
            set y [level $trim $ty([expr {$gap - 1}]) $lev]
            lappend strips($net,$y) [drop $trim $ux($c) $ty($r) $y]
        }
    }
    # tracks of the fixed set and bits 4 to 2 span the whole row, so that they match
    foreach key [array names strips] {
        lassign [split $key ,] net y
        set xp [lsort -real $strips($key)]
        set full [expr {[string index $net end] ni {0 1}}]
        if {$side eq "P"} {
            set x1 [expr {$full ? $ux(0) + 1.92 : [lindex $xp 0] - 0.24}]
            hwire m4 $y $x1 [expr {$x($net) + 0.2}] 0.4
        } else {
            set x2 [expr {$full ? $ux(7) + 2.64 : [lindex $xp end] + 0.24}]
            hwire m4 $y [expr {$x($net) - 0.2}] $x2 0.4
        }
        via3 $x($net) $y
        lappend reach($net) $y
    }

    # Every other unit gets about 0.5 fF of fringe to the bridge node from its share of
    # a track along the rows, and the P unit of bit 0 another 0.17 fF from the top via
    # of a right-hand neighbour. Bit 0 makes them up with a metal-2 stub from its riser
    # along its own track level, which passes under the strips of bit 1 instead of
    # screening their track; metal 3 must keep 1.34 um from the MiM layer. The lengths
    # give bit 0 the 1.52 fF of the other units.
    set y [lindex [split [array names strips G${side}0,*] ,] 1]
    set xr $x(G${side}0)
    via2 $xr $y
    if {$side eq "P"} {
        hwire m2 $y [expr {$xr - 45.5}] [expr {$xr + 0.2}] 1.0
    } else {
        hwire m2 $y [expr {$xr - 0.2}] [expr {$xr + 23.5}] 1.0
    }

    # bridge under the spine of its bridge node, plate contact towards the top-plate spine
    set xnode [expr {$side eq "P" ? $x(XP) : $x(XN)}]
    set orient [expr {$side eq "P" ? "0h" : "0"}]
    cap XCB$side $bridge $xnode $ybridge $orient
    topvia $bridge $xnode $ybridge above
    lassign [strip $bridge $xnode $orient] x1 x2
    if {$side eq "P"} {
        hwire m4 $ybridge [expr {$x(TP) + 0.5}] [expr {$x1 + 0.1}] 0.6
        set xend [expr {$ux(7) + 2.94}]
        set xstart [expr {$xnode - 0.8}]
    } else {
        hwire m4 $ybridge [expr {$x2 - 0.1}] [expr {$x(TN) - 0.5}] 0.6
        set xstart [expr {$ux(0) - 2.2}]
        set xend [expr {$xnode + 0.8}]
    }
    # bridge-node lines over the unit rows, and their spine
    for {set r 0} {$r <= 5} {incr r} {
        hwire m5 $ty($r) $xstart $xend 1.6
    }
    vwire m5 $xnode [expr {$ty(-1) - 0.8}] [expr {$ty(5) + 0.8}] 1.6
    via4 $xnode $ty(-1)
    via3 $xnode $ty(-1)
    set reach(X$side) $ty(-1)
    tag X$side m5 $xnode [expr {$ty(4) + 2.35}]
}

# trim rings to ground
rect m3 [expr {$tpx(8) + 2.5}] [expr {$ty(-1) - 0.5}] [expr {$x(VSS.trimp) + 0.2}] [expr {$ty(-1) + 0.5}]
rect m3 [expr {$x(VSS.trimn) - 0.2}] [expr {$ty(-1) - 0.5}] [expr {$tnx(-1) - 1.1}] [expr {$ty(-1) + 0.5}]
set reach(VSS.trimp) [expr {$ty(-1) + 0.3}]
set reach(VSS.trimn) [expr {$ty(-1) + 0.3}]
set reach(VSS.main) [expr {$my(-1) + 0.3}]
lappend reach(OUTN) $height
lappend reach(OUTP) $height

# switch block
# NMOS and PMOS rows: name, model, w, l, left contact, gate, right contact. Each PMOS
# stands over the NMOS named after it. LVT devices keep 0.6 um more space for their implant.
set nmos {
    MXRP nfet_01v8 0.42 0.15 XP P1 VCMI
    MTCP nfet_01v8 1 0.15 TP P1 VCMI
    MTSP nfet_01v8 2 0.15 TP P2 SUMN
    MRSP nfet_01v8 1 0.15 SUMP RST VCMI
    MBIPN nfet_01v8_lvt 2 0.15 INP P1D BP
    MDNPN nfet_01v8 1 0.15 BP P2DN REFN
    MFRP nfet_01v8 0.42 0.15 FP P1D REFN
    MFNP nfet_01v8 0.42 0.15 FP P2DN REFN
}
foreach b {4 3 2 1 0} {
    lappend nmos MGRP$b nfet_01v8 0.42 0.15 GP$b P1D REFN \
        MGHP$b nfet_01v8 0.42 0.15 GP$b TRIMB$b REFN \
        MGNBP$b nfet_01v8 0.42 0.15 GP$b TRIM$b GNAP$b \
        MGNAP$b nfet_01v8 0.42 0.15 GNAP$b P2DP REFN
}
lappend nmos MROUTN nfet_01v8_lvt 2 0.15 OUTP RST OUTN
foreach b {0 1 2 3 4} {
    lappend nmos MTIN$b nfet_01v8 0.42 0.15 TRIMB$b TRIM$b VSS
}
foreach b {0 1 2 3 4} {
    lappend nmos MGNAN$b nfet_01v8 0.42 0.15 REFN P2DN GNAN$b \
        MGNBN$b nfet_01v8 0.42 0.15 GNAN$b TRIM$b GN$b \
        MGHN$b nfet_01v8 0.42 0.15 REFN TRIMB$b GN$b \
        MGRN$b nfet_01v8 0.42 0.15 REFN P1D GN$b
}
lappend nmos MFNN nfet_01v8 0.42 0.15 REFN P2DP FN \
    MFRN nfet_01v8 0.42 0.15 REFN P1D FN \
    MDNNN nfet_01v8 1 0.15 REFN P2DP BN \
    MBINN nfet_01v8_lvt 2 0.15 BN P1D INN \
    MRSN nfet_01v8 1 0.15 VCMI RST SUMN \
    MTSN nfet_01v8 2 0.15 SUMP P2 TN \
    MTCN nfet_01v8 1 0.15 VCMI P1 TN \
    MXRN nfet_01v8 0.42 0.15 VCMI P1 XN

set pmos {
    MBIPP MBIPN pfet_01v8_lvt 8 0.35 INP P1DB BP
    MDRPP MDNPN pfet_01v8 2 0.15 BP P2DPB REFP
    MFPP MFRP pfet_01v8 0.42 0.15 FP P2DPB REFP
}
foreach b {4 3 2 1 0} {
    lappend pmos MGPAP$b MGRP$b pfet_01v8 0.42 0.15 GPAP$b P2DNB REFP \
        MGPBP$b MGHP$b pfet_01v8 0.42 0.15 GP$b TRIMB$b GPAP$b
}
lappend pmos MROUTP MROUTN pfet_01v8_lvt 8 0.35 OUTP RSTB OUTN
foreach b {0 1 2 3 4} {
    lappend pmos MTIP$b MTIN$b pfet_01v8 0.42 0.15 TRIMB$b TRIM$b VDDA
}
foreach b {0 1 2 3 4} {
    lappend pmos MGPBN$b MGHN$b pfet_01v8 0.42 0.15 GPAN$b TRIMB$b GN$b \
        MGPAN$b MGRN$b pfet_01v8 0.42 0.15 REFP P2DPB GPAN$b
}
lappend pmos MFPN MFRN pfet_01v8 0.42 0.15 REFP P2DNB FN \
    MDRNP MDNNN pfet_01v8 2 0.15 REFP P2DNB BN \
    MBINP MBINN pfet_01v8_lvt 8 0.35 BN P1DB INN

proc pin {channel net x} {
    global pins
    lappend pins($channel,$net) $x
}

# a lead from a contact straight to its net's track, with its via
proc lead {channel net x yfrom} {
    global track
    set y $track($channel,$net)
    vwire m1 $x $yfrom $y 0.23
    via1 $x $y
    pin $channel $net $x
}

proc fet {name model w l x row nets} {
    global ynmos ypmos
    lassign $nets left gate right
    set n [string match nfet* $model]
    set y [expr {$n ? $ynmos + $w / 2.0 + 0.63 : $ypmos + $w / 2.0 + 0.655}]
    place [device $model w $w l $l nf 1 topc 1 botc 0] $name 0 $x $y
    set pad [expr {$y - ($n ? 0.155 : 0.18)}]
    set sd [expr {$l / 2.0 + 0.145}]
    set bottom [expr {$pad - $w / 2.0 + 0.1}]
    set gatetop [expr {$y + $w / 2.0 + ($n ? 0.235 : 0.255) - 0.1}]
    set channel [expr {$n ? "A" : "BU"}]
    lead $channel $left [expr {$x - $sd}] $bottom
    lead $channel $right [expr {$x + $sd}] $bottom
    lead [expr {$n ? "BL" : "C"}] $gate $x $gatetop
    # guard ring to its supply
    set xr [expr {$x - 0.79 - ($l - 0.15) / 2.0}]
    mcon $xr $pad
    lead $channel [expr {$n ? "VSS" : "VDDA"}] $xr $pad
}

set xfet 5.0
set last ""
foreach {name model w l left gate right} $nmos {
    set lvt [string match *lvt $model]
    if {$last ne ""} {
        set xfet [expr {$xfet + (($lvt || $last) ? 2.7 : 2.1)}]
    }
    set last $lvt
    set xdev($name) $xfet
    fet $name $model $w $l $xfet n [list $left $gate $right]
}
foreach {name under model w l left gate right} $pmos {
    fet $name $model $w $l $xdev($under) p [list $left $gate $right]
}
set xmin [expr {$xdev(MXRP) - 1.2}]
set xmax [expr {$xdev(MXRN) + 1.2}]
rect nwell $xmin [expr {$ypmos - 0.265}] $xmax [expr {$ypmos + 9.575}]

# risers: the array nets come down the corridors, the rest join their own tracks
set risers {
    SUMP {A} TP {A} OUTN {A BU} BP {A BU} VSS.main {A} XP {A}
    VSS.trimp {A} FP {A BU} GP4 {A BU} GP3 {A BU} GP2 {A BU} GP1 {A BU} GP0 {A BU}
    GN0 {A BU} GN1 {A BU} GN2 {A BU} GN3 {A BU} GN4 {A BU} FN {A BU} VSS.trimn {A}
    XN {A} BN {A BU} OUTP {A BU} TN {A} SUMN {A}
    INP {A BU} INN {A BU}
}
set x(INP) [expr {$xdev(MBIPN) + 1.35}]
set x(INN) [expr {$xdev(MBINN) - 1.35}]
foreach b {0 1 2 3 4} {
    set x(TRIMB$b) [expr {$x(VSS.trimn) + 0.8 * ($b + 1)}]
    set x(TRIM$b) [expr {$x(VSS.trimn) + 0.8 * ($b + 6)}]
    lappend risers TRIMB$b {A BL BU C} TRIM$b {BL C}
}
foreach {riser channels} $risers {
    set net [lindex [split $riser .] 0]
    set ys {}
    foreach channel $channels {
        set y $track($channel,$net)
        lappend ys $y
        via2 $x($riser) $y
        pin $channel $net $x($riser)
    }
    if {[info exists reach($riser)]} {
        set ys [concat $ys $reach($riser)]
    } elseif {[info exists reach($net)] && $riser eq $net} {
        set ys [concat $ys $reach($net)]
    }
    set ys [lsort -real $ys]
    vwire m3 $x($riser) [expr {[lindex $ys 0] - 0.2}] [expr {[lindex $ys end] + 0.2}] 0.4
}

# supplies, references and the inputs on the side edges
set left {VSS A REFN A VCMI A INP A REFP BU VDDA BU}
foreach {net channel} $left {
    pin $channel $net 0.0
    tag $net m2 0.3 $track($channel,$net)
}
pin A INN $width
tag INN m2 [expr {$width - 0.3}] $track(A,INN)

# Clocks and trim bits come up from the bottom edge on metal 4, in two groups placed alike
# about the centre: the left one over OUTN's tracks and the right one over OUTP's, clear of
# the trim risers. Grounded metal 3 under each group screens channels A and BU, where the
# summing nodes and the outputs run, so that a clock riser sees neither side. Entering at the
# left edge, the clock tracks had crossed the risers of the P side alone. The shields are wide
# metal, so they keep 0.45 um from the trim risers.
set bottom {
    0 {P1 BL P2 BL RST BL P1D BL P2DN BL P2DP BL P1DB C P2DPB C}
    1 {P2DNB C RSTB C TRIM0 BL TRIM1 BL TRIM2 BL TRIM3 BL TRIM4 BL}
}
set reach_out [expr {$x(TRIM4) + 0.2 + 0.45 + 3.6 - $width / 2.0}]
set shields [list A VSS [expr {$track(A,VSS) - 0.4}] [expr {$track(A,TRIMB4) + 0.45}] \
    BU VDDA [expr {$track(BU,INP) - 0.45}] [expr {$track(BU,VDDA) + 0.4}]]
foreach {group nets} $bottom {
    set xc [expr {$width / 2.0 + ($group ? 1 : -1) * $reach_out}]
    set k 0
    foreach {net channel} $nets {
        set xr [expr {$xc + $pitch * ($k - 3.5)}]
        set y $track($channel,$net)
        vwire m4 $xr 0 [expr {$y + 0.2}] 0.4
        via3 $xr $y
        via2 $xr $y
        rect m3 [expr {$xr - 0.2}] [expr {$y - 0.33}] [expr {$xr + 0.2}] [expr {$y + 0.33}]
        pin $channel $net $xr
        tag $net m4 $xr 0.3
        incr k
    }
    foreach {channel net y1 y2} $shields {
        rect m3 [expr {$xc - 3.6}] $y1 [expr {$xc + 3.6}] $y2
        foreach dx {-3.0 0.0 3.0} {
            via2 [expr {$xc + $dx}] $track($channel,$net)
            pin $channel $net [expr {$xc + $dx}]
        }
    }
}

# metal 2 along each track, and a check that nets sharing a track keep apart
foreach key [lsort [array names pins]] {
    lassign [split $key ,] channel net
    set xs [lsort -real $pins($key)]
    set x1 [expr {[lindex $xs 0] - 0.2}]
    set x2 [expr {[lindex $xs end] + 0.2}]
    set y $track($channel,$net)
    foreach {other span} [array get spans $channel,*] {
        lassign $span oy ox1 ox2
        if {$oy == $y && $x1 < $ox2 + 0.3 && $ox1 < $x2 + 0.3} {
            error "tracks of $key and $other overlap"
        }
    }
    set spans($key) [list $y $x1 $x2]
    hwire m2 $y $x1 $x2 0.4
}

# inner nets that benches probe
tag BP m3 $x(BP) [expr {$ytr + 2.0}]
tag BN m3 $x(BN) [expr {$ytr + 2.0}]

select top cell
puts "et_int1_sc: [format %.2f $width] x [format %.2f $height] um"
gds write et_int1_sc
quit -noprompt
