# ------------------------------------------------------------------
#  draw.tcl  Magic drawing helpers for the Uskel cells
# ------------------------------------------------------------------

namespace eval uskel::draw {
    namespace path ::uskel::template
}

# ---- kit rules ----------------------------------------------------

proc uskel::draw::rule {name} {
    if {![info exists ::sg13g2::ruleset] || ![dict exists $::sg13g2::ruleset $name]} {
        error "sg13g2::ruleset holds no rule $name"
    }
    return [dict get $::sg13g2::ruleset $name]
}

# poly bar holding one gate contact
proc uskel::draw::bar_height {} {
    return [expr {[rule contact_size] + 2 * [rule poly_surround]}]
}

# Metal1 on a contact column
proc uskel::draw::strap_width {} {
    return [expr {[rule contact_size] + 2 * [rule metal_surround]}]
}

# diffusion edge to contact column centre
proc uskel::draw::column_offset {} {
    return [expr {[rule contact_size] / 2.0 + [rule diff_surround]}]
}

# poly end to contact centre
proc uskel::draw::poly_reach {} {
    return [expr {[rule contact_size] / 2.0 + [rule poly_surround]}]
}

# The generator's rppd head, body to outline, is 0.43 um, so both
# heads together equal the model's lhead of 0.86 um.
proc uskel::draw::head_length {} {
    return [expr {[layout salblock_to_contact] + [rule contact_size] + [rule poly_surround]}]
}

# head Metal1 inset from the outline
proc uskel::draw::head_metal_inset {} {
    return [expr {[rule poly_surround] - [rule metal_surround]}]
}

# ---- boxes and layers -------------------------------------------

proc uskel::draw::box_um {rect} {
    lassign $rect x1 y1 x2 y2
    box ${x1}um ${y1}um ${x2}um ${y2}um
}

proc uskel::draw::paint_box {layer rect} {
    box_um $rect
    paint $layer
}

# drawing grid
proc uskel::draw::snap {value} {
    set steps [expr {round(1.0 / [layout grid])}]
    return [expr {round($value * $steps) / double($steps)}]
}

# ---- ports --------------------------------------------------------

# pin with LEF class and use
proc uskel::draw::pin_label {name layer rect index class use} {
    box_um $rect
    magic::label $name c $layer
    magic::port make $index
    magic::port class $class
    magic::port use $use
}

# internal net for benches to probe
proc uskel::draw::net_label {name layer rect} {
    box_um $rect
    magic::label $name c $layer
}

# ---- device generators ------------------------------------------

# kit device by its lower-left corner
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
    paint_box metal1 [vss_rail $width]
    paint_box metal1 [vdd_rail $width]
    paint_box metal2 [bias_rail $width]
}

# Substrate tie strip under the VSS rail. Its pSD stays 0.19 um inside
# the outline, so that flipped rows keep pSD.b.
proc uskel::draw::substrate_ties {width} {
    set inset [rule diff_surround]
    set bottom [layout substrate_tie_bottom]
    set top [layout substrate_tie_top]
    paint_box ptap  [list 0.0 $bottom $width $top]
    paint_box ptapc [list $inset [expr {$bottom + $inset}] \
                          [expr {$width - $inset}] [expr {$top - $inset}]]
}

