# lna_stage layout

# Input stage
# M1 sits at the core's bottom-left corner. Its gate is fed at both ends of the finger row
# from C_in above it, and its source strap drops straight to the src pin on the bottom
# edge. The M1 reference shares the row, the finger and the source strap (a Kelvin tie)
# between dummies.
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

    # Widen M1's Metal2 gate rows outwards, more below, where the source bus lies over
    # them, than above, where the drain risers do
    set gx1 [lindex $term(XM1,G) 0]
    set gx2 [expr {$bx2 + 0.6}]
    rect m2 $gx1 [expr {$gy2 - 0.29}] $gx2 [expr {$gy2 + 0.29}]
    rect m2 $gx1 [expr {$gy1 - 0.4}] $gx2 [expr {$gy1 + 0.29}]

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

    # Double the m1d track on Metal2 beneath it, joined under both wide risers
    set tm [dict get $tracks(m1d@top) y]
    set hm [expr {[dict get $tracks(m1d@top) w] / 2.0}]
    set da $term(XM1,D)
    set db $term(XM2,S)
    rect m2 [lindex $da 0] [expr {$tm - $hm}] [lindex $db 2] [expr {$tm + $hm}]
    foreach r [list $da $db] {
        rect via2 [expr {[lindex $r 0] + 0.1}] [expr {$tm - $hm + 0.1}] [expr {[lindex $r 2] - 0.1}] [expr {$tm + $hm - 0.1}]
    }

    # Stack both ends of M2's gate rows up to Metal5, where the bypass plate takes them
    lassign [bb XM2] mx1 my1 mx2 my2
    lassign $term(XM2,G) qx1 qy1 qx2 qy2
    foreach {x1 x2} [list [expr {$mx1 - 2.6}] [expr {$mx1 - 0.2}] [expr {$mx2 + 0.2}] [expr {$mx2 + 2.6}]] {
        rect m2 $x1 $qy1 $x2 $qy2
        stack [list $x1 [expr {$qy1 + 1.0}] $x2 [expr {$qy2 - 1.0}]] 2 5
    }
    wide_riser ref1@bottom XMB2 D
    bus_riser g1@top XRB 1
    bus_riser ref1@bottom XRB 2
    # Take g1's bias from the outer edge of the right gate stack, to leave room for M1's
    # ring riser
    riser g1@top [expr {[lindex $right_stack 2] - 0.2}] [lindex $right_stack 3]
    foreach name {XMBDUMMY0 XMBDUMMY1} {
        bus_riser vss@top $name D
        gate_riser vss@top $name
    }
    foreach name $names {bulk_riser vss@top $name}
    strap_ring XM1 vss@top $right_stack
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

    # Lay the cascode's bypass over M2, between the source and pk straps and under C_in,
    # its bottom plate dropped onto the vcas track where the track runs under it
    set xc1 [expr {[lindex $inner 2] + 1.5}]
    set ccas [mim XCCAS $xc1 [expr {$ybase + 1.0}] [dict get $size(XCCAS) w] [dict get $size(XCCAS) l]]
    if {[lindex $ccas 2] > $px - 3.06 || [lindex $ccas 3] > $cinbottom - $mim_gap} {
        error "XCCAS at $ccas runs into the pk strap or C_in"
    }
    set ty [dict get $tracks(vcas@top) y]
    stack [list [expr {$xc1 + 1.0}] [expr {$ty - 0.8}] [expr {$mx1 - 3.5}] [expr {$ty + 0.8}]] 4 5

    # Tie the rings' vss track to the bypass's TopMetal2 return beside it, so that M1's and
    # M2's bodies see no long ground lane
    set ty [dict get $tracks(vss@top) y]
    set sx1 [expr {$bx2 + 6.0}]
    set sx2 [expr {$xc1 - 2.2}]
    stack [list $sx1 [expr {$ty - 0.65}] $sx2 [expr {$ty + 0.65}]] 4 5
    stack [list $sx1 [expr {$ty - 1.2}] $sx2 [expr {$ty + 1.2}]] 5 7
    rect m7 [expr {$sx1 - 0.1}] [expr {$ty - 1.3}] [expr {$xc1 + 4.0}] [expr {$ty + 1.3}]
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
    block_port_east drain drain@bottom 4
    block_port vcas vcas@top 5
    set pin [list [expr {$px - 2.06}] $ybase [expr {$px + 2.06}] [expr {$ybase + 2.0}]]
    port_label pk m5 $pin 6
    set blockpin(lna_stage,pk) [list m5 $pin]
    block_port vss vss@top 7
    set ::geometry(lna_stage) [dict create inner $inner ybase $ybase px $px pty $pty left $left \
        cin [expr {$cinbottom + 1.5}] ccas $term(XCCAS,top) \
        vcas_stack [list [expr {$mx1 - 2.6}] [expr {$qy1 + 1.0}] [expr {$mx1 - 0.2}] [expr {$qy2 - 1.0}]] \
        tracks [array get tracks]]
}

# Strap M1's guard ring to the vss track
# Above the ring, its right-side riser is as wide as the drain bus and the g1 riser allow,
# because Magic's resistance extraction reads the 0.5 um riser at about 15 ohm. The ring's
# top right corner is tied into it too, and the track is doubled on Metal5 up to the
# TopMetal2 tie. Straps over the device or along the gate stacks were not used, because
# their capacitance to g1 cost more NF than their resistance saved.
proc strap_ring {name net stack} {
    global term tracks
    lassign [ring $name] rx1 ry1 rx2 ry2
    set ty [dict get $tracks($net) y]

    # Widen the riser above the ring, clear of the g1 riser's via and a wide line's space
    # (Mn.e) from the drain riser and the gate stack's Metal3
    set xl [expr {[lindex $term($name,D) 2] + $::wide_space}]
    set xr [expr {[lindex $stack 2] - 0.4 - 0.06 - 0.22}]
    rect m3 $xl [expr {[lindex $stack 3] + 0.06 + $::wide_space}] $xr [expr {$ty + 0.75}]
    stack [list $xl [expr {$ty - 0.65}] $xr [expr {$ty + 0.65}]] 3 4

    # Tie the ring's top right corner up into the riser
    rect m1 [expr {$rx2 - 0.15}] [expr {$ry2 - 0.08}] [expr {$rx2 + 0.6}] [expr {$ry2 + 0.6}]
    stack [list [expr {$rx2 - 0.08}] [expr {$ry2 + 0.34}] [expr {$rx2 + 0.5}] [expr {$ry2 + 0.54}]] 1 3

    # Double the track on Metal5 from the riser to the tie
    stack [list $xl [expr {$ty - 0.65}] [expr {$xl + 2.0}] [expr {$ty + 0.65}]] 4 5
    rect m5 $xl [expr {$ty - 0.71}] [expr {[lindex $stack 2] + 6.0}] [expr {$ty + 0.71}]
}
