# Geometry and wiring helpers

# Spacing between devices in a row and between MIMs (um), and the area above which a MIM
# is split, kept under the deck's 5625 um2 (MIM.g)
set gap 2.0
set mim_gap 3.0
set supply_track 0.6
array set wide_net {}
set mim_area_max 5600.0

# Keep a wide line's space where the deck cannot see it
# Mn.e asks 0.24 um on Metal1 to Metal5 beside a line over 0.39 um wide along more than
# 1 um, and TM2.bR 5 um on TopMetal2 beside a line over 5 um wide along more than 50 um.
# The kit's deck passes such a space when the wide line is part of a larger shape.
set wide_space 0.24
set tm2_wide_space 5.0

# Drawing options of the stage's and the buffer's devices
array set bus_width {XM1 1.5 XM2 1.5 XM3 1.5 XMB1 1.0 XMB2 1.0 XMR3 1.0}
array set rf_device {XM1 1 XM2 1 XM3 1 XMB1 1 XMB2 1 XMR3 1}
array set both_ends {XM1 1 XM2 1 XM3 1}
array set gap_after {XM1 4.0 XMBDUMMY1 2.0 XRB 4.0 XM2 4.0 XM3 4.0}
set tight {XMBDUMMY0 XMB1 XMBDUMMY1 XM3DUMMY0 XMR3 XM3DUMMY1}
array set flipped {XM2 1 XMB2 1}

# Geometry helpers

proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

proc grown {r d} {
    lassign $r x1 y1 x2 y2
    return [list [expr {$x1 - $d}] [expr {$y1 - $d}] [expr {$x2 + $d}] [expr {$y2 + $d}]]
}

proc width {r} {return [expr {[lindex $r 2] - [lindex $r 0]}]}
proc height {r} {return [expr {[lindex $r 3] - [lindex $r 1]}]}
proc xmid {r} {return [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}]}
proc ymid {r} {return [expr {([lindex $r 1] + [lindex $r 3]) / 2.0}]}

# Paint a via stack from metal low to metal high over the box, every metal grown for its endcaps
# TopVia1 needs 0.42 um of TopMetal1 around its cut and TopVia2 1.9 um of contact box.
# With bare set, the lowest metal is left as drawn, as on a guard ring, where a wider
# piece would leave notches.
proc stack {r low high {bare 0}} {
    lassign $r x1 y1 x2 y2
    set least {0 0.2 0.2 0.2 0.2 0.62 1.9}
    for {set i $low} {$i < $high} {incr i} {
        set need [lindex $least $i]
        if {[width $r] < $need - 0.001 || [height $r] < $need - 0.001} {
            error "via$i box $r is under $need um"
        }
    }
    for {set i [expr {$bare ? $low + 1 : $low}]} {$i <= $high} {incr i} {
        set margin [expr {$i == 6 ? 0.4 : ($i == 7 ? 0.1 : 0.06)}]
        rect m$i {*}[grown $r $margin]
    }
    for {set i $low} {$i < $high} {incr i} {
        rect via$i {*}$r
    }
}

# Label a port on a metal rectangle painted in this cell
proc port_label {name layer r index} {
    rect $layer {*}$r
    box values [snap [xmid $r]] [snap [ymid $r]] [snap [xmid $r]] [snap [ymid $r]]
    label $name c $layer
    select area label
    port make $index
    select clear
}

# Label an inner net so that it keeps its name after extraction
proc net_label {name layer r} {
    rect $layer {*}$r
    box values [snap [xmid $r]] [snap [ymid $r]] [snap [xmid $r]] [snap [ymid $r]]
    label $name c $layer
    select clear
}

# Device placement

# Place one generator device with its bounding box at x y, and keep where its labels are
proc place {name device x y params} {
    global placed
    set here [cellname list window]
    box values 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$params
    select cell $name
    move to [snap $x] [snap $y]
    select cell $name
    set bb [box values]
    set def [instance list celldef $name]
    select clear
    load $def
    select top cell
    set cb [box values]
    set labels [dict create]
    foreach text {D S G B R1 R2 C1 C2 D0 S1 G0} {
        box values 12345 12345 12345 12345
        findlabel $text
        set found [box values]
        if {[lindex $found 0] != 12345} {
            dict set labels $text [lrange $found 0 1]
        }
    }
    load $here
    set dx [expr {[lindex $bb 0] - [lindex $cb 0]}]
    set dy [expr {[lindex $bb 1] - [lindex $cb 1]}]
    set placed($name) [dict create bb $bb dx $dx dy $dy labels $labels]
    return $bb
}

