# ------------------------------------------------------------------
#  test_size.tcl  Tests of the pair and tail sizing
# ------------------------------------------------------------------

package require tcltest
::tcltest::configure -verbose e
namespace import ::tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl template.tcl]
source [file join $root tcl size.tcl]
source [file join $root tcl views.tcl]

# private temporary folder, left empty by every uskel::size call
set base /tmp
if {[info exists env(TMPDIR)] && [file isdirectory $env(TMPDIR)]} {
    set base $env(TMPDIR)
}
set scratch [file join $base uskel_test_size_[pid]]
file delete -force $scratch
file mkdir $scratch
set had_tmpdir [info exists env(TMPDIR)]
if {$had_tmpdir} { set old_tmpdir $env(TMPDIR) }
set env(TMPDIR) $scratch

proc leftovers {} {
    return [glob -nocomplain -directory $::scratch -tails uskel_size_*]
}

# uskel::size as {ok RECORD} or {error MESSAGE}
proc run_size {args} {
    if {[catch {uskel::size {*}$args} result]} {
        return [list error $result]
    }
    return [list ok $result]
}

# message of a refusal, or "RETURNED ..." when a record came back
proc refusal {args} {
    lassign [run_size {*}$args] status result
    if {$status eq "ok"} {
        return "RETURNED a record"
    }
    return $result
}

proc on_grid {x} {
    set steps [expr {$x / 0.005}]
    return [expr {abs($steps - round($steps)) < 1e-6}]
}

proc near {a b tolerance} {
    return [expr {abs($a / $b - 1.0) <= $tolerance}]
}

set nominal {iss 200e-6 swing 0.35 fanout 4 ltail 1.0}
set points {tt/-40 tt/27 tt/120 ss/-40 ss/27 ss/120}

# ---- worst-picking, with unequal values in both orders -------------

test size-worst-1 {largest of two, first order} {
    uskel::sizing::worst max {ss/-40 0.01 ss/120 0.03}
} {ss/120 0.03}

test size-worst-2 {largest of two, other order} {
    uskel::sizing::worst max {ss/120 0.03 ss/-40 0.01}
} {ss/120 0.03}

test size-worst-3 {least of two, first order} {
    uskel::sizing::worst min {ss/-40 0.08 ss/120 -0.02}
} {ss/120 -0.02}

test size-worst-4 {least of two, other order} {
    uskel::sizing::worst min {ss/120 -0.02 ss/-40 0.08}
} {ss/120 -0.02}

test size-worst-5 {largest in the middle of six} {
    uskel::sizing::worst max {tt/-40 1 tt/27 2 tt/120 7 ss/-40 3 ss/27 -1 ss/120 6}
} {tt/120 7}

test size-worst-6 {a garbled value is refused} -body {
    uskel::sizing::worst max {a 1 b x}
} -returnCodes error -match glob -result {*not a number*}

# the worst over the vectors of one point, as measure keeps it
proc kept {sense values} {
    set figures {}
    foreach value $values {
        uskel::sizing::worst_into figures $sense margin $value
    }
    dict get $figures margin
}

test size-worst-into-1 {least over vectors, both orders} {
    list [kept min {0.06 0.05}] [kept min {0.05 0.06}] [kept min {0.07 -0.01 0.03 0.02}]
} {0.05 0.05 -0.01}

test size-worst-into-2 {largest over vectors, both orders} {
    list [kept max {0.019 0.021}] [kept max {0.021 0.019}] [kept max {0.01 0.02 0.04 0.03}]
} {0.021 0.021 0.04}

# ---- ngspice output parsing -------------------------------------------

test size-parse-1 {a value is read} {
    uskel::sizing::parse_values {{junk} {tail = 4.2e-01}} tail
} {tail 4.2e-01}

test size-parse-2 {a garbled value fails} -body {
    uskel::sizing::parse_values {{tail = 4.2e-01x}} tail
} -returnCodes error -match glob -result {*cannot parse*}

test size-parse-3 {a missing value fails} -body {
    uskel::sizing::parse_values {{Error: no such vector}} tail
} -returnCodes error -match glob -result {*no value for tail*}

# ---- drawn widths -------------------------------------------------------

test size-drawn-1 {every pair width is drawn unchanged by circuit.tcl, in order} {
    set widths [uskel::sizing::pair_widths 60]
    set limit [dict get $uskel::circuit::finger_max pair]
    set bad {}
    set last 0
    foreach width $widths {
        set count [uskel::circuit::fingers $width pair]
        if {$count % 2 || $count < 2 || $width / $count > $limit + 1e-9
                || abs([uskel::circuit::grid_width $width $count] - $width) > 1e-9
                || $width <= $last} {
            lappend bad $width
        }
        set last $width
    }
    list [llength $bad] [expr {[llength $widths] > 100}]
} {0 1}

# Within one finger count the widths step by a hundredth of a micron per
# finger; a new count starts with its least width that is wider than the
# last count at its widest fingers.
test size-drawn-2 {no drawn width is left out} {
    set widths [uskel::sizing::pair_widths 60]
    set limit [dict get $uskel::circuit::finger_max pair]
    set bad {}
    foreach a [lrange $widths 0 end-1] b [lrange $widths 1 end] {
        set count_a [uskel::circuit::fingers $a pair]
        set count_b [uskel::circuit::fingers $b pair]
        if {$count_a == $count_b} {
            set ok [expr {abs($b - $a - 0.01 * $count_a) < 1e-9}]
        } else {
            set least [expr {(floor($count_a * $limit * 100.0 / $count_b + 1e-9) + 1) * $count_b / 100.0}]
            set ok [expr {$count_b == $count_a + 2 && abs($a - $count_a * $limit) < 1e-9
                          && abs($b - $least) < 1e-9}]
        }
        if {!$ok} { lappend bad "$a $b" }
    }
    list $bad [expr {[lsearch -exact $widths 7.28] >= 0}] [expr {[lsearch -exact $widths 7.21] >= 0}]
} {{} 1 0}

test size-drawn-3 {every tail width is iss / iref copies of a drawn reference} {
    set bad {}
    foreach width [uskel::sizing::tail_widths 4 120] {
        set record [list iss 200e-6 iref 50e-6 wref [uskel::sizing::snap [expr {$width / 4}] near]]
        set mirror [uskel::circuit::mirror $record]
        set drawn [expr {[dict get $mirror finger] * [dict get $mirror tail_count]}]
        if {abs($drawn - $width) > 1e-9} { lappend bad $width }
    }
    set bad
} {}

test size-drawn-4 {an odd ratio takes only even tail finger counts} -setup {
    set saved $uskel::sizing::ratio
    set uskel::sizing::ratio 3
} -body {
    set widths [uskel::sizing::tail_widths 3 40]
    list [lindex $widths 0] [uskel::sizing::tail_count [lindex $widths 0]]
} -cleanup {
    set uskel::sizing::ratio $saved
} -result {15.06 2}

proc whole {width} {
    return [expr {int($width)}]
}

test size-segments {widths are grouped by finger count} {
    list [uskel::sizing::segments {1.2 1.8 2.0 2.5 4.0} whole] \
        [uskel::sizing::segments {} whole]
} {{{0 1} {2 3} {4 4}} {}}

# ---- input vectors of the benches ---------------------------------------

test size-vector-1 {four vectors of A and B at two levels, one at one level} {
    list [uskel::sizing::vectors 2] [uskel::sizing::vectors 1]
} {{{a 1 1} {b 1 0} {c 0 1} {d 0 0}} {{a 1 1}}}

# device read for each figure of a vector
proc read_devices {levels vector} {
    set found {}
    dict for {key name} [uskel::sizing::vector_queries $levels $vector] {
        if {[regexp {^@n\.([a-z0-9]+)\.} $name -> device]} {
            lappend found $key $device
        } else {
            lappend found $key $name
        }
    }
    return $found
}

