# Tests for scripts/decode.tcl

package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts decode.tcl]

# gate-level ring model

proc oai21 {a1 a2 b} {
    expr {!(($a1 || $a2) && $b)}
}

# Mode select is modelled as A2 held high on e0 in meas mode and on e2 in
# full mode.
proc ringOutputs {mode start nodes} {
    lassign $nodes t0 t1 t2 t3 t4 t5 t6
    set e0A2 [expr {$mode eq "meas"}]
    set e2A2 [expr {$mode eq "full"}]
    list [oai21 $t6 $e0A2 $start] [expr {!$t0}] [oai21 $t6 $e2A2 $t1] \
            [expr {!$t2}] [expr {!$t3}] [expr {!$t4}] [expr {!$t5}]
}

# taps and count after P output crossings, one toggle at a time
proc ringState {mode P} {
    set nodes {1 0 1 0 1 0 1}
    set falls 0
    for {set k 1} {$k <= $P} {incr k} {
        set unstable {}
        foreach node $nodes output [ringOutputs $mode 1 $nodes] index {0 1 2 3 4 5 6} {
            if {$node != $output} {
                lappend unstable $index
            }
        }
        if {[llength $unstable] != 1} {
            error "ring model has unstable nodes {$unstable} at crossing $k"
        }
        set index [lindex $unstable 0]
        lset nodes $index [expr {![lindex $nodes $index]}]
        if {$index == 6 && [lindex $nodes 6] == 0} {
            incr falls
        }
    }
    list $nodes [expr {$falls % 64}]
}

proc expectedCode {mode P} {
    if {$mode eq "full"} {
        set N [expr {$P / 7}]
        set m [expr {$P % 7}]
        set length 7
    } elseif {$P < 2} {
        return [list $P 0 [expr {$P - 2}] preamble]
    } else {
        set N [expr {($P - 2) / 5}]
        set m [expr {($P - 2) % 5}]
        set length 5
    }
    set flag none
    if {($m == 0 && $N > 0) || $m == $length - 1} {
        set flag e6
    }
    list $P $N $m $flag
}

proc decodeList {mode taps count} {
    set result [decode::code $mode $taps $count]
    dict with result {
        list $P $N $m $flag
    }
}

proc runDecode {args} {
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::root scripts decode.tcl] {*}$args} output options]} {
        set status [lindex [dict get $options -errorcode] end]
    }
    list $status $output
}

# model sanity

test decode-1.1 {ring model rests at 1010101 with start low} -body {
    list [ringOutputs full 0 {1 0 1 0 1 0 1}] [ringOutputs meas 0 {1 0 1 0 1 0 1}]
} -result {{1 0 1 0 1 0 1} {1 0 1 0 1 0 1}}

test decode-1.2 {ring model in meas mode skips e0 and e1 after the preamble} -body {
    ringState meas 8
} -result {{0 1 1 1 0 1 0} 1}

# known answers, mode taps count -> P N m flag

