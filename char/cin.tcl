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

    # Counts that end a run: ngspice's own iteration limits (its
    # defaults) and accepted time points of the transient.
    variable iterations   {itl1 100 itl2 50 itl4 10}
    variable step_limit   20000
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

# ---- measurement cases --------------------------------------------

# signal input pairs {PIN PIN_N} in port order
proc uskel::cin::signal_pairs {cell} {
    set inputs {}
    foreach pin [uskel::char::pins $cell] {
        lassign $pin name direction role
        if {$direction eq "input" && $role eq "signal"} {
            lappend inputs $name
        }
    }
    set pairs {}
    foreach name $inputs {
        if {[string match *_N $name]} {
            if {[string range $name 0 end-2] ni $inputs} {
                error "$cell input $name has no true pin"
            }
            continue
        }
        if {"${name}_N" ni $inputs} {
            error "$cell input $name has no complement ${name}_N"
        }
        lappend pairs [list $name ${name}_N]
    }
    if {[llength $pairs] == 0} {
        error "$cell has no signal input pair"
    }
    return $pairs
}

# every combination of logic levels on the given pairs, as dicts
proc uskel::cin::side_states {pairs} {
    set states [list {}]
    foreach pair $pairs {
        set name [lindex $pair 0]
        set next {}
        foreach state $states {
            foreach level {1 0} {
                lappend next [dict merge $state [dict create $name $level]]
            }
        }
        set states $next
    }
    return $states
}

# One case per input pair and side state, and one for VBN with every
# pair at 1. Each case is {step PAIR side STATE}, PAIR empty for VBN.
proc uskel::cin::cases {cell} {
    set pairs [signal_pairs $cell]
    set cases {}
    foreach pair $pairs {
        set others [lsearch -all -inline -exact -not $pairs $pair]
        foreach state [side_states $others] {
            lappend cases [dict create step $pair side $state]
        }
    }
    set high {}
    foreach pair $pairs {
        dict set high [lindex $pair 0] 1
    }
    lappend cases [dict create step {} side $high]
    return $cases
}

# logic level of every signal input at time zero
proc uskel::cin::start_levels {cell case} {
    set levels {}
    set step [dict get $case step]
    foreach pair [signal_pairs $cell] {
        lassign $pair name complement
        if {$pair eq $step} {
            set level 0
        } else {
            set level [dict get $case side $name]
        }
        dict set levels $name $level
        dict set levels $complement [expr {!$level}]
    }
    return $levels
}

# A latch starts in the state its data input holds at time zero, so
# that an enable edge never flips it and both edges carry one charge.
proc uskel::cin::latch_start {cell case} {
    set latch [uskel::char::latch $cell]
    if {[dict size $latch] == 0} {
        return {}
    }
    set state [dict get [start_levels $cell $case] [dict get $latch data_in]]
    set start {}
    foreach pin [uskel::char::pins $cell] {
        lassign $pin name direction role function
        if {$function eq [dict get $latch state]} {
            dict set start $name $state
        } elseif {$function eq [dict get $latch state_n]} {
            dict set start $name [expr {!$state}]
        }
    }
    return $start
}

proc uskel::cin::case_label {cell case} {
    set step [dict get $case step]
    if {$step eq ""} {
        return VBN
    }
    set side [lmap {name level} [dict get $case side] {string cat $name = $level}]
    if {[llength $side] == 0} {
        return "[join $step { and }] stepping"
    }
    return "[join $step { and }] stepping, [join $side]"
}

# ---- decks --------------------------------------------------------

