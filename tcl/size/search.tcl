# ------------------------------------------------------------------
#  search.tcl  Searches for the least drawn widths
# ------------------------------------------------------------------

namespace eval uskel::sizing {
    # widest device searched, um, and rounds of lower pair and tail
    variable wmax          500.0
    variable rounds        4

    # The searches aim this far inside each limit, in units of its
    # scale, so the final check cannot fail on the solver's last digit.
    variable guard         1e-6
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
    set hint 0
    if {$lower_ratio ne ""} {
        set hint [nearest_index $pairs [expr {$wpair * $lower_ratio}]]
    }
    set index [least_drawn [list lower_metric $parameters $wpair $wtail] $pair_segments $hint]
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

# ---- sizing steps -------------------------------------------------

# derived parameters and drawn widths
proc uskel::sizing::setup {parameters} {
    variable iref
    variable wmax
    variable rppd_w
    variable pairs
    variable tails
    variable pair_segments
    variable tail_segments

    set iss [dict get $parameters iss]
    set swing [dict get $parameters swing]
    set levels [dict get $parameters levels]
    set ltail [snap [dict get $parameters ltail] near]
    set resistance [expr {$swing / $iss}]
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

    # Every search starts at the narrowest drawn width. The lower pair
    # and tail then start each later search from their last answer.
    set sizes [dict create wpair [lindex $pairs 0] wlower [lindex $pairs 0] \
        wtail [lindex $tails 0] ltail $ltail rppd_l $rppd_l]
    return [dict create iss $iss swing $swing levels $levels ltail $ltail rl $resistance \
        rppd_l $rppd_l rppd_r $rppd_r sizes $sizes]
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