proc bb {name} {
    global placed
    return [dict get $placed($name) bb]
}

# A child label's position in this cell
proc at {name text} {
    global placed
    set info $placed($name)
    lassign [dict get $info labels $text] x y
    return [list [expr {$x + [dict get $info dx]}] [expr {$y + [dict get $info dy]}]]
}

# The centre line of a device's guard ring, 0.46 um inside its bounding box
proc ring {name} {
    return [grown [bb $name] -0.46]
}

# Draw a MOS device and its own wiring
# Drains rise on Metal3 to a bus above the device and sources fall to a bus below it.
# A device listed in one_bus, a varactor whose drain and source share a net, takes every
# strip down to the bus below.
# The gate is contacted at both ends, and both gate rows are joined on Metal2 outside the
# guard ring on the left. At L 0.13 um the generator's gate pads break M1.b and M2.d,
# so Metal1 and Metal2 bars join every pad of a row.
proc mos {name device x y sizes {busw 0.6} {flip 0}} {
    global term
    set rf [info exists ::rf_device($name)]
    set dummy [string match *DUMMY* $name]
    set low [info exists ::one_bus($name)]
    set w [dict get $sizes w]
    set l [dict get $sizes l]
    set nf [dict get $sizes nf]
    set params [list w $w l $l nf $nf topc 1 botc 1 guard 1]

    # Shorten the source and drain vias of long devices to clear the gate pads on Metal2
    set cover 100
    set part 0
    if {$l >= 0.42} {
        set cover [expr {int(floor(100.0 * ($w - 0.36) / ($w - 0.15)))}]
        lappend params viasrc $cover viadrn $cover
    } elseif {$w >= 4 && !$rf} {
        # Keep the drain vias at the end of the finger where the drains leave and the
        # source vias at the other, so that drain and source Metal2 never run side by side.
        set part 35
        set up [expr {$flip ? "+" : "-"}]
        set down [expr {$flip ? "-" : "+"}]
        lappend params viadrn $up$part viasrc $down$part
    }
    set box [place $name $device $x $y $params]
    lassign $box bx1 by1 bx2 by2

    # Find the contact columns and gate rows
    if {$nf == 1} {
        lassign [at $name D] xd cy
        set pitch [expr {[lindex [at $name S] 0] - $xd}]
        set yg [expr {[lindex [at $name G] 1] - $cy}]
    } else {
        lassign [at $name D0] xd cy
        set pitch [expr {[lindex [at $name S1] 0] - $xd}]
        set yg [expr {[lindex [at $name G0] 1] - $cy}]
    }
    set cvwfull [expr {$w - 0.14 - (($l < 0.42 && $w >= 0.58) ? 0.22 : 0.01)}]
    set cvw [expr {$cvwfull * $cover / 100.0}]
    if {$cvw < 0.2} {set cvw 0.2}
    set hm2 [expr {$cvw / 2.0 + 0.045}]
    set hv2 [expr {$hm2 - 0.05 < 0.1 ? 0.1 : $hm2 - 0.05}]

    # Via2 spans on the Metal2 strips, for strips that rise and strips that fall
    set rise [list [expr {-$hv2}] $hv2]
    set fall $rise
    if {$part > 0} {
        set far [expr {($cvwfull - 0.2) / 2.0 + 0.045 - 0.05}]
        set near [expr {($cvwfull - 0.2) / 2.0 - $cvwfull * $part / 100.0 - 0.045 + 0.05}]
        set rise [list $near $far]
        set fall [list [expr {-$far}] [expr {-$near}]]
    }
    set xfirst [expr {$xd + $pitch / 2.0 - 0.145}]
    set xlast [expr {$xd + ($nf - 0.5) * $pitch + 0.145}]

    # Join the gate pads, then both rows on the left, and on the right too for a gate fed
    # at both ends
    set xg [expr {$bx1 - 0.2}]
    set xr [expr {[info exists ::both_ends($name)] ? $bx2 + 0.6 : $xlast}]
    foreach side {1 -1} {
        set yrow [expr {$cy + $side * $yg}]
        rect m1 $xfirst [expr {$yrow - 0.105}] $xlast [expr {$yrow + 0.105}]
        rect m2 [expr {$xg - 0.4}] [expr {$yrow - 0.145}] $xr [expr {$yrow + 0.145}]
    }
    set gate [list [expr {$xg - 0.4}] [expr {$cy - $yg - 0.145}] $xg [expr {$cy + $yg + 0.145}]]
    rect m2 {*}$gate
    if {[info exists ::both_ends($name)]} {
        set term($name,GR) [list [expr {$bx2 + 0.2}] [expr {$cy - $yg - 0.145}] $xr [expr {$cy + $yg + 0.145}]]
        rect m2 {*}$term($name,GR)
    }

    # Drains up and sources down on Metal3
    set even [list [expr {$xd - 0.1}] [expr {$xd + $nf * $pitch + 0.1}]]
    if {$nf % 2 == 1} {lset even 1 [expr {$xd + ($nf - 1) * $pitch + 0.1}]}
    set odd [list [expr {$xd + $pitch - 0.1}] [expr {$xd + $nf * $pitch + 0.1}]]
    if {$nf % 2 == 0} {lset odd 1 [expr {$xd + ($nf - 1) * $pitch + 0.1}]}
    if {$flip} {lassign [list $odd $even] even odd}
    # RF devices carry up to 0.4 mA a strip, so their risers are as wide as the finger pitch
    # allows with 0.24 um between them (M3.e), 0.3 um for 1.5 mA/um of Metal3. A shorted dummy takes every column up to one bus.
    set hr [expr {$rf ? 0.15 : 0.1}]
    if {$dummy} {
        set even [list [expr {$xd - 0.1}] [expr {$xd + $nf * $pitch + 0.1}]]
    }
    if {$low} {
        set odd [list [expr {$xd - 0.1}] [expr {$xd + $nf * $pitch + 0.1}]]
    }
    set top [list [expr {[lindex $even 0] - $hr + 0.1}] $by2 [expr {[lindex $even 1] + $hr - 0.1}] [expr {$by2 + $busw}]]
    set bottom [list [expr {[lindex $odd 0] - $hr + 0.1}] [expr {$by1 - $busw}] [expr {[lindex $odd 1] + $hr - 0.1}] $by1]
    set hin $hr
    for {set k 0} {$k <= $nf} {incr k} {
        set xk [expr {$xd + $k * $pitch}]

        # The end strips carry one finger's current and sit next to the gate stacks
        set hr [expr {$k == 0 || $k == $nf ? 0.1 : $hin}]
        if {($k + $flip) % 2 == 0 && !$low} {
            lassign $rise v1 v2
            rect via2 [expr {$xk - 0.1}] [expr {$cy + $v1}] [expr {$xk + 0.1}] [expr {$cy + $v2}]
            rect m3 [expr {$xk - $hr}] [expr {$cy + $v1 - 0.05}] [expr {$xk + $hr}] $by2
        } elseif {$dummy} {
            lassign $fall v1 v2
            rect via2 [expr {$xk - 0.1}] [expr {$cy + $v1}] [expr {$xk + 0.1}] [expr {$cy + $v2}]
            rect m3 [expr {$xk - $hr}] [expr {$cy + $v1 - 0.05}] [expr {$xk + $hr}] $by2
        } else {
            lassign $fall v1 v2
            rect via2 [expr {$xk - 0.1}] [expr {$cy + $v1}] [expr {$xk + 0.1}] [expr {$cy + $v2}]
            rect m3 [expr {$xk - $hr}] $by1 [expr {$xk + $hr}] [expr {$cy + $v2 + 0.05}]
        }
    }
    if {!$low} {rect m3 {*}$top}
    if {!$dummy} {rect m3 {*}$bottom}

    # Widen the outer source and drain strips of a narrow device for the Metal2 area (M2.d)
    if {0.4 * $hm2 < 0.15} {
        rect m2 [expr {$xd - 0.45}] [expr {$cy - $hm2}] [expr {$xd + 0.1}] [expr {$cy + $hm2}]
        set xn [expr {$xd + $nf * $pitch}]
        rect m2 [expr {$xn - 0.1}] [expr {$cy - $hm2}] [expr {$xn + 0.45}] [expr {$cy + $hm2}]
    }

    set term($name,D) [expr {$flip || $low ? $bottom : $top}]
    set term($name,S) [expr {$flip || $dummy ? $top : $bottom}]
    set term($name,G) $gate
    set ring [ring $name]
    set clear [expr {[info exists ::both_ends($name)] ? 0.9 : 0.3}]
    set term($name,B) [list [expr {[lindex $ring 2] - 0.1}] [expr {[lindex $ring 1] + $clear}] \
        [expr {[lindex $ring 2] + 0.1}] [expr {[lindex $ring 3] - $clear}]]
    return $box
}