test size-vector-2 {conducting and off devices read in each vector} {
    lmap vector [uskel::sizing::vectors 2] { read_devices 2 $vector }
} [list \
    {vtail atail ids_tail xta vds_tail xta vdss_tail xta vnode au vds_on xu1a vdss_on xu1a ids_off xu2a drop xl1a ids_lower_off xl2a} \
    {vtail btail ids_tail xtb vds_tail xtb vdss_tail xtb vnode bs2 vds_m3 xm3b vdss_m3 xm3b drop xl2b ids_lower_off xl1b} \
    {vtail ctail ids_tail xtc vds_tail xtc vdss_tail xtc vnode cu vds_on xu2c vdss_on xu2c ids_off xu1c drop xl1c ids_lower_off xl2c} \
    {vtail dtail ids_tail xtd vds_tail xtd vdss_tail xtd vnode ds2 vds_m3 xm3d vdss_m3 xm3d drop xl2d ids_lower_off xl1d}]

test size-vector-3 {one-level pair sits on the tail node, no lower figures} {
    read_devices 1 {a 1 1}
} {vtail atail ids_tail xta vds_tail xta vdss_tail xta vds_on xu1a vdss_on xu1a ids_off xu2a}

set vector_sizes {wpair 10.8 wlower 17.64 wtail 33.52 ltail 1.000 rppd_l 6.54}

test size-vector-4 {stack lines take the inputs of A = 0, B = 1} {
    lmap line [lrange [uskel::sizing::vector_lines 2 {c 0 1} $vector_sizes] 1 end] { lrange $line 0 3 }
} {{XRPc vdd coutp vdd} {XRNc vdd coutn vdd} {XU1c coutn lo cu} {XU2c coutp hi cu} {XL1c cu hi ctail} {XL2c cs2 lo ctail} {XM3c coutp hi cs2} {XTc ctail vbn 0}}

test size-vector-5 {stack lines take the inputs of A = 1, B = 0} {
    lmap line [lrange [uskel::sizing::vector_lines 2 {b 1 0} $vector_sizes] 4 7] { lrange $line 0 3 }
} {{XU2b boutp lo bu} {XL1b bu lo btail} {XL2b bs2 hi btail} {XM3b boutp hi bs2}}

test size-vector-6 {width groups hold every stack device once} {
    set groups [uskel::sizing::groups 2]
    list [llength [dict get $groups pair]] [llength [dict get $groups lower]] \
        [dict get $groups tail] [dict keys [uskel::sizing::groups 1]]
} {15 10 {XTa XTb XTc XTd XR} {pair tail}}

# ---- searches, on made-up metrics ---------------------------------------

proc falling {root i} {
    return [expr {$root - $i + 0.5}]
}

test size-search-1 {least index from hints below, at and above the root} {
    set found {}
    foreach hint {0 10 37 38 90 199} {
        lappend found [uskel::sizing::least_index {falling 37} 200 $hint]
    }
    set found
} {38 38 38 38 38 38}

test size-search-2 {no passing index, and a pass at the first} {
    list [uskel::sizing::least_index {falling 500} 200 10] \
        [uskel::sizing::least_index {falling -5} 200 150]
} {{} 0}

# Within a finger count the metric falls; a new count jumps it back up,
# so the last width of a count can pass where the next count fails.
proc jumpy {i} {
    set table {5 4 3 -1 -2   2 1 0.5 -0.5 -1   -3 -4}
    return [lindex $table $i]
}

test size-search-3 {least drawn width across a jump at a new finger count} {
    set segments {{0 4} {5 9} {10 11}}
    set found {}
    foreach hint {0 3 6 11} {
        lappend found [uskel::sizing::least_drawn jumpy $segments $hint]
    }
    set found
} {3 3 3 3}

proc late {i} {
    set table {5 4 3 2 1   2 1 0.5 -0.5 -1   -3 -4}
    return [lindex $table $i]
}

test size-search-4 {a count whose widest width fails is skipped} {
    list [uskel::sizing::least_drawn late {{0 4} {5 9} {10 11}} 0] \
        [uskel::sizing::least_drawn late {{0 4} {5 9} {10 11}} 11]
} {8 8}

# ---- the judgement, on made-up figures --------------------------------

proc passing {levels} {
    set one {margin_switch 0.080 margin_tail 0.150 stack 0.040 off_upper 0.010 gain 1.600}
    if {$levels == 2} {
        lappend one margin_m3 0.070 drop_lower 0.045 off_lower 0.015
    }
    set figures {}
    foreach at $::points {
        dict set figures $at $one
    }
    return $figures
}

# the figures of LEVELS with KEY at AT set to VALUE
proc with {levels at key value} {
    set figures [passing $levels]
    dict set figures $at $key $value
    return $figures
}

# device, point, figure and text of each miss
proc misses {levels figures} {
    set found {}
    foreach miss [uskel::sizing::judge $levels $figures] {
        lappend found [list [dict get $miss device] [dict get $miss at] \
            [dict get $miss figure] [dict get $miss text]]
    }
    return $found
}

test size-judge-1 {passing figures pass at both levels} {
    list [misses 1 [passing 1]] [misses 2 [passing 2]]
} {{} {}}

foreach {name levels at key short long device figure text} {
    switch   1 tt/120 margin_switch 0.0499 0.0501 {upper switch} {V_DS - V_DSAT}
        {upper switch at tt, 120 C: V_DS - V_DSAT 49.90 mV, limit at least 50.00 mV}
    m3       2 tt/120 margin_m3     0.0499 0.0501 M3 {V_DS - V_DSAT}
        {M3 at tt, 120 C: V_DS - V_DSAT 49.90 mV, limit at least 50.00 mV}
    tail     1 tt/27  margin_tail   0.0499 0.0501 tail {V_DS - V_DSAT}
        {tail at tt, 27 C: V_DS - V_DSAT 49.90 mV, limit at least 50.00 mV}
    stack    2 ss/-40 stack         -0.001 0.001 tail {stack margin}
        {tail at ss, -40 C: stack margin -1.00 mV, limit at least 0.00 mV*}
    stack120 1 ss/120 stack         -0.001 0.000 tail {stack margin}
        {tail at ss, 120 C: stack margin -1.00 mV*}
    gain     1 tt/120 gain          1.49 1.51 {upper pair} {differential gain}
        {upper pair at tt, 120 C: differential gain 1.4900, limit at least 1.5000}
    drop     2 ss/120 drop_lower    0.0501 0.0499 {lower on} V_DS
        {lower on at ss, 120 C: V_DS 50.10 mV, limit at most 50.00 mV}
} {
    test size-judge-$name-miss "$device $figure just past its limit is refused" -body {
        set found [misses $levels [with $levels $at $key $short]]
        list [llength $found] [lrange [lindex $found 0] 0 2] [string match $text [lindex $found 0 3]]
    } -result [list 1 [list $device $at $figure] 1]

    test size-judge-$name-pass "$device $figure just inside its limit passes" -body {
        misses $levels [with $levels $at $key $long]
    } -result {}
}

# In the comparisons that follow, a share shortfall is scaled by the
# limit, so 2.01% must miss and 1.99% pass.
foreach {name levels key device} {
    upper 1 off_upper {upper off}
    lower 2 off_lower {lower off}
} {
    test size-judge-off-$name "$device share 2.01% is refused, 1.99% passes" -body {
        set found [misses $levels [with $levels ss/120 $key 0.0201]]
        list [lrange [lindex $found 0] 0 2] [lindex $found 0 3] \
            [misses $levels [with $levels ss/120 $key 0.0199]]
    } -result [list [list $device ss/120 {share of tail}] \
        "$device at ss, 120 C: share of tail 2.010%, limit at most 2.000%" {}]
}

test size-judge-stack-only-ss {the stack rule holds at ss, -40 C and 120 C only} {
    misses 1 [with 1 tt/120 stack -0.05]
} {}

test size-judge-m3-one-level {a one-level record needs no M3 figure} {
    misses 1 [passing 1]
} {}

