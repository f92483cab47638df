# ------------------------------------------------------------------
#  size.tcl  Operating-point sizing of CML stacks
# ------------------------------------------------------------------

# One ngspice session holds a tt and an ss copy of a small bench: the
# stack in each vector that puts the tail current through an upper
# device or M3, with drawn rppd loads and a tail mirrored from the
# reference of uskel_bias; the stack once more with R_L = swing / iss
# and an ideal tail, its upper inputs swept about the crossing point
# for the gain; and at tt a schematic buffer for the input charge.
# Widths change by alter between operating points, so the models load
# once.
#
# Widths are searched over what tcl/circuit.tcl draws, each device at
# its drawn finger count. The search takes the gain and the off share
# as improving with width within one finger count. The off share falls
# with width over the swept range (make study) although the off
# device's own leakage grows with it. The switch and M3 margins fall
# with width, so every rule is checked again at the widths found.

namespace eval uskel {}
foreach part {library circuit} {
    if {[info commands ::uskel::${part}::*] eq ""} {
        source [file join [file dirname [file normalize [info script]]] $part.tcl]
    }
}

namespace eval uskel::sizing {
    # drawing grid for lengths and the reference, um
    variable grid          0.005
    # corners: name, MOS library, resistor library, VDD
    variable corners       {
        tt {mos mos_tt res res_typ vdd 1.20}
        ss {mos mos_ss res res_wcs vdd 1.08}
    }
    variable temps         {-40 27 120}
    # the stack rule holds at these points only
    variable stack_at      {ss/-40 ss/120}
    # fixed choices
    variable iref          $::uskel::library::iref
    variable lpair         0.13
    variable llower        0.13
    variable margin_min    0.05
    variable off_max       0.02
    variable gain_min      1.5
    variable drop_max      0.05
    variable stack_gap     0.1
    variable wire_cap      2e-15
    # half width of the differential sweep for the gain, V
    variable gain_step     2e-3
    # tail copies of the reference, iss / iref, for the call under way
    variable ratio         1
    # rppd, resistors_mod.lib subckt rppd with res_typ
    variable rppd_w        1.0
    variable rppd_rsh      260.0
    variable rppd_dw       0.006
    variable rppd_rend     35.0
    variable rppd_tol      0.01
    # sg13_lv_nmos, ng = 1 junction geometry (sg13g2_moslv_mod.lib)
    variable wmin          0.15
    variable z1            0.34
    variable z2            0.38
    # widest device the search will draw, um
    variable wmax          500.0
    # rounds allowed for the lower pair and tail of one pair to settle
    variable rounds        4
    # parameter ranges
    variable ranges        {
        iss    {50e-6 1e-3  A}
        swing  {0.2   0.6   V}
        fanout {1     16    {unit loads}}
        ltail  {0.13  4     um}
    }
    variable defaults      {ltail 1.0 levels 1}
    # The searches aim this far inside each limit, relative to the
    # limit's scale, so that the fresh check at the chosen widths cannot
    # fail on the last digit of the solver.
    variable guard         1e-6
    # seconds allowed for one exchange with ngspice
    variable timeout       60
    variable counter       0
    # figures already simulated in the call under way, and the widths
    # that the benches hold now
    variable memo          {}
    variable applied       {}
    # drawn widths of the call under way, the lower pair and tail found
    # for each pair width and where their searches start
    variable pairs         {}
    variable tails         {}
    variable pair_segments {}
    variable tail_segments {}
    variable stacks        {}
    variable lower_ratio   1.6
    variable tail_hint     0
    # where each search last failed
    variable first_point   {}
}

# ---- small helpers that the tests call directly -------------------

# worst SENSE PAIRS: PAIRS is a flat list label value ...; returns the
# {label value} with the largest (SENSE max) or least (SENSE min) value.
# Ties go to the first in list order.
proc uskel::sizing::worst {sense pairs} {
    if {$sense ni {max min}} {
        error "worst: sense must be max or min, not \"$sense\""
    }
    if {[llength $pairs] == 0 || [llength $pairs] % 2} {
        error "worst: needs label value pairs, got \"$pairs\""
    }
    set best {}
    foreach {label value} $pairs {
        if {![string is double -strict $value] || $value != $value} {
            error "worst: value \"$value\" of $label is not a number"
        }
        if {$best eq ""
                || ($sense eq "max" && $value > [lindex $best 1])
                || ($sense eq "min" && $value < [lindex $best 1])} {
            set best [list $label $value]
        }
    }
    return $best
}

# snap X um to the grid: mode up, down or near
proc uskel::sizing::snap {x mode} {
    variable grid
    set n [expr {$x / $grid}]
    switch -- $mode {
        up   { set n [expr {ceil($n - 1e-9)}] }
        down { set n [expr {floor($n + 1e-9)}] }
        near { set n [expr {round($n)}] }
        default { error "snap: bad mode $mode" }
    }
    return [format %.3f [expr {$n * $grid}]]
}

# rppd length (um) for resistance R (ohm) at width W (um), and back
proc uskel::sizing::rppd_length {r w} {
    variable rppd_rsh
    variable rppd_dw
    variable rppd_rend
    set body [expr {$r - 2.0 * $rppd_rend / $w}]
    if {$body <= 0} {
        error "rppd: $r ohm is less than the two contact ends at w = $w um"
    }
    return [expr {$body * ($w + $rppd_dw) / $rppd_rsh}]
}

proc uskel::sizing::rppd_res {l w} {
    variable rppd_rsh
    variable rppd_dw
    variable rppd_rend
    return [expr {$rppd_rsh * $l / ($w + $rppd_dw) + 2.0 * $rppd_rend / $w}]
}

# check_args ARGS: returns the parameter dict or raises an error
proc uskel::sizing::check_args {arglist} {
    variable ranges
    variable defaults
    set usage "usage: uskel::size iss A swing V fanout N ?ltail um? ?levels 1|2?"
    if {[llength $arglist] % 2} {
        error "uskel::size: odd number of arguments, key/value pairs expected; $usage"
    }
    set known [concat [dict keys $ranges] levels]
    set p {}
    foreach {k v} $arglist {
        if {$k ni $known} {
            error "uskel::size: unknown key \"$k\"; known keys are [join $known {, }]"
        }
        if {[dict exists $p $k]} {
            error "uskel::size: key \"$k\" given twice"
        }
        dict set p $k $v
    }
    foreach k {iss swing fanout} {
        if {![dict exists $p $k]} {
            error "uskel::size: missing required parameter \"$k\"; $usage"
        }
    }
    set p [dict merge $defaults $p]
    dict for {k lim} $ranges {
        lassign $lim lo hi unit
        set v [dict get $p $k]
        if {![string is double -strict $v] || $v != $v} {
            error "uskel::size: $k = \"$v\" is not a number"
        }
        if {!($v >= $lo && $v <= $hi)} {
            error "uskel::size: $k = $v is out of range, $lo to $hi $unit"
        }
        # normalise, so that "2e-4" and "0.0002" give the same record
        dict set p $k [expr {double($v)}]
    }
    set lv [dict get $p levels]
    if {![string is integer -strict $lv] || $lv ni {1 2}} {
        error "uskel::size: levels = \"$lv\" must be 1 or 2"
    }
    dict set p levels [expr {int($lv)}]
    return $p
}

# find ngspice on PATH now (no cached lookup, so a changed PATH counts)
proc uskel::sizing::find_ngspice {} {
    if {![info exists ::env(PATH)]} {
        error "uskel::size: ngspice not found: PATH is not set"
    }
    foreach dir [split $::env(PATH) :] {
        if {$dir eq ""} { set dir . }
        set exe [file join $dir ngspice]
        if {[file isfile $exe] && [file executable $exe]} {
            return $exe
        }
    }
    error "uskel::size: ngspice not found on PATH ($::env(PATH))"
}

