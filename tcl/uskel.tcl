# ------------------------------------------------------------------
#  uskel.tcl  Loads the Uskel cell generator package
# ------------------------------------------------------------------

namespace eval uskel {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

foreach part {template library size circuit record views} {
    source [file join $uskel::root tcl $part.tcl]
}

# layout parts, Magic only
if {[info commands ::magic::gencell] ne ""} {
    source [file join $uskel::root tcl draw.tcl]
    foreach part [lsort [glob -directory [file join $uskel::root tcl cells] *.tcl]] {
        source $part
    }
}

package provide uskel 0.1
