# ------------------------------------------------------------------
#  fill.tcl  Layout of the fillers uskel_fill_1, _2 and _4
# ------------------------------------------------------------------

namespace eval uskel::cells {
    namespace path {::uskel::draw ::uskel::template}
}

proc uskel::cells::filler {circuit sites} {
    set width [expr {$sites * $uskel::template::site_width}]
    uskel::draw::rails $width
    uskel::draw::substrate_ties $width
    uskel::draw::supply_ports $width 1
    uskel::draw::boundary $width
    return $width
}

proc uskel::cells::uskel_fill_1 {circuit} { return [filler $circuit 1] }
proc uskel::cells::uskel_fill_2 {circuit} { return [filler $circuit 2] }
proc uskel::cells::uskel_fill_4 {circuit} { return [filler $circuit 4] }
