# Tests for scripts/predict.tcl

package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts predict.tcl]

set full [predict::read_delays [file join $cases delays_full.txt]]
set meas [predict::read_delays [file join $cases delays_meas.txt]]

# helpers

proc ps {args} {
    lmap value $args {expr {$value * 1e-12}}
}

# Times are sums of a few dozen doubles, so 0.1 fs is ample slack and
# still far below any single delay.
proc approxMatch {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {$want eq $got} {
            continue
        }
        if {![string is double -strict $want] || ![string is double -strict $got]
                || abs($want - $got) > 1e-16} {
            return 0
        }
    }
    return 1
}
customMatch approx approxMatch
customMatch list {apply {{expected actual} {expr {[list {*}$expected] eq [list {*}$actual]}}}}

proc arcs {mode P} {
    lmap crossing [predict::path $mode $P] {dict get $crossing arc}
}

proc nearestList {mode delays target} {
    set found [predict::nearest $mode $delays $target]
    list [dict get $found P] [dict get $found lo] [dict get $found hi]
}

proc runPredict {args} {
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::root scripts predict.tcl] {*}$args} output options]} {
        set status [lindex [dict get $options -errorcode] end]
    }
    list $status $output
}

# gate-level ring model, crossings as node and output edge
proc ringCrossings {mode P} {
    set nodes {1 0 1 0 1 0 1}
    set e0A2 [expr {$mode eq "meas"}]
    set e2A2 [expr {$mode eq "full"}]
    set crossings {}
    for {set k 1} {$k <= $P} {incr k} {
        lassign $nodes t0 t1 t2 t3 t4 t5 t6
        set outputs [list [expr {!(($t6 || $e0A2) && 1)}] [expr {!$t0}] \
                [expr {!(($t6 || $e2A2) && $t1)}] [expr {!$t2}] [expr {!$t3}] \
                [expr {!$t4}] [expr {!$t5}]]
        set changed [lsearch -all -exact [lmap node $nodes output $outputs {expr {$node != $output}}] 1]
        if {[llength $changed] != 1} {
            error "ring model has unstable nodes {$changed} at crossing $k"
        }
        set index [lindex $changed 0]
        lset nodes $index [lindex $outputs $index]
        lappend crossings t$index [expr {[lindex $outputs $index] ? "rise" : "fall"}]
    }
    return $crossings
}

# uniform ring: every arc 1 s, no capture offset, windows [P, P+1]
set uniform {start 0.0}
foreach element {e1 e3 e4 e5 e6} {
    dict set uniform $element.rise 1.0
    dict set uniform $element.fall 1.0
}
foreach key {e0.b.rise e0.a1.rise e0.a1.fall e2.b.rise e2.b.fall} {
    dict set uniform $key 1.0
}
foreach node {t0 t1 t2 t3 t4 t5 t6} {
    dict set uniform capture.$node.rise 0.0
    dict set uniform capture.$node.fall 0.0
}

# delay files

test predict-1.1 {full delay file} -body {
    list [dict size $full] [dict get $full e3.fall] [dict get $full capture.t6.fall]
} -result {30 8e-11 3e-12}

test predict-1.2 {meas delay file leaves out unused arcs} -body {
    list [dict size $meas] [dict exists $meas e0.a1.fall] [dict exists $meas e2.b.fall]
} -result {29 0 0}

test predict-1.3 {garbled line} -body {
    predict::read_delays [file join $cases delays_garbled.txt]
} -returnCodes error -match glob \
        -result {*delays_garbled.txt:4: garbled line "e1.rise 7.2e-11"*}

test predict-1.4 {duplicate name} -body {
    predict::read_delays [file join $cases delays_duplicate.txt]
} -returnCodes error -match glob \
        -result {*delays_duplicate.txt:5: duplicate delay e3.rise (first set on line 3)}

test predict-1.5 {value with a unit} -body {
    predict::read_delays [file join $cases delays_nonnumber.txt]
} -returnCodes error -match glob \
        -result {*delays_nonnumber.txt:3: value of e3.rise is not a number: "70p"}

