# ------------------------------------------------------------------
#  size.tcl  Operating-point sizing of CML stacks
# ------------------------------------------------------------------

namespace eval uskel {}
foreach part {library circuit} {
    if {[info commands ::uskel::${part}::*] eq ""} {
        source [file join [file dirname [file normalize [info script]]] $part.tcl]
    }
}

namespace eval uskel::sizing {
    # drawing grid, um
    variable grid          0.005

    # corners and temperatures
    variable corners       {
        tt {mos mos_tt res res_typ vdd 1.20}
        ss {mos mos_ss res res_wcs vdd 1.08}
    }
    variable temps         {-40 27 120}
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
    variable gain_step     2e-3

    # rppd at res_typ
    variable rppd_w        1.0
    variable rppd_rsh      260.0
    variable rppd_dw       0.006
    variable rppd_xw       0.006
    variable rppd_rend     35.0
    variable rppd_tol      0.002

    # sg13_lv_nmos junction geometry
    variable wmin          0.15
    variable z1            0.34
    variable z2            0.38

    # search limits
    variable wmax          500.0
    variable rounds        4

    # parameter ranges and defaults
    variable ranges        {
        iss    {50e-6 1e-3  A}
        swing  {0.2   0.6   V}
        fanout {1     16    {unit loads}}
        ltail  {0.13  4     um}
    }
    variable defaults      {ltail 1.0 levels 1}

    # The searches aim this far inside each limit, in units of its
    # scale, so the final check cannot fail on the solver's last digit.
    variable guard         1e-6

    # ngspice session
    variable timeout       60
    variable counter       0

    # state of the call under way
    variable ratio         1
    variable memo          {}
    variable applied       {}
    variable pairs         {}
    variable tails         {}
    variable pair_segments {}
    variable tail_segments {}
    variable stacks        {}
    variable lower_ratio   1.6
    variable tail_hint     0
    variable first_point   {}
}

# ---- helpers ------------------------------------------------------

# worst pair, first on a tie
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

# snap to the drawing grid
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

# rppd length and resistance
# The subcircuit widens the body by rppd_dw and the res_rppd model by
# rppd_xw again, so both count.
proc uskel::sizing::rppd_length {r w} {
    variable rppd_rsh
    variable rppd_dw
    variable rppd_xw
    variable rppd_rend
    set body [expr {$r - 2.0 * $rppd_rend / $w}]
    if {$body <= 0} {
        error "rppd: $r ohm is less than the two contact ends at w = $w um"
    }
    return [expr {$body * ($w + $rppd_dw + $rppd_xw) / $rppd_rsh}]
}

proc uskel::sizing::rppd_res {l w} {
    variable rppd_rsh
    variable rppd_dw
    variable rppd_xw
    variable rppd_rend
    return [expr {$rppd_rsh * $l / ($w + $rppd_dw + $rppd_xw) + 2.0 * $rppd_rend / $w}]
}

proc uskel::sizing::check_args {arglist} {
    variable ranges
    variable defaults
    set usage "usage: uskel::size iss A swing V fanout N ?ltail um? ?levels 1|2?"
    if {[llength $arglist] % 2} {
        error "uskel::size: odd number of arguments, key/value pairs expected; $usage"
    }

    # known and required keys
    set known [concat [dict keys $ranges] levels]
    set parameters {}
    foreach {k v} $arglist {
        if {$k ni $known} {
            error "uskel::size: unknown key \"$k\"; known keys are [join $known {, }]"
        }
        if {[dict exists $parameters $k]} {
            error "uskel::size: key \"$k\" given twice"
        }
        dict set parameters $k $v
    }
    foreach k {iss swing fanout} {
        if {![dict exists $parameters $k]} {
            error "uskel::size: missing required parameter \"$k\"; $usage"
        }
    }

    # ranges
    set parameters [dict merge $defaults $parameters]
    dict for {k limits} $ranges {
        lassign $limits low high unit
        set v [dict get $parameters $k]
        if {![string is double -strict $v] || $v != $v} {
            error "uskel::size: $k = \"$v\" is not a number"
        }
        if {!($v >= $low && $v <= $high)} {
            error "uskel::size: $k = $v is out of range, $low to $high $unit"
        }
        # Stored as a double, so 2e-4 and 0.0002 give the same record.
        dict set parameters $k [expr {double($v)}]
    }
    set levels [dict get $parameters levels]
    if {![string is integer -strict $levels] || $levels ni {1 2}} {
        error "uskel::size: levels = \"$levels\" must be 1 or 2"
    }
    dict set parameters levels [expr {int($levels)}]
    return $parameters
}

# PATH is searched on every call, so a changed PATH takes effect.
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

# ---- ngspice session ----------------------------------------------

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

    # private folder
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
    set session [dict create dir $dir chan "" seq 0 cur ""]

    try {
        # kit start-up file, one thread
        set init_channel [open $init r]
        set text [read $init_channel]
        close $init_channel
        set copy_channel [open [file join $dir .spiceinit] w]
        puts -nonewline $copy_channel $text
        puts $copy_channel "\nset num_threads=1"
        close $copy_channel

        # The kit's .spiceinit reads PDK, so it is set while ngspice
        # starts and restored afterwards.
        set had_pdk [info exists ::env(PDK)]
        if {$had_pdk} { set old_pdk $::env(PDK) }
        set ::env(PDK) ihp-sg13g2
        set here [pwd]
        cd $dir
        try {
            set chan [open |[list $exe -p 2>@1] r+]
        } finally {
            cd $here
            if {$had_pdk} { set ::env(PDK) $old_pdk } else { unset ::env(PDK) }
        }
        fconfigure $chan -blocking 0 -buffering line -translation lf
        dict set session chan $chan
    } on error {message options} {
        catch {file delete -force $dir}
        return -options $options $message
    }
    return $session
}

proc uskel::sizing::session_close {session} {
    set chan [dict get $session chan]
    if {$chan ne ""} {
        set pids [pid $chan]
        catch {
            puts $chan "set noaskquit"
            puts $chan "quit"
            flush $chan
        }

        # two seconds to quit, then kill
        set start [::tcl::clock::milliseconds]
        while {[::tcl::clock::milliseconds] - $start < 2000} {
            if {[catch {read $chan}] || [eof $chan]} break
            after 10
        }
        if {[catch {eof $chan} gone] || !$gone} {
            foreach id $pids { catch {exec kill $id} }
        }
        catch {close $chan}
    }
    catch {file delete -force [dict get $session dir]}
}

