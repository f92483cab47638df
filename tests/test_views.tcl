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
source [file join $root char verilog.tcl]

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

# body of 'cell (CELL)', up to the next cell
proc cell_body {text cell} {
    set start [string first "cell ($cell)" $text]
    if {$start < 0} {
        error "no cell $cell"
    }
    set end [string first "\n  cell (" $text [expr {$start + 1}]]
    if {$end < 0} {
        set end end
    }
    return [string range $text $start $end]
}

# Runs script with one field of a cell's table entry replaced, or
# removed when value is empty, and gives back the table.
proc with_table {cell key value script} {
    set saved $::uskel::library::cells
    set entry [dict get $saved $cell]
    if {$value eq ""} {
        dict unset entry $key
    } else {
        dict set entry $key $value
    }
    dict set ::uskel::library::cells $cell $entry
    set code [catch {uplevel 1 $script} result options]
    set ::uskel::library::cells $saved
    return -options $options $result
}

# 'failed' when script fails with a message matching pattern
proc fails_with {pattern script} {
    if {![catch {uplevel 1 $script} message]} {
        return passed
    }
    if {![regexp -- $pattern $message]} {
        return "message '$message' lacks '$pattern'"
    }
    return failed
}

# with_table for the function of one pin
proc with_pin {cell pin function script} {
    set pins {}
    foreach entry [dict get $::uskel::library::cells $cell pins] {
        if {[lindex $entry 0] eq $pin} {
            lset entry 3 $function
        }
        lappend pins $entry
    }
    uplevel 1 [list with_table $cell pins $pins $script]
}

set good_cin [slurp [file join $cases cin.txt]]
set buffer_lef [slurp [file join $cases lef uskel_buf_2.lef]]

# ---- Liberty: thresholds and header -------------------------------

lassign [liberty_run good_tt tt $good_cin] code output tt_lib
lassign [liberty_run good_ss ss $good_cin] code output ss_lib

# inputs for library_text in this process
set lefs {}
foreach cell [uskel::char::cell_names] {
    dict set lefs $cell [uskel::liberty::read_lef [file join $cases lef $cell.lef] $cell]
}
set cin [uskel::liberty::read_cin [file join $cases cin.txt]]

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

test liberty-2.5 {two-input functions come from the cell table} -body {
    set text [slurp $tt_lib]
    list [attribute [pin_body $text uskel_and2_2 Y] function] \
        [attribute [pin_body $text uskel_and2_2 Y_N] function] \
        [attribute [pin_body $text uskel_or2_2 Y] function] \
        [attribute [pin_body $text uskel_or2_2 Y_N] function] \
        [regexp {latch} [cell_body $text uskel_and2_2]]
} -result {{"A&B"} {"!(A&B)"} {"A|B"} {"!(A|B)"} 0}

test liberty-2.6 {latch group, state functions and clock pin of uskel_dlat_2} -body {
    set text [slurp $tt_lib]
    set body [cell_body $text uskel_dlat_2]
    regexp {latch \(([^)]*)\) \{([^\}]*)\}} $body -> states group
    list $states [attribute $group enable] [attribute $group data_in] \
        [attribute [pin_body $text uskel_dlat_2 Q] function] \
        [attribute [pin_body $text uskel_dlat_2 Q_N] function] \
        [attribute [pin_body $text uskel_dlat_2 CLK] clock] \
        [regexp {clock} [pin_body $text uskel_dlat_2 D]]
} -result {{IQ, IQN} {"CLK"} {"D"} {"IQ"} {"IQN"} true 0}

test liberty-2.7 {complement pins are inputs with their own capacitance} -body {
    set text [slurp $tt_lib]
    set result {}
    foreach {cell pin} {uskel_dlat_2 D_N uskel_dlat_2 CLK_N uskel_and2_2 B_N uskel_or2_2 A_N} {
        set body [pin_body $text $cell $pin]
        lappend result [attribute $body direction] [attribute $body capacitance]
    }
    set result
} -result {input 9.17 input 15.7 input 15.3 input 9.15}

# ---- Liberty: latch field -----------------------------------------

test liberty-4.1 {the latch field reads as states, enable and data} -body {
    list [uskel::char::latch uskel_dlat_2] [uskel::char::latch uskel_and2_2]
} -result {{state IQ state_n IQN enable CLK data_in D} {}}

