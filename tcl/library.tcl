# ------------------------------------------------------------------
#  library.tcl  Cell table of the Uskel library
# ------------------------------------------------------------------

# Run from the project root to write the Make include:
#   tclsh tcl/library.tcl make > build/cells.mk

namespace eval uskel::library {

    # ---- signal levels and sizing parameters ------------------------

    variable swing   0.35
    variable iref    50e-6
    variable fanout  4
    variable ltail   1.0

    # ---- cells ------------------------------------------------------

    # procedure   drawing and circuit procedure
    # placement   row (placed from the netlist) or special
    # kind        logic, bias or filler
    # tail        tail current, A
    # levels      series pair levels of a logic cell
    # feeds       tail current of the cells a bias cell serves, A
    # sites       filler width in sites
    # latch       state variables, enable and data pin of a latch
    # pins        name, direction, role and Liberty function, in port order
    # roles       signal, bias (logic VBN), reference (IREF), rail (filler
    #             VBN), power, ground
    variable cells {
        uskel_bias {
            procedure  uskel_bias
            placement  special
            kind       bias
            tail       50e-6
            feeds      200e-6
            pins {
                {IREF  input   reference  ""}
                {VBN   output  bias       ""}
                {VDD   inout   power      ""}
                {VSS   inout   ground     ""}
            }
        }
        uskel_buf_2 {
            procedure  uskel_buf_2
            placement  row
            kind       logic
            tail       200e-6
            levels     1
            pins {
                {A     input   signal     ""}
                {A_N   input   signal     ""}
                {Y     output  signal     A}
                {Y_N   output  signal     !A}
                {VBN   input   bias       ""}
                {VDD   inout   power      ""}
                {VSS   inout   ground     ""}
            }
        }
        uskel_and2_2 {
            procedure  uskel_and2_2
            placement  row
            kind       logic
            tail       200e-6
            levels     2
            pins {
                {A     input   signal     ""}
                {A_N   input   signal     ""}
                {B     input   signal     ""}
                {B_N   input   signal     ""}
                {Y     output  signal     "A&B"}
                {Y_N   output  signal     "!(A&B)"}
                {VBN   input   bias       ""}
                {VDD   inout   power      ""}
                {VSS   inout   ground     ""}
            }
        }
        uskel_or2_2 {
            procedure  uskel_or2_2
            placement  row
            kind       logic
            tail       200e-6
            levels     2
            pins {
                {A     input   signal     ""}
                {A_N   input   signal     ""}
                {B     input   signal     ""}
                {B_N   input   signal     ""}
                {Y     output  signal     "A|B"}
                {Y_N   output  signal     "!(A|B)"}
                {VBN   input   bias       ""}
                {VDD   inout   power      ""}
                {VSS   inout   ground     ""}
            }
        }
        uskel_dlat_2 {
            procedure  uskel_dlat_2
            placement  row
            kind       logic
            tail       200e-6
            levels     2
            latch      {IQ IQN enable CLK data_in D}
            pins {
                {D     input   signal     ""}
                {D_N   input   signal     ""}
                {CLK   input   signal     ""}
                {CLK_N input   signal     ""}
                {Q     output  signal     IQ}
                {Q_N   output  signal     IQN}
                {VBN   input   bias       ""}
                {VDD   inout   power      ""}
                {VSS   inout   ground     ""}
            }
        }
        uskel_fill_1 {
            procedure  filler
            placement  special
            kind       filler
            tail       0
            sites      1
            pins {
                {VBN   input   rail       ""}
                {VDD   inout   power      ""}
                {VSS   inout   ground     ""}
            }
        }
        uskel_fill_2 {
            procedure  filler
            placement  special
            kind       filler
            tail       0
            sites      2
            pins {
                {VBN   input   rail       ""}
                {VDD   inout   power      ""}
                {VSS   inout   ground     ""}
            }
        }
        uskel_fill_4 {
            procedure  filler
            placement  special
            kind       filler
            tail       0
            sites      4
            pins {
                {VBN   input   rail       ""}
                {VDD   inout   power      ""}
                {VSS   inout   ground     ""}
            }
        }
    }

    variable required {procedure placement kind tail pins}
}

# ---- lookups ------------------------------------------------------

