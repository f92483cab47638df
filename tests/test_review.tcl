# ------------------------------------------------------------------
#  test_review.tcl  Tests of the review sizes, runner and figures
# ------------------------------------------------------------------

package require tcltest
::tcltest::configure -verbose e
namespace import ::tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
set review [file join $root doc study review]
source [file join $review run.tcl]

# sizes.tcl defines its own uskel::review::main and command, which
# run.tcl replaces, so its tests run in an interpreter of their own.
interp create sizes
sizes eval [list source [file join $review sizes.tcl]]

set cases   [file join $root tests cases review]
set records [file join $root tests cases size]
set base /tmp
if {[info exists env(TMPDIR)] && [file isdirectory $env(TMPDIR)]} {
    set base $env(TMPDIR)
}
set scratch [file join $base uskel_test_review_[pid]]
file delete -force $scratch
file mkdir $scratch

set python python3
if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} {
    set python $env(PYTHON_EXE)
}

# ---- helpers -----------------------------------------------------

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

proc plain_record {path} {
    set text {}
    foreach line [split [slurp $path] \n] {
        if {![string match "#*" $line]} {
            append text $line \n
        }
    }
    return $text
}

# a case record with keys changed, "-" removing a key
proc record {name base changes} {
    set text [plain_record [file join $::records $base.dict]]
    foreach {key value} $changes {
        if {$value eq "-"} {
            dict unset text $key
        } else {
            dict set text $key $value
        }
    }
    set lines [lmap {key value} $text {list $key $value}]
    return [spit [file join $::scratch $name.dict] "[join $lines \n]\n"]
}

