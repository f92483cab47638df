# ------------------------------------------------------------------
#  bias.tcl  Layout of the bias cell uskel_bias
# ------------------------------------------------------------------

namespace eval uskel::cells {
    namespace path {::uskel::draw ::uskel::template}
}

# Diode-connected reference on the left, the rppd filter from its node
# down to the VBN rail, and the gate capacitor on VBN at the right.
# IREF enters on track 0.
proc uskel::cells::uskel_bias {circuit} {
    set shape [dict get $circuit shape]
    set record [dict get $circuit record]
    set ref_count  [dict get $shape ref_fingers]
    set ref_finger [dict get $shape ref_finger_w]
    set cap_count  [dict get $shape cap_fingers]
    set cap_finger [dict get $shape cap_finger_w]
    set cap_length [dict get $shape cap_l]
    set filter_w   [dict get $shape filter_w]
    set filter_l   [dict get $shape filter_l]
    set lref [dict get $record lref]

    set x_iref [track_x 0]
    set channel_bottom [expr {$::uskel::template::bias_centre + 0.33}]
    set bar_bottom [expr {$channel_bottom - 0.48}]

    # reference device, gate bar tied up the left edge to its drains
    set ref [nmos MREF 0.55 [expr {$channel_bottom - 0.18}] \
                 [expr {$ref_finger * $ref_count}] $lref $ref_count]
    set y_gate [gate_bar $ref $bar_bottom $x_iref 0]
    set node_bottom [expr {[dict get $ref channel_top] + 0.11}]
    set node_top [expr {$node_bottom + 0.30}]
    foreach x [sources $ref] {
        column_strap $x [dict get $ref contact_top] 0.0
    }
    foreach x [drains $ref] {
        column_strap $x [dict get $ref contact_bottom] $node_top
    }
    paint_box metal1 [list [expr {$x_iref - 0.145}] [expr {$y_gate - 0.17}] \
                           [expr {$x_iref + 0.145}] $node_top]
    via_pad $x_iref [expr {($::uskel::template::pin_bottom + $node_bottom) / 2.0}]

    # filter resistor, bottom head on the VBN rail, top head on the node
    set filter_x [snap [expr {[dict get $ref right] + 0.70}]]
    set filter_y [expr {$::uskel::template::bias_centre - 0.15}]
    set filter [rppd RF $filter_x $filter_y $filter_w $filter_l]
    set y_head [dict get $filter top_head]
    paint_box metal1 [list [expr {$x_iref - 0.145}] $node_bottom \
                           [expr {[dict get $filter right] - 0.02}] $node_top]
    paint_box metal1 [list [expr {[dict get $filter left] + 0.02}] \
                           [expr {min($y_head - 0.08, $node_bottom)}] \
                           [expr {[dict get $filter right] - 0.02}] \
                           [expr {max($y_head + 0.08, $node_top)}]]
    via_pad [expr {([dict get $filter left] + [dict get $filter right]) / 2.0}] \
        [dict get $filter bottom_head]

    # decoupling capacitor, gates on VBN, every diffusion on VSS
    set cap [nmos MC [snap [expr {[dict get $filter right] + 1.00}]] \
                 [expr {$channel_bottom - 0.18}] \
                 [expr {$cap_finger * $cap_count}] $cap_length $cap_count]
    gate_bar $cap $bar_bottom [expr {[dict get $cap left] - 0.31}]
    foreach x [dict get $cap columns] {
        column_strap $x [dict get $cap contact_top] 0.0
    }

    set width [cell_width [expr {[dict get $cap right] + 0.11}]]
    rails $width
    substrate_ties $width

    set pin [pin_box [track_index $x_iref]]
    paint_box metal2 $pin
    pin_label IREF metal2 $pin 1 input signal
    supply_ports $width 2 output
    boundary $width
    return $width
}
