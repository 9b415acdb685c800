# Tests for scripts/convert.tcl, the parts that run without ngspice

package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts convert.tcl]

set delays [dict create \
    full [predict::read_delays [file join $cases delays_full.txt]] \
    meas [predict::read_delays [file join $cases delays_meas.txt]]]

# ngspice log reading

test parse-values {name = value lines, the rest ignored} -body {
    convert::parse_log "Circuit: x\nstart1 = 7.5e-09\nstart1              =  7.500000e-09\ncount = 3\nnoise here\n" {start1 count}
} -result {start1 7.500000e-09 count 3}

test parse-error-line {an ngspice error stops the bench} -body {
    convert::parse_log "a = 1\nError: measure  d  trig(TARG) : out of interval\n" {a}
} -returnCodes error -match glob -result {ngspice reported: Error: measure*}

test parse-failed-measure {a failed measure stops the bench} -body {
    convert::parse_log "a = 1\n meas tran d trig v(a) val=0.9 rise=1 failed!\n" {a}
} -returnCodes error -match glob -result {ngspice reported:*failed!}

test parse-missing {a wanted value that was not printed} -body {
    convert::parse_log "a = 1\n" {a b}
} -returnCodes error -result {b was not printed}

# chunks and capture decks

test deal-in-turn {items go to the hands in turn, in order within each} -body {
    list [convert::deal {a b c d e} 2] [convert::deal {a b} 3]
} -result {{{a c e} {b d}} {a b {}}}

# rerun deck after a time-step failure

test other-step {the copy keeps the transient and takes 2 ps steps} -setup {
    set deck [makeFile "* capture6\nv1 a 0 1\n.tran 1p 3.88338e-08 0 5p\n.control\nrun\n.endc\n.end" capture6.sp]
} -body {
    set copy [convert::other_step $deck 2p]
    set in [open $copy]
    set text [read $in]
    close $in
    list [file tail $copy] [regexp -inline -line {^\.tran.*$} $text] [string match "*v1 a 0 1*.control*" $text]
} -cleanup {
    removeFile capture6.sp
    removeFile capture6_step2.sp
} -result {capture6_step2.sp {{.tran 1p 3.88338e-08 0 2p}} 1}

test other-step-from-copy {a second retry is named from the first deck} -setup {
    set deck [makeFile "* capture6\n.tran 1p 3.88338e-08 0 2p\n.end" capture6_step2.sp]
} -body {
    set copy [convert::other_step $deck 3p]
    set in [open $copy]
    set text [read $in]
    close $in
    list [file tail $copy] [regexp -inline -line {^\.tran.*$} $text]
} -cleanup {
    removeFile capture6_step2.sp
    removeFile capture6_step3.sp
} -result {capture6_step3.sp {{.tran 1p 3.88338e-08 0 3p}}}

test next-step-ladder {2 ps, then 3 ps, then no more retries} -body {
    list [convert::next_step /a/capture_full_0_7.sp] [convert::next_step /a/capture_full_0_7_step2.sp] \
        [convert::next_step /a/capture_full_0_7_step3.sp]
} -result {2p 3p {}}

test other-step-no-tran {a deck without a stepped transient fails} -setup {
    set deck [makeFile "* bad\nv1 a 0 1\n.tran 1p 10n\n.end" bad.sp]
} -body {
    convert::other_step $deck 2p
} -cleanup {
    removeFile bad.sp
} -returnCodes error -match glob -result {no .tran line with a maximum step in *bad.sp}

test parse-garbled {a value that is not a number counts as missing} -body {
    convert::parse_log "a = 1.2.3\n" {a}
} -returnCodes error -result {a was not printed}

test simulate-wanted-per-deck {each deck needs its own list of wanted names} -body {
    convert::simulate_all {a.sp b.sp} {{x}}
} -returnCodes error -result {2 decks but 1 lists of wanted names}

# source steps

test step-rise {a step holds the old level up to its edge} -body {
    array set sources {start {0 0}}
    convert::step sources start 1e-9 1
    set sources(start)
} -result {0 0 1e-9 0 1.05e-9 1}

test step-same-level {no points for a step to the present level} -body {
    array set sources {clear {0 1}}
    convert::step sources clear 4e-9 1
    set sources(clear)
} -result {0 1}

test step-both-ways {rising then falling} -body {
    array set sources {stop {0 0}}
    convert::step sources stop 1e-9 1
    convert::step sources stop 2e-9 0
    set sources(stop)
} -result {0 0 1e-9 0 1.05e-9 1 2e-9 1 2.05e-9 0}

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

# block delays from ring crossings

# crossing times of a ring whose every arc takes its table value
proc ring_times {mode P table} {
    set times [dict create start_pin 1e-9 start_i [expr {1e-9 + [dict get $table start]}]]
    set k 0
    foreach crossing [convert::path_crossings $mode $P] {
        incr k
        set name [convert::crossing_name [dict get $crossing node] [dict get $crossing output] [dict get $crossing occurrence]]
        dict set times $name [expr {1e-9 + [predict::arrival $mode $table $k]}]
    }
    return $times
}

test path-occurrences {each node's rises and falls are counted apart} -body {
    lmap c [lrange [convert::path_crossings full 16] 6 15] {
        convert::crossing_name [dict get $c node] [dict get $c output] [dict get $c occurrence]
    }
} -result {c_t6_f1 c_t0_r1 c_t1_f1 c_t2_r1 c_t3_f1 c_t4_r1 c_t5_f1 c_t6_r1 c_t0_f2 c_t1_r2}

