# ------------------------------------------------------------------
#  sizing_table.tcl  Datasheet sizing table from a sizing record
# ------------------------------------------------------------------

# Run from the project root:
#   tclsh doc/sizing_table.tcl CELL RECORD.dict > build/datasheet/sizing.rst

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {template library circuit record views} {
    source [file join $root tcl $part.tcl]
}

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh doc/sizing_table.tcl CELL RECORD.dict"
    exit 2
}
lassign $argv cell path
if {[catch {
    set record [uskel::record::read $path]
    set circuit [uskel::circuit::[uskel::library::field $cell procedure] $record]
    puts -nonewline [uskel::views::sizing_table $circuit "tclsh doc/sizing_table.tcl $cell $path"]
} message]} {
    puts stderr "sizing_table.tcl: $message"
    exit 1
}