test size-judge-several {every miss is reported, in rule order} {
    set figures [with 2 ss/120 off_lower 0.03]
    dict set figures tt/-40 margin_m3 0.01
    dict set figures tt/120 gain 1.2
    lmap miss [misses 2 $figures] { lrange $miss 0 1 }
} {{M3 tt/-40} {{lower off} ss/120} {{upper pair} tt/120}}

proc without {levels at key} {
    set figures [passing $levels]
    dict unset figures $at $key
    return $figures
}

foreach {name levels figures pattern} [list \
    missing-point  1 [dict remove [passing 1] ss/27]      {*no figures at ss/27*} \
    missing-figure 1 [without 1 tt/120 gain]              {*figure gain is missing at tt/120*} \
    missing-m3     2 [without 2 tt/27 margin_m3]          {*figure margin_m3 is missing at tt/27*} \
    missing-stack  1 [without 1 ss/-40 stack]             {*figure stack is missing at ss/-40*} \
    garbled        1 [with 1 ss/-40 gain 1.5x]            {*gain at ss/-40 is not a number*} \
    nan            1 [with 1 tt/27 margin_switch NaN]     {*margin_switch at tt/27 is not a number*} \
    empty          2 [with 2 tt/27 off_lower {}]          {*off_lower at tt/27 is not a number*} \
    not-a-dict     1 {tt/-40}                             {*not a dict*}] {
    test size-judge-bad-$name "a $name figure fails" -body {
        uskel::sizing::judge $levels $figures
    } -returnCodes error -match glob -result $pattern
}

test size-judge-bad-levels {levels other than 1 or 2 fail} -body {
    uskel::sizing::judge 3 [passing 2]
} -returnCodes error -match glob -result {*levels 1 or 2*}

# ---- the worst of each figure, with unequal values in both orders -----

test size-summary-1 {least switch margin, first order} {
    set figures [with 1 tt/120 margin_switch 0.06]
    dict set figures ss/120 margin_switch 0.07
    dict get [uskel::sizing::summary 1 $figures] margin_switch
} {tt/120 0.06}

test size-summary-2 {least switch margin, other order} {
    set figures [with 1 tt/120 margin_switch 0.07]
    dict set figures ss/120 margin_switch 0.06
    dict get [uskel::sizing::summary 1 $figures] margin_switch
} {ss/120 0.06}

test size-summary-3 {largest lower share, both orders} {
    set a [with 2 tt/120 off_lower 0.019]
    dict set a ss/120 off_lower 0.018
    set b [with 2 tt/120 off_lower 0.018]
    dict set b ss/120 off_lower 0.019
    list [dict get [uskel::sizing::summary 2 $a] off_lower] \
        [dict get [uskel::sizing::summary 2 $b] off_lower]
} {{tt/120 0.019} {ss/120 0.019}}

test size-summary-4 {the binding rule is the largest shortfall, both orders} {
    set a [with 2 tt/120 gain 1.47]
    dict set a ss/120 off_lower 0.0202
    set b [with 2 tt/120 gain 1.497]
    dict set b ss/120 off_lower 0.0206
    list [lrange [uskel::sizing::worst_shortfall 2 $a {gain off_upper off_lower margin_tail}] 1 2] \
        [lrange [uskel::sizing::worst_shortfall 2 $b {gain off_upper off_lower margin_tail}] 1 2]
} {{gain tt/120} {off_lower ss/120}}

# ---- refusals before any simulation -------------------------------------

foreach {name arglist pattern} {
    missing-iss     {swing 0.4 fanout 4}                  {*missing required parameter "iss"*}
    missing-swing   {iss 200e-6 fanout 4}                 {*missing required parameter "swing"*}
    missing-fanout  {iss 200e-6 swing 0.4}                {*missing required parameter "fanout"*}
    unknown-key     {iss 200e-6 swing 0.4 fanout 4 foo 1} {*unknown key "foo"*}
    odd-args        {iss 200e-6 swing 0.4 fanout}         {*odd number of arguments*}
    twice           {iss 200e-6 swing 0.4 fanout 4 iss 1e-4} {*"iss" given twice*}
    garbled-iss     {iss 200u swing 0.4 fanout 4}         {*iss = "200u" is not a number*}
    garbled-swing   {iss 200e-6 swing 0.4V fanout 4}      {*swing = "0.4V" is not a number*}
    garbled-fanout  {iss 200e-6 swing 0.4 fanout {}}      {*fanout = "" is not a number*}
    garbled-ltail   {iss 200e-6 swing 0.4 fanout 4 ltail NaN} {*ltail = "NaN" is not a number*}
    garbled-levels  {iss 200e-6 swing 0.4 fanout 4 levels two} {*levels = "two" must be 1 or 2*}
    iss-low         {iss 49e-6 swing 0.4 fanout 4}        {*iss = 49e-6 is out of range*}
    iss-high        {iss 1.001e-3 swing 0.4 fanout 4}     {*iss = 1.001e-3 is out of range*}
    swing-low       {iss 200e-6 swing 0.199 fanout 4}     {*swing = 0.199 is out of range*}
    swing-high      {iss 200e-6 swing 0.601 fanout 4}     {*swing = 0.601 is out of range*}
    fanout-low      {iss 200e-6 swing 0.4 fanout 0.999}   {*fanout = 0.999 is out of range*}
    fanout-high     {iss 200e-6 swing 0.4 fanout 16.001}  {*fanout = 16.001 is out of range*}
    ltail-low       {iss 200e-6 swing 0.4 fanout 4 ltail 0.129} {*ltail = 0.129 is out of range*}
    ltail-high      {iss 200e-6 swing 0.4 fanout 4 ltail 4.001} {*ltail = 4.001 is out of range*}
    levels-low      {iss 200e-6 swing 0.4 fanout 4 levels 0} {*levels = "0" must be 1 or 2*}
    levels-high     {iss 200e-6 swing 0.4 fanout 4 levels 3} {*levels = "3" must be 1 or 2*}
    levels-real     {iss 200e-6 swing 0.4 fanout 4 levels 1.5} {*levels = "1.5" must be 1 or 2*}
} {
    test size-refuse-$name "refused: $name" -body {
        refusal {*}$arglist
    } -match glob -result $pattern
}

# ---- a second simulation, written here ------------------------------------

