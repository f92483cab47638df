# ------------------------------------------------------------------
#  cells_table.tcl  Datasheet cell table from the built rows
# ------------------------------------------------------------------

# Run from the project root: tclsh doc/cells_table.tcl build/datasheet

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh doc/cells_table.tcl ROW_DIR"
    exit 2
}
set rows [lsort [glob -nocomplain -directory [lindex $argv 0] *.row]]
if {[llength $rows] == 0} {
    puts stderr "cells_table.tcl: no .row files in [lindex $argv 0]"
    exit 1
}

# rows
set header {Cell {Width (um)} {Height (um)} {Area (um2)} {Current (uA)} {R_L at tt, 27 C (ohm)}}
set table [list $header]
foreach path $rows {
    set channel [open $path r]
    set fields [split [string trim [read $channel]] \t]
    close $channel
    if {[llength $fields] != 6} {
        puts stderr "cells_table.tcl: $path does not hold six fields"
        exit 1
    }
    lappend table $fields
}

# column widths
set widths {}
foreach column [lindex $table 0] { lappend widths 0 }
foreach row $table {
    set index 0
    foreach field $row {
        lset widths $index [expr {max([lindex $widths $index], [string length $field])}]
        incr index
    }
}

# rule and row lines
proc rule {widths} {
    set parts {}
    foreach width $widths { lappend parts [string repeat = $width] }
    return [join $parts "  "]
}

proc line {widths row} {
    set parts {}
    foreach width $widths field $row { lappend parts [format %-${width}s $field] }
    return [string trimright [join $parts "  "]]
}

# table
puts ".. Written by tclsh doc/cells_table.tcl build/datasheet from the built cells."
puts ""
puts [rule $widths]
puts [line $widths [lindex $table 0]]
puts [rule $widths]
foreach row [lrange $table 1 end] { puts [line $widths $row] }
puts [rule $widths]