# sizes.sp for two record files, read back as run.tcl reads it
proc sizes_of {one two} {
    set text [sizes eval [list apply {{one two} {
        uskel::review::sizes_text [uskel::review::read_record $one 1] \
            [uskel::review::read_record $two 2] [list $one $two]
    }} $one $two]]
    return [uskel::review::read_sizes [spit [file join $::scratch sizes.sp] $text]]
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

proc micro {value} {
    return [format %.3f [expr {$value * 1e6}]]
}

# widths in um, finger counts whole
proc listed {sizes keys} {
    lmap key $keys {
        if {[string match ng* $key]} {
            expr {int([dict get $sizes $key])}
        } else {
            micro [dict get $sizes $key]
        }
    }
}

proc fixed {digits values} {
    return [lmap value $values {format %.${digits}f $value}]
}

# w and ng of one device of a circuit of tcl/circuit.tcl
proc drawn {circuit name} {
    foreach device [dict get $circuit devices] {
        lassign $device instance model nodes values
        if {$instance eq $name} {
            return $values
        }
    }
    error "no device $name"
}

set one_path [file join $records stack_200u_1.dict]
set two_path [file join $records stack_200u_2.dict]

# ---- sizes.tcl, committed records --------------------------------

set buffer [uskel::circuit::uskel_buf_2 [plain_record [file join $records uskel_buf_2.dict]]]
set bias   [uskel::circuit::uskel_bias [plain_record [file join $records uskel_bias.dict]]]
set mirror [uskel::circuit::mirror [plain_record $one_path]]
set written [file join $scratch committed.sp]

test sizes-1 {the committed records give the buffer and bias that circuit.tcl draws} -body {
    exec [info nameofexecutable] [file join $review sizes.tcl] $one_path $two_path $written
    listed [uskel::review::read_sizes $written] {wb ngb wt ngt wr ngr rw rl}
} -result [list \
    [format %.3f [dict get [drawn $buffer MSW1] w]] [dict get [drawn $buffer MSW1] ng] \
    [format %.3f [dict get [drawn $buffer MT] w]] [dict get [drawn $buffer MT] ng] \
    [format %.3f [dict get [drawn $bias MREF] w]] [dict get [drawn $bias MREF] ng] \
    [format %.3f [dict get [drawn $buffer RL1] w]] [format %.3f [dict get [drawn $buffer RL1] l]]]

test sizes-2 {the two-level pairs and the one-level tail as circuit.tcl draws them} -body {
    listed [uskel::review::read_sizes $written] {wp ngp wl ngl wt1 ngt1 wr1 ngr1}
} -result [list \
    [format %.3f [uskel::circuit::grid_width 10.80 [uskel::circuit::fingers 10.80 pair]]] \
    [uskel::circuit::fingers 10.80 pair] \
    [format %.3f [uskel::circuit::grid_width 17.64 [uskel::circuit::fingers 17.64 pair]]] \
    [uskel::circuit::fingers 17.64 pair] \
    [format %.3f [expr {[dict get $mirror finger] * [dict get $mirror tail_count]}]] \
    [dict get $mirror tail_count] \
    [format %.3f [expr {[dict get $mirror finger] * [dict get $mirror ref_count]}]] \
    [dict get $mirror ref_count]]

test sizes-3 {the 400 mV load is 2 kohm within half a grid step} -body {
    set sizes [uskel::review::read_sizes $written]
    set resistance [uskel::sizing::rppd_res [micro [dict get $sizes rl40]] [micro [dict get $sizes rw]]]
    list [dict get $sizes sw40] [expr {abs($resistance - 2000.0) <= 260.0 * 0.0025 / 1.006}]
} -result {0.40 1}

# ---- sizes.tcl, broken records -----------------------------------

test records-1 {a missing record fails} -body {
    sizes_of [file join $scratch none.dict] $two_path
} -returnCodes error -match glob -result {sizing record *none.dict is missing}

test records-2 {a record cut off inside a brace fails} -body {
    sizes_of [file join $cases garbled.dict] $two_path
} -returnCodes error -match glob -result {*garbled.dict:*: not a key and one value*}

test records-3 {a size that is no number fails} -body {
    sizes_of [record wide stack_200u_1 {wpair 7.28um}] $two_path
} -returnCodes error -match glob -result {*: 'wpair' is not a positive number: '7.28um'}

test records-4 {a record without a needed key fails} -body {
    sizes_of $one_path [record nolower stack_200u_2 {lower_fingers -}]
} -returnCodes error -match glob -result {*has no 'lower_fingers'}

test records-5 {the records in swapped order fail} -body {
    list [fails {sizes_of $two_path $one_path} "*: levels 2, expected 1"] \
        [fails {sizes_of $one_path $one_path} "*has no 'wlower'"]
} -result {failed failed}

test records-6 {records that differ in a shared figure fail, either record changed} -body {
    set found {}
    foreach {key value} {iss 0.00021 swing 0.40 iref 4e-05 rppd_w 1.2 rppd_l 7.0 ltail 1.2} {
        lappend found [fails {sizes_of [record a stack_200u_1 [list $key $value]] $two_path} \
            "the records differ in $key: *"]
        lappend found [fails {sizes_of $one_path [record b stack_200u_2 [list $key $value]]} \
            "the records differ in $key: *"]
    }
    lsort -unique $found
} -result failed

test records-7 {a load length 2e-9 um apart fails, 5e-10 um apart passes} -body {
    list [fails {sizes_of [record a stack_200u_1 {rppd_l 6.540000002}] $two_path} "the records differ in rppd_l: *"] \
        [listed [sizes_of [record a stack_200u_1 {rppd_l 6.5400000005}] $two_path] rl]
} -result {failed 6.540}

# The decks draw every pair at lp, the one-level lpair.
test records-8 {records that differ in pair length fail} -body {
    sizes_of $one_path [record b stack_200u_2 {lpair 0.150}]
} -returnCodes error -match glob -result {*lpair*}

test records-9 {a lower pair longer than the upper pair fails} -body {
    sizes_of $one_path [record b stack_200u_2 {llower 0.150}]
} -returnCodes error -match glob -result {*llower*}

# ---- sizes.tcl, finger counts ------------------------------------

test fingers-1 {a pair finger count other than circuit.tcl's fails} -body {
    list [fails {sizes_of [record a stack_200u_1 {pair_fingers 10}] $two_path} \
            "a 7.28 um pair is drawn in 8 fingers, the record says 10"] \
        [fails {sizes_of $one_path [record b stack_200u_2 {pair_fingers 10}]} \
            "a 10.80 um pair is drawn in 12 fingers, the record says 10"] \
        [fails {sizes_of $one_path [record b stack_200u_2 {lower_fingers 16}]} \
            "a 17.64 um pair is drawn in 18 fingers, the record says 16"]
} -result {failed failed failed}

test fingers-2 {a shared tail finger count other than circuit.tcl's fails} -body {
    sizes_of $one_path [record b stack_200u_2 {tail_fingers 10}]
} -returnCodes error -result {the tail is drawn in 8 fingers, the record says 10}

test fingers-3 {a one-level tail finger count other than circuit.tcl's fails} -body {
    sizes_of [record a stack_200u_1 {tail_fingers 10}] $two_path
} -returnCodes error -match glob -result {*tail*8 fingers*10*}

test fingers-4 {a pair of 8.00 um takes 8 fingers, one of 8.01 um takes 10} -body {
    set sizes [sizes_of [record a stack_200u_1 {wpair 8.00 pair_fingers 8}] $two_path]
    set found [listed $sizes {wb ngb}]
    lappend found [fails {sizes_of [record a stack_200u_1 {wpair 8.01 pair_fingers 8}] $two_path} \
        "a 8.01 um pair is drawn in 10 fingers, the record says 8"]
    concat $found [listed [sizes_of [record a stack_200u_1 {wpair 8.01 pair_fingers 10}] $two_path] {wb ngb}]
} -result {8.000 8 failed 8.100 10}

# The shared tail is the wider of the two, whichever record holds it.
test fingers-5 {the wider tail is shared, in either record} -body {
    set wide {wtail 33.28 wref 8.320}
    set narrow {wtail 29.52 wref 7.380}
    set found {}
    foreach {first second} [list $narrow $wide $wide $narrow] {
        set sizes [sizes_of [record a stack_200u_1 $first] [record b stack_200u_2 $second]]
        lappend found [listed $sizes {wt ngt wr ngr wt1}]
    }
    set found
} -result {{33.280 8 8.320 2 29.520} {33.280 8 8.320 2 33.280}}

# ---- sizes.tcl command line --------------------------------------

test command-1 {a garbled record exits 1 and writes nothing} -body {
    set out [file join $scratch command.sp]
    set code [catch {exec [info nameofexecutable] [file join $review sizes.tcl] \
        [file join $cases garbled.dict] $two_path $out} message]
    list $code [string match "sizes: *garbled.dict:*: not a key and one value*" $message] [file exists $out]
} -result {1 1 0}

test command-2 {a wrong argument count exits 1 with the usage} -body {
    catch {exec [info nameofexecutable] [file join $review sizes.tcl] $one_path} message
    set message
} -match glob -result {sizes: usage: *}

# ---- numbers -----------------------------------------------------

test number-1 {plain numbers pass} -body {
    lmap text {0 -1 1. .5 +.5 1e-3 -2.5E+02 1e300 1e-400} {uskel::review::number $text x}
} -result {0 -1 1. .5 +.5 1e-3 -2.5E+02 1e300 1e-400}

test number-2 {text that is no number fails, and so does one just past 1e300} -body {
    lsort -unique [lmap text {"" - 1e 1..2 0x10 nan inf 7.28u 1.0000001e300 -1e400} {
        fails {uskel::review::number $text x} "x: '$text' is not a number"
    }]
} -result failed

test spice-1 {scale suffixes} -body {
    lmap text {7.280u 200u 50u 0.35 1k 2.5f 3p 4n 5m -5f} {
        format %.4g [uskel::review::spice_value $text]
    }
} -result {7.28e-06 0.0002 5e-05 0.35 1000 2.5e-15 3e-12 4e-09 0.005 -5e-15}

test spice-2 {garbled values fail} -body {
    list {*}[lmap text {7.28uu u 8x 1meg 7,28u ""} {
        fails {uskel::review::spice_value $text} "'$text' is not a SPICE value"
    }] [fails {uskel::review::spice_value 1..2u} "value 1..2u: '1..2' is not a number"]
} -result {failed failed failed failed failed failed failed}

# ---- least, most, span -------------------------------------------

test pick-1 {least and most of unequal values, both orders} -body {
    list [uskel::review::least {3 -1}] [uskel::review::least {-1 3}] \
        [uskel::review::most {3 -1}] [uskel::review::most {-1 3}]
} -result {-1 -1 3 3}

test pick-2 {an empty list or a word fails} -body {
    list [fails {uskel::review::least {}} *] [fails {uskel::review::most {}} *] \
        [fails {uskel::review::least {1 abc}} *]
} -result {failed failed failed}

test span-1 {a range in either order, one value when the ends round alike} -body {
    list [uskel::review::span {12.34 10.06} 1] [uskel::review::span {10.06 12.34} 1] \
        [uskel::review::span {10.04 10.01} 1] [uskel::review::span {7 7} 0]
} -result {{10.1 to 12.3} {10.1 to 12.3} 10.0 7}

# ---- read_sizes --------------------------------------------------

set good_sizes [slurp [file join $cases sizes.sp]]

test read-1 {the case sizes file reads} -body {
    set sizes [uskel::review::read_sizes [file join $cases sizes.sp]]
    list [micro [dict get $sizes wb]] [dict get $sizes ngb] [micro [dict get $sizes rl40]] \
        [micro [dict get $sizes iss]] [dict get $sizes sw]
} -result {7.280 8 7.510 200.000 0.35}

test read-2 {a missing sizes file fails} -body {
    uskel::review::read_sizes [file join $scratch none.sp]
} -returnCodes error -match glob -result {*none.sp is missing; make review writes it*}

test read-3 {a value with an unknown suffix fails} -body {
    uskel::review::read_sizes [spit [file join $scratch suffix.sp] \
        [string map {"wb   = 7.280u" "wb   = 7.280x"} $good_sizes]]
} -returnCodes error -result {'7.280x' is not a SPICE value}

test read-4 {a param that lost its equals sign fails} -body {
    uskel::review::read_sizes [spit [file join $scratch equals.sp] \
        [string map {"ngb  = 8" "ngb  8"} $good_sizes]]
} -returnCodes error -match glob -result {*equals.sp: '.param wb*ngb  8' holds more than name = value pairs}

test read-5 {a word left over on a param line fails} -body {
    uskel::review::read_sizes [spit [file join $scratch leftover.sp] \
        [string map {"ngb  = 8" "ngb  = 8 wide"} $good_sizes]]
} -returnCodes error -match glob -result {*}

# ---- results -----------------------------------------------------

test results-1 {a clean ngspice output parses} -body {
    uskel::review::results [slurp [file join $cases ngspice_good.txt]] fanout/tt
} -result {delay_fo4_1 7.3543 delay_fo4_2 7.102 margin_low -1.25e-02}

# A failed meas leaves the last value of its vector, which the next
# echo prints again, so the error lines are the only sign.
test results-2 {ngspice output with a failed meas fails} -body {
    uskel::review::results [slurp [file join $cases ngspice_error.txt]] fanout/tt
} -returnCodes error -result {fanout/tt: ngspice reported 'meas tran out_4_2 when v(b)=0.5 cross=2 failed!'}

test results-3 {an error line of ngspice fails} -body {
    uskel::review::results "[slurp [file join $cases ngspice_good.txt]]\nError: no such vector v(zz)\n" fanout/tt
} -returnCodes error -result {fanout/tt: ngspice reported 'Error: no such vector v(zz)'}

test results-4 {a name printed twice fails} -body {
    uskel::review::results "result gain 1.5\nresult gain 1.5\n" x
} -returnCodes error -result {x: gain printed twice}

test results-5 {a value that is no number fails, an empty one too} -body {
    list [fails {uskel::review::results "result gain 1.5.1\n" x} "x: gain: '1.5.1' is not a number"] \
        [fails {uskel::review::results "result gain \n" x} "x: gain: '' is not a number"] \
        [fails {uskel::review::results "result gain 1 2\n" x} "x: gain: '1 2' is not a number"]
} -result {failed failed failed}

test results-6 {a result not printed fails} -body {
    uskel::review::get {gain 1.5} delay_fo4_1 fanout.sp
} -returnCodes error -result {fanout.sp printed no delay_fo4_1}

# ---- chain, pins, outputs, fan-out -------------------------------

# stage delays of 10, 20, 30 and 40 ps on every copy and edge
proc chain_found {{changes {}}} {
    set found {}
    foreach copy {lo la uo ua mo ma} {
        foreach edge {1 2} {
            set time [expr {$edge * 1e-9}]
            foreach net {d b n1 n2 q} step {0 10 20 30 40} {
                set time [expr {$time + $step * 1e-12}]
                dict set found cross_${net}_${copy}_$edge $time
            }
        }
    }
    return [dict merge $found $changes]
}

test chain-1 {stage delays by pin choice} -body {
    set figures [uskel::review::chain_figures [chain_found]]
    list [fixed 1 [dict get $figures u/mux]] [fixed 1 [dict get $figures m/latch]] \
        [fixed 1 [dict get $figures l/path]]
} -result {{10.0 10.0 10.0 10.0} {40.0 40.0 40.0 40.0} {90.0 90.0 90.0 90.0}}

test chain-2 {a stage of no delay fails, one of 1 fs passes} -body {
    set at [dict get [chain_found] cross_b_uo_1]
    list [fails {uskel::review::chain_figures [chain_found [list cross_n1_uo_1 $at]]} \
            "chain.sp: first of copy uo, edge 1, is 0.0 ps"] \
        [format %.3f [lindex [dict get [uskel::review::chain_figures \
            [chain_found [list cross_n1_uo_1 [expr {$at + 1e-15}]]]] u/first] 0]]
} -result {failed 0.001}

test chain-3 {a missing crossing fails} -body {
    uskel::review::chain_figures [dict remove [chain_found] cross_q_ma_2]
} -returnCodes error -result {chain.sp printed no cross_q_ma_2}

proc pin_found {{changes {}}} {
    set found {}
    foreach pin {a b1 b0 d m s u o} {
        dict set found cin_${pin}_rise 2.0
        dict set found cin_${pin}_fall 3.0
    }
    return [dict merge $found $changes]
}

test pins-1 {mean of the rising and falling charge} -body {
    dict get [uskel::review::pin_figures [pin_found {cin_d_rise 4.0}]] d
} -result 3.5

test pins-2 {a charge of zero fails on either edge, a small one passes} -body {
    list [fails {uskel::review::pin_figures [pin_found {cin_s_rise 0}]} "pins.sp: pin s charges 0 fF and 3.0 fF"] \
        [fails {uskel::review::pin_figures [pin_found {cin_s_fall 0}]} "pins.sp: pin s charges 2.0 fF and 0 fF"] \
        [dict get [uskel::review::pin_figures [pin_found {cin_s_rise 1e-3 cin_s_fall 1e-3}]] s]
} -result {failed failed 0.001}

test outputs-1 {mean of high and low state, M3 low only} -body {
    set found {r_load 1750 c_bh 1 c_bln 2 c_ah 3 c_aln 4 c_dh 5 c_dln 6 c_mh 7 c_mln 9 c_am 4.5}
    uskel::review::output_figures $found
} -result {r_load 1750 buffer 1.5 and2 3.5 dlat 5.5 mux2 8.0 and2_m3 4.5}

test fanout-1 {delays by load and edge, a zero delay fails} -body {
    set found {delay_fo4_1 28.1 delay_fo4_2 27.5 delay_fo1_1 12.0 delay_fo1_2 0.001}
    list [uskel::review::fanout_figures $found] \
        [fails {uskel::review::fanout_figures [dict replace $found delay_fo1_2 0]} \
            "fanout.sp: fan-out 1 edge 2 delay is 0 ps"]
} -result {{fo4 {28.1 27.5} fo1 {12.0 0.001}} failed}

# ---- margin figures ----------------------------------------------

set iss 200e-6

# A healthy AND2 at every temperature. Vectors 10 and 11 steer the tail
# through the upper pair, 00 and 01 through M3.
proc margin_found {{changes {}}} {
    set iss $::iss
    set found {}
    foreach celsius {-40 27 120} {
        set at _$celsius
        foreach cell {buffer buffer_wide buffer_ideal} {
            dict set found ${cell}_xmsw1_margin$at 0.09
        }
        foreach cell {nominal wide bare own} {
            foreach vector {00 01 10 11} {
                set prefix ${cell}_$vector
                set upper [expr {$vector in {10 11}}]
                dict set found ${prefix}_tail$at 0.30
                dict set found ${prefix}_output$at [expr {$vector in {00 10} ? 0.35 : -0.35}]
                dict set found ${prefix}_xmt_ids$at $iss
                dict set found ${prefix}_xmt_margin$at 0.12
                dict set found ${prefix}_xma_ids$at [expr {$vector eq "10" ? $iss : 1e-9}]
                dict set found ${prefix}_xman_ids$at [expr {$vector eq "11" ? $iss : 1e-9}]
                dict set found ${prefix}_xma_margin$at [expr {$vector eq "10" ? 0.10 : -0.20}]
                dict set found ${prefix}_xman_margin$at [expr {$vector eq "11" ? 0.10 : -0.20}]
                if {$cell ne "bare"} {
                    dict set found ${prefix}_xm3_ids$at [expr {$upper ? 2e-7 : $iss}]
                    dict set found ${prefix}_xm3_margin$at [expr {$upper ? 0.02 : 0.08}]
                }
            }
        }
    }
    return [dict merge $found $changes]
}

proc margins {changes keys} {
    set figures [uskel::review::margin_figures [margin_found $changes] $::iss]
    return [lmap key $keys {format %.2f [dict get $figures $key]}]
}

set m3_keys {nominal/27/m3 nominal/27/idle_m3 nominal/27/idle_share}

test margin-1 {a healthy AND2} -body {
    margins {} {buffer/27 nominal/27/upper nominal/27/m3 nominal/27/tail nominal/27/spread
        nominal/27/swing nominal/27/tail_error nominal/27/idle_m3 nominal/27/idle_share}
} -result {90.00 100.00 80.00 120.00 0.00 350.00 0.00 20.00 0.10}

test margin-2 {an M3 just over half of the tail is judged, one just under is idle} -body {
    margins {nominal_00_xm3_ids_27 1.0002e-4 nominal_00_xm3_margin_27 0.030
             nominal_10_xm3_ids_27 0.9998e-4 nominal_10_xm3_margin_27 0.010} $m3_keys
} -result {30.00 10.00 49.99}

test margin-3 {the same with the two vectors the other way round} -body {
    margins {nominal_10_xm3_ids_27 1.0002e-4 nominal_10_xm3_margin_27 0.030
             nominal_00_xm3_ids_27 0.9998e-4 nominal_00_xm3_margin_27 0.010} $m3_keys
} -result {30.00 10.00 49.99}

test margin-4 {an M3 at exactly half of the tail is judged} -body {
    margins {nominal_00_xm3_ids_27 1e-4 nominal_00_xm3_margin_27 0.030} nominal/27/m3
} -result 30.00

test margin-5 {an upper switch just over half is judged, one just under fails the count} -body {
    list [margins {wide_10_xma_ids_120 1.0002e-4 wide_10_xma_margin_120 0.05} wide/120/upper] \
        [fails {margins {wide_10_xma_ids_120 0.9998e-4} wide/120/upper} \
            "margin.sp: wide at 120 C has 1 conducting upper devices, expected 2"]
} -result {50.00 failed}

test margin-6 {the least upper margin, both orders} -body {
    list [margins {own_10_xma_margin_-40 0.09 own_11_xman_margin_-40 0.11} own/-40/upper] \
        [margins {own_10_xma_margin_-40 0.11 own_11_xman_margin_-40 0.09} own/-40/upper]
} -result {90.00 90.00}

test margin-7 {the least tail margin, both orders} -body {
    list [margins {nominal_00_xmt_margin_27 0.05 nominal_11_xmt_margin_27 0.07} nominal/27/tail] \
        [margins {nominal_00_xmt_margin_27 0.07 nominal_11_xmt_margin_27 0.05} nominal/27/tail]
} -result {50.00 50.00}

test margin-8 {the tail-node range, both orders} -body {
    list [margins {bare_00_tail_27 0.32 bare_11_tail_27 0.29} bare/27/spread] \
        [margins {bare_00_tail_27 0.29 bare_11_tail_27 0.32} bare/27/spread]
} -result {30.00 30.00}

test margin-9 {the least output swing of either sign, both orders} -body {
    list [margins {nominal_00_output_27 0.33 nominal_11_output_27 -0.31} nominal/27/swing] \
        [margins {nominal_00_output_27 -0.31 nominal_11_output_27 0.33} nominal/27/swing]
} -result {310.00 310.00}

test margin-10 {the largest tail current error of either sign, both orders} -body {
    list [margins {nominal_00_xmt_ids_27 2.04e-4 nominal_11_xmt_ids_27 1.94e-4} nominal/27/tail_error] \
        [margins {nominal_00_xmt_ids_27 1.94e-4 nominal_11_xmt_ids_27 2.04e-4} nominal/27/tail_error]
} -result {3.00 3.00}

test margin-11 {the worst idle M3 and its share, both orders} -body {
    list [margins {nominal_10_xm3_margin_27 -0.01 nominal_10_xm3_ids_27 4e-7} $m3_keys] \
        [margins {nominal_11_xm3_margin_27 -0.01 nominal_11_xm3_ids_27 4e-7} $m3_keys]
} -result {{80.00 -10.00 0.20} {80.00 -10.00 0.20}}

test margin-12 {the cell without M3 has no M3 figures} -body {
    set figures [uskel::review::margin_figures [margin_found] $iss]
    list [dict exists $figures bare/27/m3] [dict exists $figures bare/27/idle_m3] \
        [format %.2f [dict get $figures bare/27/upper]]
} -result {0 0 100.00}

test margin-13 {M3 conducting in every vector fails} -body {
    margins {own_10_xm3_ids_27 2e-4 own_11_xm3_ids_27 2e-4} own/27/m3
} -returnCodes error -result {margin.sp: own at 27 C has 4 conducting and 0 idle M3, expected 2 and 2}

test margin-14 {a missing result fails} -body {
    uskel::review::margin_figures [dict remove [margin_found] own_11_xm3_margin_120] $iss
} -returnCodes error -result {margin.sp printed no own_11_xm3_margin_120}

test fingers-6 {finger figures in mS, mV and uA} -body {
    set found {}
    foreach celsius {-40 27 120} {
        foreach form {d 1} {
            dict set found switch_gm_${form}_$celsius 0.004
            dict set found tail_vdsat_${form}_$celsius 0.25
            dict set found mirror_current_${form}_$celsius 2e-4
            dict set found tail_current_${form}_$celsius 2e-4
        }
    }
    set figures [uskel::review::finger_figures $found]
    list [fixed 1 [list [dict get $figures gm/d/27] [dict get $figures vdsat/1/120] \
        [dict get $figures mirror/d/-40]]] \
        [fails {uskel::review::finger_figures [dict remove $found tail_current_1_27]} \
            "fingers.sp printed no tail_current_1_27"]
} -result {{4.0 250.0 200.0} failed}

# ---- limits figures ----------------------------------------------

# A healthy limits.sp at every temperature: 1% of the tail in the off
# lower device, 45 mV on the conducting one, drivers 5 mV and 355 mV
# below VDD.
proc limits_found {{changes {}}} {
    set iss $::iss
    set copies {}
    foreach vector {00 01 10 11} {
        lappend copies ideal_$vector {*}[split $vector ""]
        foreach b {0 1} {
            lappend copies driven_${vector}_$b [expr {$vector eq "11"}] $b
        }
    }
    set found {}
    foreach celsius {-40 27 120} {
        set at _$celsius
        foreach vector {00 01 10 11} {
            lassign [expr {$vector eq "11" ? {y yn} : {yn y}}] high low
            dict set found driver_${vector}_${high}_$celsius 0.005
            dict set found driver_${vector}_${low}_$celsius 0.355
        }
        foreach {copy a b} $copies {
            set lower [expr {$b ? "xmb" : "xmbn"}]
            set upper [expr {$b ? ($a ? "xma" : "xman") : "xm3"}]
            foreach device {xmt xmb xmbn xma xman xm3} {
                if {$device in [list xmt $lower $upper]} {
                    set current $iss
                } elseif {$device in {xmb xmbn}} {
                    set current 2e-6
                } else {
                    set current 1e-9
                }
                dict set found ${copy}_${device}_ids$at $current
                dict set found ${copy}_${device}_vds$at [expr {$device eq $lower ? 0.045 : 0.30}]
                dict set found ${copy}_${device}_margin$at [expr {
                    $device ne $upper ? -0.20 : ($b ? 0.10 : 0.08)}]
            }
        }
    }
    return [dict merge $found $changes]
}

proc limits {changes keys} {
    set figures [uskel::review::limits_figures [limits_found $changes] 0.35]
    return [lmap key $keys {
        lassign [split $key /] cell celsius figure
        format %.2f [dict get $figures $cell/$celsius $figure]
    }]
}

set stack_keys {ideal/27/upper ideal/27/m3 ideal/27/share ideal/27/drop}

test limits-1 {a healthy AND2, its driven copies and drivers} -body {
    list [limits {} $stack_keys] [limits {} {driven/120/upper driven/120/m3 driven/120/share driven/120/drop}] \
        [limits {} {driver/-40/00 driver/-40/11}]
} -result {{100.00 80.00 1.00 45.00} {100.00 80.00 1.00 45.00} {5.00 5.00}}

test limits-2 {a selected device at exactly half of the tail is judged, one just under fails} -body {
    list [limits {ideal_11_xma_ids_27 1e-4 ideal_11_xma_margin_27 0.03} ideal/27/upper] \
        [fails {limits {ideal_11_xma_ids_27 0.9998e-4} ideal/27/upper} \
            "limits.sp: ideal_11 at 27 C carries its tail through {xmb}, expected xmb and xma"] \
        [fails {limits {ideal_01_xmb_ids_27 0.9998e-4} ideal/27/upper} \
            "limits.sp: ideal_01 at 27 C carries its tail through {xman}, expected xmb and xman"]
} -result {30.00 failed failed}

test limits-3 {an off lower device at half of the tail fails, just under passes} -body {
    list [fails {limits {ideal_00_xmb_ids_-40 1e-4} ideal/-40/share} \
            "limits.sp: ideal_00 at -40 C carries its tail through {xmb xmbn xm3}, expected xmbn and xm3"] \
        [limits {ideal_00_xmb_ids_-40 0.9998e-4} ideal/-40/share]
} -result {failed 49.99}

test limits-4 {the tail through M3 with B = 1 fails, and so does A taken the wrong way} -body {
    list [fails {limits {ideal_11_xma_ids_120 1e-9 ideal_11_xm3_ids_120 2e-4} ideal/120/m3} \
            "*ideal_11 at 120 C carries its tail through {xmb xm3}, expected xmb and xma"] \
        [fails {limits {driven_10_1_xman_ids_27 1e-9 driven_10_1_xma_ids_27 2e-4} driven/27/upper} \
            "*driven_10_1 at 27 C carries its tail through {xmb xma}, expected xmb and xman"]
} -result {failed failed}

test limits-5 {the least upper and M3 margins, both orders} -body {
    list [limits {ideal_11_xma_margin_27 0.09 ideal_01_xman_margin_27 0.11} ideal/27/upper] \
        [limits {ideal_11_xma_margin_27 0.11 ideal_01_xman_margin_27 0.09} ideal/27/upper] \
        [limits {ideal_00_xm3_margin_27 -0.005 ideal_10_xm3_margin_27 0.02} ideal/27/m3] \
        [limits {ideal_00_xm3_margin_27 0.02 ideal_10_xm3_margin_27 -0.005} ideal/27/m3]
} -result {90.00 90.00 -5.00 -5.00}

test limits-6 {the largest off share of either sign, both orders} -body {
    list [limits {ideal_00_xmb_ids_120 4.4e-6 ideal_11_xmbn_ids_120 3e-6} ideal/120/share] \
        [limits {ideal_00_xmb_ids_120 3e-6 ideal_11_xmbn_ids_120 4.4e-6} ideal/120/share] \
        [limits {ideal_01_xmbn_ids_120 -5e-6} ideal/120/share]
} -result {2.20 2.20 2.50}

test limits-7 {the largest lower drop, both orders} -body {
    list [limits {ideal_10_xmbn_vds_120 0.0497 ideal_11_xmb_vds_120 0.0471} ideal/120/drop] \
        [limits {ideal_10_xmbn_vds_120 0.0471 ideal_11_xmb_vds_120 0.0497} ideal/120/drop]
} -result {49.70 49.70}

test limits-8 {driven and ideal copies are judged apart} -body {
    limits {driven_00_1_xmbn_ids_120 4.4e-6 ideal_01_xmbn_ids_120 2.6e-6} {driven/120/share ideal/120/share}
} -result {2.20 1.30}

test limits-9 {each driver's high output is Y for 11 and Y_N otherwise} -body {
    limits {driver_00_yn_27 0.0 driver_01_yn_27 0.0024 driver_10_yn_27 0.0072 driver_11_y_27 0.0094
            driver_00_y_27 0.3654 driver_11_yn_27 0.3561} {driver/27/00 driver/27/01 driver/27/10 driver/27/11}
} -result {0.00 2.40 7.20 9.40}

test limits-10 {outputs just over half the swing apart pass, just under fail} -body {
    list [limits {driver_01_y_27 0.1801} driver/27/01] \
        [fails {limits {driver_01_y_27 0.1799} driver/27/01} \
            "limits.sp: driver 01 at 27 C has not switched, its outputs are 174.9 mV apart"] \
        [fails {limits {driver_11_y_27 0.355 driver_11_yn_27 0.005} driver/27/11} \
            "limits.sp: driver 11 at 27 C has not switched, its outputs are -350.0 mV apart"]
} -result {5.00 failed failed}

test limits-11 {a missing result or a tail of no current fails} -body {
    list [fails {uskel::review::limits_figures [dict remove [limits_found] driven_11_0_xm3_margin_120] 0.35} \
            "limits.sp printed no driven_11_0_xm3_margin_120"] \
        [fails {uskel::review::limits_figures [dict remove [limits_found] driver_01_yn_-40] 0.35} \
            "limits.sp printed no driver_01_yn_-40"] \
        [fails {limits {ideal_10_xmt_ids_27 0} ideal/27/share} \
            "limits.sp: ideal_10 at 27 C has a tail current of 0 A"]
} -result {failed failed failed}

test limits-12 {a garbled line of limits.sp fails} -body {
    uskel::review::results "result ideal_00_xmb_ids_27 3.7E-06\nresult ideal_00_xmbn_ids_27 2.0E-04A\n" limits/ff
} -returnCodes error -result {limits/ff: ideal_00_xmbn_ids_27: '2.0E-04A' is not a number}

# ---- toggle waveform ---------------------------------------------

# toggle.txt of a clock rising at 100 ps and every 200 ps after, and
# an output of 300 mV lobes crossing at the given times (ps), sampled
# every picosecond up to stop. The lobes ramp over 10 ps, so that a
# crossing half-way between samples is found exactly.
proc waveform {name crossings {stop 5000}} {
    set pi [expr {acos(-1)}]
    set lines [list " time out clock"]
    set index 0
    set count [llength $crossings]
    for {set time 0} {$time <= $stop} {incr time} {
        while {$index < $count && [lindex $crossings $index] <= $time} {
            incr index
        }
        if {$index == 0} {
            set out -0.3
        } elseif {$index == $count} {
            set out [expr {$count % 2 ? 0.3 : -0.3}]
        } else {
            set from [lindex $crossings [expr {$index - 1}]]
            set to [lindex $crossings $index]
            set sign [expr {$index % 2 ? 1.0 : -1.0}]
            set out [expr {$sign * 0.3 * min(1.0, ($time - $from) / 10.0, ($to - $time) / 10.0)}]
        }
        set clock [expr {sin(2 * $pi * ($time - 100) / 200.0)}]
        lappend lines [format " %.9e %.9e %.9e" [expr {$time * 1e-12}] $out $clock]
    }
    set folder [file join $::scratch $name]
    file mkdir $folder
    spit [file join $folder toggle.txt] "[join $lines \n]\n"
    return $folder
}

# one output crossing per clock period, lag after each rising edge
proc divided {lags {skip {}}} {
    set crossings {}
    for {set period 0} {$period < 25} {incr period} {
        if {$skip ne "" && [eval $skip]} continue
        lappend crossings [expr {100 + 200 * $period + [lindex $lags [expr {$period % [llength $lags]}]]}]
    }
    return $crossings
}

proc toggle {folder {swing 0.35}} {
    set figures [uskel::review::toggle_figures $folder [list dc_swing $swing]]
    return [list {*}[fixed 1 [dict values [dict remove $figures crossings_least crossings_most lag_spread]]] \
        [dict get $figures crossings_least] [dict get $figures crossings_most] \
        [format %.1f [dict get $figures lag_spread]]]
}

test toggle-1 {a divider crossing 30.5 ps after each edge} -body {
    toggle [waveform steady [divided 30.5]]
} -result {350.0 300.0 85.7 1 1 0.0}

test toggle-2 {the lag spread of alternating lags, both orders} -body {
    list [lindex [toggle [waveform early [divided {20.5 40.5}]]] end] \
        [lindex [toggle [waveform late [divided {40.5 20.5}]]] end]
} -result {10.0 10.0}

test toggle-3 {a divider missing every third edge} -body {
    lrange [toggle [waveform third [divided 30.5 {expr {$period % 3 == 2}}]]] 3 4
} -result {0 1}

test toggle-4 {24 rising clock edges fail, 25 pass} -body {
    list [fails {toggle [waveform short [divided 30.5] 4850]} \
            "toggle.sp: 24 rising clock edges, expected 25"] \
        [lindex [toggle [waveform long [divided 30.5] 4902]] 3]
} -result {failed 1}

test toggle-5 {a DC swing of zero or less fails} -body {
    set folder [waveform swing [divided 30.5]]
    list [fails {toggle $folder 0} "toggle.sp: DC swing 0 V"] \
        [fails {toggle $folder -0.1} "toggle.sp: DC swing -0.1 V"]
} -result {failed failed}

test toggle-6 {an output that never crosses gives no lag spread} -body {
    toggle [waveform stuck {}]
} -returnCodes error -match glob -result {*}

test wave-1 {a missing waveform fails} -body {
    uskel::review::read_waveform [file join $scratch none.txt]
} -returnCodes error -match glob -result {*none.txt is missing}

test wave-2 {a wrong header, a short row and a garbled value fail} -body {
    set header " time out clock\n"
    list [fails {uskel::review::read_waveform [spit [file join $scratch header.txt] " time v(q) clock\n 0 1 2\n"]} \
            "*header is not 'time out clock'"] \
        [fails {uskel::review::read_waveform [spit [file join $scratch short.txt] "$header 0 1 2\n 1e-12 1\n"]} \
            "*'*1e-12 1' does not hold three values"] \
        [fails {uskel::review::read_waveform [spit [file join $scratch nan.txt] "$header 0 1 2\n 1e-12 nan 2\n"]} \
            "*nan.txt: 'nan' is not a number"]
} -result {failed failed failed}

test wave-3 {crossings by sense, a zero sample stepped over} -body {
    set rows {{0.0 -1.0 -1.0} {1.0 1.0 0.0} {2.0 -1.0 1.0} {3.0 1.0 -1.0}}
    list [uskel::review::crossing_times $rows 1 rise] [uskel::review::crossing_times $rows 1 fall] \
        [uskel::review::crossing_times $rows 2 both]
} -result {{0.5 2.5} 1.5 {1.0 2.5}}

# read_waveform takes whole numbers as they are written
test wave-4 {whole-number samples interpolate as reals} -body {
    uskel::review::crossing_times {{0 -1 0} {1 1 0} {2 -1 0}} 1 both
} -result {0.5 1.5}

# ---- wiring ------------------------------------------------------

test wiring-1 {capacitance on each output and to the tail net} -body {
    fixed 2 [dict values [uskel::review::wiring [file join $cases wiring.spice]]]
} -result {0.70 5.70 0.20 0.30}

test wiring-2 {a missing netlist or one without output capacitors fails} -body {
    list [fails {uskel::review::wiring [file join $scratch none.spice]} "*none.spice is missing; run make first"] \
        [fails {uskel::review::wiring [spit [file join $scratch bare.spice] "Cw0 A A_N 1e-15\n"]} \
            "*bare.spice: no capacitor on Y or Y_N"]
} -result {failed failed}

test wiring-3 {a garbled capacitance fails} -body {
    uskel::review::wiring [spit [file join $scratch garbled.spice] "Cw0 Y tail 1.0e-16x\n"]
} -returnCodes error -result {'1.0e-16x' is not a SPICE value}

test wiring-4 {a capacitor line without a value fails} -body {
    uskel::review::wiring [spit [file join $scratch novalue.spice] \
        "[slurp [file join $cases wiring.spice]]Cw9 Y tail\n"]
} -returnCodes error -match glob -result {*}

# ---- record figures ----------------------------------------------

test figure-1 {a record figure as text, absent as a dash, garbled fails} -body {
    list [uskel::review::record_figure {gain {tt/120 1.5018}} gain 1 3 ""] \
        [uskel::review::record_figure {} margin_m3 1e3 1 " mV"] \
        [fails {uskel::review::record_figure {gain {tt/120 1.5x}} gain 1 3 ""} "gain: '1.5x' is not a number"]
} -result {{1.502 at tt, 120 C} - failed}

# ---- deck folders and the job pool -------------------------------

proc fake_kit {{init 1}} {
    set kit [file join $::scratch kit ihp-sg13g2 libs.tech ngspice]
    file delete -force [file join $::scratch kit]
    file mkdir $kit
    if {$init} {
        spit [file join $kit .spiceinit] "set ngbehavior=hsa\n"
    }
    set ::saved_kit [array get ::env PDK*]
    set ::env(PDK_ROOT) [file join $::scratch kit]
}

proc restore_kit {} {
    unset -nocomplain ::env(PDK_ROOT) ::env(PDK)
    array set ::env $::saved_kit
}

test prepare-1 {a deck folder holds the kit's init with one thread, the decks and the sizes} -setup fake_kit -body {
    set folder [uskel::review::prepare [file join $scratch work] fanout ss [file join $cases sizes.sp]]
    list [lsort [glob -tails -directory $folder -types f * .*]] \
        [slurp [file join $folder .spiceinit]] [slurp [file join $folder corner.sp]]
} -cleanup restore_kit -result [list {.spiceinit cells.sp corner.sp fanout.sp sizes.sp} \
    "set ngbehavior=hsa\nset num_threads=1\n" \
    "* corner.sp, written by doc/study/review/run.tcl\n.lib cornerMOSlv.lib mos_ss\n.lib cornerRES.lib res_wcs\n.temp 120\n.param vh = 1.08\n"]

test prepare-2 {a kit without .spiceinit fails} -setup {fake_kit 0} -body {
    uskel::review::prepare [file join $scratch work] fanout tt [file join $cases sizes.sp]
} -cleanup restore_kit -returnCodes error -match glob -result {the kit's .spiceinit is missing at *}

# ---- corners of each deck ----------------------------------------

test corners-1 {a deck not listed runs at tt and ss, limits.sp at its own corners} -body {
    list [uskel::review::corners_of fanout] [uskel::review::corners_of limits]
} -result {{tt ss} {tt ss fs ff tt_high}}

test corners-2 {a deck listing an unknown corner fails} -setup {
    set saved_corners $uskel::review::deck_corners
    dict set uskel::review::deck_corners fanout {tt nocorner}
} -body {
    uskel::review::corners_of fanout
} -cleanup {
    set uskel::review::deck_corners $saved_corners
} -returnCodes error -result {fanout: no corner nocorner}

test corners-3 {corner labels name the MOS corner and the supply} -body {
    lmap corner {tt ss fs ff tt_high} {uskel::review::corner_label $corner}
} -result {{tt 1.20 V} {ss 1.08 V} {fs 1.20 V} {ff 1.20 V} {tt 1.32 V}}

test prepare-3 {the fast and high-supply corners write their models and supply} -setup fake_kit -body {
    lmap corner {ff tt_high} {
        set folder [uskel::review::prepare [file join $scratch work] limits $corner [file join $cases sizes.sp]]
        list [file exists [file join $folder limits.sp]] [lrange [split [slurp [file join $folder corner.sp]] \n] 1 4]
    }
} -cleanup restore_kit -result [list \
    {1 {{.lib cornerMOSlv.lib mos_ff} {.lib cornerRES.lib res_typ} {.temp 120} {.param vh = 1.20}}} \
    {1 {{.lib cornerMOSlv.lib mos_tt} {.lib cornerRES.lib res_typ} {.temp 27} {.param vh = 1.32}}}]

# ngspice stand-in for the fanout deck alone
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
    set uskel::review::decks {fanout}
}

proc restore_ngspice {} {
    set ::env(PATH) $::saved_path
    unset -nocomplain ::auto_execs
    set uskel::review::decks $::saved_decks
    restore_kit
}

test pool-1 {each job's results by deck and corner, one thread each} -setup {
    fake_ngspice {grep -qx 'set num_threads=1' .spiceinit || exit 3
echo "result delay_fo4_1 12.5"}
} -body {
    set runs [uskel::review::run_all [file join $scratch pool] [file join $cases sizes.sp]]
    lsort -stride 2 $runs
} -cleanup restore_ngspice -result {fanout/ss {delay_fo4_1 12.5} fanout/tt {delay_fo4_1 12.5}}

test pool-2 {an ngspice that exits non-zero fails} -setup {fake_ngspice {exit 1}} -body {
    uskel::review::run_all [file join $scratch pool] [file join $cases sizes.sp]
} -cleanup restore_ngspice -returnCodes error -match glob -result {fanout at *: ngspice failed*}

test pool-3 {an error on ngspice's stderr fails} -setup {
    fake_ngspice {echo "result delay_fo4_1 12.5"
echo "Error: no such vector v(y4)" >&2}
} -body {
    uskel::review::run_all [file join $scratch pool] [file join $cases sizes.sp]
} -cleanup restore_ngspice -returnCodes error -match glob -result {fanout/*: ngspice reported 'Error: no such vector v(y4)'}

test pool-4 {no ngspice on PATH fails} -setup {
    fake_ngspice {exit 0}
    set env(PATH) [file join $scratch nothing]
    unset -nocomplain ::auto_execs
} -body {
    uskel::review::run_all [file join $scratch pool] [file join $cases sizes.sp]
} -cleanup restore_ngspice -returnCodes error -result {ngspice or timeout is not on PATH}

test pool-5 {a deck with its own corner list runs at exactly those} -setup {
    fake_ngspice {echo "result delay_fo4_1 12.5"}
    set saved_corners $uskel::review::deck_corners
    set uskel::review::deck_corners {fanout {tt fs tt_high}}
} -body {
    lsort [dict keys [uskel::review::run_all [file join $scratch pool] [file join $cases sizes.sp]]]
} -cleanup {
    set uskel::review::deck_corners $saved_corners
    restore_ngspice
} -result {fanout/fs fanout/tt fanout/tt_high}

# ---- scripts and main --------------------------------------------

test script-1 {straps.py gives every figure the document reads} -body {
    set figures [uskel::review::results [uskel::review::script $python straps.py {}] straps.py]
    lmap key {rail_rating_ma side_current_50_ma pitch_current_um pitch_drop_um pitch_um pitch_sites
              drop_50_mv drop_pitch_mv strap_total_ma contact_ma} {dict get $figures $key}
} -result {0.864 1.000 43.20 56.57 43.20 90 1.56 1.17 1.728 0.180}

test script-2 {a script that fails is an error} -body {
    uskel::review::script $python cuts.py [list [file join $scratch none.gds] TAIL]
} -returnCodes error -match glob -result {cuts.py failed: *no such file*}

test main-1 {an unknown option or an odd count fails with the usage} -setup fake_kit -body {
    list [fails {uskel::review::main {-deck chain}} "usage: *"] \
        [fails {uskel::review::main {-sizes}} "usage: *"]
} -cleanup restore_kit -result {failed failed}

test main-2 {no PDK_ROOT fails} -setup {
    fake_kit
    unset env(PDK_ROOT)
} -body {
    uskel::review::main {}
} -cleanup restore_kit -returnCodes error -result {PDK_ROOT is not set}

test main-3 {a missing sizes file or GDS fails before any run} -setup fake_kit -body {
    list [fails {uskel::review::main [list -sizes [file join $scratch none.sp]]} "*none.sp is missing*"] \
        [fails {uskel::review::main [list -records $records -sizes [file join $cases sizes.sp] \
            -gds [file join $scratch none.gds]]} "*none.gds is missing; run make cells first"]
} -cleanup restore_kit -result {failed failed}

# ---- summary -----------------------------------------------------

set passed $::tcltest::numTests(Passed)
set failed [expr {$::tcltest::numTests(Failed) + $::tcltest::numTests(Skipped)}]
::tcltest::cleanupTests
interp delete sizes
file delete -force $scratch
puts "review: $passed passed, $failed failed"
exit [expr {$failed > 0 ? 1 : 0}]
