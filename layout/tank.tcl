# lna_tank layout

# Transformer tank
# C2's varactor row lies under C_byp at the left. The first band's parts stand in a column
# right of C_byp, with their floor above the control: the array under the p1 line, C1
# beside it, the block under both and the 16 kohm bias beside the block.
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
    set xsec2 [tcl::mathfunc::max {*}$xs]
    stack [list -2.6 [expr {$ysec - 1.6}] [expr {$xsec2 - 0.4}] [expr {$ysec + 1.6}]] 5 6

    # Place C_byp over the row, its bottom plate dropped onto vctl along its width and its
    # top plate on vss
    set ymim [expr {[dict get $tracks(vctl@top) y] + 3.0}]
    set byp [mim XCBYP 0 $ymim [dict get $size(XCBYP) w] [dict get $size(XCBYP) l]]
    set ty [dict get $tracks(vctl@top) y]
    set bx1 [expr {[lindex $byp 0] + 2.0}]
    set bx2 [expr {min([lindex $byp 2] - 2.0, [dict get $tracks(vctl@top) x2])}]
    rect m5 $bx1 [expr {$ty - 1.9}] $bx2 [expr {[lindex [bb XCBYP_0] 1] + 1.0}]
    stack [list [expr {$bx1 + 0.1}] [expr {$ty - 1.8}] [expr {$bx2 - 0.1}] [expr {$ty + 1.8}]] 4 5
    reach vctl@top $bx1
    finish_tracks

    # Label C2's ports in the order of the schematic
    set pin [list -3.0 [expr {$ysec - 1.4}] -0.2 [expr {$ysec + 1.4}]]
    port_label sec m6 $pin 3
    set blockpin(lna_tank,sec) [list m6 $pin]
    block_port_east vctl vctl@top 4
    set yv [ymid [bb XCBYP_0]]
    mim_west XCBYP top $yv -3.0 8.0
    set pin [list -3.0 [expr {$yv - 4.0}] -0.2 [expr {$yv + 4.0}]]
    port_label vss m6 $pin 7
    set blockpin(lna_tank,vss) [list m6 $pin]
    set east [lindex $byp 2]

    # First band, its floor set by the core so that the control fits under it
    array unset tracks
    set floor [expr {$ysec - 1.66 + $::first_floor}]
    set first [draw_first [expr {$east + 5.6}] $floor]

    set ::geometry(lna_tank) [dict create ysec $ysec yv $yv east $east floor $floor {*}$first \
        stack [list [lindex $xs end-1] [expr {[lindex $term(XVAR03,G) 1] + 1.0}] [lindex $xs end] \
        [expr {[lindex $term(XVAR03,G) 3] - 1.0}]]]
}

