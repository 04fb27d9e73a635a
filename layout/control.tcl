# lna_control layout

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

    # Place the inverter and the switches, then the first band's decode
    set devices {
        XMINVN sg13_lv_nmos XMINVN XMINVP sg13_lv_pmos XMINVP
        XMHIGHN sg13_lv_nmos XMHIGHN XMHIGHP sg13_lv_pmos XMHIGHP
        XMLOWN sg13_lv_nmos XMLOWN XMLOWP sg13_lv_pmos XMLOWP
        XMFINVN sg13_lv_nmos XMFINVN XMFINVP sg13_lv_pmos XMFINVP
        XMNORNA sg13_lv_nmos XMNORNA XMNORNB sg13_lv_nmos XMNORNB
        XMNORPA sg13_lv_pmos XMNORPA XMNORPB sg13_lv_pmos XMNORPB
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
    set ylast [channel top $ytop 1.0 {vss vdd band band_n tap_high tap_low band_first first_n first_drive norp}]
    channel bottom [expr {[bottom_of $names] - 2.5}] -1.0 {vss vdd vctl norp}

    # Place the string above them, with a dummy unit at each end, and its own channel
    set x 6.0
    set ystring [expr {$ylast + 4.0}]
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
        XMFINVN first_n vss band_first vss
        XMFINVP first_n vdd band_first vdd
        XMNORNA first_drive vss band vss
        XMNORNB first_drive vss first_n vss
        XMNORPA norp vdd band vdd
        XMNORPB first_drive norp first_n vdd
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
    join_tracks norp@bottom norp@top [expr {$right + 2.5}]
    set x 0.5
    foreach net {vss vdd tap_high tap_low} {
        join_tracks $net@top $net@string $x
        set x [expr {$x + 1.0}]
    }
    reach vctl@bottom [expr {$right + 1.5}]
    reach band@top -2
    reach band_first@top -2
    reach first_drive@top -2
    reach vctl@bottom -2
    reach vdd@top -2
    reach vss@top -2
    finish_tracks

    # Label the ports in the order of the schematic
    block_port band band@top 1
    block_port band_first band_first@top 2
    block_port vctl vctl@bottom 3
    block_port first_drive first_drive@top 4
    block_port vdd vdd@top 5
    block_port vss vss@top 6
}
