# ------------------------------------------------------------------
#  test_pair_sweep.tcl  Tests of the pair width study's measurements
# ------------------------------------------------------------------

package require tcltest
::tcltest::configure -verbose e
namespace import ::tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root doc study pair_sweep.tcl]

set base /tmp
if {[info exists env(TMPDIR)] && [file isdirectory $env(TMPDIR)]} {
    set base $env(TMPDIR)
}
set tmp [file join $base uskel_test_pair_sweep_[pid]]
file delete -force $tmp
file mkdir $tmp

# ---- synthetic waveforms --------------------------------------------

# Each differential ramps between -0.35 V and +0.35 V in 20 ps, so it
# crosses zero 10 ps after each start. An empty time draws no edge.
proc ramp {time start stop} {
    if {$start eq "" || $time <= $start} { return 0.0 }
    if {$time >= $start + 20e-12} { return 1.0 }
    return [expr {($time - $start) / 20e-12}]
}

proc level {time rise fall} {
    return [expr {-0.35 + 0.7 * [ramp $time $rise ""] - 0.7 * [ramp $time $fall ""]}]
}

proc table_for {input_rise input_fall output_rise output_fall} {
    set table [dict create time {} v(d2) {} v(d2_n) {} v(d3) {} v(d3_n) {}]
    for {set step 0} {$step <= 1000} {incr step} {
        set time [expr {$step * 1e-12}]
        set given [level $time $input_rise $input_fall]
        set taken [level $time $output_rise $output_fall]
        dict lappend table time $time
        dict lappend table v(d2) [expr {1.2 + ($given - 0.35) / 2.0}]
        dict lappend table v(d2_n) [expr {1.2 - ($given + 0.35) / 2.0}]
        dict lappend table v(d3) [expr {1.2 + ($taken - 0.35) / 2.0}]
        dict lappend table v(d3_n) [expr {1.2 - ($taken + 0.35) / 2.0}]
    }
    return $table
}

