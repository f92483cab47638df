# ------------------------------------------------------------------
#  bench.tcl  Sizing benches and their figures
# ------------------------------------------------------------------

namespace eval uskel::sizing {
    # sg13_lv_nmos junction geometry, um
    variable z1            0.34
    variable z2            0.38

    # half span of the gain sweep, V
    variable gain_step     2e-3
}

# ---- deck lines ---------------------------------------------------

proc uskel::sizing::um {x} {
    return [format %.3fu $x]
}

proc uskel::sizing::nmos {name d g s w l {ng 1}} {
    return "$name $d $g $s 0 sg13_lv_nmos w=[um $w] l=[um $l] ng=$ng"
}

proc uskel::sizing::probe {device quantity} {
    return "@n.[string tolower $device].nsg13_lv_nmos\[$quantity\]"
}

# ---- input vectors ------------------------------------------------

# {tag A B} of each input vector; a one-level stack has B = 1 only
proc uskel::sizing::vectors {levels} {
    if {$levels == 1} {
        return {{a 1 1}}
    }
    return {{a 1 1} {b 1 0} {c 0 1} {d 0 0}}
}

# Nodes of one vector. The upper pair sits on the tail in a one-level
# stack, so its source node is the tail node.
proc uskel::sizing::vector_nodes {levels tag} {
    set nodes [dict create p ${tag}outp n ${tag}outn u ${tag}u s2 ${tag}s2 tail ${tag}tail]
    if {$levels == 1} {
        dict set nodes u ${tag}tail
    }
    return $nodes
}

# devices of one vector by role
proc uskel::sizing::vector_devices {levels tag} {
    set devices [dict create pair [list XU1$tag XU2$tag] lower {} tail [list XT$tag]]
    if {$levels == 2} {
        dict set devices pair [list XU1$tag XU2$tag XM3$tag]
        dict set devices lower [list XL1$tag XL2$tag]
    }
    return $devices
}

# One stack with its loads and mirrored tail. U1 and L1 take the true
# inputs, M3 passes the current where B = 0.
proc uskel::sizing::vector_lines {levels vector sizes} {
    variable lpair
    variable llower
    variable rppd_w
    lassign $vector tag a b
    set nodes [vector_nodes $levels $tag]
    dict with nodes {}
    set wpair [dict get $sizes wpair]
    set wlower [dict get $sizes wlower]
    set load "vdd rppd w=[um $rppd_w] l=[um [dict get $sizes rppd_l]]"
    set true_a [expr {$a ? "hi" : "lo"}]
    set complement_a [expr {$a ? "lo" : "hi"}]
    set true_b [expr {$b ? "hi" : "lo"}]
    set complement_b [expr {$b ? "lo" : "hi"}]

    set lines [list "* vector A = $a[expr {$levels == 2 ? ", B = $b" : ""}], drawn loads, mirrored tail"]
    lappend lines "XRP$tag vdd $p $load" "XRN$tag vdd $n $load"
    lappend lines [nmos XU1$tag $n $true_a $u $wpair $lpair]
    lappend lines [nmos XU2$tag $p $complement_a $u $wpair $lpair]
    if {$levels == 2} {
        lappend lines [nmos XL1$tag $u $true_b $tail $wlower $llower]
        lappend lines [nmos XL2$tag $s2 $complement_b $tail $wlower $llower]
        lappend lines [nmos XM3$tag $p hi $s2 $wpair $lpair]
    }
    lappend lines [nmos XT$tag $tail vbn 0 [dict get $sizes wtail] [dict get $sizes ltail]]
    return $lines
}