# Load n-well up to half an NW.b space below the cell top, with its tie
# strip along the top edge. The tie is drawn as nsubdiff (n+ Activ in
# NWell), which the kit's KLayout LVS deck reads as a well tap. Magic's
# ntap type would write an nBuLay under the whole well and fail NBL.e.
proc uskel::draw::load_well {x1 y1 x2} {
    set top [expr {$uskel::template::site_height - [layout nwell_space] / 2.0}]
    paint_box nwell [list $x1 $y1 $x2 $top]

    set enclosure [layout nwell_tie_enclosure]
    set inset [rule diff_surround]
    set tie_left [expr {$x1 + $enclosure}]
    set tie_right [expr {$x2 - $enclosure}]
    set tie_top [expr {$top - $enclosure}]
    set tie_bottom [expr {$tie_top - [layout well_tie_height]}]
    paint_box nsd [list $tie_left $tie_bottom $tie_right $tie_top]
    paint_box nsc [list [expr {$tie_left + $inset}] [expr {$tie_bottom + $inset}] \
                        [expr {$tie_right - $inset}] [expr {$tie_top - $inset}]]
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

# supply ports in circuit order
proc uskel::draw::supply_ports {width first {bias_direction input}} {
    pin_label VBN metal2 [bias_rail $width] $first $bias_direction signal
    pin_label VDD metal1 [vdd_rail $width] [expr {$first + 1}] inout power
    pin_label VSS metal1 [vss_rail $width] [expr {$first + 2}] inout ground
}

# ---- transistors --------------------------------------------------

# Bare sg13_lv_nmos, no gate or via contacts. The cell draws its own
# gate bars from the gate spans returned.
proc uskel::draw::nmos {instance x y width length count} {
    set finger [expr {$width / $count}]
    device $instance sg13_lv_nmos $x $y w $finger l $length nf $count \
        topc 0 botc 0 viasrc 0 viadrn 0 viagate 0

    set edge [column_offset]
    set gate_to_contact [rule gate_to_diffcont]
    set pitch [expr {$length + 2 * $gate_to_contact}]
    set columns {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend columns [snap [expr {$x + $edge + $index * $pitch}]]
    }
    set gates {}
    for {set index 0} {$index < $count} {incr index} {
        set left [snap [expr {$x + $edge + $gate_to_contact + $index * $pitch}]]
        lappend gates [list $left [snap [expr {$left + $length}]]]
    }
    set bottom [snap [expr {$y + [rule gate_extension]}]]
    set top [snap [expr {$bottom + $finger}]]
    set inset [rule diff_surround]
    return [dict create columns $columns gates $gates \
        channel_bottom $bottom channel_top $top \
        contact_bottom [snap [expr {$bottom + $inset}]] \
        contact_top [snap [expr {$top - $inset}]] \
        left $x right [snap [expr {$x + $count * $pitch + 2 * $edge}]]]
}

# sources on even columns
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

# contact column strap
proc uskel::draw::column_strap {x y1 y2 {width ""}} {
    if {$width eq ""} {
        set width [strap_width]
    }
    set half [expr {$width / 2.0}]
    paint_box metal1 [list [expr {$x - $half}] [expr {min($y1, $y2)}] \
                           [expr {$x + $half}] [expr {max($y1, $y2)}]]
}

# gate bar, contact and pad
proc uskel::draw::gate_bar {geometry y1 x_contact {via 1}} {
    set spans [dict get $geometry gates]
    set reach [poly_reach]
    set x_left  [expr {min($x_contact - $reach, [lindex $spans 0 0])}]
    set x_right [expr {max($x_contact + $reach, [lindex $spans end 1])}]
    set height [bar_height]
    paint_box poly [list $x_left $y1 $x_right [expr {$y1 + $height}]]

    set y_contact [expr {$y1 + $height / 2.0}]
    set half [expr {[rule contact_size] / 2.0}]
    paint_box pc [list [expr {$x_contact - $half}] [expr {$y_contact - $half}] \
                       [expr {$x_contact + $half}] [expr {$y_contact + $half}]]
    if {$via} {
        via_pad $x_contact $y_contact
    } else {
        pad $x_contact $y_contact
    }
    return $y_contact
}

# The pad is taller than wide to meet M1.d.
proc uskel::draw::pad {x y} {
    set half_width [expr {[layout via_pad_width] / 2.0}]
    set half_height [expr {[layout via_pad_height] / 2.0}]
    paint_box metal1 [list [expr {$x - $half_width}] [expr {$y - $half_height}] \
                           [expr {$x + $half_width}] [expr {$y + $half_height}]]
}

# Magic's via1 area must hold the V1.a cut plus a 5 nm M2.c border on
# each side, or no cut is written, so it is drawn at via_size.
proc uskel::draw::via_pad {x y} {
    pad $x $y
    set half [expr {[rule via_size] / 2.0}]
    paint_box via1 [list [expr {$x - $half}] [expr {$y - $half}] \
                         [expr {$x + $half}] [expr {$y + $half}]]
}

# Two or more Via1 cuts in a row along x or y, on one pad of Metal1 and
# one of Metal2, for a path that carries tail current.
proc uskel::draw::via_cuts {x y count axis} {
    set pitch [expr {[rule via_size] + [layout via_spacing]}]
    set pad_half_width [expr {[layout via_pad_width] / 2.0}]
    set pad_half_height [expr {[layout via_pad_height] / 2.0}]
    set half [expr {[rule via_size] / 2.0}]
    set reach [expr {($count - 1) * $pitch / 2.0}]
    if {$axis eq "x"} {
        set box [list [expr {$x - $reach - $pad_half_width}] [expr {$y - $pad_half_height}] \
                      [expr {$x + $reach + $pad_half_width}] [expr {$y + $pad_half_height}]]
    } else {
        set box [list [expr {$x - $pad_half_width}] [expr {$y - $reach - $pad_half_height}] \
                      [expr {$x + $pad_half_width}] [expr {$y + $reach + $pad_half_height}]]
    }
    paint_box metal1 $box
    paint_box metal2 $box
    for {set index 0} {$index < $count} {incr index} {
        set offset [expr {$index * $pitch - $reach}]
        set cx [expr {$axis eq "x" ? $x + $offset : $x}]
        set cy [expr {$axis eq "x" ? $y : $y + $offset}]
        paint_box via1 [list [expr {$cx - $half}] [expr {$cy - $half}] \
                             [expr {$cx + $half}] [expr {$cy + $half}]]
    }
    return $box
}

# device with chosen gates only
proc uskel::draw::gate_subset {geometry indices} {
    set spans [dict get $geometry gates]
    set chosen {}
    foreach index $indices {
        lappend chosen [lindex $spans $index]
    }
    dict set geometry gates $chosen
    return $geometry
}

# gate extensions to a bar
proc uskel::draw::gate_extensions {geometry y1 y2} {
    foreach span [dict get $geometry gates] {
        lassign $span x1 x2
        paint_box poly [list $x1 [expr {min($y1, $y2)}] $x2 [expr {max($y1, $y2)}]]
    }
}

# ---- resistors ----------------------------------------------------

# rppd and its head contacts
proc uskel::draw::rppd {instance x y width length} {
    set bbox [device $instance rppd $x $y w $width l $length guard 0 bar 0 vias 0]
    set top [lindex $bbox 3]
    set offset [poly_reach]
    return [dict create left $x right [lindex $bbox 2] bottom $y top $top \
        bottom_head [snap [expr {$y + $offset}]] top_head [snap [expr {$top - $offset}]]]
}
