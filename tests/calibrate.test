# Tests for scripts/calibrate.tcl

package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts calibrate.tcl]

set meas [predict::read_delays [file join $cases calibrate_meas.txt]]
set full [predict::read_delays [file join $cases calibrate_full.txt]]
set law [predict::read_delays [file join $cases calibrate_dtc.txt]]

proc dtcTable {d0 x} {
    set table {}
    for {set code 0} {$code < 256} {incr code} {
        lappend table [expr {$d0 + $x * 255.0 / (255 + 2 * $code)}]
    }
    return $table
}
set rise [dtcTable [dict get $law rise.d0] [dict get $law rise.x]]
set fall [dtcTable [dict get $law fall.d0] [dict get $law fall.x]]

# fake converter

# Boundaries follow predict.tcl's windows with the DTC rule applied. A node
# taken out of order reads as a bubble, as the decoder would report it.
proc makeFake {name meas full rise fall {limit Inf}} {
    global fake
    array unset fake $name,*
    array set fake [list $name,meas $meas $name,full $full $name,rise $rise \
            $name,fall $fall $name,limit $limit]
    return [list fakeConvert $name]
}

proc fakeTables {name mode codeP codeN} {
    global fake
    set key $name,$mode,$codeP,$codeN
    if {[info exists fake($key)]} {
        return $fake($key)
    }
    set delays [calibrate::apply_codes $fake($name,$mode) $fake($name,rise) \
            $fake($name,fall) $codeP $codeN]
    set time [predict::Delay $delays start]
    set highest -Inf
    set boundaries {}
    set rising {}
    set last [predict::LastCrossing $mode]
    for {set k 1} {$k <= $last && $time < 50e-9} {incr k} {
        set crossing [predict::Crossing $mode $k]
        set time [expr {$time + [predict::Delay $delays [dict get $crossing arc]]}]
        set boundary [expr {$time - [predict::Capture $delays $crossing]}]
        lappend boundaries $boundary
        set highest [expr {max($highest, $boundary)}]
        lappend rising $highest
    }

    # lowest boundary from each crossing on
    set lowest Inf
    set trailing {}
    foreach boundary [lreverse $boundaries] {
        set lowest [expr {min($lowest, $boundary)}]
        lappend trailing $lowest
    }
    set fake($key) [list $rising [lreverse $trailing]]
}

proc fakeConvert {name mode codeP codeN interval} {
    global fake
    if {$mode ni {full meas}} {
        error "fake converter: unknown mode $mode"
    }
    lassign [fakeTables $name $mode $codeP $codeN] rising trailing
    set P [expr {[lsearch -sorted -real -bisect $rising $interval] + 1}]
    if {$P >= [llength $rising]} {
        error "interval past the range of the fake ring"
    }
    if {[lindex $trailing $P] <= $interval} {
        error "garbled taps: bubble after crossing $P"
    }
    expr {min($P, $fake($name,limit))}
}

set good [makeFake good $meas $full $rise $fall]

# A thermometer on the grid: the reading at index k counts the edges at or
# below k, and a reading past fallAt drops to zero.
proc stepped {edges fallAt mode codeP codeN interval} {
    set k [expr {round(($interval - 500e-12) / 5.2e-12)}]
    if {$k > $fallAt} {
        return 0
    }
    set reading 0
    foreach edge $edges {
        if {$edge <= $k} {
            incr reading
        }
    }
    return $reading
}

proc gridSearch {edges P {fallAt Inf}} {
    set calibrate::conversions 0
    set k [calibrate::GridBoundary [list stepped $edges $fallAt] meas 255 255 $P 0]
    list $k $calibrate::conversions
}

# largest difference over every code, ps
proc dtcError {found} {
    set worst 0.0
    foreach edge {rise fall} {
        foreach got [dict get $found $edge] want [dict get [calibrate::dtc_truth $::rise $::fall] $edge] {
            set worst [expr {max($worst, abs($got - $want) * 1e12)}]
        }
    }
    return $worst
}

# DTC error over the limit each pass count allows
proc dtcMargin {boundary} {
    lassign $boundary N m
    lassign [calibrate::passes $N $m] fallPasses risePasses
    set found [calibrate::dtc $::good -boundaries [list $boundary]]
    set truth [calibrate::dtc_truth $::rise $::fall]
    set worst 0.0
    foreach edge {rise fall} passes [list $risePasses $fallPasses] {
        foreach got [dict get $found $edge] want [dict get $truth $edge] {
            set worst [expr {max($worst, abs($got - $want) / (5.2e-12 / $passes))}]
        }
    }
    return $worst
}

