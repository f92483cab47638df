# ------------------------------------------------------------------
#  test_library.tcl  Cell table, Make include and sizing records
# ------------------------------------------------------------------

package require tcltest
::tcltest::configure -verbose e

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl record.tcl]
source [file join $root char cells.tcl]
source [file join $root char liberty.tcl]

set cases [file join $root tests cases size]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] uskel_library_[pid]]
file mkdir $scratch

proc spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc fails {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    if {![string match $pattern $message]} {
        return "wrong error: $message"
    }
    return failed
}

# cell names in signoff/uskel.toml
proc toml_cells {path} {
    set text [slurp $path]
    if {![regexp {\n\[library\][^\[]*?\ncells\s*=\s*\[([^\]]*)\]} $text -> list]} {
        error "$path: no cells list under \[library\]"
    }
    set library [regexp -all -inline {"([^"]+)"} $list]
    set library [lmap {quoted name} $library {set name}]
    set own {}
    foreach {match name} [regexp -all -inline {\n\[\[cell\]\]\s*\nname\s*=\s*"([^"]+)"} $text] {
        lappend own $name
    }
    return [list $library $own]
}

# ---- cell table against the signoff configuration -----------------

::tcltest::test table-1 {signoff lists exactly the cells of the table, in order} -body {
    lindex [toml_cells [file join $root signoff uskel.toml]] 0
} -result [uskel::library::cell_names]

::tcltest::test table-2 {every [[cell]] of signoff is a cell of the table} -body {
    set missing {}
    foreach name [lindex [toml_cells [file join $root signoff uskel.toml]] 1] {
        if {$name ni [uskel::library::cell_names]} {
            lappend missing $name
        }
    }
    set missing
} -result {}

::tcltest::test table-3 {a configuration with one cell less is told apart} -body {
    set text [slurp [file join $root signoff uskel.toml]]
    set path [spit [file join $scratch short.toml] [string map {{"uskel_fill_4"} {}} $text]]
    expr {[lindex [toml_cells $path] 0] eq [uskel::library::cell_names]}
} -result 0

::tcltest::test table-4 {a configuration without a cells list fails} -body {
    fails {toml_cells [spit [file join $scratch none.toml] "\[library\]\nlayout = \"x\"\n"]} "*no cells list*"
} -result failed

::tcltest::test table-5 {every entry has its required fields} -body {
    foreach name [uskel::library::cell_names] {
        uskel::library::cell $name
    }
    set ok
} -setup {set ok 1} -result 1

::tcltest::test table-6 {an entry without a tail current fails} -body {
    set saved $uskel::library::cells
    dict unset uskel::library::cells uskel_buf_2 tail
    set result [fails {uskel::library::cell uskel_buf_2} "*uskel_buf_2 has no 'tail'*"]
    set uskel::library::cells $saved
    set result
} -result failed

::tcltest::test table-7 {an unknown cell fails} -body {
    fails {uskel::library::field nokit_cell pins} "*unknown cell*"
} -result failed

::tcltest::test table-8 {the char lookups read the same table} -body {
    list [uskel::char::port_names uskel_buf_2] [uskel::char::cell_kind uskel_fill_2] \
        [expr {$uskel::char::swing == $uskel::library::swing}]
} -result {{A A_N Y Y_N VBN VDD VSS} filler 1}

# [[cell]] blocks as {name legal levels}
proc toml_cell_keys {path} {
    set result {}
    foreach block [lrange [split [string map [list "\n\[\[cell\]\]" \x01] [slurp $path]] \x01] 1 end] {
        set block [lindex [split [string map [list "\n\[" \x02] $block] \x02] 0]
        set name ""
        set legal ""
        set levels {}
        regexp -line {^name\s*=\s*"([^"]*)"} $block -> name
        regexp -line {^legal\s*=\s*"([^"]*)"} $block -> legal
        foreach {match pin low high} [regexp -all -inline {([A-Za-z_]+) = \["([^"]*)", "([^"]*)"\]} $block] {
            dict set levels $pin [list $low $high]
        }
        lappend result [list $name $legal $levels]
    }
    return $result
}

# "vdd - 0.275" as 0.275, "vdd" as 0
proc below_vdd {level} {
    if {$level eq "vdd"} {
        return 0.0
    }
    if {![regexp {^vdd - ([0-9.]+)$} $level -> drop]} {
        error "level '$level' is not VDD less a number"
    }
    return $drop
}

::tcltest::test table-9 {signoff's legal pairs are the input signal pins of the table} -body {
    set result {}
    foreach entry [toml_cell_keys [file join $root signoff uskel.toml]] {
        lassign $entry name legal levels
        if {$legal eq ""} {
            continue
        }
        set inputs {}
        foreach pin [uskel::library::field $name pins] {
            lassign $pin pin_name direction role
            if {$direction eq "input" && $role eq "signal"} {
                lappend inputs $pin_name
            }
        }
        set named [lsort [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $legal]]
        lappend result $name [expr {$named eq [lsort $inputs]}]
    }
    set result
} -result {uskel_buf_2 1 uskel_and2_2 1 uskel_or2_2 1 uskel_dlat_2 1}