# ---- the ngspice session ------------------------------------------

proc uskel::sizing::session_open {} {
    variable counter
    set exe [find_ngspice]
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "uskel::size: PDK_ROOT is not set"
    }
    set init [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file readable $init]} {
        error "uskel::size: cannot read the kit's $init"
    }
    set base /tmp
    if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]
            && [file writable $::env(TMPDIR)]} {
        set base $::env(TMPDIR)
    }
    while 1 {
        set dir [file join $base \
            uskel_size_[pid]_[::tcl::clock::microseconds]_[incr counter]]
        if {![file exists $dir]} break
    }
    file mkdir $dir
    set s [dict create dir $dir chan "" seq 0 cur ""]
    try {
        set fi [open $init r]
        set text [read $fi]
        close $fi
        set fo [open [file join $dir .spiceinit] w]
        puts -nonewline $fo $text
        puts $fo "\nset num_threads=1"
        close $fo
        set hadpdk [info exists ::env(PDK)]
        if {$hadpdk} { set oldpdk $::env(PDK) }
        set ::env(PDK) ihp-sg13g2
        set here [pwd]
        cd $dir
        try {
            set chan [open |[list $exe -p 2>@1] r+]
        } finally {
            cd $here
            if {$hadpdk} { set ::env(PDK) $oldpdk } else { unset ::env(PDK) }
        }
        fconfigure $chan -blocking 0 -buffering line -translation lf
        dict set s chan $chan
    } on error {msg opts} {
        catch {file delete -force $dir}
        return -options $opts $msg
    }
    return $s
}

proc uskel::sizing::session_close {s} {
    set chan [dict get $s chan]
    if {$chan ne ""} {
        set pids [pid $chan]
        catch {
            puts $chan "set noaskquit"
            puts $chan "quit"
            flush $chan
        }
        # give ngspice two seconds to leave, then end it by its own id
        set t0 [::tcl::clock::milliseconds]
        while {[::tcl::clock::milliseconds] - $t0 < 2000} {
            if {[catch {read $chan}] || [eof $chan]} break
            after 10
        }
        if {[catch {eof $chan} gone] || !$gone} {
            foreach p $pids { catch {exec kill $p} }
        }
        catch {close $chan}
    }
    catch {file delete -force [dict get $s dir]}
}

# read one line, waiting at most until DEADLINE (milliseconds; Magic has
# no "clock" command, so ::tcl::clock::milliseconds is called directly)
proc uskel::sizing::read_line {chan deadline} {
    variable wake
    while 1 {
        if {[gets $chan line] >= 0} {
            return $line
        }
        if {[eof $chan]} {
            error "uskel::size: ngspice ended unexpectedly"
        }
        set ms [expr {$deadline - [::tcl::clock::milliseconds]}]
        if {$ms <= 0} {
            error "uskel::size: ngspice did not answer within the time allowed"
        }
        set wake ""
        fileevent $chan readable [list set [namespace current]::wake readable]
        set id [after $ms [list set [namespace current]::wake timeout]]
        vwait [namespace current]::wake
        after cancel $id
        fileevent $chan readable {}
    }
}

