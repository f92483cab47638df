# ------------------------------------------------------------------
#  run.tcl  Runs the review decks and writes their figures
# ------------------------------------------------------------------

# Run from the project root (make review), after sizes.tcl:
#   tclsh doc/study/review/run.tcl ?-records DIR? ?-sizes FILE? ?-work DIR?
#       ?-out FILE? ?-gds FILE? ?-netlist FILE? ?-python EXE?
# Defaults: -records build/size, -sizes build/review/sizes.sp,
# -work build/review, -out doc/review_figures.rst,
# -gds build/gds/uskel_buf_2.gds,
# -netlist build/extracted/uskel_buf_2.spice.

set review_root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
source [file join $review_root doc study review sizes.tcl]

namespace eval uskel::review {
    variable root     $::review_root
    variable here     [file join $::review_root doc study review]
    variable command  "make review"
    variable jobs_max 3
    variable timeout  1200
    variable corners {
        tt      {mos mos_tt res res_typ vdd 1.20 temperature 27}
        ss      {mos mos_ss res res_wcs vdd 1.08 temperature 120}
        fs      {mos mos_fs res res_typ vdd 1.20 temperature 120}
        ff      {mos mos_ff res res_typ vdd 1.20 temperature 120}
        tt_high {mos mos_tt res res_typ vdd 1.32 temperature 27}
    }
    variable decks    {chain pins selfcap fanout margin fingers toggle limits}
    # decks not listed run at the default corners
    variable default_corners {tt ss}
    variable deck_corners {
        limits {tt ss fs ff tt_high}
    }
    variable temperatures {-40 27 120}
    variable number_pattern {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$}
    # state of the job pool
    variable running  {}
    variable queue    {}
    variable outputs  {}
    variable failures {}
    variable done     0
}

# ---- values -------------------------------------------------------

proc uskel::review::number {text what} {
    variable number_pattern
    if {![regexp $number_pattern $text] || abs($text) > 1e300} {
        error "$what: '$text' is not a number"
    }
    return $text
}

# A SPICE value with an optional scale suffix, as sizes.sp writes it.
proc uskel::review::spice_value {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3}
    if {[regexp {^([-+0-9.eE]+)([fpnumk]?)$} $text -> mantissa suffix]} {
        set value [number $mantissa "value $text"]
        if {$suffix ne ""} {
            set value [expr {$value * [dict get $scales $suffix]}]
        }
        return $value
    }
    error "'$text' is not a SPICE value"
}

proc uskel::review::read_sizes {path} {
    if {![file isfile $path]} {
        error "$path is missing; make review writes it from the sizing records"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set sizes {}
    foreach line [split $text \n] {
        if {![regexp {^\.param\s+(.*)$} $line -> body]} continue
        set pairs [regexp -all -inline {(\w+)\s*=\s*(\S+)} $body]
        if {[string trim [regsub -all {(\w+)\s*=\s*(\S+)} $body ""]] ne ""} {
            error "$path: '$line' holds more than name = value pairs"
        }
        foreach {match key raw} $pairs {
            dict set sizes $key [spice_value $raw]
        }
    }
    foreach key {iss iref sw sw40 wb ngb wp ngp wl ngl wt ngt wr ngr wt1 ngt1 rl rl40} {
        if {![dict exists $sizes $key]} {
            error "$path: no .param $key"
        }
    }
    return $sizes
}

# Returns a dict of the 'result NAME VALUE' lines of OUTPUT; a name
# printed twice, a value that is no number and an ngspice error fail.
proc uskel::review::results {output what} {
    foreach line [split $output \n] {
        if {[regexp {\mError\M|failed!} $line]} {
            error "$what: ngspice reported '[string trim $line]'"
        }
    }
    set found {}
    foreach line [split $output \n] {
        if {![regexp {^result\s+(\S+)\s*(.*)$} $line -> name value]} continue
        if {[dict exists $found $name]} {
            error "$what: $name printed twice"
        }
        dict set found $name [number [string trim $value] "$what: $name"]
    }
    return $found
}

proc uskel::review::get {found name what} {
    if {![dict exists $found $name]} {
        error "$what printed no $name"
    }
    return [dict get $found $name]
}

proc uskel::review::least {values} {
    return [tcl::mathfunc::min {*}$values]
}

proc uskel::review::most {values} {
    return [tcl::mathfunc::max {*}$values]
}

proc uskel::review::span {values digits} {
    set low [format %.${digits}f [least $values]]
    set high [format %.${digits}f [most $values]]
    if {$low eq $high} {
        return $low
    }
    return "$low to $high"
}

# ---- ngspice jobs -------------------------------------------------

proc uskel::review::corners_of {deck} {
    variable corners
    variable default_corners
    variable deck_corners
    set names $default_corners
    if {[dict exists $deck_corners $deck]} {
        set names [dict get $deck_corners $deck]
    }
    foreach name $names {
        if {![dict exists $corners $name]} {
            error "$deck: no corner $name"
        }
    }
    return $names
}

# tt_high as "tt 1.32 V"
proc uskel::review::corner_label {corner} {
    variable corners
    set values [dict get $corners $corner]
    return "[regsub {^mos_} [dict get $values mos] {}] [format %.2f [dict get $values vdd]] V"
}

proc uskel::review::corner_text {corner} {
    variable corners
    set values [dict get $corners $corner]
    return [join [list \
        "* corner.sp, written by doc/study/review/run.tcl" \
        ".lib cornerMOSlv.lib [dict get $values mos]" \
        ".lib cornerRES.lib [dict get $values res]" \
        ".temp [dict get $values temperature]" \
        ".param vh = [dict get $values vdd]" ""] \n]
}

proc uskel::review::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc uskel::review::prepare {work deck corner sizes_path} {
    variable here
    global env
    set init [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file readable $init]} {
        error "the kit's .spiceinit is missing at $init"
    }
    set folder [file join $work $deck-$corner]
    file delete -force $folder
    file mkdir $folder
    file copy $init [file join $folder .spiceinit]
    set channel [open [file join $folder .spiceinit] a]
    puts $channel "set num_threads=1"
    close $channel
    file copy [file join $here $deck.sp] [file join $here cells.sp] $folder
    file copy $sizes_path [file join $folder sizes.sp]
    write_file [file join $folder corner.sp] [corner_text $corner]
    return $folder
}