proc uskel::library::cell_names {} {
    variable cells
    return [dict keys $cells]
}

proc uskel::library::cell {name} {
    variable cells
    variable required
    if {![dict exists $cells $name]} {
        error "unknown cell '$name'"
    }
    set entry [dict get $cells $name]
    foreach key $required {
        if {![dict exists $entry $key]} {
            error "cell table: $name has no '$key'"
        }
    }
    return $entry
}

proc uskel::library::field {name key} {
    set entry [cell $name]
    if {![dict exists $entry $key]} {
        error "cell table: $name has no '$key'"
    }
    return [dict get $entry $key]
}

proc uskel::library::port_names {name} {
    set names {}
    foreach pin [field $name pins] {
        lappend names [lindex $pin 0]
    }
    return $names
}

# cells with a sizing record
proc uskel::library::sized_cells {} {
    set sized {}
    foreach name [cell_names] {
        if {[field $name kind] in {logic bias}} {
            lappend sized $name
        }
    }
    return $sized
}

# ---- sizing stacks ------------------------------------------------

# Every cell of one tail current shares one uskel_bias, so its tail is
# the wider of the one-level and two-level stacks of that current.
proc uskel::library::stacks_of {name} {
    switch -- [field $name kind] {
        logic {
            set iss [field $name tail]
            set levels [field $name levels]
        }
        bias {
            set iss [field $name feeds]
            set levels 1
        }
        default {
            error "$name is not sized"
        }
    }
    if {$levels ni {1 2}} {
        error "cell table: $name has levels '$levels'"
    }
    return [list [stack_name $iss $levels] [stack_name $iss [expr {3 - $levels}]]]
}

proc uskel::library::stack_name {iss levels} {
    if {![string is double -strict $iss] || $iss <= 0} {
        error "tail current '$iss' is not a positive number"
    }
    set microamps [expr {round($iss * 1e6)}]
    if {abs($microamps - $iss * 1e6) > 1e-6} {
        error "tail current $iss A is not a whole number of uA"
    }
    return stack_${microamps}u_$levels
}

# uskel::size parameters of a stack
proc uskel::library::stack_parameters {stack} {
    variable swing
    variable fanout
    variable ltail
    if {![regexp {^stack_([0-9]+)u_([12])$} $stack -> microamps levels]} {
        error "'$stack' is no stack name (stack_<uA>u_<levels>)"
    }
    return [list iss ${microamps}e-6 swing $swing fanout $fanout \
                ltail $ltail levels $levels]
}

proc uskel::library::all_stacks {} {
    set stacks {}
    foreach name [sized_cells] {
        foreach stack [stacks_of $name] {
            if {$stack ni $stacks} {
                lappend stacks $stack
            }
        }
    }
    return $stacks
}

# ---- files ------------------------------------------------------

# Written under a temporary name and renamed, so that a failed run
# leaves no partial file that make takes as up to date.
proc uskel::library::write_file {path text} {
    file mkdir [file dirname $path]
    set partial $path.partial
    set channel [open $partial w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $partial $path
}

# ---- Make include -------------------------------------------------

proc uskel::library::make_text {} {
    set contacts {}
    set netlists {}
    foreach name [sized_cells] {
        lappend contacts "--iss $name=[field $name tail]"
        lappend netlists build/extracted/$name.spice
    }
    set lines [list \
        "# Written by tclsh tcl/library.tcl make from the cell table in tcl/library.tcl." \
        "" \
        "CELLS    := [cell_names]" \
        "SIZED    := [sized_cells]" \
        "STACKS   := [all_stacks]" \
        "NETLISTS := $netlists" \
        "CONTACTS := [join $contacts]" \
        "RECORDS  := [lmap name [sized_cells] {string cat build/size/$name.dict}]" \
        ""]
    foreach name [sized_cells] {
        set inputs [lmap stack [stacks_of $name] {string cat build/size/$stack.dict}]
        lappend lines "build/size/$name.dict: $inputs"
    }
    return "[join $lines \n]\n"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argv ne "make"} {
        puts stderr "usage: tclsh tcl/library.tcl make"
        exit 2
    }
    if {[catch {puts -nonewline [uskel::library::make_text]} message]} {
        puts stderr "library.tcl: $message"
        exit 1
    }
}