# Magic has no clock command, so ::tcl::clock::milliseconds is called
# directly.
proc uskel::sizing::read_line {chan deadline} {
    variable wake
    while 1 {
        if {[gets $chan line] >= 0} {
            return $line
        }
        if {[eof $chan]} {
            error "uskel::size: ngspice ended unexpectedly"
        }
        set remaining [expr {$deadline - [::tcl::clock::milliseconds]}]
        if {$remaining <= 0} {
            error "uskel::size: ngspice did not answer within the time allowed"
        }
        set wake ""
        fileevent $chan readable [list set [namespace current]::wake readable]
        set timer [after $remaining [list set [namespace current]::wake timeout]]
        vwait [namespace current]::wake
        after cancel $timer
        fileevent $chan readable {}
    }
}

# one exchange with ngspice
proc uskel::sizing::send {commands} {
    variable session
    variable timeout
    set chan [dict get $session chan]
    dict incr session seq
    set sequence [dict get $session seq]
    set mark "@@uskel_end_$sequence"
    if {[catch {
        foreach command $commands {
            puts $chan $command
        }
        puts $chan "echo $mark"
        flush $chan
    } message]} {
        error "uskel::size: ngspice ended unexpectedly (cannot write to it: $message)"
    }

    # output up to the echoed mark, prompts dropped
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

    # ngspice goes on after most errors, so its messages are caught here.
    foreach line $out {
        if {[regexp -nocase {error|abort|not available|no convergence|too small|cannot|can't|not found|unknown} $line]} {
            error "uskel::size: ngspice reported \"[string trim $line]\" for: [join $commands {; }]"
        }
    }
    return $out
}

# "name = value" lines
proc uskel::sizing::parse_values {lines names} {
    set found {}
    foreach line $lines {
        if {[regexp {^\s*([^\s=]+)\s*=\s*(\S+)} $line -> name value]} {
            dict set found [string tolower $name] $value
        }
    }
    set result {}
    foreach name $names {
        set key [string tolower $name]
        if {![dict exists $found $key]} {
            error "uskel::size: ngspice output has no value for $name"
        }
        set value [dict get $found $key]
        if {![string is double -strict $value] || $value != $value || abs($value) > 1e30} {
            error "uskel::size: cannot parse ngspice value \"$value\" for $name"
        }
        dict set result $name $value
    }
    return $result
}

# ---- drawn widths -------------------------------------------------

# pair widths drawn unchanged
proc uskel::sizing::pair_widths {widest} {
    variable wmin
    set limit [dict get $uskel::circuit::finger_max pair]
    set top [expr {int(floor($limit * 100 + 1e-6))}]
    set least [expr {int(ceil($wmin * 100 - 1e-6))}]
    set widths {}
    for {set count 2} {($count - 2) * $limit < $widest} {incr count 2} {
        set start [expr {max($least, int(floor(($count - 2) * $limit * 100.0 / $count)))}]
        for {set f $start} {$f <= $top} {incr f} {
            set w [format %.2f [expr {$count * $f / 100.0}]]
            if {$w > $widest + 1e-9} break
            if {[uskel::circuit::fingers $w pair] != $count} continue
            if {abs([uskel::circuit::grid_width $w $count] - $w) > 1e-6} continue
            lappend widths $w
        }
    }
    return [lsort -real -unique $widths]
}

# tail widths, ratio copies of a drawn reference
proc uskel::sizing::tail_widths {ratio widest} {
    variable wmin
    set limit [dict get $uskel::circuit::finger_max tail]
    set top [expr {int(floor($limit * 100 + 1e-6))}]
    set least [expr {int(ceil($wmin * 100 - 1e-6))}]
    set widths {}
    for {set count 1} {$ratio * ($count - 1) * $limit < $widest} {incr count} {
        if {($ratio * $count) % 2} continue
        set start [expr {max($least, int(floor(($count - 1) * $limit * 100.0 / $count)))}]
        for {set f $start} {$f <= $top} {incr f} {
            set wref [format %.2f [expr {$count * $f / 100.0}]]
            if {[uskel::circuit::reference_fingers $wref] != $count} continue
            set w [format %.2f [expr {$ratio * $count * $f / 100.0}]]
            if {$w > $widest + 1e-9} break
            lappend widths $w
        }
    }
    return [lsort -real -unique $widths]
}

# nearest width in a sorted list
proc uskel::sizing::nearest_index {widths w} {
    set best 0
    set i 0
    foreach width $widths {
        if {abs($width - $w) < abs([lindex $widths $best] - $w)} {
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

# devices that follow one width
proc uskel::sizing::groups {levels} {
    if {$levels == 1} {
        return {
            pair  {XU1 XU2 XG1 XG2}
            tail  {XT XR}
        }
    }
    return {
        pair  {XU1 XU2 XM3 XV1 XV2 XN3 XC1 XC2 XC3 XD1 XD2 XD3 XG1 XG2 XGM3}
        lower {XL1 XL2 XK1 XK2 XCL1 XCL2 XDL1 XDL2 XGL1 XGL2}
        tail  {XT XT2 XT3 XT4 XR}
    }
}

# Both corner benches stay loaded and widths change by alter, so the
# models are read only once per call.
proc uskel::sizing::bench_deck {corner parameters sizes} {
    variable corners
    variable ratio
    variable lpair
    variable llower
    variable rppd_w
    set conditions [dict get $corners $corner]
    set vdd [dict get $conditions vdd]
    set iss [dict get $parameters iss]
    set swing [dict get $parameters swing]
    set levels [dict get $parameters levels]
    set resistance [expr {$swing / $iss}]
    set ltail [dict get $sizes ltail]
    set wpair [dict get $sizes wpair]
    set wlower [dict get $sizes wlower]
    set wtail [dict get $sizes wtail]
    set vlo [expr {$vdd - $swing}]
    set vcm [expr {$vdd - $swing / 2.0}]

    # models and levels
    set lines {}
    lappend lines "* uskel_size $corner"
    lappend lines ".lib cornerMOSlv.lib [dict get $conditions mos]"
    lappend lines ".lib cornerRES.lib [dict get $conditions res]"
    lappend lines ".option reltol=1e-6 vntol=1e-8 abstol=1e-14"
    lappend lines "Vdd vdd 0 $vdd"
    lappend lines "Vhi hi 0 $vdd"
    lappend lines "Vlo lo 0 $vlo"
    lappend lines "Vcm cm 0 $vcm"

    set load_length [dict get $sizes rppd_l]
    set load "vdd rppd w=[um $rppd_w] l=[um $load_length]"

    lappend lines "* vector A = B = 1, drawn loads, mirrored tail"
    lappend lines "XRLP vdd outp $load"
    lappend lines "XRLN vdd outn $load"
    if {$levels == 1} {
        lappend lines [nmos XU1 outn hi tail $wpair $lpair]
        lappend lines [nmos XU2 outp lo tail $wpair $lpair]
    } else {
        lappend lines [nmos XU1 outn hi su $wpair $lpair]
        lappend lines [nmos XU2 outp lo su $wpair $lpair]
        lappend lines [nmos XL1 su hi tail $wlower $llower]
        lappend lines [nmos XL2 sl2 lo tail $wlower $llower]
        lappend lines [nmos XM3 outp hi sl2 $wpair $lpair]
    }
    lappend lines [nmos XT tail vbn 0 $wtail $ltail]

    lappend lines "* the reference of uskel_bias, a tail over ratio"
    lappend lines "Iref vdd vbn [expr {$iss / $ratio}]"
    lappend lines [nmos XR vbn vbn 0 [expr {$wtail / $ratio}] $ltail]

    if {$levels == 2} {
        lappend lines "* vector A = 1, B = 0, where M3 carries the tail current"
        lappend lines "XRBP vdd bp $load"
        lappend lines "XRBN vdd bn $load"
        lappend lines [nmos XV1 bn hi bu $wpair $lpair]
        lappend lines [nmos XV2 bp lo bu $wpair $lpair]
        lappend lines [nmos XK1 bu lo btail $wlower $llower]
        lappend lines [nmos XK2 bs2 hi btail $wlower $llower]
        lappend lines [nmos XN3 bp hi bs2 $wpair $lpair]
        lappend lines [nmos XT2 btail vbn 0 $wtail $ltail]
    }

    if {$levels == 2} {
        lappend lines "* vector A = 0, B = 1"
        lappend lines "XRCP vdd cp $load"
        lappend lines "XRCN vdd cn $load"
        lappend lines [nmos XC1 cn lo cu $wpair $lpair]
        lappend lines [nmos XC2 cp hi cu $wpair $lpair]
        lappend lines [nmos XCL1 cu hi ctail $wlower $llower]
        lappend lines [nmos XCL2 cs2 lo ctail $wlower $llower]
        lappend lines [nmos XC3 cp hi cs2 $wpair $lpair]
        lappend lines [nmos XT3 ctail vbn 0 $wtail $ltail]

        lappend lines "* vector A = B = 0, where M3 carries the tail current"
        lappend lines "XRDP vdd dp $load"
        lappend lines "XRDN vdd dn $load"
        lappend lines [nmos XD1 dn lo du $wpair $lpair]
        lappend lines [nmos XD2 dp hi du $wpair $lpair]
        lappend lines [nmos XDL1 du lo dtail $wlower $llower]
        lappend lines [nmos XDL2 ds2 hi dtail $wlower $llower]
        lappend lines [nmos XD3 dp hi ds2 $wpair $lpair]
        lappend lines [nmos XT4 dtail vbn 0 $wtail $ltail]
    }

    lappend lines "* upper inputs swept about the crossing point, loads of swing / iss"
    lappend lines "Vd vd 0 0"
    lappend lines "Egp gp cm vd 0 0.5"
    lappend lines "Egn gn cm vd 0 -0.5"
    lappend lines "RGP vdd gop $resistance"
    lappend lines "RGN vdd gon $resistance"
    if {$levels == 1} {
        lappend lines [nmos XG1 gon gp gt $wpair $lpair]
        lappend lines [nmos XG2 gop gn gt $wpair $lpair]
    } else {
        lappend lines [nmos XG1 gon gp gs $wpair $lpair]
        lappend lines [nmos XG2 gop gn gs $wpair $lpair]
        lappend lines [nmos XGL1 gs hi gt $wlower $llower]
        lappend lines [nmos XGL2 gsl2 lo gt $wlower $llower]
        lappend lines [nmos XGM3 gop hi gsl2 $wpair $lpair]
    }
    lappend lines "Igt gt 0 $iss"

    # starting guesses
    set nodesets [list v(vbn)=0.6 v(outn)=$vlo v(outp)=$vdd v(gop)=$vcm v(gon)=$vcm]
    if {$levels == 1} {
        lappend nodesets v(tail)=[expr {$vdd - 0.6}] v(gt)=[expr {$vcm - 0.55}]
    } else {
        lappend nodesets v(su)=[expr {$vdd - 0.6}] v(tail)=[expr {$vdd - 0.65}] \
            v(sl2)=[expr {$vdd - 0.5}] v(bp)=$vlo v(bn)=$vdd \
            v(bs2)=[expr {$vdd - 0.6}] v(btail)=[expr {$vdd - 0.65}] \
            v(bu)=[expr {$vdd - 0.45}] v(gs)=[expr {$vcm - 0.55}] \
            v(gt)=[expr {$vcm - 0.6}] v(gsl2)=[expr {$vcm - 0.5}] \
            v(cu)=[expr {$vdd - 0.6}] v(ctail)=[expr {$vdd - 0.65}] \
            v(cs2)=[expr {$vdd - 0.5}] v(cp)=$vlo v(cn)=$vdd \
            v(ds2)=[expr {$vdd - 0.6}] v(dtail)=[expr {$vdd - 0.65}] \
            v(du)=[expr {$vdd - 0.45}] v(dp)=$vlo v(dn)=$vdd
    }

    if {$corner eq "tt"} {
        lappend lines "* buffer with this record for the input charge: A rises, A_N falls"
        lappend lines "Va a 0 PWL(0 $vlo 100p $vlo 150p $vdd)"
        lappend lines "Van an 0 PWL(0 $vdd 100p $vdd 150p $vlo)"
        lappend lines "XRY vdd y vdd rppd w=[um $rppd_w] l=[um $load_length]"
        lappend lines "XRYN vdd yn vdd rppd w=[um $rppd_w] l=[um $load_length]"
        lappend lines [nmos XBA yn a bt $wpair $lpair]
        lappend lines [nmos XBAN y an bt $wpair $lpair]
        lappend lines [nmos XBT bt bvbn 0 $wtail $ltail]
        lappend lines [nmos XBTC bvbn bvbn 0 $wtail $ltail]
        lappend lines "Ibcp vdd bvbn $iss"
        lappend lines "* the load resistor alone, the swing across it"
        lappend lines "Vr rp 0 $swing"
        lappend lines "XRC rp 0 vdd rppd w=[um $rppd_w] l=[um $load_length]"
        lappend nodesets v(bt)=[expr {$vdd - 0.6}] v(bvbn)=0.6 v(y)=$vlo v(yn)=$vdd
    }
    lappend lines "* starting guesses only (they speed up the operating point)"
    lappend lines ".nodeset [join $nodesets]"
    lappend lines ".end"
    return [join $lines \n]\n
}

proc uskel::sizing::load_deck {name text} {
    variable session
    set file [file join [dict get $session dir] $name.cir]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
    set out [send [list "source $file"]]
    if {[lsearch -glob $out "*Circuit: * uskel_size*"] < 0} {
        error "uskel::size: ngspice did not load $name.cir: [join $out { | }]"
    }
    dict set session cur $name
}

# ngspice numbers the newest circuit 1, so ss (loaded second) is 1 and
# tt is 2.
proc uskel::sizing::batch {corner commands} {
    variable session
    set switching [expr {[dict get $session cur] ne $corner}]
    if {$switching} {
        set commands [linsert $commands 0 "setcirc [dict get {ss 1 tt 2} $corner]"]
    }
    set out [send $commands]
    if {$switching} {
        if {[lsearch -glob $out "*uskel_size $corner"] < 0} {
            error "uskel::size: ngspice did not switch to the $corner bench: [join $out { | }]"
        }
        dict set session cur $corner
    }
    return $out
}

# Every device is altered at the finger count that tcl/circuit.tcl
# draws, with as/ad/ps/pd from the kit's formula for that count. Narrow
# fingers move gm by 6% to 25% and the tail's V_DSAT by some 10%, so one
# wide finger would not do. The reference XR gets a tail over ratio.
proc uskel::sizing::set_width {devices w {where {tt ss}}} {
    variable wmin
    variable z1
    variable z2
    variable ratio
    set commands {}
    foreach device $devices {
        set width $w
        if {$device eq "XR"} {
            set width [expr {$w / $ratio}]
            set ng [uskel::circuit::reference_fingers $width]
        } elseif {$device in {XT XT2 XT3 XT4 XBT XBTC}} {
            set ng [expr {$ratio * [uskel::circuit::reference_fingers [expr {$w / $ratio}]]}]
        } else {
            set ng [uskel::circuit::fingers $w pair]
        }

        # junction areas and perimeters
        set finger_width [expr {max($width / $ng, $wmin) * 1e-6}]
        set z1_metres [expr {$z1 * 1e-6}]
        set z2_metres [expr {$z2 * 1e-6}]
        if {$ng % 2} {
            set as [expr {$finger_width * ($z1_metres + ($ng - 1) / 2.0 * $z2_metres)}]
            set ad $as
            set ps [expr {2.0 * ($finger_width * (($ng - 1) / 2.0 + 1) + $z1_metres + ($ng - 1) / 2.0 * $z2_metres)}]
            set pd $ps
        } else {
            set as [expr {$finger_width * (2 * $z1_metres + max(0, ($ng - 2) / 2.0) * $z2_metres)}]
            set ad [expr {$finger_width * $z2_metres / 2.0 * $ng}]
            set ps [expr {2.0 * ($finger_width * (2 + max($ng - 2, 0) / 2.0) + 2 * $z1_metres \
                                 + max($ng - 2, 0) / 2.0 * $z2_metres)}]
            set pd [expr {($finger_width + $z2_metres) * $ng}]
        }

        set instance "@n.[string tolower $device].nsg13_lv_nmos"
        lappend commands "alter $instance\[w\] = [expr {$width * 1e-6}]" "alter $instance\[nf\] = $ng"
        foreach {name value} [list as $as ad $ad ps $ps pd $pd] {
            lappend commands "alter $instance\[$name\] = $value"
        }
    }
    foreach corner $where {
        batch $corner $commands
    }
}

# only groups whose width moved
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

# figures of one point, the gain only when asked
proc uskel::sizing::measure {parameters corner temp gain} {
    variable corners
    variable stack_gap
    variable gain_step
    set levels [dict get $parameters levels]

    # operating point and gain sweep
    set queries {
        vds_on      @n.xu1.nsg13_lv_nmos[vds]
        vdss_on     @n.xu1.nsg13_lv_nmos[vdss]
        ids_off     @n.xu2.nsg13_lv_nmos[ids]
        vtail       tail
        ids_tail    @n.xt.nsg13_lv_nmos[ids]
        vds_tail    @n.xt.nsg13_lv_nmos[vds]
        vdss_tail   @n.xt.nsg13_lv_nmos[vdss]
    }
    if {$levels == 2} {
        lappend queries \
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
            vdss_tail_b {@n.xt2.nsg13_lv_nmos[vdss]} \
            vds_on_c    {@n.xc2.nsg13_lv_nmos[vds]} \
            vdss_on_c   {@n.xc2.nsg13_lv_nmos[vdss]} \
            ids_off_c   {@n.xc1.nsg13_lv_nmos[ids]} \
            vcu         cu \
            drop_c      {@n.xcl1.nsg13_lv_nmos[vds]} \
            ids_lower_c {@n.xcl2.nsg13_lv_nmos[ids]} \
            vtail_c     ctail \
            ids_tail_c  {@n.xt3.nsg13_lv_nmos[ids]} \
            vds_tail_c  {@n.xt3.nsg13_lv_nmos[vds]} \
            vdss_tail_c {@n.xt3.nsg13_lv_nmos[vdss]} \
            vds_m3_d    {@n.xd3.nsg13_lv_nmos[vds]} \
            vdss_m3_d   {@n.xd3.nsg13_lv_nmos[vdss]} \
            vds2        ds2 \
            drop_d      {@n.xdl2.nsg13_lv_nmos[vds]} \
            ids_lower_d {@n.xdl1.nsg13_lv_nmos[ids]} \
            vtail_d     dtail \
            ids_tail_d  {@n.xt4.nsg13_lv_nmos[ids]} \
            vds_tail_d  {@n.xt4.nsg13_lv_nmos[vds]} \
            vdss_tail_d {@n.xt4.nsg13_lv_nmos[vdss]}
    }
    set commands [list "option temp=$temp" "destroy all" "op" "print [join [dict values $queries]]"]
    set names [dict values $queries]
    if {$gain} {
        set step $gain_step
        lappend commands "destroy all" "dc vd [expr {-$step}] $step $step" \
            "let usk_gain = ((v(gop)\[2\] - v(gon)\[2\]) - (v(gop)\[0\] - v(gon)\[0\])) / [expr {2 * $step}]" \
            "print usk_gain"
        lappend names usk_gain
    }
    set values [parse_values [batch $corner $commands] $names]
    set measured {}
    dict for {key name} $queries {
        dict set measured $key [dict get $values $name]
    }

    # switch margin and off share
    set vdd [dict get $corners $corner vdd]
    set figures [dict create \
        margin_switch [expr {[dict get $measured vds_on] - [dict get $measured vdss_on]}] \
        off_upper [expr {abs([dict get $measured ids_off] / [dict get $measured ids_tail])}]]

    # stack of each vector
    set vectors {}
    if {$levels == 1} {
        lappend vectors [list [expr {$vdd - [dict get $measured vtail]}] 0.0 \
            [dict get $measured vtail] [dict get $measured vds_tail] [dict get $measured vdss_tail]]
    } else {
        lappend vectors [list [expr {$vdd - [dict get $measured vsu]}] \
            [expr {[dict get $measured vsu] - [dict get $measured vtail]}] \
            [dict get $measured vtail] [dict get $measured vds_tail] [dict get $measured vdss_tail]]
        lappend vectors [list [expr {$vdd - [dict get $measured vbs2]}] \
            [expr {[dict get $measured vbs2] - [dict get $measured vtail_b]}] \
            [dict get $measured vtail_b] [dict get $measured vds_tail_b] [dict get $measured vdss_tail_b]]
        lappend vectors [list [expr {$vdd - [dict get $measured vcu]}] \
            [expr {[dict get $measured vcu] - [dict get $measured vtail_c]}] \
            [dict get $measured vtail_c] [dict get $measured vds_tail_c] [dict get $measured vdss_tail_c]]
        lappend vectors [list [expr {$vdd - [dict get $measured vds2]}] \
            [expr {[dict get $measured vds2] - [dict get $measured vtail_d]}] \
            [dict get $measured vtail_d] [dict get $measured vds_tail_d] [dict get $measured vdss_tail_d]]
        dict set figures margin_switch [expr {min([dict get $figures margin_switch],
            [dict get $measured vds_on_c] - [dict get $measured vdss_on_c])}]
        dict set figures off_upper [expr {max([dict get $figures off_upper],
            abs([dict get $measured ids_off_c] / [dict get $measured ids_tail_c]))}]
        dict set figures margin_m3 [expr {min([dict get $measured vds_m3] - [dict get $measured vdss_m3],
            [dict get $measured vds_m3_d] - [dict get $measured vdss_m3_d])}]
        dict set figures drop_lower [expr {max([dict get $measured drop_a], [dict get $measured drop_b],
            [dict get $measured drop_c], [dict get $measured drop_d])}]
        dict set figures off_lower [expr {max(abs([dict get $measured ids_lower_a] / [dict get $measured ids_tail]),
                                        abs([dict get $measured ids_lower_b] / [dict get $measured ids_tail_b]),
                                        abs([dict get $measured ids_lower_c] / [dict get $measured ids_tail_c]),
                                        abs([dict get $measured ids_lower_d] / [dict get $measured ids_tail_d]))}]
    }

    # least stack and tail margins
    set least {}
    foreach vector $vectors {
        lassign $vector vgs vds vtail vds_tail vdsat
        set margin [expr {$vdd - ($vgs + $vds + $vdsat + $stack_gap)}]
        set tail_margin [expr {$vds_tail - $vdsat}]
        if {$least eq "" || $margin < [dict get $least stack]} {
            set least [dict create stack $margin vgs_upper $vgs vds_lower $vds \
                vtail $vtail vdsat_tail $vdsat]
        }
        if {![dict exists $figures margin_tail] || $tail_margin < [dict get $figures margin_tail]} {
            dict set figures margin_tail $tail_margin
        }
    }
    set figures [dict merge $figures $least]
    if {$gain} {
        dict set figures gain [dict get $values usk_gain]
    }
    return $figures
}

# figures at each point, from the memo where the widths were simulated
proc uskel::sizing::figures_at {parameters sizes points gain} {
    variable memo
    set out {}
    foreach at $points {
        set key [list $at {*}$sizes]
        if {[dict exists $memo $key]
                && (!$gain || [dict exists [dict get $memo $key] gain])} {
            dict set out $at [dict get $memo $key]
            continue
        }
        apply_sizes [dict get $parameters levels] $sizes
        lassign [split $at /] corner temp
        set figures [measure $parameters $corner $temp $gain]
        dict set memo $key $figures
        dict set out $at $figures
    }
    return $out
}

proc uskel::sizing::all_points {} {
    variable corners
    variable temps
    set points {}
    foreach corner [dict keys $corners] {
        foreach temp $temps {
            lappend points $corner/$temp
        }
    }
    return $points
}

# ---- rules --------------------------------------------------------

proc uskel::sizing::rules {levels} {
    variable margin_min
    variable off_max
    variable gain_min
    variable drop_max
    variable stack_gap
    variable stack_at
    set all [all_points]

    # one rule per figure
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
    foreach {key device figure sense limit scale unit applies points} $table {
        if {$levels in $applies} {
            lappend rules [dict create key $key device $device figure $figure \
                sense $sense limit $limit scale $scale unit $unit at $points]
        }
    }
    return $rules
}

proc uskel::sizing::figure_value {figures at key} {
    if {![dict exists $figures $at]} {
        error "uskel::size: no figures at $at"
    }
    set point [dict get $figures $at]
    if {[catch {dict exists $point $key} there] || !$there} {
        error "uskel::size: figure $key is missing at $at"
    }
    set value [dict get $point $key]
    if {![string is double -strict $value] || $value != $value || abs($value) > 1e30} {
        error "uskel::size: figure $key at $at is not a number: \"$value\""
    }
    return $value
}

# shortfall in units of the rule's scale, zero or less when met
proc uskel::sizing::shortfall {rule value} {
    set limit [dict get $rule limit]
    set scale [dict get $rule scale]
    if {[dict get $rule sense] eq "min"} {
        return [expr {($limit - $value) / $scale}]
    }
    return [expr {($value - $limit) / $scale}]
}

# every miss, each a dict of key, device, at, figure, value, limit, text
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
            set value [figure_value $figures $at [dict get $rule key]]
            if {[shortfall $rule $value] > 0} {
                set miss [dict create key [dict get $rule key] \
                    device [dict get $rule device] at $at \
                    figure [dict get $rule figure] value $value \
                    limit [dict get $rule limit]]
                dict set miss text [miss_text $rule $at $value]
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

proc uskel::sizing::value_text {unit value} {
    switch -- $unit {
        mV      { return "[format %.2f [expr {1000.0 * $value}]] mV" }
        %       { return "[format %.3f [expr {100.0 * $value}]]%" }
        default { return [format %.4f $value] }
    }
}

proc uskel::sizing::miss_text {rule at value} {
    set unit [dict get $rule unit]
    set bound [expr {[dict get $rule sense] eq "min" ? "at least" : "at most"}]
    set text "[dict get $rule device] at [at_text $at]: [dict get $rule figure]\
        [value_text $unit $value], limit $bound [value_text $unit [dict get $rule limit]]"
    if {[dict get $rule key] eq "stack"} {
        append text " (VDD - V_GS upper - V_DS lower - V_DSAT tail - 100 mV)"
    }
    return $text
}

# worst shortfall as {shortfall key at}, first on a tie
proc uskel::sizing::worst_shortfall {levels figures keys} {
    set best {}
    foreach rule [rules $levels] {
        if {[dict get $rule key] ni $keys} continue
        foreach at [dict get $rule at] {
            set value [figure_value $figures $at [dict get $rule key]]
            set shortfall [shortfall $rule $value]
            if {$best eq "" || $shortfall > [lindex $best 0]} {
                set best [list $shortfall [dict get $rule key] $at]
            }
        }
    }
    return $best
}

# worst of one figure as {at value}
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

# worst of every figure
proc uskel::sizing::summary {levels figures} {
    set out {}
    foreach rule [rules $levels] {
        set key [dict get $rule key]
        dict set out $key [worst_of $levels $figures $key]
    }
    return $out
}

# ---- searches -----------------------------------------------------

# next outward step, on the secant a quarter past the root
proc uskel::sizing::next_step {span from to} {
    if {abs($to) < abs($from)} {
        set reach [expr {$span * abs($to) / (abs($from) - abs($to))}]
        return [expr {max(1, min(4 * $span, int(ceil(1.25 * $reach))))}]
    }
    return [expr {2 * $span}]
}

# Least index at which METRIC is <= 0, or "" when none is. METRIC must
# fall as the index rises. The root is bracketed outwards from HINT and
# then narrowed by Illinois regula falsi, which runs close to ln(width).
proc uskel::sizing::least_index {metric count hint} {
    if {$count < 1} {
        return ""
    }
    set last [expr {$count - 1}]
    set n [expr {min(max($hint, 0), $last)}]
    set value [{*}$metric $n]

    # bracket, a failing and b passing
    set step 1
    if {$value > 0} {
        set a $n
        set ga $value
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
        set gb $value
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

    # regula falsi
    set side 0
    while {$b - $a > 1} {
        set n [expr {int(round($a + ($b - $a) * $ga / ($ga - $gb)))}]
        if {$n <= $a} { set n [expr {$a + 1}] }
        if {$n >= $b} { set n [expr {$b - 1}] }
        set value [{*}$metric $n]
        if {$value > 0} {
            set a $n
            set ga $value
            if {$side == -1} { set gb [expr {$gb / 2.0}] }
            set side -1
        } else {
            set b $n
            set gb $value
            if {$side == 1} { set ga [expr {$ga / 2.0}] }
            set side 1
        }
    }
    return $b
}

# index ranges {first last} of one finger count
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

# A finger more makes every finger narrower and the device weaker for
# its width, so the metric jumps back at each new count. The first count
# whose widest fingers pass is found first, then the least width in it.
proc uskel::sizing::least_drawn {metric segments hint} {
    set start 0
    set i 0
    foreach segment $segments {
        if {$hint >= [lindex $segment 0] && $hint <= [lindex $segment 1]} {
            set start $i
        }
        incr i
    }
    set k [least_index [list segment_end_metric $metric $segments] [llength $segments] $start]
    if {$k eq ""} {
        return ""
    }
    lassign [lindex $segments $k] first last
    set local [expr {$hint >= $first && $hint <= $last ? $hint - $first : $last - $first}]
    set i [least_index [list segment_metric $metric $first] [expr {$last - $first + 1}] $local]
    return [expr {$first + $i}]
}

# Worst shortfall over KEYS plus the guard. Only its sign matters, so
# the point that failed last is simulated first and the first failing
# point ends the count.
proc uskel::sizing::metric_over {parameters sizes keys gain} {
    variable guard
    variable first_point
    set levels [dict get $parameters levels]
    set points {}
    foreach rule [rules $levels] {
        if {[dict get $rule key] in $keys} {
            foreach at [dict get $rule at] {
                if {$at ni $points} { lappend points $at }
            }
        }
    }
    if {[dict exists $first_point $keys]} {
        set at [dict get $first_point $keys]
        set points [linsert [lsearch -all -inline -not -exact $points $at] 0 $at]
    }
    set most ""
    foreach at $points {
        set figures [figures_at $parameters $sizes [list $at] $gain]
        set worst ""
        foreach rule [rules $levels] {
            if {[dict get $rule key] ni $keys || $at ni [dict get $rule at]} continue
            set shortfall [shortfall $rule [figure_value $figures $at [dict get $rule key]]]
            if {$worst eq "" || $shortfall > $worst} { set worst $shortfall }
        }
        if {$worst > 0} {
            dict set first_point $keys $at
            return [expr {$worst + $guard}]
        }
        if {$most eq "" || $worst > $most} { set most $worst }
    }
    return [expr {$most + $guard}]
}

# A wider pair lifts the tail node, so the lower off share is a pair
# rule too.
proc uskel::sizing::pair_keys {levels} {
    if {$levels == 2} {
        return {gain off_upper off_lower margin_tail}
    }
    return {gain off_upper margin_tail}
}

# Every pair width tried gets its own lower pair and tail, because
# sizing the three in turn can swap between neighbouring widths without
# end. The off share is taken to fall with width within one finger
# count. It does over the swept range (make study), although the off
# device's own leakage grows with width.
proc uskel::sizing::pair_metric {parameters index} {
    variable pairs
    variable tails
    variable guard
    set wpair [lindex $pairs $index]
    lassign [stack_for $parameters $wpair] wlower wtail
    if {$wtail eq ""} {
        set figures [figures_at $parameters [list $wpair $wlower [lindex $tails end]] $::uskel::sizing::stack_at 0]
        return [expr {[lindex [worst_shortfall [dict get $parameters levels] $figures stack] 0] + $guard}]
    }
    return [metric_over $parameters [list $wpair $wlower $wtail] [pair_keys [dict get $parameters levels]] 1]
}

# The lower pair and the tail are sized in turn, because the tail
# current moves the drop and the drop moves the stack. When the turns
# swap between neighbouring widths, the wider of each is taken and both
# rules are checked again.
proc uskel::sizing::stack_for {parameters wpair} {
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
        set wlower [lower_for $parameters $wpair $wtail]
        dict set found $wtail $wlower
        set index [least_drawn [list tail_metric $parameters $wpair $wlower] \
            $::uskel::sizing::tail_segments $tail_hint]
        if {$index eq ""} {
            set result [list $wlower ""]
            break
        }
        set tail_hint $index
        set next [lindex $tails $index]
        if {$next == $wtail} {
            set result [list $wlower $wtail]
            break
        }

        # swapping widths
        if {[dict exists $found $next]} {
            set cycle [lrange [dict keys $found] [lsearch -exact [dict keys $found] $next] end]
            set wtail [lindex [lsort -real $cycle] end]
            set wlower 0
            foreach width $cycle {
                set wlower [expr {max($wlower, [dict get $found $width])}]
            }
            if {[lower_metric $parameters $wpair $wtail [lsearch -exact $pairs $wlower]] > 0
                    || [tail_metric $parameters $wpair $wlower [lsearch -exact $tails $wtail]] > 0} {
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

# narrowest lower pair that keeps the drop, 0 for levels 1
proc uskel::sizing::lower_for {parameters wpair wtail} {
    variable pairs
    variable pair_segments
    variable lower_ratio
    variable drop_max
    if {[dict get $parameters levels] == 1} {
        return 0
    }
    set index [least_drawn [list lower_metric $parameters $wpair $wtail] $pair_segments \
        [nearest_index $pairs [expr {$wpair * $lower_ratio}]]]
    if {$index eq ""} {
        set figures [figures_at $parameters [list $wpair [lindex $pairs end] $wtail] [all_points] 0]
        lassign [worst_of 2 $figures drop_lower] at value
        error "uskel::size: the conducting lower device drops [fmt $value] V\
            at [at_text $at] even at the widest [lindex $pairs end] um,\
            limit $drop_max V (wpair $wpair um, wtail $wtail um)"
    }
    set lower_ratio [expr {[lindex $pairs $index] / $wpair}]
    return [lindex $pairs $index]
}

proc uskel::sizing::lower_metric {parameters wpair wtail index} {
    variable pairs
    return [metric_over $parameters [list $wpair [lindex $pairs $index] $wtail] drop_lower 0]
}

proc uskel::sizing::tail_metric {parameters wpair wlower index} {
    variable tails
    return [metric_over $parameters [list $wpair $wlower [lindex $tails $index]] stack 0]
}

proc uskel::sizing::ref_width {parameters wtail} {
    variable iref
    variable wmin
    set wref [snap [expr {$wtail * $iref / [dict get $parameters iss]}] near]
    if {$wref < $wmin} {
        error "uskel::size: reference width $wref um (wtail $wtail um * iref / iss)\
            is below the kit's least width $wmin um"
    }
    return $wref
}

# ---- uskel::size ----------------------------------------------------

proc uskel::size {args} {
    set parameters [uskel::sizing::check_args $args]
    return [uskel::sizing::run $parameters]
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

# derived parameters and search state
proc uskel::sizing::setup {parameters} {
    variable iref
    variable wmax
    variable rppd_w
    variable pairs
    variable tails
    variable pair_segments
    variable tail_segments
    variable memo
    variable applied

    set iss [dict get $parameters iss]
    set swing [dict get $parameters swing]
    set levels [dict get $parameters levels]
    set ltail [snap [dict get $parameters ltail] near]
    set resistance [expr {$swing / $iss}]
    set scale [expr {$iss / 200e-6}]
    variable ratio [expr {max(1, int(round($iss / $iref)))}]

    # load, R = swing / iss at w = 1.0 um
    set rppd_l [snap [rppd_length $resistance $rppd_w] near]
    set rppd_r [rppd_res $rppd_l $rppd_w]

    # drawn widths
    set pairs [pair_widths $wmax]
    set tails [tail_widths $ratio $wmax]
    set pair_segments [segments $pairs pair_count]
    set tail_segments [segments $tails tail_count]
    if {[llength $tails] == 0} {
        error "uskel::size: no tail of $ratio reference copies can be drawn up to $wmax um"
    }

    # starting guesses from the drive-2 records at 350 mV
    set start [nearest_index $pairs [expr {($levels == 1 ? 7.3 : 10.8) * $scale}]]
    variable lower_ratio 1.6
    variable tail_hint [nearest_index $tails [expr {($levels == 1 ? 30.0 : 33.0) * $scale}]]
    variable stacks {}
    variable first_point {}
    set memo {}
    set applied {}

    set sizes [dict create wpair [lindex $pairs $start] wlower [expr {17.0 * $scale}] \
        wtail [lindex $tails $tail_hint] ltail $ltail rppd_l $rppd_l]
    return [dict create iss $iss swing $swing levels $levels ltail $ltail rl $resistance \
        rppd_l $rppd_l rppd_r $rppd_r start $start sizes $sizes]
}

# refusal with the stack or pair rules missed at the widest pair
proc uskel::sizing::no_pair_error {parameters levels} {
    variable pairs
    variable tails
    variable corners
    variable stack_at
    variable stack_gap
    variable wmax

    set iss [dict get $parameters iss]
    set swing [dict get $parameters swing]
    set wpair [lindex $pairs end]
    lassign [stack_for $parameters $wpair] wlower wtail

    # open stack
    if {$wtail eq ""} {
        set wtail [lindex $tails end]
        set figures [figures_at $parameters [list $wpair $wlower $wtail] $stack_at 0]
        set at [lindex [worst_shortfall $levels $figures stack] 2]
        set point [dict get $figures $at]
        set margin [dict get $point stack]
        set vdd [dict get $corners ss vdd]
        set ltail [snap [dict get $parameters ltail] near]
        set parts "V_GS(upper) [fmt [dict get $point vgs_upper]] V"
        if {$levels == 2} {
            append parts " + V_DS(lower) [fmt [dict get $point vds_lower]] V"
        }
        append parts " + V_DSAT(tail) [fmt [dict get $point vdsat_tail]] V + $stack_gap V"
        error "uskel::size: stack does not close at [at_text $at], $vdd V:\
            $parts = [fmt [expr {$vdd - $margin}]] V > VDD $vdd V\
            (margin [fmt $margin] V; tail node [fmt [dict get $point vtail]] V;\
            wtail $wtail um at ltail $ltail um and wpair $wpair um,\
            the widest drawn up to $wmax um)"
    }

    # pair rules
    set figures [figures_at $parameters [list $wpair $wlower $wtail] [all_points] 1]
    set texts {}
    foreach miss [judge $levels $figures] {
        if {[dict get $miss key] in [pair_keys $levels]} {
            lappend texts [dict get $miss text]
        }
    }
    error "uskel::size: no drawn upper pair up to $wpair um\
        meets its rules (iss $iss A, swing $swing V): [join $texts {; }]"
}

# rule that binds the pair, from the next narrower width
proc uskel::sizing::binding_rule {parameters levels index} {
    variable pairs
    variable tails
    variable stack_at
    if {$index == 0} {
        return "least drawn width"
    }
    set narrower [lindex $pairs $index-1]
    lassign [stack_for $parameters $narrower] lower tail
    if {$tail eq ""} {
        set figures [figures_at $parameters [list $narrower $lower [lindex $tails end]] $stack_at 0]
        lassign [worst_shortfall $levels $figures stack] shortfall key at
    } else {
        set figures [figures_at $parameters [list $narrower $lower $tail] [all_points] 1]
        lassign [worst_shortfall $levels $figures [pair_keys $levels]] shortfall key at
    }
    return "[rule_name $key] at $at"
}

# The switch and M3 margins fall with width, so every rule is simulated
# afresh at the widths found.
proc uskel::sizing::final_check {parameters levels wpair wlower wtail} {
    variable memo
    set memo {}
    set figures [figures_at $parameters [list $wpair $wlower $wtail] [all_points] 1]
    set misses [judge $levels $figures]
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
            (iss [dict get $parameters iss] A, swing [dict get $parameters swing] V, levels $levels): [join $texts {; }]"
    }
    return $figures
}

# simulated load against the model formula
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

# schematic input charge over one swing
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

proc uskel::sizing::record {parameters derived widths figures wpair_rule simulated cin} {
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

    # sizes
    set record [dict create iss [format %g [dict get $derived iss]] \
        swing [format %g [dict get $derived swing]] \
        fanout [format %g [dict get $parameters fanout]] levels $levels]
    dict set record wtail $wtail
    dict set record ltail $ltail
    dict set record wref $wref
    dict set record lref $ltail
    dict set record iref [format %g $iref]
    dict set record wpair $wpair
    dict set record lpair [format %.3f $lpair]
    if {$levels == 2} {
        dict set record wlower $wlower
        dict set record llower [format %.3f $llower]
    }
    dict set record tail_fingers [expr {$ratio * [uskel::circuit::reference_fingers $wref]}]
    dict set record pair_fingers [uskel::circuit::fingers $wpair pair]
    if {$levels == 2} {
        dict set record lower_fingers [uskel::circuit::fingers $wlower pair]
    }

    # stack sums at ss
    foreach at $stack_at {
        set tag [string map {- m} [lindex [split $at /] 1]]
        set point [dict get $figures $at]
        dict set record vgs_upper_ss_$tag [fmt [dict get $point vgs_upper]]
        if {$levels == 2} {
            dict set record vds_lower_ss_$tag [fmt [dict get $point vds_lower]]
        }
        dict set record vtail_ss_$tag [fmt [dict get $point vtail]]
        dict set record vdsat_tail_ss_$tag [fmt [dict get $point vdsat_tail]]
        dict set record stack_margin_ss_$tag [fmt [dict get $point stack]]
    }

    # load and input capacitance
    dict set record rl [format %.1f [dict get $derived rl]]
    dict set record rppd_w [format %.3f $rppd_w]
    dict set record rppd_l [dict get $derived rppd_l]
    dict set record rppd_r [format %.1f [dict get $derived rppd_r]]
    dict set record rppd_r_tt [format %.1f $simulated]
    dict set record cin_upper [format %.4e $cin]
    dict set record cload [format %.4e [expr {[dict get $parameters fanout] * ($cin + $wire_cap)}]]

    # worst of each figure
    dict for {key worst} [summary $levels $figures] {
        lassign $worst at value
        switch -- $key {
            stack   continue
            gain    { set value [format %.4f $value] }
            off_upper - off_lower { set value [format %.5f $value] }
            default { set value [fmt $value 5] }
        }
        dict set record $key [list $at $value]
    }
    dict set record wpair_rule $wpair_rule

    # corners
    set corner_list {}
    foreach corner [dict keys $corners] {
        foreach temp $temps {
            lappend corner_list [list $corner [dict get $corners $corner vdd] $temp]
        }
    }
    dict set record corners $corner_list
    return $record
}

proc uskel::sizing::run {parameters} {
    variable pairs
    variable pair_segments
    variable memo
    variable applied
    variable stacks
    variable session

    set derived [setup $parameters]
    set levels [dict get $derived levels]
    set session [session_open]
    try {
        load_deck tt [bench_deck tt $parameters [dict get $derived sizes]]
        load_deck ss [bench_deck ss $parameters [dict get $derived sizes]]

        # upper pair, each width with its own lower pair and tail
        set index [least_drawn [list pair_metric $parameters] $pair_segments [dict get $derived start]]
        if {$index eq ""} {
            no_pair_error $parameters $levels
        }
        set wpair [lindex $pairs $index]
        lassign [stack_for $parameters $wpair] wlower wtail
        set wpair_rule [binding_rule $parameters $levels $index]
        set figures [final_check $parameters $levels $wpair $wlower $wtail]
        set wref [ref_width $parameters $wtail]

        # load and input charge at tt
        set_width {XBA XBAN} $wpair tt
        set_width {XBT XBTC} $wtail tt
        set simulated [load_check [dict get $derived swing] [dict get $derived rppd_l] \
            [dict get $derived rppd_r]]
        set cin [input_charge [dict get $derived swing]]
    } finally {
        session_close $session
        set session {}
        set memo {}
        set applied {}
        set stacks {}
    }
    return [record $parameters $derived [list $wpair $wlower $wtail $wref] $figures $wpair_rule $simulated $cin]
}