# send a list of commands, return the output lines (prompt echoes
# dropped); any error message from ngspice raises an error
proc uskel::sizing::send {cmds} {
    variable s
    variable timeout
    set chan [dict get $s chan]
    dict incr s seq
    set seq [dict get $s seq]
    set mark "@@uskel_end_$seq"
    if {[catch {
        foreach c $cmds {
            puts $chan $c
        }
        puts $chan "echo $mark"
        flush $chan
    } msg]} {
        error "uskel::size: ngspice ended unexpectedly (cannot write to it: $msg)"
    }
    set deadline [expr {[::tcl::clock::milliseconds] + 1000 * $timeout}]
    set out {}
    while 1 {
        set line [read_line $chan $deadline]
        if {$line eq $mark || [regexp "^ngspice \\d+ -> $mark\$" $line]} {
            break
        }
        if {[regexp {^ngspice \d+ -> } $line]} {
            continue
        }
        lappend out $line
    }
    foreach line $out {
        if {[regexp -nocase {error|abort|not available|no convergence|too small|cannot|can't|not found|unknown} $line]} {
            error "uskel::size: ngspice reported \"[string trim $line]\" for: [join $cmds {; }]"
        }
    }
    return $out
}

# parse "name = value" lines for the given names (lower case)
proc uskel::sizing::parse_values {lines names} {
    set got {}
    foreach line $lines {
        if {[regexp {^\s*([^\s=]+)\s*=\s*(\S+)} $line -> n v]} {
            dict set got [string tolower $n] $v
        }
    }
    set res {}
    foreach n $names {
        set key [string tolower $n]
        if {![dict exists $got $key]} {
            error "uskel::size: ngspice output has no value for $n"
        }
        set v [dict get $got $key]
        if {![string is double -strict $v] || $v != $v || abs($v) > 1e30} {
            error "uskel::size: cannot parse ngspice value \"$v\" for $n"
        }
        dict set res $n $v
    }
    return $res
}

# ---- drawn widths -------------------------------------------------

# Pair widths that tcl/circuit.tcl draws unchanged, in increasing order:
# an even finger count of at least 2, each finger on the 10 nm grid and
# within the pair's finger limit.
proc uskel::sizing::pair_widths {whi} {
    variable wmin
    set limit [dict get $uskel::circuit::finger_max pair]
    set top [expr {int(floor($limit * 100 + 1e-6))}]
    set least [expr {int(ceil($wmin * 100 - 1e-6))}]
    set widths {}
    for {set count 2} {($count - 2) * $limit < $whi} {incr count 2} {
        set start [expr {max($least, int(floor(($count - 2) * $limit * 100.0 / $count)))}]
        for {set f $start} {$f <= $top} {incr f} {
            set w [format %.2f [expr {$count * $f / 100.0}]]
            if {$w > $whi + 1e-9} break
            if {[uskel::circuit::fingers $w pair] != $count} continue
            if {abs([uskel::circuit::grid_width $w $count] - $w) > 1e-6} continue
            lappend widths $w
        }
    }
    return [lsort -real -unique $widths]
}

# Tail widths that are RATIO copies of a drawn reference: the reference
# in whole fingers on the 10 nm grid, each within the tail's limit, and
# an even finger count in the tail.
proc uskel::sizing::tail_widths {ratio whi} {
    variable wmin
    set limit [dict get $uskel::circuit::finger_max tail]
    set top [expr {int(floor($limit * 100 + 1e-6))}]
    set least [expr {int(ceil($wmin * 100 - 1e-6))}]
    set widths {}
    for {set count 1} {$ratio * ($count - 1) * $limit < $whi} {incr count} {
        if {($ratio * $count) % 2} continue
        set start [expr {max($least, int(floor(($count - 1) * $limit * 100.0 / $count)))}]
        for {set f $start} {$f <= $top} {incr f} {
            set wref [format %.2f [expr {$count * $f / 100.0}]]
            if {[uskel::circuit::reference_fingers $wref] != $count} continue
            set w [format %.2f [expr {$ratio * $count * $f / 100.0}]]
            if {$w > $whi + 1e-9} break
            lappend widths $w
        }
    }
    return [lsort -real -unique $widths]
}

# index of the entry of the sorted list WIDTHS nearest to W
proc uskel::sizing::nearest_index {widths w} {
    set best 0
    set i 0
    foreach x $widths {
        if {abs($x - $w) < abs([lindex $widths $best] - $w)} {
            set best $i
        }
        incr i
    }
    return $best
}

# ---- bench circuits -------------------------------------------------

proc uskel::sizing::um {x} {
    return [format %.3fu $x]
}

proc uskel::sizing::nmos {name d g s w l} {
    return "$name $d $g $s 0 sg13_lv_nmos w=[um $w] l=[um $l] ng=1"
}

# device groups that follow one width
proc uskel::sizing::groups {levels} {
    if {$levels == 1} {
        return {
            pair  {XU1 XU2 XG1 XG2}
            tail  {XT XR}
        }
    }
    return {
        pair  {XU1 XU2 XM3 XV1 XV2 XN3 XG1 XG2 XGM3}
        lower {XL1 XL2 XK1 XK2 XGL1 XGL2}
        tail  {XT XT2 XR}
    }
}

proc uskel::sizing::bench_deck {corner p sz} {
    variable corners
    variable ratio
    variable lpair
    variable llower
    variable rppd_w
    set c [dict get $corners $corner]
    set vdd [dict get $c vdd]
    set iss [dict get $p iss]
    set swing [dict get $p swing]
    set levels [dict get $p levels]
    set rl [expr {$swing / $iss}]
    set ltail [dict get $sz ltail]
    set wpair [dict get $sz wpair]
    set wlower [dict get $sz wlower]
    set wtail [dict get $sz wtail]
    set vlo [expr {$vdd - $swing}]
    set vcm [expr {$vdd - $swing / 2.0}]
    set L {}
    lappend L "* uskel_size $corner"
    lappend L ".lib cornerMOSlv.lib [dict get $c mos]"
    lappend L ".lib cornerRES.lib [dict get $c res]"
    lappend L ".option reltol=1e-6 vntol=1e-8 abstol=1e-14"
    lappend L "Vdd vdd 0 $vdd"
    lappend L "Vhi hi 0 $vdd"
    lappend L "Vlo lo 0 $vlo"
    lappend L "Vcm cm 0 $vcm"

    set rlen [dict get $sz rppd_l]
    set load "vdd rppd w=[um $rppd_w] l=[um $rlen]"

    lappend L "* vector A = B = 1, drawn loads, mirrored tail"
    lappend L "XRLP vdd outp $load"
    lappend L "XRLN vdd outn $load"
    if {$levels == 1} {
        lappend L [nmos XU1 outn hi tail $wpair $lpair]
        lappend L [nmos XU2 outp lo tail $wpair $lpair]
    } else {
        lappend L [nmos XU1 outn hi su $wpair $lpair]
        lappend L [nmos XU2 outp lo su $wpair $lpair]
        lappend L [nmos XL1 su hi tail $wlower $llower]
        lappend L [nmos XL2 sl2 lo tail $wlower $llower]
        lappend L [nmos XM3 outp hi sl2 $wpair $lpair]
    }
    lappend L [nmos XT tail vbn 0 $wtail $ltail]

    lappend L "* the reference of uskel_bias, a tail over ratio"
    lappend L "Iref vdd vbn [expr {$iss / $ratio}]"
    lappend L [nmos XR vbn vbn 0 [expr {$wtail / $ratio}] $ltail]

    if {$levels == 2} {
        lappend L "* vector B = 0, where M3 carries the tail current"
        lappend L "XRBP vdd bp $load"
        lappend L "XRBN vdd bn $load"
        lappend L [nmos XV1 bn hi bu $wpair $lpair]
        lappend L [nmos XV2 bp lo bu $wpair $lpair]
        lappend L [nmos XK1 bu lo btail $wlower $llower]
        lappend L [nmos XK2 bs2 hi btail $wlower $llower]
        lappend L [nmos XN3 bp hi bs2 $wpair $lpair]
        lappend L [nmos XT2 btail vbn 0 $wtail $ltail]
    }

    lappend L "* upper inputs swept about the crossing point, loads of swing / iss"
    lappend L "Vd vd 0 0"
    lappend L "Egp gp cm vd 0 0.5"
    lappend L "Egn gn cm vd 0 -0.5"
    lappend L "RGP vdd gop $rl"
    lappend L "RGN vdd gon $rl"
    if {$levels == 1} {
        lappend L [nmos XG1 gon gp gt $wpair $lpair]
        lappend L [nmos XG2 gop gn gt $wpair $lpair]
    } else {
        lappend L [nmos XG1 gon gp gs $wpair $lpair]
        lappend L [nmos XG2 gop gn gs $wpair $lpair]
        lappend L [nmos XGL1 gs hi gt $wlower $llower]
        lappend L [nmos XGL2 gsl2 lo gt $wlower $llower]
        lappend L [nmos XGM3 gop hi gsl2 $wpair $lpair]
    }
    lappend L "Igt gt 0 $iss"

    set ns [list v(vbn)=0.6 v(outn)=$vlo v(outp)=$vdd v(gop)=$vcm v(gon)=$vcm]
    if {$levels == 1} {
        lappend ns v(tail)=[expr {$vdd - 0.6}] v(gt)=[expr {$vcm - 0.55}]
    } else {
        lappend ns v(su)=[expr {$vdd - 0.6}] v(tail)=[expr {$vdd - 0.65}] \
            v(sl2)=[expr {$vdd - 0.5}] v(bp)=$vlo v(bn)=$vdd \
            v(bs2)=[expr {$vdd - 0.6}] v(btail)=[expr {$vdd - 0.65}] \
            v(bu)=[expr {$vdd - 0.45}] v(gs)=[expr {$vcm - 0.55}] \
            v(gt)=[expr {$vcm - 0.6}] v(gsl2)=[expr {$vcm - 0.5}]
    }
    if {$corner eq "tt"} {
        lappend L "* buffer with this record for the input charge: A rises, A_N falls"
        lappend L "Va a 0 PWL(0 $vlo 100p $vlo 150p $vdd)"
        lappend L "Van an 0 PWL(0 $vdd 100p $vdd 150p $vlo)"
        lappend L "XRY vdd y vdd rppd w=[um $rppd_w] l=[um $rlen]"
        lappend L "XRYN vdd yn vdd rppd w=[um $rppd_w] l=[um $rlen]"
        lappend L [nmos XBA yn a bt $wpair $lpair]
        lappend L [nmos XBAN y an bt $wpair $lpair]
        lappend L [nmos XBT bt bvbn 0 $wtail $ltail]
        lappend L [nmos XBTC bvbn bvbn 0 $wtail $ltail]
        lappend L "Ibcp vdd bvbn $iss"
        lappend L "* the load resistor alone, the swing across it"
        lappend L "Vr rp 0 $swing"
        lappend L "XRC rp 0 vdd rppd w=[um $rppd_w] l=[um $rlen]"
        lappend ns v(bt)=[expr {$vdd - 0.6}] v(bvbn)=0.6 v(y)=$vlo v(yn)=$vdd
    }
    lappend L "* starting guesses only (they speed up the operating point)"
    lappend L ".nodeset [join $ns]"
    lappend L ".end"
    return [join $L \n]\n
}

proc uskel::sizing::load_deck {name text} {
    variable s
    set file [file join [dict get $s dir] $name.cir]
    set f [open $file w]
    puts -nonewline $f $text
    close $f
    set out [send [list "source $file"]]
    if {[lsearch -glob $out "*Circuit: * uskel_size*"] < 0} {
        error "uskel::size: ngspice did not load $name.cir: [join $out { | }]"
    }
    dict set s cur $name
}

# run CMDS on CORNER's circuit (tt was loaded first, ss second, and
# ngspice numbers the newest circuit 1); returns the output lines
proc uskel::sizing::batch {corner cmds} {
    variable s
    set switch [expr {[dict get $s cur] ne $corner}]
    if {$switch} {
        set cmds [linsert $cmds 0 "setcirc [dict get {ss 1 tt 2} $corner]"]
    }
    set out [send $cmds]
    if {$switch} {
        if {[lsearch -glob $out "*uskel_size $corner"] < 0} {
            error "uskel::size: ngspice did not switch to the $corner bench: [join $out { | }]"
        }
        dict set s cur $corner
    }
    return $out
}

# Alter DEVICES (instance names) to W um in both circuits, at the finger
# count that tcl/circuit.tcl draws, with as/ad/ps/pd from the kit's own
# formula for that count. Narrow fingers move gm by 6% to 25% and the
# tail's V_DSAT by some 10%, so one wide finger would not do. The tail
# is ratio copies of the reference XR, which is given the tail's width.
proc uskel::sizing::set_width {devices w {where {tt ss}}} {
    variable wmin
    variable z1
    variable z2
    variable ratio
    set cmds {}
    foreach d $devices {
        set wd $w
        if {$d eq "XR"} {
            set wd [expr {$w / $ratio}]
            set ng [uskel::circuit::reference_fingers $wd]
        } elseif {$d in {XT XT2 XBT XBTC}} {
            set ng [expr {$ratio * [uskel::circuit::reference_fingers [expr {$w / $ratio}]]}]
        } else {
            set ng [uskel::circuit::fingers $w pair]
        }
        set wf [expr {max($wd / $ng, $wmin) * 1e-6}]
        set z1m [expr {$z1 * 1e-6}]
        set z2m [expr {$z2 * 1e-6}]
        if {$ng % 2} {
            set as [expr {$wf * ($z1m + ($ng - 1) / 2.0 * $z2m)}]
            set ad $as
            set ps [expr {2.0 * ($wf * (($ng - 1) / 2.0 + 1) + $z1m + ($ng - 1) / 2.0 * $z2m)}]
            set pd $ps
        } else {
            set as [expr {$wf * (2 * $z1m + max(0, ($ng - 2) / 2.0) * $z2m)}]
            set ad [expr {$wf * $z2m / 2.0 * $ng}]
            set ps [expr {2.0 * ($wf * (2 + max($ng - 2, 0) / 2.0) + 2 * $z1m \
                                 + max($ng - 2, 0) / 2.0 * $z2m)}]
            set pd [expr {($wf + $z2m) * $ng}]
        }
        set inst "@n.[string tolower $d].nsg13_lv_nmos"
        lappend cmds "alter $inst\[w\] = [expr {$wd * 1e-6}]" "alter $inst\[nf\] = $ng"
        foreach {k v} [list as $as ad $ad ps $ps pd $pd] {
            lappend cmds "alter $inst\[$k\] = $v"
        }
    }
    foreach corner $where {
        batch $corner $cmds
    }
}

# SIZES is {wpair wlower wtail}; only groups whose width moved are altered
proc uskel::sizing::apply_sizes {levels sizes} {
    variable applied
    foreach {group devices} [groups $levels] {
        set w [lindex $sizes [lsearch {pair lower tail} $group]]
        if {![dict exists $applied $group] || [dict get $applied $group] != $w} {
            set_width $devices $w
            dict set applied $group $w
        }
    }
}

# one operating point of the current widths at CORNER and TEMP, and with
# GAIN the differential sweep; returns the figures that judge reads,
# with the stack's parts for the record
proc uskel::sizing::measure {p corner temp gain} {
    variable corners
    variable stack_gap
    variable gain_step
    set levels [dict get $p levels]
    set q {
        vds_on      @n.xu1.nsg13_lv_nmos[vds]
        vdss_on     @n.xu1.nsg13_lv_nmos[vdss]
        ids_off     @n.xu2.nsg13_lv_nmos[ids]
        vtail       tail
        ids_tail    @n.xt.nsg13_lv_nmos[ids]
        vds_tail    @n.xt.nsg13_lv_nmos[vds]
        vdss_tail   @n.xt.nsg13_lv_nmos[vdss]
    }
    if {$levels == 2} {
        lappend q \
            vsu         su \
            drop_a      {@n.xl1.nsg13_lv_nmos[vds]} \
            ids_lower_a {@n.xl2.nsg13_lv_nmos[ids]} \
            vds_m3      {@n.xn3.nsg13_lv_nmos[vds]} \
            vdss_m3     {@n.xn3.nsg13_lv_nmos[vdss]} \
            vbs2        bs2 \
            drop_b      {@n.xk2.nsg13_lv_nmos[vds]} \
            ids_lower_b {@n.xk1.nsg13_lv_nmos[ids]} \
            vtail_b     btail \
            ids_tail_b  {@n.xt2.nsg13_lv_nmos[ids]} \
            vds_tail_b  {@n.xt2.nsg13_lv_nmos[vds]} \
            vdss_tail_b {@n.xt2.nsg13_lv_nmos[vdss]}
    }
    set cmds [list "option temp=$temp" "destroy all" "op" "print [join [dict values $q]]"]
    set names [dict values $q]
    if {$gain} {
        set h $gain_step
        lappend cmds "destroy all" "dc vd [expr {-$h}] $h $h" \
            "let usk_gain = ((v(gop)\[2\] - v(gon)\[2\]) - (v(gop)\[0\] - v(gon)\[0\])) / [expr {2 * $h}]" \
            "print usk_gain"
        lappend names usk_gain
    }
    set v [parse_values [batch $corner $cmds] $names]
    set m {}
    dict for {k name} $q {
        dict set m $k [dict get $v $name]
    }

    set vdd [dict get $corners $corner vdd]
    set f [dict create \
        margin_switch [expr {[dict get $m vds_on] - [dict get $m vdss_on]}] \
        off_upper [expr {abs([dict get $m ids_off] / [dict get $m ids_tail])}]]

    # the stack of each vector, upper device from VDD down to its source
    set vectors {}
    if {$levels == 1} {
        lappend vectors [list [expr {$vdd - [dict get $m vtail]}] 0.0 \
            [dict get $m vtail] [dict get $m vds_tail] [dict get $m vdss_tail]]
    } else {
        lappend vectors [list [expr {$vdd - [dict get $m vsu]}] \
            [expr {[dict get $m vsu] - [dict get $m vtail]}] \
            [dict get $m vtail] [dict get $m vds_tail] [dict get $m vdss_tail]]
        lappend vectors [list [expr {$vdd - [dict get $m vbs2]}] \
            [expr {[dict get $m vbs2] - [dict get $m vtail_b]}] \
            [dict get $m vtail_b] [dict get $m vds_tail_b] [dict get $m vdss_tail_b]]
        dict set f margin_m3 [expr {[dict get $m vds_m3] - [dict get $m vdss_m3]}]
        dict set f drop_lower [expr {max([dict get $m drop_a], [dict get $m drop_b])}]
        dict set f off_lower [expr {max(abs([dict get $m ids_lower_a] / [dict get $m ids_tail]),
                                        abs([dict get $m ids_lower_b] / [dict get $m ids_tail_b]))}]
    }
    set least {}
    foreach vector $vectors {
        lassign $vector vgs vds vtail vds_tail vdsat
        set margin [expr {$vdd - ($vgs + $vds + $vdsat + $stack_gap)}]
        set tail_margin [expr {$vds_tail - $vdsat}]
        if {$least eq "" || $margin < [dict get $least stack]} {
            set least [dict create stack $margin vgs_upper $vgs vds_lower $vds \
                vtail $vtail vdsat_tail $vdsat]
        }
        if {![dict exists $f margin_tail] || $tail_margin < [dict get $f margin_tail]} {
            dict set f margin_tail $tail_margin
        }
    }
    set f [dict merge $f $least]
    if {$gain} {
        dict set f gain [dict get $v usk_gain]
    }
    return $f
}

# figures at each of ATS (corner/temp) for SIZES, from the memo when the
# same widths were simulated before in this call
proc uskel::sizing::figures_at {p sizes ats gain} {
    variable memo
    set out {}
    foreach at $ats {
        set key [list $at {*}$sizes]
        if {[dict exists $memo $key]
                && (!$gain || [dict exists [dict get $memo $key] gain])} {
            dict set out $at [dict get $memo $key]
            continue
        }
        apply_sizes [dict get $p levels] $sizes
        lassign [split $at /] corner temp
        set f [measure $p $corner $temp $gain]
        dict set memo $key $f
        dict set out $at $f
    }
    return $out
}

proc uskel::sizing::all_points {} {
    variable corners
    variable temps
    set ats {}
    foreach corner [dict keys $corners] {
        foreach t $temps {
            lappend ats $corner/$t
        }
    }
    return $ats
}

# ---- the rules ----------------------------------------------------

# One rule per figure: the device it belongs to, its name, whether the
# limit is a floor (min) or a ceiling (max), the limit, the scale that
# a shortfall is measured in, the unit of the message, the levels it
# applies to and the points where it holds.
proc uskel::sizing::rules {levels} {
    variable margin_min
    variable off_max
    variable gain_min
    variable drop_max
    variable stack_gap
    variable stack_at
    set all [all_points]
    set table [list \
        margin_switch "upper switch" "V_DS - V_DSAT"     min $margin_min $margin_min mV {1 2} $all \
        margin_m3     "M3"           "V_DS - V_DSAT"     min $margin_min $margin_min mV {2}   $all \
        margin_tail   "tail"         "V_DS - V_DSAT"     min $margin_min $margin_min mV {1 2} $all \
        stack         "tail"         "stack margin"      min 0.0         $stack_gap  mV {1 2} $stack_at \
        drop_lower    "lower on"     "V_DS"              max $drop_max   $drop_max   mV {2}   $all \
        off_upper     "upper off"    "share of tail"     max $off_max    $off_max    %  {1 2} $all \
        off_lower     "lower off"    "share of tail"     max $off_max    $off_max    %  {2}   $all \
        gain          "upper pair"   "differential gain" min $gain_min   $gain_min   {} {1 2} $all]
    set rules {}
    foreach {key device figure sense limit scale unit lv ats} $table {
        if {$levels in $lv} {
            lappend rules [dict create key $key device $device figure $figure \
                sense $sense limit $limit scale $scale unit $unit at $ats]
        }
    }
    return $rules
}

proc uskel::sizing::figure_value {figures at key} {
    if {![dict exists $figures $at]} {
        error "uskel::size: no figures at $at"
    }
    set f [dict get $figures $at]
    if {[catch {dict exists $f $key} there] || !$there} {
        error "uskel::size: figure $key is missing at $at"
    }
    set v [dict get $f $key]
    if {![string is double -strict $v] || $v != $v || abs($v) > 1e30} {
        error "uskel::size: figure $key at $at is not a number: \"$v\""
    }
    return $v
}

# how far VALUE falls short of RULE, in units of the rule's scale; a
# value that meets the rule gives zero or less
proc uskel::sizing::shortfall {rule value} {
    set limit [dict get $rule limit]
    set scale [dict get $rule scale]
    if {[dict get $rule sense] eq "min"} {
        return [expr {($limit - $value) / $scale}]
    }
    return [expr {($value - $limit) / $scale}]
}

# judge LEVELS FIGURES: FIGURES is a dict of corner/temp to a dict of
# figures, as measure returns them. Returns every miss, each a dict of
# key, device, at, figure, value, limit and text; an empty list passes.
# A point or figure that is missing or not a number is an error.
proc uskel::sizing::judge {levels figures} {
    if {$levels ni {1 2}} {
        error "uskel::size: judge needs levels 1 or 2, not \"$levels\""
    }
    if {[catch {dict size $figures}]} {
        error "uskel::size: figures are not a dict"
    }
    set misses {}
    foreach rule [rules $levels] {
        foreach at [dict get $rule at] {
            set v [figure_value $figures $at [dict get $rule key]]
            if {[shortfall $rule $v] > 0} {
                set miss [dict create key [dict get $rule key] \
                    device [dict get $rule device] at $at \
                    figure [dict get $rule figure] value $v \
                    limit [dict get $rule limit]]
                dict set miss text [miss_text $rule $at $v]
                lappend misses $miss
            }
        }
    }
    return $misses
}

proc uskel::sizing::at_text {at} {
    lassign [split $at /] corner temp
    return "$corner, $temp C"
}

proc uskel::sizing::value_text {unit v} {
    switch -- $unit {
        mV      { return "[format %.2f [expr {1000.0 * $v}]] mV" }
        %       { return "[format %.3f [expr {100.0 * $v}]]%" }
        default { return [format %.4f $v] }
    }
}

proc uskel::sizing::miss_text {rule at v} {
    set unit [dict get $rule unit]
    set bound [expr {[dict get $rule sense] eq "min" ? "at least" : "at most"}]
    set text "[dict get $rule device] at [at_text $at]: [dict get $rule figure]\
        [value_text $unit $v], limit $bound [value_text $unit [dict get $rule limit]]"
    if {[dict get $rule key] eq "stack"} {
        append text " (VDD - V_GS upper - V_DS lower - V_DSAT tail - 100 mV)"
    }
    return $text
}

# the worst shortfall over RULES (keys) and every point of FIGURES, as
# {shortfall key at}; ties go to the first rule and point
proc uskel::sizing::worst_shortfall {levels figures keys} {
    set best {}
    foreach rule [rules $levels] {
        if {[dict get $rule key] ni $keys} continue
        foreach at [dict get $rule at] {
            set v [figure_value $figures $at [dict get $rule key]]
            set g [shortfall $rule $v]
            if {$best eq "" || $g > [lindex $best 0]} {
                set best [list $g [dict get $rule key] $at]
            }
        }
    }
    return $best
}

# the worst of figure KEY over the points where its rule holds, as
# {at value}
proc uskel::sizing::worst_of {levels figures key} {
    foreach rule [rules $levels] {
        if {[dict get $rule key] ne $key} continue
        set pairs {}
        foreach at [dict get $rule at] {
            lappend pairs $at [figure_value $figures $at $key]
        }
        return [worst [dict get $rule sense] $pairs]
    }
    error "uskel::size: no rule for figure $key at levels $levels"
}

# the worst of every figure, as key -> {at value}
proc uskel::sizing::summary {levels figures} {
    set out {}
    foreach rule [rules $levels] {
        set key [dict get $rule key]
        dict set out $key [worst_of $levels $figures $key]
    }
    return $out
}

# ---- searches -----------------------------------------------------

# least_index METRIC COUNT HINT: the least index in 0 .. COUNT-1 at which
# METRIC (a command prefix called with an index) is <= 0, or "" when it
# is still > 0 at the last index. METRIC must fall as the index rises.
# The root is bracketed outwards from HINT, then narrowed by regula
# falsi (Illinois) on the index, which runs close to ln(width).
# the next outward step after one of SPAN that took the metric from G0
# to G1, both on the same side of zero
proc uskel::sizing::next_step {span g0 g1} {
    if {abs($g1) < abs($g0)} {
        set reach [expr {$span * abs($g1) / (abs($g0) - abs($g1))}]
        return [expr {max(1, min(4 * $span, int(ceil(1.25 * $reach))))}]
    }
    return [expr {2 * $span}]
}

proc uskel::sizing::least_index {metric count hint} {
    if {$count < 1} {
        return ""
    }
    set last [expr {$count - 1}]
    set n [expr {min(max($hint, 0), $last)}]
    set g [{*}$metric $n]
    # a fails (g > 0), b passes (g <= 0); steps outwards follow the
    # secant through the last two points, a quarter beyond the root
    set step 1
    if {$g > 0} {
        set a $n
        set ga $g
        while 1 {
            if {$a >= $last} { return "" }
            set b [expr {min($a + $step, $last)}]
            set gb [{*}$metric $b]
            if {$gb <= 0} break
            set step [next_step [expr {$b - $a}] $ga $gb]
            set a $b
            set ga $gb
        }
    } else {
        set b $n
        set gb $g
        while 1 {
            if {$b <= 0} { return 0 }
            set a [expr {max($b - $step, 0)}]
            set ga [{*}$metric $a]
            if {$ga > 0} break
            set step [next_step [expr {$b - $a}] $gb $ga]
            set b $a
            set gb $ga
        }
    }
    set side 0
    while {$b - $a > 1} {
        set n [expr {int(round($a + ($b - $a) * $ga / ($ga - $gb)))}]
        if {$n <= $a} { set n [expr {$a + 1}] }
        if {$n >= $b} { set n [expr {$b - 1}] }
        set g [{*}$metric $n]
        if {$g > 0} {
            set a $n
            set ga $g
            if {$side == -1} { set gb [expr {$gb / 2.0}] }
            set side -1
        } else {
            set b $n
            set gb $g
            if {$side == 1} { set ga [expr {$ga / 2.0}] }
            set side 1
        }
    }
    return $b
}

# Index ranges {first last} of WIDTHS that share one finger count, as
# COUNTER (a command prefix called with a width) gives it.
proc uskel::sizing::segments {widths counter} {
    set out {}
    set first 0
    set i 0
    set count ""
    foreach w $widths {
        set n [{*}$counter $w]
        if {$count ne "" && $n != $count} {
            lappend out [list $first [expr {$i - 1}]]
            set first $i
        }
        set count $n
        incr i
    }
    if {[llength $widths]} {
        lappend out [list $first [expr {$i - 1}]]
    }
    return $out
}

proc uskel::sizing::pair_count {w} {
    return [uskel::circuit::fingers $w pair]
}

proc uskel::sizing::tail_count {w} {
    variable ratio
    return [uskel::circuit::reference_fingers [expr {$w / $ratio}]]
}

proc uskel::sizing::segment_end_metric {metric segments k} {
    return [{*}$metric [lindex $segments $k 1]]
}

proc uskel::sizing::segment_metric {metric first i} {
    return [{*}$metric [expr {$first + $i}]]
}

# least_drawn METRIC SEGMENTS HINT: the least index at which METRIC is
# <= 0, over widths grouped in SEGMENTS, or "" when none passes. The
# metric is taken to fall as the fingers widen, but a finger more makes
# every finger narrower and the device weaker for its width, so the
# metric jumps back at each new count. The first count whose widest
# fingers pass is found first, then the least width within it.
proc uskel::sizing::least_drawn {metric segments hint} {
    set k0 0
    set i 0
    foreach seg $segments {
        if {$hint >= [lindex $seg 0] && $hint <= [lindex $seg 1]} {
            set k0 $i
        }
        incr i
    }
    set k [least_index [list segment_end_metric $metric $segments] [llength $segments] $k0]
    if {$k eq ""} {
        return ""
    }
    lassign [lindex $segments $k] first last
    set local [expr {$hint >= $first && $hint <= $last ? $hint - $first : $last - $first}]
    set i [least_index [list segment_metric $metric $first] [expr {$last - $first + 1}] $local]
    return [expr {$first + $i}]
}

# The metric of a search: the worst shortfall over KEYS at SIZES, plus
# the guard. Points are simulated one at a time, starting where the
# last failure was, and the first failing point ends the count: its
# sign is all that the search needs.
proc uskel::sizing::metric_over {p sizes keys gain} {
    variable guard
    variable first_point
    set levels [dict get $p levels]
    set ats {}
    foreach rule [rules $levels] {
        if {[dict get $rule key] in $keys} {
            foreach at [dict get $rule at] {
                if {$at ni $ats} { lappend ats $at }
            }
        }
    }
    if {[dict exists $first_point $keys]} {
        set at [dict get $first_point $keys]
        set ats [linsert [lsearch -all -inline -not -exact $ats $at] 0 $at]
    }
    set most ""
    foreach at $ats {
        set figs [figures_at $p $sizes [list $at] $gain]
        set g ""
        foreach rule [rules $levels] {
            if {[dict get $rule key] ni $keys || $at ni [dict get $rule at]} continue
            set x [shortfall $rule [figure_value $figs $at [dict get $rule key]]]
            if {$g eq "" || $x > $g} { set g $x }
        }
        if {$g > 0} {
            dict set first_point $keys $at
            return [expr {$g + $guard}]
        }
        if {$most eq "" || $g > $most} { set most $g }
    }
    return [expr {$most + $guard}]
}

# The rules that a narrow pair misses. The lower pair's off device falls
# with the pair's width too, because a wider pair lifts the tail node.
proc uskel::sizing::pair_keys {levels} {
    if {$levels == 2} {
        return {gain off_upper off_lower margin_tail}
    }
    return {gain off_upper margin_tail}
}

# Each pair width tried gets its own lower pair and tail. The three lean
# on one another in opposite ways (a wider pair needs a narrower tail
# and a wider lower pair, a wider tail and a wider lower pair need a
# wider pair), so sizing them in turn can swap between neighbouring
# drawn widths without end. The search then finds the narrowest pair
# that meets its rules with its own lower pair and tail.
proc uskel::sizing::pair_metric {p index} {
    variable pairs
    variable tails
    variable guard
    set wpair [lindex $pairs $index]
    lassign [stack_for $p $wpair] wlower wtail
    if {$wtail eq ""} {
        set figs [figures_at $p [list $wpair $wlower [lindex $tails end]] $::uskel::sizing::stack_at 0]
        return [expr {[lindex [worst_shortfall [dict get $p levels] $figs stack] 0] + $guard}]
    }
    return [metric_over $p [list $wpair $wlower $wtail] [pair_keys [dict get $p levels]] 1]
}

# {wlower wtail} for WPAIR: the narrowest lower pair that keeps the drop
# and the narrowest tail that closes the stack, 0 for the lower pair of
# levels 1 and "" for a tail when none up to the widest closes it. The
# mirrored tail's current moves the drop and the drop moves the stack,
# so the two are sized in turn. A wider tail carries more current and
# needs a wider lower pair, which lets the tail narrow again, so the
# turns can swap between neighbouring widths; then the wider of each
# is taken, where both rules are checked once more.
proc uskel::sizing::stack_for {p wpair} {
    variable pairs
    variable tails
    variable stacks
    variable tail_hint
    variable rounds
    if {[dict exists $stacks $wpair]} {
        return [dict get $stacks $wpair]
    }
    set wtail [lindex $tails $tail_hint]
    set found {}
    while 1 {
        set wlower [lower_for $p $wpair $wtail]
        dict set found $wtail $wlower
        set it [least_drawn [list tail_metric $p $wpair $wlower] \
            $::uskel::sizing::tail_segments $tail_hint]
        if {$it eq ""} {
            set result [list $wlower ""]
            break
        }
        set tail_hint $it
        set next [lindex $tails $it]
        if {$next == $wtail} {
            set result [list $wlower $wtail]
            break
        }
        if {[dict exists $found $next]} {
            set cycle [lrange [dict keys $found] [lsearch -exact [dict keys $found] $next] end]
            set wtail [lindex [lsort -real $cycle] end]
            set wlower 0
            foreach t $cycle {
                set wlower [expr {max($wlower, [dict get $found $t])}]
            }
            if {[lower_metric $p $wpair $wtail [lsearch -exact $pairs $wlower]] > 0
                    || [tail_metric $p $wpair $wlower [lsearch -exact $tails $wtail]] > 0} {
                error "uskel::size: the lower pair and tail swap between widths at\
                    wpair $wpair um, and the wider of each ($wlower um, $wtail um)\
                    misses the drop or the stack"
            }
            set result [list $wlower $wtail]
            break
        }
        if {[dict size $found] >= $rounds} {
            error "uskel::size: the lower pair and tail do not settle in $rounds rounds\
                at wpair $wpair um (wlower $wlower um, wtail $next um)"
        }
        set wtail $next
    }
    dict set stacks $wpair $result
    return $result
}

# the narrowest drawn lower pair that keeps the drop at WPAIR and
# WTAIL; 0 for levels 1
proc uskel::sizing::lower_for {p wpair wtail} {
    variable pairs
    variable pair_segments
    variable lower_ratio
    variable drop_max
    if {[dict get $p levels] == 1} {
        return 0
    }
    set il [least_drawn [list lower_metric $p $wpair $wtail] $pair_segments \
        [nearest_index $pairs [expr {$wpair * $lower_ratio}]]]
    if {$il eq ""} {
        set figs [figures_at $p [list $wpair [lindex $pairs end] $wtail] [all_points] 0]
        lassign [worst_of 2 $figs drop_lower] at v
        error "uskel::size: the conducting lower device drops [fmt $v] V\
            at [at_text $at] even at the widest [lindex $pairs end] um,\
            limit $drop_max V (wpair $wpair um, wtail $wtail um)"
    }
    set lower_ratio [expr {[lindex $pairs $il] / $wpair}]
    return [lindex $pairs $il]
}

proc uskel::sizing::lower_metric {p wpair wtail index} {
    variable pairs
    return [metric_over $p [list $wpair [lindex $pairs $index] $wtail] drop_lower 0]
}

proc uskel::sizing::tail_metric {p wpair wlower index} {
    variable tails
    return [metric_over $p [list $wpair $wlower [lindex $tails $index]] stack 0]
}

proc uskel::sizing::ref_width {p wtail} {
    variable iref
    variable wmin
    set wref [snap [expr {$wtail * $iref / [dict get $p iss]}] near]
    if {$wref < $wmin} {
        error "uskel::size: reference width $wref um (wtail $wtail um * iref / iss)\
            is below the kit's least width $wmin um"
    }
    return $wref
}

# ---- uskel::size ----------------------------------------------------

proc uskel::size {args} {
    set p [uskel::sizing::check_args $args]
    return [uskel::sizing::run $p]
}

proc uskel::sizing::fmt {x {digits 4}} {
    return [format %.${digits}f $x]
}

proc uskel::sizing::rule_name {key} {
    return [dict get {
        gain         gain
        off_upper    "upper off share"
        off_lower    "lower off share"
        margin_tail  "tail margin"
        stack        "stack"
    } $key]
}

# ---- sizing steps -------------------------------------------------

# Derived parameters of one call; also sets the search state.
proc uskel::sizing::setup {p} {
    variable iref
    variable wmax
    variable rppd_w
    variable pairs
    variable tails
    variable pair_segments
    variable tail_segments
    variable memo
    variable applied

    set iss [dict get $p iss]
    set swing [dict get $p swing]
    set levels [dict get $p levels]
    set ltail [snap [dict get $p ltail] near]
    set rl [expr {$swing / $iss}]
    set scale [expr {$iss / 200e-6}]
    variable ratio [expr {max(1, int(round($iss / $iref)))}]

    # the load needs no search: R = swing / iss at w = 1.0 um
    set rppd_l [snap [rppd_length $rl $rppd_w] near]
    set rppd_r [rppd_res $rppd_l $rppd_w]

    set pairs [pair_widths $wmax]
    set tails [tail_widths $ratio $wmax]
    set pair_segments [segments $pairs pair_count]
    set tail_segments [segments $tails tail_count]
    if {[llength $tails] == 0} {
        error "uskel::size: no tail of $ratio reference copies can be drawn up to $wmax um"
    }

    # starting guesses, from the drive-2 records at 350 mV
    set start [nearest_index $pairs [expr {($levels == 1 ? 7.3 : 10.8) * $scale}]]
    variable lower_ratio 1.6
    variable tail_hint [nearest_index $tails [expr {($levels == 1 ? 30.0 : 33.0) * $scale}]]
    variable stacks {}
    variable first_point {}
    set memo {}
    set applied {}

    set sizes [dict create wpair [lindex $pairs $start] wlower [expr {17.0 * $scale}] \
        wtail [lindex $tails $tail_hint] ltail $ltail rppd_l $rppd_l]
    return [dict create iss $iss swing $swing levels $levels ltail $ltail rl $rl \
        rppd_l $rppd_l rppd_r $rppd_r start $start sizes $sizes]
}

# Refusal when no drawn pair meets its rules: the stack or the pair
# rules that fail at the widest pair.
proc uskel::sizing::no_pair_error {p levels} {
    variable pairs
    variable tails
    variable corners
    variable stack_at
    variable stack_gap
    variable wmax

    set iss [dict get $p iss]
    set swing [dict get $p swing]
    set wpair [lindex $pairs end]
    lassign [stack_for $p $wpair] wlower wtail
    if {$wtail eq ""} {
        set wtail [lindex $tails end]
        set figs [figures_at $p [list $wpair $wlower $wtail] $stack_at 0]
        set at [lindex [worst_shortfall $levels $figs stack] 2]
        set m [dict get $figs $at]
        set margin [dict get $m stack]
        set vdd [dict get $corners ss vdd]
        set ltail [snap [dict get $p ltail] near]
        set parts "V_GS(upper) [fmt [dict get $m vgs_upper]] V"
        if {$levels == 2} {
            append parts " + V_DS(lower) [fmt [dict get $m vds_lower]] V"
        }
        append parts " + V_DSAT(tail) [fmt [dict get $m vdsat_tail]] V + $stack_gap V"
        error "uskel::size: stack does not close at [at_text $at], $vdd V:\
            $parts = [fmt [expr {$vdd - $margin}]] V > VDD $vdd V\
            (margin [fmt $margin] V; tail node [fmt [dict get $m vtail]] V;\
            wtail $wtail um at ltail $ltail um and wpair $wpair um,\
            the widest drawn up to $wmax um)"
    }
    set figs [figures_at $p [list $wpair $wlower $wtail] [all_points] 1]
    set texts {}
    foreach miss [judge $levels $figs] {
        if {[dict get $miss key] in [pair_keys $levels]} {
            lappend texts [dict get $miss text]
        }
    }
    error "uskel::size: no drawn upper pair up to $wpair um\
        meets its rules (iss $iss A, swing $swing V): [join $texts {; }]"
}

# The rule that holds the pair at its width, taken from the next
# narrower drawn width, which the search has simulated.
proc uskel::sizing::binding_rule {p levels index} {
    variable pairs
    variable tails
    variable stack_at
    if {$index == 0} {
        return "least drawn width"
    }
    set narrower [lindex $pairs $index-1]
    lassign [stack_for $p $narrower] lower tail
    if {$tail eq ""} {
        set figs [figures_at $p [list $narrower $lower [lindex $tails end]] $stack_at 0]
        lassign [worst_shortfall $levels $figs stack] shortfall key at
    } else {
        set figs [figures_at $p [list $narrower $lower $tail] [all_points] 1]
        lassign [worst_shortfall $levels $figs [pair_keys $levels]] shortfall key at
    }
    return "[rule_name $key] at $at"
}

# Every rule simulated afresh at the widths found; refuses on a miss.
proc uskel::sizing::final_check {p levels wpair wlower wtail} {
    variable memo
    set memo {}
    set figs [figures_at $p [list $wpair $wlower $wtail] [all_points] 1]
    set misses [judge $levels $figs]
    if {[llength $misses]} {
        set texts {}
        foreach miss $misses {
            lappend texts [dict get $miss text]
        }
        set what "wpair $wpair um in [uskel::circuit::fingers $wpair pair] fingers"
        if {$levels == 2} {
            append what ", wlower $wlower um"
        }
        append what ", wtail $wtail um"
        error "uskel::size: refused, [llength $misses] rule(s) missed at $what\
            (iss [dict get $p iss] A, swing [dict get $p swing] V, levels $levels): [join $texts {; }]"
    }
    return $figs
}

# The load as the kit's rppd simulates it at tt, 27 C, against the
# model formula that set its length.
proc uskel::sizing::load_check {swing rppd_l rppd_r} {
    variable rppd_w
    variable rppd_tol
    set out [batch tt [list "option temp=27" "destroy all" "op" "print vr#branch"]]
    set current [dict get [parse_values $out vr#branch] vr#branch]
    if {$current == 0} {
        error "uskel::size: the rppd check carried no current"
    }
    set simulated [expr {abs($swing / $current)}]
    if {abs($simulated / $rppd_r - 1) > $rppd_tol} {
        error "uskel::size: rppd w $rppd_w um l $rppd_l um simulates to\
            [format %.1f $simulated] ohm at tt, 27 C, against [format %.1f $rppd_r] ohm\
            from the model formula (more than [expr {100 * $rppd_tol}]% apart)"
    }
    return $simulated
}

# Input charge of the schematic buffer over one swing, at tt, 27 C.
proc uskel::sizing::input_charge {swing} {
    set out [batch tt [list "destroy all" "tran 0.5p 1n" \
        "meas tran charge integ i(va) from=0 to=1n"]]
    set charge [dict get [parse_values $out charge] charge]
    set cin [expr {abs($charge) / $swing}]
    if {!($cin > 1e-16 && $cin < 1e-11)} {
        error "uskel::size: implausible input capacitance $cin F from the charge $charge C"
    }
    return $cin
}

proc uskel::sizing::record {p derived widths figs wpair_rule rsim cin} {
    variable iref
    variable lpair
    variable llower
    variable ratio
    variable stack_at
    variable rppd_w
    variable wire_cap
    variable corners
    variable temps

    lassign $widths wpair wlower wtail wref
    set levels [dict get $derived levels]
    set ltail [dict get $derived ltail]

    # sizes, in the order of the sizing rules
    set rec [dict create iss [format %g [dict get $derived iss]] \
        swing [format %g [dict get $derived swing]] \
        fanout [format %g [dict get $p fanout]] levels $levels]
    dict set rec wtail $wtail
    dict set rec ltail $ltail
    dict set rec wref $wref
    dict set rec lref $ltail
    dict set rec iref [format %g $iref]
    dict set rec wpair $wpair
    dict set rec lpair [format %.3f $lpair]
    if {$levels == 2} {
        dict set rec wlower $wlower
        dict set rec llower [format %.3f $llower]
    }
    dict set rec tail_fingers [expr {$ratio * [uskel::circuit::reference_fingers $wref]}]
    dict set rec pair_fingers [uskel::circuit::fingers $wpair pair]
    if {$levels == 2} {
        dict set rec lower_fingers [uskel::circuit::fingers $wlower pair]
    }

    # stack sums at ss
    foreach at $stack_at {
        set tag [string map {- m} [lindex [split $at /] 1]]
        set m [dict get $figs $at]
        dict set rec vgs_upper_ss_$tag [fmt [dict get $m vgs_upper]]
        if {$levels == 2} {
            dict set rec vds_lower_ss_$tag [fmt [dict get $m vds_lower]]
        }
        dict set rec vtail_ss_$tag [fmt [dict get $m vtail]]
        dict set rec vdsat_tail_ss_$tag [fmt [dict get $m vdsat_tail]]
        dict set rec stack_margin_ss_$tag [fmt [dict get $m stack]]
    }

    # load and input capacitance
    dict set rec rl [format %.1f [dict get $derived rl]]
    dict set rec rppd_w [format %.3f $rppd_w]
    dict set rec rppd_l [dict get $derived rppd_l]
    dict set rec rppd_r [format %.1f [dict get $derived rppd_r]]
    dict set rec rppd_r_tt [format %.1f $rsim]
    dict set rec cin_upper [format %.4e $cin]
    dict set rec cload [format %.4e [expr {[dict get $p fanout] * ($cin + $wire_cap)}]]

    # the worst of each figure, where it is worst
    dict for {key worst} [summary $levels $figs] {
        lassign $worst at v
        switch -- $key {
            stack   continue
            gain    { set v [format %.4f $v] }
            off_upper - off_lower { set v [format %.5f $v] }
            default { set v [fmt $v 5] }
        }
        dict set rec $key [list $at $v]
    }
    dict set rec wpair_rule $wpair_rule
    set corner_list {}
    foreach corner [dict keys $corners] {
        foreach t $temps {
            lappend corner_list [list $corner [dict get $corners $corner vdd] $t]
        }
    }
    dict set rec corners $corner_list
    return $rec
}

proc uskel::sizing::run {p} {
    variable pairs
    variable pair_segments
    variable memo
    variable applied
    variable stacks
    variable s

    set derived [setup $p]
    set levels [dict get $derived levels]
    set s [session_open]
    try {
        load_deck tt [bench_deck tt $p [dict get $derived sizes]]
        load_deck ss [bench_deck ss $p [dict get $derived sizes]]

        # upper pair and M3, each width with its own lower pair and tail
        set index [least_drawn [list pair_metric $p] $pair_segments [dict get $derived start]]
        if {$index eq ""} {
            no_pair_error $p $levels
        }
        set wpair [lindex $pairs $index]
        lassign [stack_for $p $wpair] wlower wtail
        set wpair_rule [binding_rule $p $levels $index]
        set figs [final_check $p $levels $wpair $wlower $wtail]
        set wref [ref_width $p $wtail]

        set_width {XBA XBAN} $wpair tt
        set_width {XBT XBTC} $wtail tt
        set rsim [load_check [dict get $derived swing] [dict get $derived rppd_l] \
            [dict get $derived rppd_r]]
        set cin [input_charge [dict get $derived swing]]
    } finally {
        session_close $s
        set s {}
        set memo {}
        set applied {}
        set stacks {}
    }
    return [record $p $derived [list $wpair $wlower $wtail $wref] $figs $wpair_rule $rsim $cin]
}
