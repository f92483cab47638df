# ------------------------------------------------------------------
#  pair_sweep.tcl  Pair width study of uskel_buf_2
# ------------------------------------------------------------------

# Run from the project root (make study):
#   tclsh doc/study/pair_sweep.tcl ?-out FILE? ?-work DIR?

set study_root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
foreach part {tcl/template.tcl tcl/circuit.tcl tcl/size.tcl tcl/views.tcl char/cin.tcl} {
    source [file join $study_root $part]
}

namespace eval uskel::study {
    variable root      $::study_root
    variable command   "tclsh doc/study/pair_sweep.tcl"
    variable deck      [file join $::study_root doc study fo4_chain.sp]
    variable arguments {iss 200e-6 swing 0.35 fanout 4 ltail 1.0}

    # row spacing and depth
    variable spacing   0.4
    variable beyond    3
    variable corners   {tt ss}
    variable first_tail ""
    variable number_pattern {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$}
}

# ---- waveforms ----------------------------------------------------

# wrdata table by column
proc uskel::study::read_table {path} {
    variable number_pattern
    if {![file isfile $path] || ![file readable $path]} {
        error "waveform file $path is missing"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set names [regexp -all -inline {\S+} [string tolower [lindex $lines 0]]]
    if {[llength $names] < 2 || [lindex $names 0] ne "time"} {
        error "$path: first line is not a header starting with time"
    }
    set columns {}
    foreach name $names {
        dict set columns $name {}
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            error "$path:$number: [llength $values] values, expected [llength $names]"
        }
        foreach name $names value $values {
            if {![regexp $number_pattern $value]} {
                error "$path:$number: '$value' is not a number"
            }
            dict lappend columns $name $value
        }
    }
    if {[llength [dict get $columns time]] < 2} {
        error "$path: fewer than two time points"
    }
    return $columns
}

proc uskel::study::column {table name} {
    set name [string tolower $name]
    if {![dict exists $table $name]} {
        error "waveform has no column $name"
    }
    return [dict get $table $name]
}

proc uskel::study::differential {table pair} {
    lassign $pair true complement
    set result {}
    foreach high [column $table v($true)] low [column $table v($complement)] {
        lappend result [expr {$high - $low}]
    }
    return $result
}

# A sample at exactly zero is skipped, so a waveform that only touches
# zero does not cross.
proc uskel::study::crossings {times values} {
    if {[llength $times] != [llength $values]} {
        error "[llength $times] times against [llength $values] values"
    }
    set found {}
    set last_time ""
    set last_value ""
    foreach time $times value $values {
        if {$value == 0} continue
        if {$last_value ne "" && ($value > 0) != ($last_value > 0)} {
            set at [expr {$last_time + ($time - $last_time) * double($last_value) / ($last_value - $value)}]
            lappend found [list $at [expr {$value > 0 ? "rise" : "fall"}]]
        }
        set last_time $time
        set last_value $value
    }
    return $found
}

# delays of a non-inverting stage
proc uskel::study::stage_delays {table input output} {
    set times [column $table time]
    set edges {}
    foreach pair [list $input $output] {
        set found [crossings $times [differential $table $pair]]
        set senses [lmap crossing $found {lindex $crossing 1}]
        if {$senses ne {rise fall}} {
            error "[join $pair /] crosses as '$senses', expected 'rise fall'"
        }
        lappend edges $found
    }
    lassign $edges given taken
    set delays {}
    set next_start [lindex $given 1 0]
    foreach start [lmap crossing $given {lindex $crossing 0}] \
            arrival [lmap crossing $taken {lindex $crossing 0}] sense {rise fall} {
        if {$arrival <= $start} {
            error "[join $output /] $sense crossing at $arrival s is not after its input at $start s"
        }
        if {$sense eq "rise" && $arrival >= $next_start} {
            error "[join $output /] rise crossing at $arrival s comes after the input falls"
        }
        dict set delays $sense [expr {$arrival - $start}]
    }
    return $delays
}

# ---- netlists -----------------------------------------------------

# record of the drawn buffer
proc uskel::study::drive_record {} {
    variable arguments
    set own [uskel::size {*}$arguments levels 1]
    set other [uskel::size {*}$arguments levels 2]
    return [uskel::circuit::shared_tail $own $other]
}

proc uskel::study::cells_text {record width} {
    variable command
    dict set record wpair $width
    set buffer [uskel::circuit::uskel_buf_2 $record]
    set drawn [expr {[dict get $buffer shape pair_fingers] * [dict get $buffer shape pair_finger_w]}]
    if {abs($drawn - $width) > 1e-6} {
        error "pair width $width um is drawn as [format %.2f $drawn] um"
    }
    return "[uskel::views::cdl_text $buffer $command]\n[uskel::views::cdl_text [uskel::circuit::uskel_bias $record] $command]"
}

