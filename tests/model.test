# Tests for the real-number model (rtl/lapsel_model.sv) through scripts/model.tcl

package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts predict.tcl]
source [file join $root scripts decode.tcl]
source [file join $root scripts model.tcl]

set buildDir [file join $root build model]
set vvp [model::build $buildDir]
set paramFile [file join $cases model_params.txt]
set params [model::read_params $paramFile]
set handle [model::open $vvp $paramFile]

# helpers

proc ps {value} {
    expr {$value * 1e-12}
}

# predict delays of one mode with the DTC rule applied
proc modeDelays {mode code_p code_n} {
    set delays [dict get $::params $mode]
    foreach edge {rise fall} code [list $code_n $code_p] {
        set table [dict get $::params $edge]
        dict set delays e1.$edge [expr {[dict get $delays e1.$edge]
                + [lindex $table $code] - [lindex $table 128]}]
    }
    return $delays
}

proc dtcStep {edge code} {
    set table [dict get $::params $edge]
    expr {[lindex $table $code] - [lindex $table 128]}
}

proc position {mode code_p code_n interval} {
    set result [model::convert $::handle $mode $code_p $code_n $interval]
    dict get [decode::code $mode [dict get $result taps] [dict get $result count]] P
}

# codes read 0.05 ps before and after the model's lower boundary of code P
proc straddle {mode code_p code_n P} {
    set lo [model::bound $::handle $mode $code_p $code_n $P]
    list [position $mode $code_p $code_n [expr {$lo - [ps 0.05]}]] \
            [position $mode $code_p $code_n [expr {$lo + [ps 0.05]}]]
}

proc runHarness {params input} {
    set status 0
    if {[catch {exec vvp -n $::vvp +params=$params << $input} output]} {
        set status 1
    }
    list $status [lindex [split $output \n] 0]
}

# Eq. (2) boundaries

test model-bound-full-first {start, e0 from B, less the t0 falling capture} -body {
    format %.3f [expr {[model::bound $handle full 128 128 1] * 1e12}]
} -result [format %.3f [expr {52.345 + 61.207 - 12.400}]]

test model-bound-meas-loop {preamble, one pass, then e2 from fb rising t2} -body {
    format %.3f [expr {[model::bound $handle meas 128 128 8] * 1e12}]
} -result [format %.3f [expr {52.345 + 61.207 + 99.742 + 80.931 + 96.442 + 89.613
        + 100.228 + 91.337 + 96.384 + 21.370}]]

foreach {name mode code_p code_n} {
    full-mid full 128 128
    full-codes full 40 220
    meas-mid meas 128 128
    meas-codes meas 255 0
} {
    test model-bound-predict-$name "Eq. (2) equals predict::window's lo ($mode, $code_p, $code_n)" -body {
        set delays [modeDelays $mode $code_p $code_n]
        set off {}
        foreach P {1 2 3 4 5 6 7 8 9 10 13 14 15 22 57 89 122 171 286 400} {
            set lo [lindex [predict::window $mode $delays $P] 0]
            set bound [model::bound $handle $mode $code_p $code_n $P]
            if {abs($bound - $lo) > [ps 0.01]} {
                lappend off $P [expr {($bound - $lo) * 1e12}]
            }
        }
        return $off
    } -result {}
}

# conversions either side of a boundary

foreach {name mode code_p code_n P} {
    full-1 full 128 128 1
    full-7 full 128 128 7
    full-8 full 128 128 8
    full-14 full 128 128 14
    full-122 full 128 128 122
    full-286 full 128 128 286
    full-888 full 128 128 888
    full-codes-125 full 17 201 125
    meas-1 meas 128 128 1
    meas-2 meas 128 128 2
    meas-3 meas 128 128 3
    meas-7 meas 128 128 7
    meas-8 meas 128 128 8
    meas-89 meas 128 128 89
    meas-171 meas 128 128 171
    meas-636 meas 128 128 636
    meas-codes-90 meas 230 9 90
} {
    test model-convert-$name "code $P of $mode mode starts at its Eq. (2) boundary" -body {
        straddle $mode $code_p $code_n $P
    } -result [list [expr {$P - 1}] $P]
}

test model-convert-between {the middle of a window, far from both boundaries} -body {
    set lo [model::bound $handle full 128 128 60]
    set hi [model::bound $handle full 128 128 61]
    position full 128 128 [expr {($lo + $hi) / 2}]
} -result 60

# DTC code moves a full-loop boundary