set knownAnswers {
    full {1 0 1 0 1 0 1} 0   0 0 0 none
    full {0 0 1 0 1 0 1} 0   1 0 1 none
    full {0 1 1 0 1 0 1} 0   2 0 2 none
    full {0 1 0 0 1 0 1} 0   3 0 3 none
    full {0 1 0 1 1 0 1} 0   4 0 4 none
    full {0 1 0 1 0 0 1} 0   5 0 5 none
    full {0 1 0 1 0 1 1} 0   6 0 6 e6
    full {0 1 0 1 0 1 0} 1   7 1 0 e6
    full {1 1 0 1 0 1 0} 1   8 1 1 none
    full {1 0 0 1 0 1 0} 1   9 1 2 none
    full {1 0 1 1 0 1 0} 1  10 1 3 none
    full {1 0 1 0 0 1 0} 1  11 1 4 none
    full {1 0 1 0 1 1 0} 1  12 1 5 none
    full {1 0 1 0 1 0 0} 1  13 1 6 e6
    full {1 0 1 0 1 0 1} 1  14 2 0 e6
    full {0 0 1 0 1 0 1} 1  15 2 1 none
    full {0 1 1 0 1 0 1} 1  16 2 2 none
    full {0 1 0 0 1 0 1} 1  17 2 3 none
    full {0 1 0 1 1 0 1} 1  18 2 4 none
    full {0 1 0 1 0 0 1} 1  19 2 5 none
    full {0 1 0 1 0 1 1} 1  20 2 6 e6
    full {0 1 0 1 0 1 0} 2  21 3 0 e6
    full {1 1 0 1 0 1 0} 2  22 3 1 none
    full {1 0 0 1 0 1 0} 2  23 3 2 none
    full {1 0 1 1 0 1 0} 2  24 3 3 none
    full {1 0 1 0 0 1 0} 2  25 3 4 none
    full {1 0 1 0 1 1 0} 2  26 3 5 none
    full {1 0 1 0 1 0 0} 2  27 3 6 e6
    meas {1 0 1 0 1 0 1} 0   0 0 -2 preamble
    meas {0 0 1 0 1 0 1} 0   1 0 -1 preamble
    meas {0 1 1 0 1 0 1} 0   2 0 0 none
    meas {0 1 0 0 1 0 1} 0   3 0 1 none
    meas {0 1 0 1 1 0 1} 0   4 0 2 none
    meas {0 1 0 1 0 0 1} 0   5 0 3 none
    meas {0 1 0 1 0 1 1} 0   6 0 4 e6
    meas {0 1 0 1 0 1 0} 1   7 1 0 e6
    meas {0 1 1 1 0 1 0} 1   8 1 1 none
    meas {0 1 1 0 0 1 0} 1   9 1 2 none
    meas {0 1 1 0 1 1 0} 1  10 1 3 none
    meas {0 1 1 0 1 0 0} 1  11 1 4 e6
    meas {0 1 1 0 1 0 1} 1  12 2 0 e6
    meas {0 1 0 0 1 0 1} 1  13 2 1 none
    meas {0 1 0 1 1 0 1} 1  14 2 2 none
    meas {0 1 0 1 0 0 1} 1  15 2 3 none
    meas {0 1 0 1 0 1 1} 1  16 2 4 e6
    meas {0 1 0 1 0 1 0} 2  17 3 0 e6
    meas {0 1 1 1 0 1 0} 2  18 3 1 none
    meas {0 1 1 0 0 1 0} 2  19 3 2 none
    meas {0 1 1 0 1 1 0} 2  20 3 3 none
    meas {0 1 1 0 1 0 0} 2  21 3 4 e6
}

foreach {mode taps count P N m flag} $knownAnswers {
    test decode-2.$mode.$P "$mode code for P = $P" -body {
        decodeList $mode $taps $count
    } -result [list $P $N $m $flag]
}

test decode-2.1 {late loops: full count 40 with t6 risen} -body {
    decodeList full {1 0 0 1 0 1 0} 40
} -result {555 79 2 none}

test decode-2.2 {late loops: meas count 63 with t6 fallen} -body {
    decodeList meas {0 1 0 1 0 1 0} 63
} -result {627 125 0 e6}

test decode-2.3 {count with leading zero is decimal} -body {
    decodeList full {1 0 1 0 1 0 1} 010
} -result {140 20 0 e6}

test decode-2.4 {result carries the tap parities} -body {
    dict get [decode::code full {0 1 0 0 1 0 1} 0] q
} -result {1 1 1 0 0 0 0}

# round trip against the gate model

test decode-3.1 {every P up to 90 decodes back, full mode} -body {
    set wrong {}
    for {set P 0} {$P <= 90} {incr P} {
        lassign [ringState full $P] taps count
        set got [decodeList full $taps $count]
        if {$got ne [expectedCode full $P]} {
            lappend wrong $P $got
        }
    }
    set wrong
} -result {}

