set kit sky130::sky130_fd_pr__
drc off
cellname rename (UNNAMED) et_int1_ota
load et_int1_ota

# the 5 nm grid; snap and tag are Magic's own commands, so no procedure takes their names
proc on_grid {v} {
    return [format %.3f [expr {round($v / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [on_grid [expr {min($x1, $x2)}]]um [on_grid [expr {min($y1, $y2)}]]um \
        [on_grid [expr {max($x1, $x2)}]]um [on_grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m3 [expr {$x - 0.21}] [expr {$y - 0.3}] [expr {$x + 0.21}] [expr {$y + 0.3}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc pin_label {name layer x y} {
    box values [on_grid [expr {$x - 0.1}]]um [on_grid [expr {$y - 0.1}]]um [on_grid [expr {$x + 0.1}]]um [on_grid [expr {$y + 0.1}]]um
    label $name c $layer
}

# transistors
# every transistor has its gate contacts at the bottom only, so its source and drain
# columns run up in metal 1 past the guard ring to the tracks above it and its gates
# drop to the tracks below; the offsets are those of the kit's generator
proc mos {name model x y w l nf} {
    global kit devices
    set cell [magic::gencell_makecell ${kit}$model w $w l $l nf $nf topc 0 botc 1 \
        guard 1 viagl 100 viagr 100]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [on_grid $x]um [on_grid $y]um
    identify $name
    set n [string match nfet* $model]
    set pitch [expr {($nf > 1 && $l < 0.185) ? 0.475 : $l + 0.29}]
    set devices($name) [dict create x $x y $y w $w l $l nf $nf pitch $pitch \
        gpc [expr {$n ? 0.275 : 0.32}] yd [expr {$n ? 0.155 : 0.18}] \
        gx [expr {($nf - 1) * $pitch + $l + 1.43}] \
        gy [expr {$w + ($n ? 0.275 : 0.32) + 0.985}]]
}

# height of a transistor's guard ring
proc ring_height {model w} {
    return [expr {$w + ([string match nfet* $model] ? 0.275 : 0.32) + 0.985}]
}

proc prop {name key} {
    global devices
    return [dict get $devices($name) $key]
}

proc column_x {name k} {
    return [expr {[prop $name x] + ($k - [prop $name nf] / 2.0) * [prop $name pitch]}]
}

proc gate_x {name j} {
    return [expr {[prop $name x] + ($j - ([prop $name nf] - 1) / 2.0) * [prop $name pitch]}]
}

proc column_top {name} {
    return [expr {[prop $name y] + [prop $name yd] + [prop $name w] / 2.0}]
}

proc contact_y {name} {
    return [expr {[prop $name y] + [prop $name yd] - [prop $name w] / 2.0 - [prop $name gpc]}]
}

proc ring_x {name side} {
    return [expr {[prop $name x] + $side * [prop $name gx] / 2.0}]
}

proc ring_top {name} {
    return [expr {[prop $name y] + [prop $name gy] / 2.0}]
}

proc ring_bottom {name} {
    return [expr {[prop $name y] - [prop $name gy] / 2.0}]
}

# one well under neighbouring pmos of the same body, since separate wells would need
# 1.27 um between them
proc well {cells} {
    set x1 1e9
    set x2 -1e9
    set y1 1e9
    set y2 -1e9
    foreach cell $cells {
        set x1 [expr {min($x1, [ring_x $cell -1] - 0.3)}]
        set x2 [expr {max($x2, [ring_x $cell 1] + 0.3)}]
        set y1 [expr {min($y1, [ring_bottom $cell] - 0.3)}]
        set y2 [expr {max($y2, [ring_top $cell] + 0.3)}]
    }
    rect nwell $x1 $y1 $x2 $y2
}

# tracks
# a level is a band of devices that share metal 2 tracks 0.6 um apart, drains and
# sources above and gates below; nets joined by a slash share one track
proc level {name top bottom cells} {
    global level devices
    set ytop -1e9
    set ybot 1e9
    foreach cell $cells {
        set ytop [expr {max($ytop, [ring_top $cell])}]
        set ybot [expr {min($ybot, [ring_bottom $cell])}]
        dict set devices($cell) level $name
    }
    set level($name) [dict create up {} down {} top $ytop]
    set i 0
    foreach nets $top {
        foreach net [split $nets /] {
            dict set level($name) up $net [expr {$ytop + 0.6 + 0.6 * $i}]
        }
        dict set level($name) top [expr {$ytop + 0.6 + 0.6 * $i}]
        incr i
    }
    set i 0
    foreach nets $bottom {
        foreach net [split $nets /] {
            dict set level($name) down $net [expr {$ybot - 0.6 - 0.6 * $i}]
        }
        incr i
    }
}

# centre of the next level up, clear of the top track of the one below
proc above {band below height} {
    global level
    return [expr {[dict get $level($band) top] + 0.7 + 0.6 * $below + $height / 2.0}]
}

proc track {band net} {
    global level
    foreach side {up down} {
        if {[dict exists $level($band) $side $net]} {
            return [dict get $level($band) $side $net]
        }
    }
    error "no track $net in level $band"
}

proc pin {band net x} {
    global pins
    lappend pins($band,$net) $x
}

# column k of a transistor up to its net's track
proc column {name k net} {
    set band [prop $name level]
    set x [column_x $name $k]
    set y [track $band $net]
    rect m1 [expr {$x - 0.115}] [column_top $name] [expr {$x + 0.115}] $y
    via1 $x $y
    pin $band $net $x
}

proc columns {name nets} {
    set k 0
    foreach net $nets {
        if {$net ne "-"} {
            column $name $k $net
        }
        incr k
    }
}

# guard ring sides up to the track of the body net
proc ring {name net} {
    set band [prop $name level]
    set y [track $band $net]
    foreach side {-1 1} {
        set x [ring_x $name $side]
        rect m1 [expr {$x - 0.115}] [ring_bottom $name] [expr {$x + 0.115}] $y
        via1 $x $y
        pin $band $net $x
    }
}

# gate contacts j1 to j2 joined along the contact row
proc bridge {name j1 j2} {
    set y [contact_y $name]
    rect m1 [gate_x $name $j1] [expr {$y - 0.115}] [gate_x $name $j2] [expr {$y + 0.115}]
}

# gate j down to its net's track
proc gate {name j net} {
    set band [prop $name level]
    set x [gate_x $name $j]
    set y [track $band $net]
    rect m1 [expr {$x - 0.115}] [contact_y $name] [expr {$x + 0.115}] $y
    via1 $x $y
    pin $band $net $x
}

# dummy gate j tied to the outer column k beside it
proc tie {name j k} {
    set xgate [gate_x $name $j]
    set xcolumn [column_x $name $k]
    set y [contact_y $name]
    set edge [expr {$xcolumn < $xgate ? $xcolumn - 0.115 : $xcolumn + 0.115}]
    rect m1 $edge [expr {$y - 0.115}] $xgate [expr {$y + 0.115}]
    rect m1 [expr {$xcolumn - 0.115}] $y [expr {$xcolumn + 0.115}] [column_top $name]
}

# metal 2 along each track, through every pin and trunk on it
proc straps {} {
    global pins
    foreach key [lsort [array names pins]] {
        lassign [split $key ,] band net
        set y [track $band $net]
        set xs [lsort -real $pins($key)]
        set x1 [expr {[lindex $xs 0] - 0.14}]
        set x2 [expr {[lindex $xs end] + 0.14}]
        rect m2 $x1 [expr {$y - 0.18}] $x2 [expr {$y + 0.18}]
        lappend used([on_grid $y]) [list $x1 $x2 $key]
    }
    foreach y [array names used] {
        set spans [lsort -real -index 0 $used($y)]
        for {set i 1} {$i < [llength $spans]} {incr i} {
            lassign [lindex $spans [expr {$i - 1}]] a1 a2 k1
            lassign [lindex $spans $i] b1 b2 k2
            if {$b1 < $a2 + 0.2} {
                error "straps $k1 and $k2 collide at y $y"
            }
        }
    }
}

# metal 3 trunk of a net at x, tapping a track in each level given (LEVEL or
# LEVEL:TRACK); ends, when given, carry it on to those heights
proc trunk {net x taps {width 0.4} {ends {}}} {
    global trunks
    set ys $ends
    foreach tap $taps {
        lassign [split $tap :] band name
        if {$name eq ""} {
            set name $net
        }
        set y [track $band $name]
        lappend ys $y
        via2 $x $y
        pin $band $name $x
    }
    set ys [lsort -real $ys]
    set half [expr {$width / 2.0}]
    set y1 [expr {[lindex $ys 0] - 0.2}]
    set y2 [expr {[lindex $ys end] + 0.2}]
    rect m3 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    foreach other $trunks {
        lassign $other other_net other_x other_half other_y1 other_y2
        if {$other_net ne $net && abs($other_x - $x) < $half + $other_half + 0.3 && $y1 < $other_y2 + 0.3 && $other_y1 < $y2 + 0.3} {
            error "trunks $net and $other_net collide near x $x"
        }
    }
    lappend trunks [list $net $x $half $y1 $y2]
}
set trunks {}

# capacitors and resistors, centred on their bottom plate or body
proc mim {name x y side flip} {
    global kit
    set cell [magic::gencell_makecell ${kit}cap_mim_m3_1 w $side l $side]
    box values 0 0 0 0
    if {$flip} {
        getcell $cell h child 0 0 parent [on_grid $x]um [on_grid $y]um
    } else {
        getcell $cell child 0 0 parent [on_grid $x]um [on_grid $y]um
    }
    identify $name
}

proc res {name x y l} {
    global kit
    set cell [magic::gencell_makecell ${kit}res_high_po_0p35 l $l viagl 100 viagr 100]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [on_grid $x]um [on_grid $y]um
    identify $name
}

# nmos bias: cascode and replica legs, vref1 diode and its mirror
set y 0
mos MNBNC nfet_01v8 -18.0 $y 2.5 0.5 1
mos MNR nfet_01v8 3.0 $y 2.5 1 2
mos MNCNA nfet_01v8 7.0 $y 2.5 0.5 1
mos MNCNB nfet_01v8 13.0 $y 1 7 1
level nbias {VSS kcn/bnx vcn/vbn vbref vref1} {vcn.g vref1.g} {MNBNC MNR MNCNA MNCNB}
columns MNBNC {bnx vbn}
columns MNR {vref1 VSS vbref}
columns MNCNA {kcn vcn}
columns MNCNB {kcn VSS}
foreach cell {MNBNC MNR MNCNA MNCNB} {
    ring $cell VSS
}
gate MNBNC 0 vcn.g
bridge MNR 0 1
gate MNR 0 vref1.g
gate MNCNA 0 vcn.g
gate MNCNB 0 vcn.g

# fold-node sinks, W = 1 um and L = 4 um: two rows of nine fingers in common centroid,
# the bias unit at one end of the first row and the vcp leg at the far end of the second
set y [above nbias 1 [ring_height nfet 1]]
mos MSINKA nfet_01v8 0 $y 1 4 9
level sinka {VSS fn/bnx fp} {vbn} {MSINKA}
columns MSINKA {bnx VSS fp VSS fn VSS fn VSS fp VSS}
ring MSINKA VSS
bridge MSINKA 0 8
gate MSINKA 4 vbn

set y [above sinka 1 [ring_height nfet 1]]
mos MSINKB nfet_01v8 0 $y 1 4 9
level sinkb {VSS fp/vcp fn} {vbn} {MSINKB}
columns MSINKB {VSS fn VSS fp VSS fp VSS fn VSS vcp}
ring MSINKB VSS
bridge MSINKB 0 8
gate MSINKB 4 vbn

# first-stage CMFB mirrors and their fold-node outputs, W = 2 um and L = 2 um
set y [above sinkb 2 [ring_height nfet 2]]
mos MNQ nfet_01v8 0 $y 2 2 10
level nq {VSS fp/fn/cmx/cmy} {ncm cmd} {MNQ}
columns MNQ {VSS VSS fp VSS cmx VSS cmy VSS fn VSS VSS}
ring MNQ VSS
tie MNQ 0 0
bridge MNQ 1 4
gate MNQ 4 ncm
bridge MNQ 5 6
gate MNQ 6 cmd
bridge MNQ 7 8
gate MNQ 7 ncm
tie MNQ 9 10

# nmos cascodes on vcn
set y [above nq 1 [ring_height nfet 2.5]]
mos MNKP nfet_01v8 -6.37 $y 2.5 0.5 4
mos MNCMC nfet_01v8 -1.86 $y 2.5 0.5 2
mos MNDMC nfet_01v8 1.86 $y 2.5 0.5 2
mos MNKN nfet_01v8 6.37 $y 2.5 0.5 4
level nk {VSS fp/fn/cmx/cmy ncm/cmd/g2p/g2n} {vcn} {MNKP MNCMC MNDMC MNKN}
columns MNKP {fp g2p fp g2p fp}
columns MNCMC {cmx ncm cmx}
columns MNDMC {cmy cmd cmy}
columns MNKN {fn g2n fn g2n fn}
foreach cell {MNKP MNCMC MNDMC MNKN} {
    ring $cell VSS
}
bridge MNKP 0 3
gate MNKP 1 vcn
bridge MNCMC 0 1
gate MNCMC 0 vcn
bridge MNDMC 0 1
gate MNDMC 1 vcn
bridge MNKN 0 3
gate MNKN 2 vcn

# input pair: 16 fingers of W = 10 um interdigitated ABBA in its own well with two
# dummies at each end, flanked by the two CMFB pairs in wells of their own
set y [above nk 3 [ring_height pfet 10]]
mos MCMA pfet_01v8_lvt -14.91 $y 8 1 6
mos M1 pfet_01v8_lvt 0 $y 10 0.5 20
mos MCMB pfet_01v8_lvt 14.91 $y 8 1 6
level pair {tail/ta/tb fp fn ncm cmd} {INP/g2p/g2n INN vref1} {MCMA M1 MCMB}
columns M1 {tail tail tail fp tail fn tail fn tail fp tail fp tail fn tail fn tail fp tail tail tail}
ring M1 tail
bridge M1 0 1
tie M1 0 0
bridge M1 2 3
bridge M1 4 7
bridge M1 8 11
bridge M1 12 15
bridge M1 16 17
bridge M1 18 19
tie M1 19 20
foreach j {3 9 10 16} {
    gate M1 $j INP
}
foreach j {5 6 13 14} {
    gate M1 $j INN
}
columns MCMA {ta ta cmd ta ncm ta ta}
ring MCMA ta
tie MCMA 0 0
bridge MCMA 1 2
gate MCMA 1 g2p
bridge MCMA 3 4
gate MCMA 3 vref1
tie MCMA 5 6
columns MCMB {tb tb ncm tb cmd tb tb}
ring MCMB tb
tie MCMB 0 0
bridge MCMB 1 2
gate MCMB 2 vref1
bridge MCMB 3 4
gate MCMB 4 g2n
tie MCMB 5 6

# pmos mirror row on IB, W = 10 um and L = 1 um fingers, mirrored about the tail
set y [above pair 1 [ring_height pfet 10]]
mos MIRROR pfet_01v8 0 $y 10 1 28
mos MPCN pfet_01v8 20.845 $y 10 1 1
level mirror {VDDA vbn/up/ta/tail/tb/un/vref1 IB.c/vcn} {IB} {MIRROR MPCN}
columns MIRROR {vbn VDDA up VDDA up VDDA ta VDDA tail VDDA tail VDDA tail VDDA IB.c
    VDDA tail VDDA tail VDDA tail VDDA tb VDDA un VDDA un VDDA vref1}
columns MPCN {VDDA vcn}
ring MIRROR VDDA
ring MPCN VDDA
well {MIRROR MPCN}
bridge MIRROR 0 27
gate MIRROR 13 IB
gate MIRROR 14 IB
gate MPCN 0 IB

# pmos cascodes, second-stage loads on ctl between them, and the vcp and vbref legs
set y [above mirror 2 [ring_height pfet 5]]
mos MPKP pfet_01v8 -14.19 $y 5 0.5 4
mos MP2 pfet_01v8 0 $y 5 0.5 18
mos MPKN pfet_01v8 14.19 $y 5 0.5 4
mos MPCPA pfet_01v8 18.305 $y 5 0.5 1
mos MPCPB pfet_01v8 21.985 $y 1 2 1
mos MPRB pfet_01v8 25.665 $y 5 0.5 1
level pk {VDDA up/OUTP/un/kcp/vbref g2p/OUTN/g2n/vcp} {ctl/vbref.g vcp.g} {MPKP MP2 MPKN MPCPA MPCPB MPRB}
columns MPKP {up g2p up g2p up}
columns MP2 {VDDA VDDA OUTP VDDA OUTN VDDA OUTN VDDA OUTP VDDA OUTP VDDA OUTN VDDA OUTN VDDA OUTP VDDA VDDA}
columns MPKN {un g2n un g2n un}
columns MPCPA {kcp vcp}
columns MPCPB {kcp VDDA}
columns MPRB {vbref VDDA}
foreach cell {MPKP MP2 MPKN MPCPA MPCPB MPRB} {
    ring $cell VDDA
}
well {MPKP MP2 MPKN MPCPA MPCPB MPRB}
bridge MPKP 0 3
gate MPKP 1 vcp.g
tie MP2 0 0
bridge MP2 1 16
gate MP2 8 ctl
gate MP2 9 ctl
tie MP2 17 18
bridge MPKN 0 3
gate MPKN 2 vcp.g
gate MPCPA 0 vcp.g
gate MPCPB 0 vcp.g
gate MPRB 0 vbref.g

# second-stage drivers, W = 2.5 um and L = 1 um: 16 fingers interdigitated ABBA
# with a dummy at each end; VSS is the top track, so no output runs beside a clock track
set y [above pk 2 [ring_height nfet 2.5]]
mos MN2 nfet_01v8 0 $y 2.5 1 18
level n2 {OUTP OUTN VSS} {g2p g2n} {MN2}
columns MN2 {VSS VSS OUTP VSS OUTN VSS OUTN VSS OUTP VSS OUTP VSS OUTN VSS OUTN VSS OUTP VSS VSS}
ring MN2 VSS
tie MN2 0 0
bridge MN2 1 2
bridge MN2 3 6
bridge MN2 7 10
bridge MN2 11 14
bridge MN2 15 16
tie MN2 17 18
foreach j {2 8 9 15} {
    gate MN2 $j g2p
}
foreach j {4 5 12 13} {
    gate MN2 $j g2n
}

# Reset switch across the first-stage outputs, centred between the g2p and g2n trunks so
# that each output reaches it over the same length. A VSS and VDDA line lies between its
# tracks and the clock tracks of the switches above.
set y [above n2 2 [ring_height pfet 1]]
mos MRSN nfet_01v8_lvt -1.6 $y 1 0.15 1
mos MRSP pfet_01v8_lvt 1.6 $y 1 0.35 1
level rs {g2p.c g2n.c VSS/VDDA} {RST RSTB} {MRSN MRSP}
columns MRSN {g2p.c g2n.c}
columns MRSP {g2p.c g2n.c}
ring MRSN VSS
ring MRSP VDDA
gate MRSN 0 RST
gate MRSP 0 RSTB

# Power-down clamps: g2p and g2n to VSS either side of the ctl clamp to VDDA, whose two fingers
# share their drain on the centre line. The VSS and VDDA lines lie between their outputs and the
# clock tracks of the switches above.
set y [above rs 2 [ring_height pfet 0.42]]
mos MOFFP nfet_01v8 -4.6 $y 0.42 1 1
mos MOFFC pfet_01v8 0 $y 0.42 1 2
mos MOFFN nfet_01v8 4.6 $y 0.42 1 1
level off {g2p.o/ctl.o/g2n.o VSS VDDA} {PD PDB} {MOFFP MOFFC MOFFN}
columns MOFFP {g2p.o VSS}
columns MOFFC {VDDA ctl.o VDDA}
columns MOFFN {VSS g2n.o}
ring MOFFP VSS
ring MOFFC VDDA
ring MOFFN VSS
well {MOFFC}
gate MOFFP 0 PD
bridge MOFFC 0 1
gate MOFFC 0 PDB
gate MOFFC 1 PDB
gate MOFFN 0 PD

# switched-capacitor CMFB switches, one transmission gate per pair, mirrored about
# the centre: ctl and rpb innermost, then vbref, VCMO, and the outputs outermost
set y [above off 4 [ring_height pfet 1]]
set switches {
    SB ctl rpb P1 P1B
    SD rpb vbref P2 P2B
    SC rpt VCMO P2 P2B
    SA rpt OUTP P1 P1B
}
set x 2.0
foreach {switch inner outer on off} $switches {
    foreach {side sign half} {P -1 l N 1 r} {
        set inside $inner
        set outside $outer
        if {$side eq "N"} {
            regsub {^rp} $inside rn inside
            regsub {^rp} $outside rn outside
            if {$outside eq "OUTP"} {
                set outside OUTN
            }
        }
        foreach net {inside outside} {
            if {[set $net] in {vbref VCMO}} {
                set $net [set $net].$half
            }
        }
        set nmos M${switch}${side}N
        set pmos M${switch}${side}P
        mos $nmos nfet_01v8_lvt [expr {$sign * $x}] $y 1 0.15 1
        mos $pmos pfet_01v8_lvt [expr {$sign * ($x + 3.28)}] $y 1 0.35 1
        if {$sign < 0} {
            set nets_of($nmos) [list $outside $inside]
        } else {
            set nets_of($nmos) [list $inside $outside]
        }
        set nets_of($pmos) $nets_of($nmos)
        set gates($nmos) $on
        set gates($pmos) $off
        lappend switch_cells $nmos $pmos
    }
    set x [expr {$x + 6.56}]
}
level sw {VSS VDDA OUTP/VCMO.l/vbref.l/ctl/vbref.r/VCMO.r/OUTN rpt/rnt rpb/rnb vbref VCMO} {P1 P1B P2 P2B} $switch_cells
foreach cell $switch_cells {
    columns $cell $nets_of($cell)
    ring $cell [expr {[string match *N $cell] ? "VSS" : "VDDA"}]
    gate $cell 0 $gates($cell)
}

# compensation and CMFB capacitors with the nulling resistors
set caps_bottom [expr {[dict get $level(sw) top] + 1.6}]
set ycmfb [expr {$caps_bottom + 5.715}]
set ysample [expr {$caps_bottom + 3.66}]
set yzero [expr {$caps_bottom + 3.83}]
set ymiller [expr {$caps_bottom + 11.43 + 2.5 + 17.8}]
mim XCMP -8.05 $ycmfb 11.03 1
mim XCMN 8.05 $ycmfb 11.03 0
mim XCRP -23.5 $ysample 6.92 0
mim XCRN 23.5 $ysample 6.92 1
res XRZP -16.5 $yzero 2.2
res XRZN 16.5 $yzero 2.2
mim XCCP -19.5 $ymiller 35.2 1
mim XCCN 19.5 $ymiller 35.2 0

# trunks
set bottom_edge [expr {[dict get $level(nbias) down vref1.g] - 1.2}]
trunk VSS -25.2 {nbias sinka sinkb nq nk n2 rs off sw} 1.0 $bottom_edge
trunk VSS 25.2 {nbias sinka sinkb nq nk n2 off sw} 1.0 $bottom_edge
trunk VDDA -26.8 {mirror pk off sw} 1.0 $bottom_edge
trunk VDDA 26.8 {mirror pk rs off sw} 1.0 $bottom_edge
trunk vbn -21.0 {nbias sinka sinkb mirror}
trunk IB -23.4 {mirror mirror:IB.c} 0.4 $bottom_edge
trunk vcn 21.0 {nbias nbias:vcn.g nk mirror}
trunk vref1 21.8 {nbias nbias:vref1.g pair mirror}
trunk vbref 22.6 {nbias pk pk:vbref.g sw}
trunk vcp 23.4 {sinkb pk pk:vcp.g}
trunk bnx -18.395 {nbias sinka}
trunk fp -4.3 {sinka sinkb nq nk pair}
trunk fn 4.3 {sinka sinkb nq nk pair}
trunk cmx -2.65 {nq nk}
trunk cmy 2.65 {nq nk}
trunk ncm -1.86 {nq nk pair}
trunk cmd 1.86 {nq nk pair}
trunk INP -0.8 {pair} 0.4 $bottom_edge
trunk INN 0.8 {pair} 0.4 $bottom_edge
trunk tail -6.0 {pair mirror}
trunk tail 6.0 {pair mirror}
trunk ta -10.32 {pair mirror}
trunk tb 10.32 {pair mirror}
trunk up -14.19 {mirror pk}
trunk un 14.19 {mirror pk}
trunk g2p -7.16 {nk pair pk n2 rs:g2p.c off:g2p.o}
trunk g2n 7.16 {nk pair pk n2 rs:g2n.c off:g2n.o}
trunk OUTP -1.0 {pk n2}
trunk OUTN 1.0 {pk n2}
trunk OUTP -33.0 {n2 sw} 0.6 [list $bottom_edge $ymiller]
trunk OUTN 33.0 {n2 sw} 0.6 [list $bottom_edge $ymiller]
trunk ctl 0 {pk off:ctl.o sw} 0.4 $ycmfb
trunk vbref -10.0 {sw:vbref.l sw}
trunk vbref 10.0 {sw:vbref.r sw}
trunk VCMO -18.4 {sw:VCMO.l sw}
trunk VCMO 18.4 {sw:VCMO.r sw}
trunk g2p -16.5 {n2} 0.4 [expr {$yzero - 2.6}]
trunk g2n 16.5 {n2} 0.4 [expr {$yzero - 2.6}]
trunk rpb -20.5 {sw} 0.4 $ysample
trunk rnb 20.5 {sw} 0.4 $ysample
trunk rpt -30.0 {sw} 0.4 [expr {$ysample + 2.0}]
trunk rnt 30.0 {sw} 0.4 [expr {$ysample + 2.0}]

# control and bias pins to the right edge
set right_edge 38.1
foreach {band net} {sw P1 sw P1B sw P2 sw P2B sw VCMO rs RST rs RSTB off PD off PDB} {
    pin $band $net [expr {$right_edge - 0.14}]
}

# The clocks come in at the right edge over the OUTN trunk and the g2n trunks, so their tracks
# run on to the left edge, where they cross the OUTP and g2p trunks alike.
foreach {band net} {sw P1 sw P1B sw P2 sw P2B rs RST rs RSTB off PD off PDB} {
    pin $band $net [expr {0.14 - $right_edge}]
}

# the top VSS track of the second stage runs out over both output trunks, between the
# output tracks and the reset lines
foreach sign {-1 1} {
    pin n2 VSS [expr {$sign * 33.6}]
}

straps

# resistor ends: g2p and g2n below, zp and zn above, carried up to the Miller plates
foreach {sign} {-1 1} {
    set x [expr {$sign * 16.5}]
    via1 $x [expr {$yzero - 2.6}]
    via2 $x [expr {$yzero - 2.6}]
    via1 $x [expr {$yzero + 2.6}]
    via2 $x [expr {$yzero + 2.6}]
    via3 $x [expr {$yzero + 2.6}]
    rect m4 [expr {$x - 0.3}] [expr {$yzero + 2.4}] [expr {$x + 0.3}] [expr {$ymiller - 16.5}]
}

# ctl joins the CMFB bottom plates across the centre
rect m3 -1.8 [expr {$ycmfb - 0.5}] 1.8 [expr {$ycmfb + 0.5}]

# each output reaches its CMFB top plate through a tab on its Miller bottom plate,
# whose via sits 1.34 um clear of the CMFB capacitor as unrelated metal 3 must
foreach {sign} {-1 1} {
    set x [expr {$sign * 8.0}]
    set ytab [expr {$ycmfb + 5.715 + 1.6}]
    rect m3 [expr {$x - 0.5}] [expr {$ytab - 0.3}] [expr {$x + 0.5}] [expr {$ymiller - 17.6}]
    via3 $x $ytab
    rect m4 [expr {$x - 0.2}] [expr {$ycmfb + 4.8}] [expr {$x + 0.2}] $ytab
}

# rpt and rnt reach their top plates from outside
foreach {sign} {-1 1} {
    set x [expr {$sign * 30.0}]
    via3 $x [expr {$ysample + 2.0}]
    rect m4 $x [expr {$ysample + 1.8}] [expr {$sign * 26.5}] [expr {$ysample + 2.2}]
}

# pins
foreach {name x} {VSS -25.2 VDDA -26.8 IB -23.4 INP -0.8 INN 0.8 OUTP -33.0 OUTN 33.0} {
    pin_label $name m3 $x [expr {$bottom_edge + 0.3}]
}
foreach {band net} {sw P1 sw P1B sw P2 sw P2B sw VCMO rs RST rs RSTB off PD off PDB} {
    pin_label $net m2 [expr {$right_edge - 0.3}] [track $band $net]
}

# nets that the benches probe
pin_label ctl m3 0 [expr {[track pk ctl] + 1.0}]
pin_label ncm m3 -1.86 [expr {[track nk ncm] + 0.6}]
pin_label g2p m3 -7.16 [expr {[track pk g2p] + 0.6}]
pin_label g2n m3 7.16 [expr {[track pk g2n] + 0.6}]
foreach net {vbref vcp vbn vcn vref1} {
    set key [lindex [lsort [array names pins *,$net]] 0]
    pin_label $net m2 [lindex [lsort -real $pins($key)] 0] [track [lindex [split $key ,] 0] $net]
}

select top cell
gds write et_int1_ota.gds
quit -noprompt
