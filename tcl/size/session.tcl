# ------------------------------------------------------------------
#  session.tcl  One interactive ngspice session over a pipe
# ------------------------------------------------------------------

namespace eval uskel::sizing {
    # Counts that end a run: ngspice's own iteration limits (its
    # defaults), accepted time points of a transient, lines read before
    # an end marker and lines read after quit.
    variable iterations    {itl1 100 itl2 50 itl4 10}
    variable step_limit    10000
    variable line_limit    20000
    variable quit_reads    50

    variable counter       0
}

# PATH is searched on every call, so a changed PATH takes effect.
proc uskel::sizing::find_ngspice {} {
    if {![info exists ::env(PATH)]} {
        error "uskel::size: ngspice not found: PATH is not set"
    }
    foreach dir [split $::env(PATH) :] {
        if {$dir eq ""} { set dir . }
        set exe [file join $dir ngspice]
        if {[file isfile $exe] && [file executable $exe]} {
            return $exe
        }
    }
    error "uskel::size: ngspice not found on PATH ($::env(PATH))"
}

proc uskel::sizing::session_open {} {
    variable counter
    set exe [find_ngspice]
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "uskel::size: PDK_ROOT is not set"
    }
    set init [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file readable $init]} {
        error "uskel::size: cannot read the kit's $init"
    }

    # private folder
    set base /tmp
    if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]
            && [file writable $::env(TMPDIR)]} {
        set base $::env(TMPDIR)
    }
    while 1 {
        set dir [file join $base \
            uskel_size_[pid]_[::tcl::clock::microseconds]_[incr counter]]
        if {![file exists $dir]} break
    }
    file mkdir $dir
    set session [dict create dir $dir chan "" seq 0 cur "" loaded {}]

    try {
        # kit start-up file, one thread
        set init_channel [open $init r]
        set text [read $init_channel]
        close $init_channel
        set copy_channel [open [file join $dir .spiceinit] w]
        puts -nonewline $copy_channel $text
        puts $copy_channel "\nset num_threads=1"
        close $copy_channel

        # The kit's .spiceinit reads PDK, so it is set while ngspice
        # starts and restored afterwards.
        set had_pdk [info exists ::env(PDK)]
        if {$had_pdk} { set old_pdk $::env(PDK) }
        set ::env(PDK) ihp-sg13g2
        set here [pwd]
        cd $dir
        try {
            set chan [open |[list $exe -p 2>@1] r+]
        } finally {
            cd $here
            if {$had_pdk} { set ::env(PDK) $old_pdk } else { unset ::env(PDK) }
        }
        fconfigure $chan -buffering line -translation lf
        dict set session chan $chan
    } on error {message options} {
        catch {file delete -force $dir}
        return -options $options $message
    }
    return $session
}

# The reads after quit are counted, so an ngspice that goes on talking
# is ended by its process id.
proc uskel::sizing::session_close {session} {
    variable quit_reads
    set chan [dict get $session chan]
    set message ""
    if {$chan ne ""} {
        set pids [pid $chan]
        catch {
            puts $chan "set noaskquit"
            puts $chan "quit"
            flush $chan
        }
        set reads 0
        while {![catch {gets $chan line} length] && $length >= 0} {
            if {[incr reads] > $quit_reads} {
                set message "uskel::size: ngspice printed more than $quit_reads lines\
                    after quit (quit_reads) and was ended"
                foreach id $pids { catch {exec kill $id} }
                break
            }
        }
        catch {close $chan}
    }
    catch {file delete -force [dict get $session dir]}
    if {$message ne ""} {
        error $message
    }
}

# iteration limits as an option line
proc uskel::sizing::limit_options {} {
    variable iterations
    return [join [lmap {name count} $iterations {string cat $name = $count}]]
}

