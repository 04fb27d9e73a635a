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
    XM2       {w 12.5 l 0.13 nf 28}
    XRL       {w 10 l 1.71}
    XMB1      {w 25 l 0.13 nf 4}
    XMB2      {w 12.5 l 0.13 nf 7}
    XMBDUMMY  {w 25 l 0.13 nf 1}
    XRB       {w 1 l 12.575}
    SRCSTRAP  {via_w 25 via_h 4}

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
    XM3       {w 10 l 0.13 nf 21}
    XMR3      {w 10 l 0.13 nf 3}
    XM3DUMMY  {w 10 l 0.13 nf 1}
    XRG3      {w 1 l 19.19}
    XRO       {w 10 l 3.58}
    XCOUT     {w 100 l 100}
}

# RF and supply paths
# Each path runs from its pin or plate to the start of a device's own bus, drawn so that
# its whole DC current (mA, the typical corner's with 10% margin) passes every track and via
# array on it. The budget is the series resistance (ohm) at the tech LEF's sheet and cut
# values. M1's gate is fed at both ends in parallel, so each end has twice the path's 1 ohm,
# and the 1 ohm from M3's drain to rf_out is shared between C_out's two plates. make em-check
# measures the narrowest track and the fewest cuts at each layer change from the GDS.
#
# path         current  budget  narrowest track           fewest cuts at a layer change
# src            6.9     0.5    Metal5 strap 16 um          Via3 and Via4 arrays under M1
# g1_left        0       2.0    Metal2 strip 2.4 um         TopVia1 to Via2 stacks 2.4 x 24 um
# g1_right       0       2.0    Metal2 strip 2.4 um         TopVia1 to Via2 stacks 2.4 x 24 um
# pk             6.1     -      Metal4 track 4 um           Via3 row on R_L's head
# m1d            6.1     -      Metal4 track 4 um           Via3 arrays across both buses
# drain          6.1     -      Metal4 track 4 um           Via3 arrays across both buses
# drain_to_cc    0       1.0    Metal4 and Metal3 4 um      Via4 and TopVia1 stacks 3 x 3.6 um
# out            4.0     -      Metal4 track 4 um           Via3 arrays across R_O and M3
# out_to_cout    0       0.5    Metal4 track 4 um           Via4 and TopVia1 stacks 4 x 3.6 um
# rf_out         0       0.5    Metal4 strap 4 um           Via4 array 2 x 3.8 um
# vss_buffer     4.5     -      TopMetal1 rail 5.5 um       Via3 to TopVia1 under M3
# vdd_buffer     4.0     -      TopMetal1 strap 4.4 um      Via3 to TopVia1 at R_O
# vdd_bias       2.2     -      TopMetal1 spine 5 um        Via4 and TopVia1 2.8 um drops
# sec            0       1.0    TopMetal1 bar 3.2 um        Via2 to Via4 stacks 2.4 um wide
# tank_return    5.3     0.5    TopMetal1 tab 8 um          none, C_byp's top plate itself
set path_table {
    src {6.9 0.5} g1_left {0 2.0} g1_right {0 2.0} pk {6.1 -} m1d {6.1 -} drain {6.1 -}
    drain_to_cc {0 1.0} out {4.0 -} out_to_cout {0 0.5} rf_out {0 0.5} vss_buffer {4.5 -}
    vdd_buffer {4.0 -} vdd_bias {2.2 -} sec {0 1.0} tank_return {5.3 0.5}
}