proc write_case {name text} {
    set path [file join $::tmp $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc delays_ps {table} {
    set delays [uskel::study::stage_delays $table {D2 D2_N} {D3 D3_N}]
    return [list [format %.3f [expr {[dict get $delays rise] * 1e12}]] \
                 [format %.3f [expr {[dict get $delays fall] * 1e12}]]]
}

# ---- crossings -----------------------------------------------------

test crossing-1 {rise and fall, interpolated between samples} {
    uskel::study::crossings {0 1 2 3 4} {-1 -1 3 3 -1}
} {{1.25 rise} {3.75 fall}}

test crossing-2 {a waveform just past zero crosses} {
    lmap crossing [uskel::study::crossings {0 1 2} {-1 1e-9 -1}] {
        list [format %.9f [lindex $crossing 0]] [lindex $crossing 1]
    }
} {{0.999999999 rise} {1.000000001 fall}}

test crossing-3 {a waveform that only touches zero does not cross} {
    uskel::study::crossings {0 1 2} {-1 0 -1}
} {}

test crossing-4 {a waveform that stays below zero does not cross} {
    uskel::study::crossings {0 1 2} {-1 -1e-9 -1}
} {}

test crossing-5 {times and values of unequal length fail} -body {
    uskel::study::crossings {0 1 2} {-1 1}
} -returnCodes error -result {3 times against 2 values}

# ---- stage delay ---------------------------------------------------

test delay-1 {unequal rise and fall delays} {
    delays_ps [table_for 100e-12 500e-12 130e-12 545e-12]
} {30.000 45.000}

test delay-2 {the same with rise and fall the other way round} {
    delays_ps [table_for 100e-12 500e-12 145e-12 530e-12]
} {45.000 30.000}

test delay-3 {an output that never crosses fails} -body {
    delays_ps [table_for 100e-12 500e-12 "" ""]
} -returnCodes error -result {D3/D3_N crosses as '', expected 'rise fall'}

test delay-4 {an output that rises but never falls fails} -body {
    delays_ps [table_for 100e-12 500e-12 130e-12 ""]
} -returnCodes error -result {D3/D3_N crosses as 'rise', expected 'rise fall'}

test delay-5 {an input that never crosses fails} -body {
    delays_ps [table_for "" "" 130e-12 545e-12]
} -returnCodes error -result {D2/D2_N crosses as '', expected 'rise fall'}

test delay-6 {an output that crosses before its input fails} -body {
    delays_ps [table_for 100e-12 500e-12 90e-12 545e-12]
} -returnCodes error -match glob -result {D3/D3_N rise crossing at * is not after its input at *}

test delay-7 {an output that rises after its input falls fails} -body {
    delays_ps [table_for 100e-12 500e-12 520e-12 545e-12]
} -returnCodes error -match glob -result {D3/D3_N rise crossing at * comes after the input falls}

test delay-8 {a missing column fails} -body {
    delays_ps [dict remove [table_for 100e-12 500e-12 130e-12 545e-12] v(d3_n)]
} -returnCodes error -result {waveform has no column v(d3_n)}

# ---- waveform files ------------------------------------------------

set header " time            v(d2)           v(d2_n)\n"

test table-1 {columns by name, any case} {
    set path [write_case good.data "$header 0.0e+00 8.5e-01 1.2e+00\n 1.0e-12 8.6e-01 1.19e+00\n"]
    set table [uskel::study::read_table $path]
    list [uskel::study::column $table time] [uskel::study::column $table V(D2)]
} {{0.0e+00 1.0e-12} {8.5e-01 8.6e-01}}

test table-2 {a missing file fails} -body {
    uskel::study::read_table [file join $tmp none.data]
} -returnCodes error -match glob -result {waveform file * is missing}

test table-3 {an empty file fails} -body {
    uskel::study::read_table [write_case empty.data ""]
} -returnCodes error -match glob -result {*first line is not a header starting with time}

test table-4 {a garbled number fails} -body {
    uskel::study::read_table [write_case garbled.data "$header 0.0e+00 8.5e-01 1.2e+00\n 1.0e-12 nan 1.19e+00\n"]
} -returnCodes error -match glob -result {*:3: 'nan' is not a number}

test table-5 {a short row fails} -body {
    uskel::study::read_table [write_case short.data "$header 0.0e+00 8.5e-01 1.2e+00\n 1.0e-12 8.6e-01\n"]
} -returnCodes error -match glob -result {*:3: 2 values, expected 3}

test table-6 {a header without rows fails} -body {
    uskel::study::read_table [write_case header.data $header]
} -returnCodes error -match glob -result {*fewer than two time points}

# ---- netlists ------------------------------------------------------

set record {iss 0.0002 swing 0.35 fanout 4 levels 1 wtail 33.28 ltail 1.000
            wref 8.320 lref 1.000 iref 5e-05 wpair 7.28 lpair 0.130 rl 1750.0
            rppd_w 1.000 rppd_l 6.500 wpair_rule {gain at tt/120}}

test cells-1 {the pair is drawn at the width given} {
    lsearch -all -inline -glob [split [uskel::study::cells_text $record 7.20] \n] XMSW*
} {{XMSW1 Y_N A TAIL VSS sg13_lv_nmos w=7.2u l=0.13u ng=8} {XMSW2 Y A_N TAIL VSS sg13_lv_nmos w=7.2u l=0.13u ng=8}}

test cells-2 {both cells, the tail held} {
    set text [uskel::study::cells_text $record 4.02]
    list [regexp -all {\.SUBCKT} $text] [regexp {XMT TAIL VBN VSS VSS sg13_lv_nmos w=33.28u l=1u ng=8} $text]
} {2 1}

test cells-3 {a width off the drawing grid fails} -body {
    uskel::study::cells_text $record 7.21
} -returnCodes error -result {pair width 7.21 um is drawn as 7.28 um}

# fake kit and tools
proc fake_tools {{code 1}} {
    set kit [file join $::tmp kit ihp-sg13g2 libs.tech ngspice]
    file mkdir $kit [file join $::tmp bin]
    write_case kit/ihp-sg13g2/libs.tech/ngspice/.spiceinit "* kit init\n"
    foreach tool {ngspice} {
        set path [write_case bin/$tool "#!/bin/sh\nexit $code\n"]
        file attributes $path -permissions 0755
    }
    set ::saved [list $::env(PATH) [array get ::env PDK_ROOT]]
    set ::env(PATH) [file join $::tmp bin]:$::env(PATH)
    set ::env(PDK_ROOT) [file join $::tmp kit]
}

proc restore_tools {} {
    lassign $::saved path root
    set ::env(PATH) $path
    unset -nocomplain ::env(PDK_ROOT)
    array set ::env $root
}

test chain-1 {a missing netlist fails before ngspice runs} -setup fake_tools -body {
    uskel::study::chain_delay [file join $tmp chain] tt [file join $tmp none.sp]
} -cleanup restore_tools -returnCodes error -match glob -result {couldn't open*none.sp*}

test chain-2 {an ngspice that fails is an error} -setup fake_tools -body {
    uskel::study::chain_delay [file join $tmp chain] tt [write_case cells.sp "* cells\n"]
} -cleanup restore_tools -returnCodes error -match glob -result {ngspice failed on *fo4_chain.sp*}

test chain-3 {an ngspice run that writes no waveform is an error} -setup {fake_tools 0} -body {
    uskel::study::chain_delay [file join $tmp chain] tt [write_case cells.sp "* cells\n"]
} -cleanup restore_tools -returnCodes error -match glob -result {waveform file *chain.data is missing}

test chain-4 {a missing PDK_ROOT fails} -setup {
    set had_root [info exists env(PDK_ROOT)]
    if {$had_root} { set old_root $env(PDK_ROOT) }
    unset -nocomplain env(PDK_ROOT)
} -body {
    uskel::study::chain_delay [file join $tmp chain] tt [write_case cells.sp "* cells\n"]
} -cleanup {
    if {$had_root} { set env(PDK_ROOT) $old_root }
} -returnCodes error -result {PDK_ROOT is not set}

# ---- rules and rows --------------------------------------------------

# figures passing every rule
set points {tt/-40 tt/27 tt/120 ss/-40 ss/27 ss/120}
proc passing {} {
    set figures {}
    foreach at $::points {
        dict set figures $at {margin_switch 0.08 margin_tail 0.1 stack 0.01 off_upper 0.012 gain 1.55}
    }
    return $figures
}

# one figure changed
proc altered {figures at key value} {
    dict set figures $at $key $value
    return $figures
}

test rules-1 {a tail margin just under 50 mV is missed} {
    uskel::study::missed [altered [passing] ss/120 margin_tail 0.04999]
} {margin_tail}

test rules-2 {a tail margin of 50 mV is met} {
    uskel::study::missed [altered [passing] ss/120 margin_tail 0.05]
} {}

test rules-3 {misses in rule order} {
    uskel::study::missed [altered [altered [passing] tt/120 gain 1.4999] ss/-40 stack -0.001]
} {stack gain}

test rules-4 {a missing figure fails} -body {
    uskel::study::missed [dict replace [passing] tt/27 [dict remove [dict get [passing] tt/27] gain]]
} -returnCodes error -result {uskel::size: figure gain is missing at tt/27}

test agree-1 {the binding rule one width down} {
    uskel::study::agreement $record [dict create 7.28 [passing] \
        7.20 [altered [passing] tt/120 gain 1.498]]
} {gain tt/120}

test agree-2 {a chosen width that misses a rule fails} -body {
    uskel::study::agreement $record [dict create 7.28 [altered [passing] ss/120 stack -0.001] \
        7.20 [altered [passing] tt/120 gain 1.498]]
} -returnCodes error -result {the chosen width 7.28 um misses stack with the drawn tail}

test agree-3 {another binding rule fails} -body {
    uskel::study::agreement $record [dict create 7.28 [passing] \
        7.20 [altered [altered [passing] tt/120 gain 1.498] ss/120 margin_tail 0.03]]
} -returnCodes error -match glob -result {at 7.20 um the sweep finds 'tail margin at ss/120'*}

test agree-4 {the same rule at another point fails} -body {
    uskel::study::agreement $record [dict create 7.28 [passing] \
        7.20 [altered [passing] ss/120 gain 1.498]]
} -returnCodes error -match glob -result {at 7.20 um the sweep finds 'gain at ss/120'*}

test agree-5 {no miss one width down fails} -body {
    uskel::study::agreement $record [dict create 7.28 [passing] 7.20 [passing]]
} -returnCodes error -match glob -result {at 7.20 um*}

test floor-1 {the sweep stops three rows of 0.4 um past the first tail miss} {
    set uskel::study::first_tail ""
    set stops {}
    foreach width {4.44 4.32 4.20 3.12 3.08} {
        set figures [passing]
        if {$width <= 4.32} { dict set figures ss/120 margin_tail 0.048 }
        lappend stops [uskel::study::past_floor $width $figures]
    }
    list $uskel::study::first_tail $stops
} {4.32 {0 0 0 0 1}}

test rows-1 {grid rows, the width below the choice and each first miss} {
    set misses [dict create 7.28 {} 7.20 gain 7.12 gain 6.88 gain 6.80 {stack gain} \
        6.48 {stack gain} 6.40 {stack gain}]
    uskel::study::row_widths [dict keys $misses] $misses 0.4
} {7.28 7.20 6.88 6.80 6.48}

test rows-2 {the nearer width to a grid row, above it} {
    set misses [dict create 7.30 {} 7.10 {} 6.92 {} 6.87 {} 6.80 {}]
    uskel::study::row_widths [dict keys $misses] $misses 0.4
} {7.30 7.10 6.92}

test rows-3 {the nearer width to a grid row, below it} {
    set misses [dict create 7.30 {} 7.10 {} 6.93 {} 6.88 {} 6.80 {}]
    uskel::study::row_widths [dict keys $misses] $misses 0.4
} {7.30 7.10 6.88}

# ---- table ---------------------------------------------------------

test rst-1 {generated line first, then the sentence, then a simple table} {
    set lines [split [uskel::study::table_text "One sentence." {A {Long title}} {{1 x} {22 y}}] \n]
    lrange $lines 0 8
} [list ".. Generated by tclsh doc/study/pair_sweep.tcl (make study). Do not edit." "" \
    "One sentence." "" "==  ==========" "A   Long title" "==  ==========" "1   x" "22  y"]

# ---- summary ---------------------------------------------------------

set passed $::tcltest::numTests(Passed)
set failed [expr {$::tcltest::numTests(Failed) + $::tcltest::numTests(Skipped)}]
::tcltest::cleanupTests
file delete -force $tmp
puts "pair_sweep: $passed passed, $failed failed"
exit [expr {$failed > 0 ? 1 : 0}]
