# lna_bias layout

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
        {vss ycas ref1 mirror3}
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
        if {$net in {ref1 mirror3 vss} && 0 ni $used} {set used [linsert $used 0 0]}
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
    foreach {name net} {XCM3 mirror3 XCREF ref1} {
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
