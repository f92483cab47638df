# ------------------------------------------------------------------
#  test_review.tcl  Tests of the review runner, parser and decks
# ------------------------------------------------------------------

package require tcltest
::tcltest::configure -verbose e
namespace import ::tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
set review [file join $root doc study review]
source [file join $review run.tcl]

set cases    [file join $root tests cases review]
set fixtures [file join $root tests fixtures review]
set records  [file join $root tests cases size]
set one_path [file join $records stack_200u_1.dict]
set two_path [file join $records stack_200u_2.dict]
set base /tmp
if {[info exists env(TMPDIR)] && [file isdirectory $env(TMPDIR)]} {
    set base $env(TMPDIR)
}
set scratch [file join $base uskel_test_review_[pid]]
set python python3
if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} {
    set python $env(PYTHON_EXE)
}
file delete -force $scratch
file mkdir $scratch

# ---- helpers -----------------------------------------------------

proc spit {path text} {
    uskel::review::write_file $path $text
    return $path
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

# a case record with keys changed
proc record {name base changes} {
    set text {}
    foreach line [split [uskel::review::read_file [file join $::records $base.dict]] \n] {
        if {![string match "#*" $line]} {
            append text $line \n
        }
    }
    foreach {key value} $changes {
        dict set text $key $value
    }
    return [spit [file join $::scratch $name.dict] "[join [lmap {key value} $text {list $key $value}] \n]\n"]
}

proc sizes_of {one two} {
    uskel::review::sizes [uskel::review::read_record $one 1] [uskel::review::read_record $two 2]
}

# The define lines of DECK run on the control LINES in ngspice of their
# own, and the NAMES are printed back.
proc defined {deck lines names} {
    set text [list "review define test" "R1 a 0 1" ".control" "set numdgt=10"]
    foreach line [split [uskel::review::read_file [file join $::review $deck.sp]] \n] {
        if {[string match "define *" $line]} {
            lappend text $line
        }
    }
    lappend text {*}$lines {*}[lmap name $names {string cat "print " $name}] quit .endc .end
    set folder [file join $::scratch defined]
    file mkdir $folder
    spit [file join $folder test.sp] "[join $text \n]\n"
    set here [pwd]
    cd $folder
    try {
        set output [exec ngspice -b test.sp 2>@1]
    } finally {
        cd $here
    }
    uskel::review::faults $output $deck
    set found [uskel::review::figures $output $deck]
    return [lmap name $names {format %g [dict get $found $name]}]
}

proc fake_kit {{init 1}} {
    set kit [file join $::scratch kit ihp-sg13g2 libs.tech ngspice]
    file delete -force [file join $::scratch kit]
    file mkdir $kit
    if {$init} {
        spit [file join $kit .spiceinit] "set ngbehavior=hsa\n"
    }
    set ::saved_kit $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $::scratch kit]
}

proc restore_kit {} {
    set ::env(PDK_ROOT) $::saved_kit
}

# a stand-in ngspice for the fanout deck alone
proc fake_ngspice {script} {
    fake_kit
    set bin [file join $::scratch bin]
    file delete -force $bin
    file mkdir $bin
    file attributes [spit [file join $bin ngspice] "#!/bin/sh\n$script\n"] -permissions 0755
    set ::saved_path $::env(PATH)
    set ::env(PATH) $bin:$::env(PATH)
    unset -nocomplain ::auto_execs
    set ::saved_decks $uskel::review::decks
    set uskel::review::decks {fanout {tt ss}}
}

proc restore {} {
    restore_kit
    set ::env(PATH) $::saved_path
    unset -nocomplain ::auto_execs
    set uskel::review::decks $::saved_decks
    set uskel::review::lines_max 20000
}

proc run_fake {} {
    uskel::review::run_decks [file join $::scratch pool] "* sizes\n"
}

# ---- parser ------------------------------------------------------

set pins [uskel::review::read_file [file join $fixtures pins_tt.out]]

