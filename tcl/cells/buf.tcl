# ------------------------------------------------------------------
#  buf.tcl  Layout of the CML buffer uskel_buf_2
# ------------------------------------------------------------------

namespace eval uskel::cells {
    namespace path {::uskel::draw ::uskel::template}
}

# Tail at the bottom with its gates on VBN. The switch pair is one row
# of fingers in groups of two, A and A_N in turn, so that each drain
# column belongs to one output and every source column to the tail. The
# A gates reach a poly bar below the row and the A_N gates one above.
# Y drains run down across the A bar to a Metal2 bus, Y_N drains up
# across the A_N bar to another, so each input couples to one output by
# the same geometry, and nothing but its own via pad lies under an
# input pin. Both loads stand in one n-well on the right, RL2 (Y_N)
# nearer the pair.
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
    set x_devices 1.03

    # Metal1 widths for the whole tail current
    set iss [dict get $record iss]
    set bus_height [current_width $iss]
    set strap_width [current_width $iss 0.50]
    set foot_height [current_width $iss 0.40]

    # Pair straps are narrow to keep the drains' side coupling to the
    # source straps low; each carries a share of the tail current.
    set pair_strap [current_width [expr {$iss / 2.0}] 0.16]

    # The load heads and the Y_N bus sit above the pin tracks, which
    # leaves the height below the pair to the tail.
    set y_head [snap [expr {$::uskel::template::pin_top + 0.25}]]
    set load_y [snap [expr {$y_head + 0.15 - 0.86 - $rl}]]
    if {$load_y < 1.23} {
        error "uskel_buf_2: a $rl um load does not fit below the well ties"
    }

    # heights: bar, 0.10 gap, bus pads, each side of the pair
    set bar_reach 0.93
    set pair_top [snap [expr {$y_head - $bar_reach}]]
    set pair_bottom [snap [expr {$pair_top - $pair_finger}]]
    set y_bus [expr {$pair_bottom - $bar_reach}]
    set tail_bus [list [expr {$y_bus - 0.17 - 0.18 - $bus_height}] [expr {$y_bus - 0.17 - 0.18}]]
    set tail_bottom [expr {$::uskel::template::bias_centre + 0.33}]
    if {$tail_bottom + $tail_finger > [lindex $tail_bus 0] - 0.39} {
        error "uskel_buf_2: a $tail_finger um tail finger does not fit below the pair"
    }

    # tail, gate bar centred on the VBN rail
    set tail [nmos MT $x_devices [expr {$tail_bottom - 0.18}] \
                  [expr {$tail_finger * $tail_count}] $ltail $tail_count]
    gate_bar $tail [expr {$tail_bottom - 0.48}] $x_a
    foreach x [sources $tail] {
        column_strap $x [dict get $tail contact_top] 0.0
    }
    foreach x [drains $tail] {
        column_strap $x [dict get $tail contact_bottom] [lindex $tail_bus 1]
    }

    # switch pair: fingers 4k and 4k+1 on A, 4k+2 and 4k+3 on A_N
    set fingers [expr {2 * $pair_count}]
    set pair [nmos MPAIR $x_devices [expr {$pair_bottom - 0.18}] \
                  [expr {$pair_finger * $fingers}] $lpair $fingers]
    set gates_a {}
    set gates_an {}
    for {set index 0} {$index < $fingers} {incr index} {
        if {($index / 2) % 2 == 0} {
            lappend gates_a $index
        } else {
            lappend gates_an $index
        }
    }
    set pair_a [gate_subset $pair $gates_a]
    set pair_an [gate_subset $pair $gates_an]
    gate_extensions $pair_a [expr {$pair_bottom - 0.18}] [expr {$pair_bottom - 0.36}]
    gate_bar $pair_a [expr {$pair_bottom - 0.66}] $x_a
    gate_extensions $pair_an [expr {$pair_top + 0.18}] [expr {$pair_top + 0.36}]
    gate_bar $pair_an [expr {$pair_top + 0.36}] $x_an

    # pair sources and tail drains on the tail bus
    set pair_sources [sources $pair]
    foreach x $pair_sources {
        column_strap $x [dict get $pair contact_top] [lindex $tail_bus 0] $pair_strap
    }
    set bus_xs [concat [drains $tail] $pair_sources]
    set bus_box [list [expr {[tcl::mathfunc::min {*}$bus_xs] - 0.13}] [lindex $tail_bus 0] \
                      [expr {[tcl::mathfunc::max {*}$bus_xs] + 0.13}] [lindex $tail_bus 1]]
    paint_box metal1 $bus_box
    net_label TAIL metal1 $bus_box

    # output tracks and loads
    set devices_right [expr {max([dict get $tail right], [dict get $pair right])}]
    set y_track [expr {int(ceil(($devices_right + 0.20 - $::uskel::template::track_offset) \
                                / $::uskel::template::track_pitch - 1e-9))}]
    set x_y  [track_x $y_track]
    set x_yn [track_x [expr {$y_track + 1}]]
    set load_x [snap [expr {$devices_right + 0.61}]]
    set rl2 [rppd RL2 $load_x $load_y $rw $rl]
    set rl1 [rppd RL1 [expr {[dict get $rl2 right] + 0.70}] $load_y $rw $rl]

    # drains: A fingers drive Y_N, A_N fingers drive Y
    set drains_yn {}
    set drains_y {}
    foreach x [drains $pair] {
        if {[llength $drains_yn] == [llength $drains_y]} {
            lappend drains_yn $x
        } else {
            lappend drains_y $x
        }
    }
    foreach x $drains_yn {
        column_strap $x [dict get $pair contact_bottom] $y_head $pair_strap
        via_pad $x $y_head
    }
    foreach x $drains_y {
        column_strap $x [dict get $pair contact_top] $y_bus $pair_strap
        via_pad $x $y_bus
    }

    # Metal2 buses to a via short of the output tracks, then Metal1:
    # Y_N into the RL2 head, Y under the Y_N track, over RL2 into RL1
    set x_turn [expr {$x_y - 0.48}]
    foreach {y first} [list $y_head [lindex $drains_yn 0] $y_bus [lindex $drains_y 0]] {
        paint_box metal2 [list [expr {$first - 0.10}] [expr {$y - 0.17}] \
                               [expr {$x_turn + 0.10}] [expr {$y + 0.17}]]
        via_pad $x_turn $y
    }
    paint_box metal1 [list $x_turn [expr {$y_head - $bus_height / 2.0}] \
                           [expr {[dict get $rl2 right] - 0.02}] [expr {$y_head + $bus_height / 2.0}]]
    set y_pin [expr {$::uskel::template::pin_top - 0.17}]
    via_pad $x_yn $y_pin
    paint_box metal1 [list [expr {$x_yn - 0.145}] $y_pin [expr {$x_yn + 0.145}] $y_head]
    paint_box metal1 [list $x_turn [expr {$y_bus - $bus_height / 2.0}] \
                           [expr {[dict get $rl1 right] - 0.02}] [expr {$y_bus + $bus_height / 2.0}]]
    via_pad $x_y $y_bus
    paint_box metal1 [list [expr {[dict get $rl1 left] + 0.02}] \
                           [expr {$y_bus - $bus_height / 2.0}] \
                           [expr {[dict get $rl1 right] - 0.02}] [expr {$y_head + 0.08}]]

    # bottom heads to VDD through a strap right of the loads
    set y_foot [dict get $rl2 bottom_head]
    set strap_left [expr {[dict get $rl1 right] + 0.20}]
    set strap_right [expr {$strap_left + $strap_width}]
    paint_box metal1 [list [expr {[dict get $rl2 left] + 0.02}] [expr {$y_foot - 0.08}] \
                           $strap_right [expr {$y_foot - 0.08 + $foot_height}]]
    paint_box metal1 [list $strap_left [expr {$y_foot - 0.08}] $strap_right $site_height]

    # load well and its tie under the VDD rail
    set well_right [expr {[dict get $rl1 right] + 0.30}]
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
