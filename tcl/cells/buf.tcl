# ------------------------------------------------------------------
#  buf.tcl  Layout of the CML buffer uskel_buf_2
# ------------------------------------------------------------------

namespace eval uskel::cells {
    namespace path {::uskel::draw ::uskel::template}
}

# The tail lies at the bottom with its gate bar on the VBN rail. The
# pair is one row of fingers in groups of two, A and A_N in turn, so
# that each drain column belongs to one output and every source column
# to the tail. The A gates meet a poly bar below the row and the A_N
# gates one above it. Y drains run down across the A bar to a Metal2
# bus below the pair. Y_N drains run up across the A_N bar to a Metal2
# bus above the pin tracks, at the top heads of the loads. Both loads
# stand in one n-well on the right, RL2 (Y_N) nearer the pair.
proc uskel::cells::uskel_buf_2 {circuit} {
    set shape [dict get $circuit shape]
    set record [dict get $circuit record]
    set tail_count  [dict get $shape tail_fingers]
    set tail_finger [dict get $shape tail_finger_w]
    set pair_count  [dict get $shape pair_fingers]
    set pair_finger [dict get $shape pair_finger_w]
    set ltail [dict get $record ltail]
    set lpair [dict get $record lpair]
    set load_length [dict get $record rppd_l]
    set x_a  [track_x 0]
    set x_an [track_x 1]
    set x_devices [layout x_devices]
    set gate_extension [rule gate_extension]
    set bar [bar_height]
    set pad_half_height [expr {[layout via_pad_height] / 2.0}]

    # tail bus for the tail current
    set iss [dict get $record iss]
    set bus_height [current_width $iss [layout bus_height_min]]

    # Pair straps are kept narrow to hold down the drains' side coupling
    # to the source straps. Each carries a share of the tail current.
    set pair_strap [current_width [expr {$iss / 2.0}]]

    # Load heads and the Y_N bus sit above the pin tracks, which leaves
    # the height below the pair to the tail.
    set y_head [snap [expr {$::uskel::template::pin_top + [layout head_above_pins]}]]
    set load_y [snap [expr {$y_head + [poly_reach] - 2 * [head_length] - $load_length}]]
    if {$load_y < [layout load_bottom_min]} {
        error "uskel_buf_2: a $load_length um load reaches below y = [layout load_bottom_min] um"
    }

    # pair channel edge to bus centre
    set bar_reach [expr {$gate_extension + [rule poly_spacing] + $bar \
                         + [layout bar_to_pad] + $pad_half_height}]
    set pair_top [snap [expr {$y_head - $bar_reach}]]
    set pair_bottom [snap [expr {$pair_top - $pair_finger}]]
    set y_bus [expr {$pair_bottom - $bar_reach}]
    set tail_bus_top [expr {$y_bus - $pad_half_height - [rule metal_spacing]}]
    set tail_bus [list [expr {$tail_bus_top - $bus_height}] $tail_bus_top]

    # tail on the VBN rail
    set tail_bar [expr {$::uskel::template::bias_centre - $bar / 2.0}]
    set tail_y [expr {$tail_bar + $bar}]
    if {$tail_y + $gate_extension + $tail_finger > [lindex $tail_bus 0] - [layout tail_to_bus]} {
        error "uskel_buf_2: a $tail_finger um tail finger does not fit below the pair"
    }
    set tail [nmos MT $x_devices $tail_y [expr {$tail_finger * $tail_count}] $ltail $tail_count]
    gate_bar $tail $tail_bar $x_a
    foreach x [sources $tail] {
        column_strap $x [dict get $tail contact_top] 0.0
    }
    foreach x [drains $tail] {
        column_strap $x [dict get $tail contact_bottom] [lindex $tail_bus 1]
    }

    # switch pair in groups of two
    set fingers [expr {2 * $pair_count}]
    set pair [nmos MPAIR $x_devices [expr {$pair_bottom - $gate_extension}] \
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

    # Each bar keeps a poly space from the other input's gate ends.
    set end_below [expr {$pair_bottom - $gate_extension}]
    set end_above [expr {$pair_top + $gate_extension}]
    set bar_below [expr {$end_below - [rule poly_spacing]}]
    set bar_above [expr {$end_above + [rule poly_spacing]}]
    gate_extensions $pair_a $end_below $bar_below
    gate_bar $pair_a [expr {$bar_below - $bar}] $x_a
    gate_extensions $pair_an $end_above $bar_above
    gate_bar $pair_an $bar_above $x_an

    # tail bus
    set pair_sources [sources $pair]
    foreach x $pair_sources {
        column_strap $x [dict get $pair contact_top] [lindex $tail_bus 0] $pair_strap
    }
    set bus_xs [concat [drains $tail] $pair_sources]
    set strap_half [expr {[strap_width] / 2.0}]
    set bus_box [list [expr {[tcl::mathfunc::min {*}$bus_xs] - $strap_half}] [lindex $tail_bus 0] \
                      [expr {[tcl::mathfunc::max {*}$bus_xs] + $strap_half}] [lindex $tail_bus 1]]
    paint_box metal1 $bus_box
    net_label TAIL metal1 $bus_box

    # A drains to Y_N, A_N drains to Y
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

    # output tracks and loads
    set devices_right [expr {max([dict get $tail right], [dict get $pair right])}]
    set outputs [load_column $devices_right $load_y $y_head $y_bus \
                     [lindex $drains_yn 0] [lindex $drains_y 0] $record]
    set x_y  [dict get $outputs x_bottom]
    set x_yn [dict get $outputs x_top]
    set width [dict get $outputs width]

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