# ---- sizing figures -----------------------------------------------

# sizing benches at forced widths
proc uskel::study::sizing_figures {record widths stop} {
    namespace upvar ::uskel::sizing ratio ratio session session
    set parameters [uskel::sizing::check_args [concat [dict filter $record key iss swing fanout ltail] levels 1]]
    set ratio [expr {max(1, int(round([dict get $record iss] / [dict get $record iref])))}]
    set wtail [dict get $record wtail]
    set sizes [dict create wpair [lindex $widths 0] wlower 0 wtail $wtail \
        ltail [dict get $record ltail] rppd_l [dict get $record rppd_l]]
    set result {}
    set session [uskel::sizing::session_open]
    try {
        foreach corner {tt ss} {
            uskel::sizing::load_deck $corner [uskel::sizing::bench_deck $corner $parameters $sizes]
        }
        foreach width $widths {
            set figures [uskel::sizing::figures_at $parameters [list $width 0 $wtail] [uskel::sizing::all_points] 1]
            dict set result $width $figures
            if {[{*}$stop $width $figures]} break
        }
    } finally {
        uskel::sizing::session_close $session
        uskel::sizing::reset
    }
    return $result
}

# rules missed, in rule order
proc uskel::study::missed {figures} {
    set keys {}
    foreach miss [uskel::sizing::judge 1 $figures] {
        set key [dict get $miss key]
        if {$key ni $keys} { lappend keys $key }
    }
    return $keys
}

# ---- rows ---------------------------------------------------------

# stop past the tail floor
proc uskel::study::past_floor {width figures} {
    variable spacing
    variable beyond
    variable first_tail
    if {$first_tail eq "" && "margin_tail" in [missed $figures]} {
        set first_tail $width
    }
    return [expr {$first_tail ne "" && $width < $first_tail - $beyond * $spacing - 1e-6}]
}

# agreement with the sizing
proc uskel::study::agreement {record figures} {
    set chosen [dict get $record wpair]
    set swept [dict keys $figures]
    if {[lindex $swept 0] != $chosen || [llength $swept] < 2} {
        error "the sweep does not start at the chosen width $chosen um and go below it"
    }
    set keys [missed [dict get $figures $chosen]]
    if {[llength $keys]} {
        error "the chosen width $chosen um misses [join $keys {, }] with the drawn tail"
    }
    set narrower [lindex $swept 1]
    lassign [uskel::sizing::worst_shortfall 1 [dict get $figures $narrower] [uskel::sizing::pair_keys 1]] \
        shortfall key at
    set binding "[uskel::sizing::rule_name $key] at $at"
    if {$shortfall <= 0 || $binding ne [dict get $record wpair_rule]} {
        error "at $narrower um the sweep finds '$binding' (shortfall [format %.4g $shortfall]),\
            the sizing '[dict get $record wpair_rule]'"
    }
    return [list $key $at]
}

# grid rows and first misses
proc uskel::study::row_widths {widths misses spacing} {
    set chosen [lindex $widths 0]
    set last [lindex $widths end]
    set rows [list $chosen]
    if {[llength $widths] > 1} {
        lappend rows [lindex $widths 1]
    }
    for {set step 1} {$chosen - $step * $spacing >= $last - 1e-6} {incr step} {
        set target [expr {$chosen - $step * $spacing}]
        set best [lindex $widths 0]
        foreach width $widths {
            if {abs($width - $target) < abs($best - $target) - 1e-9} {
                set best $width
            }
        }
        lappend rows $best
    }
    set seen {}
    foreach width $widths {
        foreach key [dict get $misses $width] {
            if {$key ni $seen} {
                lappend seen $key
                lappend rows $width
            }
        }
    }
    return [lsort -real -decreasing -unique $rows]
}

# ---- simulations --------------------------------------------------

proc uskel::study::pin_capacitance {folder cells} {
    set found [uskel::cin::scan_netlists [list $cells]]
    set measured [uskel::cin::measure_cell uskel_buf_2 [uskel::char::corner tt] $found $folder]
    return [dict get $measured caps A]
}

# stage 3 delay, edge mean
proc uskel::study::chain_delay {folder corner_name cells} {
    variable deck
    set corner [uskel::char::corner $corner_name]
    set files [dict create \
        cells.sp [read_text $cells] \
        corner.sp [join [list \
            ".lib cornerMOSlv.lib [dict get $corner mos]" \
            ".lib cornerRES.lib [dict get $corner res]" \
            ".temp [dict get $corner temperature]" \
            ".param vdd = [dict get $corner vdd]" ""] \n]]
    uskel::cin::run_deck $folder fo4_chain [read_text $deck] $files
    set delays [stage_delays [read_table [file join $folder chain.data]] {D2 D2_N} {D3 D3_N}]
    return [expr {([dict get $delays rise] + [dict get $delays fall]) / 2.0}]
}

