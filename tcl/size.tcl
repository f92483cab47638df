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
    variable folder [file join [file dirname [file normalize [info script]]] size]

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
    variable rppd_w        1.0

    # least drawn width of sg13_lv_nmos, um
    variable wmin          0.15
}

foreach part {session bench rules search record} {
    source [file join $uskel::sizing::folder $part.tcl]
}

# ---- uskel::size ----------------------------------------------------

proc uskel::size {args} {
    set parameters [uskel::sizing::check_args $args]
    return [uskel::sizing::run $parameters]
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

proc uskel::sizing::fmt {x {digits 4}} {
    return [format %.${digits}f $x]
}

# state of the call under way, empty between calls
proc uskel::sizing::reset {} {
    variable session       {}
    variable ratio         1
    variable memo          {}
    variable applied       {}
    variable pairs         {}
    variable tails         {}
    variable pair_segments {}
    variable tail_segments {}
    variable stacks        {}
    variable lower_ratio   ""
    variable tail_hint     0
    variable first_point   {}
}

proc uskel::sizing::run {parameters} {
    variable pairs
    variable pair_segments
    variable session
    set failed [catch {
        set derived [setup $parameters]
        set levels [dict get $derived levels]
        set session [session_open]
        load_deck tt [bench_deck tt $parameters [dict get $derived sizes]]
        load_deck ss [bench_deck ss $parameters [dict get $derived sizes]]

        # upper pair, each width with its own lower pair and tail
        set index [least_drawn [list pair_metric $parameters] $pair_segments 0]
        if {$index eq ""} {
            no_pair_error $parameters $levels
        }
        set wpair [lindex $pairs $index]
        lassign [stack_for $parameters $wpair] wlower wtail
        set wpair_rule [binding_rule $parameters $levels $index]
        set figures [final_check $parameters $levels $wpair $wlower $wtail]
        set wref [ref_width $parameters $wtail]

        # load and input charge at tt
        set simulated [load_check [dict get $derived swing] [dict get $derived rppd_l] \
            [dict get $derived rppd_r]]
        set cin [input_charge $parameters [dict merge [dict get $derived sizes] \
            [dict create wpair $wpair wtail $wtail]]]
        set record [record $parameters $derived [list $wpair $wlower $wtail $wref] \
            $figures $wpair_rule $simulated $cin]
    } message options]

    # A failed close is reported only when the run itself went well.
    set closing 0
    if {$session ne ""} {
        set closing [catch {session_close $session} close_message]
    }
    reset
    if {$failed} {
        return -options $options $message
    }
    if {$closing} {
        error $close_message
    }
    return $record
}

uskel::sizing::reset