# "name = value" pairs that the .control block of a whole deck prints,
# run in ngspice with the kit's models, one thread
set spice_runs 0
proc spice_text {text} {
    set folder [file join $::scratch spice_[incr ::spice_runs]]
    file mkdir $folder
    file copy [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set channel [open [file join $folder .spiceinit] a]
    puts $channel "set num_threads=1"
    close $channel
    set channel [open [file join $folder deck.cir] w]
    puts -nonewline $channel $text
    close $channel

    set here [pwd]
    cd $folder
    set ::env(PDK) ihp-sg13g2
    try {
        set output [exec ngspice -b deck.cir 2>@1]
    } finally {
        cd $here
        file delete -force $folder
    }
    set values {}
    foreach line [split $output \n] {
        if {[regexp {^\s*(\S+)\s+=\s+(\S+)\s*$} $line -> name value]
                && [string is double -strict $value]} {
            dict set values [string tolower $name] $value
        }
    }
    return $values
}

# the same for a deck body at CORNER
proc spice {corner deck} {
    set libraries [dict get {tt {mos_tt res_typ} ss {mos_ss res_wcs}} $corner]
    return [spice_text [join [list "* test_size second simulation" \
        ".lib cornerMOSlv.lib [lindex $libraries 0]" \
        ".lib cornerRES.lib [lindex $libraries 1]" $deck ".end"] \n]\n]
}

proc vdd_of {corner} {
    return [dict get {tt 1.20 ss 1.08} $corner]
}

# The drawn buffer and bias cell as the CDL writer has them, with an
# ideal 50 uA reference, inputs at the nominal levels.
proc buffer_deck {record at} {
    lassign [split $at /] corner temp
    set vdd [vdd_of $corner]
    set low [expr {$vdd - [dict get $record swing]}]
    return [join [list \
        [uskel::views::cdl_text [uskel::circuit::uskel_buf_2 $record] test] \
        [uskel::views::cdl_text [uskel::circuit::uskel_bias $record] test] \
        "Vdd VDD 0 $vdd" "Va A 0 $vdd" "Van AN 0 $low" \
        "Iref VDD IREF [dict get $record iref]" \
        "Xbias IREF VBN VDD 0 uskel_bias" \
        "Xbuf A AN Y YN VBN VDD 0 uskel_buf_2" \
        ".control" "option temp=$temp" "op" \
        "let margin = @n.xbuf.xmsw1.nsg13_lv_nmos\[vds\] - @n.xbuf.xmsw1.nsg13_lv_nmos\[vdss\]" \
        "let share = abs(@n.xbuf.xmsw2.nsg13_lv_nmos\[ids\] / @n.xbuf.xmt.nsg13_lv_nmos\[ids\])" \
        "print margin share" ".endc"] \n]
}

# differential gain of the pair at the crossing point at tt, 120 C with
# R_L = swing / iss and an ideal tail, for pair widths WIDTHS
proc gain_deck {record widths} {
    set vcm [expr {1.2 - [dict get $record swing] / 2.0}]
    set load [dict get $record rl]
    set lines [list "Vdd vdd 0 1.2" "Vcm cm 0 $vcm" "Vd d 0 0" \
        "Ep p cm d 0 0.5" "En n cm d 0 -0.5"]
    set lets {}
    set i 0
    foreach width $widths {
        incr i
        set fingers [uskel::circuit::fingers $width pair]
        lappend lines "R${i}p vdd op$i $load" "R${i}n vdd on$i $load" \
            "X${i}p on$i p t$i 0 sg13_lv_nmos w=${width}u l=0.13u ng=$fingers" \
            "X${i}n op$i n t$i 0 sg13_lv_nmos w=${width}u l=0.13u ng=$fingers" \
            "I$i t$i 0 [dict get $record iss]"
        lappend lets "let gain$i = (v(op$i)\[2\] - v(on$i)\[2\] - v(op$i)\[0\] + v(on$i)\[0\]) / 2m" \
            "print gain$i"
    }
    return [join [concat $lines [list ".control" "option temp=120" "dc vd -1m 1m 1m"] $lets .endc] \n]
}

# ---- the nominal records ----------------------------------------------

set start [::tcl::clock::milliseconds]
set nominal_one [run_size {*}$nominal]
set one_level_ms [expr {[::tcl::clock::milliseconds] - $start}]
set nominal_again [run_size {*}$nominal]
set start [::tcl::clock::milliseconds]
set nominal_two [run_size {*}$nominal levels 2]
set two_level_ms [expr {[::tcl::clock::milliseconds] - $start}]

# nominal record of LEVELS, or an error carrying the refusal
proc record_of {{levels 1}} {
    lassign [expr {$levels == 1 ? $::nominal_one : $::nominal_two}] status result
    if {$status ne "ok"} {
        error "the nominal levels $levels record was refused: $result"
    }
    return $result
}

test size-nominal-1 {nominal levels 1 and 2 return records} {
    list [lindex $nominal_one 0] [lindex $nominal_two 0]
} {ok ok}

test size-nominal-2 {record keys in their stated order} {
    lrange [dict keys [record_of]] 0 10
} {iss swing fanout levels wtail ltail wref lref iref wpair lpair}

test size-nominal-3 {levels 1 has no lower pair or M3 keys} {
    set record [record_of]
    list [dict exists $record wlower] [dict exists $record margin_m3] [dict exists $record off_lower] \
        [dict get $record levels]
} {0 0 0 1}

test size-nominal-4 {widths and lengths on the 0.005 um grid} {
    set bad {}
    foreach levels {1 2} {
        set record [record_of $levels]
        foreach key {wtail ltail wref lref wpair lpair rppd_w rppd_l} {
            if {![on_grid [dict get $record $key]]} { lappend bad $levels/$key }
        }
    }
    set bad
} {}

test size-nominal-5 {stated parameters and fixed choices} {
    set record [record_of]
    list [dict get $record ltail] [dict get $record lref] [dict get $record lpair] \
        [dict get $record iref] [dict get $record rl] [dict get $record rppd_w]
} {1.000 1.000 0.130 5e-05 1750.0 1.000}

test size-nominal-6 {circuit.tcl draws the recorded widths and finger counts} {
    set result {}
    foreach levels {1 2} {
        set record [record_of $levels]
        set shape [dict get [uskel::circuit::uskel_buf_2 $record] shape]
        set pair [expr {[dict get $shape pair_fingers] * [dict get $shape pair_finger_w]}]
        set tail [expr {[dict get $shape tail_fingers] * [dict get $shape tail_finger_w]}]
        lappend result [expr {abs($pair - [dict get $record wpair]) < 1e-9}] \
            [expr {[dict get $shape pair_fingers] == [dict get $record pair_fingers]}] \
            [expr {abs($tail - [dict get $record wtail]) < 1e-9}] \
            [expr {[dict get $shape tail_fingers] == [dict get $record tail_fingers]}] \
            [expr {abs([dict get $record wref] * 4 - [dict get $record wtail]) < 1e-9}]
        if {$levels == 2} {
            set count [uskel::circuit::fingers [dict get $record wlower] pair]
            lappend result [expr {abs([uskel::circuit::grid_width [dict get $record wlower] $count]
                                  - [dict get $record wlower]) < 1e-9}]
        }
    }
    set result
} {1 1 1 1 1 1 1 1 1 1 1}

# every figure at its worst point against its limit
proc meets {record levels} {
    set result {}
    foreach {key sense limit} {
        margin_switch min 0.05  margin_tail min 0.05  off_upper max 0.02  gain min 1.5
        margin_m3 min 0.05      drop_lower max 0.05   off_lower max 0.02
    } {
        if {$levels == 1 && $key in {margin_m3 drop_lower off_lower}} continue
        lassign [dict get $record $key] at value
        if {$at ni $::points || ($sense eq "min" ? $value < $limit : $value > $limit)} {
            lappend result "$key $at $value"
        }
    }
    foreach temp {m40 120} {
        if {[dict get $record stack_margin_ss_$temp] < 0} { lappend result "stack $temp" }
    }
    return $result
}

test size-nominal-7 {levels 1 meets every rule at its worst point} {
    meets [record_of] 1
} {}

test size-nominal-8 {levels 2 meets every rule at its worst point} {
    meets [record_of 2] 2
} {}

test size-nominal-9 {stack sums add up at ss, -40 C and 120 C} {
    set ok {}
    foreach levels {1 2} {
        set record [record_of $levels]
        foreach temp {m40 120} {
            set lower [expr {$levels == 2 ? [dict get $record vds_lower_ss_$temp] : 0}]
            set sum [expr {[dict get $record vgs_upper_ss_$temp] + $lower
                           + [dict get $record vdsat_tail_ss_$temp] + 0.1}]
            lappend ok [expr {abs(1.08 - $sum - [dict get $record stack_margin_ss_$temp]) < 3e-4}]
        }
    }
    set ok
} {1 1 1 1}

test size-nominal-10 {the rule that binds the pair is met with little to spare} {
    set result {}
    foreach levels {1 2} {
        set record [record_of $levels]
        regexp {^(.*) at (\S+)$} [dict get $record wpair_rule] -> rule at
        set key [dict get {gain gain {upper off share} off_upper {lower off share} off_lower
                           {tail margin} margin_tail} $rule]
        lassign [dict get $record $key] worst_at value
        set limit [dict get {gain 1.5 off_upper 0.02 off_lower 0.02 margin_tail 0.05} $key]
        lappend result [list $levels $rule $at [expr {$at eq $worst_at}] [near $value $limit 0.03]]
    }
    set result
} {{1 gain tt/120 1 1} {2 {lower off share} tt/120 1 1}}

test size-nominal-11 {rated load is fanout * (cin + 2 fF), cin plausible} {
    set record [record_of]
    set cin [dict get $record cin_upper]
    list [near [dict get $record cload] [expr {4 * ($cin + 2e-15)}] 1e-3] \
        [expr {$cin > 5e-15 && $cin < 100e-15}]
} {1 1}

test size-nominal-12 {the record is deterministic} {
    expr {$nominal_one eq $nominal_again}
} 1

test size-nominal-13 {corners checked} {
    dict get [record_of] corners
} {{tt 1.20 -40} {tt 1.20 27} {tt 1.20 120} {ss 1.08 -40} {ss 1.08 27} {ss 1.08 120}}

# ---- second simulations ---------------------------------------------------

# lone rppd of the record's drawn size, 1 V across it, tt, 27 C
test size-sim-rppd {rppd of the record is R_L within 0.2% in ngspice} {
    set record [record_of]
    set values [spice tt [join [list "Vdd vdd 0 1.2" "Va a 0 1" \
        "XR a 0 vdd rppd w=[dict get $record rppd_w]u l=[dict get $record rppd_l]u" \
        ".control" "option temp=27" "op" "let ohms = 1 / abs(i(va))" "print ohms" ".endc"] \n]]
    puts "    rppd w [dict get $record rppd_w] um l [dict get $record rppd_l] um:\
        [format %.1f [dict get $values ohms]] ohm in ngspice, R_L [dict get $record rl] ohm"
    near [dict get $values ohms] [dict get $record rl] 0.002
} 1

# The drawn buffer, mirrored from the drawn bias cell, at the record's
# worst point for the switch margin: the same margin, to 1 mV.
test size-sim-switch {switch margin and off share of the drawn buffer} {
    set record [record_of]
    lassign [dict get $record margin_switch] at margin
    set first [spice [lindex [split $at /] 0] [buffer_deck $record $at]]
    lassign [dict get $record off_upper] share_at share
    set second [spice [lindex [split $share_at /] 0] [buffer_deck $record $share_at]]
    list [expr {abs([dict get $first margin] - $margin) < 1e-3}] \
        [near [dict get $second share] $share 0.005]
} {1 1}

# DC sweep of the pair at the record's width and at the next narrower
# drawn width, one hundredth of a micron less per finger
test size-sim-gain {gain at tt, 120 C meets 1.5 at wpair and not one step narrower} {
    set record [record_of]
    set width [dict get $record wpair]
    set fingers [dict get $record pair_fingers]
    set narrower [format %.2f [expr {$width - 0.01 * $fingers}]]
    set values [spice tt [gain_deck $record [list $width $narrower]]]
    list [expr {[dict get $values gain1] >= 1.5}] [expr {[dict get $values gain2] < 1.5}] \
        [expr {abs([dict get $values gain1] - [lindex [dict get $record gain] 1]) < 2e-3}]
} {1 1 1}

# An AND2 stack written here from the levels 2 record, in all four
# vectors of A and B, each with the drawn loads and a tail mirrored from
# a 50 uA reference. M3 conducts where B = 0. The off lower device is the
# B_N device where B = 1 and the B device where B = 0.
proc and2_deck {record at} {
    lassign [split $at /] corner temp
    set vdd [vdd_of $corner]
    set low [expr {$vdd - [dict get $record swing]}]
    set pair "sg13_lv_nmos w=[dict get $record wpair]u l=0.13u ng=[dict get $record pair_fingers]"
    set lower "sg13_lv_nmos w=[dict get $record wlower]u l=0.13u ng=[dict get $record lower_fingers]"
    set tail "sg13_lv_nmos w=[dict get $record wtail]u l=1u ng=[dict get $record tail_fingers]"
    set reference "sg13_lv_nmos w=[dict get $record wref]u l=1u ng=[expr {[dict get $record tail_fingers] / 4}]"
    set load "vdd rppd w=1u l=[dict get $record rppd_l]u"
    return [join [list "Vdd vdd 0 $vdd" "Vh h 0 $vdd" "Vl l 0 $low" \
        "Iref vdd vbn 50u" "XR vbn vbn 0 0 $reference" \
        "XRa1 vdd ya $load" "XRa2 vdd yna $load" \
        "XUa yna h sa 0 $pair" "XUna ya l sa 0 $pair" \
        "XLa sa h ta 0 $lower" "XLna ma l ta 0 $lower" "XMa ya h ma 0 $pair" \
        "XTa ta vbn 0 0 $tail" \
        "XRb1 vdd yb $load" "XRb2 vdd ynb $load" \
        "XUb ynb h sb 0 $pair" "XUnb yb l sb 0 $pair" \
        "XLb sb l tb 0 $lower" "XLnb mb h tb 0 $lower" "XMb yb h mb 0 $pair" \
        "XTb tb vbn 0 0 $tail" \
        "XRc1 vdd yc $load" "XRc2 vdd ync $load" \
        "XUc ync l sc 0 $pair" "XUnc yc h sc 0 $pair" \
        "XLc sc h tc 0 $lower" "XLnc mc l tc 0 $lower" "XMc yc h mc 0 $pair" \
        "XTc tc vbn 0 0 $tail" \
        "XRd1 vdd yd $load" "XRd2 vdd ynd $load" \
        "XUd ynd l sd 0 $pair" "XUnd yd h sd 0 $pair" \
        "XLd sd l td 0 $lower" "XLnd md h td 0 $lower" "XMd yd h md 0 $pair" \
        "XTd td vbn 0 0 $tail" \
        ".control" "option temp=$temp" "op" \
        "let m3 = @n.xmb.nsg13_lv_nmos\[vds\] - @n.xmb.nsg13_lv_nmos\[vdss\]" \
        "let m3_d = @n.xmd.nsg13_lv_nmos\[vds\] - @n.xmd.nsg13_lv_nmos\[vdss\]" \
        "let share_a = abs(@n.xlna.nsg13_lv_nmos\[ids\] / @n.xta.nsg13_lv_nmos\[ids\])" \
        "let share_b = abs(@n.xlb.nsg13_lv_nmos\[ids\] / @n.xtb.nsg13_lv_nmos\[ids\])" \
        "let share_c = abs(@n.xlnc.nsg13_lv_nmos\[ids\] / @n.xtc.nsg13_lv_nmos\[ids\])" \
        "let share_d = abs(@n.xld.nsg13_lv_nmos\[ids\] / @n.xtd.nsg13_lv_nmos\[ids\])" \
        "print m3 m3_d share_a share_b share_c share_d" ".endc"] \n]
}

test size-sim-and2 {M3 margin and lower share of an AND2 stack from the record} {
    set record [record_of 2]
    lassign [dict get $record margin_m3] at m3
    set first [spice [lindex [split $at /] 0] [and2_deck $record $at]]
    lassign [dict get $record off_lower] share_at share
    set second [spice [lindex [split $share_at /] 0] [and2_deck $record $share_at]]
    set least [expr {min([dict get $first m3], [dict get $first m3_d])}]
    set worst [expr {max([dict get $second share_a], [dict get $second share_b],
                         [dict get $second share_c], [dict get $second share_d])}]
    list [expr {abs($least - $m3) < 1e-3}] [near $worst $share 0.005]
} {1 1}

# ---- input charge against char/cin.tcl -------------------------------

# A pin of a cin.tcl result file, fF
proc cin_figure {path cell pin} {
    if {![file isfile $path]} {
        error "$path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[llength $line] == 3 && [lindex $line 0] eq $cell && [lindex $line 1] eq $pin} {
            set value [lindex $line 2]
            if {![string is double -strict $value] || !($value > 0)} {
                error "$path: $cell $pin is not a positive number: '$value'"
            }
            return $value
        }
    }
    error "$path has no $cell $pin"
}

