# ------------------------------------------------------------------
#  rules.tcl  Sizing rules, their judgement and parameter checks
# ------------------------------------------------------------------

namespace eval uskel::sizing {
    # limits
    variable margin_min    0.05
    variable off_max       0.02
    variable gain_min      1.5
    variable drop_max      0.05
    variable stack_gap     0.1

    # parameter ranges and defaults
    variable ranges        {
        iss    {50e-6 1e-3  A}
        swing  {0.2   0.6   V}
        fanout {1     16    {unit loads}}
        ltail  {0.13  4     um}
    }
    variable defaults      {ltail 1.0 levels 1}
}

# ---- parameters ---------------------------------------------------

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

proc uskel::sizing::rule_name {key} {
    return [dict get {
        gain         gain
        off_upper    "upper off share"
        off_lower    "lower off share"
        margin_tail  "tail margin"
        stack        "stack"
    } $key]
}