# Tie a guard ring to Metal3 along its right side
# The ring's Metal1 is only 0.16 um wide, so its whole right side is widened for Via1;
# a shorter piece would leave notches at the corners.
proc tie_ring {name {high 3}} {
    global term
    set ring [ring $name]
    set rx [lindex $ring 2]
    rect m1 [expr {$rx - 0.15}] [expr {[lindex $ring 1] - 0.08}] [expr {$rx + 0.15}] [expr {[lindex $ring 3] + 0.08}]
    stack $term($name,B) 1 $high 1
    return $term($name,B)
}

# Draw an rppd with a Metal3 pad on each head
proc rppd {name x y w l} {
    global term
    set box [place $name rppd $x $y [list w $w l $l bar 0]]
    set hx [expr {$w / 2.0 - 0.2 < 0.1 ? 0.1 : $w / 2.0 - 0.2}]
    lassign [at $name R1] x1 y1
    lassign [at $name R2] x2 y2
    set term($name,1) [list [expr {$x1 - $hx}] [expr {$y1 - 0.17}] [expr {$x1 + $hx}] [expr {$y1 + 0.09}]]
    set term($name,2) [list [expr {$x2 - $hx}] [expr {$y2 - 0.09}] [expr {$x2 + $hx}] [expr {$y2 + 0.17}]]
    rect via2 {*}$term($name,1)
    rect via2 {*}$term($name,2)
    rect m3 {*}[grown $term($name,1) 0.06]
    rect m3 {*}[grown $term($name,2) 0.06]
    set ring [ring $name]
    set term($name,B) [list [expr {[lindex $ring 2] - 0.1}] [expr {[lindex $ring 1] + 0.3}] \
        [expr {[lindex $ring 2] + 0.1}] [expr {[lindex $ring 3] - 0.3}]]
    return $box
}