proc uskel::review::start {job} {
    variable running
    variable timeout
    lassign $job deck corner folder
    set here [pwd]
    cd $folder
    try {
        # stderr goes to its own file, because its lines would break into
        # the result lines of stdout
        set channel [open |[list timeout $timeout ngspice -b $deck.sp 2> $deck.err] r]
    } finally {
        cd $here
    }
    fconfigure $channel -blocking 0
    dict set running $channel [list $job ""]
    fileevent $channel readable [list uskel::review::collect $channel]
    puts "review: $deck at $corner started"
}

proc uskel::review::collect {channel} {
    variable running
    variable outputs
    variable failures
    lassign [dict get $running $channel] job text
    append text [read $channel]
    if {![eof $channel]} {
        dict set running $channel [list $job $text]
        return
    }
    fconfigure $channel -blocking 1
    set failed [catch {close $channel} message]
    dict unset running $channel
    lassign $job deck corner folder
    if {[catch {
        write_file [file join $folder $deck.log] $text
        set errors [open [file join $folder $deck.err] r]
        append text \n [read $errors]
        close $errors
    } problem]} {
        set failed 1
        set message $problem
    }
    if {$failed} {
        lappend failures "$deck at $corner: ngspice failed ($message), see [file join $folder $deck.log]"
    } else {
        dict set outputs $deck/$corner $text
        puts "review: $deck at $corner done"
    }
    fill
}

# Starts queued jobs up to the limit. A job that cannot start is a
# failure, and the pool ends once nothing runs.
proc uskel::review::fill {} {
    variable queue
    variable running
    variable jobs_max
    variable failures
    variable done
    while {[llength $queue] && [dict size $running] < $jobs_max} {
        set job [lindex $queue 0]
        set queue [lrange $queue 1 end]
        if {[catch {start $job} message]} {
            lappend failures "[lindex $job 0] at [lindex $job 1]: $message"
        }
    }
    if {[dict size $running] == 0} {
        set done 1
    }
}

proc uskel::review::run_all {work sizes_path} {
    variable decks
    variable queue
    variable outputs
    variable failures
    variable done
    if {[auto_execok ngspice] eq "" || [auto_execok timeout] eq ""} {
        error "ngspice or timeout is not on PATH"
    }
    set ::env(PDK) ihp-sg13g2
    set queue {}
    foreach deck $decks {
        foreach corner [corners_of $deck] {
            lappend queue [list $deck $corner [prepare $work $deck $corner $sizes_path]]
        }
    }
    set outputs {}
    set failures {}
    set done 0
    fill
    if {!$done} {
        vwait uskel::review::done
    }
    if {[llength $failures]} {
        error [join $failures \n]
    }
    set found {}
    dict for {key text} $outputs {
        dict set found $key [results $text $key]
    }
    return $found
}

# ---- other runs ---------------------------------------------------

proc uskel::review::script {python name arguments} {
    variable here
    if {[catch {exec $python [file join $here $name] {*}$arguments 2>@1} output]} {
        error "$name failed: $output"
    }
    return $output
}

# The sizing asked for a 400 mV swing must refuse; its message gives
# the pair it stopped at and the switch margin that failed.
proc uskel::review::sizing_at_400 {} {
    set arguments {iss 200e-6 swing 0.4 fanout 4 ltail 1.0 levels 1}
    if {![catch {uskel::size {*}$arguments} record]} {
        error "uskel::size $arguments returned a record instead of refusing"
    }
    if {![regexp {wpair ([0-9.]+) um in ([0-9]+) fingers} $record -> pair fingers]
            || ![regexp {upper switch at tt, 120 C: V_DS - V_DSAT ([-0-9.]+) mV} $record -> margin]} {
        error "uskel::size $arguments refused for another reason: $record"
    }
    return [dict create pair $pair fingers $fingers margin $margin]
}

# ---- figures of each deck -----------------------------------------

proc uskel::review::chain_figures {found} {
    set figures {}
    foreach copy {lo la uo ua mo ma} {
        foreach edge {1 2} {
            foreach net {d b n1 n2 q} {
                set at($net) [get $found cross_${net}_${copy}_$edge "chain.sp"]
            }
            foreach {stage from to} {mux d b first b n1 second n1 n2 latch n2 q path b q} {
                set delay [expr {($at($to) - $at($from)) * 1e12}]
                if {$delay <= 0} {
                    error "chain.sp: $stage of copy $copy, edge $edge, is $delay ps"
                }
                dict lappend figures [string index $copy 0]/$stage $delay
            }
        }
    }
    return $figures
}

proc uskel::review::pin_figures {found} {
    set figures {}
    foreach pin {a b1 b0 d m s u o} {
        set rise [get $found cin_${pin}_rise "pins.sp"]
        set fall [get $found cin_${pin}_fall "pins.sp"]
        if {$rise <= 0 || $fall <= 0} {
            error "pins.sp: pin $pin charges $rise fF and $fall fF"
        }
        dict set figures $pin [expr {($rise + $fall) / 2.0}]
    }
    return $figures
}

proc uskel::review::output_figures {found} {
    set figures [dict create r_load [get $found r_load "selfcap.sp"]]
    foreach {cell high low} {buffer bh bln and2 ah aln dlat dh dln mux2 mh mln} {
        set values [list [get $found c_$high "selfcap.sp"] [get $found c_$low "selfcap.sp"]]
        dict set figures $cell [expr {([lindex $values 0] + [lindex $values 1]) / 2.0}]
    }
    dict set figures and2_m3 [get $found c_am "selfcap.sp"]
    return $figures
}

proc uskel::review::fanout_figures {found} {
    set figures {}
    foreach load {4 1} {
        foreach edge {1 2} {
            set delay [get $found delay_fo${load}_$edge "fanout.sp"]
            if {$delay <= 0} {
                error "fanout.sp: fan-out $load edge $edge delay is $delay ps"
            }
            dict lappend figures fo$load $delay
        }
    }
    return $figures
}

