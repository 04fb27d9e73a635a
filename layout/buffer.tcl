# lna_buffer layout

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
    track g3@top [expr {$ytop + 3.05}] 2.2
    track mirror3@top [expr {$ytop + 4.85}] 0.6
    track vss@top [expr {$ytop + 6.3}] 1.5
    track out@top [expr {$ytop + 9.5}] 4.0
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
    gate_riser g3@top XM3 right
    bulk_riser vss@top XM3
    wide_riser out@top XRO 1
    wide_riser vdd@bottom XRO 2
    bulk_riser vss@top XRO
    join_tracks vss@bottom vss@top [expr {$right + 0.5}]
    join_tracks mirror3@bottom mirror3@top [expr {$x0 - 0.5}]

    # Drop C_c's bottom plate onto the g3 track along its east side and under the plate,
    # because M3's gate noise reaches the second band's NF through every ohm there
    set gy [dict get $tracks(g3@top) y]
    rect m5 [expr {$ccx2 - 1.0}] [expr {$gy - 1.1}] [expr {$ccx2 + 1.56}] [expr {$gy + 1.1}]
    stack [list [expr {$ccx2 - 12.0}] [expr {$gy - 0.8}] [expr {$ccx2 + 1.5}] [expr {$gy + 0.8}]] 4 5
    reach g3@top [expr {$ccx2 - 12.0}]
    set xlanes [expr {$right + 2.0}]
    reach zrep@top [expr {$xlanes + 0.8}]
    reach mirror3@top [expr {$xlanes + 2.8}]

    # Place C_out over C_c and the channel and drop its top plate onto out in three places
    set ty [dict get $tracks(out@top) y]
    set ycout [expr {max([lindex $cc 3], $ty + 2.0) + 3.0}]
    set cout [mim XCOUT 0 $ycout [dict get $size(XCOUT) w] [dict get $size(XCOUT) l]]
    set cy [lindex [bb XCOUT_0] 1]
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