# char/cin.tcl on the CDL of make cells, as make writes
# build/char/cin_schematic_tt.txt
proc schematic_cin {cell pin} {
    set netlists {}
    foreach name [uskel::library::sized_cells] {
        set path [file join $::root build cdl $name.cdl]
        if {![file isfile $path]} {
            error "$path is missing (make cells)"
        }
        lappend netlists $path
    }
    set out [file join $::scratch cin_schematic_tt.txt]
    exec tclsh [file join $::root char cin.tcl] -out $out -work [file join $::scratch cin_work] \
        tt {*}$netlists 2>@1
    set value [cin_figure $out $cell $pin]
    file delete -force $out [file join $::scratch cin_work]
    return $value
}

proc cin_agrees {sized schematic} {
    return [expr {abs($sized / $schematic - 1) <= 0.05}]
}

set schematic_a ""
test size-cin-schematic {cin_upper within 5% of the buffer's A pin by char/cin.tcl} {
    set ::schematic_a [schematic_cin uskel_buf_2 A]
    set sized [expr {[dict get [record_of] cin_upper] * 1e15}]
    puts "    cin_upper [format %.3f $sized] fF, char/cin.tcl A pin [format %.3f $::schematic_a] fF"
    cin_agrees $sized $::schematic_a
} 1