# Devices that carry at least half of the tail are judged for margin,
# as margin_mv is.
proc uskel::review::margin_figures {found iss} {
    variable temperatures
    set figures {}
    foreach celsius $temperatures {
        set at _$celsius
        foreach cell {buffer buffer_wide buffer_ideal} {
            dict set figures $cell/$celsius [expr {1e3 * [get $found ${cell}_xmsw1_margin$at "margin.sp"]}]
        }
        foreach cell {nominal wide bare own} {
            set nodes {}
            set swings {}
            set upper {}
            set m3 {}
            set tail {}
            set tail_error {}
            set idle {}
            foreach vector {00 01 10 11} {
                set prefix ${cell}_${vector}
                lappend nodes [get $found ${prefix}_tail$at "margin.sp"]
                lappend swings [expr {abs([get $found ${prefix}_output$at "margin.sp"])}]
                set tail_current [get $found ${prefix}_xmt_ids$at "margin.sp"]
                lappend tail [get $found ${prefix}_xmt_margin$at "margin.sp"]
                lappend tail_error [expr {abs($tail_current / $iss - 1)}]
                set devices {xma xman}
                if {$cell ne "bare"} {
                    lappend devices xm3
                }
                foreach device $devices {
                    set current [get $found ${prefix}_${device}_ids$at "margin.sp"]
                    set margin [get $found ${prefix}_${device}_margin$at "margin.sp"]
                    if {$current >= $tail_current / 2.0} {
                        if {$device eq "xm3"} {
                            lappend m3 $margin
                        } else {
                            lappend upper $margin
                        }
                    } elseif {$device eq "xm3"} {
                        lappend idle [list $margin [expr {$current / $tail_current}]]
                    }
                }
            }
            if {[llength $upper] != 2} {
                error "margin.sp: $cell at $celsius C has [llength $upper] conducting upper devices, expected 2"
            }
            dict set figures $cell/$celsius/upper [expr {1e3 * [least $upper]}]
            dict set figures $cell/$celsius/tail [expr {1e3 * [least $tail]}]
            dict set figures $cell/$celsius/spread [expr {1e3 * ([most $nodes] - [least $nodes])}]
            dict set figures $cell/$celsius/swing [expr {1e3 * [least $swings]}]
            dict set figures $cell/$celsius/tail_error [expr {100 * [most $tail_error]}]
            if {$cell ne "bare"} {
                if {[llength $m3] != 2 || [llength $idle] != 2} {
                    error "margin.sp: $cell at $celsius C has [llength $m3] conducting and [llength $idle] idle M3, expected 2 and 2"
                }
                dict set figures $cell/$celsius/m3 [expr {1e3 * [least $m3]}]
                set worst [lindex [lsort -real -index 0 $idle] 0]
                dict set figures $cell/$celsius/idle_m3 [expr {1e3 * [lindex $worst 0]}]
                dict set figures $cell/$celsius/idle_share [expr {100 * [lindex $worst 1]}]
            }
        }
    }
    return $figures
}

proc uskel::review::finger_figures {found} {
    variable temperatures
    set figures {}
    foreach celsius $temperatures {
        foreach {key name scale} {gm switch_gm 1e3 vdsat tail_vdsat 1e3 mirror mirror_current 1e6 tail tail_current 1e6} {
            foreach form {d 1} {
                dict set figures $key/$form/$celsius \
                    [expr {$scale * [get $found ${name}_${form}_$celsius "fingers.sp"]}]
            }
        }
    }
    return $figures
}

# One AND2 copy of limits.sp with inputs A and B. Exactly the lower and
# upper device that the inputs select must carry at least half of the
# tail, and the other lower device is the off one.
proc uskel::review::copy_figures {found copy celsius a b} {
    set at _$celsius
    set tail [get $found ${copy}_xmt_ids$at "limits.sp"]
    if {$tail <= 0} {
        error "limits.sp: $copy at $celsius C has a tail current of $tail A"
    }
    set lower [expr {$b ? "xmb" : "xmbn"}]
    set off [expr {$b ? "xmbn" : "xmb"}]
    set upper [expr {$b ? ($a ? "xma" : "xman") : "xm3"}]
    set conducting {}
    foreach device {xmb xmbn xma xman xm3} {
        if {[get $found ${copy}_${device}_ids$at "limits.sp"] >= $tail / 2.0} {
            lappend conducting $device
        }
    }
    if {$conducting ne [list $lower $upper]} {
        error "limits.sp: $copy at $celsius C carries its tail through {$conducting}, expected $lower and $upper"
    }
    return [dict create \
        path [expr {$b ? "upper" : "m3"}] \
        margin [get $found ${copy}_${upper}_margin$at "limits.sp"] \
        share [expr {abs([get $found ${copy}_${off}_ids$at "limits.sp"]) / $tail}] \
        drop [get $found ${copy}_${lower}_vds$at "limits.sp"]]
}

# least margins and largest off share and lower drop over COPIES, each
# {NAME A B}, in mV and percent
proc uskel::review::stack_figures {found copies celsius} {
    set margins {upper {} m3 {}}
    set shares {}
    set drops {}
    foreach copy $copies {
        lassign $copy name a b
        set figures [copy_figures $found $name $celsius $a $b]
        dict lappend margins [dict get $figures path] [dict get $figures margin]
        lappend shares [dict get $figures share]
        lappend drops [dict get $figures drop]
    }
    return [dict create \
        upper [expr {1e3 * [least [dict get $margins upper]]}] \
        m3 [expr {1e3 * [least [dict get $margins m3]]}] \
        share [expr {100 * [most $shares]}] \
        drop [expr {1e3 * [most $drops]}]]
}

