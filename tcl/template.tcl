# ------------------------------------------------------------------
#  template.tcl  Row template shared by every Uskel cell
# ------------------------------------------------------------------

namespace eval uskel::template {
    # site
    variable site_name     uskel_site
    variable site_width    0.48
    variable site_height   11.34

    # supply rails, Metal1, centred on the cell edges
    variable rail_width    1.44

    # bias rail, Metal2, own net
    variable bias_net      VBN
    variable bias_width    0.48
    variable bias_centre   1.44

    # signal pins, Metal2, vertical tracks at the site centres
    variable pin_width     0.20
    variable pin_bottom    2.40
    variable pin_top       9.60
    variable track_offset  0.24
    variable track_pitch   0.48

    # Metal1 rating at 120 C: 1 mA/um at 105 C, taken at 60%
    variable metal1_amps_per_um 0.6e-3
}

# ---- geometry helpers ---------------------------------------------

# Cell width that holds everything up to x = right, in whole sites.
proc uskel::template::cell_width {right} {
    variable site_width
    return [expr {ceil($right / $site_width - 1e-9) * $site_width}]
}

proc uskel::template::track_x {index} {
    variable track_offset
    variable track_pitch
    return [expr {$track_offset + $index * $track_pitch}]
}

proc uskel::template::track_index {x} {
    variable track_offset
    variable track_pitch
    set index [expr {round(($x - $track_offset) / $track_pitch)}]
    if {abs([track_x $index] - $x) > 1e-6} {
        error "x = $x um is off the Metal2 pin tracks"
    }
    return $index
}

# Boxes are {x1 y1 x2 y2} in um for a cell of the given width.
proc uskel::template::vss_rail {width} {
    variable rail_width
    set half [expr {$rail_width / 2.0}]
    return [list 0.0 [expr {-$half}] $width $half]
}

proc uskel::template::vdd_rail {width} {
    variable rail_width
    variable site_height
    set half [expr {$rail_width / 2.0}]
    return [list 0.0 [expr {$site_height - $half}] $width [expr {$site_height + $half}]]
}

proc uskel::template::bias_rail {width} {
    variable bias_width
    variable bias_centre
    set half [expr {$bias_width / 2.0}]
    return [list 0.0 [expr {$bias_centre - $half}] $width [expr {$bias_centre + $half}]]
}

proc uskel::template::pin_box {index} {
    variable pin_width
    variable pin_bottom
    variable pin_top
    set x [track_x $index]
    set half [expr {$pin_width / 2.0}]
    return [list [expr {$x - $half}] $pin_bottom [expr {$x + $half}] $pin_top]
}

# Least Metal1 width, on a 10 nm step and no less than floor, that
# carries the current within the rating.
proc uskel::template::current_width {amps {floor 0.30}} {
    variable metal1_amps_per_um
    set width [expr {ceil($amps / $metal1_amps_per_um * 100.0 - 1e-6) / 100.0}]
    return [expr {max($width, $floor)}]
}