# The charge bench of the nominal record, once at its drawn finger
# counts and once with one finger for each device.
proc charge_bench {record fingers} {
    set parameters {iss 200e-6 swing 0.35 levels 1}
    set sizes [dict filter $record key wpair wtail ltail rppd_l]
    set saved $uskel::sizing::ratio
    set uskel::sizing::ratio 4
    try {
        set deck [uskel::sizing::charge_deck $parameters $sizes]
    } finally {
        set uskel::sizing::ratio $saved
    }
    if {$fingers eq "one"} {
        set deck [regsub -all {ng=[0-9]+} $deck ng=1]
    }
    set control [join {.control "tran 0.5p 1n" "meas tran charge integ i(va) from=0 to=1n"
        "let cin = abs(charge) / 0.35" "print cin" .endc .end} \n]
    return [dict get [spice_text [regsub {\.end\n$} $deck $control\n]] cin]
}

test size-cin-one-finger {one finger per device misses the schematic figure, the drawn counts meet it} {
    set record [record_of]
    set drawn [expr {[charge_bench $record drawn] * 1e15}]
    set one [expr {[charge_bench $record one] * 1e15}]
    puts "    charge bench: drawn fingers [format %.3f $drawn] fF, one finger [format %.3f $one] fF"
    list [near $drawn [expr {[dict get $record cin_upper] * 1e15}] 1e-3] \
        [cin_agrees $drawn $::schematic_a] [cin_agrees $one $::schematic_a]
} {1 1 0}

test size-cin-limit {5% apart passes, just past it fails, both ways} {
    list [cin_agrees 10.499 10.0] [cin_agrees 10.501 10.0] \
        [cin_agrees 9.501 10.0] [cin_agrees 9.499 10.0]
} {1 0 1 0}

foreach {name text pattern} {
    missing-pin {uskel_buf_2  A_N   11.404}       {*has no uskel_buf_2 A}
    garbled     {uskel_buf_2  A     11.4o5}       {*not a positive number*}
    zero        {uskel_buf_2  A     0}            {*not a positive number*}
} {
    test size-cin-read-$name "a $name figure of cin.tcl fails" -setup {
        set path [file join $scratch cin_$name.txt]
        set channel [open $path w]
        puts $channel "# Written by test_size.tcl\n$text"
        close $channel
    } -body {
        cin_figure $path uskel_buf_2 A
    } -cleanup {
        file delete $path
    } -returnCodes error -match glob -result $pattern
}

test size-cin-read-missing-file {a missing cin.tcl result fails} -body {
    cin_figure [file join $scratch none.txt] uskel_buf_2 A
} -returnCodes error -match glob -result {*none.txt is missing}

# ---- the load, by bench/rppd.py ----------------------------------------

test size-rppd-round {length and resistance of bench/rppd.py invert each other} {
    lmap {ohms width} {1750 1.0 7000 1.0 350 2.0} {
        near [uskel::sizing::rppd_res [uskel::sizing::rppd_length $ohms $width] $width] $ohms 1e-9
    }
} {1 1 1}

test size-rppd-record {the drive-2 load is 6.540 um and 1750.2 ohm} {
    set length [uskel::sizing::snap [uskel::sizing::rppd_length 1750.0 1.0] near]
    list $length [format %.1f [uskel::sizing::rppd_res $length 1.0]]
} {6.540 1750.2}

test size-rppd-ends {just above the two contact ends has a length, just below fails} {
    set ends [uskel::sizing::rppd_res 0 1.0]
    set above [uskel::sizing::rppd_length [expr {$ends * 1.001}] 1.0]
    set below [catch {uskel::sizing::rppd_length [expr {$ends * 0.999}] 1.0} message]
    list [expr {$above > 0 && $above < 0.01}] $below [string match {*not more than the two contact ends*} $message]
} {1 1 1}

proc with_python {script body} {
    set path [file join $::scratch fake_python]
    set channel [open $path w]
    puts $channel "#!/bin/sh\n$script"
    close $channel
    file attributes $path -permissions 0755
    set had [info exists ::env(PYTHON_EXE)]
    if {$had} { set old $::env(PYTHON_EXE) }
    set ::env(PYTHON_EXE) $path
    try {
        return [uplevel 1 $body]
    } finally {
        if {$had} { set ::env(PYTHON_EXE) $old } else { unset ::env(PYTHON_EXE) }
        file delete $path
    }
}

test size-rppd-garbled {a garbled figure of bench/rppd.py fails} -body {
    with_python {echo 1750.2x} { uskel::sizing::rppd_res 6.54 1.0 }
} -returnCodes error -match glob -result {*printed '1750.2x', not a positive number}

test size-rppd-exit {an exit status of 1 fails with the reader's message} -body {
    with_python {echo "rppd: no model" >&2; exit 1} { uskel::sizing::rppd_length 1750 1.0 }
} -returnCodes error -match glob -result {*rppd.py length * failed: rppd: no model}

test size-rppd-nokit {a kit without the rppd model fails} -setup {
    set old_root $env(PDK_ROOT)
    set env(PDK_ROOT) [file join $scratch nokit]
} -body {
    uskel::sizing::rppd_res 6.54 1.0
} -cleanup {
    set env(PDK_ROOT) $old_root
} -returnCodes error -match glob -result {*failed: rppd: *nokit*}

# ---- hand calculations ------------------------------------------------

# Tail, square law Id = k'/2 (W/L) Vov^2 with V_DSAT = a * Vov. k' and a
# come from one kit-model operating point of a 10 um / 1 um sg13_lv_nmos
# near the tail's own current density (200 uA in about 30 um), source
# and bulk at 0, drain at 1.08 V, mos_ss:
#   -40 C: VGS 0.46, vth 0.3045, Vov 0.1555 V, Id 70.42 uA, vdss 0.1579
#          k' = 2 * 70.42u / (10 * 0.1555^2) = 582.8 uA/V^2, a = 1.016
#   120 C: VGS 0.46, vth 0.1920, Vov 0.2680 V, Id 81.70 uA, vdss 0.2663
#          k' = 2 * 81.70u / (10 * 0.2680^2) = 227.5 uA/V^2, a = 0.994
# At 120 C the stack rule binds, so V_DSAT = vtail - 0.1 and the square
# law gives the width (25.6 um for 29.52 um recorded). At -40 C the
# recorded width gives V_DSAT (155 mV for 165 mV recorded), which must
# leave the 100 mV gap. The width is held to 25% and V_DSAT to 15%, so a
# width off by a factor of 2 (41% in V_DSAT) fails both.
proc hand_tail_width {record} {
    set vov [expr {([dict get $record vtail_ss_120] - 0.1) / 0.994}]
    return [expr {2 * 200e-6 * 1.0 / (227.5e-6 * $vov * $vov)}]
}

proc hand_tail_vdsat {record} {
    return [expr {1.016 * sqrt(2 * 200e-6 * 1.0 / (582.8e-6 * [dict get $record wtail]))}]
}

proc hot_tail_holds {record} {
    return [near [dict get $record wtail] [hand_tail_width $record] 0.25]
}

