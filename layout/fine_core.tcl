set pitch 6.8
set tiles 7
set width [expr {$pitch * $tiles}]

# TRACK HEIGHTS IN THE RING BAND
# Node tracks sit at twice the pitch of the others to cut their coupling.
array set track {VBN 14.8 ENB 15.6 X 16.4 N3 17.6 N2 19.2 N1 20.8 N0 22.4 EN 23.6 VBP 24.4}
set stub_top 22.585
set stub_end -9.7

# The PMOS half of the ring is drawn at these heights plus lift.
set lift 3.2
proc up {y} {
    global lift
    return [expr {$y + $lift}]
}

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
        if {$reach != 0} { set last [expr {max($last, $x + $dx + 0.18)}] }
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
# Stage devices sit in one column pair of the tile; every stage and dummy has
# the same placement, so each node sees the same wires.

proc stage_devices {k X wp wn} {
    device MPS$k pfet_01v8 $wp 0.5 4 [expr {$X + 2.2}] [expr {[up 26.2] + $wp / 2.0}] bottom
    device MPW$k pfet_01v8_lvt 3 0.35 1 [expr {$X + 1.5}] [up 23.7] bottom
    device MPR$k pfet_01v8 0.42 0.15 1 [expr {$X + 3.56}] [up 23.7] bottom
    device MNW$k nfet_01v8_lvt 3 0.15 1 [expr {$X + 1.6}] 12.2 top
    device MNR$k nfet_01v8 0.42 0.15 1 [expr {$X + 3.5}] 12.2 top
    device MNS$k nfet_01v8 $wn 0.5 1 [expr {$X + 1.775}] [expr {10.2 - $wn / 2.0}] bottom
    foreach i {0 2 4} { strap MPS$k $i [up 34.4] }

    # Q joins the switch and the starving device in metal1
    set x [column MNW$k 0]
    rect metal1 [expr {$x - 0.115}] 10.2 [expr {$x + 0.115}] 10.7
}

proc stage {k X wp wn input output} {
    global track stub_top
    stage_devices $k $X $wp $wn

    # P: starving PMOS to switch and bypass
    tapcol MPS$k 1 [up 26.5]
    tapcol MPS$k 3 [up 26.5]
    tapcol MPW$k 0 [up 24.9]
    tapcol MPR$k 0 [up 23.7]
    m2 [expr {$X + 1.18}] [up 24.9] [expr {$X + 1.18}] [up 26.5]
    m2 [expr {$X + 3.34}] [up 26.5] [expr {$X + 3.34}] [up 23.7]
    rect metal2 [expr {$X + 1.05}] [up 26.32] [expr {$X + 3.44}] [up 26.68]

    # VDD of the bypass through the last starving finger
    tapcol MPR$k 1 [up 23.7]
    tapcol MPS$k 4 [up 27.2]
    m2 [expr {$X + 3.78}] [up 23.7] [expr {$X + 3.78}] [up 27.2]

    # Q: switch to bypass
    tapcol MNW$k 0 11.0
    tapcol MNR$k 0 12.2
    m2 [expr {$X + 1.38}] 11.0 [expr {$X + 3.28}] 11.0 [expr {$X + 3.28}] 12.2

    # VSS of the starving NMOS and the bypass
    set bottom [edge MNS$k bottom]
    tapcol MNS$k 1 [expr {$bottom + 0.3}]
    m2 [expr {$X + 2.17}] [expr {$bottom + 0.3}] [expr {$X + 2.17}] 0.24
    via1 [expr {$X + 2.17}] 0.24
    tapcol MNR$k 1 12.2
    m2 [expr {$X + 3.72}] 12.2 [expr {$X + 3.72}] 0.24
    via1 [expr {$X + 3.72}] 0.24

    # VBN
    lassign [gate MNS$k bottom -0.1] x y
    m2 $x $y [expr {$X + 0.4}] $y [expr {$X + 0.4}] $track(VBN)
    via2 [expr {$X + 0.4}] $track(VBN)

    # ENB
    lassign [gate MNR$k top] x y
    m2 $x $y $x $track(ENB)
    via2 $x $track(ENB)

    # VBP
    lassign [gate MPS$k bottom [expr {4.6 - 2.2}] 1] x y
    m2 $x $y $x $track(VBP)
    via2 $x $track(VBP)

    # EN
    lassign [gate MPR$k bottom] x y
    m2 $x $y $x $track(EN)
    via2 $x $track(EN)

    # Input across the band
    lassign [gate MPW$k bottom] xp yp
    lassign [gate MNW$k top] xn yn
    m2 $xp $yp [expr {$X + 0.9}] $yp [expr {$X + 0.9}] $yn $xn $yn
    via2 [expr {$X + 0.9}] $track($input)

    # Output across the band
    tapcol MPW$k 1 [up 23.2]
    tapcol MNW$k 1 12.7
    m2 [expr {$X + 1.82}] [up 23.2] [expr {$X + 2.4}] [up 23.2] [expr {$X + 2.4}] 12.7 [expr {$X + 1.82}] 12.7
    via2 [expr {$X + 2.4}] $track($output)

    # Node stub down to the buffer and the sampler
    via2 [expr {$X + 5.3}] $track($output)
}

