# ------------------------------------------------------------------
#  record.tcl  Final check, load, input charge and the record
# ------------------------------------------------------------------

namespace eval uskel::sizing {
    # wire load of one fanout, F
    variable wire_cap      2e-15

    # reader of the kit's rppd model, and the simulated load's tolerance
    variable rppd_script   [file join [file dirname [file dirname [file dirname \
                               [file normalize [info script]]]]] bench rppd.py]
    variable rppd_tol      0.002
}

# ---- load ---------------------------------------------------------

# One figure of bench/rppd.py, the reader of the kit's rppd model, at
# res_typ and 27 C. Arguments and result are in SI units.
proc uskel::sizing::rppd_model {what args} {
    variable rppd_script
    set python python3
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        set python $::env(PYTHON_EXE)
    }
    set command [list $python $rppd_script $what --res typ --temp 27 {*}$args]
    if {[catch {exec {*}$command 2>@1} output]} {
        regsub {\n?child process exited abnormally$} $output "" output
        error "uskel::size: [join $command] failed: [string trim $output]"
    }
    set value [string trim $output]
    if {![string is double -strict $value] || !($value > 0) || $value > 1e30} {
        error "uskel::size: [join $command] printed '$value', not a positive number"
    }
    return $value
}

# rppd length in um for R ohm at width W um
proc uskel::sizing::rppd_length {r w} {
    return [expr {1e6 * [rppd_model length --width [expr {$w * 1e-6}] --ohms $r]}]
}

# rppd resistance in ohm of length L um at width W um
proc uskel::sizing::rppd_res {l w} {
    return [rppd_model resistance --width [expr {$w * 1e-6}] --length [expr {$l * 1e-6}]]
}

# simulated load against the kit's model read by bench/rppd.py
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
            from bench/rppd.py (more than [expr {100 * $rppd_tol}]% apart)"
    }
    return $simulated
}

# ---- final check ---------------------------------------------------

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

# ---- input charge --------------------------------------------------

# schematic input charge of the buffer over one swing
proc uskel::sizing::input_charge {parameters sizes} {
    variable step_limit
    load_deck charge [charge_deck $parameters $sizes]

    # ngspice reports the stop at the last point even when the run ends
    # there, so the stop is set one point past the limit.
    set out [batch charge [list "stop after [expr {$step_limit + 1}]" "tran 0.5p 1n" \
        "meas tran charge integ i(va) from=0 to=1n"]]
    set charge [dict get [parse_values $out charge] charge]
    set cin [expr {abs($charge) / [dict get $parameters swing]}]
    if {!($cin > 1e-16 && $cin < 1e-11)} {
        error "uskel::size: implausible input capacitance $cin F from the charge $charge C"
    }
    return $cin
}

# ---- record --------------------------------------------------------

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
