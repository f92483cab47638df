# ------------------------------------------------------------------
#  cells.tcl  Corners and cell lookups for the view writers
# ------------------------------------------------------------------

if {[info commands ::uskel::library::cell_names] eq ""} {
    source [file join [file dirname [file dirname [file normalize [info script]]]] tcl library.tcl]
}

namespace eval uskel::char {

    # ---- corners --------------------------------------------------

    variable corners {
        tt {library uskel_tt_1p20V_27C  vdd 1.20 temperature 27  process 1 mos mos_tt res res_typ}
        ss {library uskel_ss_1p08V_120C vdd 1.08 temperature 120 process 1 mos mos_ss res res_wcs}
    }

    # ---- signal levels --------------------------------------------

    variable swing     $::uskel::library::swing
    variable iref      $::uskel::library::iref
    variable slew_low  0.2
    variable slew_high 0.8
}

# ---- lookups ------------------------------------------------------

proc uskel::char::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        error "unknown corner '$name' (known: [join [dict keys $corners] {, }])"
    }
    return [dict get $corners $name]
}

proc uskel::char::cell_names {} {
    return [uskel::library::cell_names]
}

proc uskel::char::cell_kind {cell} {
    return [uskel::library::field $cell kind]
}

proc uskel::char::pins {cell} {
    return [uskel::library::field $cell pins]
}

proc uskel::char::port_names {cell} {
    return [uskel::library::port_names $cell]
}

# simulated input pins
proc uskel::char::measured_pins {} {
    set measured {}
    foreach cell [cell_names] {
        foreach pin [pins $cell] {
            lassign $pin name direction role
            if {$direction eq "input" && $role in {signal bias reference}} {
                lappend measured [list $cell $name]
            }
        }
    }
    return $measured
}

# ---- files --------------------------------------------------------

proc uskel::char::write_file {path text} {
    uskel::library::write_file $path $text
}