proc cold_tail_holds {record} {
    set vdsat [hand_tail_vdsat $record]
    return [list [near [dict get $record vdsat_tail_ss_m40] $vdsat 0.15] \
        [expr {[dict get $record vtail_ss_m40] - $vdsat - 0.1 > 0}]]
}

test size-hand-tail-120 {tail width against the square law at ss, 120 C} {
    set record [record_of]
    set vtail [dict get $record vtail_ss_120]
    puts "    tail at ss, 120 C: [dict get $record wtail] um recorded,\
        [format %.2f [hand_tail_width $record]] um by the square law"
    list [hot_tail_holds $record] [expr {$vtail > 0.3 && $vtail < 0.5}]
} {1 1}

test size-hand-tail-m40 {tail V_DSAT against the square law at ss, -40 C} {
    set record [record_of]
    puts "    tail V_DSAT at ss, -40 C: [dict get $record vdsat_tail_ss_m40] V recorded,\
        [format %.4f [hand_tail_vdsat $record]] V by the square law"
    cold_tail_holds $record
} {1 1}

test size-hand-tail-factor {a tail width doubled or halved fails both hand checks} {
    set record [record_of]
    set result {}
    foreach factor {2.0 0.5} {
        set wrong [dict replace $record wtail [expr {$factor * [dict get $record wtail]}]]
        lappend result [hot_tail_holds $wrong] [lindex [cold_tail_holds $wrong] 0]
    }
    set result
} {0 0 0 0}

# ---- refusals at the limits -----------------------------------------------

# At 400 mV the narrowest pair with a gain of 1.5 is 4.56 um, whose
# conducting switch keeps too little margin when hot.
test size-refuse-swing-040 {swing 0.40 is refused on the switch margin} {
    set message [refusal {*}[dict replace $nominal swing 0.4]]
    list [string match {*refused*} $message] \
        [regexp {upper switch at tt, 120 C: V_DS - V_DSAT [0-9.]+ mV, limit at least 50.00 mV} $message]
} {1 1}

test size-refuse-swing-060 {swing 0.6 with ltail 0.13 is in range but refused} {
    set message [refusal iss 200e-6 swing 0.6 fanout 4 ltail 0.13]
    list [string match {*out of range*} $message] [string match {*upper switch at tt, 120 C*} $message]
} {0 1}

# ---- limits that are in range ----------------------------------------

test size-limit-1 {iss 50e-6 with fanout 1 is accepted} {
    lassign [run_size iss 50e-6 swing 0.35 fanout 1] status record
    if {$status ne "ok"} { return $record }
    list [dict get $record rl] [dict get $record tail_fingers] \
        [near [dict get $record cload] [expr {[dict get $record cin_upper] + 2e-15}] 1e-3]
} {7000.0 2 1}

test size-limit-2 {iss 1e-3 with fanout 16 is accepted} {
    lassign [run_size iss 1e-3 swing 0.35 fanout 16] status record
    if {$status ne "ok"} { return $record }
    list [dict get $record rl] [expr {[dict get $record wpair] > 4 * [dict get [record_of] wpair]}]
} {350.0 1}

test size-limit-3 {swing 0.2 is accepted with a wide pair held by the off share} {
    lassign [run_size iss 200e-6 swing 0.2 fanout 4] status record
    if {$status ne "ok"} { return $record }
    list [dict get $record rl] [dict get $record wpair_rule] [expr {[dict get $record wpair] > 50}]
} {1000.0 {upper off share at tt/120} 1}

test size-limit-4 {ltail 4 is accepted with a wider tail} {
    lassign [run_size {*}[dict replace $nominal ltail 4]] status record
    if {$status ne "ok"} { return $record }
    list [dict get $record ltail] [expr {[dict get $record wtail] > 3 * [dict get [record_of] wtail]}] \
        [expr {[dict get $record wpair] == [dict get [record_of] wpair]}]
} {4.000 1 1}

# ---- a stack that does not close ------------------------------------

# The nominal buffer needs a tail of about 30 um. With the widest drawn
# device held to 12 um no pair lets the tail leave its 100 mV gap, so
# the stack check must refuse and leave nothing behind.
test size-stack-1 {a stack that does not close is refused} -setup {
    set saved $uskel::sizing::wmax
    set uskel::sizing::wmax 12.0
} -body {
    set before [leftovers]
    lassign [run_size {*}$nominal] status result
    list $status [string match {*stack does not close at ss, * C, 1.08 V*} $result] \
        [string match {*V_DSAT(tail)*} $result] $before [leftovers]
} -cleanup {
    set uskel::sizing::wmax $saved
} -result {error 1 1 {} {}}

test size-reset {a call refused after its searches leaves no search state} -setup {
    set saved $uskel::sizing::wmax
    set uskel::sizing::wmax 12.0
} -body {
    lassign [run_size {*}$nominal levels 2] status
    list $status $uskel::sizing::memo $uskel::sizing::applied $uskel::sizing::stacks \
        $uskel::sizing::pairs $uskel::sizing::session $uskel::sizing::ratio \
        $uskel::sizing::tail_hint $uskel::sizing::lower_ratio
} -cleanup {
    set uskel::sizing::wmax $saved
} -result {error {} {} {} {} {} 1 0 {}}

# ---- ngspice missing, dying or talking nonsense ------------------------

test size-ngspice-missing {PATH without ngspice fails} -setup {
    set old_path $env(PATH)
    set env(PATH) [file join $scratch nobin]
} -body {
    refusal {*}$nominal
} -cleanup {
    set env(PATH) $old_path
} -match glob -result {*ngspice not found on PATH*}

set fake_bin [file join $scratch fake_bin]
file mkdir $fake_bin
proc fake_ngspice {script} {
    set channel [open [file join $::fake_bin ngspice] w]
    puts $channel "#!/bin/sh\n$script"
    close $channel
    file attributes [file join $::fake_bin ngspice] -permissions 0755
}

test size-ngspice-dies {an ngspice that ends at once fails} -setup {
    fake_ngspice {echo "segmentation fault"; exit 0}
    set old_path $env(PATH)
    set env(PATH) $fake_bin:$old_path
} -body {
    refusal {*}$nominal
} -cleanup {
    set env(PATH) $old_path
} -match glob -result {*ngspice*}

test size-ngspice-garbled {garbled ngspice values fail} -setup {
    fake_ngspice {set -f
while IFS= read -r line; do
  case "$line" in
    "echo "*) printf '%s\n' "${line#echo }" ;;
    "source "*) echo "Circuit: * uskel_size tt" ;;
    "setcirc "*) echo "* uskel_size tt"; echo "* uskel_size ss" ;;
    "print "*) set -- ${line#print }; echo "$1 = 1.2.3e-4x" ;;
    quit) exit 0 ;;
  esac
done}
    set old_path $env(PATH)
    set env(PATH) $fake_bin:$old_path
} -body {
    refusal {*}$nominal
} -cleanup {
    set env(PATH) $old_path
} -match glob -result {*cannot parse ngspice value "1.2.3e-4x"*}

# ---- counts that end a run ------------------------------------------

# A fake ngspice that echoes markers, prints N lines for "flood N",
# prints an ngspice failure for "op", and at quit runs QUIT.
proc counting_ngspice {quit} {
    fake_ngspice [string map [list @QUIT@ $quit] {set -f
while IFS= read -r line; do
  case "$line" in
    "flood "*) seq 1 "${line#flood }" ;;
    "echo "*) printf '%s\n' "${line#echo }" ;;
    op) echo "doAnalyses: iteration limit reached"; echo "run simulation(s) aborted" ;;
    quit) @QUIT@ ;;
  esac
done}]
}