# Starting node voltages of one vector. The node that carries the tail
# current starts 0.6 V below VDD and the low output at the low level.
proc uskel::sizing::vector_nodesets {levels vector vdd vlo} {
    lassign $vector tag a b
    set nodes [vector_nodes $levels $tag]
    set low [expr {$a && $b ? "n" : "p"}]
    set high [expr {$a && $b ? "p" : "n"}]
    set nodesets [list v([dict get $nodes $low])=$vlo v([dict get $nodes $high])=$vdd]
    if {$levels == 1} {
        lappend nodesets v([dict get $nodes tail])=[expr {$vdd - 0.6}]
        return $nodesets
    }
    if {$b} {
        lappend nodesets v([dict get $nodes u])=[expr {$vdd - 0.6}] \
            v([dict get $nodes s2])=[expr {$vdd - 0.5}]
    } else {
        lappend nodesets v([dict get $nodes s2])=[expr {$vdd - 0.6}] \
            v([dict get $nodes u])=[expr {$vdd - 0.45}]
    }
    lappend nodesets v([dict get $nodes tail])=[expr {$vdd - 0.65}]
    return $nodesets
}

# Operating-point queries of one vector. Where B = 1 the upper pair
# steers the tail current and its conducting switch is read, where
# B = 0 it is M3.
proc uskel::sizing::vector_queries {levels vector} {
    lassign $vector tag a b
    set nodes [vector_nodes $levels $tag]
    set queries [dict create \
        vtail     [dict get $nodes tail] \
        ids_tail  [probe XT$tag ids] \
        vds_tail  [probe XT$tag vds] \
        vdss_tail [probe XT$tag vdss]]
    set node [dict get $nodes [expr {$b ? "u" : "s2"}]]
    if {$node ne [dict get $nodes tail]} {
        dict set queries vnode $node
    }
    if {$b} {
        lassign [expr {$a ? {XU1 XU2} : {XU2 XU1}}] on off
        dict set queries vds_on [probe $on$tag vds]
        dict set queries vdss_on [probe $on$tag vdss]
        dict set queries ids_off [probe $off$tag ids]
    } else {
        dict set queries vds_m3 [probe XM3$tag vds]
        dict set queries vdss_m3 [probe XM3$tag vdss]
    }
    if {$levels == 2} {
        lassign [expr {$b ? {XL1 XL2} : {XL2 XL1}}] on off
        dict set queries drop [probe $on$tag vds]
        dict set queries ids_lower_off [probe $off$tag ids]
    }
    return $queries
}

# ---- benches ------------------------------------------------------

# devices that follow one width
proc uskel::sizing::groups {levels} {
    set groups [dict create pair {} lower {} tail {}]
    foreach vector [vectors $levels] {
        dict for {role devices} [vector_devices $levels [lindex $vector 0]] {
            dict lappend groups $role {*}$devices
        }
    }
    dict lappend groups pair XG1 XG2
    if {$levels == 2} {
        dict lappend groups pair XGM3
        dict lappend groups lower XGL1 XGL2
    } else {
        dict unset groups lower
    }
    dict lappend groups tail XR
    return $groups
}

