# ------------------------------------------------------------------
#  cin.tcl  Input capacitance of the Uskel cells by ngspice
# ------------------------------------------------------------------

# Run from the project root:
#   tclsh char/cin.tcl ?-out FILE? ?-work DIR? CORNER NETLIST...

source [file join [file dirname [file normalize [info script]]] cells.tcl]

namespace eval uskel::cin {
    variable rise_ns      0.5
    variable fall_ns      3.0
    variable stop_ns      5.5
    variable edge_ps      200
    variable bias_step    0.1
    variable ac_hertz     1e6
    variable charge_match 0.05
    variable timeout_s    600
    variable number_pattern {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$}
}

# ---- netlists -----------------------------------------------------

# subcircuits and their ports
proc uskel::cin::scan_netlists {paths} {
    set found {}
    foreach path $paths {
        if {![file isfile $path] || ![file readable $path]} {
            error "netlist $path is missing"
        }
        set channel [open $path r]
        set text [read $channel]
        close $channel

        # continuation lines joined
        set lines {}
        foreach line [split $text \n] {
            if {[regexp {^\s*\+(.*)$} $line -> more] && [llength $lines]} {
                lset lines end "[lindex $lines end] $more"
            } else {
                lappend lines $line
            }
        }
        foreach line $lines {
            set words [regexp -all -inline {\S+} $line]
            if {[string tolower [lindex $words 0]] ne ".subckt"} {
                continue
            }
            set name [lindex $words 1]
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0 || [string tolower $word] eq "params:"} {
                    break
                }
                lappend ports $word
            }
            if {[dict exists $found $name] && $name in [uskel::char::cell_names]} {
                error "subcircuit $name is defined in both [dict get $found $name file] and $path"
            }
            dict set found $name [dict create file [file normalize $path] ports $ports]
        }
    }
    return $found
}

# netlist files of the cells
proc uskel::cin::netlist_files {found cells} {
    set files {}
    foreach cell $cells {
        if {![dict exists $found $cell]} {
            error "no netlist defines .subckt $cell"
        }
        set ports [dict get $found $cell ports]
        set expected [uskel::char::port_names $cell]
        if {[string toupper $ports] ne [string toupper $expected]} {
            error "$cell in [dict get $found $cell file] has ports '$ports', expected '$expected'"
        }
        set path [dict get $found $cell file]
        if {$path ni $files} {
            lappend files $path
        }
    }
    return $files
}

# ---- decks --------------------------------------------------------

proc uskel::cin::deck_head {title corner files} {
    set lines [list \
        "* $title" \
        ".lib cornerMOSlv.lib [dict get $corner mos]" \
        ".lib cornerRES.lib [dict get $corner res]"]
    foreach path $files {
        lappend lines ".include \"$path\""
    }
    lappend lines \
        ".temp [dict get $corner temperature]" \
        "" \
        "vdd vdd 0 [dict get $corner vdd]"
    return $lines
}

# ideal step up and back
proc uskel::cin::step_source {name node from to} {
    variable rise_ns
    variable fall_ns
    variable edge_ps
    set edge [expr {$edge_ps * 1e-3}]
    set points [list \
        0 $from \
        [format %gn $rise_ns] $from [format %gn [expr {$rise_ns + $edge}]] $to \
        [format %gn $fall_ns] $to [format %gn [expr {$fall_ns + $edge}]] $from]
    return "$name $node 0 pwl([join $points])"
}

# charge of each edge through a source
proc uskel::cin::charge_measures {label source {order up}} {
    variable rise_ns
    variable fall_ns
    variable stop_ns
    set start [format %g [expr {$rise_ns * 0.4}]]
    set middle [format %g [expr {$fall_ns - 0.2}]]
    set end [format %g [expr {$stop_ns - 0.1}]]
    set windows [list ${label}_first ${label}_second]
    if {$order eq "down"} {
        set windows [lreverse $windows]
    }
    lassign $windows rise fall
    return [list \
        "meas tran ${label}_first integ i($source) from=${start}n to=${middle}n" \
        "meas tran ${label}_second integ i($source) from=${middle}n to=${end}n" \
        "let ${label}_rise = -$rise" \
        "let ${label}_fall = -$fall" \
        "echo \"result ${label}_rise \$&${label}_rise\"" \
        "echo \"result ${label}_fall \$&${label}_fall\""]
}