test liberty-4.2 {a garbled latch field fails} -body {
    set result {}
    foreach field {
        {IQ IQN enable CLK data_in}
        {IQ IQN enable CLK data_in D extra}
        {IQ IQN enable CLK enable D}
        {IQ IQN enable CLK clocked_on D}
        {IQ IQ enable CLK data_in D}
        {Q IQN enable CLK data_in D}
        {IQ IQN enable Q data_in D}
        {IQ IQN enable CLK data_in VBN}
        {IQ IQN enable D data_in D}
        {IQ 1QN enable CLK data_in D}
        "IQ \{IQN enable CLK data_in D"
    } {
        lappend result [fails_with {^cell table: .*latch} {
            with_table uskel_dlat_2 latch $field {
                uskel::liberty::library_text tt $lefs $cin 0.35 test test
            }
        }]
    }
    set result
} -result {failed failed failed failed failed failed failed failed failed failed failed}

test liberty-4.3 {a function naming no input or state, or with another operator, fails} -body {
    set write {uskel::liberty::library_text tt $lefs $cin 0.35 test test}
    list [fails_with {names 'IQ'} {with_table uskel_dlat_2 latch "" $write}] \
        [fails_with {names 'C'} {with_pin uskel_and2_2 Y "A&C" $write}] \
        [fails_with {names 'VBN'} {with_pin uskel_and2_2 Y "A&VBN" $write}] \
        [fails_with {unknown operator} {with_pin uskel_and2_2 Y "A+B" $write}]
} -result {failed failed failed failed}

test liberty-4.4 {the group follows the field, not the pin names} -body {
    set text [with_table uskel_dlat_2 latch {IQ IQN enable D data_in CLK} {
        uskel::liberty::library_text tt $lefs $cin 0.35 test test
    }]
    set body [cell_body $text uskel_dlat_2]
    regexp {latch \(([^)]*)\) \{([^\}]*)\}} $body -> states group
    list [attribute $group enable] [attribute $group data_in] \
        [regexp {clock} [pin_body $text uskel_dlat_2 CLK]] [attribute [pin_body $text uskel_dlat_2 D] clock]
} -result {{"D"} {"CLK"} 0 true}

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
    liberty_fails unknown_cell tt "$good_cin\nuskel_none_2 A 3.0\n" {unknown cell}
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
set cells {uskel_bias uskel_buf_2 uskel_and2_2 uskel_or2_2 uskel_dlat_2 uskel_fill_1 uskel_fill_2 uskel_fill_4}

test verilog-1.1 {one file per cell, each naming its command} -body {
    set result [list $verilog_code]
    foreach cell $cells {
        set text [slurp [file join $verilog_folder $cell.v]]
        lappend result [string match "// Written by tclsh char/verilog.tcl *" [lindex [split $text \n] 0]]
    }
    set result
} -result {0 1 1 1 1 1 1 1 1}

test verilog-1.2 {buffer behaviour, and ports in LEF order} -body {
    set text [slurp [file join $verilog_folder uskel_buf_2.v]]
    regexp {module uskel_buf_2 \(([^;]*)\);} $text -> header
    regsub -all {`ifdef USE_POWER_PINS|`endif|,} $header " " header
    list [regexp {assign Y\s+= A;} $text] [regexp {assign Y_N\s+= ~A;} $text] [join $header]
} -result {1 1 {A A_N Y Y_N VBN VDD VSS}}

test verilog-1.4 {two-input cells are assigns} -body {
    set and2 [slurp [file join $verilog_folder uskel_and2_2.v]]
    set or2 [slurp [file join $verilog_folder uskel_or2_2.v]]
    list [regexp {assign Y\s+= A&B;} $and2] [regexp {assign Y_N\s+= ~\(A&B\);} $and2] \
        [regexp {assign Y\s+= A\|B;} $or2] [regexp {assign Y_N\s+= ~\(A\|B\);} $or2] \
        [regexp {reg|always} $and2$or2]
} -result {1 1 1 1 0}

test verilog-1.5 {the latch is level-sensitive on CLK, with Q_N the complement} -body {
    set text [slurp [file join $verilog_folder uskel_dlat_2.v]]
    list [regexp {\n    reg iq;\n} $text] \
        [regexp {always @\(CLK or D\)\s+if \(CLK\)\s+iq <= D;} $text] \
        [regexp {assign Q\s+= iq;} $text] [regexp {assign Q_N\s+= ~iq;} $text] \
        [regexp {posedge|negedge} $text]
} -result {1 1 1 1 0}

