# Tests for scripts/characterise.tcl, the parts that run without ngspice

package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts characterise.tcl]

set delays [dict create \
    full [predict::read_delays [file join $cases delays_full.txt]] \
    meas [predict::read_delays [file join $cases delays_meas.txt]]]

# ngspice log reading

test parse-values {name = value lines, the rest ignored} -body {
    characterise::parse_log "Circuit: x\nstart1 = 7.5e-09\nstart1              =  7.500000e-09\ncount = 3\nnoise here\n" {start1 count}
} -result {start1 7.500000e-09 count 3}

test parse-error-line {an ngspice error stops the bench} -body {
    characterise::parse_log "a = 1\nError: measure  d  trig(TARG) : out of interval\n" {a}
} -returnCodes error -match glob -result {ngspice reported: Error: measure*}

test parse-failed-measure {a failed measure stops the bench} -body {
    characterise::parse_log "a = 1\n meas tran d trig v(a) val=0.9 rise=1 failed!\n" {a}
} -returnCodes error -match glob -result {ngspice reported:*failed!}

test parse-missing {a wanted value that was not printed} -body {
    characterise::parse_log "a = 1\n" {a b}
} -returnCodes error -result {b was not printed}

# chunks and capture decks

test deal-in-turn {items go to the hands in turn, in order within each} -body {
    list [characterise::deal {a b c d e} 2] [characterise::deal {a b} 3]
} -result {{{a c e} {b d}} {a b {}}}

# rerun deck after a time-step failure

test other-step {the copy keeps the transient and takes 2 ps steps} -setup {
    set deck [makeFile "* capture6\nv1 a 0 1\n.tran 1p 3.88338e-08 0 5p\n.control\nrun\n.endc\n.end" capture6.sp]
} -body {
    set copy [characterise::other_step $deck 2p]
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
    set copy [characterise::other_step $deck 3p]
    set in [open $copy]
    set text [read $in]
    close $in
    list [file tail $copy] [regexp -inline -line {^\.tran.*$} $text]
} -cleanup {
    removeFile capture6_step2.sp
    removeFile capture6_step3.sp
} -result {capture6_step3.sp {{.tran 1p 3.88338e-08 0 3p}}}

test next-step-ladder {2 ps, then 3 ps, then no more retries} -body {
    list [characterise::next_step /a/capture_full_0_7.sp] [characterise::next_step /a/capture_full_0_7_step2.sp] \
        [characterise::next_step /a/capture_full_0_7_step3.sp]
} -result {2p 3p {}}

test other-step-no-tran {a deck without a stepped transient fails} -setup {
    set deck [makeFile "* bad\nv1 a 0 1\n.tran 1p 10n\n.end" bad.sp]
} -body {
    characterise::other_step $deck 2p
} -cleanup {
    removeFile bad.sp
} -returnCodes error -match glob -result {no .tran line with a maximum step in *bad.sp}

test parse-garbled {a value that is not a number counts as missing} -body {
    characterise::parse_log "a = 1.2.3\n" {a}
} -returnCodes error -result {a was not printed}

test simulate-wanted-per-deck {each deck needs its own list of wanted names} -body {
    characterise::simulate_all {a.sp b.sp} {{x}}
} -returnCodes error -result {2 decks but 1 lists of wanted names}

# source steps

test step-rise {a step holds the old level up to its edge} -body {
    array set sources {start {0 0}}
    characterise::step sources start 1e-9 1
    set sources(start)
} -result {0 0 1e-9 0 1.05e-9 1}

test step-same-level {no points for a step to the present level} -body {
    array set sources {clear {0 1}}
    characterise::step sources clear 4e-9 1
    set sources(clear)
} -result {0 1}

test step-both-ways {rising then falling} -body {
    array set sources {stop {0 0}}
    characterise::step sources stop 1e-9 1
    characterise::step sources stop 2e-9 0
    set sources(stop)
} -result {0 0 1e-9 0 1.05e-9 1 2e-9 1 2.05e-9 0}

# crossing times of a ring whose every arc takes its table value
proc ring_times {mode P table} {
    set times [dict create start_pin 1e-9 start_i [expr {1e-9 + [dict get $table start]}]]
    set k 0
    foreach crossing [characterise::path_crossings $mode $P] {
        incr k
        set name [characterise::crossing_name [dict get $crossing node] [dict get $crossing output] [dict get $crossing occurrence]]
        dict set times $name [expr {1e-9 + [predict::arrival $mode $table $k]}]
    }
    return $times
}