# Both corner benches stay loaded and widths change by alter, so the
# models are read only once per call.
proc uskel::sizing::bench_deck {corner parameters sizes} {
    variable corners
    variable ratio
    variable lpair
    variable llower
    variable rppd_w
    set conditions [dict get $corners $corner]
    set vdd [dict get $conditions vdd]
    set iss [dict get $parameters iss]
    set swing [dict get $parameters swing]
    set levels [dict get $parameters levels]
    set resistance [expr {$swing / $iss}]
    set ltail [dict get $sizes ltail]
    set wpair [dict get $sizes wpair]
    set wlower [dict get $sizes wlower]
    set wtail [dict get $sizes wtail]
    set vlo [expr {$vdd - $swing}]
    set vcm [expr {$vdd - $swing / 2.0}]
    set load_length [dict get $sizes rppd_l]

    # models and levels
    set lines {}
    lappend lines "* uskel_size $corner"
    lappend lines ".lib cornerMOSlv.lib [dict get $conditions mos]"
    lappend lines ".lib cornerRES.lib [dict get $conditions res]"
    lappend lines ".option reltol=1e-6 vntol=1e-8 abstol=1e-14 [limit_options]"
    lappend lines "Vdd vdd 0 $vdd"
    lappend lines "Vhi hi 0 $vdd"
    lappend lines "Vlo lo 0 $vlo"
    lappend lines "Vcm cm 0 $vcm"

    # stacks, the reference after the first
    set nodesets [list v(vbn)=0.6]
    foreach vector [vectors $levels] {
        lappend lines {*}[vector_lines $levels $vector $sizes]
        lappend nodesets {*}[vector_nodesets $levels $vector $vdd $vlo]
        if {[lindex $vector 0] eq "a"} {
            lappend lines "* the reference of uskel_bias, a tail over ratio"
            lappend lines "Iref vdd vbn [expr {$iss / $ratio}]"
            lappend lines [nmos XR vbn vbn 0 [expr {$wtail / $ratio}] $ltail]
        }
    }

    lappend lines "* upper inputs swept about the crossing point, loads of swing / iss"
    lappend lines "Vd vd 0 0"
    lappend lines "Egp gp cm vd 0 0.5"
    lappend lines "Egn gn cm vd 0 -0.5"
    lappend lines "RGP vdd gop $resistance"
    lappend lines "RGN vdd gon $resistance"
    lappend nodesets v(gop)=$vcm v(gon)=$vcm
    if {$levels == 1} {
        lappend lines [nmos XG1 gon gp gt $wpair $lpair]
        lappend lines [nmos XG2 gop gn gt $wpair $lpair]
        lappend nodesets v(gt)=[expr {$vcm - 0.55}]
    } else {
        lappend lines [nmos XG1 gon gp gs $wpair $lpair]
        lappend lines [nmos XG2 gop gn gs $wpair $lpair]
        lappend lines [nmos XGL1 gs hi gt $wlower $llower]
        lappend lines [nmos XGL2 gsl2 lo gt $wlower $llower]
        lappend lines [nmos XGM3 gop hi gsl2 $wpair $lpair]
        lappend nodesets v(gs)=[expr {$vcm - 0.55}] v(gt)=[expr {$vcm - 0.6}] \
            v(gsl2)=[expr {$vcm - 0.5}]
    }
    lappend lines "Igt gt 0 $iss"

    if {$corner eq "tt"} {
        lappend lines "* the load resistor alone, the swing across it"
        lappend lines "Vr rp 0 $swing"
        lappend lines "XRC rp 0 vdd rppd w=[um $rppd_w] l=[um $load_length]"
    }
    lappend lines "* starting guesses only (they speed up the operating point)"
    lappend lines ".nodeset [join $nodesets]"
    lappend lines ".end"
    return [join $lines \n]\n
}

# The buffer of the final widths for its input charge. Every device
# takes its drawn finger count on the instance line, because an nf
# changed by alter leaves the transient gate charge at one finger.
proc uskel::sizing::charge_deck {parameters sizes} {
    variable corners
    variable ratio
    variable lpair
    variable rppd_w
    set conditions [dict get $corners tt]
    set vdd [dict get $conditions vdd]
    set vlo [expr {$vdd - [dict get $parameters swing]}]
    set wpair [dict get $sizes wpair]
    set wtail [dict get $sizes wtail]
    set ltail [dict get $sizes ltail]
    set pair_fingers [uskel::circuit::fingers $wpair pair]
    set tail_fingers [expr {$ratio * [uskel::circuit::reference_fingers [expr {$wtail / $ratio}]]}]
    set load "vdd rppd w=[um $rppd_w] l=[um [dict get $sizes rppd_l]]"

    set lines {}
    lappend lines "* uskel_size charge"
    lappend lines ".lib cornerMOSlv.lib [dict get $conditions mos]"
    lappend lines ".lib cornerRES.lib [dict get $conditions res]"
    lappend lines ".option reltol=1e-6 vntol=1e-8 abstol=1e-14 [limit_options]"
    lappend lines "Vdd vdd 0 $vdd"

    lappend lines "* A rises, A_N falls"
    lappend lines "Va a 0 PWL(0 $vlo 100p $vlo 150p $vdd)"
    lappend lines "Van an 0 PWL(0 $vdd 100p $vdd 150p $vlo)"

    lappend lines "* buffer, tail mirrored one to one"
    lappend lines "XRY vdd y $load"
    lappend lines "XRYN vdd yn $load"
    lappend lines [nmos XBA yn a bt $wpair $lpair $pair_fingers]
    lappend lines [nmos XBAN y an bt $wpair $lpair $pair_fingers]
    lappend lines [nmos XBT bt bvbn 0 $wtail $ltail $tail_fingers]
    lappend lines [nmos XBTC bvbn bvbn 0 $wtail $ltail $tail_fingers]
    lappend lines "Ibcp vdd bvbn [dict get $parameters iss]"

    lappend lines "* starting guesses only"
    lappend lines ".nodeset v(bt)=[expr {$vdd - 0.6}] v(bvbn)=0.6 v(y)=$vlo v(yn)=$vdd"
    lappend lines ".end"
    return [join $lines \n]\n
}

