# ------------------------------------------------------------------
#  loads.tcl  Output tracks and load resistors of a CML cell
# ------------------------------------------------------------------

namespace eval uskel::cells {
    namespace path {::uskel::draw ::uskel::template}
}

# The two rppd loads stand in one n-well right of the devices, RL2 of
# the top output nearer them. Each output arrives on a Metal2 bus, at
# y_top or y_bottom, from its leftmost drain at first_top or
# first_bottom. Returns the x of both output tracks and the cell width.
proc uskel::cells::load_column {devices_right load_y y_top y_bottom first_top first_bottom record} {
    set load_width  [dict get $record rppd_w]
    set load_length [dict get $record rppd_l]
    set iss [dict get $record iss]
    set bus_height [current_width $iss [layout bus_height_min]]
    set vdd_strap_width [current_width $iss [layout vdd_strap_width_min]]
    set foot_height [current_width $iss [layout foot_height_min]]
    set site_height $::uskel::template::site_height
    set pad_half_width [expr {[layout via_pad_width] / 2.0}]
    set pad_half_height [expr {[layout via_pad_height] / 2.0}]
    set contact_half [expr {[rule contact_size] / 2.0}]
    set head_inset [head_metal_inset]

    # output tracks and loads
    set y_track [expr {int(ceil(($devices_right + [layout track_clearance] \
                                 - $::uskel::template::track_offset) \
                                / $::uskel::template::track_pitch - 1e-9))}]
    set x_bottom [track_x $y_track]
    set x_top [track_x [expr {$y_track + 1}]]
    set well_margin [layout well_margin]
    set load_x [snap [expr {$devices_right + [layout nwell_to_ndiff] + $well_margin}]]
    set rl2 [rppd RL2 $load_x $load_y $load_width $load_length]
    set rl1 [rppd RL1 [expr {[dict get $rl2 right] + [layout load_spacing]}] $load_y \
                 $load_width $load_length]

    # The Metal2 buses end in two Via1 cuts one track short of the bottom
    # output, because the whole tail current can pass there, and go on in
    # Metal1. The top output enters the RL2 head, and the
    # bottom output passes under the top output's track and over RL2
    # into RL1.
    set x_turn [expr {$x_bottom - $::uskel::template::track_pitch}]
    set via_half [expr {[rule via_size] / 2.0}]
    foreach {y first} [list $y_top $first_top $y_bottom $first_bottom] {
        paint_box metal2 [list [expr {$first - $via_half}] [expr {$y - $pad_half_height}] \
                               [expr {$x_turn + $via_half}] [expr {$y + $pad_half_height}]]
        via_cuts $x_turn $y [layout tail_current_cuts] y
    }
    paint_box metal1 [list $x_turn [expr {$y_top - $bus_height / 2.0}] \
                           [expr {[dict get $rl2 right] - $head_inset}] \
                           [expr {$y_top + $bus_height / 2.0}]]
    set y_pin [expr {$::uskel::template::pin_top - $pad_half_height}]
    via_pad $x_top $y_pin
    paint_box metal1 [list [expr {$x_top - $pad_half_width}] $y_pin \
                           [expr {$x_top + $pad_half_width}] $y_top]
    paint_box metal1 [list $x_turn [expr {$y_bottom - $bus_height / 2.0}] \
                           [expr {[dict get $rl1 right] - $head_inset}] \
                           [expr {$y_bottom + $bus_height / 2.0}]]
    via_pad $x_bottom $y_bottom
    paint_box metal1 [list [expr {[dict get $rl1 left] + $head_inset}] \
                           [expr {$y_bottom - $bus_height / 2.0}] \
                           [expr {[dict get $rl1 right] - $head_inset}] \
                           [expr {$y_top + $contact_half}]]

    # bottom heads to VDD through a strap right of the loads
    set y_foot [expr {[dict get $rl2 bottom_head] - $contact_half}]
    set strap_left [expr {[dict get $rl1 right] + [layout vdd_strap_gap]}]
    set strap_right [expr {$strap_left + $vdd_strap_width}]
    paint_box metal1 [list [expr {[dict get $rl2 left] + $head_inset}] $y_foot \
                           $strap_right [expr {$y_foot + $foot_height}]]
    paint_box metal1 [list $strap_left $y_foot $strap_right $site_height]

    # load well and its tie
    set well_right [expr {[dict get $rl1 right] + $well_margin}]
    set width [cell_width [expr {max($well_right + [layout nwell_space] / 2.0, \
                                     $strap_right + [rule metal_spacing] / 2.0)}]]
    load_well [expr {$load_x - $well_margin}] [expr {$load_y - $well_margin}] $well_right

    return [dict create x_bottom $x_bottom x_top $x_top width $width]
}