test parse-1 {a recorded pins.sp output gives every pin's figure and its meas lines} -body {
    set found [uskel::review::figures $pins pins/tt]
    list [lmap pin {a b1 b0 d m s u o} {format %.2f [dict get $found cin_$pin]}] \
        [dict get $found q_a_up] [dict size $found]
} -result {{16.19 27.06 26.42 16.23 16.20 27.06 11.40 15.08} -5.66744e-15 24}

test parse-2 {a figure the output lacks fails} -body {
    uskel::review::figure [dict create pins/tt [uskel::review::figures $pins pins/tt]] pins/tt cin_q
} -returnCodes error -result {pins at tt printed no cin_q}

test parse-3 {a garbled number, an empty one and nan fail} -body {
    lmap line {"cin_a = 1.619e+01x" "cin_a = " "cin_a = nan" "cin_a = 1.6 fF"} {
        fails {uskel::review::figures "cin_b = 2.0\n$line\n" pins/ss} "pins/ss: *"
    }
} -result {failed failed failed failed}

test parse-4 {a garbled meas trailer fails, and so does a name printed twice} -body {
    list [fails {uskel::review::figures "q_a_up = -5.6e-15 from= 0.0e+00 to= 2.0e-9x\n" pins} \
            "pins: q_a_up to: '2.0e-9x' is not a number"] \
        [fails {uskel::review::figures "q_a_up = -5.6e-15 at= 0.0e+00\n" pins} \
            "pins: 'q_a_up = -5.6e-15 at= 0.0e+00' is not a figure line"] \
        [fails {uskel::review::figures "cin_a = 1.0\ncin_a = 1.0\n" pins} "pins: cin_a printed twice"]
} -result {failed failed failed}

test faults-1 {an error line, a failed meas and a stop at the iteration limit fail} -body {
    list [fails {uskel::review::faults "Note: Starting dynamic gmin stepping\nError: no such vector v(y4)\n" fanout} \
            "fanout: ngspice reported 'Error: no such vector v(y4)'"] \
        [fails {uskel::review::faults " meas tran t9 when v(a)=0.5 cross=9 failed!\n" fanout} "fanout: *failed!'"] \
        [fails {uskel::review::faults "doAnalyses: TRAN:  Timestep too small; time = 1e-10, timestep = 1e-21\n" chain} \
            "chain: ngspice stopped at its iteration limit (itl1 = 100 for an operating point, itl4 = 10 for a time point): *"] \
        [fails {uskel::review::faults "op simulation(s) aborted\n" margin} "margin: ngspice stopped at its iteration limit *"] \
        [uskel::review::faults "Note: Dynamic gmin stepping completed\n" margin]
} -result {failed failed failed failed {}}

# ---- runs --------------------------------------------------------

test run-1 {each deck and corner runs with one thread and the iteration limits} -setup {
    fake_ngspice {grep -qx 'set num_threads=1' .spiceinit || exit 3
grep -qx '.options itl1=100 itl4=10' corner.sp || exit 4
echo "fo4_1 = 74.0"}
} -body {
    lsort -stride 2 [run_fake]
} -cleanup restore -result {fanout/ss {fo4_1 74.0} fanout/tt {fo4_1 74.0}}

test run-2 {an ngspice that exits non-zero fails} -setup {fake_ngspice {exit 1}} -body {
    run_fake
} -cleanup restore -returnCodes error -match glob -result {fanout at *: ngspice failed (child process exited abnormally), see *fanout.log}

test run-3 {an error on stderr fails though ngspice exits 0} -setup {
    fake_ngspice {echo "fo4_1 = 74.0"
echo "Error: no such vector v(y4)" >&2}
} -body {
    run_fake
} -cleanup restore -returnCodes error -match glob -result {fanout at *: ngspice reported 'Error: no such vector v(y4)'}

test run-4 {a run that prints the line limit passes, one line more fails} -setup {
    fake_ngspice {for n in 1 2 3 4; do echo "fo4_$n = 74.0"; done
grep -q mos_ss corner.sp && echo "fo4_5 = 74.0"
exit 0}
    set uskel::review::lines_max 4
} -body {
    set uskel::review::decks {fanout {tt}}
    set found [dict size [dict get [run_fake] fanout/tt]]
    set uskel::review::decks {fanout {ss}}
    list $found [fails run_fake "fanout at ss: ngspice printed more than 4 lines, see *fanout.log"]
} -cleanup restore -result {4 failed}

