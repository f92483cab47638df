# ------------------------------------------------------------------
#  test_size.tcl  tests of uskel::size (tcl/size.tcl)
#
#  run from the project root:  tclsh tests/test_size.tcl
#  prints "size: N passed, N failed" last and exits non-zero on a failure
# ------------------------------------------------------------------

package require tcltest
::tcltest::configure -verbose e
namespace import ::tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl size.tcl]

# A private temporary folder: every uskel::size call must leave it empty.
set base /tmp
if {[info exists env(TMPDIR)] && [file isdirectory $env(TMPDIR)]} {
    set base $env(TMPDIR)
}
set tmp [file join $base uskel_test_size_[pid]]
file delete -force $tmp
file mkdir $tmp
set had_tmpdir [info exists env(TMPDIR)]
if {$had_tmpdir} { set old_tmpdir $env(TMPDIR) }
set env(TMPDIR) $tmp

proc leftovers {} {
    return [glob -nocomplain -directory $::tmp -tails uskel_size_*]
}

# run uskel::size; returns {ok RECORD} or {error MESSAGE}
proc run_size {args} {
    if {[catch {uskel::size {*}$args} r]} {
        return [list error $r]
    }
    return [list ok $r]
}

# the message of a refusal, or "RETURNED ..." when a record came back
proc refusal {args} {
    lassign [run_size {*}$args] status r
    if {$status eq "ok"} {
        return "RETURNED a record"
    }
    return $r
}

proc on_grid {x} {
    set n [expr {$x / 0.005}]
    return [expr {abs($n - round($n)) < 1e-6}]
}

proc near {a b rel} {
    return [expr {abs($a / $b - 1.0) <= $rel}]
}

set nominal {iss 200e-6 swing 0.4 fanout 4 ltail 1.0}

# ---- worst-picking, with unequal values in both orders -------------

test size-worst-1 {largest of two, first order} {
    uskel::sizing::worst max {ss/-40 0.01 ss/120 0.03}
} {ss/120 0.03}

test size-worst-2 {largest of two, other order} {
    uskel::sizing::worst max {ss/120 0.03 ss/-40 0.01}
} {ss/120 0.03}

test size-worst-3 {least of two, first order} {
    uskel::sizing::worst min {ss/-40 0.08 ss/120 -0.02}
} {ss/120 -0.02}

test size-worst-4 {least of two, other order} {
    uskel::sizing::worst min {ss/120 -0.02 ss/-40 0.08}
} {ss/120 -0.02}

test size-worst-5 {largest in the middle of six} {
    uskel::sizing::worst max {tt/-40 1 tt/27 2 tt/120 7 ss/-40 3 ss/27 -1 ss/120 6}
} {tt/120 7}

test size-worst-6 {a garbled value is refused} -body {
    uskel::sizing::worst max {a 1 b x}
} -returnCodes error -match glob -result {*not a number*}

# ---- ngspice output parsing -------------------------------------------

test size-parse-1 {a value is read} {
    uskel::sizing::parse_values {{junk} {tail = 4.2e-01}} tail
} {tail 4.2e-01}

test size-parse-2 {a garbled value fails} -body {
    uskel::sizing::parse_values {{tail = 4.2e-01x}} tail
} -returnCodes error -match glob -result {*cannot parse*}

test size-parse-3 {a missing value fails} -body {
    uskel::sizing::parse_values {{Error: no such vector}} tail
} -returnCodes error -match glob -result {*no value for tail*}

# ---- refusals before any simulation -------------------------------------

