# ------------------------------------------------------------------
#  run.tcl  Runs the review decks and writes their figures
# ------------------------------------------------------------------

# Run from the project root (make review):
#   tclsh doc/study/review/run.tcl ?-records DIR? ?-work DIR? ?-out FILE?
#       ?-gds FILE? ?-netlist FILE? ?-python EXE?

set review_root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
source [file join $review_root doc study review sizes.tcl]

namespace eval uskel::review {
    variable root  $::review_root
    variable here  [file join $::review_root doc study review]

    # ---- runs
    variable jobs      2
    variable lines_max 20000
    variable itl1      100
    variable itl4      10

    # ---- corners: MOS and resistor models, VDD, temperature
    variable corners {
        tt      {mos_tt res_typ 1.20 27}
        ss      {mos_ss res_wcs 1.08 120}
        fs      {mos_fs res_typ 1.20 120}
        ff      {mos_ff res_typ 1.20 120}
        tt_high {mos_tt res_typ 1.32 27}
    }
    variable decks {
        chain   {tt ss}
        toggle  {tt ss}
        pins    {tt ss}
        fanout  {tt ss}
        selfcap {tt ss}
        margin  {tt ss}
        fingers {tt ss}
        limits  {tt ss fs ff tt_high}
    }
    # temperatures as the figure names write them, -40 C as m40
    variable temperatures {m40 27 120}
}

# ---- figures ------------------------------------------------------

proc uskel::review::number {text what} {
    if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $text]} {
        error "$what: '$text' is not a number"
    }
    return $text
}

# The "name = number" lines of OUTPUT, from print or meas. A meas line
# may go on with from=, to=, trig= and targ= values.
proc uskel::review::figures {output what} {
    set found {}
    foreach line [split $output \n] {
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=(.*)$} $line -> name rest]} continue
        set words [regexp -all -inline {\S+} [regsub -all {=\s+} $rest =]]
        set value [number [lindex $words 0] "$what: $name"]
        foreach word [lrange $words 1 end] {
            if {![regexp {^(from|to|trig|targ)=(.*)$} $word -> key text]} {
                error "$what: '[string trim $line]' is not a figure line"
            }
            number $text "$what: $name $key"
        }
        if {[dict exists $found $name]} {
            error "$what: $name printed twice"
        }
        dict set found $name $value
    }
    return $found
}