test arcs-known {a ring of known arcs gives them back} -body {
    set table [dict get $delays meas]
    set found [convert::arc_delays meas 22 [ring_times meas 22 $table]]
    list [format %.4g [dict get $found start]] [format %.4g [dict get $found e0.b.rise]] \
        [format %.4g [dict get $found e2.a1.fall]] [format %.4g [dict get $found e3.fall]] \
        [format %.4g [dict get $found e6.rise]] [dict exists $found e0.a1.rise]
} -result {5e-11 6.1e-11 8.6e-11 8e-11 7.4e-11 0}

test arcs-mean-of-passes {one late crossing moves its arc up and the next down by the mean share} -body {
    set table [dict get $delays full]
    set times [ring_times full 28 $table]
    # e3.fall is taken twice in 28 crossings (P 4 and 18); the first t3 rise comes 4 ps late
    dict set times c_t3_r1 [expr {[dict get $times c_t3_r1] + 4e-12}]
    set found [convert::arc_delays full 28 $times]
    list [format %.4g [expr {[dict get $found e3.fall] - [dict get $table e3.fall]}]] \
        [format %.4g [expr {[dict get $found e4.rise] - [dict get $table e4.rise]}]] \
        [expr {abs([dict get $found e3.rise] - [dict get $table e3.rise]) < 1e-18}]
} -result {2e-12 -2e-12 1}

test arcs-missing {a crossing that was not measured fails} -body {
    set times [ring_times meas 22 [dict get $delays meas]]
    convert::arc_delays meas 22 [dict remove $times c_t4_f2]
} -returnCodes error -result {crossing c_t4_f2 was not measured}

test arcs-no-start {the start pin crossing must be there} -body {
    set times [ring_times meas 7 [dict get $delays meas]]
    convert::arc_delays meas 7 [dict remove $times start_pin]
} -returnCodes error -result {crossing start_pin was not measured}

test arcs-out-of-order {crossings out of order fail} -body {
    set times [ring_times meas 7 [dict get $delays meas]]
    dict set times c_t3_r1 0.5e-9
    convert::arc_delays meas 7 $times
} -returnCodes error -match glob -result {arc e3.fall has a delay of -*}

test crossing-time-measured-and-carried {past the last measured crossing, whole periods are added} -body {
    set times {c_t0_f1 1e-9 c_t0_f2 3e-9}
    list [convert::crossing_time $times t0 fall 2 2e-9] [convert::crossing_time $times t0 fall 4 2e-9]
} -result {3e-9 7e-9}

test crossing-time-none {a node with no crossing of that edge fails} -body {
    convert::crossing_time {c_t0_f1 1e-9} t0 rise 1 2e-9
} -returnCodes error -result {no rise crossing of t0 was measured}

# capture search

test capture-taken-then-missed {a taken and a missed offset close the bracket, either order} -body {
    set a [convert::capture_update [convert::capture_update {-50e-12 450e-12} 10e-12 1] 30e-12 0]
    set b [convert::capture_update [convert::capture_update {-50e-12 450e-12} 30e-12 0] 10e-12 1]
    list $a $b
} -result {{10e-12 30e-12} {10e-12 30e-12}}

test capture-outside {an offset outside the bracket leaves it} -body {
    list [convert::capture_update {10e-12 30e-12} 5e-12 1] [convert::capture_update {10e-12 30e-12} 40e-12 0]
} -result {{10e-12 30e-12} {10e-12 30e-12}}

test capture-schedule {one pulse a target, aimed at its bracket middle, slots wide enough for any aim} -body {
    set times [ring_times full 28 [dict get $delays full]]
    set period [expr {[dict get $times c_t0_f2] - [dict get $times c_t0_f1]}]
    set brackets [dict create t0.fall {0 100e-12} t3.rise {20e-12 60e-12} t6.fall {-350e-12 300e-12}]
    set pulses [convert::capture_schedule $brackets $times $period 80e-12]
    set gaps {}
    set previous {}
    foreach pulse $pulses {
        if {$previous ne ""} { lappend gaps [expr {[dict get $pulse source] - $previous >= 1.2e-9 - 1e-15}] }
        set previous [dict get $pulse source]
    }
    set aims [lmap pulse $pulses {
        format %.0f [expr {([dict get $pulse crossing] - [dict get $pulse source] - 80e-12) * 1e12}]
    }]
    set crossings [lmap pulse $pulses {
        expr {[dict get $pulse crossing] == [convert::crossing_time $times [dict get $pulse node] [dict get $pulse edge] [dict get $pulse occurrence] $period]}
    }]
    list [lsort [lmap pulse $pulses {dict get $pulse target}]] $gaps \
        [lsort -integer $aims] $crossings [expr {[dict get [lindex $pulses 0] source] >= 4e-9}]
} -result {{t0.fall t3.rise t6.fall} {1 1} {-25 40 50} {1 1 1} 1}

test capture-aim-moves-source {a narrower bracket moves the pulse, not the crossing} -body {
    set pulse [dict create target t2.rise crossing 10e-9 source 0]
    set aimed [lindex [convert::capture_aim [list $pulse] {t2.rise {20e-12 40e-12}} 70e-12] 0]
    format %.1f [expr {(10e-9 - [dict get $aimed source]) * 1e12}]
} -result 100.0

test capture-aim-overlap {pulses that would overlap fail} -body {
    set pulses [list [dict create target t0.fall crossing 10e-9] [dict create target t1.rise crossing 10.5e-9]]
    convert::capture_aim $pulses {t0.fall {0 100e-12} t1.rise {0 100e-12}} 80e-12
} -returnCodes error -result {capture pulses for t1.rise and the one before overlap}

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
