# ------------------------------------------------------------------
#  buf.tcl  Layout of the CML buffer uskel_buf_2
# ------------------------------------------------------------------

namespace eval uskel::cells {
    namespace path {::uskel::draw ::uskel::template}
}

# Tail at the bottom with its gates on VBN, switch pair above it, both
# loads in one n-well on the right. The whole DC path runs on Metal1
# and contacts: tail, pair, drain buses, load heads and the VDD strap.
# A and A_N enter on tracks 0 and 1, Y and Y_N leave on the two tracks
# between the pair and the loads.
proc uskel::cells::uskel_buf_2 {circuit} {
    set shape [dict get $circuit shape]
    set record [dict get $circuit record]
    set tail_count  [dict get $shape tail_fingers]
    set tail_finger [dict get $shape tail_finger_w]
    set pair_count  [dict get $shape pair_fingers]
    set pair_finger [dict get $shape pair_finger_w]
    set ltail [dict get $record ltail]
    set lpair [dict get $record lpair]
    set rw [dict get $record rppd_w]
    set rl [dict get $record rppd_l]
    set site_height $::uskel::template::site_height

    set x_a  [track_x 0]
    set x_an [track_x 1]

    # loads set the heights: top heads carry the output buses
    set load_y 1.23
    set load_top [snap [expr {$load_y + $rl + 0.86}]]
    set y_head [snap [expr {$load_top - 0.15}]]
    if {$y_head + 0.10 > $::uskel::template::pin_top - 0.05} {
        error "uskel_buf_2: a $rl um load does not fit under the pin tracks"
    }

    # every Metal1 path that can carry the whole tail current
    set iss [dict get $record iss]
    set bus_height [current_width $iss]
    set strap_width [current_width $iss 0.50]
    set foot_height [current_width $iss 0.40]

    set y1 [list [expr {$y_head - $bus_height / 2.0}] [expr {$y_head + $bus_height / 2.0}]]
    set y2 [list [expr {[lindex $y1 0] - 0.22 - $bus_height}] [expr {[lindex $y1 0] - 0.22}]]
    set pair_top [expr {[lindex $y2 0] - 0.27}]
    set pair_bottom [snap [expr {$pair_top - $pair_finger}]]
    set tail_bottom [expr {$::uskel::template::bias_centre + 0.33}]
    if {$tail_bottom + $tail_finger > $pair_bottom - 0.84} {
        error "uskel_buf_2: a $tail_finger um tail finger does not fit below the pair"
    }

    # tail, gate bar centred on the VBN rail
    set tail [nmos MT 0.55 [expr {$tail_bottom - 0.18}] \
                  [expr {$tail_finger * $tail_count}] $ltail $tail_count]
    gate_bar $tail [expr {$tail_bottom - 0.48}] $x_a

    # switch pair: MSW2 (A_N) on the left with its bar below, MSW1 (A)
    # on the right with its bar above, reached over MSW2 by lengthened gates
    set width_pair [expr {$pair_finger * $pair_count}]
    set sw2 [nmos MSW2 1.03 [expr {$pair_bottom - 0.18}] $width_pair $lpair $pair_count]
    set sw1 [nmos MSW1 [expr {[dict get $sw2 right] + 0.21}] [expr {$pair_bottom - 0.18}] \
                 $width_pair $lpair $pair_count]
    gate_bar $sw2 [expr {$pair_bottom - 0.48}] $x_an
    gate_extensions $sw1 [expr {$pair_top + 0.18}] [expr {$pair_top + 0.36}]
    gate_bar $sw1 [expr {$pair_top + 0.36}] $x_a

    # tail sources to VSS, tail drains and pair sources on the tail bus
    set bus [list [expr {$pair_bottom - 0.11 - $bus_height}] [expr {$pair_bottom - 0.11}]]
    foreach x [sources $tail] {
        column_strap $x [dict get $tail contact_top] 0.0
    }
    foreach x [drains $tail] {
        column_strap $x [dict get $tail contact_bottom] [lindex $bus 1]
    }
    set pair_sources [concat [sources $sw2] [sources $sw1]]
    foreach x $pair_sources {
        column_strap $x [dict get $sw1 contact_top] [lindex $bus 0]
    }
    set bus_xs [concat [drains $tail] $pair_sources]
    set bus_box [list [expr {[tcl::mathfunc::min {*}$bus_xs] - 0.13}] [lindex $bus 0] \
                      [expr {[tcl::mathfunc::max {*}$bus_xs] + 0.13}] [lindex $bus 1]]
    paint_box metal1 $bus_box
    net_label TAIL metal1 $bus_box

    # output tracks and loads
    set devices_right [expr {max([dict get $tail right], [dict get $sw1 right])}]
    set k_y [expr {int(ceil(($devices_right + 0.20 - $::uskel::template::track_offset) \
                            / $::uskel::template::track_pitch - 1e-9))}]
    set x_y  [track_x $k_y]
    set x_yn [track_x [expr {$k_y + 1}]]
    set load_x [snap [expr {$devices_right + 0.61}]]
    set rl1 [rppd RL1 $load_x $load_y $rw $rl]
    set rl2 [rppd RL2 [expr {[dict get $rl1 right] + 0.70}] $load_y $rw $rl]

    # drain buses: Y high from MSW2 to the RL1 head, Y_N low from MSW1
    # under the RL1 head and up into the RL2 head
    foreach x [drains $sw2] {
        column_strap $x [dict get $sw2 contact_bottom] [lindex $y1 1]
    }
    foreach x [drains $sw1] {
        column_strap $x [dict get $sw1 contact_bottom] [lindex $y2 1]
    }
    paint_box metal1 [list [expr {[lindex [drains $sw2] 0] - 0.13}] [lindex $y1 0] \
                           [expr {[dict get $rl1 right] - 0.02}] [lindex $y1 1]]
    paint_box metal1 [list [expr {[lindex [drains $sw1] 0] - 0.13}] [lindex $y2 0] \
                           [expr {[dict get $rl2 right] - 0.02}] [lindex $y2 1]]
    paint_box metal1 [list [expr {[dict get $rl2 left] + 0.02}] [lindex $y2 0] \
                           [expr {[dict get $rl2 right] - 0.02}] [expr {$y_head + 0.08}]]
    via_pad $x_y $y_head
    via_pad $x_yn [expr {([lindex $y2 0] + [lindex $y2 1]) / 2.0}]

    # bottom heads to VDD through a strap right of the loads
    set y_foot [dict get $rl1 bottom_head]
    set strap_left [expr {[dict get $rl2 right] + 0.20}]
    set strap_right [expr {$strap_left + $strap_width}]
    paint_box metal1 [list [expr {[dict get $rl1 left] + 0.02}] [expr {$y_foot - 0.08}] \
                           $strap_right [expr {$y_foot - 0.08 + $foot_height}]]
    paint_box metal1 [list $strap_left [expr {$y_foot - 0.08}] $strap_right $site_height]

    # load well and its tie under the VDD rail
    set well_right [expr {[dict get $rl2 right] + 0.30}]
    set width [cell_width [expr {max($well_right + 0.31, $strap_right + 0.09)}]]
    paint_box nwell [list [expr {$load_x - 0.30}] [expr {$load_y - 0.30}] \
                          $well_right [expr {$site_height - 0.31}]]
    well_ties [expr {$load_x - 0.06}] [expr {$well_right - 0.24}]

    # template
    rails $width
    substrate_ties $width

    # ports
    set index 0
    foreach {name x direction} [list A $x_a input A_N $x_an input Y $x_y output Y_N $x_yn output] {
        set pin [pin_box [track_index $x]]
        paint_box metal2 $pin
        pin_label $name metal2 $pin [incr index] $direction signal
    }
    supply_ports $width [incr index]
    boundary $width
    return $width
}