test decode-3.2 {every P up to 90 decodes back, meas mode} -body {
    set wrong {}
    for {set P 0} {$P <= 90} {incr P} {
        lassign [ringState meas $P] taps count
        set got [decodeList meas $taps $count]
        if {$got ne [expectedCode meas $P]} {
            lappend wrong $P $got
        }
    }
    set wrong
} -result {}

# rejected input

test decode-4.1 {six taps} -body {
    decode::code full {1 0 1 0 1 0} 0
} -returnCodes error -match glob -result {*exactly 7 values*}

test decode-4.2 {eight taps} -body {
    decode::code meas {1 0 1 0 1 0 1 0} 0
} -returnCodes error -match glob -result {*exactly 7 values*}

test decode-4.3 {tap of 2} -body {
    decode::code full {1 0 2 0 1 0 1} 0
} -returnCodes error -result {tap t2 is "2", not 0 or 1}

test decode-4.4 {tap not a list} -body {
    decode::code full "1 0 \{1 0 1 0 1" 0
} -returnCodes error -match glob -result {*exactly 7 values*}

test decode-4.5 {full bubble} -body {
    decode::code full {0 1 1 1 1 0 1} 0
} -returnCodes error -match glob -result {garbled taps *bubble at t3}

test decode-4.6 {meas bubble in the loop} -body {
    decode::code meas {0 1 0 1 1 1 1} 0
} -returnCodes error -match glob -result {garbled taps *bubble at t5}

test decode-4.7 {meas t1 moved without t0} -body {
    decode::code meas {1 1 1 0 1 0 1} 0
} -returnCodes error -match glob -result {garbled taps *preamble*}

test decode-4.8 {meas loop moved before the preamble finished} -body {
    decode::code meas {0 0 0 0 1 0 1} 0
} -returnCodes error -match glob -result {garbled taps *preamble*}

test decode-4.9 {t6 fallen with count 0} -body {
    decode::code full {0 1 0 1 0 1 0} 0
} -returnCodes error -match glob -result {count 0 is inconsistent*}

test decode-4.10 {meas preamble with a nonzero count} -body {
    decode::code meas {1 0 1 0 1 0 1} 1
} -returnCodes error -match glob -result {count 1 is inconsistent*}

test decode-4.11 {unknown mode} -body {
    decode::code loop {1 0 1 0 1 0 1} 0
} -returnCodes error -result {unknown mode "loop" (must be full or meas)}

test decode-4.12 {count of 64} -body {
    decode::code full {1 0 1 0 1 0 1} 64
} -returnCodes error -result {count "64" is not an integer in 0..63}

test decode-4.13 {negative count} -body {
    decode::code full {1 0 1 0 1 0 1} -1
} -returnCodes error -match glob -result {count "-1" is not*}

test decode-4.14 {count not an integer} -body {
    decode::code full {1 0 1 0 1 0 1} 1.0
} -returnCodes error -match glob -result {count "1.0" is not*}

# command line

test decode-5.1 {CLI prints the code} -body {
    runDecode full 0 1 0 1 0 1 0 1
} -result {0 {P = 7
N = 1
m = 0
flag = e6}}

test decode-5.2 {CLI preamble} -body {
    runDecode meas 0 0 1 0 1 0 1 0
} -result {0 {P = 1
N = 0
m = -1
flag = preamble}}

test decode-5.3 {CLI exits 1 on a bubble} -body {
    runDecode full 0 1 1 1 1 0 1 0
} -match glob -result {1 {decode: garbled taps*}}

test decode-5.4 {CLI exits 1 on a short argument list} -body {
    runDecode full 0 1 0 1 0 1 0
} -match glob -result {1 {decode: usage:*}}

test decode-5.5 {library load does not run the CLI} -body {
    exec [info nameofexecutable] << "source [list [file join $root scripts decode.tcl]]
        puts \[package present lapsel::decode\]"
} -result 1.0

cleanupTests