test path-occurrences {each node's rises and falls are counted apart} -body {
    lmap c [lrange [characterise::path_crossings full 16] 6 15] {
        characterise::crossing_name [dict get $c node] [dict get $c output] [dict get $c occurrence]
    }
} -result {c_t6_f1 c_t0_r1 c_t1_f1 c_t2_r1 c_t3_f1 c_t4_r1 c_t5_f1 c_t6_r1 c_t0_f2 c_t1_r2}

test arcs-known {a ring of known arcs gives them back} -body {
    set table [dict get $delays meas]
    set found [characterise::arc_delays meas 22 [ring_times meas 22 $table]]
    list [format %.4g [dict get $found start]] [format %.4g [dict get $found e0.b.rise]] \
        [format %.4g [dict get $found e2.a1.fall]] [format %.4g [dict get $found e3.fall]] \
        [format %.4g [dict get $found e6.rise]] [dict exists $found e0.a1.rise]
} -result {5e-11 6.1e-11 8.6e-11 8e-11 7.4e-11 0}

test arcs-mean-of-passes {one late crossing moves its arc up and the next down by the mean share} -body {
    set table [dict get $delays full]
    set times [ring_times full 28 $table]
    # e3.fall is taken twice in 28 crossings (P 4 and 18); the first t3 rise comes 4 ps late
    dict set times c_t3_r1 [expr {[dict get $times c_t3_r1] + 4e-12}]
    set found [characterise::arc_delays full 28 $times]
    list [format %.4g [expr {[dict get $found e3.fall] - [dict get $table e3.fall]}]] \
        [format %.4g [expr {[dict get $found e4.rise] - [dict get $table e4.rise]}]] \
        [expr {abs([dict get $found e3.rise] - [dict get $table e3.rise]) < 1e-18}]
} -result {2e-12 -2e-12 1}

test arcs-missing {a crossing that was not measured fails} -body {
    set times [ring_times meas 22 [dict get $delays meas]]
    characterise::arc_delays meas 22 [dict remove $times c_t4_f2]
} -returnCodes error -result {crossing c_t4_f2 was not measured}

test arcs-no-start {the start pin crossing must be there} -body {
    set times [ring_times meas 7 [dict get $delays meas]]
    characterise::arc_delays meas 7 [dict remove $times start_pin]
} -returnCodes error -result {crossing start_pin was not measured}

test arcs-out-of-order {crossings out of order fail} -body {
    set times [ring_times meas 7 [dict get $delays meas]]
    dict set times c_t3_r1 0.5e-9
    characterise::arc_delays meas 7 $times
} -returnCodes error -match glob -result {arc e3.fall has a delay of -*}

test crossing-time-measured-and-carried {past the last measured crossing, whole periods are added} -body {
    set times {c_t0_f1 1e-9 c_t0_f2 3e-9}
    list [characterise::crossing_time $times t0 fall 2 2e-9] [characterise::crossing_time $times t0 fall 4 2e-9]
} -result {3e-9 7e-9}

test crossing-time-none {a node with no crossing of that edge fails} -body {
    characterise::crossing_time {c_t0_f1 1e-9} t0 rise 1 2e-9
} -returnCodes error -result {no rise crossing of t0 was measured}

# capture search

test capture-taken-then-missed {a taken and a missed offset close the bracket, either order} -body {
    set a [characterise::capture_update [characterise::capture_update {-50e-12 450e-12} 10e-12 1] 30e-12 0]
    set b [characterise::capture_update [characterise::capture_update {-50e-12 450e-12} 30e-12 0] 10e-12 1]
    list $a $b
} -result {{10e-12 30e-12} {10e-12 30e-12}}

test capture-outside {an offset outside the bracket leaves it} -body {
    list [characterise::capture_update {10e-12 30e-12} 5e-12 1] [characterise::capture_update {10e-12 30e-12} 40e-12 0]
} -result {{10e-12 30e-12} {10e-12 30e-12}}

test capture-schedule {one pulse a target, aimed at its bracket middle, slots wide enough for any aim} -body {
    set times [ring_times full 28 [dict get $delays full]]
    set period [expr {[dict get $times c_t0_f2] - [dict get $times c_t0_f1]}]
    set brackets [dict create t0.fall {0 100e-12} t3.rise {20e-12 60e-12} t6.fall {-350e-12 300e-12}]
    set pulses [characterise::capture_schedule $brackets $times $period 80e-12]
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
        expr {[dict get $pulse crossing] == [characterise::crossing_time $times [dict get $pulse node] [dict get $pulse edge] [dict get $pulse occurrence] $period]}
    }]
    list [lsort [lmap pulse $pulses {dict get $pulse target}]] $gaps \
        [lsort -integer $aims] $crossings [expr {[dict get [lindex $pulses 0] source] >= 4e-9}]
} -result {{t0.fall t3.rise t6.fall} {1 1} {-25 40 50} {1 1 1} 1}