::tcltest::test table-10 {signoff's levels follow the table's swing} -body {
    set swing $uskel::library::swing
    set result {}
    foreach entry [toml_cell_keys [file join $root signoff uskel.toml]] {
        lassign $entry name legal levels
        dict for {pin pair} $levels {
            lassign [lmap level $pair {below_vdd $level}] low high
            set direction [lindex [lsearch -inline -index 0 [uskel::library::field $name pins] $pin] 1]
            if {$direction eq "input"} {
                lappend result [expr {abs($low - $swing) < 1e-9 && $high == 0}]
            } else {
                lappend result [expr {abs(($low + $high) / 2.0 - $swing / 2.0) < 1e-9}]
            }
        }
    }
    list [llength $result] [lsort -unique $result]
} -result {22 1}

::tcltest::test table-11 {a level that is no drop below VDD fails} -body {
    list [fails {below_vdd "vdd + 0.1"} "*not VDD less a number*"] [below_vdd "vdd - 0.35"]
} -result {failed 0.35}

# ---- stacks -------------------------------------------------------

::tcltest::test stack-1 {a one-level cell takes its own stack and the two-level one} -body {
    list [uskel::library::stacks_of uskel_buf_2] [uskel::library::stacks_of uskel_bias]
} -result {{stack_200u_1 stack_200u_2} {stack_200u_1 stack_200u_2}}

::tcltest::test stack-2 {stack parameters from the name} -body {
    uskel::library::stack_parameters stack_400u_2
} -result {iss 400e-6 swing 0.35 fanout 4 ltail 1.0 levels 2}

::tcltest::test stack-3 {a garbled stack name fails} -body {
    list [fails {uskel::library::stack_parameters stack_200u_3} "*no stack name*"] \
        [fails {uskel::library::stack_parameters stack_u_1} "*no stack name*"]
} -result {failed failed}

::tcltest::test stack-4 {a tail current off the whole uA fails} -body {
    list [fails {uskel::library::stack_name 200.5e-6 1} "*whole number of uA*"] \
        [fails {uskel::library::stack_name -2e-4 1} "*positive*"]
} -result {failed failed}

::tcltest::test stack-5 {a filler is not sized} -body {
    fails {uskel::library::stacks_of uskel_fill_1} "*not sized*"
} -result failed

# ---- Make include -------------------------------------------------

::tcltest::test make-1 {the include lists cells, stacks and contact currents} -body {
    set text [uskel::library::make_text]
    list [string match "# Written by tclsh tcl/library.tcl make*" $text] \
        [regexp {\nCELLS    := uskel_bias uskel_buf_2 uskel_and2_2 uskel_or2_2 uskel_dlat_2 uskel_fill_1 uskel_fill_2 uskel_fill_4\n} $text] \
        [regexp {\nSTACKS   := stack_200u_1 stack_200u_2\n} $text] \
        [regexp {\nCONTACTS := --iss uskel_bias=50e-6 --iss uskel_buf_2=200e-6 --iss uskel_and2_2=200e-6 --iss uskel_or2_2=200e-6 --iss uskel_dlat_2=200e-6\n} $text] \
        [regexp {\nbuild/size/uskel_buf_2.dict: build/size/stack_200u_1.dict build/size/stack_200u_2.dict\n} $text] \
        [regexp {\nbuild/size/uskel_and2_2.dict: build/size/stack_200u_2.dict build/size/stack_200u_1.dict\n} $text]
} -result {1 1 1 1 1 1}

::tcltest::test make-2 {the command line writes the include} -body {
    set code [catch {exec tclsh [file join $root tcl library.tcl] make} output]
    list $code [expr {$output eq [string trimright [uskel::library::make_text] \n]}]
} -result {0 1}

::tcltest::test make-3 {a wrong command line fails} -body {
    catch {exec tclsh [file join $root tcl library.tcl] nokit 2>@1} output
} -result 1

# ---- record files -------------------------------------------------