# Passes through e1 up to crossing P = 7N + m are N, plus one when m >= 2,
# the first one falling (code_p), then alternating.
test model-dtc-shift {boundary moves by passes of each edge times the DTC step} -body {
    set off {}
    foreach {P falls rises} {22 2 1 23 2 2 33 3 2 120 9 8 121 9 9 126 9 9} {
        set base [model::bound $handle full 128 128 $P]
        set byFall [expr {[model::bound $handle full 30 128 $P] - $base}]
        set byRise [expr {[model::bound $handle full 128 250 $P] - $base}]
        set wantFall [expr {$falls * [dtcStep fall 30]}]
        set wantRise [expr {$rises * [dtcStep rise 250]}]
        if {abs($byFall - $wantFall) > [ps 0.01] || abs($byRise - $wantRise) > [ps 0.01]} {
            lappend off $P [expr {$byFall * 1e12}] [expr {$byRise * 1e12}]
        }
    }
    return $off
} -result {}

test model-dtc-shift-steps {the steps used above are large and of both signs} -body {
    list [expr {[dtcStep fall 30] > [ps 20]}] [expr {[dtcStep rise 250] < [ps -10]}]
} -result {1 1}

foreach P {23 33 120} {
    test model-dtc-convert-$P "code $P at its moved boundary, both DACs off centre" -body {
        straddle full 30 250 $P
    } -result [list [expr {$P - 1}] $P]
}

# ring runs

foreach {name mode code_p code_n loops} {
    full-mid full 128 128 3
    full-codes full 60 190 2
    meas-mid meas 128 128 3
    meas-codes meas 60 190 2
} {
    test model-ring-$name "ring crossings follow the path and its arcs ($mode, $code_p, $code_n)" -body {
        set delays [modeDelays $mode $code_p $code_n]
        set crossings [model::ring $handle $mode $code_p $code_n $loops]
        set count [expr {$mode eq "full" ? 7 * $loops : 2 + 5 * $loops}]
        set off {}

        lassign [lindex $crossings 0] node edge time
        if {$node ne "start_i" || $edge ne "rise"
                || abs($time - [dict get $delays start]) > [ps 0.001]} {
            lappend off 0 [lindex $crossings 0]
        }
        set k 0
        foreach crossing [lrange $crossings 1 $count] expected [predict::path $mode $count] {
            incr k
            lassign $crossing node edge now
            set arc [dict get $expected arc]
            if {$node ne [dict get $expected node] || $edge ne [dict get $expected output]
                    || abs($now - $time - [dict get $delays $arc]) > [ps 0.001]} {
                lappend off $k $arc $crossing
            }
            set time $now
        }
        return $off
    } -result {}
}

# Every node must cross alternately, starting away from its rest value, and end
# at rest: crossings that break the order, then the nodes with an odd count.
proc restOrder {crossings} {
    set level [dict create start_i 0 t0 1 t1 0 t2 1 t3 0 t4 1 t5 0 t6 1]
    set wrong {}
    foreach crossing $crossings {
        lassign $crossing node edge
        set value [expr {$edge eq "rise"}]
        if {$value == [dict get $level $node]} {
            lappend wrong $crossing
        }
        dict set level $node $value
    }
    dict for {node value} $level {
        if {$value != [dict get {start_i 0 t0 1 t1 0 t2 1 t3 0 t4 1 t5 0 t6 1} $node]} {
            lappend wrong $node
        }
    }
    return $wrong
}

test model-ring-rest {after start falls the ring comes back to rest} -body {
    list [restOrder [model::ring $handle full 128 128 2]] \
            [restOrder [model::ring $handle meas 200 40 3]]
} -result {{} {}}

# With e0's B fall faster than its A1 rise, start falling at t6's rise reaches t0
# before the loop edge does, and the loop edge must then be swallowed.
test model-ring-overtake {start's fall overtakes the loop edge at e0} -body {
    set other [model::open $vvp [file join $cases model_overtake.txt]]
    try {
        set crossings [model::ring $other full 128 128 2]
    } finally {
        model::close $other
    }
    list [restOrder $crossings] [lrange [lindex $crossings end] 0 1]
} -result {{} {start_i fall}}

# errors

test model-error-missing-file {a parameter file that is not there} -body {
    set other [model::open $vvp [file join $cases model_nokit.txt]]
    model::convert $other full 128 128 [ps 500]
} -returnCodes error -match glob -result {model: cannot open parameter file *model_nokit.txt}

test model-error-garbled {a line that is not key and value} -body {
    set other [model::open $vvp [file join $cases model_garbled.txt]]
    model::convert $other meas 128 128 [ps 500]
} -returnCodes error -match glob -result {model: *model_garbled.txt:3: unparsed line "meas.e3.rise = 87.105"*}

test model-error-duplicate {a key set twice} -body {
    set other [model::open $vvp [file join $cases model_duplicate.txt]]
    model::convert $other meas 128 128 [ps 500]
} -returnCodes error -match glob -result {model: *model_duplicate.txt:4: duplicate key meas.e3.rise}

