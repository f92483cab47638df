# ------------------------------------------------------------------
#  test_views.tcl  Tests of the Liberty, Verilog and Cin writers
# ------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::test ::tcltest::cleanupTests

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set cases [file join $root tests cases]
set scratch [file join /tmp uskel_views_[pid]]
file delete -force $scratch
file mkdir $scratch

source [file join $root char liberty.tcl]
source [file join $root char cin.tcl]

# ---- helpers ------------------------------------------------------

# exit code and output of a command
proc run {args} {
    set code 0
    if {[catch {exec {*}$args 2>@1} output options]} {
        set code 1
        set status [dict get $options -errorcode]
        if {[lindex $status 0] eq "CHILDSTATUS"} {
            set code [lindex $status 2]
        }
    }
    return [list $code $output]
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc spit {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc attribute {text name} {
    if {![regexp "\\m$name\\s*:\\s*(\[^ ;\]+)\\s*;" $text -> value]} {
        error "no attribute $name"
    }
    return $value
}

# body of 'pin (NAME)' inside 'cell (CELL)'
proc pin_body {text cell pin} {
    set start [string first "cell ($cell)" $text]
    if {$start < 0} {
        error "no cell $cell"
    }
    set text [string range $text $start end]
    set pattern [format {pin \(%s\) \{([^\}]*)\}} $pin]
    if {![regexp $pattern $text -> body]} {
        error "no pin $pin in $cell"
    }
    return $body
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# Liberty from the case LEFs and a cin text, as {code output lib_path}
proc liberty_run {name corner cin_text {lef_folder ""}} {
    global cases scratch
    if {$lef_folder eq ""} {
        set lef_folder [file join $cases lef]
    }
    set cin [file join $scratch $name.cin]
    spit $cin $cin_text
    set lib [file join $scratch $name.lib]
    lassign [run tclsh char/liberty.tcl -lef $lef_folder -cin $cin $corner $lib] code output
    return [list $code $output $lib]
}

# failing run that names the problem and writes nothing
proc liberty_fails {name corner cin_text pattern {lef_folder ""}} {
    lassign [liberty_run $name $corner $cin_text $lef_folder] code output lib
    if {$code == 0} {
        return "passed: $output"
    }
    if {[file exists $lib]} {
        return "wrote $lib"
    }
    if {![regexp -nocase -- $pattern $output]} {
        return "message '$output' lacks '$pattern'"
    }
    return failed
}

# case LEFs with one file replaced or left out
proc lef_variant {name cell text} {
    global cases scratch
    set folder [file join $scratch lef_$name]
    file delete -force $folder
    file copy [file join $cases lef] $folder
    set path [file join $folder $cell.lef]
    if {$text eq ""} {
        file delete $path
    } else {
        spit $path $text
    }
    return $folder
}

set good_cin [slurp [file join $cases cin.txt]]
set buffer_lef [slurp [file join $cases lef uskel_buf_2.lef]]

# ---- Liberty: thresholds and header -------------------------------

lassign [liberty_run good_tt tt $good_cin] code output tt_lib
lassign [liberty_run good_ss ss $good_cin] code output ss_lib

# Hand values: midpoint (VDD - 0.175) / VDD, slew points (VDD - 0.28) / VDD
# and (VDD - 0.07) / VDD.
test liberty-1.1 {thresholds at tt, 1.20 V} -body {
    set text [slurp $tt_lib]
    set checks {}
    foreach {name expected} {
        input_threshold_pct_rise 85.4167  input_threshold_pct_fall 85.4167
        output_threshold_pct_rise 85.4167 output_threshold_pct_fall 85.4167
        slew_lower_threshold_pct_rise 76.6667 slew_lower_threshold_pct_fall 76.6667
        slew_upper_threshold_pct_rise 94.1667 slew_upper_threshold_pct_fall 94.1667
    } {
        lappend checks [near [attribute $text $name] $expected 0.001]
    }
    set checks
} -result {1 1 1 1 1 1 1 1}

test liberty-1.2 {thresholds at ss, 1.08 V} -body {
    set text [slurp $ss_lib]
    set checks {}
    foreach {name expected} {
        input_threshold_pct_rise 83.7963  input_threshold_pct_fall 83.7963
        output_threshold_pct_rise 83.7963 output_threshold_pct_fall 83.7963
        slew_lower_threshold_pct_rise 74.0741 slew_lower_threshold_pct_fall 74.0741
        slew_upper_threshold_pct_rise 93.5185 slew_upper_threshold_pct_fall 93.5185
    } {
        lappend checks [near [attribute $text $name] $expected 0.001]
    }
    set checks
} -result {1 1 1 1 1 1 1 1}

test liberty-1.3 {library names, voltage and temperature of both corners} -body {
    set result {}
    foreach lib [list $tt_lib $ss_lib] {
        set text [slurp $lib]
        regexp {library \((\S+)\)} $text -> name
        regexp {voltage_map \(VDD, (\S+)\)} $text -> map
        lappend result $name [attribute $text nom_voltage] [attribute $text nom_temperature] $map
    }
    set result
} -result {uskel_tt_1p20V_27C 1.2 27 1.2 uskel_ss_1p08V_120C 1.08 120 1.08}

test liberty-1.4 {first line names the command, and tables are said to be absent} -body {
    set text [slurp $tt_lib]
    list [string match "/\* Written by tclsh char/liberty.tcl *" [lindex [split $text \n] 0]] \
        [regexp {No timing or power tables} $text] [regexp {timing\s*\(} $text]
} -result {1 1 0}

# ---- Liberty: cells -----------------------------------------------

test liberty-2.1 {Y follows A and Y_N is its complement} -body {
    set text [slurp $tt_lib]
    list [attribute [pin_body $text uskel_buf_2 Y] function] \
        [attribute [pin_body $text uskel_buf_2 Y_N] function]
} -result {{"A"} {"!A"}}

test liberty-2.2 {areas are LEF width times height} -body {
    set text [slurp $tt_lib]
    set result {}
    foreach {cell expected} {uskel_buf_2 119.7504 uskel_bias 87.0912 uskel_fill_4 21.7728} {
        set start [string first "cell ($cell)" $text]
        lappend result [near [attribute [string range $text $start end] area] $expected 1e-4]
    }
    set result
} -result {1 1 1}

test liberty-2.3 {input capacitances come from the cin file} -body {
    set text [slurp $tt_lib]
    list [attribute [pin_body $text uskel_buf_2 A] capacitance] \
        [attribute [pin_body $text uskel_buf_2 A_N] rise_capacitance] \
        [attribute [pin_body $text uskel_buf_2 VBN] fall_capacitance] \
        [attribute [pin_body $text uskel_bias IREF] capacitance]
} -result {8.41 8.41 168.6 201.6}

test liberty-2.4 {pin directions, and no function on the bias output} -body {
    set text [slurp $tt_lib]
    list [attribute [pin_body $text uskel_bias VBN] direction] \
        [regexp {function} [pin_body $text uskel_bias VBN]] \
        [attribute [pin_body $text uskel_buf_2 VBN] direction] \
        [attribute [pin_body $text uskel_fill_1 VBN] direction] \
        [attribute [pin_body $text uskel_fill_2 VBN] related_ground_pin]
} -result {output 0 input input VSS}

# ---- Liberty: bad inputs ------------------------------------------

test liberty-3.1 {non-numeric capacitance fails} -body {
    liberty_fails garbled tt [string map {8.41 8.4x} $good_cin] {not a number}
} -result failed

test liberty-3.2 {cin line with two fields fails} -body {
    liberty_fails two_fields tt [string map {"VBN   168.6" "VBN"} $good_cin] {expected 'CELL PIN CAP_FF'}
} -result failed

test liberty-3.3 {cin line with four fields fails} -body {
    liberty_fails four_fields tt [string map {"168.6" "168.6 fF"} $good_cin] {expected 'CELL PIN CAP_FF'}
} -result failed

test liberty-3.4 {unknown cell in cin fails} -body {
    liberty_fails unknown_cell tt "$good_cin\nuskel_and2_2 A 3.0\n" {unknown cell}
} -result failed

test liberty-3.5 {an output or a filler pin in cin fails} -body {
    list [liberty_fails output_pin tt "$good_cin\nuskel_buf_2 Y 3.0\n" {not a measured input}] \
        [liberty_fails filler_pin tt "$good_cin\nuskel_fill_1 VBN 0.1\n" {not a measured input}]
} -result {failed failed}

test liberty-3.6 {a measured pin missing from cin fails} -body {
    liberty_fails no_iref tt [string map {"uskel_bias  IREF  201.6" ""} $good_cin] {no capacitance for uskel_bias IREF}
} -result failed

test liberty-3.7 {a pin given twice in cin fails} -body {
    liberty_fails twice tt "$good_cin\nuskel_buf_2 A 8.41\n" {twice}
} -result failed

test liberty-3.8 {capacitance must be above zero} -body {
    list [liberty_fails zero tt [string map {8.41 0} $good_cin] {not positive}] \
        [liberty_fails negative tt [string map {8.41 -8.41} $good_cin] {not positive}] \
        [lindex [set tiny [liberty_run tiny tt [string map {8.41 0.0000001} $good_cin]]] 0] \
        [attribute [pin_body [slurp [lindex $tiny 2]] uskel_buf_2 A] capacitance]
} -result {failed failed 0 1e-07}

test liberty-3.9 {missing cin file fails} -body {
    lassign [run tclsh char/liberty.tcl -lef [file join $cases lef] -cin [file join $scratch none.txt] \
        tt [file join $scratch none.lib]] code output
    list $code [regexp {missing} $output] [file exists [file join $scratch none.lib]]
} -result {1 1 0}

test liberty-3.10 {missing LEF fails} -body {
    liberty_fails no_lef tt $good_cin {LEF .*uskel_fill_2.lef of uskel_fill_2 is missing} \
        [lef_variant missing uskel_fill_2 ""]
} -result failed

test liberty-3.11 {LEF without SIZE, or of another macro, fails} -body {
    list [liberty_fails no_size tt $good_cin {no SIZE} \
            [lef_variant no_size uskel_buf_2 [regsub {\n\s*SIZE[^\n]*} $buffer_lef ""]]] \
        [liberty_fails other_macro tt $good_cin {expected uskel_buf_2} \
            [lef_variant other_macro uskel_buf_2 [string map {uskel_buf_2 uskel_buf_4} $buffer_lef]]]
} -result {failed failed}

test liberty-3.12 {unknown corner fails} -body {
    liberty_fails nokit nokit $good_cin {unknown corner 'nokit'}
} -result failed

test liberty-3.13 {wrong argument count fails} -body {
    lassign [run tclsh char/liberty.tcl tt] code output
    list $code [regexp {usage} $output]
} -result {1 1}

# ---- Verilog ------------------------------------------------------

set verilog_folder [file join $scratch verilog]
lassign [run tclsh char/verilog.tcl $verilog_folder] verilog_code verilog_output
set cells {uskel_bias uskel_buf_2 uskel_fill_1 uskel_fill_2 uskel_fill_4}

test verilog-1.1 {one file per cell, each naming its command} -body {
    set result [list $verilog_code]
    foreach cell $cells {
        set text [slurp [file join $verilog_folder $cell.v]]
        lappend result [string match "// Written by tclsh char/verilog.tcl *" [lindex [split $text \n] 0]]
    }
    set result
} -result {0 1 1 1 1 1}

test verilog-1.2 {buffer behaviour, and ports in LEF order} -body {
    set text [slurp [file join $verilog_folder uskel_buf_2.v]]
    regexp {module uskel_buf_2 \(([^;]*)\);} $text -> header
    regsub -all {`ifdef USE_POWER_PINS|`endif|,} $header " " header
    list [regexp {assign Y\s+= A;} $text] [regexp {assign Y_N\s+= ~A;} $text] [join $header]
} -result {1 1 {A A_N Y Y_N VBN VDD VSS}}

test verilog-1.3 {extra argument fails} -body {
    lindex [run tclsh char/verilog.tcl a b] 0
} -result 1

# ---- Cin: parsing and limits --------------------------------------

test cin-1.1 {result lines parse, and a missing one fails} -body {
    set output "noise\nresult a 1.5e-15\nresult b -2E-15\n"
    list [uskel::cin::parse_results $output {a b}] \
        [catch {uskel::cin::parse_results $output {a b c}} message] $message
} -result {{a 1.5e-15 b -2E-15} 1 {ngspice printed no c}}

test cin-1.2 {non-numeric and repeated results fail} -body {
    list [catch {uskel::cin::parse_results "result a nan\n" {a}}] \
        [catch {uskel::cin::parse_results "result a\n" {a}}] \
        [catch {uskel::cin::parse_results "result a 1\nresult a 1\n" {a}}]
} -result {1 1 1}

test cin-1.3 {charges that differ by more than 5% fail, either edge larger} -body {
    list [catch {uskel::cin::charge_capacitance x 1.053e-15 -1.00e-15 0.4}] \
        [catch {uskel::cin::charge_capacitance x 1.00e-15 -1.053e-15 0.4}] \
        [format %.3f [uskel::cin::charge_capacitance x 1.047e-15 -1.00e-15 0.4]] \
        [format %.3f [uskel::cin::charge_capacitance x 1.00e-15 -1.047e-15 0.4]]
} -result {1 1 2.559 2.559}

test cin-1.4 {charges against the step, or no step, fail} -body {
    list [catch {uskel::cin::charge_capacitance x -1e-15 1e-15 0.4}] \
        [catch {uskel::cin::charge_capacitance x 1e-15 -1e-15 0}]
} -result {1 1}

test cin-1.5 {levels just outside the supply fail} -body {
    list [catch {uskel::cin::check_level x 0 1.2}] [uskel::cin::check_level x 1e-6 1.2] \
        [catch {uskel::cin::check_level x 1.2 1.2}] [uskel::cin::check_level x 1.199999 1.2]
} -result {1 1e-6 1 1.199999}

test cin-1.6 {admittance capacitance must be above zero} -body {
    list [catch {uskel::cin::admittance_capacitance x 0}] \
        [catch {uskel::cin::admittance_capacitance x -1e-15}] \
        [format %.3f [uskel::cin::admittance_capacitance x 1e-18]]
} -result {1 1 0.001}

test cin-1.7 {netlists: wrong port order, missing cell and missing file fail} -body {
    set swapped [file join $scratch swapped.cdl]
    spit $swapped [string map {"uskel_buf_2 A A_N" "uskel_buf_2 A_N A"} \
        [slurp [file join $cases uskel_buf_2.cdl]]]
    set bias [file join $cases uskel_bias.cdl]
    set found [uskel::cin::scan_netlists [list $swapped $bias]]
    list [catch {uskel::cin::netlist_files $found {uskel_buf_2}} message] [regexp {has ports} $message] \
        [catch {uskel::cin::netlist_files [uskel::cin::scan_netlists [list $bias]] {uskel_buf_2}}] \
        [catch {uskel::cin::scan_netlists [list [file join $scratch none.cdl]]}]
} -result {1 1 1 1}

test cin-1.8 {continued .subckt lines are read} -body {
    set wrapped [file join $scratch wrapped.cdl]
    spit $wrapped ".subckt uskel_bias IREF VBN\n+ VDD VSS\n.ends\n"
    dict get [uskel::cin::scan_netlists [list $wrapped]] uskel_bias ports
} -result {IREF VBN VDD VSS}

test cin-1.9 {unknown corner fails} -body {
    lassign [run tclsh char/cin.tcl -out [file join $scratch nokit.txt] nokit \
        [file join $cases uskel_buf_2.cdl] [file join $cases uskel_bias.cdl]] code output
    list $code [regexp {unknown corner 'nokit'} $output] [file exists [file join $scratch nokit.txt]]
} -result {1 1 0}

test cin-1.10 {a netlist that ngspice cannot simulate fails} -body {
    set broken [file join $scratch broken.cdl]
    spit $broken [string map {sg13_lv_nmos nokit_nmos} [slurp [file join $cases uskel_buf_2.cdl]]]
    set out [file join $scratch broken.txt]
    lassign [run tclsh char/cin.tcl -out $out -work [file join $scratch broken] tt \
        $broken [file join $cases uskel_bias.cdl]] code output
    list $code [regexp {ngspice} $output] [file exists $out]
} -result {1 1 0}

# ---- Cin: measurement against a hand estimate ---------------------

set cin_out [file join $scratch cin_tt.txt]
lassign [run tclsh char/cin.tcl -out $cin_out -work [file join $scratch spice_tt] tt \
    [file join $cases uskel_buf_2.cdl] [file join $cases uskel_bias.cdl]] cin_code cin_output

# Oxide and overlap from sg13g2_moslv_parm.lib: toxo 2.2404 nm, lov
# 29.423 nm. Case sizes: tail 16 um x 1 um, each pair device 4 um x 0.13 um.
set oxide [expr {3.9 * 8.854e-12 / 2.2404e-9 * 1e3}]
set overlap [expr {$oxide * 0.029423}]

# VBN: saturated tail, 2/3 of the channel plus both overlaps.
set vbn_hand [expr {2.0 / 3.0 * $oxide * 16 * 1 + 2 * $overlap * 16}]

# A: the device goes from off to saturation, so half of 2/3 of its
# channel on average, the source overlap, and the drain overlap twice
# because Y_N swings opposite by the full swing.
set a_hand [expr {1.0 / 3.0 * $oxide * 4 * 0.13 + $overlap * 4 + 2 * $overlap * 4}]

test cin-2.1 {tt run writes a file the Liberty writer accepts} -body {
    list $cin_code [dict size [uskel::liberty::read_cin $cin_out]] \
        [string match "# Written by tclsh char/cin.tcl *" [lindex [split [slurp $cin_out] \n] 0]]
} -result {0 2 1}

test cin-2.2 {VBN and A within 30% of the hand estimate, A_N equal to A} -body {
    set measured [uskel::liberty::read_cin $cin_out]
    set vbn [dict get $measured uskel_buf_2 VBN]
    set a [dict get $measured uskel_buf_2 A]
    set a_n [dict get $measured uskel_buf_2 A_N]
    puts "    VBN [format %.1f $vbn] fF against [format %.1f $vbn_hand] fF estimated,\
        A [format %.2f $a] fF against [format %.2f $a_hand] fF estimated"
    list [near [expr {$vbn / $vbn_hand}] 1 0.3] [near [expr {$a / $a_hand}] 1 0.3] \
        [near [expr {$a_n / $a}] 1 0.02]
} -result {1 1 1}

# ---- summary ------------------------------------------------------

# A skipped test counts as failed.
set passed $::tcltest::numTests(Passed)
set failed [expr {$::tcltest::numTests(Failed) + $::tcltest::numTests(Skipped)}]
cleanupTests
file delete -force $scratch
puts "views: $passed passed, $failed failed"
exit [expr {$failed > 0}]
