# ------------------------------------------------------------------
#  liberty.tcl  Liberty writer for the Uskel cells
# ------------------------------------------------------------------

# Run from the project root:
#   tclsh char/liberty.tcl ?-lef DIR? ?-size DIR? ?-cin FILE? CORNER OUT.lib

source [file join [file dirname [file normalize [info script]]] cells.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] tcl record.tcl]

namespace eval uskel::liberty {
    variable max_transition_ps 500
    variable number_pattern {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$}
}

# ---- numbers ------------------------------------------------------

proc uskel::liberty::number {value} {
    if {$value != 0 && abs($value) < 1e-3} {
        return [format %.6g $value]
    }
    set text [format %.6f $value]
    return [string trimright [string trimright $text 0] .]
}

# CML thresholds, % of VDD
proc uskel::liberty::thresholds {vdd swing} {
    set slew_low  $::uskel::char::slew_low
    set slew_high $::uskel::char::slew_high
    if {![string is double -strict $swing] || $swing <= 0} {
        error "swing '$swing' is not a positive number"
    }
    if {![string is double -strict $vdd] || $vdd <= $swing} {
        error "VDD '$vdd' does not hold a $swing V swing"
    }
    set low [expr {$vdd - $swing}]
    return [dict create \
        middle [expr {100.0 * ($low + 0.5 * $swing) / $vdd}] \
        lower  [expr {100.0 * ($low + $slew_low * $swing) / $vdd}] \
        upper  [expr {100.0 * ($low + $slew_high * $swing) / $vdd}]]
}

# ---- LEF ----------------------------------------------------------

