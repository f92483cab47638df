# ------------------------------------------------------------------
#  verilog.tcl  Behavioural Verilog writer for the Uskel cells
# ------------------------------------------------------------------

# Run from the project root:
#   tclsh char/verilog.tcl ?OUT_DIR?

source [file join [file dirname [file normalize [info script]]] cells.tcl]

namespace eval uskel::verilog {}

# Liberty function as Verilog. states maps a latch state name to its
# Verilog term.
proc uskel::verilog::expression {function ports {states {}}} {
    if {![regexp {^[A-Za-z0-9_!&|^() ]+$} $function]} {
        error "function '$function' holds operators this writer does not translate"
    }
    set text ""
    foreach {token} [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[^A-Za-z_]+} $function] {
        if {![regexp {^[A-Za-z_]} $token]} {
            append text [string map {! ~} $token]
        } elseif {[dict exists $states $token]} {
            append text [dict get $states $token]
        } elseif {$token in $ports} {
            append text $token
        } else {
            error "function '$function' names '$token', which is no port"
        }
    }
    return $text
}

# A latch's state register, named after its first state, and the
# Verilog terms of both states
proc uskel::verilog::latch_terms {cell latch ports} {
    set register [string tolower [dict get $latch state]]
    if {$register in $ports} {
        error "$cell: latch register '$register' is also a port"
    }
    return [dict create register $register \
        states [dict create [dict get $latch state] $register [dict get $latch state_n] "~$register"]]
}

proc uskel::verilog::module_text {cell command} {
    set pins [uskel::char::pins $cell]
    set ports [uskel::char::port_names $cell]
    set signals {}
    set supplies {}
    foreach pin $pins {
        if {[lindex $pin 2] in {power ground}} {
            lappend supplies [lindex $pin 0]
        } else {
            lappend signals [lindex $pin 0]
        }
    }
    if {[llength $signals] == 0} {
        error "$cell has no signal port"
    }

    set width 0
    foreach name $ports {
        set width [expr {max($width, [string length $name])}]
    }

    # header and port list
    set lines [list \
        "// Written by $command from the cell table in tcl/library.tcl." \
        "// Behaviour only: delays come with characterisation." \
        "" \
        "`timescale 1ns/10ps" \
        "`celldefine" \
        "module $cell ("]
    set body [lrange $signals 0 end-1]
    foreach name $body {
        lappend lines "    $name,"
    }
    lappend lines "    [lindex $signals end]"
    if {[llength $supplies]} {
        lappend lines "`ifdef USE_POWER_PINS"
        foreach name $supplies {
            lappend lines "    , $name"
        }
        lappend lines "`endif"
    }
    lappend lines ");"

    # declarations
    lappend lines ""
    foreach pin $pins {
        lassign $pin name direction role
        if {$role in {power ground}} {
            continue
        }
        lappend lines [format "    %-6s %s;" $direction $name]
    }
    if {[llength $supplies]} {
        lappend lines "`ifdef USE_POWER_PINS"
        foreach name $supplies {
            lappend lines [format "    %-6s %s;" inout $name]
        }
        lappend lines "`endif"
    }

    # latch state
    uskel::char::check_functions $cell
    set latch [uskel::char::latch $cell]
    set states {}
    if {[dict size $latch]} {
        set terms [latch_terms $cell $latch $ports]
        set register [dict get $terms register]
        set states [dict get $terms states]
        set enable [dict get $latch enable]
        set data_in [dict get $latch data_in]
        lappend lines \
            "" \
            "    reg $register;" \
            "" \
            "    always @($enable or $data_in)" \
            "        if ($enable)" \
            "            $register <= $data_in;"
    }

    # output functions
    set assigns {}
    foreach pin $pins {
        lassign $pin name direction role function
        if {$direction eq "output" && $function ne ""} {
            lappend assigns [format "    assign %-*s = %s;" $width $name [expression $function $ports $states]]
        }
    }
    if {[llength $assigns]} {
        lappend lines "" {*}$assigns
    }

    lappend lines "endmodule" "`endcelldefine" ""
    return [join $lines \n]
}

# ---- command line -------------------------------------------------

proc uskel::verilog::main {arguments} {
    if {[llength $arguments] > 1} {
        error "usage: tclsh char/verilog.tcl ?OUT_DIR?"
    }
    set folder [file join build verilog]
    if {[llength $arguments] == 1} {
        set folder [lindex $arguments 0]
    }
    set command [join [concat tclsh char/verilog.tcl $arguments]]

    set texts {}
    foreach cell [uskel::char::cell_names] {
        dict set texts $cell [module_text $cell $command]
    }
    dict for {cell text} $texts {
        uskel::char::write_file [file join $folder $cell.v] $text
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {uskel::verilog::main $argv} message]} {
        puts stderr "verilog.tcl: $message"
        exit 1
    }
}
