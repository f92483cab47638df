# ------------------------------------------------------------------
#  draw.tcl  Magic drawing helpers on the Uskel template
# ------------------------------------------------------------------

namespace eval uskel::draw {}

# ---- boxes and layers -------------------------------------------

proc uskel::draw::box_um {rect} {
    lassign $rect x1 y1 x2 y2
    box ${x1}um ${y1}um ${x2}um ${y2}um
}

proc uskel::draw::paint_box {layer rect} {
    box_um $rect
    paint $layer
}

# Snap to the 5 nm manufacturing grid.
proc uskel::draw::snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

# ---- ports --------------------------------------------------------

# Labels a port on metal in the top cell; class and use go into the LEF.
proc uskel::draw::pin_label {name layer rect index class use} {
    box_um $rect
    magic::label $name c $layer
    magic::port make $index
    magic::port class $class
    magic::port use $use
}

# Labels an internal net so that benches and faults can probe it.
proc uskel::draw::net_label {name layer rect} {
    box_um $rect
    magic::label $name c $layer
}

# ---- device generators ------------------------------------------

# Places a kit device through its generator with its lower-left corner
# at (x, y) and returns the instance's bounding box in um.
proc uskel::draw::device {instance device x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$device $instance {*}$args
    select cell $instance
    set bbox [box values]
    set dx [expr {$x - [lindex $bbox 0]}]
    set dy [expr {$y - [lindex $bbox 1]}]
    if {abs($dx) > 1e-6 || abs($dy) > 1e-6} {
        move e ${dx}um
        move n ${dy}um
    }
    select cell $instance
    set bbox [box values]
    select clear
    return $bbox
}

# ---- template parts -----------------------------------------------

proc uskel::draw::rails {width} {
    paint_box metal1 [uskel::template::vss_rail $width]
    paint_box metal1 [uskel::template::vdd_rail $width]
    paint_box metal2 [uskel::template::bias_rail $width]
}

# Substrate tie strip under the VSS rail, the full cell width. Its pSD
# stays 0.19 um inside the outline, so flipped rows keep pSD.b.
proc uskel::draw::substrate_ties {width} {
    paint_box ptap  [list 0.0 0.22 $width 0.62]
    paint_box ptapc [list 0.07 0.29 [expr {$width - 0.07}] 0.55]
}

# Well tie strip at the VDD rail's lower edge, inside a resistor well
# that stays 0.31 um clear of the cell outline. It is drawn as Magic's
# nsubdiff, n+ Activ in NWell, which the kit's KLayout LVS deck reads as
# a well tap. Magic's own ntap type, its ntap1 device, writes an nBuLay
# under the whole well and fails NBL.e.
proc uskel::draw::well_ties {x1 x2} {
    set top [expr {$uskel::template::site_height - 0.55}]
    set bottom [expr {$uskel::template::site_height - 0.95}]
    paint_box nsd [list $x1 $bottom $x2 $top]
    paint_box nsc [list [expr {$x1 + 0.07}] [expr {$bottom + 0.07}] \
                          [expr {$x2 - 0.07}] [expr {$top - 0.07}]]
}

proc uskel::draw::boundary {width} {
    set height $uskel::template::site_height
    box_um [list 0 0 $width $height]
    set saved [units]
    units internal
    property FIXED_BBOX [box values]
    units {*}$saved
    property LEFclass "CORE"
    property LEFsite $uskel::template::site_name
    property LEFsymmetry "X Y"
}

# Port indices follow the circuit's order: VBN, VDD, VSS last.
proc uskel::draw::supply_ports {width first {bias_direction input}} {
    pin_label VBN metal2 [uskel::template::bias_rail $width] $first $bias_direction signal
    pin_label VDD metal1 [uskel::template::vdd_rail $width] [expr {$first + 1}] inout power
    pin_label VSS metal1 [uskel::template::vss_rail $width] [expr {$first + 2}] inout ground
}

# ---- transistors --------------------------------------------------