# Dummy stage: the same devices with every terminal on its own rail
proc stage_dummy {k X} {
    stage_devices $k $X 6.91 7.53
    foreach i {1 3} { strap MPS$k $i [up 34.4] }

    lassign [gate MPS$k bottom [expr {4.6 - 2.2}] 1] x y
    m2 $x $y $x [up 34.54]
    via1 $x [up 34.54]

    tapcol MPW$k 0 [up 24.9]
    tapcol MPW$k 1 [up 24.9]
    rect metal2 [expr {$X + 1.05}] [up 24.72] [expr {$X + 1.95}] [up 25.08]
    lassign [gate MPW$k bottom] x y
    m2 $x $y $x [up 34.54]
    via1 $x [up 34.54]

    tapcol MPR$k 0 [up 23.7]
    tapcol MPR$k 1 [up 23.7]
    rect metal2 [expr {$X + 3.21}] [up 23.52] [expr {$X + 3.91}] [up 23.88]
    gate MPR$k bottom
    rect metal2 [expr {$X + 3.40}] [up 23.17] [expr {$X + 3.72}] [up 23.7]
    m2 [expr {$X + 3.78}] [up 23.7] [expr {$X + 3.78}] [up 34.54]
    via1 [expr {$X + 3.78}] [up 34.54]

    set bottom [edge MNS$k bottom]
    tapcol MNS$k 0 [expr {$bottom + 0.3}]
    tapcol MNS$k 1 [expr {$bottom + 0.3}]
    rect metal2 [expr {$X + 1.25}] [expr {$bottom + 0.12}] [expr {$X + 2.30}] [expr {$bottom + 0.48}]
    lassign [gate MNS$k bottom -0.1] x y
    rect metal2 [expr {$x - 0.16}] $y [expr {$x + 0.16}] [expr {$bottom + 0.3}]
    m2 [expr {$X + 2.17}] [expr {$bottom + 0.3}] [expr {$X + 2.17}] 0.24
    via1 [expr {$X + 2.17}] 0.24

    tapcol MNW$k 0 11.0
    tapcol MNW$k 1 11.0
    rect metal2 [expr {$X + 1.25}] 10.82 [expr {$X + 1.95}] 11.18
    gate MNW$k top
    rect metal2 [expr {$X + 1.69}] 11.0 [expr {$X + 1.95}] 14.02

    tapcol MNR$k 0 12.2
    tapcol MNR$k 1 12.2
    rect metal2 [expr {$X + 3.15}] 12.02 [expr {$X + 3.85}] 12.38
    gate MNR$k top
    rect metal2 [expr {$X + 3.34}] 12.2 [expr {$X + 3.66}] 12.73
    m2 [expr {$X + 3.72}] 12.2 [expr {$X + 3.72}] 0.24
    via1 [expr {$X + 3.72}] 0.24
}