# Spacing between devices in a row and between MIMs (um), and the area above which a MIM
# is split, kept under the deck's 5625 um2 (MIM.g)
set gap 2.0
set mim_gap 3.0
set supply_track 0.6
array set wide_net {}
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
    set rf [info exists ::rf_device($name)]
    set dummy [string match *DUMMY* $name]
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
    set top [list [expr {[lindex $even 0] - $hr + 0.1}] $by2 [expr {[lindex $even 1] + $hr - 0.1}] [expr {$by2 + $busw}]]
    set bottom [list [expr {[lindex $odd 0] - $hr + 0.1}] [expr {$by1 - $busw}] [expr {[lindex $odd 1] + $hr - 0.1}] $by1]
    set hin $hr
    for {set k 0} {$k <= $nf} {incr k} {
        set xk [expr {$xd + $k * $pitch}]

        # The end strips carry one finger's current and sit next to the gate stacks
        set hr [expr {$k == 0 || $k == $nf ? 0.1 : $hin}]
        if {($k + $flip) % 2 == 0} {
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
    rect m3 {*}$top
    if {!$dummy} {rect m3 {*}$bottom}

    # Widen the outer source and drain strips of a narrow device for the Metal2 area (M2.d)
    if {0.4 * $hm2 < 0.15} {
        rect m2 [expr {$xd - 0.45}] [expr {$cy - $hm2}] [expr {$xd + 0.1}] [expr {$cy + $hm2}]
        set xn [expr {$xd + $nf * $pitch}]
        rect m2 [expr {$xn - 0.1}] [expr {$cy - $hm2}] [expr {$xn + 0.45}] [expr {$cy + $hm2}]
    }

    set term($name,D) [expr {$flip ? $bottom : $top}]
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

    # An RF gate takes a via array along its whole strip and a wider riser, set off to the
    # left to keep 0.24 um from the first source or drain riser (M3.e)
    if {[info exists ::rf_device($name)]} {
        global tracks
        stack [list $x1 [expr {$y1 + 0.6}] $x2 $y2] 2 3
        set x [expr {($x1 + $x2) / 2.0 - 0.1}]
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
        if {[info exists ::gap_after($name)]} {
            set x [expr {[lindex $box 2] + $::gap_after($name)}]
        } else {
            set x [expr {[lindex $box 2] + ($name in $tight ? 1.0 : $gap)}]
        }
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
    global size term gap tracks mim_gap blockpin
    block lna_tank
    set var $size(XVAR)
    set cells [dict get $var cells]

    # Place the varactor cells in one row, each gate fed at both ends
    set items {}
    set names {}
    for {set k 1} {$k <= $cells} {incr k} {
        set name [format XVAR%02d $k]
        set ::both_ends($name) 1
        set ::rf_device($name) 1
        set ::gap_after($name) 4.0
        lappend items $name sg13_lv_pmos $var
        lappend names $name
    }
    set right [row 0 0 $items]

    # Open the vctl plates above and below the row
    set ytop [expr {[top_of $names] + 0.5}]
    track vctl@top [expr {$ytop + 2.0}] 4.0
    set ybottom [expr {[bottom_of $names] - 0.5}]
    track vctl@bottom [expr {$ybottom - 1.5}] 3.0

    # Sources, drains and wells on vctl
    foreach name $names {
        wide_riser vctl@top $name D
        wide_riser vctl@bottom $name S
        bulk_riser vctl@top $name
        lassign $term($name,D) dx1 dy1 dx2 dy2
        rect m3 [expr {$dx2 - 0.1}] $dy1 [expr {[lindex $term($name,B) 2] + 0.2}] \
            [expr {[dict get $tracks(vctl@top) y] + 2.0}]
    }
    set xleft [expr {[lindex [bb [lindex $names 0]] 0] - 5.0}]
    join_tracks vctl@bottom vctl@top $xleft
    join_tracks vctl@bottom vctl@top [expr {$right + 0.5}]

    # Gate stacks at both ends of every cell, dropped onto a sec bar below the row
    set ysec [expr {$ybottom - 3.0 - 2.5}]
    set xs {}
    foreach name $names {
        lassign [bb $name] bx1 by1 bx2 by2
        lassign $term($name,G) gx1 gy1 gx2 gy2
        foreach {x1 x2} [list [expr {$bx1 - 2.6}] [expr {$bx1 - 0.2}] [expr {$bx2 + 0.2}] [expr {$bx2 + 2.6}]] {
            rect m2 $x1 $gy1 $x2 $gy2
            stack [list $x1 [expr {$gy1 + 1.0}] $x2 [expr {$gy2 - 1.0}]] 2 6
            rect m5 [expr {$x1 - 0.06}] [expr {$ysec - 1.5}] [expr {$x2 + 0.06}] [expr {$gy2 - 0.94}]
            rect m6 [expr {$x1 - 0.4}] $ysec [expr {$x2 + 0.4}] [expr {$gy2 - 0.6}]
            lappend xs $x1 $x2
        }
    }
    set xsec1 [expr {min([tcl::mathfunc::min {*}$xs], $xleft) - 1.0}]
    set xsec2 [tcl::mathfunc::max {*}$xs]
    stack [list -2.6 [expr {$ysec - 1.6}] [expr {$xsec2 - 0.4}] [expr {$ysec + 1.6}]] 5 6

    # Place C_byp over the row, its bottom plate dropped onto vctl along its width and its
    # top plate on vss, and C1 beside it
    set ymim [expr {[dict get $tracks(vctl@top) y] + 3.0}]
    set byp [mim XCBYP 0 $ymim [dict get $size(XCBYP) w] [dict get $size(XCBYP) l]]
    set ty [dict get $tracks(vctl@top) y]
    set bx1 [expr {[lindex $byp 0] + 2.0}]
    set bx2 [expr {min([lindex $byp 2] - 2.0, [dict get $tracks(vctl@top) x2])}]
    rect m5 $bx1 [expr {$ty - 1.9}] $bx2 [expr {[lindex [bb XCBYP_0] 1] + 1.0}]
    stack [list [expr {$bx1 + 0.1}] [expr {$ty - 1.8}] [expr {$bx2 - 0.1}] [expr {$ty + 1.8}]] 4 5
    reach vctl@top $bx1
    set x [expr {[lindex $byp 2] + $mim_gap + 2.0}]
    mim XC1 $x $ymim [dict get $size(XC1) w] [dict get $size(XC1) l]
    finish_tracks

    # Label the ports in the order of the schematic
    set x [xmid [bb XC1]]
    mim_port XC1 bottom [expr {$x - 7.0}] p1 1 1 5.0
    mim_port XC1 top [expr {$x + 7.0}] p2 2 1 5.0
    set pin [list -3.0 [expr {$ysec - 1.4}] -0.2 [expr {$ysec + 1.4}]]
    port_label sec m6 $pin 3
    set blockpin(lna_tank,sec) [list m6 $pin]
    dict with tracks(vctl@top) {
        set pin [list [expr {$x2 - 1.0}] [expr {$y - $w / 2.0}] [expr {$x2 + 0.3}] [expr {$y + $w / 2.0}]]
    }
    port_label vctl m4 $pin 4
    set blockpin(lna_tank,vctl) [list m4 $pin]
    set yv [ymid [bb XCBYP_0]]
    mim_west XCBYP top $yv -3.0 8.0
    set pin [list -3.0 [expr {$yv - 4.0}] -0.2 [expr {$yv + 4.0}]]
    port_label vss m6 $pin 5
    set blockpin(lna_tank,vss) [list m6 $pin]
    lassign [lrange $xs end-1 end] sx1 sx2
    set ::geometry(lna_tank) [dict create ysec $ysec stack [list $sx1 [expr {[lindex $term(XVAR03,G) 1] + 1.0}] $sx2 [expr {[lindex $term(XVAR03,G) 3] - 1.0}]] yv $yv]
}

# Label a port on a plate tab that hangs below a MIM, or rises above it with north set
proc mim_port {name plate x net index {north 0} {width 2.0}} {
    set h [expr {$width / 2.0}]
    set y [expr {[lindex [bb $name] 1] - 3.0}]
    set layer [expr {$plate eq "top" ? "m6" : "m5"}]
    if {$north} {
        set y [expr {[lindex [bb $name] 3] + 1.0}]
        set edge [expr {$plate eq "top" ? [lindex [bb $name] 3] - 2.0 : [lindex [bb $name] 3] - 1.0}]
        rect $layer [expr {$x - $h}] $edge [expr {$x + $h}] [expr {$y + 2.0}]
    } else {
        mim_tab $name $plate $x $width $y
    }
    set r [list [expr {$x - $h}] $y [expr {$x + $h}] [expr {$y + 2.0}]]
    port_label $net $layer $r $index
    set ::blockpin([cellname list window],$net) [list $layer $r]
}

# Output buffer
# The M3 reference XMR3 sits in M3's row, with a dummy on each side, and R_G3 beside it,
# so that g3 stays inside this block and the bias sends mirror3 and zrep instead.
proc draw_buffer {} {
    global size term gap tracks mim_gap blockpin
    block lna_buffer

    # Place C_c at the left, so that the drain arrives from the stage in a straight line
    set cc [mim XCC 0 -6.0 [dict get $size(XCC) w] [dict get $size(XCC) l]]
    set ccx2 [lindex $cc 2]

    # Place R_G3, the reference between its dummies, M3 and R_O right of C_c
    set x0 [expr {$ccx2 + 3.0}]
    set names {XRG3 XM3DUMMY0 XMR3 XM3DUMMY1 XM3 XRO}
    set items [list XRG3 rppd $size(XRG3)]
    foreach name {XM3DUMMY0 XMR3 XM3DUMMY1} {
        set key [expr {[string match XM3DUMMY* $name] ? "XM3DUMMY" : $name}]
        lappend items $name sg13_lv_nmos $size($key)
    }
    lappend items XM3 sg13_lv_nmos $size(XM3) XRO rppd $size(XRO)
    set right [row $x0 0 $items]

    # Open the channels, out nearest C_out
    set ytop [expr {[top_of $names] + 0.5}]
    track zrep@top [expr {$ytop + 1.1}] 1.2
    track g3@top [expr {$ytop + 2.85}] 1.5
    track mirror3@top [expr {$ytop + 4.3}] 0.6
    track vss@top [expr {$ytop + 5.75}] 1.5
    track out@top [expr {$ytop + 8.95}] 4.0
    set ybottom [expr {[bottom_of $names] - 0.5}]
    track vss@bottom [expr {$ybottom - 2.0}] 4.0
    track vdd@bottom [expr {$ybottom - 8.3}] 4.0
    track mirror3@bottom [expr {$ybottom - 11.0}] 0.6

    # R_G3 feeds g3 from mirror3
    bus_riser g3@top XRG3 1
    bus_riser mirror3@bottom XRG3 2
    bulk_riser vss@top XRG3

    # Short the dummies to vss
    foreach name {XM3DUMMY0 XM3DUMMY1} {
        bus_riser vss@top $name D
        gate_riser vss@top $name
        bulk_riser vss@top $name
    }

    # XMR3 sinks the reference current into zrep from M3's own source strap
    wide_riser zrep@top XMR3 D
    wide_riser vss@bottom XMR3 S
    gate_riser mirror3@top XMR3
    bulk_riser vss@top XMR3

    # M3 drives out, R_O pulls out to vdd
    wide_riser out@top XM3 D
    wide_riser vss@bottom XM3 S
    gate_riser g3@top XM3
    bulk_riser vss@top XM3
    wide_riser out@top XRO 1
    wide_riser vdd@bottom XRO 2
    bulk_riser vss@top XRO
    join_tracks vss@bottom vss@top [expr {$right + 0.5}]
    join_tracks mirror3@bottom mirror3@top [expr {$x0 - 0.5}]

    # Drop C_c's bottom plate onto the g3 track at its east side
    set gy [dict get $tracks(g3@top) y]
    rect m5 [expr {$ccx2 - 1.0}] [expr {$gy - 1.0}] [expr {$ccx2 + 1.56}] [expr {$gy + 1.0}]
    stack [list [expr {$ccx2 + 0.5}] [expr {$gy - 0.6}] [expr {$ccx2 + 1.5}] [expr {$gy + 0.6}]] 4 5
    reach g3@top [expr {$ccx2 + 1.0}]
    set xlanes [expr {$right + 2.0}]
    reach zrep@top [expr {$xlanes + 0.8}]
    reach mirror3@top [expr {$xlanes + 2.8}]

    # Place C_out over C_c and the channel and drop its top plate onto out in three places
    set ty [dict get $tracks(out@top) y]
    set ycout [expr {max([lindex $cc 3], $ty + 2.0) + 3.0}]
    set cout [mim XCOUT 0 $ycout [dict get $size(XCOUT) w] [dict get $size(XCOUT) l]]
    set cy [lindex [bb XCOUT_0] 1]
    dict with tracks(out@top) {set ox1 $x1; set ox2 $x2}
    set x [expr {[xmid $term(XM3,D)] - 4.0}]
    stack [list $x [expr {$ty - 1.8}] [expr {$x + 8.0}] [expr {$ty + 1.8}]] 4 6
    rect m6 [expr {$x - 0.4}] $ty [expr {$x + 8.4}] [expr {$cy + 2.8}]
    # Take rf_out from C_out's bottom plate down to Metal4, under the lanes beside it
    set yr [ymid [bb XCOUT_0]]
    set xedge [expr {$xlanes + 12.0}]
    set xr [expr {[lindex $cout 2] + 1.5}]
    rect m5 [expr {[lindex $cout 2] - 1.0}] [expr {$yr - 9.0}] [expr {$xr + 1.56}] [expr {$yr + 9.0}]
    stack [list [expr {$xr - 1.5}] [expr {$yr - 8.9}] [expr {$xr + 1.5}] [expr {$yr + 8.9}]] 4 5
    rect m4 [expr {$xr - 1.56}] [expr {$yr - 9.0}] $xedge [expr {$yr + 9.0}]
    reach vss@bottom [expr {$xedge - 0.3}]
    finish_tracks

    # Label the ports in the order of the schematic
    block_net out out@top
    block_net g3 g3@top
    set ::geometry(lna_buffer) [dict create yd 0 xdrop [xmid $term(XM3,D)] ycout [expr {$cy + 2.0}] \
        xr $xr yr $yr cc $cc tracks [array get tracks]]
    set yd [expr {[lindex $cc 1] + 5.0}]
    mim_west XCC top $yd -4.4 8.4
    stack [list -4.0 [expr {$yd - 3.8}] -1.0 [expr {$yd + 3.8}]] 4 6
    set pin [list -4.06 [expr {$yd - 3.86}] -0.94 [expr {$yd + 3.86}]]
    port_label drain m4 $pin 1
    set blockpin(lna_buffer,drain) [list m4 $pin]
    dict set ::geometry(lna_buffer) yd $yd
    foreach {net index} {mirror3 2 zrep 3} {
        dict with tracks($net@top) {
            set pin [list [expr {$x2 - 1.0}] [expr {$y - $w / 2.0}] [expr {$x2 + 0.3}] [expr {$y + $w / 2.0}]]
        }
        port_label $net m4 $pin $index
        set blockpin(lna_buffer,$net) [list m4 $pin]
    }
    set pin [list [expr {$xedge - 2.0}] [expr {$yr - 9.0}] $xedge [expr {$yr + 9.0}]]
    port_label rf_out m4 $pin 4
    set blockpin(lna_buffer,rf_out) [list m4 $pin]
    lassign $term(XRO,2) hx1 hy1 hx2 hy2
    dict with tracks(vdd@bottom) {
        set pin [list $hx1 [expr {$y - $w / 2.0}] $hx2 [expr {$y + $w / 2.0}]]
    }
    port_label vdd m4 $pin 5
    set blockpin(lna_buffer,vdd) [list m4 $pin]
    lassign $term(XM3,S) sx1 sy1 sx2 sy2
    dict with tracks(vss@bottom) {
        set pin [list $sx1 [expr {$y - $w / 2.0}] $sx2 [expr {$y + $w / 2.0}]]
    }
    port_label vss m4 $pin 6
    set blockpin(lna_buffer,vss) [list m4 $pin]
}

# Input stage
# M1 sits at the core's bottom-left corner. Its gate is fed at both ends of the finger row
# from C_in above it, and its source strap drops straight to the src pin on the bottom
# edge. The M1 reference shares the row, the finger and the source strap (a Kelvin tie)
# between dummies.
array set bus_width {XM1 1.5 XM2 1.5 XM3 1.5 XMB1 1.0 XMB2 1.0 XMR3 1.0}
array set rf_device {XM1 1 XM2 1 XM3 1 XMB1 1 XMB2 1 XMR3 1}
array set both_ends {XM1 1}
array set gap_after {XM1 4.0 XMBDUMMY1 2.0}
set tight {XMBDUMMY0 XMB1 XMBDUMMY1 XM3DUMMY0 XMR3 XM3DUMMY1}
array set flipped {XM2 1 XMB2 1}

proc draw_stage {} {
    global size term gap tracks mim_gap blockpin
    block lna_stage

    # Place M1, the reference between dummies, its cascode, R_b, M2 and R_L
    set names {XM1 XMBDUMMY0 XMB1 XMBDUMMY1 XMB2 XRB XM2 XRL}
    set items {}
    foreach name $names {
        set key [expr {[string match XMBDUMMY* $name] ? "XMBDUMMY" : $name}]
        lappend items $name [expr {[string match XR* $name] ? "rppd" : "sg13_lv_nmos"}] $size($key)
    }
    set right [row 5.0 0 $items]

    # Open the channels
    set ytop [expr {[top_of $names] + 0.5}]
    track m1d@top [expr {$ytop + 2.0}] 4.4
    track pk@top [expr {$ytop + 2.0}] 4.4
    track x1@top [expr {$ytop + 4.9}] 0.8
    track g1@top [expr {$ytop + 5.9}] 0.6
    track ref1@top [expr {$ytop + 7.0}] 0.6
    track vcas@top [expr {$ytop + 8.7}] 2.0
    track vss@top [expr {$ytop + 10.95}] 1.5
    track ref1@feed [expr {$ytop + 12.7}] 1.2
    set ybottom [expr {[bottom_of $names] - 0.5}]
    track drain@bottom [expr {$ybottom - 4.0}] 8.0
    track ref1@bottom [expr {$ybottom - 1.0}] 0.6

    # Feed M1's gate at both ends of the row, from Metal2 up to TopMetal1
    lassign [bb XM1] bx1 by1 bx2 by2
    lassign $term(XM1,G) gx1 gy1 gx2 gy2
    set left [list [expr {$bx1 - 2.6}] [expr {$gy1 + 1.0}] [expr {$bx1 - 0.2}] [expr {$gy2 - 1.0}]]
    set right_stack [list [expr {$bx2 + 0.2}] [expr {$gy1 + 1.0}] [expr {$bx2 + 2.6}] [expr {$gy2 - 1.0}]]
    foreach r [list $left $right_stack] {
        rect m2 [lindex $r 0] $gy1 [lindex $r 2] $gy2
        stack $r 2 6
    }

    # Share one source plate between M1 and its reference, and drop it on Metal5
    set s1 $term(XM1,S)
    set s2 $term(XMB1,S)
    set plate [list [lindex $s1 0] [expr {$ybottom - 6.0}] [lindex $s2 2] [lindex $s1 3]]
    rect m3 {*}$plate
    set inner [list [expr {[lindex $plate 0] + 0.2}] [expr {[lindex $plate 1] + 0.2}] \
        [expr {[lindex $plate 2] - 0.2}] [expr {[lindex $s1 1] - 0.2}]]
    rect m4 {*}[grown $inner 0.06]

    # Size the Via3 and Via4 arrays of the strap from the table, within the plate
    lassign $inner ix1 iy1 ix2 iy2
    set vw [expr {min([dict get $size(SRCSTRAP) via_w], $ix2 - $ix1) / 2.0}]
    set vh [expr {min([dict get $size(SRCSTRAP) via_h], $iy2 - $iy1) / 2.0}]
    set vx [xmid $inner]
    set vy [ymid $inner]
    stack [list [expr {$vx - $vw}] [expr {$vy - $vh}] [expr {$vx + $vw}] [expr {$vy + $vh}]] 3 5

    # Hang C_ex on the source strap below the plate, its top plate on the gate plane
    set cex [mim XCEX [expr {$bx1 - 2.6}] 0 [dict get $size(XCEX) w] [dict get $size(XCEX) l]]
    set dy [expr {[lindex $plate 1] - 1.5 - [lindex $cex 3]}]

    # Move it under the plate, now that its height is known
    select cell XCEX
    move to [snap [lindex $cex 0]] [snap [expr {[lindex $cex 1] + $dy}]]
    select clear
    set cex [list [lindex $cex 0] [expr {[lindex $cex 1] + $dy}] [lindex $cex 2] [expr {[lindex $cex 3] + $dy}]]
    set ybase [expr {[lindex $cex 1] - 1.0}]
    rect m5 [lindex $inner 0] $ybase [lindex $inner 2] [lindex $inner 3]
    rect m5 [expr {[lindex $cex 0] + 0.5}] [expr {[lindex $cex 1] + 0.5}] [lindex $inner 0] [expr {[lindex $cex 3] - 0.5}]

    # Wire the row to its channels
    wide_riser m1d@top XM1 D
    wide_riser m1d@top XM2 S
    wide_riser pk@top XRL 1
    wide_riser drain@bottom XM2 D
    wide_riser drain@bottom XRL 2
    wide_riser x1@top XMB1 D
    wide_riser x1@top XMB2 S
    gate_riser ref1@top XMB1
    gate_riser vcas@top XMB2
    gate_riser vcas@top XM2
    wide_riser ref1@bottom XMB2 D
    bus_riser g1@top XRB 1
    bus_riser ref1@bottom XRB 2
    riser g1@top [xmid $right_stack] [lindex $right_stack 3]
    foreach name {XMBDUMMY0 XMBDUMMY1} {
        bus_riser vss@top $name D
        gate_riser vss@top $name
    }
    foreach name $names {bulk_riser vss@top $name}
    join_tracks ref1@bottom ref1@top [expr {[lindex [bb XRB] 2] + 1.0}]

    # Feed the reference current into ref1 just left of XMB2's drain, so that no current
    # runs where XMB1's gates and R_b tap ref1
    set xf [expr {[lindex [bb XMB2] 0] - 1.3}]
    reach ref1@bottom $xf
    riser ref1@feed $xf [expr {[dict get $tracks(ref1@bottom) y] - 0.3}]
    stack [list [expr {$xf - 0.2}] [expr {[dict get $tracks(ref1@bottom) y] - 0.15}] \
        [expr {$xf + 0.2}] [expr {[dict get $tracks(ref1@bottom) y] + 0.15}]] 3 4

    # Take pk from R_L's head down to the bottom edge on a Metal5 strap beside R_L
    set px [expr {[lindex [bb XRL] 2] + 3.5}]
    set pty [dict get $tracks(pk@top) y]
    reach pk@top [expr {$px + 2.0}]
    stack [list [expr {$px - 2.0}] [expr {$pty - 2.0}] [expr {$px + 2.0}] [expr {$pty + 2.0}]] 4 5
    rect m5 [expr {$px - 2.06}] $ybase [expr {$px + 2.06}] [expr {$pty + 1.86}]
    set xright [expr {$px + 6.0}]
    reach drain@bottom [expr {$xright - 0.3}]
    foreach net {ref1@feed vcas@top vss@top} {reach $net 0.0}

    # Place C_in above the channel and run the gate plane from it down to C_ex
    set ymim [expr {[dict get $tracks(ref1@feed) y] + 3.5}]
    set cin [mim XCIN 0 $ymim [dict get $size(XCIN) w] [dict get $size(XCIN) l]]
    set cinbottom [lindex [bb XCIN_0] 1]
    rect m6 [expr {$bx1 - 3.0}] [expr {[lindex $cex 1] + 1.0}] [expr {$bx2 + 3.0}] [expr {$cinbottom + 2.0}]
    finish_tracks

    # Take the gate pin from C_in's bottom plate out on the west side, up to TopMetal1
    set yg [expr {[ymid [bb XCIN_0]]}]
    mim_west XCIN bottom $yg -7.0 6.0
    stack [list -6.6 [expr {$yg - 2.8}] -2.6 [expr {$yg + 2.8}]] 5 6
    set pin [list -7.0 [expr {$yg - 3.2}] -2.2 [expr {$yg + 3.2}]]
    port_label gate m6 $pin 1
    set blockpin(lna_stage,gate) [list m6 $pin]

    # Label the ports in the order of the schematic
    block_net m1d m1d@top
    set ::blockpin(lna_stage,g1) [list m6 [list [expr {$bx1 - 2.0}] [expr {$gy2 - 3.0}] [expr {$bx1 + 2.0}] [expr {$gy2 - 2.0}]]]
    block_port ref1 ref1@feed 2
    set pin [list [lindex $inner 0] $ybase [lindex $inner 2] [expr {$ybase + 2.0}]]
    port_label src m5 $pin 3
    set blockpin(lna_stage,src) [list m5 $pin]
    dict with tracks(drain@bottom) {
        set pin [list [expr {$x2 - 1.0}] [expr {$y - $w / 2.0}] [expr {$x2 + 0.3}] [expr {$y + $w / 2.0}]]
    }
    port_label drain m4 $pin 4
    set blockpin(lna_stage,drain) [list m4 $pin]
    block_port vcas vcas@top 5
    set pin [list [expr {$px - 2.06}] $ybase [expr {$px + 2.06}] [expr {$ybase + 2.0}]]
    port_label pk m5 $pin 6
    set blockpin(lna_stage,pk) [list m5 $pin]
    block_port vss vss@top 7
    set ::geometry(lna_stage) [dict create inner $inner ybase $ybase px $px pty $pty left $left \
        cin [expr {$cinbottom + 1.5}] tracks [array get tracks]]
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

# Bias generator
# Three rows share four channels: the long-channel iref copies and the cascode replica,
# the PMOS mirror, then the rppd units and the loop pair. R_b, the M1 reference and its
# cascode sit in the stage's row, and the M3 reference and R_G3 in the buffer's.
proc draw_bias {} {
    global size term gap tracks mim_gap mim_area_max
    block lna_bias
    array set ::wide_net {vdd 3.0 vss 3.0 vcas 2.0 ref1 1.2 zrep 1.2}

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
        set ytop [channel ch[expr {$k + 1}] [expr {$ytop + 1.5}] 1.0 [lindex $channels [expr {$k + 1}]]]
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
        set w [expr {[info exists ::wide_net($net)] ? $::wide_net($net) : 0.4}]
        for {set i 1} {$i < [llength $used]} {incr i} {
            set xc [expr {$x + $w / 2.0 - 0.2}]
            join_tracks $net@ch[lindex $used [expr {$i - 1}]] $net@ch[lindex $used $i] $xc
            set x [expr {$xc + $w / 2.0 + 0.8}]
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
    array unset ::wide_net
    set ::bias_vdd [list $tracks(vdd@ch1) $tracks(vdd@ch3)]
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

# Drop a Metal4 wire of width w onto a Metal5 wire at x y, over a length along the wire
proc via45 {x y w {length 0.5}} {
    set h [expr {max(0.1, $w / 2.0 - 0.06)}]
    set l [expr {$length / 2.0}]
    stack [list [expr {$x - $l}] [expr {$y - $h}] [expr {$x + $l}] [expr {$y + $h}]] 4 5
}

proc via56 {x y {size 1.0}} {
    set h [expr {$size / 2.0}]
    stack [list [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]] 5 6
}

# Run a Metal4 stub from a block port to a Metal5 lane at x, with a via there
proc stub {cell net x {length 0.5}} {
    lassign [port_of $cell $net] layer r
    set y [ymid $r]
    set w [height $r]
    if {$x < [lindex $r 0]} {
        hwire m4 $y [expr {$x - $length / 2.0 - 0.06}] [expr {[lindex $r 0] + 0.5}] $w
    } else {
        hwire m4 $y [expr {[lindex $r 2] - 0.5}] [expr {$x + $length / 2.0 + 0.06}] $w
    }
    via45 $x $y $w $length
    return $y
}

# The local bounding box of a block cell
proc block_box {cell} {
    load $cell
    select top cell
    set cb [box values]
    select clear
    return $cb
}

# Write a path of the current-density table: its net, DC current, resistance budget and the
# points that the check follows through the GDS
proc path {name net entry points} {
    global paths
    lappend paths [list $name $net {*}$entry $points]
}

proc write_paths {file} {
    global paths
    set out [open $file w]
    puts $out "# RF and supply paths of lna_core, written by layout/lna_core.tcl"
    foreach entry $paths {
        lassign $entry name net current budget points
        puts $out "path $name $net $current $budget"
        foreach {layer x y} $points {
            puts $out [format "point %s %.3f %.3f" $layer $x $y]
        }
    }
    close $out
}

proc draw_core {} {
    global blockat lane term
    draw_tank
    draw_control
    draw_stage
    draw_bias
    draw_buffer
    load lna_core
    box values 0 0 0 0

    # Place the amplifier along the bottom edge, the stage at the left and the buffer in
    # line with its drain, the tank over the stage, the control over the buffer and the
    # bias across the top
    set stage [place_block lna_stage 0 0]
    lassign [port_of lna_stage drain] layer r
    set yd [ymid $r]
    set cb [block_box lna_buffer]
    load lna_core
    lassign $::blockpin(lna_buffer,drain) layer rb
    set yb [expr {$yd - ([ymid $rb] - [lindex $cb 1])}]
    if {$yb < 0} {error "the buffer would start below the core's bottom edge ($yb)"}
    set buffer [place_block lna_buffer [expr {[lindex $stage 2] + [dict get $lane middle]}] $yb]
    set y_corridor [expr {max([lindex $stage 3], [lindex $buffer 3]) + 2.0}]
    set tank [place_block lna_tank 0 [expr {$y_corridor + [dict get $lane corridor]}]]
    set x_mid [expr {[lindex $tank 2] + 2.0}]
    set control [place_block lna_control [expr {$x_mid + [dict get $lane control]}] [lindex $tank 1]]
    set y_tank_top [expr {max([lindex $tank 3], [lindex $control 3])}]
    set bias [place_block lna_bias 0 [expr {$y_tank_top + [dict get $lane bias]}]]
    set left -21.0
    set x_vdd [expr {max([lindex $buffer 2] + 4.5, [lindex $bias 2] + 4.5)}]
    set right [expr {max($x_vdd + 3.0, [lindex $bias 2] + 1.0)}]
    set top [expr {[lindex $bias 3] + 7.0}]

    # Drain from the stage to C_c, Metal3 under Metal4 across the gap
    lassign [port_of lna_stage drain] layer r1
    lassign [port_of lna_buffer drain] layer r2
    set x1 [expr {[lindex $r1 0]}]
    set x2 [expr {[lindex $r2 2]}]
    rect m4 $x1 [lindex $r1 1] $x2 [lindex $r1 3]
    rect m3 $x1 [lindex $r1 1] $x2 [lindex $r1 3]
    stack [list [expr {$x1 + 0.1}] [expr {[lindex $r1 1] + 0.1}] [expr {$x2 - 0.1}] [expr {[lindex $r1 3] - 0.1}]] 3 4
    net_label drain m4 [list [expr {$x1 + 2.0}] [lindex $r1 1] [expr {$x1 + 3.0}] [lindex $r1 3]]

    # Bias lanes on the left: ref1 and vcas down to the stage
    foreach {net x w} {ref1 -2.5 1.0 vcas -4.75 2.5} {
        set y1 [stub lna_bias $net $x 1.0]
        set y2 [stub lna_stage $net $x 1.0]
        vwire m5 $x [expr {$y2 - 1.0}] [expr {$y1 + 1.0}] $w
    }
    lassign [port_of lna_stage vcas] layer r
    net_label vcas m5 [list -5.25 [expr {[ymid $r] + 2.0}] -4.25 [expr {[ymid $r] + 3.0}]]

    # mirror3 and zrep down the left lane, along the corridor and down beside C_c
    set yc [expr {$y_corridor + 1.0}]
    foreach {net x y} [list mirror3 -7.0 [expr {$yc + 2.6}] zrep -8.5 [expr {$yc + 1.0}]] {
        set y1 [stub lna_bias $net $x 1.0]
        vwire m5 $x [expr {$y - 1.0}] [expr {$y1 + 1.0}] 1.0
        lassign [port_of lna_buffer $net] layer r
        set xb [expr {[lindex $r 2] + 1.5}]
        hwire m4 $y [expr {$x - 0.5}] [expr {$xb + 0.5}] 1.0
        via45 $x $y 1.0 1.0
        via45 $xb $y 1.0 1.0
        set y2 [stub lna_buffer $net $xb 1.0]
        vwire m5 $xb [expr {$y2 - 1.0}] [expr {$y + 1.0}] 1.0
    }

    # Ground: the tank's own return is C_byp's top plate, whose pin is the vss pin. The
    # buffer, the stage and the bias each reach that plate on their own path, along a
    # TopMetal1 rail in the corridor and up a strap under C_byp.
    set rail [list -15.5 [expr {$yc - 1.5}] [expr {$x_vdd - 4.5}] [expr {$yc + 4.0}]]
    rect m6 {*}$rail
    set byp [bb XCBYP_0]
    lassign $blockat(lna_tank) dx dy
    set sx2 [expr {[lindex $byp 2] + $dx - 3.0}]
    set sx1 [expr {$sx2 - 8.0}]
    rect m6 $sx1 $yc $sx2 [expr {[lindex $byp 1] + $dy + 3.0}]
    foreach {cell net x} {lna_stage vss -14.0 lna_bias vss -11.0} {
        set y1 [stub $cell $net $x 2.0]
        vwire m5 $x [expr {min($y1, $yc + 2.0) - 1.0}] [expr {max($y1, $yc + 2.0) + 1.0}] 2.0
        via56 $x [expr {$yc + 2.0}] 1.8
    }
    lassign [port_of lna_buffer vss] layer r
    set yv [ymid $r]
    set xs2 [expr {$x_vdd - 4.5}]
    set xs1 [expr {$xs2 - 16.0}]
    stack [list [expr {[lindex $r 0] + 0.4}] [expr {$yv - 1.8}] [expr {[lindex $r 2] - 0.4}] [expr {$yv + 1.8}]] 4 6
    rect m6 [lindex $r 0] [expr {$yv - 2.2}] $xs2 [expr {$yv + 2.2}]
    rect m6 $xs1 [expr {$yv - 2.2}] $xs2 [expr {$yc + 4.0}]

    # Supply: the vdd pin on the right edge at R_O, a TopMetal1 spine up the right edge and
    # a rail along the top edge down into the bias
    lassign [port_of lna_buffer vdd] layer r
    set yvdd [ymid $r]
    stack [list [expr {[lindex $r 0] + 0.2}] [expr {$yvdd - 1.8}] [expr {[lindex $r 2] - 0.2}] [expr {$yvdd + 1.8}]] 4 6
    hwire m5 $yvdd [lindex $r 0] [expr {$x_vdd + 2.5}] 3.72
    hwire m6 $yvdd [lindex $r 0] [expr {$x_vdd + 2.5}] 4.4
    set vdd_pin [list [expr {$right - 2.0}] [expr {$yvdd - 2.2}] $right [expr {$yvdd + 2.2}]]
    rect m6 [expr {$x_vdd - 2.5}] [expr {$yvdd - 2.2}] $right [expr {$yvdd + 2.2}]
    rect m6 [expr {$x_vdd - 2.5}] [expr {$yvdd - 2.2}] [expr {$x_vdd + 2.5}] $top
    rect m6 -19.5 [expr {$top - 6.0}] [expr {$x_vdd + 2.5}] $top
    # Drop the top rail onto the bias's vdd tracks over the devices they feed: the PMOS
    # mirror's sources below its row, and the rppd replicas' heads above theirs
    lassign $blockat(lna_bias) bdx bdy
    foreach track $::bias_vdd devices {{XMPD XMPR XMPV} {XRW XRREP3}} {
        set ty [expr {[dict get $track y] + $bdy}]
        foreach name $devices {
            set x [expr {[xmid [bb $name]] + $bdx}]
            via45 $x $ty 3.0 2.8
            via56 $x $ty 2.8
            vwire m6 $x [expr {$ty - 1.8}] $top 6.0
        }
    }
    set y1 [stub lna_bias vdd -17.0 3.0]
    via56 -17.0 $y1 2.8
    rect m6 -19.5 [expr {$y1 - 1.8}] -14.5 $top

    # Control: vctl across the middle lane to the tank, band, vdd and vss over it
    set x_vctl [expr {$x_mid + 1.0}]
    set y1 [stub lna_control vctl $x_vctl]
    lassign [port_of lna_tank vctl] layer r
    set y2 [ymid $r]
    hwire m4 $y2 [expr {[lindex $r 2] - 0.5}] [expr {$x_vctl + 0.5}] [height $r]
    via45 $x_vctl $y2 [height $r]
    vwire m5 $x_vctl [expr {min($y1, $y2) - 0.5}] [expr {max($y1, $y2) + 0.5}] 1.0
    net_label vctl m5 [list [expr {$x_vctl - 0.5}] [expr {$y1 + 1.0}] [expr {$x_vctl + 0.5}] [expr {$y1 + 2.0}]]
    set y_over [expr {[lindex $control 3] + 2.0}]
    foreach {net x y} [list band [expr {$x_mid + 3.0}] $y_over vdd [expr {$x_mid + 5.0}] [expr {$y_over + 2.0}]] {
        set y0 [stub lna_control $net $x]
        vwire m5 $x [expr {$y0 - 0.5}] [expr {$y + 0.5}] 1.0
        via45 $x $y 1.0
    }
    hwire m4 $y_over [expr {$x_mid + 2.5}] $right 1.0
    hwire m4 [expr {$y_over + 2.0}] [expr {$x_mid + 4.5}] [expr {$x_vdd + 1.0}] 1.0
    stack [list [expr {$x_vdd - 1.0}] [expr {$y_over + 1.55}] [expr {$x_vdd + 1.0}] [expr {$y_over + 2.45}]] 4 6
    set x [expr {$x_mid + 7.0}]
    set y0 [stub lna_control vss $x]
    vwire m5 $x [expr {$yc + 1.0}] [expr {$y0 + 0.5}] 1.0
    via56 $x [expr {$yc + 2.0}] 1.0

    # Inner nets of the blocks
    lassign [port_of lna_stage g1] layer r
    net_label g1 m6 $r
    foreach {cell net text} {lna_stage m1d m1d lna_buffer out out lna_buffer g3 g3} {
        lassign [port_of $cell $net] layer r
        net_label $text m4 [list [expr {[lindex $r 0] + 1.0}] [lindex $r 1] [expr {[lindex $r 0] + 2.0}] [lindex $r 3]]
    }

    # Pins on the core's edge, in the order of the schematic
    set y_p [expr {$y_tank_top + 3.0}]
    foreach {net index y} [list p1 1 $y_p p2 2 [expr {$y_p + 6.5}]] {
        lassign [port_of lna_tank $net] layer r
        set x [xmid $r]
        if {$layer eq "m5"} {
            rect m5 [lindex $r 0] [lindex $r 1] [lindex $r 2] [expr {$y + 2.0}]
            via56 $x $y 3.2
        } else {
            rect m6 [lindex $r 0] [lindex $r 1] [lindex $r 2] [expr {$y + 2.0}]
        }
        hwire m6 $y $left [lindex $r 2] 4.0
        port_label $net m6 [list $left [expr {$y - 2.0}] [expr {$left + 2.0}] [expr {$y + 2.0}]] $index
    }
    lassign [port_of lna_tank sec] layer r
    hwire m6 [ymid $r] $left [expr {[lindex $r 0] + 0.5}] [height $r]
    port_label sec m6 [list $left [lindex $r 1] [expr {$left + 2.0}] [lindex $r 3]] 3
    lassign [port_of lna_stage gate] layer r
    hwire m6 [ymid $r] $left [expr {[lindex $r 0] + 0.5}] [height $r]
    port_label gate m6 [list $left [lindex $r 1] [expr {$left + 2.0}] [lindex $r 3]] 4
    lassign [port_of lna_stage src] layer r
    port_label src m5 $r 5
    lassign [port_of lna_stage pk] layer r
    port_label pk m5 $r 6
    lassign [port_of lna_buffer rf_out] layer r
    hwire m4 [ymid $r] [lindex $r 0] $right [height $r]
    port_label rf_out m4 [list [expr {$right - 2.0}] [lindex $r 1] $right [lindex $r 3]] 7
    port_label band m4 [list [expr {$right - 2.0}] [expr {$y_over - 0.5}] $right [expr {$y_over + 0.5}]] 8
    lassign [port_of lna_bias iref] layer r
    hwire m4 [ymid $r] $left [expr {[lindex $r 0] + 0.5}] [height $r]
    port_label iref m4 [list $left [lindex $r 1] [expr {$left + 2.0}] [lindex $r 3]] 9
    port_label vdd m6 $vdd_pin 10
    lassign [port_of lna_tank vss] layer r
    hwire m6 [ymid $r] $left [expr {[lindex $r 0] + 0.5}] [height $r]
    port_label vss m6 [list $left [lindex $r 1] [expr {$left + 2.0}] [lindex $r 3]] 11
    # Record the RF and supply paths for the current-density check
    set paths {}
    lassign $blockat(lna_stage) sdx sdy
    lassign $blockat(lna_buffer) bdx bdy
    lassign $blockat(lna_tank) tdx tdy
    set sg $::geometry(lna_stage)
    set bg $::geometry(lna_buffer)
    set tg $::geometry(lna_tank)
    array set st [dict get $sg tracks]
    array set bt [dict get $bg tracks]
    proc ys {y} {upvar sdy d; return [expr {$y + $d}]}
    proc xs {x} {upvar sdx d; return [expr {$x + $d}]}
    proc yb {y} {upvar bdy d; return [expr {$y + $d}]}
    proc xb {x} {upvar bdx d; return [expr {$x + $d}]}

    # Source strap, from the src pin up to M1's source bus
    set inner [dict get $sg inner]
    set xm [xs [xmid $term(XM1,S)]]
    set yi [ys [ymid $inner]]
    path src src [dict get $::path_table src] [list \
        metal5 $xm [ys [expr {[dict get $sg ybase] + 1.0}]] metal5 $xm $yi metal4 $xm $yi \
        metal3 $xm $yi metal3 $xm [ys [ymid $term(XM1,S)]]]

    # Gate feed, from C_in's top plate down each end of the gate row
    lassign $term(XM1,G) gx1 gy1 gx2 gy2
    lassign [bb XM1] bx1 by1 bx2 by2
    set yg [ys [expr {($gy1 + $gy2) / 2.0}]]
    foreach {name x} [list g1_left [expr {$bx1 - 1.4}] g1_right [expr {$bx2 + 1.4}]] {
        set x [xs $x]
        path $name g1 [dict get $::path_table $name] [list topmetal1 $x [ys [dict get $sg cin]] \
            topmetal1 $x $yg metal5 $x $yg metal4 $x $yg metal3 $x $yg metal2 $x $yg]
    }

    # Load and cascode branch
    set ypk [ys [dict get $sg pty]]
    set xp [xs [dict get $sg px]]
    set xl [xs [xmid $term(XRL,1)]]
    path pk pk [dict get $::path_table pk] [list metal5 $xp [ys [expr {[dict get $sg ybase] + 1.0}]] \
        metal5 $xp $ypk metal4 $xp $ypk metal4 $xl $ypk metal3 $xl $ypk metal3 $xl [ys [ymid $term(XRL,1)]]]
    set ym [ys [dict get $st(m1d@top) y]]
    set xa [xs [xmid $term(XM1,D)]]
    set xc [xs [xmid $term(XM2,S)]]
    path m1d m1d [dict get $::path_table m1d] [list metal3 $xa [ys [ymid $term(XM1,D)]] metal3 $xa $ym \
        metal4 $xa $ym metal4 $xc $ym metal3 $xc $ym metal3 $xc [ys [ymid $term(XM2,S)]]]
    set yd [ys [dict get $st(drain@bottom) y]]
    set xd [xs [xmid $term(XM2,D)]]
    set xl [xs [xmid $term(XRL,2)]]
    path drain drain [dict get $::path_table drain] [list metal3 $xl [ys [ymid $term(XRL,2)]] \
        metal3 $xl $yd metal4 $xl $yd metal4 $xd $yd metal3 $xd $yd metal3 $xd [ys [ymid $term(XM2,D)]]]
    set xk [xb -2.5]
    set xcc [xb [expr {[lindex [dict get $bg cc] 0] + 2.0}]]
    path drain_to_cc drain [dict get $::path_table drain_to_cc] [list metal4 $xd $yd metal4 $xk $yd \
        metal5 $xk $yd topmetal1 $xk $yd topmetal1 $xcc $yd]

    # Buffer branch, its output and its supplies
    set yo [yb [dict get $bt(out@top) y]]
    set xr [xb [xmid $term(XRO,1)]]
    set x3 [xb [xmid $term(XM3,D)]]
    path out out [dict get $::path_table out] [list metal3 $xr [yb [ymid $term(XRO,1)]] metal3 $xr $yo \
        metal4 $xr $yo metal4 $x3 $yo metal3 $x3 $yo metal3 $x3 [yb [ymid $term(XM3,D)]]]
    set xo [xb [dict get $bg xdrop]]
    path out_to_cout out [dict get $::path_table out_to_cout] [list metal4 $x3 $yo metal4 $xo $yo \
        metal5 $xo $yo topmetal1 $xo $yo topmetal1 $xo [yb [dict get $bg ycout]]]
    set yr [yb [dict get $bg yr]]
    set xq [xb [dict get $bg xr]]
    path rf_out rf_out [dict get $::path_table rf_out] [list metal5 [expr {$xq - 2.0}] $yr metal5 $xq $yr \
        metal4 $xq $yr metal4 [expr {$right - 1.0}] $yr]
    set xv [xb [xmid $term(XM3,S)]]
    set xs2 [expr {$x_vdd - 4.5}]
    set xsm [expr {$xs2 - 8.0}]
    set ysp [expr {$yc + 2.0}]
    set xbm [expr {($sx1 + $sx2) / 2.0}]
    set ytv [expr {[dict get $tg yv] + $tdy}]
    path vss_buffer vss [dict get $::path_table vss_buffer] [list topmetal1 [expr {$left + 1.0}] $ytv \
        topmetal1 $xbm $ytv topmetal1 $xbm $ysp topmetal1 $xsm $ysp topmetal1 $xsm $yv \
        topmetal1 $xv $yv metal5 $xv $yv metal4 $xv $yv metal3 $xv $yv metal3 $xv [yb [ymid $term(XM3,S)]]]
    set xo1 [xb [xmid $term(XRO,2)]]
    path vdd_buffer vdd [dict get $::path_table vdd_buffer] [list topmetal1 [expr {$right - 1.0}] $yvdd \
        topmetal1 $xo1 $yvdd metal5 $xo1 $yvdd metal4 $xo1 $yvdd metal3 $xo1 $yvdd \
        metal3 $xo1 [yb [ymid $term(XRO,2)]]]
    set ty [expr {[dict get [lindex $::bias_vdd 0] y] + [lindex $blockat(lna_bias) 1]}]
    set xdp [expr {[xmid [bb XMPR]] + [lindex $blockat(lna_bias) 0]}]
    path vdd_bias vdd [dict get $::path_table vdd_bias] [list topmetal1 [expr {$right - 1.0}] $yvdd \
        topmetal1 $x_vdd $yvdd topmetal1 $x_vdd [expr {$top - 3.0}] topmetal1 $xdp [expr {$top - 3.0}] \
        topmetal1 $xdp $ty metal5 $xdp $ty metal4 $xdp $ty]

    # Tank: sec to the farthest varactor gate, and the tank's own ground return
    set ysec [expr {[dict get $tg ysec] + $tdy}]
    lassign [dict get $tg stack] vx1 vy1 vx2 vy2
    set xvg [expr {($vx1 + $vx2) / 2.0 + $tdx}]
    set yvg [expr {($vy1 + $vy2) / 2.0 + $tdy}]
    path sec sec [dict get $::path_table sec] [list topmetal1 [expr {$left + 1.0}] $ysec \
        topmetal1 $xvg $ysec topmetal1 $xvg $yvg metal5 $xvg $yvg metal4 $xvg $yvg metal3 $xvg $yvg \
        metal2 $xvg $yvg]
    set xbp [expr {[lindex [bb XCBYP_0] 0] + $tdx + 6.0}]
    path tank_return vss [dict get $::path_table tank_return] [list topmetal1 [expr {$left + 1.0}] $ytv \
        topmetal1 $xbp $ytv]
}
# Lane widths between the blocks (um): between the stage and the buffer, the corridor under
# the tank, between the middle lane and the control, and under the bias
set lane {middle 6.0 corridor 7.0 control 10.0 bias 12.5}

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
if {$cell eq "lna_core"} {
    write_paths ${cell}_paths.txt
    puts "layout: wrote ${cell}_paths.txt"
}
puts "layout: wrote ${cell}_raw.gds"
quit -noprompt