# Places an sg13_lv_nmos through the kit's generator with no gate or
# via contacts, lower-left corner of its outline at (x, y), and returns
# its geometry: contact column centres, gate spans and channel edges.
# Gates are wired by the cell's own poly bars.
proc uskel::draw::nmos {instance x y width length count} {
    set finger [expr {$width / $count}]
    device $instance sg13_lv_nmos $x $y w $finger l $length nf $count \
        topc 0 botc 0 viasrc 0 viadrn 0 viagate 0

    set pitch [expr {$length + 0.38}]
    set columns {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend columns [snap [expr {$x + 0.15 + $index * $pitch}]]
    }
    set gates {}
    for {set index 0} {$index < $count} {incr index} {
        set left [snap [expr {$x + 0.34 + $index * $pitch}]]
        lappend gates [list $left [snap [expr {$left + $length}]]]
    }
    set bottom [snap [expr {$y + 0.18}]]
    set top [snap [expr {$bottom + $finger}]]
    return [dict create columns $columns gates $gates \
        channel_bottom $bottom channel_top $top \
        contact_bottom [snap [expr {$bottom + 0.07}]] \
        contact_top [snap [expr {$top - 0.07}]] \
        left $x right [snap [expr {$x + $count * $pitch + 0.30}]]]
}

# Even columns are sources, odd ones drains.
proc uskel::draw::sources {geometry} {
    set result {}
    foreach {source drain} [dict get $geometry columns] {
        lappend result $source
    }
    return $result
}

proc uskel::draw::drains {geometry} {
    set result {}
    foreach {source drain} [dict get $geometry columns] {
        if {$drain ne ""} { lappend result $drain }
    }
    return $result
}

# Metal1 strap on a contact column from y1 to y2.
proc uskel::draw::column_strap {x y1 y2 {width 0.26}} {
    set half [expr {$width / 2.0}]
    paint_box metal1 [list [expr {$x - $half}] [expr {min($y1, $y2)}] \
                           [expr {$x + $half}] [expr {max($y1, $y2)}]]
}

# Poly bar joining gate ends, with a contact and pad at x_contact, and
# a via1 up to Metal2 unless via is 0.
proc uskel::draw::gate_bar {geometry y1 x_contact {via 1}} {
    set spans [dict get $geometry gates]
    set x_left  [expr {min($x_contact - 0.15, [lindex $spans 0 0])}]
    set x_right [expr {max($x_contact + 0.15, [lindex $spans end 1])}]
    set y2 [expr {$y1 + 0.30}]
    paint_box poly [list $x_left $y1 $x_right $y2]
    set yc [expr {$y1 + 0.15}]
    paint_box pc     [list [expr {$x_contact - 0.08}] [expr {$yc - 0.08}] \
                           [expr {$x_contact + 0.08}] [expr {$yc + 0.08}]]
    if {$via} {
        via_pad $x_contact $yc
    } else {
        paint_box metal1 [list [expr {$x_contact - 0.145}] [expr {$yc - 0.17}] \
                               [expr {$x_contact + 0.145}] [expr {$yc + 0.17}]]
    }
    return $yc
}

# Metal1 pad with via1 at (x, y); metal2 is the caller's. The pad is
# taller than wide to meet the Metal1 area rule (M1.d). Magic's via1
# area holds its 0.19 um cut plus a 5 nm border, or it writes no cut.
proc uskel::draw::via_pad {x y} {
    paint_box metal1 [list [expr {$x - 0.145}] [expr {$y - 0.17}] \
                           [expr {$x + 0.145}] [expr {$y + 0.17}]]
    paint_box via1   [list [expr {$x - 0.10}] [expr {$y - 0.10}] \
                           [expr {$x + 0.10}] [expr {$y + 0.10}]]
}

# The same geometry with only the gates at the given indices, so that
# one row of fingers can be split between two gate bars.
proc uskel::draw::gate_subset {geometry indices} {
    set spans [dict get $geometry gates]
    set chosen {}
    foreach index $indices {
        lappend chosen [lindex $spans $index]
    }
    dict set geometry gates $chosen
    return $geometry
}

# Extends every gate of a device down (or up) to meet a bar.
proc uskel::draw::gate_extensions {geometry y1 y2} {
    foreach span [dict get $geometry gates] {
        lassign $span x1 x2
        paint_box poly [list $x1 [expr {min($y1, $y2)}] $x2 [expr {max($y1, $y2)}]]
    }
}

# ---- resistors ----------------------------------------------------

# Places an rppd with its outline's lower-left corner at (x, y) and
# returns the y centres of its two contact heads.
proc uskel::draw::rppd {instance x y width length} {
    set bbox [device $instance rppd $x $y w $width l $length guard 0 bar 0 vias 0]
    set top [lindex $bbox 3]
    return [dict create left $x right [lindex $bbox 2] bottom $y top $top \
        bottom_head [snap [expr {$y + 0.15}]] top_head [snap [expr {$top - 0.15}]]]
}
