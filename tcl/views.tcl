# ------------------------------------------------------------------
#  views.tcl  CDL, site LEF and datasheet writers
# ------------------------------------------------------------------

namespace eval uskel::views {}

# ---- numbers ------------------------------------------------------

# SPICE value in um with a u suffix, trailing zeros dropped.
proc uskel::views::microns {value} {
    if {![string is double -strict $value] || $value <= 0} {
        error "bad device dimension '$value'"
    }
    set text [format %.4f $value]
    set text [string trimright [string trimright $text 0] .]
    return ${text}u
}

# ---- CDL ----------------------------------------------------------

proc uskel::views::cdl_text {circuit command} {
    foreach key {name ports devices} {
        if {![dict exists $circuit $key]} {
            error "circuit has no '$key'"
        }
    }
    set name [dict get $circuit name]
    set ports [dict get $circuit ports]
    if {[llength $ports] == 0} {
        error "circuit $name has no ports"
    }

    set lines [list \
        "* $name" \
        "* Written by $command from the circuit description in tcl/circuit.tcl." \
        "" \
        ".SUBCKT $name [join $ports]"]

    set seen {}
    foreach device [dict get $circuit devices] {
        if {[llength $device] != 4} {
            error "device entry '$device' in $name is not {name model nets params}"
        }
        lassign $device instance model nets params
        if {[dict exists $seen $instance]} {
            error "device $instance appears twice in $name"
        }
        dict set seen $instance 1
        switch -- $model {
            sg13_lv_nmos {
                if {[llength $nets] != 4} { error "$instance needs 4 nets" }
                set values "w=[microns [dict get $params w]] l=[microns [dict get $params l]] ng=[dict get $params ng]"
            }
            rppd {
                if {[llength $nets] != 3} { error "$instance needs 3 nets" }
                set values "w=[microns [dict get $params w]] l=[microns [dict get $params l]]"
            }
            default {
                error "device $instance has unknown model '$model'"
            }
        }
        lappend lines "X$instance [join $nets] $model $values"
    }
    lappend lines ".ENDS $name" ""
    return [join $lines \n]
}

proc uskel::views::write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Magic's LEF writer names no generator, so the first line is added.
proc uskel::views::stamp_lef {path command} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    write_text $path "# Written by $command with Magic's lef write.\n$text"
}

proc uskel::views::write_cdl {circuit path command} {
    write_text $path [cdl_text $circuit $command]
}

# ---- site LEF -----------------------------------------------------

proc uskel::views::site_lef {command} {
    set width  [format %.2f $uskel::template::site_width]
    set height [format %.2f $uskel::template::site_height]
    return [join [list \
        "# Written by $command from tcl/template.tcl." \
        "VERSION 5.7 ;" \
        "" \
        "SITE $uskel::template::site_name" \
        "  CLASS CORE ;" \
        "  SYMMETRY Y ;" \
        "  SIZE $width BY $height ;" \
        "END $uskel::template::site_name" \
        "" \
        "END LIBRARY" ""] \n]
}

# ---- datasheet ----------------------------------------------------

# One row: cell, width, height, area, tail current, drawn R_L.
proc uskel::views::datasheet_row {circuit width} {
    set height $uskel::template::site_height
    set record [dict get $circuit record]
    set iss "-"
    set rl "-"
    if {[dict exists $record iss] && [dict get $circuit name] ne "uskel_bias"} {
        set iss [format %.0f [expr {[dict get $record iss] * 1e6}]]
    }
    if {[dict get $circuit name] eq "uskel_bias" && [dict exists $record iref]} {
        set iss [format %.0f [expr {[dict get $record iref] * 1e6}]]
    }
    foreach device [dict get $circuit devices] {
        lassign $device instance model nets params
        if {$model eq "rppd" && [string match R?* $instance] && [lindex $nets 0] eq "VDD"} {
            set rl [format %.0f [rppd_ohms [dict get $params w] [dict get $params l]]]
            break
        }
    }
    return [list [dict get $circuit name] [format %.2f $width] [format %.2f $height] \
                 [format %.2f [expr {$width * $height}]] $iss $rl]
}

# Drawn rppd resistance at 27 C from the kit's model: sheet 260 ohm,
# width bias 6 nm, 35 ohm um at each contact end.
proc uskel::views::rppd_ohms {width length} {
    return [expr {260.0 * $length / ($width + 0.006) + 2.0 * 35.0 / $width}]
}