# Draw a MIM, split into equal parts along l when it is over the deck's area limit
# The top plate is TopMetal1 and the bottom plate Metal5. The parts are separate generator
# devices stacked upwards, because the generator's own arrays extract 1 um short in w.
proc mim {name x y w l} {
    global term placed mim_area_max mim_gap
    set parts [expr {int(ceil($w * $l / $mim_area_max))}]
    set part [expr {double($l) / $parts}]
    set yk $y
    for {set k 0} {$k < $parts} {incr k} {
        set unit [expr {$parts == 1 ? $name : "${name}_$k"}]
        set box [place $unit cap_cmim $x $yk [list w $w l $part wmax 200 lmax 200]]
        lappend boxes $box
        set yk [expr {[lindex $box 3] + $mim_gap}]
    }
    set first [lindex $boxes 0]
    set last [lindex $boxes end]
    set all [list [lindex $first 0] [lindex $first 1] [lindex $last 2] [lindex $last 3]]
    for {set k 1} {$k < $parts} {incr k} {
        set below [lindex $boxes [expr {$k - 1}]]
        set above [lindex $boxes $k]
        set xm [xmid $below]
        rect m6 [expr {$xm - 2.0}] [expr {[lindex $below 3] - 1.0}] [expr {$xm + 2.0}] [expr {[lindex $above 1] + 1.0}]
        rect m5 [lindex $below 0] [lindex $below 3] [expr {[lindex $below 0] + 2.0}] [lindex $above 1]
    }
    if {$parts > 1} {
        set placed($name) [dict create bb $all dx 0 dy 0 labels {}]
    }
    set term($name,bottom) $first
    set term($name,top) [grown $first -0.8]
    return $all
}

