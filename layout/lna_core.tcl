# lna_core layout

# Device sizes
# w is the width of one finger and nf the finger count, so w times nf is the schematic's
# total width. Long devices are drawn with more, shorter fingers than the schematic's ng,
# because LVS compares the total width. MIM w and l are the schematic's; a MIM above the
# deck's 5625 um2 limit is drawn as equal parts. rppd w and l are the schematic's, except
# the supply string, which is drawn as equal units of l_unit. Names ending in DUMMY are
# shorted dummies, which LVS drops.
array set size {
    XCIN      {w 81.4 l 81.4}
    XM1       {w 25 l 0.13 nf 28}
    XCEX      {w 10.3 l 10.3}
    XM2       {w 25 l 0.13 nf 14}
    XRL       {w 10 l 1.71}
    XMB1      {w 25 l 0.13 nf 4}
    XMB2      {w 25 l 0.13 nf 2}
    XMBDUMMY  {w 25 l 0.13 nf 1}
    XRB       {w 1 l 12.575}

    XC1       {w 34.5 l 34.5}
    XVAR      {w 16 l 0.28 nf 6 cells 3}
    XCBYP     {w 90 l 90}

    XRSTRING  {w 1 l_unit 7.14 top 1 mid 8 bottom 1}
    XMINVN    {w 1 l 0.13 nf 1}
    XMINVP    {w 2 l 0.13 nf 1}
    XMHIGHN   {w 2.5 l 0.13 nf 8}
    XMHIGHP   {w 2.5 l 0.13 nf 16}
    XMLOWN    {w 2.5 l 0.13 nf 8}
    XMLOWP    {w 2.5 l 0.13 nf 16}

    XMI       {w 20 l 8 nf 2}
    XMS       {w 20 l 8 nf 2}
    XMW       {w 17.6 l 8 nf 2}
    XMT1      {w 8 l 8 nf 1}
    XMT2      {w 8 l 8 nf 1}
    XMPD      {w 20 l 1 nf 5}
    XMPR      {w 20.16 l 1 nf 38}
    XMPV      {w 19.6 l 1 nf 10}
    XMPA      {w 10 l 0.5 nf 5}
    XMPB      {w 10 l 0.5 nf 5}
    XMPDUMMY  {w 10 l 0.5 nf 1}
    XMC2      {w 3 l 0.13 nf 1}
    XRC       {w 1 l 2.95}
    XRW       {w 1 l 12.82}
    XRREP     {w 1 l 12.82 count 5}
    XRDUMMY   {w 1 l 12.82}
    XCREF     {w 36 l 36}
    XCCAS     {w 80 l 80}
    XCM3      {w 58 l 58}

    XCC       {w 58 l 58}
    XM3       {w 30 l 0.13 nf 7}
    XMR3      {w 30 l 0.13 nf 1}
    XM3DUMMY  {w 30 l 0.13 nf 1}
    XRG3      {w 1 l 19.19}
    XRO       {w 10 l 3.58}
    XCOUT     {w 100 l 100}
}

