# ------------------------------------------------------------------
#  test_cdl.tcl  Tests of the circuit descriptions and CDL writer
# ------------------------------------------------------------------

package require tcltest
::tcltest::configure -verbose e

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl template.tcl]
source [file join $root tcl circuit.tcl]
source [file join $root tcl views.tcl]
source [file join $root tcl record.tcl]

# Fixed record, so the test needs no simulator. The tail is four copies
# of the 2.4 um reference; the pair's 6.3 um rounds up to eight fingers
# of 0.79 um.
set record {iss 200e-6 swing 0.4 fanout 4 ltail 1.0 levels 1 wtail 9.605
            wpair 6.3 lpair 0.13 rl 2000.0 rppd_w 1.0 rppd_l 7.47
            iref 50e-6 wref 2.4 lref 1.0}

proc lines_of {text} {
    set result {}
    foreach line [split $text \n] {
        if {$line ne "" && ![string match {\**} $line]} { lappend result $line }
    }
    return $result
}

# ---- buffer -------------------------------------------------------

::tcltest::test buffer-1 {buffer netlist holds five devices on the right nets} -body {
    lines_of [uskel::views::cdl_text [uskel::circuit::uskel_buf_2 $record] test]
} -result [list \
    ".SUBCKT uskel_buf_2 A A_N Y Y_N VBN VDD VSS" \
    "XMT TAIL VBN VSS VSS sg13_lv_nmos w=9.6u l=1u ng=4" \
    "XMSW1 Y_N A TAIL VSS sg13_lv_nmos w=6.32u l=0.13u ng=8" \
    "XMSW2 Y A_N TAIL VSS sg13_lv_nmos w=6.32u l=0.13u ng=8" \
    "XRL1 VDD Y VDD rppd w=1u l=7.47u" \
    "XRL2 VDD Y_N VDD rppd w=1u l=7.47u" \
    ".ENDS uskel_buf_2"]

::tcltest::test buffer-2 {true input switches the complement output} -body {
    set devices [dict get [uskel::circuit::uskel_buf_2 $record] devices]
    set switch [lsearch -inline -index 0 $devices MSW1]
    lrange [lindex $switch 2] 0 1
} -result {Y_N A}

::tcltest::test buffer-3 {tail is iss / iref copies of the reference finger} -body {
    set shape [dict get [uskel::circuit::uskel_buf_2 $record] shape]
    list [dict get $shape tail_fingers] [dict get $shape tail_finger_w]
} -result {4 2.4}

# ---- bias ---------------------------------------------------------

::tcltest::test bias-1 {reference is one tail finger for a ratio of 4} -body {
    set devices [dict get [uskel::circuit::uskel_bias $record] devices]
    lindex [lsearch -inline -index 0 $devices MREF] 3
} -result {w 2.4 l 1.0 ng 1}

::tcltest::test bias-2 {reference over 5 um splits into two fingers} -body {
    set shape [dict get [uskel::circuit::uskel_bias [dict replace $record wref 5.01]] shape]
    list [dict get $shape ref_fingers] [dict get $shape ref_finger_w]
} -result {2 2.51}

::tcltest::test bias-3 {mirror ratio off a whole number is refused} -body {
    uskel::circuit::uskel_bias [dict replace $record iss 210e-6]
} -returnCodes error -match glob -result {*not a whole number*}

::tcltest::test bias-4 {an odd tail finger count is refused} -body {
    uskel::circuit::uskel_buf_2 [dict replace $record iss 150e-6]
} -returnCodes error -match glob -result {*odd number*}

# ---- shared tail --------------------------------------------------

set one {levels 1 wtail 27.7 wref 6.9 lref 1.0 stack_margin_ss_120 0.0}
set two {levels 2 wtail 30.1 wref 7.5 lref 1.0 stack_margin_ss_120 0.0}

::tcltest::test tail-1 {wider two-level tail replaces the one-level tail} -body {
    set tail [uskel::circuit::shared_tail $one $two]
    list [dict get $tail wtail] [dict get $tail wref] [dict get $tail tail_stack] \
        [dict exists $tail stack_margin_ss_120]
} -result {30.1 7.5 2 0}

::tcltest::test tail-2 {narrower other tail leaves the own tail} -body {
    set tail [uskel::circuit::shared_tail $two $one]
    list [dict get $tail wtail] [dict get $tail wref] [dict get $tail tail_stack] \
        [dict exists $tail stack_margin_ss_120]
} -result {30.1 7.5 2 1}

::tcltest::test tail-3 {tail 0.01 um wider is taken} -body {
    dict get [uskel::circuit::shared_tail $one [dict replace $one wtail 27.71 levels 2]] wtail
} -result 27.71

::tcltest::test tail-4 {garbled tail width is refused} -body {
    uskel::circuit::shared_tail $one [dict replace $two wtail 30.1x]
} -returnCodes error -match glob -result {*numeric wtail*}

# ---- writer refusals ----------------------------------------------

::tcltest::test writer-1 {unknown model is refused} -body {
    uskel::views::cdl_text {name x ports {A} devices {{M1 nfet {a b c d} {w 1 l 1 ng 1}}}} test
} -returnCodes error -match glob -result {*unknown model*}

::tcltest::test writer-2 {duplicate instance is refused} -body {
    set device {M1 sg13_lv_nmos {a b c d} {w 1 l 1 ng 1}}
    uskel::views::cdl_text [list name x ports {A} devices [list $device $device]] test
} -returnCodes error -match glob -result {*twice*}

::tcltest::test writer-3 {garbled width is refused} -body {
    uskel::views::cdl_text {name x ports {A} devices {{M1 sg13_lv_nmos {a b c d} {w 1x l 1 ng 1}}}} test
} -returnCodes error -match glob -result {*bad device dimension*}