# Run a plate out of a MIM on the south side, at x, ending on a track
# The top plate leaves on TopMetal1 and the bottom plate on Metal5, so neither crosses
# the other's metal inside the capacitor.
proc mim_tab {name plate x tw y} {
    global term
    set r $term($name,$plate)
    set h [expr {$tw / 2.0}]
    if {$plate eq "top"} {
        rect m6 [expr {$x - $h}] $y [expr {$x + $h}] [expr {[lindex $r 1] + 2.0}]
    } else {
        rect m5 [expr {$x - $h}] $y [expr {$x + $h}] [expr {[lindex $r 1] + 1.0}]
    }
}

# Run a plate out of a MIM on the west side, at y, to x
proc mim_west {name plate y x {tw 2.0}} {
    global term
    set r $term($name,$plate)
    set h [expr {$tw / 2.0}]
    if {$plate eq "top"} {
        rect m6 $x [expr {$y - $h}] [expr {[lindex $r 0] + 2.0}] [expr {$y + $h}]
    } else {
        rect m5 $x [expr {$y - $h}] [expr {[lindex $r 0] + 1.0}] [expr {$y + $h}]
    }
}

# Channel wiring
# A channel holds one horizontal Metal4 track for each net. Terminals reach it on Metal3
# risers, so risers cross the other tracks without touching them.

proc track {net y {w 0.5}} {
    global tracks
    set tracks($net) [dict create y $y w $w x1 1e9 x2 -1e9]
}

proc reach {net x} {
    global tracks
    dict with tracks($net) {
        if {$x < $x1} {set x1 $x}
        if {$x > $x2} {set x2 $x}
    }
}

# Run a Metal3 riser of width rw from y0 to the net's track and drop a via onto it
proc riser {net x y0 {rw 0.4}} {
    global tracks
    set ty [dict get $tracks($net) y]
    set h [expr {$rw / 2.0}]
    rect m3 [expr {$x - $h}] $y0 [expr {$x + $h}] [expr {$ty + ($ty > $y0 ? 0.25 : -0.25)}]
    stack [list [expr {$x - $h}] [expr {$ty - 0.15}] [expr {$x + $h}] [expr {$ty + 0.15}]] 3 4
    reach $net $x
}

# Run a riser from a device bus towards the net's track, from the bus's far side
proc bus_riser {net name terminal {rw 0.4}} {
    global term tracks
    set r $term($name,$terminal)
    set ty [dict get $tracks($net) y]
    set y0 [expr {$ty > [lindex $r 3] ? [lindex $r 1] : [lindex $r 3]}]
    riser $net [xmid $r] $y0 $rw
}

# Bring a Metal2 gate strip up to Metal3 at its top end and on to the net's track
# With side right, the strip that joins the gate rows at the device's right end is used.
proc gate_riser {net name {side left}} {
    global term
    lassign $term($name,[expr {$side eq "right" ? "GR" : "G"}]) x1 y1 x2 y2

    # An RF gate takes a via array along its whole strip and a wider riser, set off
    # outwards to keep 0.24 um from the first source or drain riser (M3.e)
    if {[info exists ::rf_device($name)]} {
        global tracks
        stack [list $x1 [expr {$y1 + 0.6}] $x2 $y2] 2 3
        set x [expr {$side eq "right" ? $x2 + 0.1 : ($x1 + $x2) / 2.0 - 0.1}]
        riser $net $x [expr {$y2 - 0.3}] 0.6
        set ty [dict get $tracks($net) y]
        set tw [dict get $tracks($net) w]
        stack [list [expr {$x - 0.3}] [expr {$ty - $tw / 2.0 + 0.1}] [expr {$x + 0.3}] [expr {$ty + $tw / 2.0 - 0.1}]] 3 4
        return
    }
    stack [list $x1 [expr {$y2 - 0.3}] $x2 $y2] 2 3
    riser $net [expr {($x1 + $x2) / 2.0}] [expr {$y2 - 0.3}]
}

