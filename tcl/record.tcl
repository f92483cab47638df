# ------------------------------------------------------------------
#  record.tcl  Sizing records of the Uskel cells
# ------------------------------------------------------------------

# Run from the project root:
#   tclsh tcl/record.tcl stack STACK OUT.dict
#   tclsh tcl/record.tcl cell CELL OUT.dict

namespace eval uskel {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
foreach part {library circuit sizing} {
    if {[info commands ::uskel::${part}::*] eq ""} {
        source [file join $uskel::root tcl [string map {sizing size} $part].tcl]
    }
}

namespace eval uskel::record {}

# ---- file format --------------------------------------------------

# one key and value per line
proc uskel::record::text {record command} {
    if {[catch {dict size $record}] || [dict size $record] == 0} {
        error "a sizing record must be a non-empty dict"
    }
    set lines [list "# Written by $command" "# Sizing record, a Tcl dict."]
    dict for {key value} $record {
        lappend lines [list $key $value]
    }
    return "[join $lines \n]\n"
}

proc uskel::record::write {path record command} {
    uskel::library::write_file $path [text $record $command]
}

proc uskel::record::read {path} {
    if {![file isfile $path]} {
        error "sizing record $path is missing"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set record {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} count] || $count != 2} {
            error "$path:$number: not a key and one value: '$line'"
        }
        lassign $line key value
        if {[dict exists $record $key]} {
            error "$path:$number: '$key' appears twice"
        }
        dict set record $key $value
    }
    if {[dict size $record] == 0} {
        error "sizing record $path holds no entry"
    }
    return $record
}

# Numbers are checked by pattern, because Tcl's own test passes nan,
# inf and 0x10.
proc uskel::record::require {record keys path} {
    set pattern {^([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$}
    foreach key $keys {
        if {![dict exists $record $key]} {
            error "sizing record $path has no '$key'"
        }
        set value [dict get $record $key]
        if {![regexp $pattern $value] || $value <= 0} {
            error "sizing record $path: '$key' is not a positive number: '$value'"
        }
    }
    return $record
}

# ---- sizing steps -------------------------------------------------

proc uskel::record::stack {stack out command} {
    set record [uskel::size {*}[uskel::library::stack_parameters $stack]]
    write $out $record $command
}

# own stack, shared tail
proc uskel::record::cell {name out command} {
    set folder [file dirname $out]
    lassign [uskel::library::stacks_of $name] own other
    set keys {iss swing levels wtail ltail wref lref iref wpair lpair rppd_w rppd_l}
    set own_record [require [read [file join $folder $own.dict]] $keys $own]
    set other_record [require [read [file join $folder $other.dict]] $keys $other]
    set record [uskel::circuit::shared_tail $own_record $other_record]
    write $out [dict merge [dict create cell $name stack $own] $record] $command
}

proc uskel::record::main {arguments} {
    if {[llength $arguments] != 3 || [lindex $arguments 0] ni {stack cell}} {
        error "usage: tclsh tcl/record.tcl stack|cell NAME OUT.dict"
    }
    lassign $arguments step name out
    set command [join [concat tclsh tcl/record.tcl $arguments]]
    $step $name $out $command
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {uskel::record::main $argv} message]} {
        puts stderr "record.tcl: $message"
        exit 1
    }
}