# macro size
proc uskel::liberty::read_lef {path cell} {
    if {![file isfile $path] || ![file readable $path]} {
        error "LEF $path of $cell is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set macro ""
    set size {}
    set count 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        set key [lindex $words 0]
        if {$macro eq ""} {
            if {$key eq "MACRO"} {
                set macro [lindex $words 1]
                incr count
            }
            continue
        }
        switch -- $key {
            SIZE {
                if {![regexp {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $line -> width height]
                    || ![string is double -strict $width] || ![string is double -strict $height]
                    || $width <= 0 || $height <= 0} {
                    error "$path: unreadable SIZE line '[string trim $line]'"
                }
                set size [list $width $height]
            }
            END {
                if {[lindex $words 1] eq $macro} {
                    if {$macro ne $cell} {
                        error "$path: holds MACRO $macro, expected $cell"
                    }
                    set macro ""
                }
            }
        }
    }

    if {$count == 0} {
        error "$path: no MACRO $cell"
    }
    if {$count > 1} {
        error "$path: more than one MACRO"
    }
    if {$macro ne ""} {
        error "$path: MACRO $cell is not closed"
    }
    if {[llength $size] != 2} {
        error "$path: MACRO $cell has no SIZE"
    }
    return [dict create width [lindex $size 0] height [lindex $size 1]]
}

# ---- sizing records -----------------------------------------------

# swing of the sized cells
proc uskel::liberty::record_swing {folder} {
    set swings {}
    foreach cell [uskel::library::sized_cells] {
        set path [file join $folder $cell.dict]
        set record [uskel::record::require [uskel::record::read $path] swing $path]
        dict set swings $cell [dict get $record swing]
    }
    set values [lsort -unique -real [dict values $swings]]
    if {[llength $values] != 1} {
        error "the sizing records hold different swings: $swings"
    }
    return [lindex $values 0]
}

# ---- input capacitance --------------------------------------------

# measured pin capacitances, fF
proc uskel::liberty::read_cin {path} {
    variable number_pattern
    if {![file isfile $path] || ![file readable $path]} {
        error "capacitance file $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set measured [uskel::char::measured_pins]
    set cin {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set where "$path:$number"
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3} {
            error "$where: expected 'CELL PIN CAP_FF', got '$line'"
        }
        lassign $fields cell pin value
        if {$cell ni [uskel::char::cell_names]} {
            error "$where: unknown cell '$cell'"
        }
        if {[list $cell $pin] ni $measured} {
            error "$where: '$pin' is not a measured input of $cell"
        }
        if {![regexp $number_pattern $value] || $value > 1e300} {
            error "$where: capacitance '$value' is not a number"
        }
        if {$value <= 0} {
            error "$where: capacitance $value fF of $cell $pin is not positive"
        }
        if {[dict exists $cin $cell $pin]} {
            error "$where: $cell $pin appears twice"
        }
        dict set cin $cell $pin $value
    }

    foreach entry $measured {
        lassign $entry cell pin
        if {![dict exists $cin $cell $pin]} {
            error "$path: no capacitance for $cell $pin"
        }
    }
    return $cin
}

# ---- Liberty text -------------------------------------------------

proc uskel::liberty::pin_group {cell pin cin {latch {}}} {
    lassign $pin name direction role function
    set lines [list \
        "    pin ($name) \{" \
        "      direction : $direction ;" \
        "      related_power_pin : VDD ;" \
        "      related_ground_pin : VSS ;"]
    if {[dict exists $latch enable] && [dict get $latch enable] eq $name} {
        lappend lines "      clock : true ;"
    }
    if {$direction eq "input"} {
        # A filler's VBN gets no capacitance, because it is bare Metal2
        # with no gate on it.
        if {$role eq "rail"} {
            set cap 0
        } else {
            set cap [number [dict get $cin $cell $name]]
        }
        lappend lines \
            "      capacitance : $cap ;" \
            "      rise_capacitance : $cap ;" \
            "      fall_capacitance : $cap ;"
    }
    if {$function ne ""} {
        lappend lines "      function : \"$function\" ;"
    }
    lappend lines "    \}"
    return $lines
}

proc uskel::liberty::latch_group {latch} {
    return [list \
        "    latch ([dict get $latch state], [dict get $latch state_n]) \{" \
        "      enable : \"[dict get $latch enable]\" ;" \
        "      data_in : \"[dict get $latch data_in]\" ;" \
        "    \}"]
}

proc uskel::liberty::cell_group {cell lef cin} {
    uskel::char::check_functions $cell
    set latch [uskel::char::latch $cell]
    set area [expr {[dict get $lef width] * [dict get $lef height]}]
    set lines [list "  cell ($cell) \{" "    area : [number $area] ;"]
    switch -- [uskel::char::cell_kind $cell] {
        bias {
            lappend lines "    dont_touch : true ;" "    dont_use : true ;"
        }
        filler {
            lappend lines "    dont_touch : true ;" "    dont_use : true ;" "    is_filler_cell : true ;"
        }
    }
    lappend lines \
        "    pg_pin (VDD) \{" \
        "      pg_type : primary_power ;" \
        "      voltage_name : VDD ;" \
        "    \}" \
        "    pg_pin (VSS) \{" \
        "      pg_type : primary_ground ;" \
        "      voltage_name : VSS ;" \
        "    \}"
    foreach pin [uskel::char::pins $cell] {
        if {[lindex $pin 2] in {power ground}} {
            continue
        }
        lappend lines {*}[pin_group $cell $pin $cin $latch]
    }
    if {[dict size $latch]} {
        lappend lines {*}[latch_group $latch]
    }
    lappend lines "  \}"
    return $lines
}

proc uskel::liberty::library_text {corner_name lefs cin swing command sources} {
    variable max_transition_ps
    set corner [uskel::char::corner $corner_name]
    set library [dict get $corner library]
    set vdd [dict get $corner vdd]
    set temperature [dict get $corner temperature]
    set process [dict get $corner process]
    set levels [thresholds $vdd $swing]
    set middle [number [dict get $levels middle]]
    set lower [number [dict get $levels lower]]
    set upper [number [dict get $levels upper]]
    set conditions [string range $library [string length uskel_] end]

    set lines [list \
        "/* Written by $command" \
        "   from $sources." \
        "   Corner $corner_name: [dict get $corner mos], [dict get $corner res], VDD [format %.2f $vdd] V, $temperature C." \
        "   No timing or power tables yet: the cells have not been characterised," \
        "   so this library carries areas, pins, functions, latch groups and input" \
        "   capacitances only. */" \
        "" \
        "library ($library) \{" \
        "  delay_model : table_lookup ;" \
        "  technology (cmos) ;" \
        "" \
        "  time_unit : \"1ps\" ;" \
        "  voltage_unit : \"1V\" ;" \
        "  current_unit : \"1uA\" ;" \
        "  pulling_resistance_unit : \"1kohm\" ;" \
        "  leakage_power_unit : \"1nW\" ;" \
        "  capacitive_load_unit (1, ff) ;" \
        "" \
        "  nom_process : $process ;" \
        "  nom_voltage : [number $vdd] ;" \
        "  nom_temperature : $temperature ;" \
        "  operating_conditions ($conditions) \{" \
        "    process : $process ;" \
        "    voltage : [number $vdd] ;" \
        "    temperature : $temperature ;" \
        "  \}" \
        "  default_operating_conditions : $conditions ;" \
        "  voltage_map (VDD, [number $vdd]) ;" \
        "  voltage_map (VSS, 0) ;" \
        "" \
        "  /* CML levels: midpoint and 20% / 80% points of the [number $swing] V swing below VDD */" \
        "  input_threshold_pct_rise : $middle ;" \
        "  input_threshold_pct_fall : $middle ;" \
        "  output_threshold_pct_rise : $middle ;" \
        "  output_threshold_pct_fall : $middle ;" \
        "  slew_lower_threshold_pct_rise : $lower ;" \
        "  slew_lower_threshold_pct_fall : $lower ;" \
        "  slew_upper_threshold_pct_rise : $upper ;" \
        "  slew_upper_threshold_pct_fall : $upper ;" \
        "  slew_derate_from_library : 1 ;" \
        "" \
        "  default_max_transition : $max_transition_ps ;" \
        "  default_fanout_load : 1 ;" \
        "  default_input_pin_cap : 0 ;" \
        "  default_output_pin_cap : 0 ;" \
        "  default_inout_pin_cap : 0 ;" \
        "  default_cell_leakage_power : 0 ;" \
        "  default_leakage_power_density : 0 ;" \
        ""]
    foreach cell [uskel::char::cell_names] {
        lappend lines {*}[cell_group $cell [dict get $lefs $cell] $cin] ""
    }
    lappend lines "\}"
    return "[join $lines \n]\n"
}

# ---- command line -------------------------------------------------

proc uskel::liberty::main {arguments} {
    set folders [dict create -lef [file join build lef] -size [file join build size]]
    set cin_file ""
    set rest {}
    for {set index 0} {$index < [llength $arguments]} {incr index} {
        set word [lindex $arguments $index]
        switch -- $word {
            -lef - -size - -cin {
                if {$index + 1 >= [llength $arguments]} {
                    error "$word needs a value"
                }
                set value [lindex $arguments [incr index]]
                if {$word eq "-cin"} { set cin_file $value } else { dict set folders $word $value }
            }
            default {
                if {[string index $word 0] eq "-"} {
                    error "unknown option '$word'"
                }
                lappend rest $word
            }
        }
    }
    if {[llength $rest] != 2} {
        error "usage: tclsh char/liberty.tcl ?-lef DIR? ?-size DIR? ?-cin FILE? CORNER OUT.lib"
    }
    lassign $rest corner_name out
    uskel::char::corner $corner_name
    if {$cin_file eq ""} {
        set cin_file [file join build char cin_$corner_name.txt]
    }
    set lef_folder [dict get $folders -lef]
    set size_folder [dict get $folders -size]

    # LEF, capacitances and swing
    set lefs {}
    foreach cell [uskel::char::cell_names] {
        dict set lefs $cell [read_lef [file join $lef_folder $cell.lef] $cell]
    }
    set cin [read_cin $cin_file]
    set swing [record_swing $size_folder]

    set command [join [concat tclsh char/liberty.tcl $arguments]]
    set sources "[file join $lef_folder *.lef], [file join $size_folder *.dict] and $cin_file"
    uskel::char::write_file $out [library_text $corner_name $lefs $cin $swing $command $sources]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {uskel::liberty::main $argv} message]} {
        puts stderr "liberty.tcl: $message"
        exit 1
    }
}