# ---- widths -------------------------------------------------------

# Every device is altered at the finger count that tcl/circuit.tcl
# draws, with as/ad/ps/pd from the kit's formula for that count. Narrow
# fingers move gm by 6% to 25% and the tail's V_DSAT by some 10%, so one
# wide finger would not do. The reference XR gets a tail over ratio.
proc uskel::sizing::set_width {role devices w} {
    variable wmin
    variable z1
    variable z2
    variable ratio
    set commands {}
    foreach device $devices {
        set width $w
        if {$device eq "XR"} {
            set width [expr {$w / $ratio}]
            set ng [uskel::circuit::reference_fingers $width]
        } elseif {$role eq "tail"} {
            set ng [expr {$ratio * [uskel::circuit::reference_fingers [expr {$w / $ratio}]]}]
        } else {
            set ng [uskel::circuit::fingers $w pair]
        }

        # junction areas and perimeters
        set finger_width [expr {max($width / $ng, $wmin) * 1e-6}]
        set z1_metres [expr {$z1 * 1e-6}]
        set z2_metres [expr {$z2 * 1e-6}]
        if {$ng % 2} {
            set as [expr {$finger_width * ($z1_metres + ($ng - 1) / 2.0 * $z2_metres)}]
            set ad $as
            set ps [expr {2.0 * ($finger_width * (($ng - 1) / 2.0 + 1) + $z1_metres + ($ng - 1) / 2.0 * $z2_metres)}]
            set pd $ps
        } else {
            set as [expr {$finger_width * (2 * $z1_metres + max(0, ($ng - 2) / 2.0) * $z2_metres)}]
            set ad [expr {$finger_width * $z2_metres / 2.0 * $ng}]
            set ps [expr {2.0 * ($finger_width * (2 + max($ng - 2, 0) / 2.0) + 2 * $z1_metres \
                                 + max($ng - 2, 0) / 2.0 * $z2_metres)}]
            set pd [expr {($finger_width + $z2_metres) * $ng}]
        }

        set instance "@n.[string tolower $device].nsg13_lv_nmos"
        lappend commands "alter $instance\[w\] = [expr {$width * 1e-6}]" "alter $instance\[nf\] = $ng"
        foreach {name value} [list as $as ad $ad ps $ps pd $pd] {
            lappend commands "alter $instance\[$name\] = $value"
        }
    }
    foreach corner {tt ss} {
        batch $corner $commands
    }
}

# only groups whose width moved
proc uskel::sizing::apply_sizes {levels sizes} {
    variable applied
    foreach {group devices} [groups $levels] {
        set w [lindex $sizes [lsearch {pair lower tail} $group]]
        if {![dict exists $applied $group] || [dict get $applied $group] != $w} {
            set_width $group $devices $w
            dict set applied $group $w
        }
    }
}