# The driver's high output is Y for vector 11 and Y_N otherwise, given
# in mV below VDD for each vector. Outputs less than half the swing
# apart mean the driver has not switched.
proc uskel::review::driver_figures {found celsius swing} {
    set drops {}
    foreach vector {00 01 10 11} {
        lassign [expr {$vector eq "11" ? {y yn} : {yn y}}] high low
        set high_drop [get $found driver_${vector}_${high}_$celsius "limits.sp"]
        set low_drop [get $found driver_${vector}_${low}_$celsius "limits.sp"]
        if {$low_drop - $high_drop < $swing / 2.0} {
            error "limits.sp: driver $vector at $celsius C has not switched, its outputs are\
                [format %.1f [expr {1e3 * ($low_drop - $high_drop)}]] mV apart"
        }
        dict set drops $vector [expr {1e3 * $high_drop}]
    }
    return $drops
}

proc uskel::review::limits_figures {found swing} {
    variable temperatures
    set ideal {}
    set driven {}
    foreach vector {00 01 10 11} {
        lappend ideal [list ideal_$vector {*}[split $vector ""]]
        foreach b {0 1} {
            lappend driven [list driven_${vector}_$b [expr {$vector eq "11"}] $b]
        }
    }
    set figures {}
    foreach celsius $temperatures {
        dict set figures ideal/$celsius [stack_figures $found $ideal $celsius]
        dict set figures driven/$celsius [stack_figures $found $driven $celsius]
        dict set figures driver/$celsius [driver_figures $found $celsius $swing]
    }
    return $figures
}

# wrdata columns time, out and clock
proc uskel::review::read_waveform {path} {
    if {![file isfile $path]} {
        error "$path is missing"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[regexp -all -inline {\S+} [lindex $lines 0]] ne {time out clock}} {
        error "$path: header is not 'time out clock'"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != 3} {
            error "$path: '$line' does not hold three values"
        }
        lappend rows [lmap value $values {number $value $path}]
    }
    return $rows
}

proc uskel::review::crossing_times {rows column sense} {
    set found {}
    set last {}
    foreach row $rows {
        set time [lindex $row 0]
        set value [lindex $row $column]
        if {$last ne "" && $value != 0 && [lindex $last 1] != 0
                && ($value > 0) != ([lindex $last 1] > 0)} {
            set rising [expr {$value > 0}]
            if {$sense eq "both" || ($sense eq "rise") == $rising} {
                lassign $last before previous
                lappend found [expr {$before + double($time - $before) * $previous / ($previous - $value)}]
            }
        }
        if {$value != 0} {
            set last [list $time $value]
        }
    }
    return $found
}

# Periods 9 to 24 of the clock: the output must cross once in each, and
# its amplitude is half its peak-to-peak value.
proc uskel::review::toggle_figures {folder found} {
    set rows [read_waveform [file join $folder toggle.txt]]
    set edges [crossing_times $rows 2 rise]
    if {[llength $edges] < 25} {
        error "toggle.sp: [llength $edges] rising clock edges, expected 25"
    }
    set start [lindex $edges 8]
    set stop [lindex $edges 24]
    set period [expr {($stop - $start) / 16.0}]
    set values {}
    foreach row $rows {
        if {[lindex $row 0] >= $start && [lindex $row 0] <= $stop} {
            lappend values [lindex $row 1]
        }
    }
    set counts {}
    set lags {}
    set output [crossing_times $rows 1 both]
    for {set index 8} {$index < 24} {incr index} {
        set from [lindex $edges $index]
        set to [lindex $edges [expr {$index + 1}]]
        set count 0
        foreach time $output {
            if {$time >= $from && $time < $to} {
                incr count
                lappend lags [expr {($time - $from) / $period}]
            }
        }
        lappend counts $count
    }
    if {[llength $lags] == 0} {
        error "toggle.sp: the output never crosses zero in clock periods 9 to 24"
    }
    set swing [get $found dc_swing "toggle.sp"]
    if {$swing <= 0} {
        error "toggle.sp: DC swing $swing V"
    }
    set amplitude [expr {([most $values] - [least $values]) / 2.0}]
    return [dict create swing [expr {1e3 * $swing}] amplitude [expr {1e3 * $amplitude}] \
        fraction [expr {100 * $amplitude / $swing}] \
        crossings_least [least $counts] crossings_most [most $counts] \
        lag_spread [expr {100 * ([most $lags] - [least $lags])}]]
}

