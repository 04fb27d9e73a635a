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
    XCCAS     {w 47 l 59}
    XRL       {w 10 l 1.71}
    XMB1      {w 25 l 0.13 nf 4}
    XMB2      {w 12.5 l 0.13 nf 7}
    XMBDUMMY  {w 25 l 0.13 nf 1}
    XRB       {w 1 l 12.575}
    SRCSTRAP  {via_w 25 via_h 4}

    XC1       {w 26.2 l 26.2}
    XVAR      {w 16 l 0.28 nf 6 cells 3}
    XCBYP     {w 90 l 90}
    XCBLOCK   {w 75 l 75}
    XFVAR     {w 16 l 0.5 nf 6 cells 4}
    XRFIRST   {w 1 l 50.33}
    XRRETURN  {w 1 l 38.65}

    XRSTRING  {w 1 l_unit 7.14 top 1 mid 8 bottom 1}
    XMINVN    {w 1 l 0.13 nf 1}
    XMINVP    {w 2 l 0.13 nf 1}
    XMHIGHN   {w 2.5 l 0.13 nf 8}
    XMHIGHP   {w 2.5 l 0.13 nf 16}
    XMLOWN    {w 2.5 l 0.13 nf 8}
    XMLOWP    {w 2.5 l 0.13 nf 16}
    XMFINVN   {w 1 l 0.13 nf 1}
    XMFINVP   {w 2 l 0.13 nf 1}
    XMNORNA   {w 1 l 0.13 nf 1}
    XMNORNB   {w 1 l 0.13 nf 1}
    XMNORPA   {w 4 l 0.13 nf 1}
    XMNORPB   {w 4 l 0.13 nf 1}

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
# and the 1 ohm from M3's drain to rf_out is shared between C_out's two plates. The array's
# gate path takes sec's 1 ohm, because it climbs the same four via layers, and the return's
# 10 ohm is a thousandth of its resistor. make em-check measures the narrowest track and the
# fewest cuts at each layer change from the GDS.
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
# vcas_bypass    0       1.0    Metal5 plate                Via2 to Via4 stacks 2.4 um at M2's gate
# bypass_return  0       0.5    TopMetal2 strap 20 um       TopVia2 arrays 20 um at both plates
# c1_p1          0       0.5    TopMetal1 line 10 um        TopVia1 array 10 by 3 um at C1's tab
# c1_p2          0       0.5    TopMetal1 line 14 um        none, C1's top plate itself
# first_p1       0       1.0    TopMetal1 gate stack 3.2 um Via2 to TopVia1 stacks 2.4 um wide
# first_plate    0       0.5    Metal4 plate 4 um           Via4 and TopVia1 along the shared width
# first_p2       0       0.5    Metal5 strap 7 um           TopVia1 along the strap
# first_return   0      10.0    Metal3 riser 1 um           Via3 to TopVia1 stack 2 by 2 um
set path_table {
    src {6.9 0.5} g1_left {0 2.0} g1_right {0 2.0} pk {6.1 -} m1d {6.1 -} drain {6.1 -}
    drain_to_cc {0 1.0} out {4.0 -} out_to_cout {0 0.5} rf_out {0 0.5} vss_buffer {4.5 -}
    vdd_buffer {4.0 -} vdd_bias {2.2 -} sec {0 1.0} tank_return {5.3 0.5}
    vcas_bypass {0 1.0} bypass_return {0 0.5} c1_p1 {0 0.5} c1_p2 {0 0.5}
    first_p1 {0 1.0} first_plate {0 0.5} first_p2 {0 0.5} first_return {0 10.0}
}