test predict-1.6 {missing file} -body {
    predict::read_delays [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {couldn't open*}

# path

test predict-2.1 {full path arcs over two loops} -body {
    arcs full 15
} -match list -result {e0.b.rise e1.fall e2.b.rise e3.fall e4.rise e5.fall e6.rise
    e0.a1.fall e1.rise e2.b.fall e3.rise e4.fall e5.rise e6.fall e0.a1.rise}

test predict-2.2 {meas path arcs, preamble then the five-element loop} -body {
    arcs meas 13
} -match list -result {e0.b.rise e1.fall e2.b.rise e3.fall e4.rise e5.fall e6.rise
    e2.a1.fall e3.rise e4.fall e5.rise e6.fall e2.a1.rise}

test predict-2.3 {one crossing in full} -body {
    lindex [predict::path full 8] 7
} -result {element e0 arc e0.a1.fall input fall node t0 output rise}

test predict-2.4 {one crossing in meas} -body {
    lindex [predict::path meas 13] 12
} -result {element e2 arc e2.a1.rise input rise node t2 output fall}

test predict-2.5 {empty path} -body {
    predict::path meas 0
} -result {}

test predict-2.6 {full path follows the gates for 90 crossings} -body {
    set path {}
    foreach crossing [predict::path full 90] {
        lappend path [dict get $crossing node] [dict get $crossing output]
    }
    expr {$path eq [ringCrossings full 90]}
} -result 1

test predict-2.7 {meas path follows the gates for 90 crossings} -body {
    set path {}
    foreach crossing [predict::path meas 90] {
        lappend path [dict get $crossing node] [dict get $crossing output]
    }
    expr {$path eq [ringCrossings meas 90]}
} -result 1

# arrival, full mode

test predict-3.1 {full T(0) is the start buffer} -body {
    predict::arrival full $full 0
} -match approx -result [ps 50]

test predict-3.2 {full T(3)} -body {
    predict::arrival full $full 3
} -match approx -result [ps [expr {50 + 61 + 81 + 73}]]

test predict-3.3 {full T(7), first loop} -body {
    predict::arrival full $full 7
} -match approx -result [ps [expr {50 + 61 + 81 + 73 + 80 + 71 + 79 + 74}]]

test predict-3.4 {full T(10), second loop through A1 and e2 B falling} -body {
    predict::arrival full $full 10
} -match approx -result [ps [expr {569 + 83 + 72 + 84}]]

test predict-3.5 {full T(14), two loops} -body {
    predict::arrival full $full 14
} -match approx -result [ps [expr {569 + 83 + 72 + 84 + 70 + 82 + 69 + 85}]]

test predict-3.6 {full T(17), third loop through A1 rising} -body {
    predict::arrival full $full 17
} -match approx -result [ps [expr {1114 + 67 + 81 + 73}]]

# arrival, meas mode

test predict-3.7 {meas T(7), preamble and first loop} -body {
    predict::arrival meas $meas 7
} -match approx -result [ps 569]

test predict-3.8 {meas T(8), e2 through A1 falling} -body {
    predict::arrival meas $meas 8
} -match approx -result [ps [expr {569 + 86}]]

test predict-3.9 {meas T(13), e2 through A1 rising} -body {
    predict::arrival meas $meas 13
} -match approx -result [ps [expr {655 + 70 + 82 + 69 + 85 + 65}]]

test predict-3.10 {meas T(18), third loop} -body {
    predict::arrival meas $meas 18
} -match approx -result [ps [expr {1026 + 80 + 71 + 79 + 74 + 86}]]

# windows, lo = T(P) - capture at node of P, hi = T(P+1) - capture at node of P+1

test predict-4.1 {full window P = 0} -body {
    predict::window full $full 0
} -match approx -result [list -Inf {*}[ps [expr {111 - 7}]]]

test predict-4.2 {full window P = 3} -body {
    predict::window full $full 3
} -match approx -result [ps [expr {265 - 6}] [expr {345 - 13}]]

test predict-4.3 {full window P = 7, t6 falls then t0 rises} -body {
    predict::window full $full 7
} -match approx -result [ps [expr {569 - 3}] [expr {652 - 12}]]

test predict-4.4 {full window P = 8} -body {
    predict::window full $full 8
} -match approx -result [ps [expr {652 - 12}] [expr {724 - 14}]]

test predict-4.5 {full window P = 14, t6 rises then t0 falls} -body {
    predict::window full $full 14
} -match approx -result [ps [expr {1114 - 16}] [expr {1181 - 7}]]

test predict-4.6 {full window P = 15} -body {
    predict::window full $full 15
} -match approx -result [ps [expr {1181 - 7}] [expr {1262 - 9}]]

test predict-4.7 {meas window P = 1, preamble} -body {
    predict::window meas $meas 1
} -match approx -result [ps [expr {111 - 7}] [expr {192 - 9}]]

test predict-4.8 {meas window P = 7, t6 falls then t2 rises} -body {
    predict::window meas $meas 7
} -match approx -result [ps [expr {569 - 3}] [expr {655 - 11}]]

test predict-4.9 {meas window P = 12} -body {
    predict::window meas $meas 12
} -match approx -result [ps [expr {961 - 16}] [expr {1026 - 6}]]

test predict-4.10 {meas window P = 17} -body {
    predict::window meas $meas 17
} -match approx -result [ps [expr {1330 - 3}] [expr {1416 - 11}]]

test predict-4.11 {full window P = 4} -body {
    predict::window full $full 4
} -match approx -result [ps [expr {345 - 13}] [expr {416 - 15}]]

test predict-4.12 {full window P = 4 with e3 rise and fall swapped} -body {
    set swapped [dict merge $full [dict create e3.rise 8.0e-11 e3.fall 7.0e-11]]
    predict::window full $swapped 4
} -match approx -result [ps [expr {335 - 13}] [expr {406 - 15}]]

test predict-4.13 {meas T(5) with e3 rise and fall swapped} -body {
    set swapped [dict merge $meas [dict create e3.rise 8.0e-11 e3.fall 7.0e-11]]
    list [predict::arrival meas $meas 5] [predict::arrival meas $swapped 5]
} -match approx -result [ps [expr {265 + 80 + 71}] [expr {265 + 70 + 71}]]

# code

test predict-5.1 {full codes} -body {
    lmap P {0 6 7 13 14 20 22} {predict::code full $P}
} -result {{0 0} {0 6} {1 0} {1 6} {2 0} {2 6} {3 1}}

test predict-5.2 {meas codes, preamble keeps P = 2 + 5N + m} -body {
    lmap P {0 1 2 6 7 12 13 21} {predict::code meas $P}
} -result {{0 -2} {0 -1} {0 0} {0 4} {1 0} {2 0} {2 1} {3 4}}

# nearest

test predict-6.1 {full, just below the P = 3/4 boundary at 331 ps} -body {
    nearestList full $full [ps 330.9]
} -match approx -result [list 3 {*}[ps 259 332]]

test predict-6.2 {full, just above the P = 3/4 boundary} -body {
    nearestList full $full [ps 331.1]
} -match approx -result [list 4 {*}[ps 332 401]]

test predict-6.3 {meas, just below the P = 7/8 boundary at 642.75 ps} -body {
    nearestList meas $meas [ps 642.7]
} -match approx -result [list 7 {*}[ps 566 644]]

test predict-6.4 {meas, just above the P = 7/8 boundary} -body {
    nearestList meas $meas [ps 642.8]
} -match approx -result [list 8 {*}[ps 644 717]]

test predict-6.5 {meas, just below the P = 12/13 boundary at 1019.5 ps} -body {
    lindex [nearestList meas $meas [ps 1019.4]] 0
} -result 12

test predict-6.6 {meas, just above the P = 12/13 boundary} -body {
    lindex [nearestList meas $meas [ps 1019.6]] 0
} -result 13

test predict-6.7 {exact tie goes to the smaller P} -body {
    list [lindex [nearestList full $uniform 2.0] 0] [lindex [nearestList full $uniform 2.000001] 0]
} -result {1 2}

test predict-6.8 {nearest returns the middle} -body {
    dict get [predict::nearest full $full [ps 331.1]] middle
} -match approx -result [ps 366.5]

test predict-6.8.1 {an inverted window is still its element's, and is returned when nearest} -body {
    # t4 sampled 200 ps late: crossing 5 (t4 falling) is taken before crossing 4,
    # so window 4 is inverted and a stop at its middle reads a bubble
    set late $full
    dict set late capture.t4.fall [expr {[dict get $full capture.t4.fall] + 200e-12}]
    lassign [predict::window full $late 4] lo4 hi4
    set found [predict::nearest full $late [expr {($lo4 + $hi4) / 2.0}]]
    list [expr {$hi4 < $lo4}] [dict get $found P] [expr {[dict get $found lo] == $lo4 && [dict get $found hi] == $hi4}]
} -result {1 4 1}

test predict-6.9 {nearest agrees with a scan of every window, inverted ones included} -body {
    set late $full
    dict set late capture.t4.fall [expr {[dict get $full capture.t4.fall] + 200e-12}]
    set wrong {}
    foreach mode {full meas full} delays [list $full $meas $late] {
        foreach target [ps 0 200 350 1000 2345 5600] {
            set best {}
            for {set P 1} {$P <= 90} {incr P} {
                lassign [predict::window $mode $delays $P] lo hi
                set distance [expr {abs(($lo + $hi) / 2.0 - $target)}]
                if {$best eq {} || $distance < [lindex $best 1]} {
                    set best [list $P $distance]
                }
            }
            set found [dict get [predict::nearest $mode $delays $target] P]
            if {$found != [lindex $best 0]} {
                lappend wrong $mode $target $found [lindex $best 0]
            }
        }
    }
    set wrong
} -result {}

test predict-6.10 {target past the counter range} -body {
    predict::nearest meas $meas 1e-7
} -returnCodes error -result {target 1e-07 s lies beyond the counter range of mode meas}

test predict-6.11 {target not a number} -body {
    predict::nearest full $full 800p
} -returnCodes error -match glob -result {target "800p" is not*}

# missing and bad delays

test predict-7.1 {missing arc} -body {
    predict::arrival full [dict remove $full e3.fall] 4
} -returnCodes error -result {missing delay "e3.fall"}

test predict-7.2 {arc not on the path is not needed} -body {
    predict::arrival full [dict remove $full e3.fall] 3
} -match approx -result [ps 265]

test predict-7.3 {missing capture} -body {
    predict::window full [dict remove $full capture.t2.fall] 3
} -returnCodes error -result {missing delay "capture.t2.fall"}

test predict-7.4 {meas delays lack the full-mode A1 arc} -body {
    predict::window full $meas 7
} -returnCodes error -result {missing delay "e0.a1.fall"}

test predict-7.5 {missing start} -body {
    predict::arrival meas [dict remove $meas start] 0
} -returnCodes error -result {missing delay "start"}

test predict-7.6 {non-number delay} -body {
    predict::arrival full [dict replace $full e1.fall fast] 2
} -returnCodes error -result {delay "e1.fall" is not a number: "fast"}

test predict-7.7 {unknown mode} -body {
    predict::window loop $full 3
} -returnCodes error -result {unknown mode "loop" (must be full or meas)}

test predict-7.8 {negative P} -body {
    predict::path full -1
} -returnCodes error -match glob -result {crossing count "-1" is not*}

# target parsing

test predict-8.1 {seconds and suffixes} -body {
    lmap text {8e-10 800p 0.8n 5.6n} {predict::parse_time $text}
} -match approx -result {8e-10 8e-10 8e-10 5.6e-9}

test predict-8.2 {unknown suffix} -body {
    predict::parse_time 800f
} -returnCodes error -match glob -result {time "800f" is not*}

test predict-8.3 {suffix alone} -body {
    predict::parse_time n
} -returnCodes error -match glob -result {time "n" is not*}

# command line

test predict-9.1 {CLI with a suffixed target} -body {
    runPredict full [file join $cases delays_full.txt] 800p
} -result {0 {P = 10
N = 1
m = 3
flag = none
interval = 8.335e-10
lo = 7.97e-10
hi = 8.7e-10}}

test predict-9.2 {CLI with a target in seconds} -body {
    lindex [runPredict full [file join $cases delays_full.txt] 8e-10] 1
} -result [lindex [runPredict full [file join $cases delays_full.txt] 800p] 1]

test predict-9.3 {CLI meas preamble} -body {
    runPredict meas [file join $cases delays_meas.txt] 100p
} -result {0 {P = 1
N = 0
m = -1
flag = preamble
interval = 1.435e-10
lo = 1.04e-10
hi = 1.83e-10}}

test predict-9.4 {CLI exits 1 on a garbled file} -body {
    runPredict meas [file join $cases delays_garbled.txt] 1n
} -match glob -result {1 {predict: *delays_garbled.txt:4: garbled line*}}

test predict-9.5 {CLI exits 1 on an unknown mode} -body {
    runPredict half [file join $cases delays_full.txt] 1n
} -match glob -result {1 {predict: unknown mode "half"*}}

test predict-9.6 {CLI exits 1 on a missing argument} -body {
    runPredict full [file join $cases delays_full.txt]
} -match glob -result {1 {predict: usage:*}}

test predict-9.7 {library load does not run the CLI} -body {
    exec [info nameofexecutable] << "source [list [file join $root scripts predict.tcl]]
        puts \[package present lapsel::predict\]"
} -result 1.0

cleanupTests