# Run a riser as wide as a device bus or resistor head to the net's track, with a via
# array over the whole crossing, for the branches that carry the amplifier's current
proc wide_riser {net name terminal} {
    global term tracks
    set r $term($name,$terminal)
    set ty [dict get $tracks($net) y]
    set tw [dict get $tracks($net) w]
    lassign $r x1 y1 x2 y2
    if {$x2 - $x1 < 0.6} {
        bus_riser $net $name $terminal
        return
    }
    set y0 [expr {$ty > $y2 ? $y1 : $y2}]
    set far [expr {$ty > $y0 ? $ty + $tw / 2.0 : $ty - $tw / 2.0}]
    rect m3 $x1 $y0 $x2 $far
    stack [list [expr {$x1 + 0.1}] [expr {$ty - $tw / 2.0 + 0.1}] [expr {$x2 - 0.1}] \
        [expr {$ty + $tw / 2.0 - 0.1}]] 3 4
    reach $net [expr {$x1 + 0.3}]
    reach $net [expr {$x2 - 0.3}]
}

# Tie a guard ring and bring it to the net's track
# The riser sits 0.1 um outside the ring's centre to keep 0.24 um (M3.e) from the last
# source or drain riser.
proc bulk_riser {net name} {
    global term
    tie_ring $name
    riser $net [expr {[xmid $term($name,B)] + 0.1}] [lindex $term($name,B) 1]
}

proc finish_tracks {} {
    global tracks
    foreach net [array names tracks] {
        dict with tracks($net) {
            if {$x1 > $x2} {continue}
            set h [expr {$w / 2.0}]
            rect m4 [expr {$x1 - 0.3}] [expr {$y - $h}] [expr {$x2 + 0.3}] [expr {$y + $h}]
        }
    }
}

# Join two tracks of one net with a Metal3 riser at x
# Supply tracks are joined by a riser as wide as the narrower track, with via arrays at both
proc join_tracks {low high x} {
    global tracks
    set y0 [dict get $tracks($low) y]
    set w [expr {min([dict get $tracks($low) w], [dict get $tracks($high) w])}]
    if {$w < 1.0} {
        stack [list [expr {$x - 0.2}] [expr {$y0 - 0.15}] [expr {$x + 0.2}] [expr {$y0 + 0.15}]] 3 4
        reach $low $x
        riser $high $x [expr {$y0 - 0.2}]
        return
    }
    set y1 [dict get $tracks($high) y]
    set h [expr {$w / 2.0}]
    foreach y [list $y0 $y1] track [list $low $high] {
        set tw [dict get $tracks($track) w]
        stack [list [expr {$x - $h + 0.1}] [expr {$y - $tw / 2.0 + 0.1}] [expr {$x + $h - 0.1}] [expr {$y + $tw / 2.0 - 0.1}]] 3 4
        reach $track [expr {$x - $h + 0.3}]
        reach $track [expr {$x + $h - 0.3}]
    }
    rect m3 [expr {$x - $h}] [expr {min($y0, $y1)}] [expr {$x + $h}] [expr {max($y0, $y1)}]
}

# Open a channel of tracks a pitch apart, upwards from y or downwards when the pitch is negative
# Supply tracks are wider, so their neighbours step out to keep 0.4 um between tracks.
proc channel {side y pitch nets {w 0.6}} {
    set sign [expr {$pitch < 0 ? -1.0 : 1.0}]
    set last {}
    foreach net $nets {
        set width [expr {[info exists ::wide_net($net)] ? $::wide_net($net) : $w}]
        if {$last ne {}} {
            set step [expr {max(abs($pitch), ($last + $width) / 2.0 + 0.4)}]
            set y [expr {$y + $sign * $step}]
        }
        track $net@$side $y $width
        set last $width
    }
    return $y
}

# Block helpers

# Start a block cell with no tracks
proc block {name} {
    global tracks
    array unset tracks
    load $name
    box values 0 0 0 0
}

# Label a block port on its track, at the track's left end
proc block_port {net track index} {
    global tracks blockpin
    set cell [cellname list window]
    dict with tracks($track) {
        set r [list [expr {$x1 - 0.3}] [expr {$y - $w / 2.0}] [expr {$x1 + 0.7}] [expr {$y + $w / 2.0}]]
    }
    port_label $net m4 $r $index
    dict with tracks($track) {
        set blockpin($cell,$net) [list m4 [list [expr {$x1 - 0.3}] [expr {$y - $w / 2.0}] \
            [expr {$x2 + 0.3}] [expr {$y + $w / 2.0}]]]
    }
}