::tcltest::test record-1 {a record written is read back unchanged} -body {
    set record {iss 0.0002 margin_switch {tt/120 0.08263} wpair_rule {gain at tt/120}}
    set path [file join $scratch round.dict]
    uskel::record::write $path $record "test"
    list [expr {[uskel::record::read $path] eq $record}] [lindex [split [slurp $path] \n] 0]
} -result {1 {# Written by test}}

::tcltest::test record-2 {a missing record fails} -body {
    fails {uskel::record::read [file join $scratch none.dict]} "*is missing*"
} -result failed

::tcltest::test record-3 {a line of three words fails} -body {
    fails {uskel::record::read [spit [file join $scratch three.dict] "iss 0.0002\nwpair 7.28 um\n"]} "*:2: not a key and one value*"
} -result failed

::tcltest::test record-4 {an unbalanced brace fails} -body {
    fails {uskel::record::read [spit [file join $scratch brace.dict] "gain \{tt/120 1.5\n"]} "*:1: not a key*"
} -result failed

::tcltest::test record-5 {a key given twice fails} -body {
    fails {uskel::record::read [spit [file join $scratch twice.dict] "wpair 7.28\nwpair 7.20\n"]} "*'wpair' appears twice*"
} -result failed

::tcltest::test record-6 {a record of comments only fails} -body {
    fails {uskel::record::read [spit [file join $scratch empty.dict] "# nothing\n\n"]} "*holds no entry*"
} -result failed

::tcltest::test record-7 {a width that is no positive decimal number fails} -body {
    set result [fails {uskel::record::require {wtail 30} wpair x} "*has no 'wpair'*"]
    foreach value {wide nan inf 0x10 -7.28 0 { 7.28}} {
        lappend result [fails {uskel::record::require [list wpair $value] wpair x} "*'wpair' is not a positive number*"]
    }
    lappend result [uskel::record::require {wpair 7.28 iss 2e-4} {wpair iss} x]
} -result {failed failed failed failed failed failed failed failed {wpair 7.28 iss 2e-4}}

# ---- cell records -------------------------------------------------

proc cell_record {own_tail other_tail} {
    set folder [file join $::scratch cell_[incr ::cell_runs]]
    file mkdir $folder
    set one [uskel::record::read [file join $::cases stack_200u_1.dict]]
    set two [uskel::record::read [file join $::cases stack_200u_2.dict]]
    uskel::record::write [file join $folder stack_200u_1.dict] [dict replace $one wtail $own_tail] test
    uskel::record::write [file join $folder stack_200u_2.dict] [dict replace $two wtail $other_tail] test
    set out [file join $folder uskel_buf_2.dict]
    uskel::record::cell uskel_buf_2 $out test
    return [uskel::record::read $out]
}

::tcltest::test cell-1 {the wider two-level tail is drawn} -body {
    set record [cell_record 29.52 33.52]
    list [dict get $record wtail] [dict get $record wtail_own] [dict get $record tail_stack] \
        [dict get $record wref] [dict get $record cell]
} -result {33.52 29.52 2 8.380 uskel_buf_2}

::tcltest::test cell-2 {the wider own tail is kept} -body {
    set record [cell_record 33.28 29.52]
    list [dict get $record wtail] [dict get $record tail_stack] [dict get $record wref]
} -result {33.28 1 7.380}

::tcltest::test cell-3 {a missing stack record fails} -body {
    set folder [file join $scratch lonely]
    file mkdir $folder
    file copy -force [file join $cases stack_200u_1.dict] $folder
    fails {uskel::record::cell uskel_buf_2 [file join $folder uskel_buf_2.dict] test} "*stack_200u_2.dict is missing*"
} -result failed

::tcltest::test cell-4 {the committed case is what the step writes from its stacks} -body {
    set folder [file join $scratch again]
    file mkdir $folder
    foreach name {stack_200u_1 stack_200u_2} {
        file copy -force [file join $cases $name.dict] $folder
    }
    uskel::record::cell uskel_buf_2 [file join $folder uskel_buf_2.dict] test
    expr {[uskel::record::read [file join $folder uskel_buf_2.dict]] eq
          [uskel::record::read [file join $cases uskel_buf_2.dict]]}
} -result 1

# ---- swing for the Liberty thresholds -----------------------------

# The bias and buffer records take the swings given, '-' for none, and
# the other sized cells a copy of the buffer's record at 0.35 V.
proc swing_folder {name swings} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    foreach cell [uskel::library::sized_cells] {
        set swing 0.35
        set case [file join $::cases uskel_buf_2.dict]
        if {$cell in {uskel_bias uskel_buf_2}} {
            set swing [lindex $swings [lsearch -exact {uskel_bias uskel_buf_2} $cell]]
            set case [file join $::cases $cell.dict]
        }
        set record [uskel::record::read $case]
        if {$swing ne "-"} {
            uskel::record::write [file join $folder $cell.dict] [dict replace $record swing $swing] test
        }
    }
    return $folder
}

::tcltest::test swing-1 {the records' common swing is taken} -body {
    uskel::liberty::record_swing [swing_folder same {0.35 0.35}]
} -result 0.35

::tcltest::test swing-2 {different swings fail, in both orders} -body {
    list [fails {uskel::liberty::record_swing [swing_folder apart1 {0.35 0.40}]} "*different swings*"] \
        [fails {uskel::liberty::record_swing [swing_folder apart2 {0.40 0.35}]} "*different swings*"]
} -result {failed failed}

::tcltest::test swing-3 {a missing record fails} -body {
    fails {uskel::liberty::record_swing [swing_folder missing {0.35 -}]} "*uskel_buf_2.dict is missing*"
} -result failed

::tcltest::test swing-4 {a garbled swing fails} -body {
    fails {uskel::liberty::record_swing [swing_folder garbled {0.35 wide}]} "*'swing' is not a positive number*"
} -result failed

# ---- summary ------------------------------------------------------

file delete -force $scratch
set total   $::tcltest::numTests(Total)
set failed  $::tcltest::numTests(Failed)
set skipped $::tcltest::numTests(Skipped)
puts "library: [expr {$total - $failed - $skipped}] passed, [expr {$failed + $skipped}] failed"
exit [expr {$failed + $skipped ? 1 : 0}]