# ---- figures ------------------------------------------------------

# figures of one point, the gain only when asked
proc uskel::sizing::measure {parameters corner temp gain} {
    variable corners
    variable stack_gap
    variable gain_step
    set levels [dict get $parameters levels]
    set vdd [dict get $corners $corner vdd]

    # operating point and gain sweep
    set queries {}
    foreach vector [vectors $levels] {
        dict set queries [lindex $vector 0] [vector_queries $levels $vector]
    }
    set names {}
    dict for {tag asked} $queries {
        lappend names {*}[dict values $asked]
    }
    set commands [list "option temp=$temp" "destroy all" "op" "print [join $names]"]
    if {$gain} {
        set step $gain_step
        lappend commands "destroy all" "dc vd [expr {-$step}] $step $step" \
            "let usk_gain = ((v(gop)\[2\] - v(gon)\[2\]) - (v(gop)\[0\] - v(gon)\[0\])) / [expr {2 * $step}]" \
            "print usk_gain"
        lappend names usk_gain
    }
    set values [parse_values [batch $corner $commands] $names]

    # each vector in turn, the worst kept
    set figures {}
    set least {}
    dict for {tag asked} $queries {
        set measured [dict map {key name} $asked {dict get $values $name}]
        dict with measured {}
        if {![info exists vnode]} {
            set vnode $vtail
        }
        if {[dict exists $measured vds_on]} {
            worst_into figures min margin_switch [expr {$vds_on - $vdss_on}]
            worst_into figures max off_upper [expr {abs($ids_off / $ids_tail)}]
        }
        if {[dict exists $measured vds_m3]} {
            worst_into figures min margin_m3 [expr {$vds_m3 - $vdss_m3}]
        }
        if {$levels == 2} {
            worst_into figures max drop_lower $drop
            worst_into figures max off_lower [expr {abs($ids_lower_off / $ids_tail)}]
        }

        # stack and tail margins
        set vgs [expr {$vdd - $vnode}]
        set vds [expr {$vnode - $vtail}]
        set margin [expr {$vdd - ($vgs + $vds + $vdss_tail + $stack_gap)}]
        if {$least eq "" || $margin < [dict get $least stack]} {
            set least [dict create stack $margin vgs_upper $vgs vds_lower $vds \
                vtail $vtail vdsat_tail $vdss_tail]
        }
        worst_into figures min margin_tail [expr {$vds_tail - $vdss_tail}]
        unset -nocomplain vnode
    }
    set figures [dict merge $figures $least]
    if {$gain} {
        dict set figures gain [dict get $values usk_gain]
    }
    return $figures
}

# keeps the least or greatest value of KEY in the dict FIGURES
proc uskel::sizing::worst_into {name sense key value} {
    upvar 1 $name figures
    if {![dict exists $figures $key]
            || ($sense eq "min" && $value < [dict get $figures $key])
            || ($sense eq "max" && $value > [dict get $figures $key])} {
        dict set figures $key $value
    }
}

# figures at each point, from the memo where the widths were simulated
proc uskel::sizing::figures_at {parameters sizes points gain} {
    variable memo
    set out {}
    foreach at $points {
        set key [list $at {*}$sizes]
        if {[dict exists $memo $key]
                && (!$gain || [dict exists [dict get $memo $key] gain])} {
            dict set out $at [dict get $memo $key]
            continue
        }
        apply_sizes [dict get $parameters levels] $sizes
        lassign [split $at /] corner temp
        set figures [measure $parameters $corner $temp $gain]
        dict set memo $key $figures
        dict set out $at $figures
    }
    return $out
}

proc uskel::sizing::all_points {} {
    variable corners
    variable temps
    set points {}
    foreach corner [dict keys $corners] {
        foreach temp $temps {
            lappend points $corner/$temp
        }
    }
    return $points
}