test capture-aim-moves-source {a narrower bracket moves the pulse, not the crossing} -body {
    set pulse [dict create target t2.rise crossing 10e-9 source 0]
    set aimed [lindex [characterise::capture_aim [list $pulse] {t2.rise {20e-12 40e-12}} 70e-12] 0]
    format %.1f [expr {(10e-9 - [dict get $aimed source]) * 1e12}]
} -result 100.0

test capture-aim-overlap {pulses that would overlap fail} -body {
    set pulses [list [dict create target t0.fall crossing 10e-9] [dict create target t1.rise crossing 10.5e-9]]
    characterise::capture_aim $pulses {t0.fall {0 100e-12} t1.rise {0 100e-12}} 80e-12
} -returnCodes error -result {capture pulses for t1.rise and the one before overlap}

# code sources

test code-alters-known {code 5 on the p DAC: bits 0 and 2 high} -body {
    characterise::code_alters p 5 1.8
} -result "alter vcp0 dc = 1.8\nalter vcp1 dc = 0\nalter vcp2 dc = 1.8\nalter vcp3 dc = 0\nalter vcp4 dc = 0\nalter vcp5 dc = 0\nalter vcp6 dc = 0\nalter vcp7 dc = 0\n"

test code-alters-msb {code 128 on the n DAC: the top bit alone, on vcn7} -body {
    set lines [characterise::code_alters n 128 1.6]
    list [regexp -all -line {dc = 1.6$} $lines] [string match "*alter vcn7 dc = 1.6\n" $lines]
} -result {1 1}

test code-alters-bad {a code off the DAC or a DAC that is not there fails} -body {
    list [catch {characterise::code_alters p 256 1.8}] [catch {characterise::code_alters q 5 1.8}] \
        [catch {characterise::code_alters n x 1.8}] [catch {characterise::code_alters p -1 1.8}]
} -result {1 1 1 1}

# DTC step figures

proc ramp_table {start step} {
    set delays {}
    for {set code 0} {$code < 256} {incr code} {
        lappend delays [expr {$start - $code * $step}]
    }
    return $delays
}

test dtc-steps-known {a ramp of 1 ps a code: steps of 1 ps, a range of 255 ps} -body {
    set figures [characterise::dtc_steps [dict create rise [ramp_table 300e-12 1e-12] fall [ramp_table 200e-12 0.5e-12]]]
    lmap name {max_step_rise_ps max_step_fall_ps rise_range_ps fall_range_ps} {
        format %.3f [dict get $figures $name]
    }
} -result {1.000 0.500 255.000 127.500}

test dtc-steps-worst-either-way {the largest step is found up or down, early or late, each edge apart} -body {
    set rise [ramp_table 300e-12 1e-12]
    lset rise 10 [expr {[lindex $rise 10] + 3e-12}]
    set fall [ramp_table 300e-12 1e-12]
    lset fall 200 [expr {[lindex $fall 200] - 2e-12}]
    set a [characterise::dtc_steps [dict create rise $rise fall $fall]]
    set b [characterise::dtc_steps [dict create rise $fall fall $rise]]
    list [format %.3f [dict get $a max_step_rise_ps]] [format %.3f [dict get $a max_step_fall_ps]] \
        [format %.3f [dict get $b max_step_rise_ps]] [format %.3f [dict get $b max_step_fall_ps]]
} -result {4.000 3.000 3.000 4.000}

test dtc-steps-range-sign {a delay that grows with the code gives a negative range} -body {
    format %.3f [dict get [characterise::dtc_steps [dict create rise [ramp_table 100e-12 -1e-12] \
        fall [ramp_table 100e-12 1e-12]]] rise_range_ps]
} -result -255.000

test dtc-steps-short {a table without 256 delays of each edge fails} -body {
    characterise::dtc_steps [dict create rise [ramp_table 300e-12 1e-12] fall [lrange [ramp_table 300e-12 1e-12] 1 end]]
} -returnCodes error -result {the DTC table has no 256 fall delays}

test dtc-steps-garbled {a delay that is not a number fails} -body {
    set rise [ramp_table 300e-12 1e-12]
    lset rise 7 x
    characterise::dtc_steps [dict create rise $rise fall [ramp_table 300e-12 1e-12]]
} -returnCodes error -result {DTC delay "x" (rise) is not a number}

cleanupTests