# Load the helpers and the blocks
# Magic runs this script from build/gds, so the other files are sourced from the script's
# own folder, not the current one.
set layout_dir [file dirname [file normalize [info script]]]
foreach part {geometry stage tank control bias buffer} {
    source [file join $layout_dir $part.tcl]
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
    global blockat lane term size
    draw_control
    lassign [block_box lna_control] cx1 cy1 cx2 cy2
    set ::first_floor [expr {$cy2 - $cy1 + [dict get $lane first]}]
    draw_tank
    draw_stage
    draw_bias
    draw_buffer
    load lna_core
    box values 0 0 0 0

    # Place the amplifier along the bottom edge, the stage at the left and the buffer in
    # line with its drain, the tank over the stage, the control over the buffer under the
    # tank's first band, and the bias across the top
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
    lassign $blockat(lna_tank) tdx tdy
    set x_mid [expr {[dict get $::geometry(lna_tank) east] + $tdx + 2.0}]
    set control [place_block lna_control [expr {$x_mid + [dict get $lane control]}] [lindex $tank 1]]
    set y_floor [expr {[dict get $::geometry(lna_tank) floor] + $tdy}]
    if {$y_floor < [lindex $control 3] + [dict get $lane first] - 2.0} {
        error "the first band's floor at $y_floor sits on the control, whose top is at [lindex $control 3]"
    }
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

    # Double the buffer's return on TopMetal2, from C_byp's plate down to the corridor, along
    # it and down to M3's sources, because M3's source wiring sets part of the second band's NF
    set yp [expr {[lindex $byp 1] + $dy}]
    stack [list [expr {$sx1 + 0.5}] [expr {$yp + 2.0}] [expr {$sx2 - 0.5}] [expr {$yp + 14.0}]] 6 7
    stack [list [expr {$sx1 + 0.5}] [expr {$yc - 1.0}] [expr {$sx2 - 0.5}] [expr {$yc + 3.5}]] 6 7
    stack [list [expr {$xs1 + 0.5}] [expr {$yc - 1.0}] [expr {$xs2 - 0.5}] [expr {$yc + 3.5}]] 6 7
    stack [list [expr {$xs1 + 0.5}] [expr {$yv - 1.7}] [expr {$xs2 - 0.5}] [expr {$yv + 1.7}]] 6 7
    rect m7 [expr {$sx1 + 0.4}] [expr {$yc - 1.1}] [expr {$sx2 - 0.4}] [expr {$yp + 14.1}]
    rect m7 [expr {$sx1 + 0.4}] [expr {$yc - 1.1}] [expr {$xs2 - 0.4}] [expr {$yc + 3.6}]
    rect m7 [expr {$xs1 + 0.4}] [expr {$yv - 1.8}] [expr {$xs2 - 0.4}] [expr {$yc + 3.6}]

    # Return the cascode's bypass to C_byp's plate on TopMetal2, over C_in and the corridor
    # rail, so that M2's gate reaches the tank's ground through no thin wiring
    lassign $blockat(lna_stage) sdx sdy
    lassign [dict get $::geometry(lna_stage) ccas] cx1 cy1 cx2 cy2
    set tx1 [expr {$cx1 + $sdx + 1.0}]
    set tx2 [expr {$tx1 + 20.0}]
    lassign [grown [bb XCBYP_0] -0.8] px1 py1 px2 py2
    set py1 [expr {$py1 + $dy}]
    if {$tx1 < $px1 + $dx + 1.0 || $tx2 > $px2 + $dx - 1.0} {
        error "the bypass return at $tx1 to $tx2 misses C_byp's plate"
    }
    set yb1 [expr {$cy1 + $sdy + 1.0}]
    set yb2 [expr {$py1 + 21.0}]
    stack [list $tx1 $yb1 $tx2 [expr {$yb1 + 20.0}]] 6 7
    stack [list $tx1 [expr {$yc - 1.0}] $tx2 [expr {$yc + 3.5}]] 6 7
    stack [list $tx1 [expr {$py1 + 1.0}] $tx2 $yb2] 6 7
    rect m7 [expr {$tx1 - 0.1}] [expr {$yb1 - 0.1}] [expr {$tx2 + 0.1}] [expr {$yb2 + 0.1}]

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

    # band_first over the control to its pin, and first_drive up to the array's bias
    set x [expr {$x_mid + 9.0}]
    set y_first [expr {$y_over + 4.0}]
    set y0 [stub lna_control band_first $x]
    vwire m5 $x [expr {$y0 - 0.5}] [expr {$y_first + 0.5}] 1.0
    via45 $x $y_first 1.0
    hwire m4 $y_first [expr {$x - 0.5}] $right 1.0
    set x [expr {$x_mid + 11.0}]
    set y0 [stub lna_control first_drive $x]
    lassign [port_of lna_tank first_drive] layer r
    set yf [ymid $r]
    vwire m5 $x [expr {$y0 - 0.5}] [expr {$yf + 0.5}] 1.0
    via45 $x $yf 1.0
    hwire m4 $yf [lindex $r 0] [expr {$x + 0.5}] [height $r]

    # Inner nets of the blocks
    lassign [port_of lna_stage g1] layer r
    net_label g1 m6 $r
    lassign [port_of lna_tank vfirst] layer r
    net_label vfirst m4 $r
    foreach {cell net text} {lna_stage m1d m1d lna_buffer out out lna_buffer g3 g3} {
        lassign [port_of $cell $net] layer r
        net_label $text m4 [list [expr {[lindex $r 0] + 1.0}] [lindex $r 1] [expr {[lindex $r 0] + 2.0}] [lindex $r 3]]
    }

    # Pins on the core's edge, in the order of the schematic
    # C1's plates leave on 10 um tabs and the primary runs on 10 um (p1) and 14 um (p2)
    # TopMetal1 and TopMetal2 lines, because above the L1-C1 resonance C1 and the first
    # band's block carry most of the input current. The bottom plate's tab goes up to
    # TopMetal1 just clear of C1's top plate.
    set y_p [expr {$y_tank_top + 6.5}]
    set lines [list p1 1 $y_p 10.0 p2 2 [expr {$y_p + 14.0}] 14.0]

    # Find the middle of the gap between p1's TopMetal1 line and p2's
    lassign $lines - - y1 w1 - - y2 w2
    set y_mid [expr {($y1 + $w1 / 2.0 + $y2 - $w2 / 2.0) / 2.0}]
    foreach {net index y w} $lines {
        set h [expr {$w / 2.0}]
        lassign [port_of lna_tank $net] layer r
        set ytab [lindex $r 1]
        if {$layer eq "m5"} {
            set via [list [lindex $r 0] [expr {[lindex $r 1] + 1.0}] [lindex $r 2] [expr {[lindex $r 3] + 2.0}]]
            rect m5 [lindex $r 0] [lindex $r 1] [lindex $r 2] [lindex $via 3]
            stack $via 5 6
            set ytab [lindex $via 1]
        }
        rect m6 [lindex $r 0] $ytab [lindex $r 2] [expr {$y + $h}]
        hwire m6 $y $left [lindex $r 2] $w
        set primary($net) [list [xmid $r] $y [lindex $r 1]]

        # Double the tab and the line on TopMetal2, with the two lines a wide line's space
        # apart about that middle (TM2.bR)
        set y7 [expr {$y - $h + 0.4}]
        set y8 [expr {$y + $h - 0.4}]
        if {$y < $y_mid} {
            set y8 [expr {min($y8, $y_mid - $::tm2_wide_space / 2.0)}]
        } else {
            set y7 [expr {max($y7, $y_mid + $::tm2_wide_space / 2.0)}]
        }
        set xa [expr {$left + 0.5}]
        set xt1 [expr {[lindex $r 0] + 0.5}]
        set xt2 [expr {[lindex $r 2] - 0.5}]
        stack [list $xa [expr {$y7 + 0.1}] [expr {$xa + 6.0}] [expr {$y8 - 0.1}]] 6 7
        stack [list $xt1 $ytab $xt2 [expr {$ytab + 6.0}]] 6 7
        stack [list $xt1 [expr {$y7 + 0.1}] $xt2 [expr {$y8 - 0.1}]] 6 7
        rect m7 [expr {$xa - 0.1}] $y7 [expr {$xt2 + 0.1}] $y8
        rect m7 [expr {$xt1 - 0.1}] [expr {$ytab - 0.1}] [expr {$xt2 + 0.1}] $y8
        port_label $net m6 [list $left [expr {$y - 2.0}] [expr {$left + 2.0}] [expr {$y + 2.0}]] $index
    }

    # Hang the array's gate bar from the p1 line
    lassign [dict get $::geometry(lna_tank) bar] bx1 by1 bx2 by2
    rect m6 [expr {$bx1 + $tdx}] [expr {$by1 + $tdy}] [expr {$bx2 + $tdx}] [expr {$y_p - 4.0}]

    # Return p1 to vss by the p1 pin, the head up into the p1 line and the foot and ring
    # down to the vss line
    lassign [port_of lna_tank vss] layer r
    set yvss [ymid $r]
    set rr $size(XRRETURN)
    set yr [expr {$y_p - 6.0 - [dict get $rr l] - 2.34}]
    rppd XRRETURN [expr {$left + 0.5}] $yr [dict get $rr w] [dict get $rr l]
    set xr [xmid $term(XRRETURN,1)]
    rect m3 [expr {$xr - 0.5}] [lindex $term(XRRETURN,1) 1] [expr {$xr + 0.5}] [expr {$y_p - 2.6}]
    stack [list [expr {$xr - 1.0}] [expr {$y_p - 4.6}] [expr {$xr + 1.0}] [expr {$y_p - 2.6}]] 3 6
    set tie [tie_ring XRRETURN]
    set yt [expr {[lindex [bb XRRETURN] 1] - 1.0}]
    rect m3 [expr {$xr - 0.3}] [expr {$yvss - 0.5}] [expr {$xr + 0.3}] [lindex $term(XRRETURN,2) 3]
    rect m3 [expr {$xr - 0.3}] $yt [expr {[lindex $tie 2] + 0.06}] [expr {$yt + 0.6}]
    rect m3 [expr {[lindex $tie 0] - 0.06}] $yt [expr {[lindex $tie 2] + 0.06}] [expr {[lindex $tie 1] + 0.5}]
    stack [list [expr {$xr - 0.5}] [expr {$yvss - 0.5}] [expr {$xr + 0.5}] [expr {$yvss + 0.5}]] 3 6
    set return_head [list $xr [lindex $term(XRRETURN,1) 1] [expr {$y_p - 3.6}]]

    lassign [port_of lna_tank sec] layer r
    hwire m6 [ymid $r] $left [expr {[lindex $r 0] + 0.5}] [height $r]

    # Double sec on TopMetal2 from the pin to the last varactor gate stack
    lassign $blockat(lna_tank) tdx tdy
    set ysec [expr {[dict get $::geometry(lna_tank) ysec] + $tdy}]
    set xsec [expr {[lindex [dict get $::geometry(lna_tank) stack] 2] + $tdx - 0.5}]
    stack [list [expr {$left + 0.5}] [expr {$ysec - 1.0}] $xsec [expr {$ysec + 1.0}]] 6 7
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
    port_label band_first m4 [list [expr {$right - 2.0}] [expr {$y_first - 0.5}] $right [expr {$y_first + 0.5}]] 9
    lassign [port_of lna_bias iref] layer r
    hwire m4 [ymid $r] $left [expr {[lindex $r 0] + 0.5}] [height $r]
    port_label iref m4 [list $left [lindex $r 1] [expr {$left + 2.0}] [lindex $r 3]] 10
    port_label vdd m6 $vdd_pin 11
    lassign [port_of lna_tank vss] layer r
    hwire m6 [ymid $r] $left [expr {[lindex $r 0] + 0.5}] [height $r]
    port_label vss m6 [list $left [lindex $r 1] [expr {$left + 2.0}] [lindex $r 3]] 12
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

    # Cascode bypass: its plate down the stack at M2's gate, and its return to C_byp's plate
    lassign [dict get $sg vcas_stack] vx1 vy1 vx2 vy2
    set xv [xs [expr {($vx1 + $vx2) / 2.0}]]
    set yv2 [ys [expr {($vy1 + $vy2) / 2.0}]]
    path vcas_bypass vcas [dict get $::path_table vcas_bypass] [list metal5 [expr {$xv + 4.0}] $yv2 \
        metal5 $xv $yv2 metal4 $xv $yv2 metal3 $xv $yv2 metal2 $xv $yv2]
    set xr2 [expr {($tx1 + $tx2) / 2.0}]
    path bypass_return vss [dict get $::path_table bypass_return] [list topmetal1 $xr2 [expr {$yb1 + 10.0}] \
        topmetal2 $xr2 [expr {$yb1 + 10.0}] topmetal2 $xr2 [expr {$yb2 - 10.0}] topmetal1 $xr2 [expr {$yb2 - 10.0}]]

    # Primary: each pin along its line and down its tab to C1's plate
    lassign $primary(p1) x y ytab
    path c1_p1 p1 [dict get $::path_table c1_p1] [list topmetal1 [expr {$left + 1.0}] $y \
        topmetal1 $x $y topmetal1 $x [expr {$ytab + 2.5}] metal5 $x [expr {$ytab + 2.5}] metal5 $x [expr {$ytab - 1.5}]]
    lassign $primary(p2) x y ytab
    path c1_p2 p2 [dict get $::path_table c1_p2] [list topmetal1 [expr {$left + 1.0}] $y \
        topmetal1 $x $y topmetal1 $x [expr {$ytab - 3.0}]]

    # First band: p1 to the array's last gate stack, the array's plate from its first cell
    # up into the block, the block's plate to p2, and p1 to the return's head
    lassign [dict get $tg gates] gx1 gx2
    set xg [expr {($gx1 + $gx2) / 2.0 + $tdx}]
    set yg [expr {[dict get $tg gate_y] + $tdy}]
    set y [lindex $primary(p1) 1]
    path first_p1 p1 [dict get $::path_table first_p1] [list topmetal1 [expr {$left + 1.0}] $y \
        topmetal1 $xg $y topmetal1 $xg $yg metal5 $xg $yg metal4 $xg $yg metal3 $xg $yg metal2 $xg $yg]
    lassign [dict get $tg plate] vx1 vy1 vx2 vy2
    set yp [expr {$vy2 + $tdy}]
    set xp [expr {$vx1 + $tdx + 1.0}]
    set xc [expr {[xmid $term([lindex [dict get $tg cells] 0],S)] + $tdx}]
    path first_plate vfirst [dict get $::path_table first_plate] [list metal4 $xc $yp metal4 $xp $yp \
        metal5 $xp $yp topmetal1 $xp $yp topmetal1 $xp [expr {$vy1 + $tdy - 2.0}]]
    lassign [dict get $tg strap] px1 px2 py
    set xs2 [expr {($px1 + $px2) / 2.0 + $tdx}]
    set ys1 [expr {$py + $tdy - 3.0}]
    set ys2 [expr {$py + $tdy + 4.5}]
    set y [lindex $primary(p2) 1]
    path first_p2 p2 [dict get $::path_table first_p2] [list metal5 $xs2 $ys1 metal5 $xs2 $ys2 \
        topmetal1 $xs2 $ys2 topmetal1 $xs2 $y topmetal1 [expr {$left + 1.0}] $y]
    lassign $return_head xr yh ys
    set y [lindex $primary(p1) 1]
    path first_return p1 [dict get $::path_table first_return] [list topmetal1 [expr {$left + 1.0}] $y \
        topmetal1 $xr $y topmetal1 $xr $ys metal5 $xr $ys metal4 $xr $ys metal3 $xr $ys metal3 $xr $yh]
}

# Lane widths between the blocks (um): between the stage and the buffer, the corridor under
# the tank, between the middle lane and the control, under the bias, and from the control's
# bottom to the first band's floor beyond the control's own height
set lane {middle 6.0 corridor 7.0 control 14.0 bias 30.0 first 11.0}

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