foreach {name arglist pattern} {
    missing-iss     {swing 0.4 fanout 4}                  {*missing required parameter "iss"*}
    missing-swing   {iss 200e-6 fanout 4}                 {*missing required parameter "swing"*}
    missing-fanout  {iss 200e-6 swing 0.4}                {*missing required parameter "fanout"*}
    unknown-key     {iss 200e-6 swing 0.4 fanout 4 foo 1} {*unknown key "foo"*}
    odd-args        {iss 200e-6 swing 0.4 fanout}         {*odd number of arguments*}
    twice           {iss 200e-6 swing 0.4 fanout 4 iss 1e-4} {*"iss" given twice*}
    garbled-iss     {iss 200u swing 0.4 fanout 4}         {*iss = "200u" is not a number*}
    garbled-swing   {iss 200e-6 swing 0.4V fanout 4}      {*swing = "0.4V" is not a number*}
    garbled-fanout  {iss 200e-6 swing 0.4 fanout {}}      {*fanout = "" is not a number*}
    garbled-ltail   {iss 200e-6 swing 0.4 fanout 4 ltail NaN} {*ltail = "NaN" is not a number*}
    garbled-levels  {iss 200e-6 swing 0.4 fanout 4 levels two} {*levels = "two" must be 1 or 2*}
    iss-low         {iss 49e-6 swing 0.4 fanout 4}        {*iss = 49e-6 is out of range*}
    iss-high        {iss 1.001e-3 swing 0.4 fanout 4}     {*iss = 1.001e-3 is out of range*}
    swing-low       {iss 200e-6 swing 0.199 fanout 4}     {*swing = 0.199 is out of range*}
    swing-high      {iss 200e-6 swing 0.601 fanout 4}     {*swing = 0.601 is out of range*}
    fanout-low      {iss 200e-6 swing 0.4 fanout 0.999}   {*fanout = 0.999 is out of range*}
    fanout-high     {iss 200e-6 swing 0.4 fanout 16.001}  {*fanout = 16.001 is out of range*}
    ltail-low       {iss 200e-6 swing 0.4 fanout 4 ltail 0.129} {*ltail = 0.129 is out of range*}
    ltail-high      {iss 200e-6 swing 0.4 fanout 4 ltail 4.001} {*ltail = 4.001 is out of range*}
    levels-low      {iss 200e-6 swing 0.4 fanout 4 levels 0} {*levels = "0" must be 1 or 2*}
    levels-high     {iss 200e-6 swing 0.4 fanout 4 levels 3} {*levels = "3" must be 1 or 2*}
    levels-real     {iss 200e-6 swing 0.4 fanout 4 levels 1.5} {*levels = "1.5" must be 1 or 2*}
} {
    test size-refuse-$name "refused: $name" -body {
        refusal {*}$arglist
    } -match glob -result $pattern
}

# ---- the nominal records ----------------------------------------------

set t0 [::tcl::clock::milliseconds]
set nom1 [run_size {*}$nominal]
set call_ms [expr {[::tcl::clock::milliseconds] - $t0}]
set nom1b [run_size {*}$nominal]
set nom2 [run_size {*}$nominal levels 2]

# the nominal levels 1 record, or an error carrying the refusal
proc rec1 {} {
    lassign $::nom1 status r
    if {$status ne "ok"} {
        error "the nominal record was refused: $r"
    }
    return $r
}

test size-nominal-1 {nominal levels 1 returns a record} {
    lindex $nom1 0
} ok

test size-nominal-2 {record keys in the order of architecture section 4} {
    set r [rec1]
    lrange [dict keys $r] 0 10
} {iss swing fanout levels wtail ltail wref lref iref wpair lpair}

test size-nominal-3 {levels 1 has no lower pair keys} {
    set r [rec1]
    list [dict exists $r wlower] [dict exists $r llower] [dict get $r levels]
} {0 0 1}

test size-nominal-4 {widths and lengths on the 0.005 um grid} {
    set r [rec1]
    set bad {}
    foreach k {wtail ltail wref lref wpair lpair rppd_w rppd_l} {
        if {![on_grid [dict get $r $k]]} { lappend bad $k }
    }
    set bad
} {}

test size-nominal-5 {stated parameters and fixed choices} {
    set r [rec1]
    list [dict get $r ltail] [dict get $r lref] [dict get $r lpair] \
        [dict get $r iref] [dict get $r rl] [dict get $r rppd_w]
} {1.000 1.000 0.130 5e-05 2000.0 1.000}

test size-nominal-6 {reference width is wtail * iref / iss within a grid step} {
    set r [rec1]
    expr {abs([dict get $r wref] - [dict get $r wtail] * 50e-6 / 200e-6) <= 0.0025 + 1e-9}
} 1

test size-nominal-7 {overdrive, gain, stack margins and stack sums hold} {
    set r [rec1]
    set ok {}
    lappend ok [expr {[dict get $r gm_rl_tt] >= 2.0 && [dict get $r vov_upper_tt_on] <= 0.2}]
    foreach t {m40 120} {
        lappend ok [expr {[dict get $r stack_margin_ss_$t] >= 0}]
        set sum [expr {[dict get $r vgs_upper_ss_$t] + [dict get $r vdsat_tail_ss_$t] + 0.1}]
        lappend ok [expr {abs(1.08 - $sum - [dict get $r stack_margin_ss_$t]) < 2e-4}]
        lappend ok [expr {abs(1.08 - [dict get $r vgs_upper_ss_$t] - [dict get $r vtail_ss_$t]) < 2e-4}]
    }
    # section 8: a 4 um device needs 0.78 V at ss, -40 C; the wider pair less
    lappend ok [expr {[dict get $r vgs_upper_ss_m40] > 0.55 && [dict get $r vgs_upper_ss_m40] < 0.78}]
    set ok
} {1 1 1 1 1 1 1 1}

test size-nominal-8 {load resistor agrees with its simulation within 1%} {
    set r [rec1]
    near [dict get $r rppd_r_tt] [dict get $r rppd_r] 0.01
} 1