::tcltest::test writer-4 {missing ports are refused} -body {
    uskel::views::cdl_text {name x devices {}} test
} -returnCodes error -match glob -result {*no 'ports'*}

::tcltest::test writer-5 {wrong net count is refused} -body {
    uskel::views::cdl_text {name x ports {A} devices {{R1 rppd {a b} {w 1 l 1}}}} test
} -returnCodes error -match glob -result {*needs 3 nets*}

# ---- datasheet ----------------------------------------------------

# SPICE lines of PATH with continuations joined and comments dropped
proc spice_lines {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        regsub {;.*$} $line "" line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

proc assignments {line} {
    set values {}
    foreach {- name value} [regexp -all -inline {(\w+)\s*=\s*(\S+)} $line] {
        dict set values [string tolower $name] $value
    }
    return $values
}

proc kit_number {values key where} {
    if {![dict exists $values $key]} {
        error "$where: no $key"
    }
    set value [dict get $values $key]
    if {![string is double -strict $value]} {
        error "$where: $key = $value is not a number"
    }
    return $value
}

proc kit_form {values key pattern where} {
    if {![dict exists $values $key]} {
        error "$where: no $key"
    }
    if {![regexp -nocase -- $pattern [dict get $values $key] -> match]} {
        error "$where: $key = [dict get $values $key] is not of the form $pattern"
    }
    return $match
}

# sheet resistance of a resistor corner in cornerRES.lib
proc kit_sheet {path corner} {
    set inside 0
    foreach line [spice_lines $path] {
        set words [string tolower $line]
        if {[lindex $words 0] eq ".lib" && [lindex $words 1] eq $corner} {
            set inside 1
        } elseif {$inside && [lindex $words 0] eq ".endl"} {
            break
        } elseif {$inside && [lindex $words 0] eq ".param" && [dict exists [assignments $line] rsh_rppd]} {
            return [kit_number [assignments $line] rsh_rppd "$path $corner"]
        }
    }
    error "$path: no rsh_rppd in library $corner"
}

# Width terms, end resistance and contact counts of subckt rppd in
# resistors_mod.lib. The card gives no tnom, so r3_cmc takes 27 C and the
# temperature terms vanish at 27 C. A tnom in the card is refused.
proc kit_rppd {path} {
    set inside 0
    set subckt {}
    set instance {}
    set model {}
    foreach line [spice_lines $path] {
        set words [string tolower $line]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq "rppd"} {
            set inside 1
        } elseif {!$inside} {
            continue
        } elseif {[lindex $words 0] eq ".ends"} {
            break
        } elseif {[lindex $words 0] eq ".param"} {
            set subckt [dict merge $subckt [assignments $line]]
        } elseif {[string index [lindex $words 0] 0] eq "n"} {
            set instance [assignments $line]
        } elseif {[lindex $words 0] eq ".model" && [lindex $words 1] eq "res_rppd"} {
            set model [assignments $line]
        }
    }
    if {!$inside || $instance eq {} || $model eq {}} {
        error "$path: no subckt rppd with its instance and model res_rppd"
    }
    set where "$path: rppd"
    kit_form $subckt b {^(0)$} $where
    kit_form $subckt postsim {^(0)$} $where
    kit_form $subckt leff {^(\(b\+1\)\*l\+.*\*b)$} $where
    kit_form $subckt rz {^(rzspec/w)(-\(postsim>0\).*)?$} $where
    kit_form $instance l {^(leff)$} $where
    kit_form $instance w {^(weff)$} $where
    kit_form $model rsh {^(rsh_rppd)$} $where
    kit_form $model rc {^(rz)$} $where
    if {[dict exists $model tnom]} {
        error "$where: tnom is not read here"
    }
    return [dict create \
        width_bias [kit_form $subckt weff {^w\+([0-9.eE+-]+)$} $where] \
        end_resistance [kit_number $subckt rzspec $where] \
        contacts_one [kit_number $instance c1 $where] \
        contacts_two [kit_number $instance c2 $where] \
        narrowing [expr {[kit_number $model xw $where] * 1e-6}]]
}

# ohm of one rppd body and its two ends, width and length in um
proc kit_rppd_ohms {card sheet width length} {
    set width [expr {$width * 1e-6}]
    set length [expr {$length * 1e-6}]
    set body [expr {$sheet * $length
        / ($width + [dict get $card width_bias] + [dict get $card narrowing])}]
    set ends [expr {[dict get $card end_resistance] / $width
        * (1.0 / [dict get $card contacts_one] + 1.0 / [dict get $card contacts_two])}]
    return [expr {$body + $ends}]
}

::tcltest::test datasheet-1 {drawn load within 1% of the kit's rppd at tt, 27 C} -body {
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set card [kit_rppd [file join $models resistors_mod.lib]]
    set sheet [kit_sheet [file join $models cornerRES.lib] res_typ]
    set sized [uskel::record::read [file join $root tests cases size uskel_buf_2.dict]]
    set kit [kit_rppd_ohms $card $sheet [dict get $sized rppd_w] [dict get $sized rppd_l]]
    set drawn [lindex [uskel::views::datasheet_row [uskel::circuit::uskel_buf_2 $sized] 16.80] 5]
    puts "    R_L datasheet $drawn ohm, kit [format %.1f $kit] ohm"
    expr {abs($drawn / $kit - 1) <= 0.01}
} -result 1

# ---- summary ------------------------------------------------------

# A skipped test counts as failed.
set passed $::tcltest::numTests(Passed)
set failed [expr {$::tcltest::numTests(Failed) + $::tcltest::numTests(Skipped)}]
puts "cdl: $passed passed, $failed failed"
exit [expr {$failed ? 1 : 0}]
