# ------------------------------------------------------------------
#  size.tcl  Operating-point sizing of CML stacks
# ------------------------------------------------------------------

# One ngspice session holds a tt and an ss copy of a small bench: one
# upper device at the crossing point (for gm), the stacked pairs with an
# ideal tail current, the tail biased by a diode copy of itself with its
# drain held at the stack's tail level, and at tt a schematic buffer for
# the input charge. Widths change by alter between operating points, so
# the models load once. Each width is the least on the 5 nm grid that
# meets its rule, and every rule is monotonic in width.

namespace eval uskel {}
if {[info commands ::uskel::circuit::fingers] eq ""} {
    source [file join [file dirname [file normalize [info script]]] circuit.tcl]
}

namespace eval uskel::sizing {
    # drawing grid, um
    variable grid        0.005
    # corners: name, MOS library, resistor library, VDD
    variable corners {
        tt {mos mos_tt res res_typ vdd 1.20}
        ss {mos mos_ss res res_wcs vdd 1.08}
    }
    variable temps       {-40 27 120}
    # fixed choices of architecture sections 2 to 4 and 8
    variable iref        50e-6
    variable lpair       0.13
    variable llower      0.13
    variable vov_on      0.2
    variable gain_min    2.0
    variable vgs_budget  0.72
    variable drop_max    0.05
    variable leak_max    0.02
    variable stack_gap   0.1
    variable wire_cap    2e-15
    # tail copies of the reference, iss / iref, for the call under way
    variable ratio       1
    # rppd, resistors_mod.lib subckt rppd with res_typ
    variable rppd_w      1.0
    variable rppd_rsh    260.0
    variable rppd_dw     0.006
    variable rppd_rend   35.0
    variable rppd_tol    0.01
    # sg13_lv_nmos, ng = 1 junction geometry (sg13g2_moslv_mod.lib)
    variable wmin        0.15
    variable z1          0.34
    variable z2          0.38
    # widest device the search will draw, um
    variable wmax        500.0
    # parameter ranges
    variable ranges {
        iss    {50e-6 1e-3  A}
        swing  {0.2   0.6   V}
        fanout {1     16    {unit loads}}
        ltail  {0.13  4     um}
    }
    variable defaults {ltail 1.0 levels 1}
    # the searches aim this far inside each limit (V, and relative for
    # the gain), more than the solver's tolerance, so that the check at
    # the chosen widths cannot fail on the last digit
    variable guard_v     1e-6
    variable guard_rel   1e-5
    # seconds allowed for one exchange with ngspice
    variable timeout     60
    variable counter     0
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

# ---- bench circuits -------------------------------------------------

proc uskel::sizing::um {x} {
    return [format %.3fu $x]
}

proc uskel::sizing::nmos {name d g s w l} {
    return "$name $d $g $s 0 sg13_lv_nmos w=[um $w] l=[um $l] ng=1"
}

proc uskel::sizing::bench_deck {corner p sz} {
    variable corners
    variable lpair
    variable llower
    variable rppd_w
    set c [dict get $corners $corner]
    set vdd [dict get $c vdd]
    set iss [dict get $p iss]
    set swing [dict get $p swing]
    set rl [expr {$swing / $iss}]
    set ltail [dict get $sz ltail]
    set wpair [dict get $sz wpair]
    set wtail [dict get $sz wtail]
    set L {}
    lappend L "* uskel_size $corner"
    lappend L ".lib cornerMOSlv.lib [dict get $c mos]"
    lappend L ".lib cornerRES.lib [dict get $c res]"
    lappend L ".option reltol=1e-6 vntol=1e-8 abstol=1e-14"
    lappend L "Vdd vdd 0 $vdd"
    lappend L "Vhi hi 0 $vdd"
    lappend L "Vlo lo 0 [expr {$vdd - $swing}]"
    lappend L "Vcm cm 0 [expr {$vdd - $swing / 2.0}]"
    lappend L "* balance: one upper device at the crossing point"
    lappend L "Ib sb 0 [expr {$iss / 2.0}]"
    lappend L [nmos XMB cm cm sb $wpair $lpair]
    lappend L "* stack, vector A = B = 1, ideal tail current"
    lappend L "RLP vdd outp $rl"
    lappend L "RLN vdd outn $rl"
    if {[dict get $p levels] == 1} {
        lappend L [nmos XU1 outn hi tail $wpair $lpair]
        lappend L [nmos XU2 outp lo tail $wpair $lpair]
    } else {
        lappend L [nmos XU1 outn hi su $wpair $lpair]
        lappend L [nmos XU2 outp lo su $wpair $lpair]
        lappend L [nmos XL1 su hi tail [dict get $sz wlower] $llower]
        lappend L [nmos XL2 sl2 lo tail [dict get $sz wlower] $llower]
        lappend L [nmos XM3 outp hi sl2 $wpair $lpair]
    }
    lappend L "Itail tail 0 $iss"
    lappend L "* tail: biased at iss by a diode-connected copy, drain at the tail level"
    lappend L "Icp vdd vbn $iss"
    lappend L [nmos XTC vbn vbn 0 $wtail $ltail]
    lappend L "Etd td 0 tail 0 1"
    lappend L [nmos XT td vbn 0 $wtail $ltail]
    set ns [list v(sb)=[expr {$vdd - $swing / 2.0 - 0.5}] v(vbn)=0.6 \
        v(outn)=[expr {$vdd - $swing}] v(outp)=$vdd]
    if {[dict get $p levels] == 1} {
        lappend ns v(tail)=[expr {$vdd - 0.6}]
    } else {
        lappend ns v(su)=[expr {$vdd - 0.6}] v(tail)=[expr {$vdd - 0.65}] \
            v(sl2)=[expr {$vdd - 0.5}]
    }
    if {$corner eq "tt"} {
        set vlo [expr {$vdd - $swing}]
        set rlen [dict get $sz rppd_l]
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
        lappend ns v(bt)=[expr {$vdd - 0.6}] v(bvbn)=0.6 \
            v(y)=[expr {$vdd - $swing}] v(yn)=$vdd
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

# alter the width of DEVICES (instance names) to W um in both circuits,
# with as/ad/ps/pd from the kit's formula for ng = 1
# Devices are simulated with the finger count that tcl/circuit.tcl draws:
# narrow fingers move gm by 6% to 25%, with bias, and the tail's V_DSAT
# by some 10%. The tail is ratio copies of the reference.
proc uskel::sizing::set_width {devices w {where {tt ss}}} {
    variable wmin
    variable z1
    variable z2
    variable iref
    variable ratio
    set cmds {}
    foreach d $devices {
        if {$d in {XT XTC XBT XBTC}} {
            set ng [expr {$ratio * [uskel::circuit::reference_fingers [expr {$w / $ratio}]]}]
        } else {
            set ng [uskel::circuit::fingers $w pair]
        }
        set wf [expr {max($w / $ng, $wmin) * 1e-6}]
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
        lappend cmds "alter $inst\[w\] = [expr {$w * 1e-6}]" "alter $inst\[nf\] = $ng"
        foreach {k v} [list as $as ad $ad ps $ps pd $pd] {
            lappend cmds "alter $inst\[$k\] = $v"
        }
    }
    foreach corner $where {
        batch $corner $cmds
    }
}

# one operating point of the current widths at CORNER and TEMP;
# returns a dict of figures
proc uskel::sizing::measure {levels corner temp} {
    variable corners
    variable stack_gap
    set q {
        gm_bal  @n.xmb.nsg13_lv_nmos[gm]
        vgt_bal @n.xmb.nsg13_lv_nmos[vgt]
        vgt_on  @n.xu1.nsg13_lv_nmos[vgt]
        vds_on  @n.xu1.nsg13_lv_nmos[vds]
        vdss_on @n.xu1.nsg13_lv_nmos[vdss]
        vtail   tail
        vdsat   @n.xt.nsg13_lv_nmos[vdss]
    }
    if {$levels == 2} {
        lappend q vsu su ioff {@n.xl2.nsg13_lv_nmos[ids]}
    }
    set out [batch $corner [list "option temp=$temp" "destroy all" "op" \
        "print [join [dict values $q]]"]]
    set v [parse_values $out [dict values $q]]
    set r {}
    dict for {k name} $q {
        dict set r $k [dict get $v $name]
    }
    set vdd [dict get $corners $corner vdd]
    set vsu [expr {$levels == 2 ? [dict get $r vsu] : [dict get $r vtail]}]
    dict set r vgs_upper [expr {$vdd - $vsu}]
    dict set r vds_lower [expr {$vsu - [dict get $r vtail]}]
    dict set r margin [expr {$vdd - ([dict get $r vgs_upper]
        + ($levels == 2 ? [dict get $r vds_lower] : 0.0)
        + [dict get $r vdsat] + $stack_gap)}]
    return $r
}

# least_width METRIC HINT WLO WHI: the least width on the grid in
# [WLO, WHI] where METRIC (a command prefix called with a width in um,
# returning a number that falls as the width grows) is <= 0; "" when it
# is still > 0 at WHI.  The root is bracketed from HINT by doubling or
# halving, then narrowed by regula falsi (Illinois) in ln(width) on the
# integer grid, until the bracket is one grid step wide.
proc uskel::sizing::least_width {metric hint wlo whi} {
    variable grid
    set nlo [expr {int(ceil($wlo / $grid - 1e-9))}]
    set nhi [expr {int(floor($whi / $grid + 1e-9))}]
    set n [expr {min(max(int(round($hint / $grid)), $nlo), $nhi)}]
    set g [{*}$metric [expr {$n * $grid}]]
    # bracket: a is a failing point (g > 0), b a passing one (g <= 0)
    if {$g > 0} {
        set na $n; set ga $g
        while 1 {
            if {$na >= $nhi} { return "" }
            set nb [expr {min(2 * $na, $nhi)}]
            set gb [{*}$metric [expr {$nb * $grid}]]
            if {$gb <= 0} break
            set na $nb; set ga $gb
        }
    } else {
        set nb $n; set gb $g
        while 1 {
            if {$nb <= $nlo} { return [format %.3f [expr {$nb * $grid}]] }
            set na [expr {max($nb / 2, $nlo)}]
            set ga [{*}$metric [expr {$na * $grid}]]
            if {$ga > 0} break
            set nb $na; set gb $ga
        }
    }
    set side 0
    while {$nb - $na > 1} {
        set xa [expr {log($na)}]
        set xb [expr {log($nb)}]
        set x [expr {$xa + ($xb - $xa) * $ga / ($ga - $gb)}]
        set n [expr {int(round(exp($x)))}]
        if {$n <= $na} { set n [expr {$na + 1}] }
        if {$n >= $nb} { set n [expr {$nb - 1}] }
        set g [{*}$metric [expr {$n * $grid}]]
        if {$g > 0} {
            set na $n; set ga $g
            if {$side == -1} { set gb [expr {$gb / 2.0}] }
            set side -1
        } else {
            set nb $n; set gb $g
            if {$side == 1} { set ga [expr {$ga / 2.0}] }
            set side 1
        }
    }
    return [format %.3f [expr {$nb * $grid}]]
}

# ---- the sizing rules, as metrics of a width (the rule holds at <= 0)

# overdrive of the upper device that carries the whole tail current
proc uskel::sizing::metric_vov {p w} {
    variable vov_on
    variable guard_v
    set_width {XMB XU1 XU2} $w
    set m [measure [dict get $p levels] tt 27]
    return [expr {[dict get $m vgt_on] - $vov_on + $guard_v}]
}

proc uskel::sizing::metric_vgs {p w} {
    variable vgs_budget
    variable guard_v
    set_width {XU1 XU2 XM3} $w
    set m [measure [dict get $p levels] ss -40]
    return [expr {[dict get $m vgs_upper] - $vgs_budget + $guard_v}]
}

# worst drop of the conducting lower device and worst current of the
# off device, as fractions of iss, over all corners and temperatures
proc uskel::sizing::lower_figures {p} {
    variable corners
    variable temps
    set drops {}
    set leaks {}
    foreach corner [dict keys $corners] {
        foreach t $temps {
            set m [measure 2 $corner $t]
            lappend drops $corner/$t [dict get $m vds_lower]
            lappend leaks $corner/$t [expr {[dict get $m ioff] / [dict get $p iss]}]
        }
    }
    return [list drop [worst max $drops] leak [worst max $leaks]]
}

proc uskel::sizing::metric_drop {p w} {
    variable drop_max
    variable guard_v
    set_width {XL1 XL2} $w
    set f [lower_figures $p]
    return [expr {[lindex [dict get $f drop] 1] - $drop_max + $guard_v}]
}

# least stack margin at ss over -40 C and 120 C, as {label value}
proc uskel::sizing::stack_worst {p} {
    set margins {}
    foreach t {-40 120} {
        set m [measure [dict get $p levels] ss $t]
        lappend margins ss/$t [dict get $m margin]
    }
    return [worst min $margins]
}

proc uskel::sizing::metric_tail {p w} {
    variable guard_v
    set_width {XT XTC} $w
    return [expr {$guard_v - [lindex [stack_worst $p] 1]}]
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

proc uskel::sizing::run {p} {
    variable iref
    variable lpair
    variable llower
    variable wmax
    variable wmin
    variable vov_on
    variable gain_min
    variable vgs_budget
    variable drop_max
    variable leak_max
    variable stack_gap
    variable corners
    variable temps
    variable rppd_w
    variable rppd_tol
    variable wire_cap
    variable guard_v
    variable s

    set iss [dict get $p iss]
    set swing [dict get $p swing]
    set levels [dict get $p levels]
    set ltail [snap [dict get $p ltail] near]
    set rl [expr {$swing / $iss}]
    set scale [expr {$iss / 200e-6}]
    variable ratio [expr {max(1, int(round($iss / $iref)))}]

    # 5. the load needs no search: R = swing / iss at w = 1.0 um
    set rppd_l [snap [rppd_length $rl $rppd_w] near]
    set rppd_r [rppd_res $rppd_l $rppd_w]

    # starting sizes; every width is searched before it is used
    set sz [dict create wpair [expr {16.0 * $scale}] wlower [expr {16.0 * $scale}] \
        wtail [expr {14.0 * $scale}] ltail $ltail rppd_l $rppd_l]
    set uppers [expr {$levels == 2 ? {XMB XU1 XU2 XM3} : {XMB XU1 XU2}}]

    set s [session_open]
    try {
        load_deck tt [bench_deck tt $p $sz]
        load_deck ss [bench_deck ss $p $sz]

        # 2. upper pairs and M3: overdrive 0.2 V at tt, 27 C with the
        # whole tail current, no wider; the gain is checked below
        set wpair [least_width [list metric_vov $p] [dict get $sz wpair] $wmin $wmax]
        if {$wpair eq ""} {
            error "uskel::size: the upper pair cannot reach an overdrive of $vov_on V\
                at tt, 27 C even at the widest $wmax um (iss $iss A)"
        }
        set wpair_rule overdrive
        set_width $uppers $wpair

        # 3. lower pair (levels 2): the least width that drops <= 50 mV at
        # every corner and temperature.  Section 8 also holds the upper
        # V_GS to 0.72 V at ss, -40 C, 1.08 V; if it is over, the upper
        # pair is widened and the lower pair searched again.
        if {$levels == 2} {
            set rounds 0
            while 1 {
                set wlower [least_width [list metric_drop $p] $wpair $wmin $wmax]
                if {$wlower eq ""} {
                    set_width {XL1 XL2} $wmax
                    lassign [dict get [lower_figures $p] drop] at v
                    error "uskel::size: the conducting lower device drops [fmt $v] V\
                        at $at even at the widest $wmax um, limit $drop_max V"
                }
                set_width {XL1 XL2} $wlower
                set m [measure $levels ss -40]
                if {[dict get $m vgs_upper] <= $vgs_budget - $guard_v} break
                if {[incr rounds] > 4} {
                    error "uskel::size: the upper V_GS budget and the lower drop\
                        do not settle after $rounds rounds (wpair $wpair um,\
                        wlower $wlower um)"
                }
                set w [least_width [list metric_vgs $p] $wpair $wmin $wmax]
                if {$w eq ""} {
                    set_width {XU1 XU2 XM3} $wmax
                    set m [measure $levels ss -40]
                    error "uskel::size: stack does not close at ss, -40 C, 1.08 V:\
                        the upper device needs V_GS [fmt [dict get $m vgs_upper]] V\
                        even at the widest $wmax um, budget $vgs_budget V"
                }
                set wpair [expr {max($w, $wpair)}]
                set wpair_rule vgs
                set_width $uppers $wpair
            }
        }

        # 1. tail: the least width whose V_DSAT leaves 0.1 V to the tail
        # node at ss, 1.08 V, at -40 C and at 120 C
        set wtail [least_width [list metric_tail $p] [dict get $sz wtail] $wmin $wmax]
        if {$wtail eq ""} {
            set wtail [format %.3f $wmax]
        }
        set_width {XT XTC} $wtail

        # 4. every figure at the final sizes, and the stack check
        set figs {}
        foreach corner [dict keys $corners] {
            foreach t $temps {
                dict set figs $corner/$t [measure $levels $corner $t]
            }
        }
        set margins {}
        foreach t {-40 120} {
            lappend margins ss/$t [dict get $figs ss/$t margin]
        }
        lassign [worst min $margins] at mworst
        if {$mworst < 0} {
            set m [dict get $figs $at]
            set vdd [dict get $corners ss vdd]
            set parts "V_GS(upper) [fmt [dict get $m vgs_upper]] V"
            if {$levels == 2} {
                append parts " + V_DS(lower) [fmt [dict get $m vds_lower]] V"
            }
            append parts " + V_DSAT(tail) [fmt [dict get $m vdsat]] V + $stack_gap V"
            error "uskel::size: stack does not close at ss, [lindex [split $at /] 1] C,\
                $vdd V: $parts = [fmt [expr {$vdd - $mworst}]] V > VDD $vdd V\
                (margin [fmt $mworst] V; tail node [fmt [dict get $m vtail]] V;\
                wtail $wtail um at ltail $ltail um, widths searched up to $wmax um)"
        }
        set wref [ref_width $p $wtail]
        set tt27 [dict get $figs tt/27]
        set gm_rl [expr {[dict get $tt27 gm_bal] * $rl}]
        if {$gm_rl < $gain_min} {
            error "uskel::size: the upper pair gives gm*R_L [fmt $gm_rl 3] at the\
                crossing point, tt, 27 C, below $gain_min ($wpair um, swing $swing V,\
                iss $iss A)"
        }
        set sat {}
        set drops {}
        set leaks {}
        dict for {at m} $figs {
            lappend sat $at [expr {[dict get $m vds_on] - [dict get $m vdss_on]}]
            if {$levels == 2} {
                lappend drops $at [dict get $m vds_lower]
                lappend leaks $at [expr {[dict get $m ioff] / $iss}]
            }
        }
        if {$levels == 2} {
            lassign [worst max $leaks] at v
            if {$v > $leak_max} {
                error "uskel::size: the lower device that is off carries\
                    [fmt [expr {100 * $v}] 2]% of iss at $at, limit\
                    [fmt [expr {100 * $leak_max}] 1]%, at the least width $wlower um\
                    that keeps the drop within $drop_max V (a wider device leaks more)"
            }
            lassign [worst max $drops] at v
            if {$v > $drop_max} {
                error "uskel::size: internal: lower drop [fmt $v] V at $at"
            }
        }

        # 5. the load, confirmed by the kit's rppd at tt, 27 C, and
        # 6. the input charge of the buffer with these sizes
        set_width {XBA XBAN} $wpair tt
        set_width {XBT XBTC} $wtail tt
        set out [batch tt [list "option temp=27" "destroy all" "op" "print vr#branch"]]
        set ir [dict get [parse_values $out vr#branch] vr#branch]
        if {$ir == 0} {
            error "uskel::size: the rppd check carried no current"
        }
        set rsim [expr {abs($swing / $ir)}]
        if {abs($rsim / $rppd_r - 1) > $rppd_tol} {
            error "uskel::size: rppd w $rppd_w um l $rppd_l um simulates to\
                [format %.1f $rsim] ohm at tt, 27 C, against [format %.1f $rppd_r] ohm\
                from the model formula (more than [expr {100 * $rppd_tol}]% apart)"
        }
        set out [batch tt [list "destroy all" "tran 0.5p 1n" \
            "meas tran qa integ i(va) from=0 to=1n"]]
        set qa [dict get [parse_values $out qa] qa]
        set cin [expr {abs($qa) / $swing}]
        if {!($cin > 1e-16 && $cin < 1e-11)} {
            error "uskel::size: implausible input capacitance $cin F from the charge $qa C"
        }
    } finally {
        session_close $s
        set s {}
    }

    # the record, in the order of architecture section 4
    set rec [dict create iss [format %g $iss] swing [format %g $swing] \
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
    foreach t {-40 120} {
        set tag [expr {$t < 0 ? "m40" : $t}]
        set m [dict get $figs ss/$t]
        dict set rec vgs_upper_ss_$tag [fmt [dict get $m vgs_upper]]
        if {$levels == 2} {
            dict set rec vds_lower_ss_$tag [fmt [dict get $m vds_lower]]
        }
        dict set rec vtail_ss_$tag [fmt [dict get $m vtail]]
        dict set rec vdsat_tail_ss_$tag [fmt [dict get $m vdsat]]
        dict set rec stack_margin_ss_$tag [fmt [dict get $m margin]]
    }
    dict set rec rl [format %.1f $rl]
    dict set rec rppd_w [format %.3f $rppd_w]
    dict set rec rppd_l $rppd_l
    dict set rec rppd_r [format %.1f $rppd_r]
    dict set rec rppd_r_tt [format %.1f $rsim]
    dict set rec cin_upper [format %.4e $cin]
    dict set rec cload [format %.4e [expr {[dict get $p fanout] * ($cin + $wire_cap)}]]
    dict set rec gm_rl_tt [fmt $gm_rl 3]
    dict set rec wpair_rule $wpair_rule
    dict set rec vov_upper_tt_bal [fmt [dict get $tt27 vgt_bal]]
    dict set rec vov_upper_tt_on [fmt [dict get $tt27 vgt_on]]
    dict set rec vgs_upper_tt [fmt [dict get $tt27 vgs_upper]]
    lassign [worst min $sat] at v
    dict set rec sat_upper [list $at [fmt $v]]
    if {$levels == 2} {
        lassign [worst max $drops] at v
        dict set rec drop_lower [list $at [fmt $v]]
        lassign [worst max $leaks] at v
        dict set rec leak_lower [list $at [format %.3e $v]]
    }
    set cl {}
    foreach corner [dict keys $corners] {
        foreach t $temps {
            lappend cl [list $corner [dict get $corners $corner vdd] $t]
        }
    }
    dict set rec corners $cl
    return $rec
}
