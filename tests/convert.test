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
} -returnCodes error -result {unknown sweep "dr5" (dr4, dr8, carry, range or period)}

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

# effective element delays and capture paths between the modes

test smallest-width-value {meas test set: e4 on a rising input plus t3's rising capture less t4's falling one, 71 + 13 - 15 ps} -body {
    format %.1f [expr {1e12 * [convert::smallest_width meas [dict get $delays meas]]}]
} -result 69.0

test mode-difference-known {t3 to t6 alike in both modes give 0; one tap moved by 7 ps gives 7} -body {
    set moved $delays
    dict set moved meas capture.t5.fall [expr {[dict get $delays meas capture.t5.fall] + 7e-12}]
    list [format %.1f [expr {1e12 * [convert::mode_difference $delays]}]] \
        [format %.1f [expr {1e12 * [convert::mode_difference $moved]}]]
} -result {0.0 7.0}

test mode-difference-both-orders {the largest difference is found whichever mode is later} -body {
    set early $delays
    dict set early full capture.t4.rise [expr {[dict get $delays full capture.t4.rise] + 3e-12}]
    dict set early meas capture.t6.fall [expr {[dict get $delays meas capture.t6.fall] - 9e-12}]
    set late $delays
    dict set late meas capture.t4.rise [expr {[dict get $delays meas capture.t4.rise] + 9e-12}]
    dict set late full capture.t6.fall [expr {[dict get $delays full capture.t6.fall] - 3e-12}]
    list [format %.1f [expr {1e12 * [convert::mode_difference $early]}]] \
        [format %.1f [expr {1e12 * [convert::mode_difference $late]}]]
} -result {9.0 9.0}

test mode-difference-ignores-t2 {t2 is driven by e2's other input in each mode, so it is left out} -body {
    set moved $delays
    dict set moved meas capture.t2.rise 1e-9
    format %.1f [expr {1e12 * [convert::mode_difference $moved]}]
} -result 0.0

test mode-difference-missing {a capture path missing from either mode stops the bench} -body {
    set partial $delays
    dict unset partial full capture.t6.rise
    convert::mode_difference $partial
} -returnCodes error -result {no capture.t6.rise in the full delays}

# period sweep

test period-plan-span {2 ps steps from the boundary of P 7 up to that of P 17} -body {
    set ::env(LAPSEL_SWEEP) period
    set plan [convert::plan $delays]
    unset ::env(LAPSEL_SWEEP)
    set table [dict get $delays meas]
    set first [lindex [predict::window meas $table 7] 0]
    set last [lindex [predict::window meas $table 17] 0]
    list [expr {round(([dict get [lindex $plan 0] interval] - $first) * 1e12)}] \
        [expr {round(([dict get [lindex $plan 1] interval] - $first) * 1e12)}] \
        [expr {[llength $plan] == int(ceil(($last - $first) / 2e-12 - 1e-6))}]
} -result {0 2 1}

test period-misses-known {one step back and one code two elements off} -body {
    convert::period_misses {{1.0e-9 7 0} {1.002e-9 8 0} {1.004e-9 7 -1} {1.006e-9 10 2}}
} -result {1 1}

test period-misses-order {codes are taken in interval order whatever order they come in} -body {
    list [convert::period_misses {{1.004e-9 9 0} {1.0e-9 7 0} {1.002e-9 8 0}}] \
        [convert::period_misses {{1.0e-9 9 0} {1.004e-9 7 0} {1.002e-9 8 0}}]
} -result {{0 0} {2 0}}

test period-misses-negative-error {a code two elements early counts as far} -body {
    convert::period_misses {{1.0e-9 7 -2} {1.002e-9 8 0}}
} -result {0 1}

cleanupTests
