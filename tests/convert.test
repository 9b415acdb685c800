# Tests for scripts/convert.tcl, the parts that run without ngspice

package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts convert.tcl]

set delays [dict create \
    full [predict::read_delays [file join $cases delays_full.txt]] \
    meas [predict::read_delays [file join $cases delays_meas.txt]]]

# latch 6 after a conversion

test tap6-full {t6 toggles once a completed loop, full mode} -body {
    list [convert::tap6_after full 6] [convert::tap6_after full 7] [convert::tap6_after full 14] [convert::tap6_after full 21]
} -result {1 0 1 0}

test tap6-meas {measurement mode counts its preamble apart} -body {
    list [convert::tap6_after meas 6] [convert::tap6_after meas 7] [convert::tap6_after meas 12] [convert::tap6_after meas 17]
} -result {1 0 1 0}

# conversion plan

test plan-names {four conversions, two a mode} -body {
    lsort [lmap entry [convert::plan $delays] {dict get $entry name}]
} -result {code_error_full code_error_meas long_error_full long_error_meas}

test plan-first-leaves-latch6-low {a conversion that ends with latch 6 at 0 goes first when there is one} -body {
    set first [lindex [convert::plan $delays] 0]
    convert::tap6_after [dict get $first mode] [dict get $first P]
} -result 0

test plan-long-is-16-loops {the long conversions sit at 16 completed loops} -body {
    lmap entry [convert::plan $delays] {
        if {![string match long_* [dict get $entry name]]} continue
        predict::code [dict get $entry mode] [dict get $entry P]
    }
} -result {{16 0} {16 0}}

test plan-interval-is-middle {a conversion's interval is its window's middle} -body {
    foreach entry [convert::plan $delays] {
        if {[dict get $entry name] eq "long_error_full"} break
    }
    lassign [predict::window full [dict get $delays full] [dict get $entry P]] lo hi
    expr {abs([dict get $entry interval] - ($lo + $hi) / 2.0) < 1e-18}
} -result 1

# sweeps

test sweep-steps {21 stops 1 ps apart, centred on the boundary} -body {
    set plan [convert::sweep_plan dr4 $delays]
    set first [lindex $plan 0]
    set last [lindex $plan end]
    list [llength $plan] \
        [format %.1f [expr {([dict get $first interval] - [dict get $first boundary]) * 1e12}]] \
        [format %.1f [expr {([dict get $last interval] - [dict get $last boundary]) * 1e12}]]
} -result {21 -10.0 10.0}

test sweep-dr8-at-t6 {the dr8 boundary is where t6 first moves} -body {
    set boundary [dict get [lindex [convert::sweep_plan dr8 $delays] 0] boundary]
    expr {$boundary == [lindex [predict::window meas [dict get $delays meas] 7] 0]}
} -result 1

test sweep-unknown {an unknown sweep fails} -body {
    convert::sweep_plan dr5 $delays
} -returnCodes error -result {unknown sweep "dr5" (dr4, dr8, carry or range)}

test sweep-dr8-wide {the dr8 sweep spans 80 ps in 2 ps steps} -body {
    set plan [convert::sweep_plan dr8 $delays]
    set first [lindex $plan 0]
    set last [lindex $plan end]
    list [llength $plan] \
        [format %.1f [expr {([dict get $first interval] - [dict get $first boundary]) * 1e12}]] \
        [format %.1f [expr {([dict get $last interval] - [dict get $last boundary]) * 1e12}]]
} -result {41 -40.0 40.0}

test sweep-carry-at-32nd-fall {the carry sweep sits where t6 falls for the 32nd time} -body {
    set boundary [dict get [lindex [convert::sweep_plan carry $delays] 0] boundary]
    set P 317
    list [predict::code meas $P] [dict get [lindex [predict::path meas $P] end] node] [dict get [lindex [predict::path meas $P] end] output] \
        [expr {$boundary == [lindex [predict::window meas [dict get $delays meas] $P] 0]}]
} -result {{63 0} t6 fall 1}

test sweep-range {20 window middles a mode, spread up to the counter's last codes} -body {
    set plan [convert::sweep_plan range $delays]
    set meas [lmap e $plan {expr {[dict get $e mode] eq "meas" ? [dict get $e P] : [continue]}}]
    set full [lmap e $plan {expr {[dict get $e mode] eq "full" ? [dict get $e P] : [continue]}}]
    set e [lindex $plan 5]
    lassign [predict::window [dict get $e mode] [dict get $delays [dict get $e mode]] [dict get $e P]] lo hi
    list [llength $meas] [lindex $meas 0] [lindex $meas end] [llength $full] [lindex $full end] \
        [expr {abs([dict get $e interval] - ($lo + $hi) / 2.0) < 1e-18}]
} -result {20 8 634 20 886 1}

# counter clock periods

test period-pairs {each corner takes its paired period, tt the fast one} -body {
    list [expr {[convert::counter_period tt] == $::period_fast_ns}] \
        [expr {[convert::counter_period ff_cold] == $::period_fast_ns}] \
        [expr {[convert::counter_period ss_hot] == $::period_ss_hot_ns}] \
        [expr {[convert::counter_period ss_cold] == $::period_ss_cold_ns}] \
        [expr {$::period_ss_hot_ns != $::period_fast_ns}]
} -result {1 1 1 1 1}

test period-unknown-corner {a corner with no pair fails} -body {
    convert::counter_period nokit_typical
} -returnCodes error -result {no counter clock period is paired with corner "nokit_typical"}

cleanupTests