proc goodResult {} {
    global goodResult good meas full rise fall
    if {![info exists goodResult]} {
        set goodResult [calibrate::main $good $meas $full $rise $fall]
    }
    return $goodResult
}

customMatch list {apply {{expected actual} {expr {[list {*}$expected] eq [list {*}$actual]}}}}

proc ps {seconds} {
    format %.2f [expr {$seconds * 1e12}]
}

# grid and passes

test calibrate-1.1 {interval grid origin and step} -body {
    list [ps [calibrate::grid 0]] [ps [calibrate::grid 10]] [ps [calibrate::grid 8191]]
} -result {500.00 552.00 43093.20}

test calibrate-1.2 {DTC passes of code_p and code_n, m = 1 and 2 at odd and even N} -body {
    lmap code {{16 2} {16 1} {15 2} {15 1} {14 2} {14 1} {14 0} {1 1} {0 2}} {
        calibrate::passes {*}$code
    }
} -result {{9 8} {8 8} {8 8} {8 7} {8 7} {7 7} {7 7} {1 0} {1 0}}

test calibrate-1.3 {DTC passes match the full-loop path} -body {
    set wrong {}
    for {set N 0} {$N <= 17} {incr N} {
        for {set m 0} {$m < 7} {incr m} {
            set count(fall) 0
            set count(rise) 0
            foreach crossing [predict::path full [expr {7 * $N + $m}]] {
                if {[dict get $crossing element] eq "e1"} {
                    incr count([dict get $crossing input])
                }
            }
            if {[calibrate::passes $N $m] ne [list $count(fall) $count(rise)]} {
                lappend wrong [list $N $m]
            }
        }
    }
    set wrong
} -result {}

test calibrate-1.4 {m past the loop} -body {
    calibrate::passes 3 7
} -returnCodes error -result {m = 7 is past the seven elements of the full loop}

test calibrate-1.5 {negative N} -body {
    calibrate::passes -1 2
} -returnCodes error -result {N "-1" is not a non-negative integer}

# truth

test calibrate-2.1 {measurement-mode effective delays, both capture signs} -body {
    set truth [calibrate::truth meas $meas $rise $fall 255 255]
    lmap arc {e2.a1.rise e2.a1.fall e3.rise e4.rise e5.fall e6.fall} {
        ps [dict get $truth $arc]
    }
} -result {75.00 101.00 98.00 90.00 33.00 116.00}

test calibrate-2.2 {first-pass sum with the DTC at code_p 255} -body {
    set expected [expr {48 + 62 + 168 + 76 + 12
            + ([lindex $fall 255] - [lindex $fall 128]) * 1e12}]
    expr {abs([dict get [calibrate::truth meas $meas $rise $fall 255 255] first] * 1e12
            - $expected) < 1e-6}
} -result 1

test calibrate-2.3 {first-pass sum follows code_p, not code_n} -body {
    set base [dict get [calibrate::truth meas $meas $rise $fall 255 255] first]
    set slowFall [dict get [calibrate::truth meas $meas $rise $fall 0 255] first]
    set slowRise [dict get [calibrate::truth meas $meas $rise $fall 255 0] first]
    list [ps [expr {$slowFall - $base}]] [ps [expr {$slowRise - $base}]]
} -result {116.00 0.00}

test calibrate-2.4 {full-loop truth holds every loop arc in order} -body {
    dict keys [calibrate::truth full $full $rise $fall 255 255]
} -match list -result {first e0.a1.rise e0.a1.fall e1.rise e1.fall e2.b.rise e2.b.fall e3.rise e3.fall
    e4.rise e4.fall e5.rise e5.fall e6.rise e6.fall}

test calibrate-2.5 {full-loop DTC effective delay at code_n 255} -body {
    set expected [expr {171 + [lindex $rise 255] * 1e12 - [lindex $rise 128] * 1e12 + 22 - 14}]
    expr {abs([dict get [calibrate::truth full $full $rise $fall 255 255] e1.rise] * 1e12
            - $expected) < 1e-6}
} -result 1

test calibrate-2.6 {true DTC increments} -body {
    set truth [calibrate::dtc_truth $rise $fall]
    list [ps [lindex [dict get $truth rise] 0]] [ps [lindex [dict get $truth fall] 0]] \
            [lindex [dict get $truth rise] 255] [lindex [dict get $truth fall] 255]
} -result {124.00 116.00 0.0 0.0}

test calibrate-2.7 {wrong mode} -body {
    calibrate::truth half $meas $rise $fall 255 255
} -returnCodes error -result {unknown mode "half" (must be full or meas)}