test size-nominal-9 {rated load is fanout * (cin + 2 fF), cin plausible} {
    set r [rec1]
    set cin [dict get $r cin_upper]
    list [near [dict get $r cload] [expr {4 * ($cin + 2e-15)}] 1e-3] \
        [expr {$cin > 5e-15 && $cin < 100e-15}]
} {1 1}

test size-nominal-10 {the record is deterministic} {
    expr {$nom1 eq $nom1b}
} 1

test size-nominal-11 {corners checked} {
    dict get [rec1] corners
} {{tt 1.20 -40} {tt 1.20 27} {tt 1.20 120} {ss 1.08 -40} {ss 1.08 27} {ss 1.08 120}}

test size-nominal-12 {levels 2 record: lower pair within its limits} {
    lassign $nom2 status r
    if {$status ne "ok"} { return $r }
    list [dict get $r levels] [on_grid [dict get $r wlower]] [dict get $r llower] \
        [expr {[lindex [dict get $r drop_lower] 1] <= 0.05}] \
        [expr {[lindex [dict get $r leak_lower] 1] <= 0.02}] \
        [expr {[dict get $r vgs_upper_ss_m40] <= 0.72}] \
        [expr {[dict get $r stack_margin_ss_m40] >= 0}] \
        [expr {[dict get $r stack_margin_ss_120] >= 0}]
} {2 1 0.130 1 1 1 1 1}

# ---- hand calculations ------------------------------------------------

# rppd at w = 1.0 um for 2.0 kohm: R = 260 l / (w + 0.006) + 70 / w, so
# l = (2000 - 70) * 1.006 / 260 = 7.4676 um.
test size-hand-rppd {rppd length against the hand calculation} {
    near [dict get [rec1] rppd_l] 7.4676 0.01
} 1

# Tail, square law Id = k'/2 (W/L) Vov^2 with V_DSAT = a * Vov.  k' and a
# from one kit-model operating point of a 10 um / 1 um sg13_lv_nmos,
# source and bulk at 0, drain at 1.08 V (mos_ss):
#   -40 C: VGS 0.6, vth 0.3045, Vov 0.2955 V, Id 227.8 uA, vdss 0.2476
#          k' = 2 * 227.8u / (10 * 0.2955^2) = 521.8 uA/V^2, a = 0.838
#   120 C: VGS 0.46, vth 0.1920, Vov 0.2680 V, Id 81.70 uA, vdss 0.2663
#          k' = 2 * 81.70u / (10 * 0.2680^2) = 227.5 uA/V^2, a = 0.994
#          (taken near the tail's own overdrive: at VGS 0.6 the same
#          device gives k' = 209.8 uA/V^2 and a = 0.870, and the estimate
#          moves by 30%)
# The tail node levels are the record's (vtail, from the stack bench).
# At 120 C (where V_DSAT is highest, and which sets the nominal width):
#   V_DSAT = vtail - 0.1 = 0.3654 - 0.1 = 0.2654, Vov = 0.2670 V,
#   W = 2 * 200u * 1.0 / (227.5u * 0.2670^2) = 24.7 um.
# At -40 C, where the tail node is lowest, the width that corner alone
# needs: V_DSAT = 0.3132 - 0.1 = 0.2132, Vov = 0.2544 V,
#   W = 2 * 200u * 1.0 / (521.8u * 0.2544^2) = 11.8 um,
# which the record's tail must not fall short of, and the V_DSAT of the
# record's tail, Vov = sqrt(2 * 200u * 1.0 / (521.8u * W)), V_DSAT = a Vov
# (0.139 V for W = 27.7 um against 0.169 V simulated).
proc hand_tail_width {kp a vtail} {
    set vov [expr {($vtail - 0.1) / $a}]
    return [expr {2 * 200e-6 * 1.0 / ($kp * $vov * $vov)}]
}

test size-hand-tail-120 {tail width against the square law at ss, 120 C} {
    set r [rec1]
    set w [hand_tail_width 227.5e-6 0.994 [dict get $r vtail_ss_120]]
    set vtail [dict get $r vtail_ss_120]
    list [near [dict get $r wtail] $w 0.25] [expr {$vtail > 0.3 && $vtail < 0.5}]
} {1 1}

test size-hand-tail-m40 {tail against the square law at ss, -40 C} {
    set r [rec1]
    set wtail [dict get $r wtail]
    set w40 [hand_tail_width 521.8e-6 0.838 [dict get $r vtail_ss_m40]]
    set vdsat [expr {0.838 * sqrt(2 * 200e-6 * 1.0 / (521.8e-6 * $wtail))}]
    list [expr {$wtail >= 0.75 * $w40}] [near [dict get $r vdsat_tail_ss_m40] $vdsat 0.25]
} {1 1}

# ---- limits that are in range ----------------------------------------