test verilog-1.6 {the latch follows the table's field, not the pin names} -body {
    set text [with_table uskel_dlat_2 latch {S SN enable D data_in CLK} {
        with_pin uskel_dlat_2 Q_N S {
            with_pin uskel_dlat_2 Q SN {uskel::verilog::module_text uskel_dlat_2 test}
        }
    }]
    list [regexp {always @\(D or CLK\)\s+if \(D\)\s+s <= CLK;} $text] \
        [regexp {assign Q\s+= ~s;} $text] [regexp {assign Q_N\s+= s;} $text]
} -result {1 1 1}

test verilog-1.7 {a garbled latch field, or a state without a latch, fails} -body {
    set write {uskel::verilog::module_text uskel_dlat_2 test}
    list [fails_with {^cell table: .*latch} {with_table uskel_dlat_2 latch {IQ IQN enable CLK} $write}] \
        [fails_with {^cell table: .*latch} {with_table uskel_dlat_2 latch {IQ IQN enable CLK data_in Q} $write}] \
        [fails_with {names 'IQ'} {with_table uskel_dlat_2 latch "" $write}]
} -result {failed failed failed}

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
    lassign [run tclsh char/cin.tcl -out $out -work [file join $scratch broken] tt $broken \
        {*}[lmap cell {uskel_bias uskel_and2_2 uskel_or2_2 uskel_dlat_2} {file join $cases $cell.cdl}]] code output
    list $code [regexp {ngspice} $output] [file exists $out]
} -result {1 1 0}

test cin-1.11 {input pairs from the table, and a pin without its complement fails} -body {
    set pins [lsearch -all -inline -not -index 0 [dict get $::uskel::library::cells uskel_and2_2 pins] B_N]
    set lone [lsearch -all -inline -not -index 0 [dict get $::uskel::library::cells uskel_and2_2 pins] B]
    list [uskel::cin::signal_pairs uskel_and2_2] [uskel::cin::signal_pairs uskel_dlat_2] \
        [fails_with {B has no complement B_N} {with_table uskel_and2_2 pins $pins {uskel::cin::signal_pairs uskel_and2_2}}] \
        [fails_with {B_N has no true pin} {with_table uskel_and2_2 pins $lone {uskel::cin::signal_pairs uskel_and2_2}}]
} -result {{{A A_N} {B B_N}} {{D D_N} {CLK CLK_N}} failed failed}

test cin-1.12 {each pair steps at both levels of the other, and VBN at all ones} -body {
    list [llength [uskel::cin::cases uskel_buf_2]] \
        [lmap case [uskel::cin::cases uskel_and2_2] {uskel::cin::case_label uskel_and2_2 $case}]
} -result {2 {{A and A_N stepping, B=1} {A and A_N stepping, B=0} {B and B_N stepping, A=1} {B and B_N stepping, A=0} VBN}}

test cin-1.13 {the latch starts in the state of its data pin at time zero} -body {
    lmap case [uskel::cin::cases uskel_dlat_2] {uskel::cin::latch_start uskel_dlat_2 $case}
} -result {{Q 0 Q_N 1} {Q 0 Q_N 1} {Q 1 Q_N 0} {Q 0 Q_N 1} {Q 1 Q_N 0}}

test cin-1.14 {the larger figure is kept, in either order} -body {
    list [uskel::cin::larger 9.5 16.2] [uskel::cin::larger 16.2 9.5] [uskel::cin::larger 3 3]
} -result {16.2 16.2 3}

test cin-1.15 {a table pin left unmeasured, or an unknown pin measured, fails} -body {
    set values {}
    foreach entry [uskel::char::measured_pins] {
        dict set values {*}$entry 1.0
    }
    set short $values
    dict unset short uskel_dlat_2 CLK_N
    list [expr {[llength [uskel::cin::listed_values $values]] / 3}] \
        [fails_with {no measurement of uskel_dlat_2 CLK_N} {uskel::cin::listed_values $short}] \
        [fails_with {uskel_dlat_2 Q was measured} {uskel::cin::listed_values [dict merge $values {uskel_dlat_2 {Q 1.0}}]}]
} -result {19 failed failed}