test run-5 {no ngspice on PATH fails} -setup {fake_ngspice {exit 0}} -body {
    set env(PATH) [file join $scratch nothing]
    unset -nocomplain ::auto_execs
    run_fake
} -cleanup restore -returnCodes error -result {ngspice is not on PATH}

test run-6 {a kit without .spiceinit fails before any run} -setup {fake_kit 0} -body {
    run_fake
} -cleanup restore_kit -returnCodes error -match glob -result {the kit's .spiceinit is missing at *}

test run-7 {a script that fails is an error} -body {
    uskel::review::script $python cuts.py [list [file join $scratch none.gds] TAIL]
} -returnCodes error -match glob -result {cuts.py failed: *no such file*}

# ---- picks and limits of the decks -------------------------------

test decks-1 {least4 and most4 of every deck find the extreme in each place} -body {
    set found {}
    foreach deck {chain margin limits} {
        set lines {}
        set names {}
        foreach {name arguments} {
            a {1, 2, 3, 4} b {2, 1, 4, 3} c {4, 3, 1, 2} d {3, 4, 2, 1}
        } {
            lappend lines "let least_$name = least4($arguments)" "let most_$name = most4($arguments)"
            lappend names least_$name most_$name
        }
        lappend found [defined $deck $lines $names]
    }
    lsort -unique $found
} -result {{1 4 1 4 1 4 1 4}}

test decks-2 {a device at half of the tail carries it, one just under does not} -body {
    lmap deck {margin limits} {
        defined $deck {"let half = carries(100e-6, 200e-6)" "let under = carries(99.999e-6, 200e-6)"} {half under}
    }
} -result {{1 0} {1 0}}

test decks-3 {a driver's outputs half the swing apart have switched, just under have not} -body {
    defined limits {"let apart = switched(0, 0.175, 0.35)" "let under = switched(0, 0.1749, 0.35)"
        "let swapped = switched(0.175, 0, 0.35)"} {apart under swapped}
} -result {1 0 0}

test decks-4 {the idle M3 share follows the lesser margin, either order, the first on a tie} -body {
    defined margin {"let first = share_of_least(-0.09, 1.8, -0.08, 1.5)"
        "let second = share_of_least(-0.08, 1.5, -0.09, 1.8)" "let tie = share_of_least(-0.09, 1.8, -0.09, 1.5)"} \
        {first second tie}
} -result {1.8 1.8 1.8}

test decks-5 {the lag spread takes the crossings inside the window, in either order} -body {
    defined toggle {
        "compose lag values 0.30 0.10 0.50 0.20 0.90"
        "compose inside values 1 1 1 1 0"
        "compose reversed values 0.20 0.50 0.10 0.30 0.05"
        "compose outside values 1 1 1 1 0"
        "let least = lag_least(lag, inside)" "let most = lag_most(lag, inside)"
        "let least_reversed = lag_least(reversed, outside)" "let most_reversed = lag_most(reversed, outside)"
    } {least most least_reversed most_reversed}
} -result {0.1 0.5 0.1 0.5}

# ---- document ----------------------------------------------------

test text-1 {a span prints one value when its ends print alike} -body {
    list [uskel::review::span 63.24 65.61 1] [uskel::review::span 12 12 0] [uskel::review::span 64.04 63.96 1]
} -result {{63.2 to 65.6} 12 64.0}

test text-2 {a record figure as text, absent as a dash, garbled fails} -body {
    list [uskel::review::record_figure {gain {tt/120 1.5018}} gain 1 3 ""] \
        [uskel::review::record_figure {} margin_m3 1e3 1 " mV"] \
        [fails {uskel::review::record_figure {gain {tt/120 1.5x}} gain 1 3 ""} "gain: '1.5x' is not a number"]
} -result {{1.502 at tt, 120 C} - failed}

test text-3 {the temperatures of a figure and the corner labels} -body {
    list [uskel::review::three {margin/tt {swing_m40 347.81 swing_27 350.86 swing_120 346.67}} margin/tt swing_%s 1] \
        [lmap corner {tt ss fs ff tt_high} {uskel::review::corner_label $corner}]
} -result {{347.8 / 350.9 / 346.7} {{tt 1.20 V} {ss 1.08 V} {fs 1.20 V} {ff 1.20 V} {tt 1.32 V}}}

# ---- sizes -------------------------------------------------------

set buffer [uskel::circuit::uskel_buf_2 [uskel::record::read [file join $records uskel_buf_2.dict]]]

# width and fingers of one device of the drawn buffer
proc drawn {name} {
    foreach device [dict get $::buffer devices] {
        lassign $device instance model nodes values
        if {$instance eq $name} {
            return [list [format %.2f [dict get $values w]] [dict get $values ng]]
        }
    }
    error "no device $name"
}

test sizes-1 {the committed records give the pair and tail that circuit.tcl draws} -body {
    set sizes [sizes_of $one_path $two_path]
    list [drawn MSW1] [drawn MT] [list [format %.2f [dict get $sizes wb]] [dict get $sizes ngb]] \
        [list [format %.2f [dict get $sizes wt]] [dict get $sizes ngt]]
} -result {{7.28 8} {33.52 8} {7.28 8} {33.52 8}}

test sizes-2 {a missing or garbled record fails} -body {
    list [fails {sizes_of [file join $scratch none.dict] $two_path} "sizing record *none.dict is missing"] \
        [fails {sizes_of [file join $cases garbled.dict] $two_path} "*garbled.dict:*: not a key and one value*"]
}  -result {failed failed}

test sizes-3 {a load length 2e-9 um apart fails, 5e-10 um apart passes} -body {
    list [fails {sizes_of [record a stack_200u_1 {rppd_l 6.540000002}] $two_path} "the records differ in rppd_l: *"] \
        [format %.3f [dict get [sizes_of [record a stack_200u_1 {rppd_l 6.5400000005}] $two_path] rl]]
} -result {failed 6.540}

test sizes-4 {a finger count other than circuit.tcl's fails} -body {
    list [fails {sizes_of [record a stack_200u_1 {pair_fingers 10}] $two_path} \
            "a 7.28 um pair is drawn in 8 fingers, the record says 10"] \
        [fails {sizes_of $one_path [record b stack_200u_2 {tail_fingers 10}]} \
            "the tail is drawn in 8 fingers, the record says 10"]
} -result {failed failed}

# The shared tail is the wider of the two, whichever record holds it.
test sizes-5 {the wider tail is shared, in either record} -body {
    set wide {wtail 33.28 wref 8.320}
    set narrow {wtail 29.52 wref 7.380}
    lmap {first second} [list $narrow $wide $wide $narrow] {
        set sizes [sizes_of [record a stack_200u_1 $first] [record b stack_200u_2 $second]]
        lmap key {wt ngt wt1} {dict get $sizes $key}
    }
} -result {{33.28 8 29.52} {33.28 8 33.28}}

# ---- command line ------------------------------------------------

test main-1 {an unknown option, an odd count or no PDK_ROOT fails} -body {
    set saved $env(PDK_ROOT)
    set verdicts [list [fails {uskel::review::main {-deck chain}} "usage: *"] \
        [fails {uskel::review::main {-out}} "usage: *"]]
    unset env(PDK_ROOT)
    lappend verdicts [fails {uskel::review::main {}} "PDK_ROOT is not set"]
} -cleanup {
    set env(PDK_ROOT) $saved
} -result {failed failed failed}

test main-2 {a missing GDS fails before any run} -body {
    uskel::review::main [list -gds [file join $scratch none.gds]]
} -returnCodes error -match glob -result {*none.gds is missing; run make first}

# ---- summary -----------------------------------------------------

set passed $::tcltest::numTests(Passed)
set failed [expr {$::tcltest::numTests(Failed) + $::tcltest::numTests(Skipped)}]
::tcltest::cleanupTests
file delete -force $scratch
puts "review: $passed passed, $failed failed"
exit [expr {$failed > 0 ? 1 : 0}]