# One exchange with ngspice. Reads block, because ngspice ends every
# command, and the lines before the end marker are counted.
proc uskel::sizing::send {commands} {
    variable session
    variable line_limit
    variable step_limit
    variable iterations
    set chan [dict get $session chan]
    dict incr session seq
    set sequence [dict get $session seq]
    set mark "@@uskel_end_$sequence"
    if {[catch {
        foreach command $commands {
            puts $chan $command
        }
        puts $chan "echo $mark"
        flush $chan
    } message]} {
        error "uskel::size: ngspice ended unexpectedly (cannot write to it: $message)"
    }

    # output up to the echoed mark, prompts dropped
    set out {}
    set count 0
    while 1 {
        if {[catch {gets $chan line} length] || $length < 0} {
            error "uskel::size: ngspice ended after $count lines, before the end marker\
                (line_limit $line_limit), for: [join $commands {; }]"
        }
        if {$line eq $mark || [regexp "^ngspice \\d+ -> $mark\$" $line]} {
            break
        }
        if {[incr count] > $line_limit} {
            error "uskel::size: ngspice printed more than $line_limit lines (line_limit)\
                without the end marker, for: [join $commands {; }]"
        }
        if {[regexp {^ngspice \d+ -> } $line]} {
            continue
        }
        lappend out $line
    }

    # ngspice goes on after most errors, so its messages are caught here.
    foreach line $out {
        if {[regexp -nocase {condition met: stop} $line]} {
            error "uskel::size: the transient needs more than $step_limit time points (step_limit)\
                for: [join $commands {; }]"
        }
        if {[regexp -nocase {iteration limit|no convergence|timestep too small} $line]} {
            set limits [join [lmap {name count} $iterations {string cat "$name $count"}] ", "]
            error "uskel::size: ngspice reached its iteration limits ($limits):\
                \"[string trim $line]\" for: [join $commands {; }]"
        }
        if {[regexp -nocase {error|abort|not available|too small|cannot|can't|not found|unknown} $line]} {
            error "uskel::size: ngspice reported \"[string trim $line]\" for: [join $commands {; }]"
        }
    }
    return $out
}

# "name = value" lines
proc uskel::sizing::parse_values {lines names} {
    set found {}
    foreach line $lines {
        if {[regexp {^\s*([^\s=]+)\s*=\s*(\S+)} $line -> name value]} {
            dict set found [string tolower $name] $value
        }
    }
    set result {}
    foreach name $names {
        set key [string tolower $name]
        if {![dict exists $found $key]} {
            error "uskel::size: ngspice output has no value for $name"
        }
        set value [dict get $found $key]
        if {![string is double -strict $value] || $value != $value || abs($value) > 1e30} {
            error "uskel::size: cannot parse ngspice value \"$value\" for $name"
        }
        dict set result $name $value
    }
    return $result
}

proc uskel::sizing::load_deck {name text} {
    variable session
    set file [file join [dict get $session dir] $name.cir]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
    set out [send [list "source $file"]]
    if {[lsearch -glob $out "*Circuit: * uskel_size*"] < 0} {
        error "uskel::size: ngspice did not load $name.cir: [join $out { | }]"
    }
    dict lappend session loaded $name
    dict set session cur $name
}

# ngspice numbers the newest circuit 1, so a bench loaded before N
# others is number N + 1.
proc uskel::sizing::batch {name commands} {
    variable session
    set switching [expr {[dict get $session cur] ne $name}]
    if {$switching} {
        set loaded [dict get $session loaded]
        set position [lsearch -exact $loaded $name]
        if {$position < 0} {
            error "uskel::size: no $name bench is loaded"
        }
        set commands [linsert $commands 0 "setcirc [expr {[llength $loaded] - $position}]"]
    }
    set out [send $commands]
    if {$switching} {
        if {[lsearch -glob $out "*uskel_size $name"] < 0} {
            error "uskel::size: ngspice did not switch to the $name bench: [join $out { | }]"
        }
        dict set session cur $name
    }
    return $out
}