proc uskel::cin::deck_head {title corner files} {
    variable iterations
    set lines [list \
        "* $title" \
        ".lib cornerMOSlv.lib [dict get $corner mos]" \
        ".lib cornerRES.lib [dict get $corner res]" \
        ".option [join [lmap {name count} $iterations {string cat $name = $count}]]"]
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

# One instance per case, each with its own sources. Charges are read
# from vp<N> and vn<N> (the stepping pair) or vb<N> (VBN).
# A transient held to step_limit points. ngspice reports the stop at
# the last point even when the run ends there, so the stop is set one
# point past the limit.
proc uskel::cin::transient {analysis} {
    variable step_limit
    return [list "stop after [expr {$step_limit + 1}]" $analysis]
}

proc uskel::cin::cell_deck {cell corner files cases} {
    variable stop_ns
    variable bias_step
    set vdd [format %.4g [dict get $corner vdd]]
    set low [format %.4g [expr {$vdd - $::uskel::char::swing}]]
    set half [format %.4g [expr {$bias_step / 2.0}]]
    set ports [uskel::char::port_names $cell]
    set roles {}
    foreach pin [uskel::char::pins $cell] {
        dict set roles [lindex $pin 0] [lindex $pin 2]
    }

    set lines [deck_head "Input capacitance of $cell" $corner $files]
    lappend lines \
        "" \
        "* bias fixture, held by an ideal follower" \
        "xfix iref vbn_fix vdd 0 uskel_bias" \
        "ifix vdd iref [format %g [expr {$::uskel::char::iref * 1e6}]]u" \
        "bhold vbn_hold 0 v=v(vbn_fix)"
    set measures {}
    set index 0
    foreach case $cases {
        incr index
        lappend lines "" "* [case_label $cell $case]"
        set step [dict get $case step]
        set nodes {}
        foreach port $ports {
            set node [string tolower $port]_$index
            switch -- [dict get $roles $port] {
                power   { set node vdd }
                ground  { set node 0 }
                bias {
                    if {$step ne ""} {
                        set node vbn_hold
                    }
                }
            }
            dict set nodes $port $node
        }

        # inputs
        if {$step eq ""} {
            lappend lines \
                [step_source vstep$index step_$index -$half $half] \
                "bstep$index drive_$index 0 v=v(vbn_fix)+v(step_$index)" \
                "vb$index [dict get $nodes VBN] drive_$index 0"
            lappend measures {*}[charge_measures c$index vb$index]
        } else {
            lassign $step name complement
            lappend lines \
                [step_source vp$index [dict get $nodes $name] $low $vdd] \
                [step_source vn$index [dict get $nodes $complement] $vdd $low]
            lappend measures \
                {*}[charge_measures c${index}_p vp$index] \
                {*}[charge_measures c${index}_n vn$index down]
        }
        dict for {name level} [dict get $case side] {
            lassign [list $low $vdd] true complement
            if {$level} {
                lassign [list $vdd $low] true complement
            }
            lappend lines \
                "vh${index}_[string tolower $name] [dict get $nodes $name] 0 $true" \
                "vh${index}_[string tolower $name]_n [dict get $nodes ${name}_N] 0 $complement"
        }

        # instance and latch state
        lappend lines "x$index [join [lmap port $ports {dict get $nodes $port}]] $cell"
        set start [latch_start $cell $case]
        if {[dict size $start]} {
            set settings {}
            dict for {name level} $start {
                lappend settings "v([dict get $nodes $name])=[expr {$level ? $vdd : $low}]"
            }
            lappend lines ".ic [join $settings]"
        }
    }

    lappend lines \
        "" \
        ".control" \
        {*}[transient "tran 1p ${stop_ns}n"] \
        "meas tran vbn_fixture find v(vbn_fix) at=0.1n" \
        "echo \"result vbn_fixture \$&vbn_fixture\"" \
        {*}$measures \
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

# One batch run in a fresh folder. ngspice ends on its own counts, and
# a run that reaches one fails here.
proc uskel::cin::run_deck {folder name text {files {}}} {
    variable iterations
    variable step_limit
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set init [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file readable $init]} {
        error "the kit's .spiceinit is missing at $init"
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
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
    set failed [catch {exec ngspice -b $name.sp >& $name.log} message]
    cd $here
    set channel [open $log r]
    set output [read $channel]
    close $channel
    foreach line [split $output \n] {
        if {[regexp -nocase {condition met: stop} $line]} {
            error "the transient of [file join $folder $name.sp] needs more than\
                $step_limit time points (step_limit), see $log"
        }
        if {[regexp -nocase {iteration limit|no convergence|timestep too small} $line]} {
            set limits [join [lmap {key count} $iterations {string cat "$key $count"}] ", "]
            error "ngspice reached its iteration limits ($limits) on\
                [file join $folder $name.sp]: \"[string trim $line]\", see $log"
        }
    }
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

# the larger of two capacitances
proc uskel::cin::larger {first second} {
    return [expr {max($first, $second)}]
}

# pin, measure label and step voltage of each charge a case reads
proc uskel::cin::case_charges {case index} {
    variable bias_step
    set swing $::uskel::char::swing
    set step [dict get $case step]
    if {$step eq ""} {
        return [list VBN c$index $bias_step]
    }
    lassign $step name complement
    return [list $name c${index}_p $swing $complement c${index}_n $swing]
}

# pin capacitances of one logic cell, the larger over its side states
proc uskel::cin::measure_cell {cell corner found work} {
    set vdd [dict get $corner vdd]
    set cases [cases $cell]
    set files [netlist_files $found [list $cell uskel_bias]]
    set output [run_deck [file join $work $cell] cin_$cell [cell_deck $cell $corner $files $cases]]

    set names {vbn_fixture}
    set index 0
    foreach case $cases {
        incr index
        foreach {pin label size} [case_charges $case $index] {
            lappend names ${label}_rise ${label}_fall
        }
    }
    set results [parse_results $output $names]
    set vbn_level [check_level "$cell fixture VBN" [dict get $results vbn_fixture] $vdd]

    set caps {}
    set sides {}
    set index 0
    foreach case $cases {
        incr index
        set step [dict get $case step]
        foreach {pin label size} [case_charges $case $index] {
            set value [charge_capacitance "$cell $pin" \
                [dict get $results ${label}_rise] [dict get $results ${label}_fall] $size]
            if {$step ne "" && [dict size [dict get $case side]]} {
                dict lappend sides $pin [list [dict get $case side] $value]
            }
            if {[dict exists $caps $pin]} {
                set value [larger [dict get $caps $pin] $value]
            }
            dict set caps $pin $value
        }
    }
    return [dict create caps $caps sides $sides vbn_fixture $vbn_level]
}

# Table order of the measured pins, each with its figure. A pin of the
# table without a figure, or a figure for no such pin, fails.
proc uskel::cin::listed_values {values} {
    set measured [uskel::char::measured_pins]
    dict for {cell pins} $values {
        foreach pin [dict keys $pins] {
            if {[list $cell $pin] ni $measured} {
                error "$cell $pin was measured but is not a measured input"
            }
        }
    }
    set listed {}
    foreach entry $measured {
        lassign $entry cell pin
        if {![dict exists $values $cell $pin]} {
            error "no measurement of $cell $pin"
        }
        lappend listed $cell $pin [dict get $values $cell $pin]
    }
    return $listed
}

proc uskel::cin::measure {corner_name netlists work} {
    set corner [uskel::char::corner $corner_name]
    set found [scan_netlists $netlists]
    set vdd [dict get $corner vdd]

    # every netlist found before the first run
    set logic {}
    foreach cell [uskel::char::cell_names] {
        if {[uskel::char::cell_kind $cell] eq "logic"} {
            lappend logic $cell
        }
    }
    netlist_files $found [concat $logic uskel_bias]

    # logic cells
    set values {}
    set sides {}
    set vbn_levels {}
    foreach cell $logic {
        set measured [measure_cell $cell $corner $found $work]
        dict for {pin value} [dict get $measured caps] {
            dict set values $cell $pin $value
        }
        dict set sides $cell [dict get $measured sides]
        lappend vbn_levels [dict get $measured vbn_fixture]
    }

    # IREF of uskel_bias
    set files [netlist_files $found {uskel_bias}]
    set output [run_deck [file join $work uskel_bias] cin_uskel_bias [bias_deck $corner $files]]
    set bias [parse_results $output {iref_level iref_farad}]
    set iref_level [check_level IREF [dict get $bias iref_level] $vdd]
    dict set values uskel_bias IREF [admittance_capacitance IREF [dict get $bias iref_farad]]

    return [dict create \
        corner $corner vbn_fixture [lindex $vbn_levels 0] iref_level $iref_level \
        values [listed_values $values] sides $sides]
}

proc uskel::cin::file_text {corner_name measured command} {
    variable bias_step
    variable ac_hertz
    set corner [dict get $measured corner]
    set vdd [dict get $corner vdd]
    set low [expr {$vdd - $::uskel::char::swing}]
    set iref_ua [expr {$::uskel::char::iref * 1e6}]

    set lines [list \
        "# Written by $command" \
        [format "# Input capacitance in fF at corner %s (%s, %s, VDD %.2f V, %s C), ngspice on one thread." \
            $corner_name [dict get $corner mos] [dict get $corner res] $vdd [dict get $corner temperature]] \
        [format "# Signal pins: charge over a %.2f V to %.2f V step, the complement pin stepping the opposite way," $low $vdd] \
        [format "# mean of both edges, VBN held at the level of uskel_bias fed with %g uA (%.4f V)." \
            $iref_ua [dict get $measured vbn_fixture]] \
        "# A two-pair cell gives the larger figure over both levels of its other pair, listed below." \
        [format "# VBN: charge over a %g V step centred on that level, with every input pair at 1." $bias_step] \
        [format "# IREF: imaginary part of the pin admittance at %g MHz, uskel_bias at %g uA (IREF at %.4f V)." \
            [expr {$ac_hertz / 1e6}] $iref_ua [dict get $measured iref_level]]]
    dict for {cell pins} [dict get $measured sides] {
        dict for {pin entries} $pins {
            set words {}
            foreach entry $entries {
                lassign $entry side value
                set state [join [lmap {name level} $side {string cat $name = $level}]]
                lappend words [format "%.3f at %s" $value $state]
            }
            lappend lines [format "#   %-12s %-5s %s" $cell $pin [join $words ", "]]
        }
    }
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
