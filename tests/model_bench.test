# Tests for scripts/model_bench.tcl and the ring figures of scripts/characterise.tcl

package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts model_bench.tcl]

set meas [predict::read_delays [file join $cases delays_meas.txt]]
dict set meas e0.b.fall 5.5e-11

# A measurement-mode ring of known arcs, as crossings {node edge time}: `passes`
# passes from start's rise at 0, then start's fall at `rest`.
proc ring_crossings {delays passes rest} {
    set time [dict get $delays start]
    set crossings [list [list start_i rise $time]]
    foreach crossing [predict::path meas [expr {2 + 5 * $passes}]] {
        set time [expr {$time + [dict get $delays [dict get $crossing arc]]}]
        lappend crossings [list [dict get $crossing node] [dict get $crossing output] $time]
    }
    set time [expr {$rest + [dict get $delays start]}]
    lappend crossings [list start_i fall $time]
    set time [expr {$time + [dict get $delays e0.b.fall]}]
    lappend crossings [list t0 rise $time]
    set time [expr {$time + [dict get $delays e1.rise]}]
    lappend crossings [list t1 fall $time]
    return $crossings
}

proc expected_mean {delays} {
    set sum [expr {([dict get $delays e0.b.rise] + [dict get $delays e0.b.fall]
            + [dict get $delays e1.rise] + [dict get $delays e1.fall]) / 2.0}]
    foreach arc {e2.a1 e3 e4 e5 e6} {
        set sum [expr {$sum + ([dict get $delays $arc.rise] + [dict get $delays $arc.fall]) / 2.0}]
    }
    expr {$sum / 7.0}
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# crossing names

test ring-times-names {occurrences per node and edge, and the rest edges apart} -body {
    set times [model_bench::ring_times [ring_crossings $meas 10 2e-8]]
    list [dict get $times start_i] [dict exists $times c_t2_f5] [dict exists $times c_t6_r4] \
            [near [expr {[dict get $times rest_t0] - [dict get $times rest_start_i]}] 5.5e-11 1e-16]
} -result {5e-11 1 1 1}

test ring-times-rest-not-counted {the rest edges do not add occurrences} -body {
    set times [model_bench::ring_times [ring_crossings $meas 4 2e-8]]
    list [dict exists $times c_t0_r1] [dict exists $times c_t1_f2]
} -result {0 0}

# mean element delay

test mean-known {a ring of known arcs gives the mean of its elements' two edges} -body {
    set times [model_bench::ring_times [ring_crossings $meas 10 2e-8]]
    near [characterise::mean_element_delay $times] [expected_mean $meas] 1e-16
} -result 1

test mean-catches-one-slow-edge {one loop edge 21 ps slower moves the mean by 1.5 ps} -body {
    set slow $meas
    dict set slow e4.fall [expr {[dict get $meas e4.fall] + 21e-12}]
    set base [characterise::mean_element_delay [model_bench::ring_times [ring_crossings $meas 10 2e-8]]]
    set moved [characterise::mean_element_delay [model_bench::ring_times [ring_crossings $slow 10 2e-8]]]
    near [expr {$moved - $base}] 1.5e-12 1e-16
} -result 1

test mean-catches-swapped-rest {start's fall counts e0 and the DTC, not the other way round} -body {
    set swapped $meas
    dict set swapped e0.b.fall [dict get $meas e1.rise]
    dict set swapped e1.rise [dict get $meas e0.b.fall]
    set times [model_bench::ring_times [ring_crossings $swapped 10 2e-8]]
    near [characterise::mean_element_delay $times] [expected_mean $meas] 1e-16
} -result 1

test mean-short-run {a ring stopped before loop 4 fails} -body {
    characterise::mean_element_delay [model_bench::ring_times [ring_crossings $meas 6 2e-8]]
} -returnCodes error -result {crossing c_t2_f4 was not measured}

test mean-no-rest {a run without start's fall fails} -body {
    set crossings [lrange [ring_crossings $meas 10 2e-8] 0 end-3]
    characterise::mean_element_delay [model_bench::ring_times $crossings]
} -returnCodes error -result {crossing rest_start_i was not measured}

# logic levels read from a run

test level-rails {within a tenth of the supply of a rail} -body {
    list [characterise::level 1.75 1.8 tap] [characterise::level 0.05 1.8 tap] \
            [characterise::level 1.62 1.8 tap] [characterise::level 0.18 1.8 tap]
} -result {1 0 1 0}

test level-mid-rail {a tap between the rails fails} -body {
    characterise::level 0.869 1.62 "tap3"
} -returnCodes error -result {tap3 reads 0.869 V, off the rails of a 1.62 V supply}

test level-garbled {a value that is not a number fails} -body {
    characterise::level 1.7V 1.8 tap
} -returnCodes error -match glob -result {tap: cannot read level*}

test side-taken {a slow tap is taken by its side of mid-rail and counted} -body {
    set characterise::slow_reads 0
    list [characterise::side 1.21 1.62 tap3] [characterise::side 0.79 1.62 tap3] \
            [characterise::side 0.83 1.62 tap3] [characterise::side 1.60 1.62 tap3] \
            [characterise::side 0.01 1.62 tap3] $characterise::slow_reads
} -result {1 0 1 1 0 3}

test side-garbled {a tap that is not a number fails} -body {
    characterise::side {} 1.62 tap3
} -returnCodes error -match glob -result {tap3: cannot read level*}

cleanupTests