test size-limit-1 {iss 50e-6 with fanout 1 is accepted} {
    lassign [run_size iss 50e-6 swing 0.4 fanout 1] status r
    if {$status ne "ok"} { return $r }
    list [dict get $r rl] [near [dict get $r cload] [expr {[dict get $r cin_upper] + 2e-15}] 1e-3]
} {8000.0 1}

test size-limit-2 {iss 1e-3 with fanout 16 is accepted} {
    lassign [run_size iss 1e-3 swing 0.4 fanout 16] status r
    if {$status ne "ok"} { return $r }
    list [dict get $r rl] [expr {[dict get $r wpair] > [dict get [rec1] wpair]}]
} {400.0 1}

test size-limit-3 {swing 0.6 with ltail 0.13 is accepted} {
    lassign [run_size iss 200e-6 swing 0.6 fanout 4 ltail 0.13] status r
    if {$status ne "ok"} { return $r }
    list [dict get $r ltail] [dict get $r lref] [dict get $r rl]
} {0.130 0.130 3000.0}

test size-limit-4 {ltail 4 is accepted} {
    lassign [run_size {*}[dict replace $nominal ltail 4]] status r
    if {$status ne "ok"} { return $r }
    list [dict get $r ltail] [expr {[dict get $r wtail] > [dict get [rec1] wtail]}]
} {4.000 1}

# swing 0.2 is in range, but the pair sized for 0.2 V of overdrive gives
# gm * R_L = (gm/Id) * swing / 2 near 1: refused by the gain floor
test size-limit-5 {swing 0.2 is refused by the gain rule, not the range} -body {
    refusal iss 200e-6 swing 0.2 fanout 4
} -match glob -result {*gm*R_L * below 2.0*}

# ---- a stack that does not close ------------------------------------

# The two-level nominal stack needs a tail of about 29 um at ss, 120 C.
# With the widest drawn device held to 25 um the tail cannot leave the
# 100 mV gap, so the stack check must refuse and leave nothing behind.
test size-stack-1 {a stack that does not close is refused} -setup {
    set saved $uskel::sizing::wmax
    set uskel::sizing::wmax 25.0
} -body {
    set before [leftovers]
    lassign [run_size iss 200e-6 swing 0.4 fanout 4 ltail 1.0 levels 2] status r
    list $status [string match {*stack does not close at ss, * C, 1.08 V*} $r] \
        [string match {*V_DSAT(tail)*} $r] $before [leftovers]
} -cleanup {
    set uskel::sizing::wmax $saved
} -result {error 1 1 {} {}}

# ---- ngspice missing, dying or talking nonsense ------------------------

test size-ngspice-missing {PATH without ngspice fails} -setup {
    set oldpath $env(PATH)
    set env(PATH) [file join $tmp nobin]
} -body {
    refusal {*}$nominal
} -cleanup {
    set env(PATH) $oldpath
} -match glob -result {*ngspice not found on PATH*}

set fakebin [file join $tmp fakebin]
file mkdir $fakebin
proc fake_ngspice {script} {
    set f [open [file join $::fakebin ngspice] w]
    puts $f "#!/bin/sh\n$script"
    close $f
    file attributes [file join $::fakebin ngspice] -permissions 0755
}

test size-ngspice-dies {an ngspice that ends at once fails} -setup {
    fake_ngspice {echo "segmentation fault"; exit 0}
    set oldpath $env(PATH)
    set env(PATH) $fakebin:$oldpath
} -body {
    refusal {*}$nominal
} -cleanup {
    set env(PATH) $oldpath
} -match glob -result {*ngspice*}

test size-ngspice-garbled {garbled ngspice values fail} -setup {
    fake_ngspice {while IFS= read -r line; do
  case "$line" in
    "echo "*) printf '%s\n' "${line#echo }" ;;
    "source "*) echo "Circuit: * uskel_size tt" ;;
    "setcirc "*) echo "* uskel_size tt"; echo "* uskel_size ss" ;;
    "print "*) echo "@n.xmb.nsg13_lv_nmos[gm] = 1.2.3e-4x" ;;
    quit) exit 0 ;;
  esac
done}
    set oldpath $env(PATH)
    set env(PATH) $fakebin:$oldpath
} -body {
    refusal {*}$nominal
} -cleanup {
    set env(PATH) $oldpath
} -match glob -result {*cannot parse ngspice value "1.2.3e-4x"*}

test size-clean {no temporary folder is left behind} {
    leftovers
} {}

# ---- summary --------------------------------------------------------

puts "one uskel::size call (nominal, levels 1): $call_ms ms"
# cleanupTests resets the counts, so read them first
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
::tcltest::cleanupTests
file delete -force $tmp
if {$had_tmpdir} { set env(TMPDIR) $old_tmpdir } else { unset env(TMPDIR) }
puts "size: $passed passed, $failed failed"
exit [expr {$failed > 0 ? 1 : 0}]
