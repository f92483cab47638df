# ------------------------------------------------------------------
#  build.tcl  Draws the Uskel cells and writes their views
# ------------------------------------------------------------------

# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc tcl/build.tcl
# USKEL_CELLS names the cells to build (default: all).

set root [pwd]
source [file join $root tcl uskel.tcl]

set command "tcl/build.tcl"
set all_cells {uskel_bias uskel_buf_2 uskel_fill_1 uskel_fill_2 uskel_fill_4}
set cells $all_cells
if {[info exists env(USKEL_CELLS)] && $env(USKEL_CELLS) ne ""} {
    set cells $env(USKEL_CELLS)
}

# ---- sizing records -----------------------------------------------

# One uskel_bias feeds every cell of a block, so all drive-2 tails are
# copies of one reference, sized on both stacks.
proc drive_record {iss levels} {
    global drive_records
    set key $iss/$levels
    if {![info exists drive_records($key)]} {
        set own [uskel::size iss $iss swing 0.35 fanout 4 ltail 1.0 levels $levels]
        set other [uskel::size iss $iss swing 0.35 fanout 4 ltail 1.0 levels [expr {3 - $levels}]]
        set drive_records($key) [uskel::circuit::shared_tail $own $other]
    }
    return $drive_records($key)
}

proc record_for {cell} {
    switch -glob -- $cell {
        uskel_buf_2  { return [drive_record 200e-6 1] }
        uskel_bias   { return [drive_record 200e-6 1] }
        uskel_fill_* { return {} }
        default      { error "no sizing rule for $cell" }
    }
}

proc circuit_for {cell record} {
    if {[regexp {^uskel_fill_(\d+)$} $cell -> sites]} {
        return [uskel::circuit::filler $sites]
    }
    return [uskel::circuit::$cell $record]
}

# ---- build --------------------------------------------------------

set build [file join $root build]
foreach folder {mag gds cdl lef datasheet} {
    file mkdir [file join $build $folder]
}
uskel::views::write_text [file join $build lef uskel_site.lef] [uskel::views::site_lef $command]

cd [file join $build mag]
set status 0
foreach cell $cells {
    if {[catch {
        set record [record_for $cell]
        set circuit [circuit_for $cell $record]

        # start from an empty cell: a stale .mag would keep its instances
        file delete -force $cell.mag
        load $cell -silent
        units microns
        set width [uskel::cells::$cell $circuit]
        select clear
        save $cell
        writeall force

        gds write [file join $build gds $cell.magic.gds]
        lef write [file join $build lef $cell.lef] -hide
        uskel::views::stamp_lef [file join $build lef $cell.lef] $command
        uskel::views::write_cdl $circuit [file join $build cdl $cell.cdl] $command
        uskel::views::write_text [file join $build datasheet $cell.row] \
            "[join [uskel::views::datasheet_row $circuit $width] \t]\n"
        if {$cell eq "uskel_buf_2"} {
            uskel::views::write_text [file join $build datasheet sizing.rst] \
                [uskel::views::sizing_table $circuit $command]
        }
        puts "built $cell ([format %.2f $width] um)"
    } message]} {
        puts stderr "build.tcl: $cell failed: $message"
        set status 1
    }
}

if {$status} {
    exit 1
}
quit -noprompt