# Label a block port on its track, at the track's right end
proc block_port_east {net track index} {
    global tracks blockpin
    dict with tracks($track) {
        set r [list [expr {$x2 - 1.0}] [expr {$y - $w / 2.0}] [expr {$x2 + 0.3}] [expr {$y + $w / 2.0}]]
    }
    port_label $net m4 $r $index
    set blockpin([cellname list window],$net) [list m4 $r]
}

# Keep an inner net's track so that the core can label it
proc block_net {net track} {
    global tracks blockpin
    dict with tracks($track) {
        set blockpin([cellname list window],$net) [list m4 [list [expr {$x1 - 0.3}] [expr {$y - $w / 2.0}] \
            [expr {$x2 + 0.3}] [expr {$y + $w / 2.0}]]]
    }
}

proc top_of {names} {
    global term
    set y -1e9
    foreach name $names {
        set y [expr {max($y, [lindex [bb $name] 3])}]
        if {[info exists term($name,D)]} {set y [expr {max($y, [lindex $term($name,D) 3])}]}
    }
    return $y
}

proc bottom_of {names} {
    global term
    set y 1e9
    foreach name $names {
        set y [expr {min($y, [lindex [bb $name] 1])}]
        if {[info exists term($name,S)]} {set y [expr {min($y, [lindex $term($name,S) 1])}]}
    }
    return $y
}

# Place devices in a row from x, each a gap apart, and return the row's right edge
# A device listed in tight is followed by a 1 um gap, so that matched devices and their
# dummies sit as close as the rings and risers allow.
proc row {x y items} {
    global gap tight
    foreach {name kind sizes} $items {
        if {$kind eq "rppd"} {
            set box [rppd $name [expr {$x + 0.6}] $y [dict get $sizes w] [dict get $sizes l]]
        } else {
            set busw [expr {[info exists ::bus_width($name)] ? $::bus_width($name) : 0.6}]
            set flip [expr {[info exists ::flipped($name)]}]
            set box [mos $name $kind [expr {$x + 0.6}] $y $sizes $busw $flip]
        }
        if {[info exists ::gap_after($name)]} {
            set x [expr {[lindex $box 2] + $::gap_after($name)}]
        } else {
            set x [expr {[lindex $box 2] + ($name in $tight ? 1.0 : $gap)}]
        }
    }
    return $x
}

# Wire a row of devices to its two channels from a table of name and nets
# A MOS lists drain, source, gate and bulk, an rppd its top head, bottom head and ring.
# Drains, gates, rings and top heads use the channel above, sources and bottom heads
# the one below. With join set, a net found in both is joined beyond the row's right end.
proc wire_row {table right {upper top} {lower bottom} {join 1}} {
    global term tracks
    foreach {name nets} $table {
        if {[llength $nets] == 4} {
            lassign $nets drain source gate bulk
            set up [expr {[info exists ::flipped($name)] ? "S" : "D"}]
            set down [expr {$up eq "D" ? "S" : "D"}]
            set net [expr {$up eq "D" ? $drain : $source}]
            if {$net in {ref1 zrep}} {
                wide_riser $net@$upper $name $up
            } else {
                bus_riser $net@$upper $name $up
            }
            set net [expr {$down eq "D" ? $drain : $source}]
            if {[string match *DUMMY* $name]} {
            } elseif {$net in {vdd vss}} {
                wide_riser $net@$lower $name $down
            } else {
                bus_riser $net@$lower $name $down
            }
            gate_riser $gate@$upper $name
            bulk_riser $bulk@$upper $name
        } else {
            lassign $nets one two bulk
            bus_riser $one@$upper $name 1
            bus_riser $two@$lower $name 2
            bulk_riser $bulk@$upper $name
        }
    }
    if {!$join} {return}
    set x [expr {$right + 0.5}]
    set n [string length $lower]
    foreach track [lsort [array names tracks *@$lower]] {
        set net [string range $track 0 end-[expr {$n + 1}]]
        if {[info exists tracks($net@$upper)] && [dict get $tracks($track) x2] > -1e8} {
            join_tracks $track $net@$upper $x
            set x [expr {$x + 1.0}]
        }
    }
}