# Spacing between devices in a row and between MIMs (um), and the area above which a MIM
# is split, kept under the deck's 5625 um2 (MIM.g)
set gap 2.0
set mim_gap 3.0
set mim_area_max 5600.0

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
# The gate is contacted at both ends, and both gate rows are joined on Metal2 outside the
# guard ring on the left. At L 0.13 um the generator's gate pads break M1.b and M2.d,
# so Metal1 and Metal2 bars join every pad of a row.
proc mos {name device x y sizes {busw 0.6} {flip 0}} {
    global term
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
    } elseif {$w >= 4} {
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

    # Join the gate pads, then both rows on the left
    set xg [expr {$bx1 - 0.2}]
    foreach side {1 -1} {
        set yrow [expr {$cy + $side * $yg}]
        rect m1 $xfirst [expr {$yrow - 0.105}] $xlast [expr {$yrow + 0.105}]
        rect m2 [expr {$xg - 0.4}] [expr {$yrow - 0.145}] $xlast [expr {$yrow + 0.145}]
    }
    set gate [list [expr {$xg - 0.4}] [expr {$cy - $yg - 0.145}] $xg [expr {$cy + $yg + 0.145}]]
    rect m2 {*}$gate

    # Drains up and sources down on Metal3
    set even [list [expr {$xd - 0.1}] [expr {$xd + $nf * $pitch + 0.1}]]
    if {$nf % 2 == 1} {lset even 1 [expr {$xd + ($nf - 1) * $pitch + 0.1}]}
    set odd [list [expr {$xd + $pitch - 0.1}] [expr {$xd + $nf * $pitch + 0.1}]]
    if {$nf % 2 == 0} {lset odd 1 [expr {$xd + ($nf - 1) * $pitch + 0.1}]}
    if {$flip} {lassign [list $odd $even] even odd}
    set top [list [lindex $even 0] $by2 [lindex $even 1] [expr {$by2 + $busw}]]
    set bottom [list [lindex $odd 0] [expr {$by1 - $busw}] [lindex $odd 1] $by1]
    for {set k 0} {$k <= $nf} {incr k} {
        set xk [expr {$xd + $k * $pitch}]
        if {($k + $flip) % 2 == 0} {
            lassign $rise v1 v2
            rect via2 [expr {$xk - 0.1}] [expr {$cy + $v1}] [expr {$xk + 0.1}] [expr {$cy + $v2}]
            rect m3 [expr {$xk - 0.1}] [expr {$cy + $v1 - 0.05}] [expr {$xk + 0.1}] $by2
        } else {
            lassign $fall v1 v2
            rect via2 [expr {$xk - 0.1}] [expr {$cy + $v1}] [expr {$xk + 0.1}] [expr {$cy + $v2}]
            rect m3 [expr {$xk - 0.1}] $by1 [expr {$xk + 0.1}] [expr {$cy + $v2 + 0.05}]
        }
    }
    rect m3 {*}$top
    rect m3 {*}$bottom

    # Widen the outer source and drain strips of a narrow device for the Metal2 area (M2.d)
    if {0.4 * $hm2 < 0.15} {
        rect m2 [expr {$xd - 0.45}] [expr {$cy - $hm2}] [expr {$xd + 0.1}] [expr {$cy + $hm2}]
        set xn [expr {$xd + $nf * $pitch}]
        rect m2 [expr {$xn - 0.1}] [expr {$cy - $hm2}] [expr {$xn + 0.45}] [expr {$cy + $hm2}]
    }

    set term($name,D) [expr {$flip ? $bottom : $top}]
    set term($name,S) [expr {$flip ? $top : $bottom}]
    set term($name,G) $gate
    set ring [ring $name]
    set term($name,B) [list [expr {[lindex $ring 2] - 0.1}] [expr {[lindex $ring 1] + 0.3}] \
        [expr {[lindex $ring 2] + 0.1}] [expr {[lindex $ring 3] - 0.3}]]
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
proc gate_riser {net name} {
    global term
    lassign $term($name,G) x1 y1 x2 y2
    stack [list $x1 [expr {$y2 - 0.3}] $x2 $y2] 2 3
    riser $net [expr {($x1 + $x2) / 2.0}] [expr {$y2 - 0.3}]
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
proc join_tracks {low high x} {
    global tracks
    set y0 [dict get $tracks($low) y]
    stack [list [expr {$x - 0.2}] [expr {$y0 - 0.15}] [expr {$x + 0.2}] [expr {$y0 + 0.15}]] 3 4
    reach $low $x
    riser $high $x [expr {$y0 - 0.2}]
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
        set x [expr {[lindex $box 2] + ($name in $tight ? 1.0 : $gap)}]
    }
    return $x
}

# Varactor bias selector
proc draw_control {} {
    global size term gap tracks
    block lna_control
    set string $size(XRSTRING)
    set unit [dict get $string l_unit]
    set rw [dict get $string w]
    set count [expr {[dict get $string top] + [dict get $string mid] + [dict get $string bottom]}]
    set tap_high [dict get $string top]
    set tap_low [expr {$tap_high + [dict get $string mid]}]

    # Place the inverter and the switches
    set devices {
        XMINVN sg13_lv_nmos XMINVN XMINVP sg13_lv_pmos XMINVP
        XMHIGHN sg13_lv_nmos XMHIGHN XMHIGHP sg13_lv_pmos XMHIGHP
        XMLOWN sg13_lv_nmos XMLOWN XMLOWP sg13_lv_pmos XMLOWP
    }
    set items {}
    set names {}
    foreach {name kind key} $devices {
        lappend items $name $kind $size($key)
        lappend names $name
    }
    set right [row 5.0 0 $items]

    # Open the channels above and below the switches
    set ytop [expr {[top_of $names] + 1.5}]
    channel top $ytop 1.0 {vss vdd band band_n tap_high tap_low}
    channel bottom [expr {[bottom_of $names] - 2.5}] -1.0 {vss vdd vctl}

    # Place the string above them, with a dummy unit at each end, and its own channel
    set x 6.0
    set ystring [expr {$ytop + 9.0}]
    set units {}
    for {set k 0} {$k <= $count + 1} {incr k} {
        set box [rppd XRU$k $x $ystring $rw $unit]
        set x [expr {[lindex $box 2] + 1.0}]
        lappend units XRU$k
    }
    channel string [expr {[top_of $units] + 1.5}] 1.0 {vss vdd tap_high tap_low}

    # Chain the string, top to bottom head or bottom to top by turns
    for {set k 1} {$k <= $count} {incr k} {
        set from [expr {$k % 2 == 1 ? 1 : 2}]
        set next [expr {$k + 1}]
        if {$k < $count} {
            set end [expr {$from == 1 ? 2 : 1}]
            set a $term(XRU$k,$end)
            set b $term(XRU$next,$end)
            rect m3 [lindex $a 0] [lindex $a 1] [lindex $b 2] [lindex $a 3]
            set link($k) [list [expr {[lindex $a 2] + 0.6}] [lindex $a 1]]
        }
    }
    riser vdd@string [xmid $term(XRU1,1)] [lindex $term(XRU1,1) 1]
    set end_top [expr {$count % 2 == 0 ? 1 : 2}]
    riser vss@string [xmid $term(XRU$count,$end_top)] [lindex $term(XRU$count,$end_top) 1]
    riser tap_high@string [lindex $link($tap_high) 0] [lindex $link($tap_high) 1]
    riser tap_low@string [lindex $link($tap_low) 0] [lindex $link($tap_low) 1]

    # Short the dummies to vss
    foreach k [list 0 [expr {$count + 1}]] {
        set a $term(XRU$k,1)
        set b $term(XRU$k,2)
        rect m3 [lindex $a 0] [lindex $b 1] [lindex $a 2] [lindex $a 3]
        riser vss@string [xmid $a] [lindex $a 1]
    }

    # Tie every ring to a Metal2 rail below the string
    set rail_y [expr {[bottom_of $units] - 1.0}]
    foreach name $units {
        tie_ring $name 2
        set b $term($name,B)
        rect m2 [lindex $b 0] $rail_y [lindex $b 2] [lindex $b 3]
    }
    rect m2 [lindex [bb XRU0] 0] [expr {$rail_y - 0.6}] [lindex $term(XRU[expr {$count + 1}],B) 2] $rail_y
    set xr [expr {[lindex [bb XRU0] 0] - 1.0}]
    rect m2 $xr [expr {$rail_y - 0.6}] [lindex [bb XRU0] 0] $rail_y
    stack [list $xr [expr {$rail_y - 0.6}] [expr {$xr + 0.4}] $rail_y] 2 3
    riser vss@string [expr {$xr + 0.2}] [expr {$rail_y - 0.6}]

    # Wire the inverter and the switches
    set wiring {
        XMINVN band_n vss band vss
        XMINVP band_n vdd band vdd
        XMHIGHN tap_high vctl band_n vss
        XMHIGHP tap_high vctl band vdd
        XMLOWN tap_low vctl band vss
        XMLOWP tap_low vctl band_n vdd
    }
    foreach {name drain source gate bulk} $wiring {
        riser $drain@top [xmid $term($name,D)] [lindex $term($name,D) 1]
        riser $source@bottom [xmid $term($name,S)] [lindex $term($name,S) 3]
        gate_riser $gate@top $name
        bulk_riser $bulk@top $name
    }

    # Join the supply tracks beyond the last device, and the string's tracks on the left
    join_tracks vss@bottom vss@top [expr {$right + 0.5}]
    join_tracks vdd@bottom vdd@top [expr {$right + 1.5}]
    set x 0.5
    foreach net {vss vdd tap_high tap_low} {
        join_tracks $net@top $net@string $x
        set x [expr {$x + 1.0}]
    }
    reach vctl@bottom [expr {$right + 1.5}]
    reach band@top -2
    reach vctl@bottom -2
    reach vdd@top -2
    reach vss@top -2
    finish_tracks

    # Label the ports in the order of the schematic
    block_port band band@top 1
    block_port vctl vctl@bottom 2
    block_port vdd vdd@top 3
    block_port vss vss@top 4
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

# Drop a plate tab onto a Metal4 track below the MIM, or above it with north set
# Via4 is kept inside the track's width so that it leaves the next track its spacing.
proc mim_to_track {name plate x track {north 0}} {
    global tracks term
    set ty [dict get $tracks($track) y]
    set hv [expr {min(0.45, ([dict get $tracks($track) w] - 0.12) / 2.0)}]
    if {$north} {
        set r $term($name,$plate)
        if {$plate eq "top"} {
            rect m6 [expr {$x - 1.0}] [expr {[lindex $r 3] - 2.0}] [expr {$x + 1.0}] [expr {$ty + 0.9}]
        } else {
            rect m5 [expr {$x - 1.0}] [expr {[lindex $r 3] - 1.0}] [expr {$x + 1.0}] [expr {$ty + 0.9}]
        }
    } else {
        mim_tab $name $plate $x 2.0 [expr {$ty - 0.9}]
    }
    rect via4 [expr {$x - 0.5}] [expr {$ty - $hv}] [expr {$x + 0.5}] [expr {$ty + $hv}]
    rect m4 [expr {$x - 0.56}] [expr {$ty - $hv}] [expr {$x + 0.56}] [expr {$ty + $hv}]
    if {$plate eq "top"} {
        rect m5 [expr {$x - 0.7}] [expr {$ty - 0.7}] [expr {$x + 0.7}] [expr {$ty + 0.7}]
        rect via5 [expr {$x - 0.5}] [expr {$ty - 0.5}] [expr {$x + 0.5}] [expr {$ty + 0.5}]
    }
    reach $track $x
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

# Transformer tank
proc draw_tank {} {
    global size term gap tracks mim_gap
    block lna_tank
    set var $size(XVAR)
    set cells [dict get $var cells]

    # Place the varactor cells in one row
    set items {}
    set names {}
    for {set k 1} {$k <= $cells} {incr k} {
        set name [format XVAR%02d $k]
        lappend items $name sg13_lv_pmos $var
        lappend names $name
    }
    set right [row 0 0 $items]

    # Open the channels
    set ytop [expr {[top_of $names] + 1.5}]
    track vctl@top $ytop
    track sec@top [expr {$ytop + 1.3}] 1.0
    track vss@top [expr {$ytop + 2.6}]
    track vctl@bottom [expr {[bottom_of $names] - 1.5}]

    # Gate on sec, source, drain and well on vctl
    foreach name $names {
        riser vctl@top [xmid $term($name,D)] [lindex $term($name,D) 1]
        riser vctl@bottom [xmid $term($name,S)] [lindex $term($name,S) 3]
        gate_riser sec@top $name
        bulk_riser vctl@top $name
    }
    join_tracks vctl@bottom vctl@top [expr {$right + 0.5}]

    # Place C_byp above the channel and C1 beside it, so that the primary's pins leave
    # C1 straight up
    set ymim [expr {$ytop + 6.0}]
    set box [mim XCBYP 0 $ymim [dict get $size(XCBYP) w] [dict get $size(XCBYP) l]]
    set x [expr {[lindex $box 2] + $mim_gap}]
    mim XC1 $x $ymim [dict get $size(XC1) w] [dict get $size(XC1) l]

    # Connect C_byp to the channel
    set byp [bb XCBYP]
    mim_to_track XCBYP top [expr {[lindex $byp 0] + 4.0}] vctl@top
    mim_to_track XCBYP bottom [expr {[lindex $byp 2] - 3.0}] vss@top
    reach sec@top -2
    reach vctl@top -2
    reach vss@top -2
    finish_tracks

    # Label the ports in the order of the schematic
    set x [xmid [bb XC1]]
    mim_port XC1 bottom [expr {$x - 6.0}] p1 1 1
    mim_port XC1 top [expr {$x + 6.0}] p2 2 1
    block_port sec sec@top 3
    block_port vctl vctl@top 4
    block_port vss vss@top 5
}

# Label a port on a plate tab that hangs below a MIM, or rises above it with north set
proc mim_port {name plate x net index {north 0}} {
    set y [expr {[lindex [bb $name] 1] - 3.0}]
    set layer [expr {$plate eq "top" ? "m6" : "m5"}]
    if {$north} {
        set y [expr {[lindex [bb $name] 3] + 1.0}]
        set edge [expr {$plate eq "top" ? [lindex [bb $name] 3] - 2.0 : [lindex [bb $name] 3] - 1.0}]
        rect $layer [expr {$x - 1.0}] $edge [expr {$x + 1.0}] [expr {$y + 2.0}]
    } else {
        mim_tab $name $plate $x 2.0 $y
    }
    set r [list [expr {$x - 1.0}] $y [expr {$x + 1.0}] [expr {$y + 2.0}]]
    port_label $net $layer $r $index
    set ::blockpin([cellname list window],$net) [list $layer $r]
}

# Output buffer
# The M3 reference XMR3 sits in M3's row, with a dummy on each side, and R_G3 beside it,
# so that g3 stays inside this block and the bias sends mirror3 and zrep instead.
proc draw_buffer {} {
    global size term gap tracks mim_gap
    block lna_buffer

    # Place R_G3, the reference between its dummies, M3 and R_O
    set names {XRG3 XM3DUMMY0 XMR3 XM3DUMMY1 XM3 XRO}
    set items [list XRG3 rppd $size(XRG3)]
    foreach name {XM3DUMMY0 XMR3 XM3DUMMY1} {
        set key [expr {[string match XM3DUMMY* $name] ? "XM3DUMMY" : $name}]
        lappend items $name sg13_lv_nmos $size($key)
    }
    lappend items XM3 sg13_lv_nmos $size(XM3) XRO rppd $size(XRO)
    set right [row 0 0 $items]
    set ytop [expr {[top_of $names] + 2.0}]
    track out@top $ytop 2.0
    track zrep@top $ytop
    track g3@top [expr {$ytop + 2.0}] 1.0
    track mirror3@top [expr {$ytop + 3.4}]
    track vss@top [expr {$ytop + 5.0}] 1.5
    set ybottom [expr {[bottom_of $names] - 1.5}]
    track vss@bottom $ybottom 1.5
    track vdd@bottom [expr {$ybottom - 2.0}] 1.5
    track mirror3@bottom [expr {$ybottom - 3.6}]

    # R_G3 feeds g3 from mirror3
    bus_riser g3@top XRG3 1
    bus_riser mirror3@bottom XRG3 2
    bulk_riser vss@top XRG3

    # Short the dummies to vss
    foreach name {XM3DUMMY0 XM3DUMMY1} {
        bus_riser vss@top $name D
        bus_riser vss@bottom $name S
        gate_riser vss@top $name
        bulk_riser vss@top $name
    }

    # XMR3 sinks the reference current into zrep
    bus_riser zrep@top XMR3 D
    bus_riser vss@bottom XMR3 S
    gate_riser mirror3@top XMR3
    bulk_riser vss@top XMR3

    # M3 drives out, R_O pulls out to vdd
    riser out@top [xmid $term(XM3,D)] [lindex $term(XM3,D) 1] 1.0
    riser vss@bottom [xmid $term(XM3,S)] [lindex $term(XM3,S) 3] 1.0
    gate_riser g3@top XM3
    bulk_riser vss@top XM3
    riser out@top [xmid $term(XRO,1)] [lindex $term(XRO,1) 1] 1.0
    riser vdd@bottom [xmid $term(XRO,2)] [lindex $term(XRO,2) 3] 1.0
    bulk_riser vss@top XRO
    join_tracks vss@bottom vss@top [expr {$right + 0.5}]
    set xleft [expr {[lindex [bb XRG3] 0] - 1.0}]
    join_tracks mirror3@bottom mirror3@top $xleft

    # Place C_out above the channel and C_c above C_out
    set xl 6.0
    set cout [mim XCOUT $xl [expr {$ytop + 9.0}] [dict get $size(XCOUT) w] [dict get $size(XCOUT) l]]
    set cc [mim XCC $xl [expr {[lindex $cout 3] + $mim_gap}] [dict get $size(XCC) w] [dict get $size(XCC) l]]
    mim_to_track XCOUT top [expr {[xmid $term(XM3,D)] + 2.5}] out@top

    # Bring C_c's bottom plate down the west side to the gate track
    set xv [expr {$xl - 3.0}]
    set yg [expr {[lindex $cc 1] + 8.0}]
    mim_west XCC bottom $yg [expr {$xv - 1.0}]
    set ty [dict get $tracks(g3@top) y]
    vwire m5 $xv [expr {$ty - 0.6}] [expr {$yg + 1.0}] 2.0
    rect via4 [expr {$xv - 0.5}] [expr {$ty - 0.38}] [expr {$xv + 0.5}] [expr {$ty + 0.38}]
    rect m4 [expr {$xv - 0.56}] [expr {$ty - 0.38}] [expr {$xv + 0.56}] [expr {$ty + 0.38}]
    reach g3@top $xv
    foreach net {vss@top vdd@bottom mirror3@top zrep@top} {reach $net -2}
    finish_tracks

    # Label the ports in the order of the schematic
    block_net out out@top
    block_net g3 g3@top
    set yd [expr {[lindex $cc 3] - 10.0}]
    mim_west XCC top $yd -2.0
    port_label drain m6 [list -2.0 [expr {$yd - 1.0}] 0.0 [expr {$yd + 1.0}]] 1
    set ::blockpin(lna_buffer,drain) [list m6 [list -2.0 [expr {$yd - 1.0}] 0.0 [expr {$yd + 1.0}]]]
    block_port mirror3 mirror3@top 2
    block_port zrep zrep@top 3
    mim_port XCOUT bottom [expr {[lindex $cout 2] - 4.0}] rf_out 4
    block_port vdd vdd@bottom 5
    block_port vss vss@top 6
}

# Input stage
array set bus_width {XM1 1.5 XM2 1.5 XM3 1.5}
set tight {XMB2 XMBDUMMY0 XMB1 XMBDUMMY1 XM1 XMBDUMMY2 XM3DUMMY0 XMR3 XM3DUMMY1}
array set flipped {XM2 1 XMB2 1}

proc draw_stage {} {
    global size term gap tracks mim_gap
    block lna_stage

    # Place C_ex and R_b at the left, then the M1 reference between dummies, M1, a
    # dummy, the cascode and R_L
    # XMB1 shares M1's finger and orientation so that the 1:7 ratio holds over the
    # corners; XMB2 is flipped like M2.
    set cex [mim XCEX 0 0 [dict get $size(XCEX) w] [dict get $size(XCEX) l]]
    set items [list XRB rppd $size(XRB) XMB2 sg13_lv_nmos $size(XMB2)]
    foreach name {XMBDUMMY0 XMB1 XMBDUMMY1 XM1 XMBDUMMY2 XM2} {
        set key [expr {[string match XMBDUMMY* $name] ? "XMBDUMMY" : $name}]
        lappend items $name sg13_lv_nmos $size($key)
    }
    lappend items XRL rppd $size(XRL)
    set right [row [expr {[lindex $cex 2] + 1.0}] 0 $items]
    set names {XRB XMB2 XMBDUMMY0 XMB1 XMBDUMMY1 XM1 XMBDUMMY2 XM2 XRL}
    set ytop [expr {max([top_of $names], [lindex $cex 3]) + 2.0}]
    track m1d@top $ytop 2.0
    track x1@top $ytop
    track g1@top [expr {$ytop + 1.9}] 0.8
    track ref1@top [expr {$ytop + 3.0}]
    track vcas@top [expr {$ytop + 4.3}] 1.0
    track pk@top [expr {$ytop + 5.8}] 1.0
    track vss@top [expr {$ytop + 7.1}]
    set ybottom [expr {[bottom_of $names] - 2.0}]
    track src@bottom $ybottom 2.0
    track drain@bottom [expr {$ybottom - 2.5}] 2.0
    track ref1@bottom [expr {$ybottom - 4.0}]
    track vss@bottom [expr {$ybottom - 5.2}]

    # Wire R_b, the reference and its cascode
    bus_riser g1@top XRB 1
    bus_riser ref1@bottom XRB 2
    bulk_riser vss@top XRB
    bus_riser x1@top XMB2 S
    bus_riser ref1@bottom XMB2 D
    gate_riser vcas@top XMB2
    bulk_riser vss@top XMB2
    bus_riser x1@top XMB1 D
    bus_riser vss@bottom XMB1 S
    gate_riser ref1@top XMB1
    bulk_riser vss@top XMB1

    # Short the dummies to vss
    foreach name {XMBDUMMY0 XMBDUMMY1 XMBDUMMY2} {
        bus_riser vss@top $name D
        bus_riser vss@bottom $name S
        gate_riser vss@top $name
        bulk_riser vss@top $name
    }

    # Wire M1, M2 and R_L
    bus_riser m1d@top XM1 D 1.0
    bus_riser src@bottom XM1 S 1.0
    gate_riser g1@top XM1
    bulk_riser vss@top XM1
    bus_riser m1d@top XM2 S 1.0
    bus_riser drain@bottom XM2 D 1.0
    gate_riser vcas@top XM2
    bulk_riser vss@top XM2
    bus_riser pk@top XRL 1 1.0
    bus_riser drain@bottom XRL 2 1.0
    bulk_riser vss@top XRL
    set xleft [expr {[lindex $cex 0] - 2.0}]
    join_tracks ref1@bottom ref1@top $xleft
    join_tracks vss@bottom vss@top [expr {$right + 0.5}]

    # Hang C_ex's plates on g1 above and src below
    mim_to_track XCEX top [expr {[lindex $cex 0] + 3.0}] g1@top 1
    mim_to_track XCEX bottom [expr {[lindex $cex 2] - 3.0}] src@bottom

    # Place C_in above the channel, its top plate dropped onto g1 beside M1's gate
    set ymim [expr {$ytop + 10.0}]
    set cin [mim XCIN 0 $ymim [dict get $size(XCIN) w] [dict get $size(XCIN) l]]
    mim_to_track XCIN top [expr {[lindex $term(XM1,G) 2] + 2.0}] g1@top
    foreach net {ref1@top vcas@top pk@top vss@top src@bottom drain@bottom} {reach $net [expr {$xleft - 1.0}]}
    finish_tracks

    # Take the gate pin from C_in's bottom plate up to TopMetal1
    set x [expr {[lindex $cin 0] + 4.0}]
    set y [expr {$ymim - 3.0}]
    mim_tab XCIN bottom $x 2.0 $y
    via56 $x [expr {$y + 1.0}]
    set pin [list [expr {$x - 1.0}] $y [expr {$x + 1.0}] [expr {$y + 2.0}]]
    port_label gate m6 $pin 1
    set ::blockpin(lna_stage,gate) [list m6 $pin]

    # Label the ports in the order of the schematic
    block_net m1d m1d@top
    block_net g1 g1@top
    block_port ref1 ref1@top 2
    block_port src src@bottom 3
    block_port drain drain@bottom 4
    block_port vcas vcas@top 5
    block_port pk pk@top 6
    block_port vss vss@top 7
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
            bus_riser [expr {$up eq "D" ? $drain : $source}]@$upper $name $up
            bus_riser [expr {$down eq "D" ? $drain : $source}]@$lower $name $down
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

# Open a channel of tracks a pitch apart, upwards from y or downwards when the pitch is negative
proc channel {side y pitch nets {w 0.6}} {
    foreach net $nets {
        track $net@$side $y $w
        set y [expr {$y + $pitch}]
    }
}

# Bias generator
# Three rows share four channels: the long-channel iref copies and the cascode replica,
# the PMOS mirror, then the rppd units and the loop pair. R_b, the M1 reference and its
# cascode sit in the stage's row, and the M3 reference and R_G3 in the buffer's.
proc draw_bias {} {
    global size term gap tracks mim_gap mim_area_max
    block lna_bias

    # Lay out the rows, bottom first, each device with its nets
    set rppd_units [list XRDUMMY0 {vss vss vss} XRW {vdd wnode vss}]
    for {set k 1} {$k <= [dict get $size(XRREP) count]} {incr k} {
        lappend rppd_units XRREP$k {vdd zrep vss}
    }
    lappend rppd_units XRDUMMY1 {vss vss vss}
    set rows [list {
        XMI {iref vss iref vss} XMS {pgate vss iref vss} XMW {wnode vss iref vss}
        XMT1 {pcomp vss iref vss} XMT2 {mirror3 vss iref vss}
        XMC2 {vcas ycas vcas vss} XRC {vss ycas vss}
    } {
        XMPD {pgate vdd pgate vdd} XMPR {ref1 vdd pgate vdd} XMPV {vcas vdd pgate vdd}
    } [concat $rppd_units {
        XMPDUMMY0 {vdd vdd vdd vdd}
        XMPA_0 {mirror3 zrep pcomp zrep} XMPB_0 {pcomp wnode pcomp wnode}
        XMPB_1 {pcomp wnode pcomp wnode} XMPA_1 {mirror3 zrep pcomp zrep}
        XMPDUMMY1 {vdd vdd vdd vdd}
    }]]

    # Channel tracks, nearest the row below first
    # In a shared channel the lower row's nets lie below the upper row's, so that risers
    # from the two rows never overlap.
    set channels {
        {vss ycas ref1 vcas mirror3}
        {iref pgate wnode pcomp mirror3 vcas vss vdd}
        {pgate ref1 vcas vdd vss wnode zrep}
        {vdd vss mirror3 pcomp zrep wnode}
    }

    # Place each row above the channel below it
    set y 0.0
    set right 0.0
    set k 0
    foreach table $rows {
        set items {}
        set names {}
        foreach {name nets} $table {
            set key $name
            if {![info exists size($key)]} {regsub {_?[0-9]+$} $name {} key}
            set kind [expr {[string match XR* $name] ? "rppd" : ([string match XMP* $name] ? "sg13_lv_pmos" : "sg13_lv_nmos")}]
            lappend items $name $kind $size($key)
            lappend names $name
        }
        if {$k > 0} {
            set y [expr {$ytop + 2.5}]
        }
        set row_right [row 0 $y $items]
        set right [expr {max($right, $row_right)}]
        set ybottom($k) [bottom_of $names]
        set ytop [top_of $names]
        if {$k == 0} {
            channel ch0 [expr {$ybottom(0) - 1.5}] -1.0 [lindex $channels 0]
        }
        channel ch[expr {$k + 1}] [expr {$ytop + 1.5}] 1.0 [lindex $channels [expr {$k + 1}]]
        set ytop [expr {$ytop + 1.5 + ([llength [lindex $channels [expr {$k + 1}]]] - 1) * 1.0}]
        wire_row $table $row_right ch[expr {$k + 1}] ch$k 0
        incr k
    }

    # Join each net's tracks from channel to channel beyond the rows
    set x [expr {$right + 0.5}]
    set nets [lsort -unique [concat {*}$channels]]
    foreach net $nets {
        set used {}
        for {set c 0} {$c < [llength $channels]} {incr c} {
            if {[info exists tracks($net@ch$c)] && [dict get $tracks($net@ch$c) x2] > -1e8} {
                lappend used $c
            }
        }
        if {$net in {ref1 vcas mirror3 vss} && 0 ni $used} {set used [linsert $used 0 0]}
        for {set i 1} {$i < [llength $used]} {incr i} {
            join_tracks $net@ch[lindex $used [expr {$i - 1}]] $net@ch[lindex $used $i] $x
            set x [expr {$x + 1.0}]
        }
    }

    # Place the bypass capacitors beside the rows, as tall as the rows, in parts under the
    # deck's area limit, and drop every part onto the channel below the rows
    set ybase [expr {[dict get $tracks(vss@ch0) y] + 1.5}]
    set height [expr {floor($ytop + 0.5 - $ybase)}]
    set x [expr {$x + 1.0}]
    foreach {name net} {XCCAS vcas XCM3 mirror3 XCREF ref1} {
        set area [expr {[dict get $size($name) w] * [dict get $size($name) l]}]
        set parts [expr {int(ceil($area / $mim_area_max))}]
        set width [expr {round($area / $height / $parts * 200.0) / 200.0}]
        for {set p 0} {$p < $parts} {incr p} {
            set unit ${name}_$p
            set box [mim $unit $x $ybase $width $height]
            mim_to_track $unit top [expr {[lindex $box 0] + 2.0}] $net@ch0
            mim_to_track $unit bottom [expr {[lindex $box 2] - 2.0}] vss@ch0
            set x [expr {[lindex $box 2] + $mim_gap}]
        }
    }
    foreach net {iref vcas ref1 mirror3 zrep vdd vss} {reach $net@[dict get {iref ch1 vcas ch1 ref1 ch2 mirror3 ch1 zrep ch2 vdd ch1 vss ch0} $net] -2}
    finish_tracks

    # Label the ports
    block_port iref iref@ch1 1
    block_port vcas vcas@ch1 2
    block_port ref1 ref1@ch2 3
    block_port mirror3 mirror3@ch1 4
    block_port zrep zrep@ch2 5
    block_port vdd vdd@ch1 6
    block_port vss vss@ch0 7
}

# Core assembly

# Place a block cell with its bounding box's lower-left corner at x y
proc place_block {cell x y} {
    global blockat
    load $cell
    select top cell
    set cb [box values]
    load lna_core
    box values 0 0 0 0
    getcell $cell
    set use [lindex [instance list self] end]
    select cell $use
    move to [snap $x] [snap $y]
    select cell $use
    set bb [box values]
    select clear
    set blockat($cell) [list [expr {[lindex $bb 0] - [lindex $cb 0]}] [expr {[lindex $bb 1] - [lindex $cb 1]}] $bb]
    return $bb
}

# A block port's layer and rectangle in the core
proc port_of {cell net} {
    global blockat blockpin
    lassign $blockpin($cell,$net) layer r
    lassign $blockat($cell) dx dy
    lassign $r x1 y1 x2 y2
    return [list $layer [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]]
}

# Straight wires and via stacks of the core
proc hwire {layer y x1 x2 w} {
    rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]
}

proc vwire {layer x y1 y2 w} {
    rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
}

# Drop a Metal4 wire of width w onto a Metal5 wire at x y
proc via45 {x y w} {
    set h [expr {max(0.1, $w / 2.0 - 0.06)}]
    stack [list [expr {$x - 0.25}] [expr {$y - $h}] [expr {$x + 0.25}] [expr {$y + $h}]] 4 5
}

proc via56 {x y} {
    stack [list [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]] 5 6
}

# Run a Metal4 stub from a block port to a Metal5 spine at x, with a via there
proc stub {cell net x} {
    lassign [port_of $cell $net] layer r
    set y [ymid $r]
    set w [height $r]
    hwire m4 $y $x [expr {[lindex $r 0] + 0.5}] $w
    via45 $x $y $w
    return $y
}

# Run a supply from the bias block's pin up a Metal5 spine at x_spine to y_top, and along a
# strap at y_strap to a second spine at x_strap that feeds the buffer and the control.
# Returns the pin box on the core's left edge.
proc supply_spine {net left x_spine y_top y_strap x_strap} {
    lassign [port_of lna_bias $net] layer r
    set y_bias [ymid $r]
    hwire m4 $y_bias $left [expr {[lindex $r 0] + 0.5}] [height $r]
    via45 $x_spine $y_bias [height $r]
    vwire m5 $x_spine [expr {$y_bias - 1.5}] $y_top 3.0
    hwire m4 $y_strap [expr {$x_spine - 1.5}] [expr {$x_strap + 1.5}] 3.0
    via45 $x_spine $y_strap 3.0
    via45 $x_strap $y_strap 3.0
    stub lna_buffer $net $x_strap
    set y_control [stub lna_control $net $x_strap]
    vwire m5 $x_strap [expr {$y_strap - 1.5}] [expr {$y_control + 1.0}] 3.0
    return [list $left [lindex $r 1] [expr {$left + 2.0}] [lindex $r 3]]
}

proc draw_core {} {
    global blockat lane
    draw_tank
    draw_control
    draw_stage
    draw_bias
    draw_buffer
    load lna_core
    box values 0 0 0 0

    # Place the blocks: bias at the bottom, the amplifier path above it, the tank on top
    # and its control above the buffer
    set bias [place_block lna_bias 0 0]
    set stage [place_block lna_stage 0 [expr {[lindex $bias 3] + [dict get $lane bias]}]]
    set tank [place_block lna_tank 0 [expr {[lindex $stage 3] + [dict get $lane tank]}]]
    set x0 [expr {max([lindex $stage 2], [lindex $tank 2])}]
    set buffer [place_block lna_buffer [expr {$x0 + [dict get $lane middle]}] [lindex $stage 1]]
    set ycontrol [expr {max([lindex $tank 1], [lindex $buffer 3] + [dict get $lane tank])}]
    set control [place_block lna_control [expr {$x0 + [dict get $lane middle]}] $ycontrol]
    set left -20.0
    set right [expr {max([lindex $buffer 2], [lindex $control 2], [lindex $bias 2]) + 2.0}]
    set top [expr {[lindex $tank 3] + 2.0}]

    # Lanes between the blocks
    set x_mirror3 [expr {$x0 + 1.0}]
    set x_zrep [expr {$x0 + 2.5}]
    set x_drain [expr {$x0 + 4.5}]
    set x_vss [expr {$x0 + 7.5}]
    set x_vdd [expr {$x0 + 11.0}]
    set x_vctl [expr {$x0 + 13.5}]
    set y_mirror3 [expr {[lindex $bias 3] + 2.0}]
    set y_zrep [expr {[lindex $bias 3] + 3.5}]
    set y_vss [expr {[lindex $bias 3] + 6.5}]
    set y_vdd [expr {[lindex $bias 3] + 10.5}]

    # Bias outputs to the stage and the buffer
    set y1 [stub lna_bias ref1 -3.0]
    set y2 [stub lna_stage ref1 -3.0]
    vwire m5 -3.0 [expr {$y1 - 0.5}] [expr {$y2 + 0.5}] 1.0
    set y1 [stub lna_bias vcas -5.0]
    set y2 [stub lna_stage vcas -5.0]
    vwire m5 -5.0 [expr {$y1 - 0.5}] [expr {$y2 + 0.5}] 1.0
    net_label vcas m5 [list -5.5 [expr {$y2 - 5.0}] -4.5 [expr {$y2 - 4.0}]]
    foreach {net xb yl xm} [list mirror3 -7.0 $y_mirror3 $x_mirror3 zrep -1.0 $y_zrep $x_zrep] {
        set y1 [stub lna_bias $net $xb]
        vwire m5 $xb [expr {$y1 - 0.5}] [expr {$yl + 0.5}] 1.0
        hwire m4 $yl [expr {$xb - 0.5}] [expr {$xm + 0.5}] 1.0
        via45 $xb $yl 1.0
        via45 $xm $yl 1.0
        set y2 [stub lna_buffer $net $xm]
        vwire m5 $xm [expr {$yl - 0.5}] [expr {$y2 + 0.5}] 1.0
    }

    # Supplies: spines on the left, straps between the blocks
    stub lna_stage vss -11.0
    set y_tank [stub lna_tank vss -11.0]
    set vss_pin [supply_spine vss $left -11.0 [expr {$y_tank + 1.0}] $y_vss $x_vss]
    set vdd_pin [supply_spine vdd $left -15.5 [expr {$y_vdd + 1.5}] $y_vdd $x_vdd]

    # Cascode drain to C_c
    lassign [port_of lna_stage drain] layer r
    set yd [ymid $r]
    hwire m4 $yd [expr {[lindex $r 2] - 1.0}] [expr {$x_drain + 0.75}] [height $r]
    via45 $x_drain $yd 1.5
    lassign [port_of lna_buffer drain] layer r
    set yc [ymid $r]
    vwire m5 $x_drain [expr {$yd - 0.75}] [expr {$yc + 1.0}] 1.5
    via56 $x_drain $yc
    hwire m6 $yc [expr {$x_drain - 0.9}] [lindex $r 2] 2.0
    net_label drain m5 [list [expr {$x_drain - 0.5}] [expr {$yd + 5.0}] [expr {$x_drain + 0.5}] [expr {$yd + 6.0}]]

    # Varactor control to the tank
    lassign [port_of lna_control vctl] layer r
    set y1 [ymid $r]
    hwire m4 $y1 $x_vctl [expr {[lindex $r 0] + 0.5}] [height $r]
    via45 $x_vctl $y1 [height $r]
    lassign [port_of lna_tank vctl] layer r
    set y2 [ymid $r]
    hwire m4 $y2 [expr {[lindex $r 2] - 0.5}] [expr {$x_vctl + 0.5}] [height $r]
    via45 $x_vctl $y2 [height $r]
    vwire m5 $x_vctl [expr {min($y1, $y2) - 0.5}] [expr {max($y1, $y2) + 0.5}] 1.0
    net_label vctl m5 [list [expr {$x_vctl - 0.5}] [expr {$y1 + 2.0}] [expr {$x_vctl + 0.5}] [expr {$y1 + 3.0}]]

    # Inner nets of the blocks
    foreach {cell net text} {lna_stage m1d m1d lna_stage g1 g1 lna_buffer out out lna_buffer g3 g3} {
        lassign [port_of $cell $net] layer r
        net_label $text m4 [list [expr {[lindex $r 0] + 1.0}] [lindex $r 1] [expr {[lindex $r 0] + 2.0}] [lindex $r 3]]
    }

    # Pins on the core's edge, in the order of the schematic
    lassign [port_of lna_tank p1] layer r
    rect m5 [lindex $r 0] [lindex $r 1] [lindex $r 2] $top
    port_label p1 m5 [list [lindex $r 0] [expr {$top - 2.0}] [lindex $r 2] $top] 1
    lassign [port_of lna_tank p2] layer r
    rect m6 [lindex $r 0] [lindex $r 1] [lindex $r 2] $top
    port_label p2 m6 [list [lindex $r 0] [expr {$top - 2.0}] [lindex $r 2] $top] 2
    lassign [port_of lna_tank sec] layer r
    hwire m4 [ymid $r] $left [expr {[lindex $r 0] + 0.5}] [height $r]
    port_label sec m4 [list $left [lindex $r 1] [expr {$left + 2.0}] [lindex $r 3]] 3
    lassign [port_of lna_stage gate] layer r
    hwire m6 [ymid $r] $left [lindex $r 2] 2.0
    port_label gate m6 [list $left [lindex $r 1] [expr {$left + 2.0}] [lindex $r 3]] 4
    lassign [port_of lna_stage src] layer r
    hwire m4 [ymid $r] $left [expr {[lindex $r 0] + 0.5}] [height $r]
    port_label src m4 [list $left [lindex $r 1] [expr {$left + 2.0}] [lindex $r 3]] 5
    lassign [port_of lna_stage pk] layer r
    hwire m4 [ymid $r] $left [expr {[lindex $r 0] + 0.5}] [height $r]
    port_label pk m4 [list $left [lindex $r 1] [expr {$left + 2.0}] [lindex $r 3]] 6
    lassign [port_of lna_buffer rf_out] layer r
    hwire m5 [ymid $r] [lindex $r 0] $right 2.0
    port_label rf_out m5 [list [expr {$right - 2.0}] [lindex $r 1] $right [lindex $r 3]] 7
    lassign [port_of lna_control band] layer r
    hwire m4 [ymid $r] [expr {[lindex $r 2] - 0.5}] $right [height $r]
    port_label band m4 [list [expr {$right - 2.0}] [lindex $r 1] $right [lindex $r 3]] 8
    lassign [port_of lna_bias iref] layer r
    hwire m4 [ymid $r] $left [expr {[lindex $r 0] + 0.5}] [height $r]
    port_label iref m4 [list $left [lindex $r 1] [expr {$left + 2.0}] [lindex $r 3]] 9
    port_label vdd m4 $vdd_pin 10
    port_label vss m4 $vss_pin 11
}
# Lane widths between the blocks (um): below the stage, below the tank, and between the
# amplifier and tank column and the buffer and control column
set lane {bias 13.0 tank 6.0 middle 15.0}

# Draw the cell named by LAYOUT_CELL (lna_core by default) and write its GDS here
# The GDS still lacks EXTBlock over the rppd; layout/extblock.py adds it.
set drawers {
    lna_core draw_core lna_tank draw_tank lna_control draw_control
    lna_stage draw_stage lna_bias draw_bias lna_buffer draw_buffer
}
set cell [expr {[info exists env(LAYOUT_CELL)] ? $env(LAYOUT_CELL) : "lna_core"}]
if {![dict exists $drawers $cell]} {
    puts stderr "error: no drawing for cell $cell"
    exit 1
}
puts "layout: drawing $cell"
if {[catch {[dict get $drawers $cell]} message]} {
    puts stderr "error: drawing $cell failed: $message"
    exit 1
}
load $cell
gds write ${cell}_raw.gds
puts "layout: wrote ${cell}_raw.gds"
quit -noprompt