# an exchange with the fake as {ok LINES} or {error MESSAGE}, and the
# outcome of closing its session
proc fake_exchange {quit commands} {
    counting_ngspice $quit
    set old_path $::env(PATH)
    set ::env(PATH) $::fake_bin:$old_path
    try {
        set uskel::sizing::session [uskel::sizing::session_open]
    } finally {
        set ::env(PATH) $old_path
    }
    set status [catch {uskel::sizing::send $commands} result]
    set closed [catch {uskel::sizing::session_close $uskel::sizing::session} message]
    uskel::sizing::reset
    return [list [expr {$status ? "error" : "ok"}] $result [expr {$closed ? $message : "closed"}]]
}

test size-count-lines-inside {line_limit lines before the end marker are read} {
    lassign [fake_exchange {exit 0} [list "flood $uskel::sizing::line_limit"]] status lines closed
    list $status [llength $lines] [lindex $lines end] $closed
} [list ok $uskel::sizing::line_limit $uskel::sizing::line_limit closed]

test size-count-lines-past {one line more than line_limit fails} {
    lassign [fake_exchange {exit 0} [list "flood [expr {$uskel::sizing::line_limit + 1}]"]] status message
    list $status [string match "*more than $uskel::sizing::line_limit lines (line_limit)*" $message]
} {error 1}

test size-count-no-marker {an ngspice that ends without the end marker fails} {
    lassign [fake_exchange {exit 0} {"flood 3" quit}] status message
    list $status [string match "*ended after 3 lines, before the end marker (line_limit*" $message]
} {error 1}

test size-count-quit-inside {quit_reads lines after quit are read} {
    lindex [fake_exchange "seq 1 $uskel::sizing::quit_reads; exit 0" {"flood 1"}] 2
} closed

test size-count-quit-past {one line more than quit_reads after quit fails} {
    lindex [fake_exchange "seq 1 [expr {$uskel::sizing::quit_reads + 1}]; exit 0" {"flood 1"}] 2
} "uskel::size: ngspice printed more than $uskel::sizing::quit_reads lines after quit (quit_reads) and was ended"

test size-count-quit-never {an ngspice that talks on after quit is ended} {
    string match "*more than $uskel::sizing::quit_reads lines after quit*" \
        [lindex [fake_exchange {yes} {"flood 1"}] 2]
} 1

test size-count-iterations {an iteration limit reached names ngspice's limits} {
    lassign [fake_exchange {exit 0} {op}] status message
    list $status [string match "*reached its iteration limits (itl1 100, itl2 50, itl4 10)*iteration limit reached*" $message]
} {error 1}

test size-count-options {both benches and the charge bench carry the limits} {
    set parameters [uskel::sizing::check_args $nominal]
    set sizes {wpair 7.28 wlower 0 wtail 29.52 ltail 1.000 rppd_l 6.540}
    lmap deck [list [uskel::sizing::bench_deck tt $parameters $sizes] \
                    [uskel::sizing::bench_deck ss $parameters $sizes] \
                    [uskel::sizing::charge_deck $parameters $sizes]] {
        regexp -line {^\.option .*itl1=100 itl2=50 itl4=10$} $deck
    }
} {1 1 1}

# time points the charge transient of the nominal record needs
proc charge_points {record} {
    set parameters {iss 200e-6 swing 0.35 levels 1}
    set saved $uskel::sizing::ratio
    set uskel::sizing::ratio 4
    try {
        set deck [uskel::sizing::charge_deck $parameters [dict filter $record key wpair wtail ltail rppd_l]]
    } finally {
        set uskel::sizing::ratio $saved
    }
    set control [join {.control "tran 0.5p 1n" "let points = length(time)" "print points" .endc .end} \n]
    return [expr {int([dict get [spice_text [regsub {\.end\n$} $deck $control\n]] points])}]
}

# input_charge of the nominal record on a real session at STEPS
proc charge_at {record steps} {
    set saved $uskel::sizing::step_limit
    set uskel::sizing::step_limit $steps
    set uskel::sizing::ratio 4
    set uskel::sizing::session [uskel::sizing::session_open]
    try {
        set status [catch {uskel::sizing::input_charge {iss 200e-6 swing 0.35 levels 1} \
            [dict filter $record key wpair wtail ltail rppd_l]} result]
    } finally {
        uskel::sizing::session_close $uskel::sizing::session
        uskel::sizing::reset
        set uskel::sizing::step_limit $saved
    }
    return [list $status $result]
}

test size-count-steps {a charge transient of step_limit points passes, one point fewer fails} {
    set record [record_of]
    set points [charge_points $record]
    lassign [charge_at $record $points] inside value
    lassign [charge_at $record [expr {$points - 1}]] past message
    puts "    charge transient: $points time points, step_limit $uskel::sizing::step_limit"
    list $inside [near $value [dict get $record cin_upper] 1e-4] $past \
        [string match "*needs more than [expr {$points - 1}] time points (step_limit)*" $message] \
        [expr {$points < $uskel::sizing::step_limit}]
} {0 1 1 1 1}

# ---- counts of char/cin.tcl --------------------------------------------

source [file join $root char cin.tcl]

set rc_deck [join {"* cin.tcl count case" "V1 a 0 PWL(0 0 1n 1)" "R1 a b 1k" "C1 b 0 1p"} \n]

# run_deck of cin.tcl on the RC deck held to STEPS time points
proc rc_run {steps} {
    set saved $uskel::cin::step_limit
    set uskel::cin::step_limit $steps
    try {
        set text [join [concat [list $::rc_deck .control] [uskel::cin::transient "tran 1p 2n"] \
            {"let points = length(time)" "echo \"result points $&points\"" .endc .end}] \n]
        set status [catch {uskel::cin::run_deck [file join $::scratch cin_rc] rc $text} result]
    } finally {
        set uskel::cin::step_limit $saved
        file delete -force [file join $::scratch cin_rc]
    }
    if {$status} {
        return [list error $result]
    }
    return [list ok [dict get [uskel::cin::parse_results $result points] points]]
}

test size-cin-count-steps {cin.tcl: step_limit points pass, one point fewer fails} {
    lassign [rc_run $uskel::cin::step_limit] status points
    set points [expr {int($points)}]
    lassign [rc_run $points] inside
    lassign [rc_run [expr {$points - 1}]] past message
    list $status $inside $past \
        [string match "*needs more than [expr {$points - 1}] time points (step_limit)*" $message]
} {ok ok error 1}

test size-cin-count-iterations {cin.tcl: an iteration limit reached names ngspice's limits} -setup {
    fake_ngspice {echo "doAnalyses: iteration limit reached"; echo "run simulation(s) aborted"; exit 1}
    set old_path $env(PATH)
    set env(PATH) $fake_bin:$old_path
} -body {
    uskel::cin::run_deck [file join $scratch cin_fake] fake "* fake\n.end\n"
} -cleanup {
    set env(PATH) $old_path
    file delete -force [file join $scratch cin_fake]
} -returnCodes error -match glob -result {ngspice reached its iteration limits (itl1 100, itl2 50, itl4 10) on *iteration limit reached*}

test size-cin-count-options {cin.tcl decks carry ngspice's limits and the step stop} {
    set head [uskel::cin::deck_head x {mos mos_tt res res_typ temperature 27 vdd 1.2} {}]
    list [lsearch -inline $head .option*] [uskel::cin::transient "tran 1p 5.5n"]
} [list ".option itl1=100 itl2=50 itl4=10" [list "stop after [expr {$uskel::cin::step_limit + 1}]" "tran 1p 5.5n"]]

test size-clean {no temporary folder is left behind} {
    leftovers
} {}

# ---- summary --------------------------------------------------------

puts "one uskel::size call (nominal): levels 1 $one_level_ms ms, levels 2 $two_level_ms ms"
# Read the counts before cleanupTests resets them. A skipped test counts
# as failed.
set passed $::tcltest::numTests(Passed)
set failed [expr {$::tcltest::numTests(Failed) + $::tcltest::numTests(Skipped)}]
::tcltest::cleanupTests
file delete -force $scratch
if {$had_tmpdir} { set env(TMPDIR) $old_tmpdir } else { unset env(TMPDIR) }
puts "size: $passed passed, $failed failed"
exit [expr {$failed > 0 ? 1 : 0}]
