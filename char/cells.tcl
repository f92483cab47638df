# ------------------------------------------------------------------
#  cells.tcl  Cell and corner tables for the view writers
# ------------------------------------------------------------------

namespace eval uskel::char {

    # ---- corners --------------------------------------------------

    variable corners {
        tt {library uskel_tt_1p20V_27C  vdd 1.20 temperature 27  process 1 mos mos_tt res res_typ}
        ss {library uskel_ss_1p08V_120C vdd 1.08 temperature 120 process 1 mos mos_ss res res_wcs}
    }

    # ---- signal levels --------------------------------------------

    variable swing     0.35
    variable iref      50e-6
    variable slew_low  0.2
    variable slew_high 0.8

    # ---- cells ----------------------------------------------------

    # Pins in port order: name, direction, role, Liberty function.
    # Roles: signal, bias (VBN of a logic cell), reference (IREF),
    # rail (VBN of a filler), power, ground.
    variable cells {
        uskel_bias {
            kind bias
            pins {
                {IREF input  reference ""}
                {VBN  output bias      ""}
                {VDD  inout  power     ""}
                {VSS  inout  ground    ""}
            }
        }
        uskel_buf_2 {
            kind logic
            pins {
                {A    input  signal ""}
                {A_N  input  signal ""}
                {Y    output signal A}
                {Y_N  output signal !A}
                {VBN  input  bias   ""}
                {VDD  inout  power  ""}
                {VSS  inout  ground ""}
            }
        }
        uskel_fill_1 {
            kind filler
            pins {
                {VBN  input  rail   ""}
                {VDD  inout  power  ""}
                {VSS  inout  ground ""}
            }
        }
        uskel_fill_2 {
            kind filler
            pins {
                {VBN  input  rail   ""}
                {VDD  inout  power  ""}
                {VSS  inout  ground ""}
            }
        }
        uskel_fill_4 {
            kind filler
            pins {
                {VBN  input  rail   ""}
                {VDD  inout  power  ""}
                {VSS  inout  ground ""}
            }
        }
    }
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
    variable cells
    return [dict keys $cells]
}

proc uskel::char::cell_kind {cell} {
    variable cells
    if {![dict exists $cells $cell]} {
        error "unknown cell '$cell'"
    }
    return [dict get $cells $cell kind]
}

proc uskel::char::pins {cell} {
    variable cells
    if {![dict exists $cells $cell]} {
        error "unknown cell '$cell'"
    }
    return [dict get $cells $cell pins]
}

proc uskel::char::port_names {cell} {
    set names {}
    foreach pin [pins $cell] {
        lappend names [lindex $pin 0]
    }
    return $names
}

# Input pins whose capacitance is simulated, as {cell pin} pairs.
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
    file mkdir [file dirname $path]
    set partial $path.partial
    set channel [open $partial w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $partial $path
}