test calibrate-2.8 {delays lacking a key} -body {
    calibrate::truth meas [dict remove $meas e4.fall] $rise $fall 255 255
} -returnCodes error -result {missing delay "e4.fall"}

test calibrate-2.9 {DTC table of 255 values} -body {
    calibrate::truth meas $meas [lrange $rise 0 254] $fall 255 255
} -returnCodes error -result {DTC table rise must hold 256 delays (codes 0 to 255), got 255}

test calibrate-2.10 {DTC table with a word in it} -body {
    calibrate::dtc_truth $rise [lreplace $fall 7 7 80p]
} -returnCodes error -result {DTC table fall, code 7: "80p" is not a number}

test calibrate-2.11 {code past 255} -body {
    calibrate::truth meas $meas $rise $fall 256 255
} -returnCodes error -result {code_p "256" is not a code in 0..255}

# worst

test calibrate-3.1 {worst, larger last} -body {
    calibrate::worst {e3.rise 0.4 e4.fall 0.9}
} -result {e4.fall 0.9}

test calibrate-3.2 {worst, larger first} -body {
    calibrate::worst {e4.fall 0.9 e3.rise 0.4}
} -result {e4.fall 0.9}

test calibrate-3.3 {worst by magnitude, negative last and first} -body {
    list [calibrate::worst {a 1.5 b -3.0}] [calibrate::worst {b -3.0 a 1.5}]
} -result {{b -3.0} {b -3.0}}

test calibrate-3.4 {worst of nothing} -body {
    calibrate::worst {}
} -returnCodes error -result {no values to pick the worst from}

test calibrate-3.5 {worst of a word} -body {
    calibrate::worst {a 1.0 b high}
} -returnCodes error -result {value of b is not a number: "high"}

# grid search

test calibrate-4.1 {grid search finds the first index reading P} -body {
    gridSearch {100 200 300} 2
} -result {200 16}

test calibrate-4.2 {window narrower than the grid step} -body {
    lindex [gridSearch {100 200 200 300} 2] 0
} -result 200

test calibrate-4.3 {code P - 1 stepped over, narrower than the grid step} -body {
    lindex [gridSearch {100 200 200 300} 3] 0
} -result 200

test calibrate-4.3.1 {two codes below P skipped} -body {
    gridSearch {100 200 200 200 300} 4
} -returnCodes error -result {boundary P = 4 (mode meas, code_p 255, code_n 255): not bracketed: 1 at 1534.80 ps and 4 at 1540.00 ps, so codes 2 to 3 never appear}

test calibrate-4.3.2 {two codes skipped at and above P} -body {
    gridSearch {100 200 200 200 300} 2
} -returnCodes error -result {boundary P = 2 (mode meas, code_p 255, code_n 255): not bracketed: 1 at 1534.80 ps and 4 at 1540.00 ps, so codes 2 to 3 never appear}

test calibrate-4.4 {range that never reaches P} -body {
    gridSearch {100} 2
} -returnCodes error -result {boundary P = 2 (mode meas, code_p 255, code_n 255): the top of the search (43093.20 ps) reads 1, so P is never reached}

test calibrate-4.5 {reading that falls back} -body {
    gridSearch {100 200 300 2000} 4 1000
} -returnCodes error -match glob -result {boundary P = 4 (mode meas, code_p 255, code_n 255): codes not monotone: 0 at *}

test calibrate-4.6 {converter error names the boundary} -body {
    calibrate::GridBoundary {apply {{mode codeP codeN interval} {error "garbled taps {1 1 1 0 1 0 1}: bubble at t3"}}} \
            full 40 255 99 0
} -returnCodes error -result {boundary P = 99 (mode full, code_p 40, code_n 255): conversion at 500.00 ps with code_p 40, code_n 255 failed: garbled taps {1 1 1 0 1 0 1}: bubble at t3}