proc uskel::cin::buffer_deck {corner files} {
    variable stop_ns
    variable bias_step
    set vdd [format %.4g [dict get $corner vdd]]
    set low [format %.4g [expr {$vdd - $::uskel::char::swing}]]
    set half [format %.4g [expr {$bias_step / 2.0}]]

    set lines [deck_head "Input capacitance of uskel_buf_2" $corner $files]
    lappend lines \
        "" \
        "* bias fixture, held by an ideal follower" \
        "xfix iref vbn_fix vdd 0 uskel_bias" \
        "ifix vdd iref [format %g [expr {$::uskel::char::iref * 1e6}]]u" \
        "bhold vbn_hold 0 v=v(vbn_fix)" \
        "" \
        "* A and A_N stepping in opposite directions" \
        [step_source va1 a1 $low $vdd] \
        [step_source van1 an1 $vdd $low] \
        "x1 a1 an1 y1 yn1 vbn_hold vdd 0 uskel_buf_2" \
        "" \
        "* A alone, A_N at VDD" \
        [step_source va2 a2 $low $vdd] \
        "van2 an2 0 $vdd" \
        "x2 a2 an2 y2 yn2 vbn_hold vdd 0 uskel_buf_2" \
        "" \
        "* A_N alone, A at VDD" \
        "va3 a3 0 $vdd" \
        [step_source van3 an3 $low $vdd] \
        "x3 a3 an3 y3 yn3 vbn_hold vdd 0 uskel_buf_2" \
        "" \
        "* VBN stepping around the fixture level" \
        [step_source vstep step -$half $half] \
        "bstep vbn_drive 0 v=v(vbn_fix)+v(step)" \
        "vvbn vbn4 vbn_drive 0" \
        "va4 a4 0 $vdd" \
        "van4 an4 0 $low" \
        "x4 a4 an4 y4 yn4 vbn4 vdd 0 uskel_buf_2" \
        "" \
        ".control" \
        "tran 1p ${stop_ns}n" \
        "meas tran vbn_fixture find v(vbn_fix) at=0.1n" \
        "echo \"result vbn_fixture \$&vbn_fixture\""
    lappend lines \
        {*}[charge_measures a_pair va1] \
        {*}[charge_measures a_n_pair van1 down] \
        {*}[charge_measures a_alone va2] \
        {*}[charge_measures a_n_alone van3] \
        {*}[charge_measures vbn vvbn] \
        ".endc" \
        ".end" ""
    return [join $lines \n]
}

proc uskel::cin::bias_deck {corner files} {
    variable ac_hertz
    set lines [deck_head "Input capacitance of uskel_bias" $corner $files]
    lappend lines \
        "" \
        "ifix vdd iref dc [format %g [expr {$::uskel::char::iref * 1e6}]]u ac 1" \
        "xbias iref vbn vdd 0 uskel_bias" \
        "" \
        ".control" \
        "op" \
        "let iref_level = v(iref)" \
        "echo \"result iref_level \$&iref_level\"" \
        "ac lin 1 $ac_hertz $ac_hertz" \
        "let iref_farad = imag(1/v(iref))/(2*pi*frequency)" \
        "echo \"result iref_farad \$&iref_farad\"" \
        ".endc" \
        ".end" ""
    return [join $lines \n]
}

# ---- ngspice ------------------------------------------------------

