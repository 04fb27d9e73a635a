# lna_tank layout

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
    mim_port XC1 bottom [expr {$x - 11.35}] p1 1 1 12.0
    mim_port XC1 top [expr {$x + 11.35}] p2 2 1 12.0
    set pin [list -3.0 [expr {$ysec - 1.4}] -0.2 [expr {$ysec + 1.4}]]
    port_label sec m6 $pin 3
    set blockpin(lna_tank,sec) [list m6 $pin]
    block_port_east vctl vctl@top 4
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