# Total capacitance on each output of the extracted netlist, and the
# part of it that couples to the tail net.
proc uskel::review::wiring {path} {
    if {![file isfile $path]} {
        error "$path is missing; run make first"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set figures [dict create y 0.0 y_n 0.0 y/tail 0.0 y_n/tail 0.0]
    set found 0
    foreach line [split $text \n] {
        if {![regexp -nocase {^c} $line]} continue
        if {![regexp -nocase {^c\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> first second value]} {
            error "$path: capacitor '$line' lacks two nodes and a value"
        }
        set first [string tolower $first]
        set second [string tolower $second]
        set farad [spice_value [string tolower $value]]
        foreach net {y y_n} {
            if {$net ni [list $first $second]} continue
            incr found
            dict set figures $net [expr {[dict get $figures $net] + $farad * 1e15}]
            if {"tail" in [list $first $second]} {
                dict set figures $net/tail [expr {[dict get $figures $net/tail] + $farad * 1e15}]
            }
        }
    }
    if {$found == 0} {
        error "$path: no capacitor on Y or Y_N"
    }
    return $figures
}

# ---- document -----------------------------------------------------

proc uskel::review::table {sentence header rows} {
    set widths [lmap title $header {string length $title}]
    foreach row $rows {
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $sentence "" $rule]
    lappend lines [string trimright [join [lmap width $widths cell $header {format %-${width}s $cell}] "  "]]
    lappend lines $rule
    foreach row $rows {
        lappend lines [string trimright [join [lmap width $widths cell $row {format %-${width}s $cell}] "  "]]
    }
    lappend lines $rule ""
    return [join $lines \n]
}

proc uskel::review::heading {text mark} {
    return "$text\n[string repeat $mark [string length $text]]\n"
}

proc uskel::review::fixed {digits value} {
    return [format %.${digits}f $value]
}

# a figure of a sizing record, {POINT VALUE}, as text
proc uskel::review::record_figure {record key scale digits unit} {
    if {![dict exists $record $key]} {
        return -
    }
    lassign [dict get $record $key] at value
    lassign [split $at /] corner celsius
    return "[format %.${digits}f [expr {[number $value $key] * $scale}]]$unit at $corner, $celsius C"
}

proc uskel::review::document {sizes records found sizing scripts} {
    variable command
    variable temperatures
    set parts {}
    lappend parts ".. Generated by $command (tclsh doc/study/review/run.tcl). Do not edit.\n"
    lappend parts [heading "Uskel review figures" =]
    lappend parts "The figures below come from the review decks in ``doc/study/review``,\
        run by ``$command`` on schematic netlists of the kit's models. The device sizes\
        are those of ``build/review/sizes.sp``, which ``doc/study/review/sizes.tcl``\
        writes from the drive-2 sizing records ``build/size/stack_200u_1.dict`` and\
        ``build/size/stack_200u_2.dict``. Each deck runs at tt (1.20 V, 27 C) and ss\
        (1.08 V, 120 C, res_wcs), and the DC decks also at -40 C and the other two\
        temperatures of each corner. ``limits.sp`` also runs at the fs and ff MOS\
        corners (1.20 V, res_typ) and at tt with 1.32 V. The AND2, latch, flip-flop\
        and MUX2 of the decks are schematic subcircuits of ``cells.sp`` at the\
        two-level record's sizes, whether or not the cell is drawn.\n"

    # records
    lappend parts [heading "1. Sizing records" -]
    lassign $records one two
    set rows {}
    foreach {label key} {"Upper pair (um)" wpair "Upper pair fingers" pair_fingers
        "Lower pair (um)" wlower "Own tail (um)" wtail} {
        set row [list $label]
        foreach record $records {
            if {![dict exists $record $key]} {
                lappend row -
            } elseif {$key eq "pair_fingers"} {
                lappend row [dict get $record $key]
            } else {
                lappend row [fixed 2 [number [dict get $record $key] $key]]
            }
        }
        lappend rows $row
    }
    foreach {label key scale digits unit} {
        "Gain at the crossing point" gain 1 3 ""
        "Switch V_DS - V_DSAT" margin_switch 1e3 1 " mV"
        "M3 V_DS - V_DSAT" margin_m3 1e3 1 " mV"
        "Tail V_DS - V_DSAT" margin_tail 1e3 1 " mV"
        "Upper off share" off_upper 100 2 "%"
        "Lower off share" off_lower 100 2 "%"
        "Lower on V_DS" drop_lower 1e3 1 " mV"
    } {
        set row [list $label]
        foreach record $records {
            lappend row [record_figure $record $key $scale $digits $unit]
        }
        lappend rows $row
    }
    foreach {label key} {"Stack margin at ss, -40 C" stack_margin_ss_m40 "Stack margin at ss, 120 C" stack_margin_ss_120} {
        set row [list $label]
        foreach record $records {
            lappend row "[fixed 1 [expr {1e3 * [number [dict get $record $key] $key]}]] mV"
        }
        lappend rows $row
    }
    lappend rows [list "Rule that holds the pair" {*}[lmap record $records {
        regsub {(\w+)/(-?[0-9]+)} [dict get $record wpair_rule] {\1, \2 C}
    }]]
    lappend parts [table "The table below gives the worst of each figure of the two sizing records,\
        written by ``uskel::size iss 200e-6 swing 0.35 fanout 4 ltail 1.0`` with ``levels 1``\
        and ``levels 2``, over tt and ss at -40 C, 27 C and 120 C." \
        {Figure {One level} {Two levels}} $rows]

    # sizes
    lappend parts [heading "2. Sizes" -]
    set rows {}
    foreach {label width count} {
        "Buffer switch pair (one-level record)" wb ngb
        "Upper pairs and M3 (two-level record)" wp ngp
        "Lower pairs (two-level record)" wl ngl
        "Shared tail" wt ngt
        "Reference of uskel_bias" wr ngr
        "Tail of the one-level record alone" wt1 ngt1
    } {
        lappend rows [list $label [fixed 2 [expr {[dict get $sizes $width] * 1e6}]] [fixed 0 [dict get $sizes $count]]]
    }
    lappend rows [list "Load rppd length, 1.0 um wide" [fixed 2 [expr {[dict get $sizes rl] * 1e6}]] -]
    lappend rows [list "Load rppd length for 400 mV" [fixed 2 [expr {[dict get $sizes rl40] * 1e6}]] -]
    lappend parts [table "The table below lists the sizes that every deck uses." \
        {Device {Width or length (um)} Fingers} $rows]

    # pins and outputs
    lappend parts [heading "3. Pins and outputs" -]
    set rows {}
    foreach {pin label} {
        u "uskel_buf_2 A, drawn fingers"
        o "uskel_buf_2 A, each half of the pair one finger"
        a "AND2 A (upper pair), B = 1"
        b1 "AND2 B (lower pair), A = 1"
        b0 "AND2 B (lower pair), A = 0"
        d "Latch D, CLK = 1"
        m "MUX2 A0, S = 0"
        s "MUX2 S, A0 = 0, A1 = 1"
    } {
        set row [list $label]
        foreach corner {tt ss} {
            lappend row [fixed 2 [dict get $found pins/$corner $pin]]
        }
        lappend rows $row
    }
    lappend parts [table "The table below gives the charge into each pin over the swing, divided by\
        the swing, as the mean of the rising and falling step, from ``pins.sp``." \
        {Pin {tt (fF)} {ss (fF)}} $rows]
    set rows {}
    foreach {cell label} {buffer "uskel_buf_2" and2 "AND2" and2_m3 "AND2 Y low through M3" dlat "Latch" mux2 "MUX2"} {
        set row [list $label]
        foreach corner {tt ss} {
            lappend row [fixed 2 [dict get $found outputs/$corner $cell]]
        }
        lappend rows $row
    }
    set row [list "Load resistance at the swing (ohm)"]
    foreach corner {tt ss} {
        lappend row [fixed 0 [dict get $found outputs/$corner r_load]]
    }
    lappend rows $row
    lappend parts [table "The table below gives the capacitance of an unloaded output, the mean\
        of its high and low state (the M3 row in its low state only), and the load\
        resistance at each corner's temperature, from ``selfcap.sp``." \
        {Output {tt (fF)} {ss (fF)}} $rows]

    # decoder path
    lappend parts [heading "4. Decoder path" -]
    foreach corner {ss tt} {
        set pins [dict get $found pins/$corner]
        set outputs [dict get $found outputs/$corner]
        set chain [dict get $found chain/$corner]
        set resistance [dict get $outputs r_load]
        set wire 2.0
        set rows {}
        foreach {label load own_cell stage} [list \
            "Test mux, A0 to b0" [expr {2 * [dict get $pins a] + 2 * $wire}] mux2 mux \
            "First level, b0 to b1 | b0" [expr {2 * [dict get $pins a] + 2 * $wire}] and2 first \
            "Second level, to t1" [expr {[dict get $pins d] + $wire}] and2 second \
            "Latch, D to Q" [expr {[dict get $pins u] + $wire}] dlat latch] {
            set total [expr {$load + [dict get $outputs $own_cell]}]
            set estimate [expr {0.69 * $resistance * $total * 1e-3}]
            set simulated [span [dict get $chain u/$stage] 1]
            lappend rows [list $label [fixed 1 $total] [fixed 1 $estimate] $simulated]
        }
        set temperature [expr {$corner eq "tt" ? 27 : 120}]
        lappend parts [table "The table below is the b0 path at $corner, $temperature C with b0 and the\
            first-level nets on upper-pair pins (``chain.sp``, copies named upper). The load\
            adds the driven pins, 2 fF of wire per pin and the stage's own output, and the\
            estimate is 0.69 R_L C with R_L from section 3." \
            {Stage {Load (fF)} {0.69 R C (ps)} {Simulated (ps)}} $rows]
        set rows {}
        foreach {variant label} {
            u "b0 and first-level nets on upper-pair pins (the b0 path)"
            m "b0 on lower-pair pins at the first level (the b1 path)"
            l "b0 and first-level nets on lower-pair pins"
        } {
            lappend rows [list $label [span [dict get $chain $variant/mux] 1] \
                [span [dict get $chain $variant/first] 1] [span [dict get $chain $variant/path] 1]]
        }
        lappend parts [table "The table below compares the pin choices at $corner, $temperature C. The path\
            runs from b0 to the latch output, over both edges and the OR and AND copies\
            (``chain.sp``)." \
            {Pins {Test mux (ps)} {First level (ps)} {b0 to latch Q (ps)}} $rows]
    }

    # fan-out
    lappend parts [heading "5. Buffer fan-out" -]
    set rows {}
    foreach {load label} {fo4 "Fan-out 4, 2 fF per input" fo1 "Fan-out 1, 2 fF"} {
        set row [list $label]
        foreach corner {tt ss} {
            lassign [dict get $found fanout/$corner $load] rise fall
            lappend row "[fixed 1 $rise] / [fixed 1 $fall]"
        }
        lappend rows $row
    }
    lappend parts [table "The table below gives the schematic uskel_buf_2 delay between differential\
        crossings, driven through a second buffer, for the rising and falling input\
        (``fanout.sp``)." \
        {Load {tt, 27 C (ps)} {ss, 120 C (ps)}} $rows]

    # margins
    lappend parts [heading "6. DC margins" -]
    set header {Figure}
    foreach corner {tt ss} {
        lappend header "$corner -40 / 27 / 120 C"
    }
    set rows {}
    foreach {key label digits} {
        buffer "Buffer switch V_DS - V_DSAT (mV)" 1
        buffer_ideal "The same on an ideal tail (mV)" 1
        buffer_wide "Buffer switch at 400 mV (mV)" 1
        nominal/upper "AND2 upper switch V_DS - V_DSAT (mV)" 1
        nominal/m3 "AND2 M3 V_DS - V_DSAT (mV)" 1
        wide/m3 "AND2 M3 at 400 mV (mV)" 1
        nominal/tail "AND2 tail V_DS - V_DSAT (mV)" 1
        own/tail "The same on the one-level tail (mV)" 1
        nominal/idle_m3 "AND2 idle M3 V_DS - V_DSAT (mV)" 0
        nominal/idle_share "Its share of the tail (%)" 2
        nominal/spread "AND2 tail-node range over vectors (mV)" 1
        bare/spread "The same without M3 (mV)" 1
        nominal/swing "AND2 least output swing (mV)" 1
        nominal/tail_error "AND2 tail current error (%)" 2
    } {
        set row [list $label]
        foreach corner {tt ss} {
            set values {}
            foreach celsius $temperatures {
                set parts_of_key [split $key /]
                if {[llength $parts_of_key] == 1} {
                    lappend values [fixed $digits [dict get $found margin/$corner $key/$celsius]]
                } else {
                    lassign $parts_of_key cell figure
                    lappend values [fixed $digits [dict get $found margin/$corner $cell/$celsius/$figure]]
                }
            }
            lappend row [join $values " / "]
        }
        lappend rows $row
    }
    lappend parts [table "The table below gives the least of each figure over the input vectors, from\
        ``margin.sp``. A margin counts only on a device that carries at least half of\
        the tail, and the idle M3 is the one whose branch is off. The 400 mV rows keep\
        every device and lengthen the load to 2 kohm." \
        $header $rows]

    # fingers
    lappend parts [heading "7. Drawn fingers against one finger" -]
    set rows {}
    foreach {key label digits} {
        gm "Switch gm at the crossing point (mS)" 3
        vdsat "Tail V_DSAT at iss, drain at 0.35 V (mV)" 1
        mirror "Tail current on the reference's VBN (uA)" 1
    } {
        foreach {form name} {d "drawn fingers" 1 "one finger"} {
            set row [list "$label, $name"]
            foreach corner {tt ss} {
                lappend row [join [lmap celsius $temperatures {fixed $digits [dict get $found fingers/$corner $key/$form/$celsius]}] " / "]
            }
            lappend rows $row
        }
    }
    foreach {key label sense} {
        gm "Switch gm lost to the drawn fingers (%)" lost
        vdsat "Tail V_DSAT, one finger over drawn (%)" excess
        mirror "Tail current, one finger over drawn (%)" excess
    } {
        set row [list $label]
        foreach corner {tt ss} {
            set values {}
            foreach celsius $temperatures {
                set drawn [dict get $found fingers/$corner $key/d/$celsius]
                set single [dict get $found fingers/$corner $key/1/$celsius]
                if {$sense eq "lost"} {
                    lappend values [fixed 1 [expr {100 * (1 - $drawn / $single)}]]
                } else {
                    lappend values [fixed 1 [expr {100 * ($single / $drawn - 1)}]]
                }
            }
            lappend row [join $values " / "]
        }
        lappend rows $row
    }
    set switch "[fixed 2 [expr {[dict get $sizes wb] * 1e6}]] um in [fixed 0 [dict get $sizes ngb]] fingers"
    set tail "[fixed 2 [expr {[dict get $sizes wt] * 1e6}]] um in [fixed 0 [dict get $sizes ngt]] fingers"
    lappend parts [table "The table below compares each device at its drawn finger count with one finger\
        of the same width (``fingers.sp``). The switch is the buffer's, $switch, and\
        the tail the shared one, $tail." \
        [list Figure {*}[lrange $header 1 end]] $rows]

    # divide-by-two
    lappend parts [heading "8. Divide-by-two at 5 GHz" -]
    set rows {}
    foreach {key label digits} {
        swing "DC swing of a held latch (mV)" 1
        amplitude "Half the peak-to-peak output (mV)" 1
        fraction "Output against the DC swing (%)" 1
        crossings_least "Least output crossings in a clock period" 0
        crossings_most "Most output crossings in a clock period" 0
        lag_spread "Spread of the crossing lag (% of a period)" 1
    } {
        set row [list $label]
        foreach corner {tt ss} {
            lappend row [fixed $digits [dict get $found toggle/$corner $key]]
        }
        lappend rows $row
    }
    lappend parts [table "The table below gives the schematic flip-flop of ``toggle.sp``, connected as a\
        divide-by-two and clocked at 5 GHz with 10 ps edges, over clock periods 9 to 24." \
        {Figure {tt, 27 C} {ss, 120 C}} $rows]

    # sizing at 400 mV
    lappend parts [heading "9. Sizing at 400 mV" -]
    lappend parts "``uskel::size iss 200e-6 swing 0.4 fanout 4 ltail 1.0 levels 1`` refuses the\
        record. The narrowest pair that meets the gain rule, [dict get $sizing pair] um in\
        [dict get $sizing fingers] fingers, keeps [dict get $sizing margin] mV of V_DS - V_DSAT\
        on the conducting switch at tt, 120 C, against 50 mV.\n"

    # scripts
    lappend parts [heading "10. Models and arithmetic" -]
    set straps [dict get $scripts straps]
    set rows [list \
        [list "Rating of a 1.44 um Metal1 rail at 120 C (mA)" [fixed 3 [dict get $straps rail_rating_ma]]] \
        [list "Current into a strap from one side, straps 50 um apart (mA)" [fixed 3 [dict get $straps side_current_50_ma]]] \
        [list "Largest pitch on the current (um)" [fixed 1 [dict get $straps pitch_current_um]]] \
        [list "Largest pitch on the 2 mV drop (um)" [fixed 1 [dict get $straps pitch_drop_um]]] \
        [list "Strap pitch, whole sites (um)" "[fixed 1 [dict get $straps pitch_um]] ([fixed 0 [dict get $straps pitch_sites]] sites)"] \
        [list "Drop at 50 um (mV)" [fixed 2 [dict get $straps drop_50_mv]]] \
        [list "Drop at the strap pitch (mV)" [fixed 2 [dict get $straps drop_pitch_mv]]] \
        [list "Both sides into one strap (mA)" [fixed 3 [dict get $straps strap_total_ma]]] \
        [list "Rating of one contact cut at 120 C (mA)" [fixed 3 [dict get $straps contact_ma]]]]
    lappend parts [table "The table below is the strap arithmetic of ``straps.py`` for a shared rail\
        that carries 40 uA per um over both rows, with Metal1 at 0.18 ohm/sq and 60%\
        of the 105 C rating at 120 C." \
        {Quantity Value} $rows]

    set cuts [dict get $scripts cuts]
    set columns {}
    for {set index 0} {$index < [dict get $cuts net_columns]} {incr index} {
        set key "[fixed 2 [dict get $cuts column_${index}_height_um]] um"
        dict lappend columns $key [fixed 0 [dict get $cuts column_${index}_cuts]]
    }
    set rows {}
    dict for {height counts} $columns {
        lappend rows [list $height [llength $counts] [join [lsort -unique $counts] ", "]]
    }
    lappend parts [table "The table below counts the contact cuts on the TAIL net of the built\
        uskel_buf_2 by diffusion column (``cuts.py build/gds/uskel_buf_2.gds TAIL``),\
        [fixed 0 [dict get $cuts net_cuts]] in all. The rppd heads hold [span [list\
        [dict get $cuts head_cuts_least] [dict get $cuts head_cuts_most]] 0] cuts each." \
        {{Column height} Columns {Cuts each}} $rows]

    set wires [dict get $scripts wiring]
    set rows {}
    foreach {net label} {y Y y_n Y_N} {
        lappend rows [list $label [fixed 2 [dict get $wires $net]] [fixed 2 [dict get $wires $net/tail]]]
    }
    lappend parts [table "The table below sums the capacitors on each output of the extracted\
        ``build/extracted/uskel_buf_2.spice`` and the part that couples to the tail net." \
        {Output {Total (fF)} {To the tail net (fF)}} $rows]

    lappend parts "``divider.py`` models a divide-by-two whose output settles with a time\
        constant of 0.398 clock periods and judges five outputs with three tests: the\
        swing test (peak to peak at least 80% of the DC swing), the loose count\
        (crossings 0.5 to 1.5 periods apart) and the strict count (one crossing in each\
        clock period, lags within 10% of a period). Each half cycle must also reach 80%\
        of the swing in both counts. Its table is reproduced below.\n"
    lappend parts "::\n"
    foreach line [split [string trim [dict get $scripts divider]] \n] {
        lappend parts "    $line"
    }
    lappend parts ""
    lappend parts "``lfsr.py`` enumerates the eight states of the 3-bit test register for both\
        wirings and ends with \"[string trim [lindex [split [string trim [dict get $scripts lfsr]] \n] end]]\".\n"

    # corner limits and driven inputs
    lappend parts [heading "11. AND2 at the corner limits and on driven inputs" -]
    set columns {tt fs ff tt_high}
    set rows {}
    foreach {key label digits} {
        upper "Upper switch V_DS - V_DSAT (mV)" 1
        m3 "M3 V_DS - V_DSAT (mV)" 1
        share "Lower off share (%)" 2
        drop "Lower on V_DS (mV)" 1
    } {
        set row [list $label]
        foreach corner $columns {
            lappend row [join [lmap celsius $temperatures {
                fixed $digits [dict get $found limits/$corner ideal/$celsius $key]
            }] " / "]
        }
        lappend rows $row
    }
    lappend parts [table "The table below gives the AND2 of ``limits.sp`` on ideal inputs at VDD and\
        VDD - [dict get $sizes sw] V with res_typ loads, at the tt, fs and ff MOS corners at\
        1.20 V and at tt with VDD 10% high. Each column gives -40 C, 27 C and 120 C.\
        The margins are the least over the four input vectors on the device that\
        carries the tail, and the off share and the V_DS of the conducting lower\
        device are the largest, measured as ``uskel::size`` measures them." \
        [list Figure {*}[lmap corner $columns {corner_label $corner}]] $rows]

    set columns {tt ss}
    set rows {}
    foreach {key label digits} {
        driver/00 "Driver 00, Y_N below VDD (mV)" 1
        driver/01 "Driver 01, Y_N below VDD (mV)" 1
        driver/10 "Driver 10, Y_N below VDD (mV)" 1
        driver/11 "Driver 11, Y below VDD (mV)" 1
        driven/share "Lower off share, A driven (%)" 2
        ideal/share "Lower off share, A ideal (%)" 2
    } {
        lassign [split $key /] cell figure
        set row [list $label]
        foreach corner $columns {
            lappend row [join [lmap celsius $temperatures {
                fixed $digits [dict get $found limits/$corner $cell/$celsius $figure]
            }] " / "]
        }
        lappend rows $row
    }
    lappend parts [table "The table below gives the AND2 of ``limits.sp`` with its upper-pair inputs\
        (A, A_N) taken from the outputs of a second AND2 and B from ideal sources. The\
        driver runs in each of its four vectors (A and B), and each driver vector\
        drives one AND2 with B = 0 and one with B = 1. The high output of each driver\
        is given as its distance below VDD. The off share is the largest over the\
        eight driven copies, and the last row repeats it for ideal inputs. Each\
        column gives -40 C, 27 C and 120 C." \
        [list Figure {*}[lmap corner $columns {corner_label $corner}]] $rows]
    return [join $parts \n]
}

# ---- main ---------------------------------------------------------

proc uskel::review::main {arguments} {
    variable root
    variable default_corners
    set usage "usage: tclsh doc/study/review/run.tcl ?-records DIR? ?-sizes FILE? ?-work DIR? ?-out FILE? ?-gds FILE? ?-netlist FILE? ?-python EXE?"
    set records [file join $root build size]
    set sizes_path [file join $root build review sizes.sp]
    set work [file join $root build review]
    set out [file join $root doc review_figures.rst]
    set gds [file join $root build gds uskel_buf_2.gds]
    set netlist [file join $root build extracted uskel_buf_2.spice]
    set python python3
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        set python $::env(PYTHON_EXE)
    }
    if {[llength $arguments] % 2} {
        error $usage
    }
    foreach {option value} $arguments {
        switch -- $option {
            -records { set records $value }
            -sizes  { set sizes_path $value }
            -work   { set work $value }
            -out    { set out $value }
            -gds    { set gds $value }
            -netlist { set netlist $value }
            -python { set python $value }
            default { error $usage }
        }
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set sizes_path [file normalize $sizes_path]
    set work [file normalize $work]
    set sizes [read_sizes $sizes_path]
    set one [read_record [file join $records stack_200u_1.dict] 1]
    set two [read_record [file join $records stack_200u_2.dict] 2]
    if {![file isfile $gds]} {
        error "$gds is missing; run make cells first"
    }

    # scripts and the sizing, one process at a time
    set scripts {}
    dict set scripts straps [results [script $python straps.py {}] "straps.py"]
    dict set scripts cuts [results [script $python cuts.py [list $gds TAIL]] "cuts.py"]
    dict set scripts divider [script $python divider.py {}]
    dict set scripts lfsr [script $python lfsr.py {}]
    dict set scripts wiring [wiring $netlist]
    puts "review: scripts done"
    set sizing [sizing_at_400]
    puts "review: sizing at 400 mV refused as expected"

    # decks, three at a time
    set runs [run_all $work $sizes_path]
    set found {}
    foreach corner $default_corners {
        dict set found chain/$corner [chain_figures [dict get $runs chain/$corner]]
        dict set found pins/$corner [pin_figures [dict get $runs pins/$corner]]
        dict set found outputs/$corner [output_figures [dict get $runs selfcap/$corner]]
        dict set found fanout/$corner [fanout_figures [dict get $runs fanout/$corner]]
        dict set found margin/$corner [margin_figures [dict get $runs margin/$corner] [dict get $sizes iss]]
        dict set found fingers/$corner [finger_figures [dict get $runs fingers/$corner]]
        dict set found toggle/$corner [toggle_figures [file join $work toggle-$corner] [dict get $runs toggle/$corner]]
    }
    foreach corner [corners_of limits] {
        dict set found limits/$corner [limits_figures [dict get $runs limits/$corner] [dict get $sizes sw]]
    }

    set text [document $sizes [list $one $two] $found $sizing $scripts]
    write_file $out.part $text
    file rename -force $out.part $out
    puts "review: wrote $out"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {uskel::review::main $argv} message]} {
        puts stderr "review: $message"
        exit 1
    }
}