# one batch run in a fresh folder
proc uskel::cin::run_deck {folder name text {files {}}} {
    variable timeout_s
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set init [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file readable $init]} {
        error "the kit's .spiceinit is missing at $init"
    }
    if {[auto_execok ngspice] eq "" || [auto_execok timeout] eq ""} {
        error "ngspice or timeout is not on PATH"
    }

    file delete -force $folder
    file mkdir $folder
    file copy $init [file join $folder .spiceinit]
    set channel [open [file join $folder .spiceinit] a]
    puts $channel "set num_threads=1"
    puts $channel "set rndseed=1"
    close $channel
    uskel::char::write_file [file join $folder $name.sp] $text
    dict for {file content} $files {
        uskel::char::write_file [file join $folder $file] $content
    }

    set env(PDK) ihp-sg13g2
    set log [file join $folder $name.log]
    set here [pwd]
    cd $folder
    set failed [catch {exec timeout $timeout_s ngspice -b $name.sp >& $name.log} message]
    cd $here
    set channel [open $log r]
    set output [read $channel]
    close $channel
    if {$failed} {
        error "ngspice failed on [file join $folder $name.sp] ($message), see $log"
    }
    return $output
}

# 'result NAME VALUE' lines
proc uskel::cin::parse_results {output names} {
    variable number_pattern
    set results {}
    foreach line [split $output \n] {
        if {![regexp {^result\s+(\S+)\s*(.*)$} $line -> name value]} {
            continue
        }
        set value [string trim $value]
        if {[dict exists $results $name]} {
            error "ngspice printed $name twice"
        }
        if {![regexp $number_pattern $value] || abs($value) > 1e300} {
            error "ngspice printed '$value' for $name"
        }
        dict set results $name $value
    }
    foreach name $names {
        if {![dict exists $results $name]} {
            error "ngspice printed no $name"
        }
    }
    return $results
}

# capacitance from the edge charges, fF
proc uskel::cin::charge_capacitance {label rise fall step} {
    variable charge_match
    if {$step <= 0} {
        error "$label: step $step V is not positive"
    }
    if {$rise <= 0 || $fall >= 0} {
        error "$label: charges $rise C and $fall C do not follow the step"
    }
    set mean [expr {($rise - $fall) / 2.0}]
    if {abs($rise + $fall) > $charge_match * $mean} {
        error "$label: rising charge $rise C and falling charge $fall C differ by more than [expr {$charge_match * 100}]%"
    }
    return [expr {$mean / $step * 1e15}]
}

proc uskel::cin::check_level {label value vdd} {
    if {$value <= 0 || $value >= $vdd} {
        error "$label settles at $value V, outside the $vdd V supply"
    }
    return $value
}

# capacitance from an admittance, fF
proc uskel::cin::admittance_capacitance {label farad} {
    if {$farad <= 0} {
        error "$label: admittance gives $farad F"
    }
    return [expr {$farad * 1e15}]
}

# ---- measurement --------------------------------------------------

proc uskel::cin::measure {corner_name netlists work} {
    variable bias_step
    set corner [uskel::char::corner $corner_name]
    set found [scan_netlists $netlists]
    set swing $::uskel::char::swing
    set vdd [dict get $corner vdd]

    # uskel_buf_2 pins
    set files [netlist_files $found {uskel_buf_2 uskel_bias}]
    set output [run_deck [file join $work uskel_buf_2] cin_uskel_buf_2 [buffer_deck $corner $files]]
    set names {vbn_fixture}
    foreach label {a_pair a_n_pair a_alone a_n_alone vbn} {
        lappend names ${label}_rise ${label}_fall
    }
    set buffer [parse_results $output $names]
    set vbn_level [check_level "fixture VBN" [dict get $buffer vbn_fixture] $vdd]
    set caps {}
    foreach {label step} [list a_pair $swing a_n_pair $swing a_alone $swing a_n_alone $swing vbn $bias_step] {
        dict set caps $label [charge_capacitance $label \
            [dict get $buffer ${label}_rise] [dict get $buffer ${label}_fall] $step]
    }

    # IREF of uskel_bias
    set files [netlist_files $found {uskel_bias}]
    set output [run_deck [file join $work uskel_bias] cin_uskel_bias [bias_deck $corner $files]]
    set bias [parse_results $output {iref_level iref_farad}]
    set iref_level [check_level IREF [dict get $bias iref_level] $vdd]
    set iref_cap [admittance_capacitance IREF [dict get $bias iref_farad]]

    return [dict create \
        corner $corner vbn_fixture $vbn_level iref_level $iref_level \
        values [list \
            uskel_buf_2 A   [dict get $caps a_pair] \
            uskel_buf_2 A_N [dict get $caps a_n_pair] \
            uskel_buf_2 VBN [dict get $caps vbn] \
            uskel_bias  IREF $iref_cap] \
        alone [list A [dict get $caps a_alone] A_N [dict get $caps a_n_alone]]]
}