# Draw the first band's column: the array, its block, C1 and the array's bias
# The array's gates hang from a p1 bar under the primary's lines. Each cell takes its
# drains, sources and well down to one vfirst plate, and the block's top plate rises onto
# that plate along the width they share, so that the array's current runs p1, array,
# vfirst, block, p2 on short plates.
proc draw_first {x0 floor} {
    global size term tracks mim_gap blockpin
    set var $size(XFVAR)
    set cells [dict get $var cells]

    # Place the block on the floor and join its parts along their whole width
    # The block sits 8.5 um right of the array so that C1's strap lands on its east end, for
    # a C1 of 26.2 um. A wider C1 moves the block right by the excess.
    set xk [expr {$x0 + 8.5 + max(0.0, [dict get $size(XC1) w] - 26.2)}]
    set block [mim XCBLOCK $xk $floor [dict get $size(XCBLOCK) w] [dict get $size(XCBLOCK) l]]
    lassign $block kx1 ky1 kx2 ky2
    set lower [bb XCBLOCK_0]
    set upper [bb XCBLOCK_1]
    rect m5 [expr {$kx1 + 1.0}] [lindex $lower 3] [expr {$kx2 - 1.0}] [lindex $upper 1]
    rect m6 [expr {$kx1 + 3.0}] [expr {[lindex $lower 3] - 1.0}] [expr {$kx2 - 3.0}] [expr {[lindex $upper 1] + 1.0}]

    # Place the array's cells in one row above it, every strip down to one bus
    set items {}
    set names {}
    for {set k 1} {$k <= $cells} {incr k} {
        set name [format XFVAR%02d $k]
        set ::both_ends($name) 1
        set ::rf_device($name) 1
        set ::one_bus($name) 1
        set ::bus_width($name) 1.5
        set ::gap_after($name) 4.0
        lappend items $name sg13_lv_pmos $var
        lappend names $name
    }
    set right [row [expr {$x0 - 0.6}] [expr {$ky2 + 7.0}] $items]

    # Open the vfirst plate under the row and bring every bus and well down onto it
    set ybottom [expr {[bottom_of $names] - 0.5}]
    track vfirst@bottom [expr {$ybottom - 2.0}] 4.0
    foreach name $names {
        wide_riser vfirst@bottom $name S
        tie_ring $name
        lassign $term($name,S) sx1 sy1 sx2 sy2
        rect m3 [expr {$sx2 - 0.1}] $sy1 [expr {[lindex $term($name,B) 2] + 0.2}] \
            [expr {[lindex $term($name,B) 1] + 0.5}]
    }

    # Gate stacks at both ends of every cell, rising onto a p1 bar above the row
    set ybar [expr {[top_of $names] + 2.5}]
    set xs {}
    foreach name $names {
        lassign [bb $name] bx1 by1 bx2 by2
        lassign $term($name,G) gx1 gy1 gx2 gy2
        foreach {x1 x2} [list [expr {$bx1 - 2.6}] [expr {$bx1 - 0.2}] [expr {$bx2 + 0.2}] [expr {$bx2 + 2.6}]] {
            rect m2 $x1 $gy1 $x2 $gy2
            stack [list $x1 [expr {$gy1 + 1.0}] $x2 [expr {$gy2 - 1.0}]] 2 6
            rect m5 [expr {$x1 - 0.06}] [expr {$gy1 + 0.94}] [expr {$x2 + 0.06}] [expr {$ybar + 1.5}]
            rect m6 [expr {$x1 - 0.4}] [expr {$gy1 + 0.6}] [expr {$x2 + 0.4}] $ybar
            lappend xs $x1 $x2
        }
    }
    set xa1 [tcl::mathfunc::min {*}$xs]
    set xa2 [tcl::mathfunc::max {*}$xs]
    set bar [list $xa1 [expr {$ybar - 1.6}] $xa2 [expr {$ybar + 1.6}]]
    stack $bar 5 6

    # Raise the block's top plate onto the vfirst plate where the two overlap
    set ty [dict get $tracks(vfirst@bottom) y]
    set vx1 [expr {$kx1 + 2.0}]
    set vx2 [expr {$xa2 - 2.0}]
    rect m6 $vx1 [expr {$ky2 - 2.8}] $vx2 $ty
    stack [list [expr {$vx1 + 0.4}] [expr {$ty - 1.9}] [expr {$vx2 - 0.4}] [expr {$ty + 1.9}]] 4 6

    # Place C1 right of the array, clear of the block
    set c1 [mim XC1 [expr {$xa2 + 3.0}] [expr {$ky2 + $mim_gap}] [dict get $size(XC1) w] [dict get $size(XC1) l]]
    lassign $c1 cx1 cy1 cx2 cy2
    set cx [xmid $c1]
    set offset [expr {[width $c1] / 2.0 - 5.5}]
    mim_port XC1 bottom [expr {$cx - $offset}] p1 1 1 10.0

    # Join the block's bottom plate to C1's top plate on a strap down C1's east side
    set px1 [expr {$cx2 + 1.3}]
    set px2 [expr {$px1 + 7.0}]
    if {$px2 > $kx2} {error "the p2 strap at $px1 to $px2 runs past the block's edge at $kx2"}
    set ytab [expr {$cy2 + 1.0}]
    rect m5 $px1 [expr {$ky2 - 1.0}] $px2 [expr {$ytab + 1.5}]
    stack [list [expr {$px1 + 0.4}] [expr {$ky2 + 3.0}] [expr {$px2 - 0.4}] [expr {$ytab + 1.5}]] 5 6
    rect m6 $px1 [expr {$ky2 + 3.0}] $px2 [expr {$ytab + 2.0}]
    set tx1 [expr {$cx + $offset - 5.0}]
    rect m6 $tx1 [expr {$cy2 - 2.0}] [expr {$cx + $offset + 5.0}] [expr {$ytab + 2.0}]
    rect m6 $tx1 $ytab $px2 [expr {$ytab + 2.0}]
    set r [list $tx1 $ytab $px2 [expr {$ytab + 2.0}]]
    port_label p2 m6 $r 2
    set blockpin(lna_tank,p2) [list m6 $r]

    # Hang the 16 kohm bias beside the block, its head at the array's plate
    set rf $size(XRFIRST)
    set xr [expr {$x0 - 3.1}]
    set height [expr {[dict get $rf l] + 3.6}]
    set rbox [rppd XRFIRST $xr [expr {$ty - 1.5 - $height}] [dict get $rf w] [dict get $rf l]]
    riser vfirst@bottom [xmid $term(XRFIRST,1)] [lindex $term(XRFIRST,1) 1]
    reach vfirst@bottom $xa1
    finish_tracks

    # Tie its ring to C_byp's top plate, over the resistor
    set tie [tie_ring XRFIRST]
    set yt [expr {[ymid $rbox]}]
    set pad [list [expr {[lindex $tie 2] + 0.3}] [expr {$yt - 0.6}] [expr {[lindex $tie 2] + 1.5}] [expr {$yt + 0.6}]]
    rect m3 [lindex $tie 0] {*}[lrange [grown $pad 0.06] 1 end]
    stack $pad 3 6
    set byp $term(XCBYP,top)
    rect m6 [expr {[lindex [bb XCBYP_1] 2] - 2.0}] [expr {$yt - 1.0}] [lindex $pad 2] [expr {$yt + 1.0}]

    # Take first_drive from the foot down to a pad under the floor
    set foot $term(XRFIRST,2)
    set xf [xmid $foot]
    set yf [expr {$floor - 2.0}]
    rect m3 [expr {$xf - 0.3}] [expr {$yf - 0.5}] [expr {$xf + 0.3}] [lindex $foot 3]
    set pin [list [expr {$xf - 0.5}] [expr {$yf - 0.5}] [expr {$xf + 0.5}] [expr {$yf + 0.5}]]
    stack [list [expr {$xf - 0.3}] [expr {$yf - 0.3}] [expr {$xf + 0.3}] [expr {$yf + 0.3}]] 3 4
    port_label first_drive m4 $pin 6
    set blockpin(lna_tank,first_drive) [list m4 $pin]

    # Label vfirst on its plate
    dict with tracks(vfirst@bottom) {
        set r [list [expr {$x1 - 0.3}] [expr {$y - $w / 2.0}] [expr {$x1 + 0.7}] [expr {$y + $w / 2.0}]]
    }
    port_label vfirst m4 $r 5
    set blockpin(lna_tank,vfirst) [list m4 $r]

    return [list bar $bar gates [lrange $xs end-1 end] gate_y [expr {[ymid $term([lindex $names end],G)]}] \
        plate [list $vx1 $ky2 $vx2 $ty] strap [list $px1 $px2 $ky2] cells $names]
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