# START CELL AND EN INVERTER
proc start_block {X} {
    global track
    device MPA1 pfet_01v8_lvt 3 0.35 1 [expr {$X + 1.5}] [up 23.7] bottom
    device MPA2 pfet_01v8_lvt 3 0.35 1 [expr {$X + 3.0}] [up 23.7] bottom
    device MPEN pfet_01v8 0.84 0.15 1 [expr {$X + 4.5}] [up 23.7] bottom
    device MNA1 nfet_01v8_lvt 1.5 0.15 1 [expr {$X + 1.5}] 12.2 top
    device MNA2 nfet_01v8_lvt 2 0.15 1 [expr {$X + 3.0}] 12.2 top
    device MNL3 nfet_01v8 1.5 0.15 1 [expr {$X + 4.2}] 12.2 top
    device MNEN nfet_01v8 0.42 0.15 1 [expr {$X + 5.8}] 12.2 top

    # Rails
    strap MPA1 1 [up 34.4]
    strap MPA2 1 [up 34.4]
    strap MPEN 1 [up 34.4]
    strap MNA2 1 0.4
    strap MNL3 0 0.4
    strap MNL3 1 0.4
    strap MNEN 1 0.4

    # N3 and EN gates
    lassign [gate MPA1 bottom] x1 y1
    lassign [gate MNA1 top] x2 y2
    m2 $x1 $y1 $x2 $y2
    via2 $x1 $track(N3)
    lassign [gate MNL3 top] x y
    m2 $x $y $x $track(N3)
    via2 $x $track(N3)
    lassign [gate MPA2 bottom] x1 y1
    lassign [gate MNA2 top] x2 y2
    m2 $x1 $y1 $x2 $y2
    via2 $x1 $track(EN)
    lassign [gate MPEN bottom] x y
    m2 $x $y $x $track(EN)
    via2 $x $track(EN)
    lassign [gate MNEN top] x y
    m2 $x $y $x $track(EN)
    via2 $x $track(EN)

    # X
    tapcol MPA1 0 [up 24.5]
    tapcol MPA2 0 [up 24.5]
    tapcol MNA1 0 12.5
    m2 [column MPA2 0] [up 24.5] [expr {$X + 0.6}] [up 24.5] [expr {$X + 0.6}] 12.5 [column MNA1 0] 12.5
    via2 [expr {$X + 0.6}] $track(X)

    # XS
    tapcol MNA1 1 11.7
    tapcol MNA2 0 11.7
    m2 [column MNA1 1] 11.7 [column MNA2 0] 11.7

    # ENB
    tapcol MPEN 0 [up 23.7]
    tapcol MNEN 0 12.2
    m2 [column MPEN 0] [up 23.7] [expr {$X + 5.1}] [up 23.7] [expr {$X + 5.1}] 12.2 [column MNEN 0] 12.2
    via2 [expr {$X + 5.1}] $track(ENB)
}