proc uskel::cin::file_text {corner_name measured command} {
    variable bias_step
    variable ac_hertz
    set corner [dict get $measured corner]
    set vdd [dict get $corner vdd]
    set low [expr {$vdd - $::uskel::char::swing}]
    set iref_ua [expr {$::uskel::char::iref * 1e6}]
    set alone [dict get $measured alone]

    set lines [list \
        "# Written by $command" \
        [format "# Input capacitance in fF at corner %s (%s, %s, VDD %.2f V, %s C), ngspice on one thread." \
            $corner_name [dict get $corner mos] [dict get $corner res] $vdd [dict get $corner temperature]] \
        [format "# A, A_N: charge over a %.2f V to %.2f V step, the other pin of the pair stepping the opposite way," $low $vdd] \
        [format "# mean of both edges, VBN held at the level of uskel_bias fed with %g uA (%.4f V)." \
            $iref_ua [dict get $measured vbn_fixture]] \
        [format "# VBN: charge over a %g V step centred on that level, with A at VDD and A_N low." $bias_step] \
        [format "# IREF: imaginary part of the pin admittance at %g MHz, uskel_bias at %g uA (IREF at %.4f V)." \
            [expr {$ac_hertz / 1e6}] $iref_ua [dict get $measured iref_level]] \
        [format "# For comparison, the other pin held at VDD: A %.3f, A_N %.3f." \
            [dict get $alone A] [dict get $alone A_N]]]
    foreach {cell pin value} [dict get $measured values] {
        lappend lines [format "%-12s %-5s %.3f" $cell $pin $value]
    }
    return "[join $lines \n]\n"
}

# ---- command line -------------------------------------------------

proc uskel::cin::main {arguments} {
    set out ""
    set work ""
    set rest {}
    for {set index 0} {$index < [llength $arguments]} {incr index} {
        set word [lindex $arguments $index]
        switch -- $word {
            -out - -work {
                if {$index + 1 >= [llength $arguments]} {
                    error "$word needs a value"
                }
                set value [lindex $arguments [incr index]]
                if {$word eq "-out"} { set out $value } else { set work $value }
            }
            default {
                if {[string index $word 0] eq "-"} {
                    error "unknown option '$word'"
                }
                lappend rest $word
            }
        }
    }
    if {[llength $rest] < 2} {
        error "usage: tclsh char/cin.tcl ?-out FILE? ?-work DIR? CORNER NETLIST..."
    }
    set netlists [lassign $rest corner_name]
    uskel::char::corner $corner_name
    if {$out eq ""} {
        set out [file join build char cin_$corner_name.txt]
    }
    if {$work eq ""} {
        set work [file join build char spice_$corner_name]
    }

    set measured [measure $corner_name $netlists [file normalize $work]]
    set command [join [concat tclsh char/cin.tcl $arguments]]
    uskel::char::write_file $out [file_text $corner_name $measured $command]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {uskel::cin::main $argv} message]} {
        puts stderr "cin.tcl: $message"
        exit 1
    }
}