# Fails on an error that ngspice reports and goes on after, naming the
# iteration limit when a run stopped at it.
proc uskel::review::faults {output what} {
    variable itl1
    variable itl4
    foreach line [split $output \n] {
        set line [string trim $line]
        if {[regexp -nocase {timestep too small|simulation\(s\) aborted|iteration limit} $line]} {
            error "$what: ngspice stopped at its iteration limit (itl1 = $itl1 for an operating\
                point, itl4 = $itl4 for a time point): $line"
        }
        if {[regexp -nocase {^(error|fatal)\M|failed!|no such vector|can't find|unable to find|^warning from checkvalid|^warning: (upper|lower) limit} $line]} {
            error "$what: ngspice reported '$line'"
        }
    }
}

proc uskel::review::figure {found key name} {
    if {![dict exists $found $key $name]} {
        error "[string map {/ " at "} $key] printed no $name"
    }
    return [dict get $found $key $name]
}

# ---- ngspice runs -------------------------------------------------

proc uskel::review::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc uskel::review::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc uskel::review::prepare {work deck corner sizes} {
    variable here
    variable corners
    variable itl1
    variable itl4
    set init [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file readable $init]} {
        error "the kit's .spiceinit is missing at $init"
    }
    set folder [file join $work $deck-$corner]
    file delete -force $folder
    file mkdir $folder
    write_file [file join $folder .spiceinit] "[read_file $init]\nset num_threads=1\n"
    file copy [file join $here $deck.sp] [file join $here cells.sp] $folder
    write_file [file join $folder sizes.sp] $sizes
    lassign [dict get $corners $corner] mos res vdd celsius
    write_file [file join $folder corner.sp] [join [list \
        "* corner.sp, written by make review (doc/study/review/run.tcl)" \
        ".lib cornerMOSlv.lib $mos" \
        ".lib cornerRES.lib $res" \
        ".temp $celsius" \
        ".param vh = $vdd" \
        ".options itl1=$itl1 itl4=$itl4" ""] \n]
    return $folder
}

# stderr goes to a file of its own, because its lines would break into
# the figure lines of stdout
proc uskel::review::start {job} {
    variable running
    lassign $job deck corner folder
    set here [pwd]
    cd $folder
    try {
        set channel [open |[list ngspice -b $deck.sp 2> $deck.err] r]
    } finally {
        cd $here
    }
    fconfigure $channel -blocking 0
    dict set running $channel [list $job {} 0]
    fileevent $channel readable [list uskel::review::collect $channel]
}

proc uskel::review::collect {channel} {
    variable running
    variable lines_max
    lassign [dict get $running $channel] job output count
    while {[gets $channel line] >= 0} {
        if {[incr count] > $lines_max} {
            finish $channel $job $output "ngspice printed more than $lines_max lines"
            return
        }
        append output $line \n
    }
    if {[eof $channel]} {
        finish $channel $job $output ""
    } else {
        dict set running $channel [list $job $output $count]
    }
}

proc uskel::review::finish {channel job output problem} {
    variable running
    variable outputs
    lassign $job deck corner folder
    dict unset running $channel
    if {$problem ne ""} {
        catch {exec kill {*}[pid $channel]}
        catch {close $channel}
    } else {
        fconfigure $channel -blocking 1
        if {[catch {close $channel} message]} {
            set problem "ngspice failed ($message)"
        }
    }
    write_file [file join $folder $deck.log] $output
    if {$problem ne ""} {
        set problem "$problem, see [file join $folder $deck.log]"
    }
    dict set outputs $deck/$corner [list $output [read_file [file join $folder $deck.err]] $problem]
    puts "review: $deck at $corner done"
    fill
}

proc uskel::review::fill {} {
    variable queue
    variable running
    variable jobs
    variable outputs
    while {[llength $queue] && [dict size $running] < $jobs} {
        set queue [lassign $queue job]
        if {[catch {start $job} message]} {
            dict set outputs [join [lrange $job 0 1] /] [list {} {} $message]
        }
    }
    if {[dict size $running] == 0} {
        set ::uskel::review::done 1
    }
}

# Figures of every deck at its corners, keyed DECK/CORNER.
proc uskel::review::run_decks {work sizes} {
    variable decks
    variable queue {}
    variable running {}
    variable outputs {}
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    set ::env(PDK) ihp-sg13g2
    set ::env(OMP_NUM_THREADS) 1
    dict for {deck names} $decks {
        foreach corner $names {
            lappend queue [list $deck $corner [prepare $work $deck $corner $sizes]]
        }
    }
    fill
    while {[dict size $running]} {
        vwait ::uskel::review::done
    }
    set found {}
    dict for {key run} $outputs {
        lassign $run output errors problem
        set what [string map {/ " at "} $key]
        if {$problem ne ""} {
            error "$what: $problem"
        }
        faults "$output\n$errors" $what
        dict set found $key [figures $output $what]
    }
    return $found
}

# ---- scripts and the sizing ---------------------------------------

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

proc uskel::review::heading {text} {
    return "$text\n[string repeat - [string length $text]]\n"
}

proc uskel::review::fixed {digits value} {
    return [format %.${digits}f $value]
}

# one value when both ends print alike
proc uskel::review::span {least most digits} {
    set low [fixed $digits $least]
    set high [fixed $digits $most]
    return [expr {$low eq $high ? $low : "$low to $high"}]
}

# NAME with %s for the temperature, at -40 C, 27 C and 120 C
proc uskel::review::three {found key name digits} {
    variable temperatures
    return [join [lmap celsius $temperatures {
        fixed $digits [figure $found $key [format $name $celsius]]
    }] " / "]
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

# tt_high as "tt 1.20 V"
proc uskel::review::corner_label {corner} {
    variable corners
    lassign [dict get $corners $corner] mos res vdd
    return "[string range $mos 4 end] $vdd V"
}

proc uskel::review::document {sizes records found sizing scripts} {
    set parts {}
    lappend parts ".. Generated by make review (tclsh doc/study/review/run.tcl). Do not edit.\n"
    lappend parts "Uskel review figures\n====================\n"
    lappend parts "The figures below come from the review decks in ``doc/study/review``,\
        run by ``make review`` on schematic netlists of the kit's models. The device sizes\
        are those of ``build/review/sizes.sp``, which ``doc/study/review/sizes.tcl``\
        writes from the drive-2 sizing records ``build/size/stack_200u_1.dict`` and\
        ``build/size/stack_200u_2.dict``. Each deck runs at tt (1.20 V, 27 C) and ss\
        (1.08 V, 120 C, res_wcs), and the DC decks also at -40 C and the other two\
        temperatures of each corner. ``limits.sp`` also runs at the fs and ff MOS\
        corners (1.20 V, res_typ) and at tt with 1.32 V. The AND2, latch, flip-flop\
        and MUX2 of the decks are schematic subcircuits of ``cells.sp`` at the\
        two-level record's sizes, whether or not the cell is drawn.\n"

    # ---- 1. sizing records
    lappend parts [heading "1. Sizing records"]
    set rows {}
    foreach {label key} {"Upper pair (um)" wpair "Upper pair fingers" pair_fingers
        "Lower pair (um)" wlower "Own tail (um)" wtail} {
        lappend rows [list $label {*}[lmap record $records {
            if {![dict exists $record $key]} {
                string cat -
            } elseif {$key eq "pair_fingers"} {
                dict get $record $key
            } else {
                fixed 2 [number [dict get $record $key] $key]
            }
        }]]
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
        lappend rows [list $label {*}[lmap record $records {record_figure $record $key $scale $digits $unit}]]
    }
    foreach {label key} {"Stack margin at ss, -40 C" stack_margin_ss_m40 "Stack margin at ss, 120 C" stack_margin_ss_120} {
        lappend rows [list $label {*}[lmap record $records {
            string cat [fixed 1 [expr {1e3 * [number [dict get $record $key] $key]}]] " mV"
        }]]
    }
    lappend rows [list "Rule that holds the pair" {*}[lmap record $records {
        regsub {(\w+)/(-?[0-9]+)} [dict get $record wpair_rule] {\1, \2 C}
    }]]
    lappend parts [table "The table below gives the worst of each figure of the two sizing records,\
        written by ``uskel::size iss 200e-6 swing 0.35 fanout 4 ltail 1.0`` with ``levels 1``\
        and ``levels 2``, over tt and ss at -40 C, 27 C and 120 C." \
        {Figure {One level} {Two levels}} $rows]

    # ---- 2. sizes
    lappend parts [heading "2. Sizes"]
    set rows {}
    foreach {label width count} {
        "Buffer switch pair (one-level record)" wb ngb
        "Upper pairs and M3 (two-level record)" wp ngp
        "Lower pairs (two-level record)" wl ngl
        "Shared tail" wt ngt
        "Reference of uskel_bias" wr ngr
        "Tail of the one-level record alone" wt1 ngt1
    } {
        lappend rows [list $label [fixed 2 [dict get $sizes $width]] [dict get $sizes $count]]
    }
    lappend rows [list "Load rppd length, 1.0 um wide" [fixed 2 [dict get $sizes rl]] -]
    lappend rows [list "Load rppd length for 400 mV" [fixed 2 [dict get $sizes rl40]] -]
    lappend parts [table "The table below lists the sizes that every deck uses." \
        {Device {Width or length (um)} Fingers} $rows]

    # ---- 3. pins and outputs
    lappend parts [heading "3. Pins and outputs"]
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
        lappend rows [list $label {*}[lmap corner {tt ss} {fixed 2 [figure $found pins/$corner cin_$pin]}]]
    }
    lappend parts [table "The table below gives the charge into each pin over the swing, divided by\
        the swing, as the mean of the rising and falling step, from ``pins.sp``." \
        {Pin {tt (fF)} {ss (fF)}} $rows]
    set rows {}
    foreach {cell label} {buffer "uskel_buf_2" and2 "AND2" and2_m3 "AND2 Y low through M3" dlat "Latch" mux2 "MUX2"} {
        lappend rows [list $label {*}[lmap corner {tt ss} {fixed 2 [figure $found selfcap/$corner c_$cell]}]]
    }
    lappend rows [list "Load resistance at the swing (ohm)" {*}[lmap corner {tt ss} {
        fixed 0 [figure $found selfcap/$corner r_load]
    }]]
    lappend parts [table "The table below gives the capacitance of an unloaded output, the mean\
        of its high and low state (the M3 row in its low state only), and the load\
        resistance at each corner's temperature, from ``selfcap.sp``." \
        {Output {tt (fF)} {ss (fF)}} $rows]

    # ---- 4. decoder path
    # The loads add pins.sp and selfcap.sp figures, so they are summed here.
    lappend parts [heading "4. Decoder path"]
    foreach {corner celsius} {ss 120 tt 27} {
        set wire 2.0
        set upper [figure $found pins/$corner cin_a]
        set rows {}
        foreach {label load cell stage} [list \
            "Test mux, A0 to b0" [expr {2 * $upper + 2 * $wire}] mux2 mux \
            "First level, b0 to b1 | b0" [expr {2 * $upper + 2 * $wire}] and2 first \
            "Second level, to t1" [expr {[figure $found pins/$corner cin_d] + $wire}] and2 second \
            "Latch, D to Q" [expr {[figure $found pins/$corner cin_u] + $wire}] dlat latch] {
            set total [expr {$load + [figure $found selfcap/$corner c_$cell]}]
            set estimate [expr {0.69 * [figure $found selfcap/$corner r_load] * $total * 1e-3}]
            lappend rows [list $label [fixed 1 $total] [fixed 1 $estimate] \
                [span [figure $found chain/$corner u_${stage}_least] [figure $found chain/$corner u_${stage}_most] 1]]
        }
        lappend parts [table "The table below is the b0 path at $corner, $celsius C with b0 and the\
            first-level nets on upper-pair pins (``chain.sp``, copies named upper). The load\
            adds the driven pins, 2 fF of wire per pin and the stage's own output, and the\
            estimate is 0.69 R_L C with R_L from section 3." \
            {Stage {Load (fF)} {0.69 R C (ps)} {Simulated (ps)}} $rows]
        set rows {}
        foreach {pins label} {
            u "b0 and first-level nets on upper-pair pins (the b0 path)"
            m "b0 on lower-pair pins at the first level (the b1 path)"
            l "b0 and first-level nets on lower-pair pins"
        } {
            lappend rows [list $label {*}[lmap stage {mux first path} {
                span [figure $found chain/$corner ${pins}_${stage}_least] [figure $found chain/$corner ${pins}_${stage}_most] 1
            }]]
        }
        lappend parts [table "The table below compares the pin choices at $corner, $celsius C. The path\
            runs from b0 to the latch output, over both edges and the OR and AND copies\
            (``chain.sp``)." \
            {Pins {Test mux (ps)} {First level (ps)} {b0 to latch Q (ps)}} $rows]
    }

    # ---- 5. fan-out
    lappend parts [heading "5. Buffer fan-out"]
    set rows {}
    foreach {load label} {4 "Fan-out 4, 2 fF per input" 1 "Fan-out 1, 2 fF"} {
        lappend rows [list $label {*}[lmap corner {tt ss} {
            string cat [fixed 1 [figure $found fanout/$corner fo${load}_1]] " / " \
                [fixed 1 [figure $found fanout/$corner fo${load}_2]]
        }]]
    }
    lappend parts [table "The table below gives the schematic uskel_buf_2 delay between differential\
        crossings, driven through a second buffer, for the rising and falling input\
        (``fanout.sp``)." \
        {Load {tt, 27 C (ps)} {ss, 120 C (ps)}} $rows]

    # ---- 6. margins
    lappend parts [heading "6. DC margins"]
    set rows {}
    foreach {name label digits} {
        buffer_%s "Buffer switch V_DS - V_DSAT (mV)" 1
        buffer_ideal_%s "The same on an ideal tail (mV)" 1
        buffer_wide_%s "Buffer switch at 400 mV (mV)" 1
        nominal_upper_%s "AND2 upper switch V_DS - V_DSAT (mV)" 1
        nominal_m3_%s "AND2 M3 V_DS - V_DSAT (mV)" 1
        wide_m3_%s "AND2 M3 at 400 mV (mV)" 1
        nominal_tail_%s "AND2 tail V_DS - V_DSAT (mV)" 1
        own_tail_%s "The same on the one-level tail (mV)" 1
        idle_m3_%s "AND2 idle M3 V_DS - V_DSAT (mV)" 0
        idle_share_%s "Its share of the tail (%)" 2
        nominal_spread_%s "AND2 tail-node range over vectors (mV)" 1
        bare_spread_%s "The same without M3 (mV)" 1
        swing_%s "AND2 least output swing (mV)" 1
        tail_error_%s "AND2 tail current error (%)" 2
    } {
        lappend rows [list $label {*}[lmap corner {tt ss} {three $found margin/$corner $name $digits}]]
    }
    set header {Figure {tt -40 / 27 / 120 C} {ss -40 / 27 / 120 C}}
    lappend parts [table "The table below gives the least of each figure over the input vectors, from\
        ``margin.sp``. A margin counts only on a device that carries at least half of\
        the tail, and the idle M3 is the one whose branch is off. The 400 mV rows keep\
        every device and lengthen the load to 2 kohm." \
        $header $rows]

    # ---- 7. fingers
    lappend parts [heading "7. Drawn fingers against one finger"]
    set rows {}
    foreach {name label digits} {
        gm "Switch gm at the crossing point (mS)" 3
        vdsat "Tail V_DSAT at iss, drain at 0.35 V (mV)" 1
        mirror "Tail current on the reference's VBN (uA)" 1
    } {
        foreach {form text} {d "drawn fingers" 1 "one finger"} {
            lappend rows [list "$label, $text" {*}[lmap corner {tt ss} {
                three $found fingers/$corner ${name}_${form}_%s $digits
            }]]
        }
    }
    foreach {name label} {
        gm_lost "Switch gm lost to the drawn fingers (%)"
        vdsat_excess "Tail V_DSAT, one finger over drawn (%)"
        mirror_excess "Tail current, one finger over drawn (%)"
    } {
        lappend rows [list $label {*}[lmap corner {tt ss} {three $found fingers/$corner ${name}_%s 1}]]
    }
    dict with sizes {
        set switch "[fixed 2 $wb] um in $ngb fingers"
        set tail "[fixed 2 $wt] um in $ngt fingers"
    }
    lappend parts [table "The table below compares each device at its drawn finger count with one finger\
        of the same width (``fingers.sp``). The switch is the buffer's, $switch, and\
        the tail the shared one, $tail." \
        $header $rows]

    # ---- 8. divide-by-two
    lappend parts [heading "8. Divide-by-two at 5 GHz"]
    set rows {}
    foreach {name label digits} {
        dc_swing "DC swing of a held latch (mV)" 1
        amplitude "Half the peak-to-peak output (mV)" 1
        fraction "Output against the DC swing (%)" 1
        crossings_least "Least output crossings in a clock period" 0
        crossings_most "Most output crossings in a clock period" 0
        lag_spread "Spread of the crossing lag (% of a period)" 1
    } {
        lappend rows [list $label {*}[lmap corner {tt ss} {fixed $digits [figure $found toggle/$corner $name]}]]
    }
    lappend parts [table "The table below gives the schematic flip-flop of ``toggle.sp``, connected as a\
        divide-by-two and clocked at 5 GHz with 10 ps edges, over clock periods 9 to 24." \
        {Figure {tt, 27 C} {ss, 120 C}} $rows]

    # ---- 9. sizing at 400 mV
    lappend parts [heading "9. Sizing at 400 mV"]
    lappend parts "``uskel::size iss 200e-6 swing 0.4 fanout 4 ltail 1.0 levels 1`` refuses the\
        record. The narrowest pair that meets the gain rule, [dict get $sizing pair] um in\
        [dict get $sizing fingers] fingers, keeps [dict get $sizing margin] mV of V_DS - V_DSAT\
        on the conducting switch at tt, 120 C, against 50 mV.\n"

    # ---- 10. scripts
    lappend parts [heading "10. Models and arithmetic"]
    set rows {}
    foreach {name label digits} {
        rail_rating_ma "Rating of a 1.44 um Metal1 rail at 120 C (mA)" 3
        side_current_50_ma "Current into a strap from one side, straps 50 um apart (mA)" 3
        pitch_current_um "Largest pitch on the current (um)" 1
        pitch_drop_um "Largest pitch on the 2 mV drop (um)" 1
        pitch_um "Strap pitch, whole sites (um)" 1
        drop_50_mv "Drop at 50 um (mV)" 2
        drop_pitch_mv "Drop at the strap pitch (mV)" 2
        strap_total_ma "Both sides into one strap (mA)" 3
        contact_ma "Rating of one contact cut at 120 C (mA)" 3
    } {
        set value [fixed $digits [figure $scripts straps $name]]
        if {$name eq "pitch_um"} {
            append value " ([fixed 0 [figure $scripts straps pitch_sites]] sites)"
        }
        lappend rows [list $label $value]
    }
    lappend parts [table "The table below is the strap arithmetic of ``straps.py`` for a shared rail\
        that carries 40 uA per um over both rows, with Metal1 at 0.18 ohm/sq and 60%\
        of the 105 C rating at 120 C." \
        {Quantity Value} $rows]

    set rows {}
    for {set index 0} {$index < [figure $scripts cuts groups]} {incr index} {
        lappend rows [list "[figure $scripts cuts group_${index}_height_um] um" \
            [figure $scripts cuts group_${index}_columns] \
            [span [figure $scripts cuts group_${index}_cuts_least] [figure $scripts cuts group_${index}_cuts_most] 0]]
    }
    lappend parts [table "The table below counts the contact cuts on the TAIL net of the built\
        uskel_buf_2 by diffusion column (``cuts.py build/gds/uskel_buf_2.gds TAIL``),\
        [figure $scripts cuts net_cuts] in all. The rppd heads hold\
        [span [figure $scripts cuts head_cuts_least] [figure $scripts cuts head_cuts_most] 0] cuts each." \
        {{Column height} Columns {Cuts each}} $rows]

    set rows {}
    foreach {net label} {y Y y_n Y_N} {
        lappend rows [list $label [fixed 2 [figure $scripts wiring ${net}_ff]] [fixed 2 [figure $scripts wiring ${net}_tail_ff]]]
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
        wirings and ends with \"[lindex [split [string trim [dict get $scripts lfsr]] \n] end]\".\n"

    # ---- 11. corner limits and driven inputs
    lappend parts [heading "11. AND2 at the corner limits and on driven inputs"]
    set columns {tt fs ff tt_high}
    set rows {}
    foreach {name label digits} {
        ideal_upper_%s "Upper switch V_DS - V_DSAT (mV)" 1
        ideal_m3_%s "M3 V_DS - V_DSAT (mV)" 1
        ideal_share_%s "Lower off share (%)" 2
        ideal_drop_%s "Lower on V_DS (mV)" 1
    } {
        lappend rows [list $label {*}[lmap corner $columns {three $found limits/$corner $name $digits}]]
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
    foreach {name label digits} {
        driver_00_%s "Driver 00, Y_N below VDD (mV)" 1
        driver_01_%s "Driver 01, Y_N below VDD (mV)" 1
        driver_10_%s "Driver 10, Y_N below VDD (mV)" 1
        driver_11_%s "Driver 11, Y below VDD (mV)" 1
        driven_share_%s "Lower off share, A driven (%)" 2
        ideal_share_%s "Lower off share, A ideal (%)" 2
    } {
        lappend rows [list $label {*}[lmap corner $columns {three $found limits/$corner $name $digits}]]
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
    set usage "usage: tclsh doc/study/review/run.tcl ?-records DIR? ?-work DIR? ?-out FILE? ?-gds FILE? ?-netlist FILE? ?-python EXE?"
    set options [dict create \
        -records [file join $root build size] \
        -work    [file join $root build review] \
        -out     [file join $root doc review_figures.rst] \
        -gds     [file join $root build gds uskel_buf_2.gds] \
        -netlist [file join $root build extracted uskel_buf_2.spice] \
        -python  python3]
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        dict set options -python $::env(PYTHON_EXE)
    }
    if {[llength $arguments] % 2} {
        error $usage
    }
    foreach {option value} $arguments {
        if {![dict exists $options $option]} {
            error $usage
        }
        dict set options $option $value
    }
    set folder [dict get $options -records]
    set work [file normalize [dict get $options -work]]
    set out [dict get $options -out]
    set gds [dict get $options -gds]
    set netlist [dict get $options -netlist]
    set python [dict get $options -python]
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    foreach path [list $gds $netlist] {
        if {![file isfile $path]} {
            error "$path is missing; run make first"
        }
    }

    # sizes
    set sources [list [file join $folder stack_200u_1.dict] [file join $folder stack_200u_2.dict]]
    set records [list [read_record [lindex $sources 0] 1] [read_record [lindex $sources 1] 2]]
    set sizes [sizes {*}$records]
    set sizes_text [sizes_text $sizes [lmap source $sources {string map [list $root/ ""] $source}]]
    file mkdir $work
    write_file [file join $work sizes.sp] $sizes_text

    # scripts and the sizing, one process at a time
    set scripts [dict create \
        straps [figures [script $python straps.py {}] straps.py] \
        cuts [figures [script $python cuts.py [list $gds TAIL]] cuts.py] \
        wiring [figures [script $python wiring.py [list $netlist]] wiring.py] \
        divider [script $python divider.py {}] \
        lfsr [script $python lfsr.py {}]]
    puts "review: scripts done"
    set sizing [sizing_at_400]
    puts "review: sizing at 400 mV refused as expected"

    # decks, two at a time
    set found [run_decks $work $sizes_text]
    puts "review: decks done"

    set text [document $sizes $records $found $sizing $scripts]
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
