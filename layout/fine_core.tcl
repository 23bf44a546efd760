set pitch 6.8
set tiles 7
set width [expr {$pitch * $tiles}]

# RING HEIGHTS
# The switch pairs face each other across the node band, with the starving
# devices at the rails, so only the band and the stubs carry node wiring.
array set row {
    vss 0.24 vbn 0.24 mns 1.1 n 4.8 qline 5.1 enb 5.54 stub 7.4 p 11.8
    pdrain 12.1 en 14.06 pline 14.5 vbp 15.48 mps 15.8 vdd 22.6
}
# Node tracks at 1.55 um pitch: A carries the forward links, B and C the
# links that run back along the row.
array set track {C 8.4 B 9.95 A 11.5}
set stubx 4.42

# PRIMITIVES

proc ongrid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [ongrid [expr {min($x1, $x2)}]]um [ongrid [expr {min($y1, $y2)}]]um \
        [ongrid [expr {max($x1, $x2)}]]um [ongrid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc wire {layer width args} {
    set half [expr {$width / 2.0}]
    for {set i 0} {$i + 3 < [llength $args]} {incr i 2} {
        lassign [lrange $args $i [expr {$i + 3}]] x1 y1 x2 y2
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

proc m2 {args} { wire metal2 0.2 {*}$args }
proc m3 {args} { wire metal3 0.4 {*}$args }
proc m4 {args} { wire metal4 0.4 {*}$args }
proc m3node {args} { wire metal3 0.3 {*}$args }
proc m4node {args} { wire metal4 0.3 {*}$args }

# Column vias stretch along the column so that the widened metal1 keeps its
# spacing to the next finger at 0.44 um pitch.
proc via1_column {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

proc via1 {x y} {
    square via1 $x $y 0.13
    rect metal1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    square metal2 $x $y 0.16
}

proc via2 {x y} {
    square via2 $x $y 0.14
    square metal2 $x $y 0.185
    square metal3 $x $y 0.185
}

proc via3 {x y} {
    square via3 $x $y 0.16
    square metal3 $x $y 0.25
    square metal4 $x $y 0.165
}

proc tap {kind x1 x2 y} {
    set contact [expr {$kind eq "n" ? "nsubdiffcont" : "psubdiffcont"}]
    set diffusion [expr {$kind eq "n" ? "nsubdiff" : "psubdiff"}]
    rect $diffusion [expr {$x1 - 0.12}] [expr {$y - 0.085}] [expr {$x2 + 0.12}] [expr {$y + 0.085}]
    rect $contact $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect locali [expr {$x1 - 0.08}] [expr {$y - 0.085}] [expr {$x2 + 0.08}] [expr {$y + 0.085}]
    rect viali $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
}

proc rail {kind x1 x2 y} {
    tap $kind [expr {$x1 + 0.3}] [expr {$x2 - 0.3}] $y
    rect metal1 $x1 [expr {$y - 0.24}] $x2 [expr {$y + 0.24}]
}

# DEVICES
# A device is one kit generator cell placed with its gate centre at (x, y).
# Pads are "top", "bottom" or "both"; w is the width of one finger.

array set cellcache {}

proc device {name type w l nf x y pads} {
    global cellcache dev
    set topc [expr {$pads ne "bottom"}]
    set botc [expr {$pads ne "top"}]
    set key "$type $w $l $nf $topc $botc"
    if {![info exists cellcache($key)]} {
        set cellcache($key) [magic::gencell_makecell sky130::sky130_fd_pr__$type \
            w $w l $l nf $nf guard 0 topc $topc botc $botc]
    }
    # A generator cell without one of its gate contacts is centred on the
    # remaining contact and diffusion, so move it back onto the channel.
    set shift [expr {[string match n* $type] ? 0.155 : 0.18}]
    set origin [expr {$y - ($topc - $botc) * -$shift}]
    getcell $cellcache($key) child 0 0 parent ${x}um [ongrid $origin]um
    identify $name
    set columns {}
    set spacing [expr {$l + 0.29}]
    for {set i 0} {$i <= $nf} {incr i} {
        lappend columns [expr {$x + ($i - $nf / 2.0) * $spacing}]
    }
    set dev($name) [dict create x $x y $y w $w l $l nf $nf columns $columns \
        bottom [expr {$y - $w / 2.0}] top [expr {$y + $w / 2.0}]]
}

proc column {name i} {
    global dev
    return [lindex [dict get $dev($name) columns] $i]
}

proc edge {name side} {
    global dev
    return [dict get $dev($name) $side]
}

# Via on column i at height y
proc tapcol {name i y} {
    via1_column [column $name $i] $y
    return [column $name $i]
}

# Gate via beyond the diffusion on the given side, offset along x by dx;
# the pads of a multi-finger device are joined first.
proc gate {name side {dx 0} {reach 0}} {
    global dev
    set d $dev($name)
    set x [dict get $d x]
    set nf [dict get $d nf]
    set l [dict get $d l]
    if {$side eq "top"} {
        set y [expr {[dict get $d top] + 0.32}]
    } else {
        set y [expr {[dict get $d bottom] - 0.32}]
    }
    if {$nf > 1 || $reach != 0} {
        set half [expr {max(0.145, $l / 2.0 - 0.02)}]
        set first [expr {[column $name 0] + ($l + 0.29) / 2.0 - $half}]
        set last [expr {[column $name $nf] - ($l + 0.29) / 2.0 + $half}]
        if {$reach != 0} {
            set first [expr {min($first, $x + $dx - 0.18)}]
            set last [expr {max($last, $x + $dx + 0.18)}]
        }
        set sign [expr {$side eq "top" ? 1 : -1}]
        set base [expr {$side eq "top" ? [dict get $d top] : [dict get $d bottom]}]
        rect metal1 $first [expr {$base + $sign * 0.205}] $last [expr {$base + $sign * 0.39}]
    }
    via1 [expr {$x + $dx}] $y
    return [list [expr {$x + $dx}] $y]
}

# Extend column i in metal1 to the height y (a rail)
proc strap {name i y} {
    set x [column $name $i]
    set from [expr {$y > [edge $name top] ? [edge $name top] : [edge $name bottom]}]
    rect metal1 [expr {$x - 0.115}] $from [expr {$x + 0.115}] $y
}

# RING STAGE
# Every stage and dummy has the same placement. The input arrives on the gate
# line at X + 4.2, the output leaves on the drain line at X + 4.9, and the
# stub to the buffer and sampler drops from the NMOS drain at X + 4.42.

# Offset of column i from the device centre
proc offset {name i} {
    global dev
    return [expr {[column $name $i] - [dict get $dev($name) x]}]
}

proc centre {name} {
    global dev
    return [dict get $dev($name) y]
}

proc stage_devices {k X wp nfp wn nfn} {
    global row
    device MPS$k pfet_01v8 $wp 0.5 $nfp [expr {$X + 0.63 + $nfp * 0.395}] [expr {$row(mps) + $wp / 2.0}] bottom
    device MPW$k pfet_01v8_lvt 3 0.35 1 [expr {$X + 4.2}] [expr {$row(p) + 1.5}] bottom
    device MPR$k pfet_01v8 0.42 0.15 1 [expr {$X + 5.7}] [expr {$row(p) + 2.79}] bottom
    device MNW$k nfet_01v8_lvt 3 0.15 1 [expr {$X + 4.2}] [expr {$row(n) + 1.5}] top
    device MNR$k nfet_01v8 0.42 0.15 1 [expr {$X + 5.7}] [expr {$row(n) + 0.21}] top
    device MNS$k nfet_01v8 $wn 0.5 $nfn [expr {$X + 2.0}] [expr {$row(mns) + $wn / 2.0}] bottom
    for {set i 0} {$i <= $nfp} {incr i 2} { strap MPS$k $i [expr {$row(vdd) - 0.1}] }
    strap MPR$k 1 [expr {$row(vdd) - 0.1}]
    strap MNR$k 1 0.4

    # P: starving drains, switch source and bypass
    set drains {}
    for {set i 1} {$i <= $nfp} {incr i 2} {
        set x [tapcol MPS$k $i [expr {$row(mps) + 0.3}]]
        m2 $x [expr {$row(mps) + 0.3}] $x $row(pline)
        lappend drains $x
    }
    tapcol MPW$k 0 $row(pline)
    tapcol MPR$k 0 [centre MPR$k]
    m2 [lindex $drains 0] $row(pline) [column MPR$k 0] $row(pline)

    # Q: starving drains, switch source and bypass
    set top [edge MNS$k top]
    for {set i 1} {$i <= $nfn} {incr i 2} {
        set x [tapcol MNS$k $i [expr {$top - 0.3}]]
        m2 $x [expr {$top - 0.3}] $x $row(qline)
    }
    tapcol MNW$k 0 $row(qline)
    tapcol MNR$k 0 [centre MNR$k]
    m2 [column MNS$k 1] $row(qline) [column MNR$k 0] $row(qline)

    # VSS of the starving NMOS
    set bottom [edge MNS$k bottom]
    for {set i 0} {$i <= $nfn} {incr i 2} {
        set x [tapcol MNS$k $i [expr {$bottom + 0.3}]]
        m2 $x [expr {$bottom + 0.3}] $x $row(vss)
        via1 $x $row(vss)
    }
}

proc stage {k X wp nfp wn nfn input output} {
    global row track
    stage_devices $k $X $wp $nfp $wn $nfn

    # Bias and enable
    lassign [gate MPS$k bottom [offset MPS$k 2]] x y
    via2 $x $y
    lassign [gate MNS$k bottom [offset MNS$k 1]] x y
    m2 $x $y $x $row(vss)
    via2 $x $row(vss)
    via2 {*}[gate MPR$k bottom]
    via2 {*}[gate MNR$k top]

    # Input on the gate line
    lassign [gate MPW$k bottom] x yp
    lassign [gate MNW$k top] x yn
    m2 $x $yp $x $yn
    via2 $x $track($input)

    # Output on the drain line, and the stub down to the buffer and sampler
    set xn [tapcol MNW$k 1 $row(stub)]
    set xp [tapcol MPW$k 1 $row(pdrain)]
    set x [expr {$X + 4.9}]
    m2 $xn $row(stub) $x $row(stub) $x $row(pdrain) $xp $row(pdrain)
    via2 $x $track($output)
    via2 $xn $row(stub)
    via3 $xn $row(stub)
}

# Dummy stage: the same devices with every terminal on its own rail
proc stage_dummy {k X} {
    global row
    stage_devices $k $X 3.545 6 2.89 3
    set x [expr {$X + 4.9}]

    # P tied to VDD through the bypass
    tapcol MPR$k 1 [centre MPR$k]
    m2 [column MPR$k 0] $row(pline) [column MPR$k 1] $row(pline)
    lassign [gate MPS$k bottom [offset MPS$k 2]] xg y
    m2 $xg $y $xg $row(pline)
    lassign [gate MPR$k bottom] xg y
    m2 $xg $y $xg $row(pline)
    lassign [gate MPW$k bottom] xg y
    set xd [tapcol MPW$k 1 $row(pdrain)]
    tapcol MPW$k 1 $row(pline)
    m2 $xg $y $x $y $x $row(pdrain) $xd $row(pdrain)

    # Q tied to VSS through the bypass
    tapcol MNR$k 1 [centre MNR$k]
    m2 [column MNR$k 0] $row(qline) [column MNR$k 1] $row(qline)
    lassign [gate MNS$k bottom [offset MNS$k 1]] xg y
    m2 $xg $y $xg $row(vss)
    via1 $xg $row(vss)
    lassign [gate MNR$k top] xg y
    m2 $xg $y $xg $row(qline)
    lassign [gate MNW$k top] xg y
    set xd [tapcol MNW$k 1 $row(stub)]
    tapcol MNW$k 1 $row(qline)
    m2 $xg $y $x $y $x $row(stub) $xd $row(stub)
}

# START CELL AND EN INVERTER
# X leaves on track B to the left and N3 arrives on track C from the right.
# EN reaches the NAND through metal4, so that no EN line runs in the band
# beside a node.
proc start_block {X} {
    global row track
    device MPA2 pfet_01v8_lvt 3 0.35 1 [expr {$X + 1.2}] [expr {$row(p) + 1.5}] bottom
    device MPA1 pfet_01v8_lvt 3 0.35 1 [expr {$X + 3.2}] [expr {$row(p) + 1.5}] bottom
    device MPEN pfet_01v8 0.84 0.15 1 [expr {$X + 5.9}] [expr {$row(p) + 0.42}] bottom
    device MNA2 nfet_01v8_lvt 2 0.15 1 [expr {$X + 1.2}] [expr {$row(n) + 1.0}] top
    device MNA1 nfet_01v8_lvt 1.5 0.15 1 [expr {$X + 3.2}] [expr {$row(n) + 0.75}] top
    device MNL3 nfet_01v8 1.5 0.15 1 [expr {$X + 4.4}] [expr {$row(n) + 0.75}] top
    device MNEN nfet_01v8 0.42 0.15 1 [expr {$X + 5.9}] [expr {$row(n) + 0.21}] top

    # Rails
    set high [expr {$row(vdd) - 0.1}]
    foreach {name i} {MPA2 0 MPA1 1 MPEN 0} { strap $name $i $high }
    foreach {name i} {MNA2 0 MNL3 0 MNL3 1 MNEN 0} { strap $name $i 0.4 }

    # X
    set xa [tapcol MPA2 1 $row(pdrain)]
    set xb [tapcol MPA1 0 $row(pdrain)]
    set xn [tapcol MNA1 0 [expr {$row(n) + 1.1}]]
    set x [expr {$X + 2.3}]
    m2 $xa $row(pdrain) $xb $row(pdrain)
    m2 $x $row(pdrain) $x [expr {$row(n) + 1.1}] $xn [expr {$row(n) + 1.1}]
    via2 $x $track(B)

    # XS
    tapcol MNA1 1 $row(qline)
    tapcol MNA2 1 $row(qline)
    m2 [column MNA2 1] $row(qline) [column MNA1 1] $row(qline)

    # N3
    lassign [gate MPA1 bottom] x yp
    lassign [gate MNA1 top] x yn
    lassign [gate MNL3 top] xl yl
    m2 $xl $yl $x $yn $x $yp
    via2 $x $track(C)

    # EN to the NAND
    lassign [gate MPA2 bottom] xg yp
    lassign [gate MNA2 top] xg yn
    set x [expr {$X + 0.5}]
    m2 $xg $yp $x $yp $x $yn $xg $yn
    via2 $x $yn
    via3 $x $yn
    m4 $x $yn $x $row(en)
    via3 $x $row(en)

    # EN to the inverter
    lassign [gate MPEN bottom] xg yp
    lassign [gate MNEN top] xg yn
    set x [expr {$X + 5.2}]
    m2 $xg $yn $x $yn $x $row(en)
    m2 $x $yp $xg $yp
    via2 $x $row(en)

    # ENB through metal4 to its track
    set x [tapcol MPEN 1 [centre MPEN]]
    via2 $x [centre MPEN]
    via3 $x [centre MPEN]
    tapcol MNEN 1 [centre MNEN]
    via2 $x [centre MNEN]
    via3 $x [centre MNEN]
    m4 $x [centre MNEN] $x [centre MPEN]
    wire metal3 0.5 $x [centre MNEN] $x $row(enb)
}

# NODE BUFFER
# Pass gate, B inverter and input inverter from left to right; the node
# stub lands on the input gate line at X + 4.6.
proc buffer {k X} {
    device MNT$k nfet_01v8 0.42 0.15 1 [expr {$X + 1.2}] -2.0 bottom
    device MPT$k pfet_01v8 0.42 0.15 1 [expr {$X + 1.2}] -6.5 top
    device MNM$k nfet_01v8 1.2 0.15 1 [expr {$X + 3.0}] -2.0 bottom
    device MPM$k pfet_01v8 2.4 0.15 1 [expr {$X + 3.0}] -6.5 top
    device MNB$k nfet_01v8_lvt 1 0.15 1 [expr {$X + 4.6}] -2.0 bottom
    device MPB$k pfet_01v8 2 0.15 1 [expr {$X + 4.6}] -6.5 top
    strap MNM$k 1 0.1
    strap MNB$k 1 0.1
    strap MPM$k 1 -9.1
    strap MPB$k 1 -9.1

    # Node to the input inverter
    lassign [gate MNB$k bottom] x1 y1
    lassign [gate MPB$k top] x2 y2
    m2 $x1 $y1 $x2 $y2
    via2 $x1 -4.0
    via3 $x1 -4.0

    # B
    foreach {name x} [list MNB$k 3.8 MNT$k 0.5] {
        tapcol $name 0 -2.0
        tapcol [string map {MN MP} $name] 0 -6.5
        m2 [column $name 0] -2.0 [expr {$X + $x}] -2.0 [expr {$X + $x}] -6.5 [column $name 0] -6.5
        via2 [expr {$X + $x}] -3.6
    }
    lassign [gate MNM$k bottom] x1 y1
    lassign [gate MPM$k top] x2 y2
    m2 $x1 $y1 $x2 $y2
    via2 $x1 -3.6
    m3 [expr {$X + 0.5}] -3.6 [expr {$X + 3.8}] -3.6

    # M and T
    # Only N0's M drives a clock driver. The copies keep their gates as B's
    # load and take their drains to the rails, so that they do not switch.
    set outputs [list MNT$k 1.9]
    if {$k == 0} {
        lappend outputs MNM$k 2.4
    } else {
        strap MNM$k 0 0.1
        strap MPM$k 0 -9.1
    }
    foreach {name x} $outputs {
        set i [expr {$name eq "MNT$k" ? 1 : 0}]
        tapcol $name $i -2.0
        tapcol [string map {MN MP} $name] $i -6.5
        m2 [column $name $i] -2.0 [expr {$X + $x}] -2.0 [expr {$X + $x}] -6.5 [column $name $i] -6.5
    }

    # Pass gate held on by the rails
    lassign [gate MNT$k bottom] x y
    via2 $x $y
    m3 $x $y [expr {$X - 0.1}] $y
    via2 [expr {$X - 0.1}] $y
    m2 [expr {$X - 0.1}] $y [expr {$X - 0.1}] -9.26
    via1 [expr {$X - 0.1}] -9.26
    lassign [gate MPT$k top] x y
    via2 $x $y
    m3 $x $y [expr {$X - 0.7}] $y
    via2 [expr {$X - 0.7}] $y
    m2 [expr {$X - 0.7}] $y [expr {$X - 0.7}] 0.24
    via1 [expr {$X - 0.7}] 0.24
}

# CLOCK DRIVERS
proc drivers {X bufferX} {
    device MNC0 nfet_01v8 2 0.15 1 [expr {$X + 1.5}] -2.0 bottom
    device MPC0 pfet_01v8 4 0.15 1 [expr {$X + 1.5}] -6.5 top
    device MND0 nfet_01v8 2 0.15 1 [expr {$X + 3.9}] -2.0 bottom
    device MPD0 pfet_01v8 4 0.15 1 [expr {$X + 3.9}] -6.5 top
    foreach name {MNC0 MND0} { strap $name 1 0.1 }
    foreach name {MPC0 MPD0} { strap $name 1 -9.1 }

    foreach {n p out bus y from} [list MNC0 MPC0 0.6 T0 -4.6 1.9 MND0 MPD0 3.0 M0 -5.5 2.4] {
        lassign [gate $n bottom] x1 y1
        lassign [gate $p top] x2 y2
        m2 $x1 $y1 $x2 $y
        rect metal2 [expr {$x1 - 0.185}] $y [expr {$x1 + 0.185}] $y2
        via2 $x1 $y
        via3 $x1 $y
        set source [expr {$bufferX + $from}]
        via2 $source $y
        via3 $source $y
        m4 $x1 $y $source $y

        tapcol $n 0 -2.0
        tapcol $p 0 -6.5
        m2 [column $n 0] -2.0 [expr {$X + $out}] -2.0 [expr {$X + $out}] -6.5 [column $p 0] -6.5
    }
}

# SAMPLER TILE
# The tile is mirror-symmetric about x = 2.8 for the differential half. The
# rows run from the first stage and its resets, through the second stage, to
# the latches and the second-stage tail, so that DIN and DIP end where ON
# and OP begin and the two pairs share one metal4 line each side, and F and
# FB only cross the channel between the two latch rows. STOP takes the
# centre line, and TAIL runs on a mirrored pair of lines beside it. CLKB
# runs on the outer pair, away from STOP, whose rising edge would slow its
# fall; the clock inverter's two devices sit at opposite ends of the tile. Every row has a channel of metal3 levels on
# its open side; columns take the near levels and gates the far ones, so
# that no column line runs beside a gate via. A net and its mirror share a
# level where their spans allow it. IN has no track: the node stub lands on
# the input gate's own via beside the device.
set sampler_verticals {DIN 0.55 ON 0.55 F 1.3 TAIL {2.05 3.55} CLKB {-0.2 5.8} CLK 2.8 FB 4.3 OP 5.05 DIP 5.05}
set sampler_input 5.9
set sampler_mirror {DIN DIP DIP DIN ON OP OP ON F FB FB F SF SB SB SF}
set sampler_clocks {CLK CLKB TAIL LT}
set sampler_last {DIN DIP CLK CLKB}
set sampler_near {CLKB}

# Span of every track of a row, in tile coordinates
proc row_spans {devices} {
    global sampler_verticals sampler_clocks sampler_last sampler_near
    array set vertical $sampler_verticals
    set spans {}
    foreach group {columns gates} {
        set order {}
        foreach spec $devices {
            lassign $spec name type w l x col0 col1 gate
            if {$group eq "columns"} {
                set pins [list $col0 [expr {$x - 0.22}] $col1 [expr {$x + 0.22}]]
            } else {
                set pins [list $gate $x]
            }
            foreach {net px} $pins {
                if {$net in {VDD VSS IN}} continue
                set entry "$group $net"
                if {![dict exists $spans $entry]} { lappend order $entry }
                dict lappend spans $entry $px
            }
        }
        # Clock-driven columns sit nearest the devices, away from the gate
        # levels; DIN and DIP gates sit farthest, where their line ends above
        # the line of ON and OP.
        set first {}
        set middle {}
        set last {}
        foreach entry $order {
            set net [lindex $entry 1]
            if {$group eq "columns" && $net in $sampler_clocks} {
                lappend first $entry
            } elseif {$group eq "gates" && $net in $sampler_last} {
                lappend last $entry
            } else {
                lappend middle $entry
            }
        }
        set order [concat $first $middle $last]
        foreach entry $order {
            set net [lindex $entry 1]
            set xs [dict get $spans $entry]
            if {[info exists vertical($net)]} { lappend xs {*}[row_verticals $entry $xs] }
            if {$net eq "REF"} { set xs {-1.0 7.0} }
            lappend result $entry [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        }
    }
    return $result
}

# Lines that a track joins: a column of a net in sampler_near takes only the
# nearest of its lines, and its gate track joins them all.
proc row_verticals {entry xs} {
    global sampler_verticals sampler_near
    array set vertical $sampler_verticals
    lassign $entry group net
    set lines $vertical($net)
    if {$group ne "columns" || $net ni $sampler_near} { return $lines }
    set best {}
    foreach line $lines {
        set distance [tcl::mathfunc::min {*}[lmap x $xs {expr {abs($x - $line)}}]]
        if {$best eq "" || $distance < $bestdistance} {
            set best $line
            set bestdistance $distance
        }
    }
    return [list $best]
}

proc spans_clear {a b} {
    return [expr {[lindex $a 0] - [lindex $b 1] >= 0.85 || [lindex $b 0] - [lindex $a 1] >= 0.85}]
}

# Level of every track: mirror pairs share a level where they can
proc row_levels {devices} {
    global sampler_mirror
    array set mirror $sampler_mirror
    set spans [row_spans $devices]
    set levels {}
    set used {}
    set base 0
    set group columns
    foreach {entry span} $spans {
        lassign $entry kind net
        if {$kind ne $group} {
            set group $kind
            set base [llength $used]
        }
        if {[dict exists $levels $entry]} continue
        set members [list $entry]
        set partner "$kind [expr {[info exists mirror($net)] ? $mirror($net) : {}}]"
        if {[dict exists $spans $partner] && ![dict exists $levels $partner]
                && [spans_clear $span [dict get $spans $partner]]} {
            lappend members $partner
        }
        for {set level $base} {1} {incr level} {
            set fits 1
            foreach other [expr {$level < [llength $used] ? [lindex $used $level] : {}}] {
                foreach member $members {
                    if {![spans_clear [dict get $spans $member] [dict get $spans $other]]} { set fits 0 }
                }
            }
            if {$fits} break
        }
        while {[llength $used] <= $level} { lappend used {} }
        foreach member $members {
            dict set levels $member $level
            lset used $level [concat [lindex $used $level] [list $member]]
        }
    }
    return [list $levels [llength $used]]
}

# Rail height for an upward row whose farthest level sits two pitches below
# y, so that the levels of two facing rows are never neighbours
proc rail_under {y devices} {
    set widest 0
    foreach spec $devices { set widest [expr {max($widest, [lindex $spec 2])}] }
    set count [lindex [row_levels $devices] 1]
    return [expr {$y - 1.6 - 0.8 * ($count - 1) - 0.9 - $widest - 0.64}]
}

proc sampler_row {k X side edge rail devices} {
    global sampler_verticals sampler_input dev
    array set vertical $sampler_verticals
    set sign [expr {$side eq "down" ? -1 : 1}]
    set pads [expr {$side eq "down" ? "bottom" : "top"}]
    set rails {VDD VSS}

    # Devices, aligned on the rail side
    set widest 0
    foreach spec $devices {
        lassign $spec name type w l x col0 col1 gate
        set widest [expr {max($widest, $w)}]
        set y [expr {$edge + $sign * $w / 2.0}]
        device $name$k $type $w $l 1 [expr {$X + $x}] $y $pads
    }

    lassign [row_levels $devices] levels count
    set first [expr {$edge + $sign * ($widest + 0.9)}]
    set height {}
    dict for {entry level} $levels {
        dict set height $entry [expr {$first + $sign * 0.8 * $level}]
    }

    # Terminals
    set reach {}
    foreach spec $devices {
        lassign $spec name type w l x col0 col1 gate
        set name $name$k
        set centre [dict get $dev($name) y]
        foreach net [list $col0 $col1] i {0 1} {
            set cx [column $name $i]
            if {$net in $rails} {
                strap $name $i [expr {$rail - $sign * 0.1}]
                continue
            }
            set ty [dict get $height "columns $net"]
            via1_column $cx $centre
            m2 $cx $centre $cx $ty
            via2 $cx $ty
            dict lappend reach "columns $net" $cx
        }
        set gx [dict get $dev($name) x]
        if {$gate eq "IN"} {
            set dx [expr {$X + $sampler_input - $gx}]
            lassign [gate $name $pads $dx 1] gx gy
            via2 $gx $gy
            via3 $gx $gy
            global sampler_pad
            set sampler_pad $gy
            continue
        }
        set pad [expr {$side eq "down" ? [edge $name bottom] - 0.32 : [edge $name top] + 0.32}]
        set ty [dict get $height "gates $gate"]
        wire metal1 0.2 $gx $pad $gx $ty
        via1 $gx $ty
        via2 $gx $ty
        dict lappend reach "gates $gate" $gx
    }

    # Tracks and their metal4 taps
    dict for {entry ty} $height {
        set net [lindex $entry 1]
        set xs [dict get $reach $entry]
        if {[info exists vertical($net)]} {
            set local [lmap x [dict get $reach $entry] {expr {$x - $X}}]
            foreach vx [row_verticals $entry $local] {
                lappend xs [expr {$X + $vx}]
                via3 [expr {$X + $vx}] $ty
            }
            global sampler_reach
            lappend sampler_reach($k,$net) $ty
        }
        if {$net eq "REF"} {
            global ref_track
            set ref_track $ty
        }
        m3 [tcl::mathfunc::min {*}$xs] $ty [tcl::mathfunc::max {*}$xs] $ty
    }
    return [expr {$first + $sign * 0.8 * ($count - 1)}]
}

# First stage at the top, under the stub; the clock inverter at the bottom,
# above the STOP tree.
proc sampler {k X} {
    global sampler_verticals sampler_reach sampler_rails sampler_bottom
    array unset sampler_reach $k,*
    set first_stage {
        {MINN nfet_01v8_lvt 1 0.15 0.4 DIN TAIL REF}
        {MTAIL nfet_01v8 2 0.15 2.8 TAIL VSS CLK}
        {MINP nfet_01v8_lvt 1 0.15 5.2 TAIL DIP IN}
    }
    set resets {
        {MRDN pfet_01v8 0.42 0.15 0.4 DIN VDD CLK}
        {MPRE pfet_01v8 0.42 0.15 2.8 TAIL VDD CLK}
        {MRDP pfet_01v8 0.42 0.15 5.2 VDD DIP CLK}
    }
    set second_stage {
        {MXN nfet_01v8 1 0.15 0.4 ON VSS DIN}
        {MLNN nfet_01v8_lvt 1 0.15 2.0 ON VSS OP}
        {MLNP nfet_01v8_lvt 1 0.15 3.6 VSS OP ON}
        {MXP nfet_01v8 1 0.15 5.2 VSS OP DIP}
    }
    set latch_n {
        {MFN1 nfet_01v8 0.42 0.15 0.4 F VSS ON}
        {MFN2 nfet_01v8 0.42 0.15 1.6 VSS F FB}
        {MBN2 nfet_01v8 0.42 0.15 4.0 FB VSS F}
        {MBN1 nfet_01v8 0.42 0.15 5.2 VSS FB OP}
    }
    set latch_p {
        {MFP1 pfet_01v8 1 0.15 0.4 VDD SF ON}
        {MFP2 pfet_01v8 1 0.15 1.6 SF F FB}
        {MBP2 pfet_01v8 1 0.15 4.0 FB SB F}
        {MBP1 pfet_01v8 1 0.15 5.2 SB VDD OP}
    }
    set second_tail {
        {MLPN pfet_01v8 2 0.15 1.6 ON LT OP}
        {MTAIL2 pfet_01v8 3 0.15 2.8 VDD LT CLKB}
        {MLPP pfet_01v8 2 0.15 4.0 LT OP ON}
        {MCKP pfet_01v8 3 0.15 5.2 VDD CLKB CLK}
    }
    set clock_n {
        {MCKN nfet_01v8 1.5 0.15 0.4 CLKB VSS CLK}
    }

    set rail0 -10.4
    set a [sampler_row $k $X down [expr {$rail0 - 0.64}] $rail0 $first_stage]
    set rail1 [expr {$a - 0.8}]
    set b [sampler_row $k $X down [expr {$rail1 - 0.64}] $rail1 $resets]
    set rail2 [rail_under $b $second_stage]
    sampler_row $k $X up [expr {$rail2 + 0.64}] $rail2 $second_stage
    set c [sampler_row $k $X down [expr {$rail2 - 0.64}] $rail2 $latch_n]
    set rail3 [rail_under $c $latch_p]
    sampler_row $k $X up [expr {$rail3 + 0.64}] $rail3 $latch_p
    set d [sampler_row $k $X down [expr {$rail3 - 0.64}] $rail3 $second_tail]
    set rail4 [rail_under $d $clock_n]
    sampler_row $k $X up [expr {$rail4 + 0.64}] $rail4 $clock_n
    set sampler_rails [list $rail0 $rail1 $rail2 $rail3 $rail4]
    set sampler_bottom [expr {$rail4 - 1.2}]

    # Net lines in metal4
    foreach {net xs} $sampler_verticals {
        set ys $sampler_reach($k,$net)
        if {$net eq "CLK"} { lappend ys $sampler_bottom }
        foreach x $xs {
            m4 [expr {$X + $x}] [tcl::mathfunc::min {*}$ys] [expr {$X + $x}] [tcl::mathfunc::max {*}$ys]
        }
    }

    # VSS shields on both sides, shared with the next tile, so that no
    # sampler's DIN or ON faces its neighbour's DIP or OP. They stop below the
    # node stub and above the CLKB lines, which shield the bottom rows.
    global sampler_pad
    set top [expr {$sampler_pad - 0.75}]
    set bottom [expr {[tcl::mathfunc::max {*}$sampler_reach($k,CLKB)] + 0.8}]
    foreach x {-0.6 6.2} {
        m4 [expr {$X + $x}] $top [expr {$X + $x}] $bottom
        via1 [expr {$X + $x}] $rail2
        via2 [expr {$X + $x}] $rail2
        via3 [expr {$X + $x}] $rail2
    }
}

# TOP CELL
drc off
load fine_core -force

# Folded order, so that no node link spans more than two tiles
set xs {}
for {set i 0} {$i < $tiles} {incr i} { lappend xs [expr {$i * $pitch}] }
lassign $xs xleft x0 xstart x1 x3 x2 xright

stage_dummy L $xleft
stage 0 $x0 4.805 5 2.72 4 B A
start_block $xstart
stage 1 $x1 3.545 6 2.89 3 A A
stage 3 $x3 3.545 6 2.89 3 B C
stage 2 $x2 3.545 6 2.89 3 A B
stage_dummy R $xright

# NODE TRACKS
# N2 spans one tile and runs on past its stage. Its length is set from the
# extracted node wiring, not from the other links, because N2 has the fewest
# neighbours in the band.
m3node [expr {$xstart + 2.3}] $track(B) [expr {$x0 + 4.2}] $track(B)
m3node [expr {$x0 + 4.9}] $track(A) [expr {$x1 + 4.2}] $track(A)
m3node [expr {$x1 + 4.9}] $track(A) [expr {$x2 + 4.2}] $track(A)
set reach [expr {$x1 + 4.2 - $x0 - 4.9}]
m3node [expr {$x3 + 4.2}] $track(B) [expr {$x3 + 7.7 + $reach}] $track(B)
m3node [expr {$x3 + 4.9}] $track(C) [expr {$xstart + 3.2}] $track(C)

# Buffer and sampler below each stage; the stub is the input gate line of both
foreach k {0 1 2 3} {
    set X [set x$k]
    buffer $k [expr {$X + $stubx - 4.6}]
    sampler $k [expr {$X + $stubx - $sampler_input}]
    m4node [expr {$X + $stubx}] $row(stub) [expr {$X + $stubx}] $sampler_pad
}
drivers $xleft [expr {$x0 + $stubx - 4.6}]
lassign $sampler_rails rail0 rail1 rail2 rail3 rail4
array set vertical $sampler_verticals
set tile [expr {$stubx - $sampler_input}]

# STOP tree: the same path from its root to every sampler. The pair under
# stages 3 and 2 joins lower, to make up for its shorter branch.
set clock [expr {$tile + $vertical(CLK)}]
set branch $sampler_bottom
set low [expr {$branch - $pitch / 2.0}]
set trunk [expr {$low - 1.0}]
set left [expr {$xstart + $clock}]
set right [expr {($x3 + $x2) / 2.0 + $clock}]
set root [expr {$x1 + $clock}]
m4 [expr {$x0 + $clock}] $branch [expr {$x1 + $clock}] $branch
foreach X [list $x3 $x2] { m4 [expr {$X + $clock}] $branch [expr {$X + $clock}] $low }
m4 [expr {$x3 + $clock}] $low [expr {$x2 + $clock}] $low
m4 $left $branch $left $trunk $right $trunk $right $low

# STOP DRIVER
# The NAND of STOP and EN and the clock inverter sit under the root, so the
# inverter's output climbs straight onto the trunk. NMOS hang below a VSS
# rail, PMOS stand on a VDD rail, and the gates meet between the rows. The
# inverter is two single-finger halves either side of its output line. Its
# PMOS is high-threshold because it is off through power-down.
set driver_vss [expr {$trunk - 1.4}]
set ntop [expr {$driver_vss - 0.64}]
set nbottom [expr {$ntop - 8.0}]
set ptop [expr {$nbottom - 2.6}]
set driver_vdd [expr {$ptop - 14.0 - 0.64}]
set gates [expr {$nbottom - 1.2}]
set xen [expr {$root - 4.4}]
set xstop [expr {$root - 3.0}]
set xnand [expr {$root - 2.2}]
device MDN2 nfet_01v8 8 0.15 1 $xen [expr {$ntop - 4.0}] bottom
device MDN1 nfet_01v8 8 0.15 1 $xstop [expr {$ntop - 4.0}] bottom
device MDP2 pfet_01v8 4.5 0.15 1 $xen [expr {$ptop - 2.25}] top
device MDP1 pfet_01v8 4.5 0.15 1 $xstop [expr {$ptop - 2.25}] top
foreach {half dx} {A -0.7 B 0.7} {
    device MDNI$half nfet_01v8 5 0.15 1 [expr {$root + $dx}] [expr {$ntop - 2.5}] bottom
    device MDPI$half pfet_01v8_hvt 14 0.15 1 [expr {$root + $dx}] [expr {$ptop - 7.0}] top
}
foreach {name i} {MDN2 0 MDNIA 0 MDNIB 1} { strap $name $i [expr {$driver_vss - 0.1}] }
foreach {name i} {MDP2 0 MDP1 1 MDPIA 0 MDPIB 1} { strap $name $i [expr {$driver_vdd + 0.1}] }

# Gates: EN and STOP on the NAND, the NAND output on the inverter
foreach {n p} {MDN2 MDP2 MDN1 MDP1 MDNIA MDPIA MDNIB MDPIB} {
    lassign [gate $n bottom] xa ya
    lassign [gate $p top] xb yb
    m2 $xa $ya $xb $yb
}

# NAND series node and output
set ny [centre MDN1]
tapcol MDN2 1 $ny
tapcol MDN1 0 $ny
m2 [column MDN2 1] $ny [column MDN1 0] $ny
set py [centre MDP1]
tapcol MDP2 1 $py
tapcol MDP1 0 $py
tapcol MDN1 1 $ny
m2 [column MDP2 1] $py $xnand $py $xnand $ny [column MDN1 1] $ny
foreach x [list $xnand [expr {$root - 0.7}] [expr {$root + 0.7}]] { via2 $x $gates }
m3 $xnand $gates [expr {$root + 0.7}] $gates

# Clock output onto the trunk
foreach {n p i} {MDNIA MDPIA 1 MDNIB MDPIB 0} {
    tapcol $n $i [centre $n]
    tapcol $p $i [centre $p]
}
foreach name {MDNI MDPI} {
    m2 [column ${name}A 1] [centre ${name}A] [column ${name}B 0] [centre ${name}A]
}
m2 $root [centre MDPIA] $root $trunk
via2 $root $trunk
via3 $root $trunk

# EN from its row line: metal4 down to the STOP branch, then metal3 under the
# tree to the NAND. The line drops between the end of track C and the
# start cell's X, so that it crosses no node but N0.
set xline [expr {$xstart + 2.85}]
set turn [expr {$branch + 0.9}]
via3 $xline $row(en)
m4 $xline $row(en) $xline $turn
via3 $xline $turn
m3 $xline $turn $xline $gates $xen $gates
via2 $xen $gates

# RAILS, WELLS AND TRACKS
set outer [expr {$width + 1.2}]
foreach {kind y} [list n $row(vdd) p $row(vss) n -9.26 p $rail0 n $rail1 p $rail2 n $rail3 p $rail4 p $driver_vss n $driver_vdd] {
    rail $kind -1.2 $outer $y
    set supply [expr {$kind eq "n" ? "VDD" : "VSS"}]
    lappend rails($supply) $y
}

# Rails joined at both ends of the row
foreach {supply xs} [list VDD [list -0.9 [expr {$width + 0.9}]] VSS [list -0.4 [expr {$width + 0.4}]]] {
    foreach x $xs {
        m2 $x [tcl::mathfunc::min {*}$rails($supply)] $x [tcl::mathfunc::max {*}$rails($supply)]
        foreach y $rails($supply) { via1 $x $y }
    }
}
rect nwell -1.5 [expr {$row(p) - 0.8}] [expr {$width + 1.5}] [expr {$row(vdd) + 0.5}]
rect nwell -1.5 -9.9 [expr {$width + 1.5}] -4.2
rect nwell -1.5 [expr {$rail1 - 1.6}] [expr {$width + 1.5}] [expr {$rail1 + 0.6}]
rect nwell -1.5 [expr {$rail3 - 4.2}] [expr {$width + 1.5}] [expr {$rail3 + 2.2}]
rect nwell -1.5 [expr {$driver_vdd - 0.6}] [expr {$width + 1.5}] [expr {$ptop + 1.2}]
foreach name {vbn enb en vbp} {
    wire metal3 0.4 0 $row($name) $xright $row($name)
}

# Sampler references joined across the start cell's column
m3 [expr {$x0 + $tile - 0.6}] $ref_track [expr {$x2 + $tile + 6.2}] $ref_track

# PORTS
proc port {name layer x y} {
    box values [ongrid [expr {$x - 0.05}]]um [ongrid [expr {$y - 0.05}]]um \
        [ongrid [expr {$x + 0.05}]]um [ongrid [expr {$y + 0.05}]]um
    label $name c $layer
}

port VDD metal1 0.2 $row(vdd)
port VSS metal1 0.2 $row(vss)
port EN metal3 0.3 $row(en)
port VBN metal3 0.3 $row(vbn)
port VBP metal3 0.3 $row(vbp)
port CLK0 metal2 [expr {$xleft + 0.6}] -4.0
port CLK4 metal2 [expr {$xleft + 3.0}] -4.0
port STOP metal2 $xstop $gates
port VREF metal3 [expr {$x0 - 0.5}] $ref_track
foreach k {0 1 2 3} {
    port F$k metal4 [expr {[set x$k] + $tile + $vertical(F)}] [lindex $sampler_reach($k,F) 0]
}

# OUTPUT
select top cell
property FIXED_BBOX {}
gds write fine_core.gds
if {![info exists keep_open]} { quit -noprompt }