test calibrate-4.7 {converter answer that is not a code} -body {
    calibrate::GridBoundary {apply {{mode codeP codeN interval} {return 7.5}}} meas 255 255 9 0
} -returnCodes error -match glob -result {boundary P = 9 (mode meas*returned "7.5", not a code P}

test calibrate-4.8 {lower bound already past P} -body {
    calibrate::GridBoundary [list stepped {10 20} Inf] meas 255 255 2 30
} -returnCodes error -result {boundary P = 2 (mode meas, code_p 255, code_n 255): the bottom of the search (656.00 ps) already reads 2}

# Section 3.4.1

test calibrate-5.1 {DTC increments within 0.6 ps at every code} -body {
    set found [calibrate::dtc $good]
    list [expr {[dtcError $found] < 0.6}] \
            [lindex [dict get $found rise] 255] [lindex [dict get $found fall] 255]
} -result {1 0.0 0.0}

test calibrate-5.2 {m = 1 at even N} -body {
    expr {[dtcMargin {14 1}] < 1.0}
} -result 1

test calibrate-5.3 {m = 2 at even N} -body {
    expr {[dtcMargin {14 2}] < 1.0}
} -result 1

test calibrate-5.4 {m = 1 at odd N} -body {
    expr {[dtcMargin {15 1}] < 1.0}
} -result 1

test calibrate-5.5 {m = 2 at odd N} -body {
    expr {[dtcMargin {15 2}] < 1.0}
} -result 1

test calibrate-5.6 {divisor one pass high is caught} -body {
    set found [calibrate::dtc $good -passes {apply {{N m} {
        lmap count [calibrate::passes $N $m] {expr {$count + 1}}
    }}}]
    expr {[dtcError $found] > 5.0}
} -result 1

test calibrate-5.7 {swapped polarity is caught} -body {
    set found [calibrate::dtc $good -boundaries {{16 2}} -passes {apply {{N m} {
        lreverse [calibrate::passes $N $m]
    }}}]
    expr {[dtcError $found] > 5.0}
} -result 1

test calibrate-5.8 {unknown option} -body {
    calibrate::dtc $good -loops 3
} -returnCodes error -result {unknown option in "-loops 3" (must be -boundaries or -passes)}

# whole calibration

test calibrate-6.1 {calibrated effective delays within 1 ps} -body {
    set result [goodResult]
    set far {}
    dict for {arc value} [dict get $result delays] {
        if {abs($value - [dict get $result truth $arc]) > 1e-12} {
            lappend far $arc
        }
    }
    list {*}[dict keys [dict get $result delays]] $far [expr {[dict get $result cal_error_ps] < 1.0}]
} -match list -result {first e2.a1.rise e2.a1.fall e3.rise e3.fall e4.rise e4.fall e5.rise e5.fall
    e6.rise e6.fall {} 1}

test calibrate-6.2 {element step reads only the code_p increments} -body {
    set increments [dict get [goodResult] increments]
    set expected [dict get [goodResult] delays]
    dict set increments rise [lrepeat 256 1e-9]
    set found [dict get [calibrate::elements $good $increments] delays]
    set far {}
    dict for {arc value} $found {
        if {abs($value - [dict get $expected $arc]) > 1e-15} {
            lappend far $arc
        }
    }
    set far
} -result {}

test calibrate-6.3 {element step with doubled code_p increments is off} -body {
    set increments [dict get [goodResult] increments]
    dict set increments fall [lmap value [dict get $increments fall] {expr {2 * $value}}]
    set found [dict get [calibrate::elements $good $increments] delays]
    set truth [dict get [goodResult] truth]
    expr {abs([dict get $found first] - [dict get $truth first]) > 1e-12}
} -result 1

test calibrate-6.3.1 {first-pass sum right when the first pass ends past the grid's origin} -body {
    # start 300 ps later puts boundary P 2 at 584 ps, above the grid's 500 ps; counted as a
    # first-pass sum it would pull the average about 5 ps low
    set late [dict replace $meas start [expr {[dict get $meas start] + 300e-12}]]
    set lateFake [makeFake late $late $full $rise $fall]
    set found [dict get [calibrate::elements $lateFake [dict get [goodResult] increments]] delays]
    set truth [dict get [calibrate::truth meas $late $rise $fall 255 255] first]
    list [expr {abs([dict get $found first] - $truth) < 1e-12}] [expr {[dict get $found first] > 600e-12}]
} -result {1 1}

test calibrate-6.4 {converter boundaries match predict's windows} -body {
    set delays [calibrate::apply_codes $meas $rise $fall 255 255]
    lmap row [dict get [goodResult] intervals] {
        lassign $row P predicted found
        set expected [lindex [predict::window meas $delays $P] 0]
        list $P [expr {abs($found - $expected) < 0.01e-12}]
    }
} -result {{5 1} {6 1} {7 1} {8 1} {9 1} {10 1}}

test calibrate-6.4.1 {the interval check leaves out the first pass's boundaries} -body {
    set delays [dict get [goodResult] delays]
    # boundaries P 1 to 4 lie at 128, 284, 337 and 446 ps
    lmap row [calibrate::interval_check $good $delays 100e-12 500e-12] {lindex $row 0}
} -result {3 4}

test calibrate-6.5 {interval and DTC figures} -body {
    set result [goodResult]
    list [expr {[dict get $result interval_error_ps] < 1.0}] \
            [expr {[dict get $result dtc_error_ps] < 0.6}]
} -result {1 1}

test calibrate-6.6 {conversions a corner} -body {
    set total [dict get [goodResult] conversions]
    expr {$total > 10000 && $total < 100000}
} -result 1

test calibrate-6.7 {negative effective delay stops at its boundary} -body {
    set bad $meas
    dict set bad capture.t4.fall 1.5e-10
    set convert [makeFake negative $bad $full $rise $fall]
    catch {calibrate::main $convert $bad $full $rise $fall} message
    list [regexp {^boundary P = (14|15) \(mode meas, code_p 255, code_n 255\): } $message] \
            [expr {[dict get [calibrate::truth meas $bad $rise $fall 255 255] e4.rise] < 0}]
} -result {1 1}

test calibrate-6.8 {garbled conversion stops the calibration} -body {
    proc garbled {mode codeP codeN interval} {
        if {$mode eq "full" && $codeP == 100} {
            error "garbled taps {1 0 1 1 0 1 1}: bubble at t3"
        }
        fakeConvert good $mode $codeP $codeN $interval
    }
    calibrate::main garbled $meas $full $rise $fall
} -returnCodes error -match glob -result {boundary P = 99 (mode full, code_p 100, code_n 255): conversion at * failed: garbled taps {1 0 1 1 0 1 1}: bubble at t3}

test calibrate-6.9 {range that never reaches the DTC boundaries} -body {
    calibrate::main [makeFake short $meas $full $rise $fall 100] $meas $full $rise $fall
} -returnCodes error -result {boundary P = 101 (mode full, code_p 255, code_n 255): the top of the search (43093.20 ps) reads 100, so P is never reached}

test calibrate-6.10 {short DTC table stops before any conversion} -body {
    calibrate::main {apply {args {error "converter called"}}} $meas $full $rise [lrange $fall 1 end]
} -returnCodes error -result {DTC table fall must hold 256 delays (codes 0 to 255), got 255}

test calibrate-6.11 {full-loop delays lacking a key} -body {
    calibrate::main {apply {args {error "converter called"}}} $meas [dict remove $full e0.a1.fall] $rise $fall
} -returnCodes error -result {missing delay "e0.a1.fall"}

test calibrate-6.12 {unknown option} -body {
    calibrate::main $good $meas $full $rise $fall -steps 10
} -returnCodes error -result {unknown option "-steps" (must be -boundaries or -loops)}

# Eq. (2)

set eq2Delays [dict create first 300e-12 e2.a1.rise 10e-12 e2.a1.fall 20e-12 e3.rise 30e-12 \
        e3.fall 40e-12 e4.rise 50e-12 e4.fall 60e-12 e5.rise 70e-12 e5.fall 80e-12 \
        e6.rise 90e-12 e6.fall 100e-12]

test calibrate-6.13 {Eq. (2) boundaries: first pass alone, then e3 fall, e4 rise, e5 fall, e6 rise, e2 fall} -body {
    lmap P {3 4 8} { ps [calibrate::predicted_boundary $eq2Delays $P] }
} -result {300.00 340.00 580.00}

test calibrate-6.14 {Eq. (2) without the first-pass sum} -body {
    calibrate::predicted_boundary [dict remove $eq2Delays first] 4
} -returnCodes error -result {key "first" not known in dictionary}

# record

test calibrate-7.1 {table rows and figures} -body {
    set lines [split [calibrate::format_table [goodResult]] \n]
    list [llength [lsearch -all -regexp $lines {^e[2-6]\S* +(rise|fall) +-?[0-9.]+ +-?[0-9.]+ +-?[0-9.]+$}]] \
            [llength [lsearch -all -regexp $lines {^first pass +- }]] \
            [llength [lsearch -all -regexp $lines {^(cal|interval|dtc)_error_ps +[0-9.]+  \(}]] \
            [llength [lsearch -all -regexp $lines {^conversions +[0-9]+$}]]
} -result {10 1 3 1}

test calibrate-7.2 {table file} -setup {
    set file [makeFile {} calibrate_table.txt]
} -body {
    calibrate::write_table [goodResult] $file
    set channel [open $file]
    set text [read $channel]
    close $channel
    expr {$text eq "[calibrate::format_table [goodResult]]\n"}
} -cleanup {
    removeFile calibrate_table.txt
} -result 1

cleanupTests