proc uskel::study::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ---- table --------------------------------------------------------

proc uskel::study::where {at} {
    lassign [split $at /] corner temperature
    return "$corner, $temperature C"
}

proc uskel::study::row {width figures capacitance delays note} {
    set summary [uskel::sizing::summary 1 $figures]
    set cells [list $width [uskel::circuit::fingers $width pair] \
        [format %.2f $capacitance]]
    foreach corner [dict keys $delays] {
        lappend cells [format %.1f [expr {[dict get $delays $corner] * 1e12}]]
    }
    foreach {key scale digits} {gain 1 3 margin_switch 1e3 1 margin_tail 1e3 1 stack 1e3 1 off_upper 1e2 2} {
        lassign [dict get $summary $key] at value
        lappend cells "[format %.${digits}f [expr {$value * $scale}]] ([where $at])"
    }
    lappend cells $note
    return $cells
}

proc uskel::study::table_text {sentence header rows} {
    variable command
    set widths {}
    foreach title $header {
        lappend widths [string length $title]
    }
    foreach row $rows {
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list \
        ".. Generated by $command (make study). Do not edit." \
        "" \
        $sentence \
        "" \
        $rule]
    foreach row [concat [list $header] [list {}] $rows] {
        if {$row eq ""} {
            lappend lines $rule
            continue
        }
        lappend lines [string trimright [join [lmap width $widths cell $row {format %-${width}s $cell}] "  "]]
    }
    lappend lines $rule ""
    return [join $lines \n]
}

# ---- study --------------------------------------------------------

proc uskel::study::main {arguments} {
    variable root
    variable spacing
    variable corners
    set usage "usage: tclsh doc/study/pair_sweep.tcl ?-out FILE? ?-work DIR?"
    set out [file join $root doc pair_sweep.rst]
    set work [file join $root build study pair_sweep]
    if {[llength $arguments] % 2} {
        error $usage
    }
    foreach {option value} $arguments {
        switch -- $option {
            -out    { set out $value }
            -work   { set work $value }
            default { error $usage }
        }
    }
    set work [file normalize $work]
    set start [clock milliseconds]

    # record and sweep
    set record [drive_record]
    set chosen [dict get $record wpair]
    set widths [lreverse [uskel::sizing::pair_widths $chosen]]
    if {[lindex $widths 0] != $chosen} {
        error "the chosen width $chosen um is not a drawn width"
    }
    variable first_tail ""
    set figures [sizing_figures $record $widths past_floor]
    if {$first_tail eq ""} {
        puts "pair_sweep: the tail margin holds down to the least drawn width"
    }
    set swept [dict keys $figures]
    set misses [dict map {width values} $figures {missed $values}]
    lassign [agreement $record $figures] key at

    # simulations per row
    set rows {}
    foreach width [row_widths $swept $misses $spacing] {
        set folder [file join $work $width]
        set cells [file join $folder cells.sp]
        file mkdir $folder
        uskel::views::write_text $cells [cells_text $record $width]
        set capacitance [pin_capacitance [file join $folder cin] $cells]
        set delays {}
        foreach corner $corners {
            dict set delays $corner [chain_delay [file join $folder fo4_$corner] $corner $cells]
        }
        set keys [dict get $misses $width]
        if {$width == $chosen} {
            set note "none, chosen ([uskel::sizing::rule_name $key] binds at [where $at])"
        } elseif {[llength $keys]} {
            set note [join [lmap missed_key $keys {uskel::sizing::rule_name $missed_key}] ", "]
        } else {
            set note none
        }
        lappend rows [row $width [dict get $figures $width] $capacitance $delays $note]
        puts "pair_sweep: $width um done ([expr {([clock milliseconds] - $start) / 1000}] s)"
    }

    set sentence "The table lists uskel_buf_2 at drawn pair widths from the\
        sizing's choice downwards with the [dict get $record wtail] um tail held,\
        giving the schematic capacitance of A at tt, 27 C, the fan-out-of-4 delay\
        of the middle stage of a five-stage chain (mean of rise and fall), and\
        the worst of each sizing figure over tt and ss at -40 C, 27 C and 120 C\
        with the point where it occurs."
    set header {{Pair (um)} Fingers {C_A (fF)} {FO4 tt 27 C (ps)} {FO4 ss 120 C (ps)}
        Gain {Switch margin (mV)} {Tail margin (mV)} {Stack margin (mV)}
        {Off share (%)} {Rules missed}}
    uskel::char::write_file $out [table_text $sentence $header $rows]
    puts "pair_sweep: wrote $out in [expr {([clock milliseconds] - $start) / 1000}] s"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {uskel::study::main $argv} message]} {
        puts stderr "pair_sweep.tcl: $message"
        exit 1
    }
}
