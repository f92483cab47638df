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

# ---- latches ------------------------------------------------------

# The table's latch field {STATE STATE_N enable PIN data_in PIN} as a
# dict, or an empty dict for a cell without one.
proc uskel::char::latch {cell} {
    set entry [uskel::library::cell $cell]
    if {![dict exists $entry latch]} {
        return {}
    }
    set field [dict get $entry latch]
    set form "{STATE STATE_N enable PIN data_in PIN}"
    if {[catch {llength $field} count] || $count != 6} {
        error "cell table: $cell has latch '$field', expected $form"
    }
    lassign $field state state_n
    set options [lrange $field 2 end]
    if {[lsort [dict keys $options]] ne {data_in enable}} {
        error "cell table: $cell has latch '$field', expected $form"
    }

    # state names
    set ports [port_names $cell]
    foreach name [list $state $state_n] {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
            error "cell table: latch state '$name' of $cell is no name"
        }
        if {$name in $ports} {
            error "cell table: latch state '$name' of $cell is also a port"
        }
    }
    if {$state eq $state_n} {
        error "cell table: latch of $cell names '$state' for both states"
    }

    # enable and data pins
    set inputs {}
    foreach pin [pins $cell] {
        lassign $pin name direction role
        if {$direction eq "input" && $role eq "signal"} {
            lappend inputs $name
        }
    }
    set enable [dict get $options enable]
    set data_in [dict get $options data_in]
    foreach {key name} [list enable $enable data_in $data_in] {
        if {$name ni $inputs} {
            error "cell table: latch $key '$name' of $cell is no signal input"
        }
    }
    if {$enable eq $data_in} {
        error "cell table: latch of $cell names '$enable' as enable and data"
    }
    return [dict create state $state state_n $state_n enable $enable data_in $data_in]
}

# Names that an output function may use: the signal inputs and any
# latch states
proc uskel::char::function_names {cell} {
    set names {}
    foreach pin [pins $cell] {
        lassign $pin name direction role
        if {$direction eq "input" && $role eq "signal"} {
            lappend names $name
        }
    }
    set latch [latch $cell]
    if {[dict size $latch]} {
        lappend names [dict get $latch state] [dict get $latch state_n]
    }
    return $names
}

# every output function names only inputs and states
proc uskel::char::check_functions {cell} {
    set allowed [function_names $cell]
    foreach pin [pins $cell] {
        lassign $pin name direction role function
        if {$function eq ""} {
            continue
        }
        if {$direction ne "output"} {
            error "cell table: $cell $name is an $direction with function '$function'"
        }
        if {![regexp {^[A-Za-z0-9_!&|^() ]+$} $function]} {
            error "cell table: function '$function' of $cell $name holds an unknown operator"
        }
        foreach word [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $function] {
            if {$word ni $allowed} {
                error "cell table: function '$function' of $cell $name names '$word', which is neither an input nor a latch state"
            }
        }
    }
}