test cin-1.16 {a missing cell netlist fails before any run} -body {
    set out [file join $scratch two_cells.txt]
    lassign [run tclsh char/cin.tcl -out $out -work [file join $scratch two_cells] tt \
        [file join $cases uskel_buf_2.cdl] [file join $cases uskel_bias.cdl]] code output
    list $code [regexp {no netlist defines .subckt uskel_and2_2} $output] [file exists $out] \
        [file exists [file join $scratch two_cells uskel_buf_2]]
} -result {1 1 0 0}

# ---- Cin: measurement against a hand estimate ---------------------

set cin_out [file join $scratch cin_tt.txt]
lassign [run tclsh char/cin.tcl -out $cin_out -work [file join $scratch spice_tt] tt \
    {*}[lmap cell {uskel_bias uskel_buf_2 uskel_and2_2 uskel_or2_2 uskel_dlat_2} {file join $cases $cell.cdl}]] \
    cin_code cin_output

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
} -result {0 5 1}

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

test cin-2.3 {every signal input of the two-pair cells, lower pins the larger} -body {
    set measured [uskel::liberty::read_cin $cin_out]
    set result {}
    foreach {cell upper lower} {uskel_and2_2 A B uskel_or2_2 A B uskel_dlat_2 D CLK} {
        set pins [dict keys [dict get $measured $cell]]
        lappend result [lsort $pins] [expr {[dict get $measured $cell $lower] > [dict get $measured $cell $upper]}]
    }
    set result
} -result {{A A_N B B_N VBN} 1 {A A_N B B_N VBN} 1 {CLK CLK_N D D_N VBN} 1}

# The cin file lists each side-state figure as a comment.
test cin-2.4 {each figure is the larger over the side states} -body {
    set measured [uskel::liberty::read_cin $cin_out]
    set result {}
    foreach line [split [slurp $cin_out] \n] {
        if {![regexp {^#\s+(uskel_\S+)\s+(\S+)\s+(.*)$} $line -> cell pin rest]} {
            continue
        }
        set values [lmap {value at state} [regsub -all , $rest ""] {set value}]
        set written [dict get $measured $cell $pin]
        set largest [tcl::mathfunc::max {*}$values]
        lappend result [expr {[llength $values] == 2 && abs($written - $largest) < 0.0011}]
    }
    list [llength $result] [lsort -unique $result]
} -result {12 1}

# AND2 case: 4 um upper and 8 um lower devices at a 0.35 V swing. The
# upper device as the buffer's A. The lower device swings between off
# and triode, so half its channel on average and both overlaps.
set upper_hand [expr {1.0 / 3.0 * $oxide * 4 * 0.13 + 3 * $overlap * 4}]
set lower_hand [expr {0.5 * $oxide * 8 * 0.13 + 2 * $overlap * 8}]

test cin-2.5 {AND2 pins within 30% of the hand estimate} -body {
    set measured [uskel::liberty::read_cin $cin_out]
    set a [dict get $measured uskel_and2_2 A]
    set b [dict get $measured uskel_and2_2 B]
    puts "    AND2 A [format %.2f $a] fF against [format %.2f $upper_hand] fF estimated,\
        B [format %.2f $b] fF against [format %.2f $lower_hand] fF estimated"
    list [near [expr {$a / $upper_hand}] 1 0.3] [near [expr {$b / $lower_hand}] 1 0.3]
} -result {1 1}

# A latch that does not hold moves its outputs with D while CLK is low,
# and D then loads as much as while tracking.
test cin-2.6 {the latch holds while D steps with CLK low} -body {
    set line [lsearch -inline -regexp [split [slurp $cin_out] \n] {^#\s+uskel_dlat_2\s+D\s}]
    regexp {([0-9.]+) at CLK=1, ([0-9.]+) at CLK=0} $line -> tracking holding
    expr {$holding < 0.8 * $tracking}
} -result 1

# ---- summary ------------------------------------------------------

# A skipped test counts as failed.
set passed $::tcltest::numTests(Passed)
set failed [expr {$::tcltest::numTests(Failed) + $::tcltest::numTests(Skipped)}]
cleanupTests
file delete -force $scratch
puts "views: $passed passed, $failed failed"
exit [expr {$failed > 0}]