test model-error-unknown {a key the model does not know} -body {
    set other [model::open $vvp [file join $cases model_unknown.txt]]
    model::convert $other meas 128 128 [ps 500]
} -returnCodes error -match glob -result {model: *model_unknown.txt:2: unknown key meas.e7.rise}

test model-error-unset-arc {a ring that needs a delay the file lacks} -body {
    set other [model::open $vvp [file join $cases model_partial.txt]]
    model::ring $other meas 128 128 2
} -returnCodes error -result {model: parameter meas.e4.fall is not set}

test model-ring-only-runs {ring delays alone are enough for a ring run at codes 128} -body {
    set other [model::open $vvp [file join $cases model_ring_only.txt]]
    try {
        set crossings [model::ring $other meas 128 128 2]
    } finally {
        model::close $other
    }
    lsearch $crossings {start_i fall *}
} -result 13

test model-error-unset-capture {a conversion needs the capture paths} -body {
    set other [model::open $vvp [file join $cases model_ring_only.txt]]
    model::convert $other meas 128 128 [ps 500]
} -returnCodes error -match glob -result {model: parameter meas.capture.t*.* is not set}

test model-error-unset-dtc {codes off 128 need the DTC table} -body {
    set other [model::open $vvp [file join $cases model_ring_only.txt]]
    model::ring $other meas 200 128 2
} -returnCodes error -result {model: parameter dtc.fall.200 is not set}

test model-error-command {the harness refuses a command it does not know} -body {
    runHarness $paramFile "measure full 128 128 500\n"
} -result {1 {error unknown command "measure full 128 128 500"}}

test model-error-interval {a negative interval} -body {
    runHarness $paramFile "convert full 128 128 -5\n"
} -match glob -result {1 {error interval -5.000 ps lies outside the counter's range (0 to *)}}

test model-error-past-range {an interval that would wrap the counter} -body {
    set lo [lindex [predict::window full [modeDelays full 128 128] 889] 0]
    model::convert $handle full 128 128 [expr {$lo + [ps 0.05]}]
} -returnCodes error -match glob -result {model: interval * ps lies outside the counter's range (0 to *)}

test model-quit {quit ends the harness cleanly} -body {
    runHarness $paramFile "check full 128 128 1\nquit\n"
} -result {0 {bound 1 101.152000}}

test model-error-code {a code outside the DAC range} -body {
    model::convert $handle full 256 128 [ps 500]
} -returnCodes error -result {code_p "256" is not an integer in 0..255}

test model-error-mode {a mode that is neither meas nor full} -body {
    model::convert $handle nokit 128 128 [ps 500]
} -returnCodes error -result {unknown mode "nokit" (must be full or meas)}

# parameter files

test model-params-roundtrip {written and read back unchanged} -body {
    set path [file join $buildDir roundtrip.txt]
    model::write_params $path [dict get $params meas] [dict get $params full] \
            [dict get $params rise] [dict get $params fall]
    expr {[model::read_params $path] eq $params}
} -result 1

test model-params-fill {an arc one mode lacks is taken from the other} -body {
    set path [file join $buildDir fill.txt]
    set meas [dict remove [dict get $params meas] e0.a1.rise]
    set full [dict remove [dict get $params full] e2.b.fall capture.t6.fall]
    model::write_params $path $meas $full
    set back [model::read_params $path]
    list [expr {[dict get $back meas e0.a1.rise] == [dict get $params full e0.a1.rise]}] \
            [expr {[dict get $back full e2.b.fall] == [dict get $params meas e2.b.fall]}] \
            [expr {[dict get $back full capture.t6.fall] == [dict get $params meas capture.t6.fall]}] \
            [dict get $back rise]
} -result {1 1 1 {}}

test model-params-short-table {a DTC table must hold 256 values} -body {
    model::write_params [file join $buildDir short.txt] {} {} {1e-10 2e-10} {1e-10 2e-10}
} -returnCodes error -result {DTC rise table has 2 values, not 256}

test model-params-read-garbled {the Tcl reader refuses what the model refuses} -body {
    list [catch {model::read_params [file join $cases model_garbled.txt]} a] $a \
            [catch {model::read_params [file join $cases model_duplicate.txt]} b] $b \
            [catch {model::read_params [file join $cases model_unknown.txt]} c] $c
} -match glob -result [list 1 {*model_garbled.txt:3: unparsed line*} \
        1 {*model_duplicate.txt:4: duplicate key meas.e3.rise} \
        1 {*model_unknown.txt:2: unknown key meas.e7.rise}]

model::close $handle
cleanupTests