# NODE BUFFER
# Pass gate, B inverter and input inverter from left to right; the node
# arrives on the stub at X + 5.3.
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
    m2 $x1 -4.0 [expr {$X + 5.3}] -4.0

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
    foreach {name x} [list MNM$k 2.4 MNT$k 1.9] {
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
# Rows of devices, each with a channel of metal3 tracks on its open side.
# Columns take the near tracks and gates the far ones, so that no column
# line runs beside a gate via; a net used both ways gets two tracks, which
# its metal4 line joins.
set sampler_verticals {FB 0.4 F 1.1 ON 1.8 OP 2.5 XN 3.2 XP 3.9 CLK 4.6 IN 5.3}

proc row_tracks {devices} {
    set tracks {}
    foreach group {columns gates} {
        foreach spec $devices {
            lassign $spec name type w l x col0 col1 gate
            set nets [expr {$group eq "columns" ? [list $col0 $col1] : [list $gate]}]
            foreach net $nets {
                if {$net in {VDD VSS}} continue
                if {[lsearch -exact $tracks "$group $net"] < 0} { lappend tracks "$group $net" }
            }
        }
    }
    return $tracks
}

# Rail height for an upward row whose farthest track sits one pitch below y
proc rail_under {y devices} {
    set widest 0
    foreach spec $devices { set widest [expr {max($widest, [lindex $spec 2])}] }
    set count [llength [row_tracks $devices]]
    return [expr {$y - 0.8 - 0.8 * ($count - 1) - 0.9 - $widest - 0.64}]
}

proc sampler_row {k X kind side edge rail devices} {
    global sampler_verticals dev
    array set vertical $sampler_verticals
    set sign [expr {$side eq "down" ? -1 : 1}]
    set rails {VDD VSS}

    # Devices, aligned on the rail side
    set widest 0
    foreach spec $devices {
        lassign $spec name type w l x col0 col1 gate
        set widest [expr {max($widest, $w)}]
        set y [expr {$edge + $sign * $w / 2.0}]
        device $name$k $type $w $l 1 [expr {$X + $x}] $y [expr {$side eq "down" ? "bottom" : "top"}]
    }

    set tracks [row_tracks $devices]
    set first [expr {$edge + $sign * ($widest + 0.9)}]
    set height {}
    set i 0
    foreach entry $tracks {
        dict set height $entry [expr {$first + $sign * 0.8 * $i}]
        incr i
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
        set pad [expr {$side eq "down" ? [edge $name bottom] - 0.32 : [edge $name top] + 0.32}]
        set ty [dict get $height "gates $gate"]
        wire metal1 0.2 $gx $pad $gx $ty
        via1 $gx $ty
        via2 $gx $ty
        dict lappend reach "gates $gate" $gx
    }

    # Tracks and their metal4 taps
    foreach entry $tracks {
        set net [lindex $entry 1]
        set ty [dict get $height $entry]
        set xs [dict get $reach $entry]
        if {[info exists vertical($net)]} {
            set vx [expr {$X + $vertical($net)}]
            lappend xs $vx
            via3 $vx $ty
            global sampler_reach
            lappend sampler_reach($k,$net) $ty
        }
        if {$net eq "REF"} {
            global ref_track
            set ref_track $ty
            set xs [list [expr {$X - 0.9}] [expr {$X + 5.9}]]
        }
        m3 [tcl::mathfunc::min {*}$xs] $ty [tcl::mathfunc::max {*}$xs] $ty
    }
    return [expr {$first + $sign * 0.8 * ([llength $tracks] - 1)}]
}

proc sampler {k X} {
    global sampler_verticals sampler_reach sampler_rails stub_end
    array unset sampler_reach $k,*
    set rows_b {
        {MRN pfet_01v8 0.42 0.15 0.4 ON VDD CLK}
        {MRXN pfet_01v8 0.42 0.15 2.0 XN VDD CLK}
        {MFP1 pfet_01v8 0.42 0.15 3.6 F VDD OP}
        {MFP2 pfet_01v8 0.42 0.15 5.2 F VDD FB}
    }
    set rows_d {
        {MINP nfet_01v8 3 0.6 0.4 XP TAIL IN}
        {MTAIL nfet_01v8 3 0.15 2.8 TAIL VSS CLK}
        {MINN nfet_01v8 3 0.6 5.2 XN TAIL REF}
    }
    set rows_f {
        {MFN1 nfet_01v8 0.42 0.15 0.4 SF VSS OP}
        {MFN2 nfet_01v8 0.42 0.15 2.0 F SF FB}
        {MBN2 nfet_01v8 0.42 0.15 3.6 FB SB F}
        {MBN1 nfet_01v8 0.42 0.15 5.2 SB VSS ON}
    }

    set rows_a {
        {MRXP pfet_01v8 0.42 0.15 0.4 XP VDD CLK}
        {MRP pfet_01v8 0.42 0.15 2.0 OP VDD CLK}
        {MLPP pfet_01v8 1 0.15 3.6 OP VDD ON}
        {MLPN pfet_01v8 1 0.15 5.2 ON VDD OP}
    }
    set rows_c {
        {MBP1 pfet_01v8 0.42 0.15 1.2 FB VDD ON}
        {MBP2 pfet_01v8 0.42 0.15 4.0 FB VDD F}
    }

    # Input pair first, so that the node reaches its gate directly
    set rail0 -10.4
    set d [sampler_row $k $X n down [expr {$rail0 - 0.64}] $rail0 $rows_d]
    set e [sampler_row $k $X n down [expr {$d - 0.8}] $rail0 {
        {MLNP nfet_01v8 2 0.15 1.2 OP XP ON}
        {MLNN nfet_01v8 2 0.15 4.0 ON XN OP}
    }]
    set rail1 [rail_under $e $rows_a]
    sampler_row $k $X p up [expr {$rail1 + 0.64}] $rail1 $rows_a
    set b [sampler_row $k $X p down [expr {$rail1 - 0.64}] $rail1 $rows_b]
    set rail2 [rail_under $b $rows_c]
    sampler_row $k $X p up [expr {$rail2 + 0.64}] $rail2 $rows_c
    set rail3 [expr {$rail2 - 1.6}]
    set f [sampler_row $k $X n down [expr {$rail3 - 0.64}] $rail3 $rows_f]
    set sampler_rails [list $rail0 $rail1 $rail2 $rail3 $f]

    # Node from the stub
    via2 [expr {$X + 5.3}] $stub_end
    via3 [expr {$X + 5.3}] $stub_end
    lappend sampler_reach($k,IN) $stub_end

    # Net lines in metal4
    foreach {net x} $sampler_verticals {
        set ys $sampler_reach($k,$net)
        if {$net eq "CLK"} { lappend ys [expr {$f - 1.2}] }
        m4 [expr {$X + $x}] [tcl::mathfunc::min {*}$ys] [expr {$X + $x}] [tcl::mathfunc::max {*}$ys]
    }
}

# TOP CELL
drc off
load fine_core -force

set xs {}
for {set i 0} {$i < $tiles} {incr i} { lappend xs [expr {$i * $pitch}] }
lassign $xs xstart xleft x0 x1 x2 x3 xright

start_block $xstart
stage_dummy L $xleft
stage 0 $x0 7.7 8.7 X N0
stage 1 $x1 6.91 7.53 N0 N1
stage 2 $x2 6.91 7.53 N1 N2
stage 3 $x3 6.91 7.53 N2 N3
stage_dummy R $xright

foreach k {0 1 2 3} {
    set X [set x$k]
    m2 [expr {$X + 5.3}] $stub_top [expr {$X + 5.3}] $stub_end
    buffer $k $X
    sampler $k $X
}
drivers $xleft $x0
lassign $sampler_rails rail0 rail1 rail2 rail3 lowest

# STOP tree: the same path from its root to every sampler
set branch [expr {$lowest - 1.2}]
set trunk [expr {$branch - 1.0}]
set left [expr {($x0 + $x1) / 2.0 + 4.6}]
set right [expr {($x2 + $x3) / 2.0 + 4.6}]
set root [expr {($left + $right) / 2.0}]
m4 [expr {$x0 + 4.6}] $branch [expr {$x1 + 4.6}] $branch
m4 [expr {$x2 + 4.6}] $branch [expr {$x3 + 4.6}] $branch
m4 $left $branch $left $trunk $right $trunk $right $branch

# RAILS, WELLS AND TRACKS
set outer [expr {$width + 1.2}]
foreach {kind y} [list n [up 34.54] p 0.24 n -9.26 p $rail0 n $rail1 n $rail2 p $rail3] {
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
rect nwell -1.5 [up 21.0] [expr {$width + 1.5}] [up 35.2]
rect nwell -1.5 -9.9 [expr {$width + 1.5}] -4.2
rect nwell -1.5 [expr {$rail2 - 0.6}] [expr {$width + 1.5}] [expr {$rail1 + 2.6}]
# Every track ends past the last stage, so all four nodes get the same length.
set track_end [expr {$x3 + 5.6}]
foreach name [array names track] {
    set wide [expr {[string match N? $name] ? 0.3 : 0.4}]
    wire metal3 $wide 0 $track($name) $track_end $track($name)
}

# PORTS
proc port {name layer x y} {
    box values [ongrid [expr {$x - 0.05}]]um [ongrid [expr {$y - 0.05}]]um \
        [ongrid [expr {$x + 0.05}]]um [ongrid [expr {$y + 0.05}]]um
    label $name c $layer
}

port VDD metal1 0.2 [up 34.54]
port VSS metal1 0.2 0.24
port EN metal3 0.3 $track(EN)
port VBN metal3 0.3 $track(VBN)
port VBP metal3 0.3 $track(VBP)
port CLK0 metal2 [expr {$xleft + 0.6}] -4.0
port CLK4 metal2 [expr {$xleft + 3.0}] -4.0
port STOP metal4 $root $trunk
port VREF metal3 [expr {$x0 - 0.5}] $ref_track
foreach k {0 1 2 3} {
    port F$k metal4 [expr {[set x$k] + 1.1}] [lindex $sampler_reach($k,F) 0]
}

# OUTPUT
select top cell
property FIXED_BBOX {}
gds write fine_core.gds
if {![info exists keep_open]} { quit -noprompt }
