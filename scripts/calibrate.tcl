# Lapsel two-step calibration through the DTC inverter

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] predict.tcl]

namespace eval calibrate {
    namespace export grid passes apply_codes truth dtc_truth dtc elements \
            predicted_boundary interval_check worst main format_table write_table

    # tester's interval source
    # The grid stops at 8192 points (43.1 ns): 16 full loops take 23.7 ns at ss_cold on the
    # extracted core, and the DTC at code 0 adds up to about 3 ns more.
    variable origin 500e-12
    variable step 5.2e-12
    variable points 8192

    variable fine 0.01e-12
    variable conversions 0

    # full-loop (N, m) boundaries for the DTC step
    variable dtcBoundaries {{14 1} {14 2} {15 1} {15 2} {16 1} {16 2}}

    # measurement-mode loops for the element step
    variable loops 16

    # Eq. (2) covers measurement-mode boundaries from the end of the first pass on; at the
    # slow corners boundaries 1 and 2 lie above the grid's origin
    variable first_covered 3
}

# input checks

proc calibrate::CheckTable {name values} {
    if {[catch {llength $values} length] || $length != 256} {
        if {![string is integer -strict $length]} {
            set length "a malformed list"
        }
        error "DTC table $name must hold 256 delays (codes 0 to 255), got $length"
    }
    set code 0
    foreach value $values {
        if {![string is double -strict $value]} {
            error "DTC table $name, code $code: \"$value\" is not a number"
        }
        incr code
    }
}

proc calibrate::CheckCode {name code} {
    if {![regexp {^[0-9]{1,3}$} $code] || [scan $code %d] > 255} {
        error "$name \"$code\" is not a code in 0..255"
    }
    return [scan $code %d]
}

proc calibrate::Count {name value} {
    if {![regexp {^[0-9]+$} $value]} {
        error "$name \"$value\" is not a non-negative integer"
    }
    return [scan $value %d]
}

proc calibrate::Ps {seconds} {
    set text [format %.2f [expr {$seconds * 1e12}]]
    if {$text eq "-0.00"} {
        return 0.00
    }
    return $text
}

# interval grid and DTC passes

proc calibrate::grid {k} {
    variable origin
    variable step
    expr {$origin + $k * $step}
}

# DTC passes of code_p and code_n at full-loop code (N, m)
proc calibrate::passes {N m} {
    set N [Count N $N]
    set m [Count m $m]
    if {$m > 6} {
        error "m = $m is past the seven elements of the full loop"
    }
    set total [expr {$m >= 2 ? $N + 1 : $N}]
    list [expr {($total + 1) / 2}] [expr {$total / 2}]
}

# delays and truth

proc calibrate::apply_codes {delays rise fall codeP codeN} {
    CheckTable rise $rise
    CheckTable fall $fall
    set codeP [CheckCode code_p $codeP]
    set codeN [CheckCode code_n $codeN]
    dict set delays e1.rise [expr {[predict::Delay $delays e1.rise]
            + [lindex $rise $codeN] - [lindex $rise 128]}]
    dict set delays e1.fall [expr {[predict::Delay $delays e1.fall]
            + [lindex $fall $codeP] - [lindex $fall 128]}]
    return $delays
}

# element delay plus the capture of the crossing before, less its own
proc calibrate::Effective {mode delays k} {
    set crossing [predict::Crossing $mode $k]
    set previous [predict::Crossing $mode [expr {$k - 1}]]
    expr {[predict::Delay $delays [dict get $crossing arc]]
            + [predict::Capture $delays $previous] - [predict::Capture $delays $crossing]}
}

# Crossing 8 opens the second loop in both modes, well clear of the first pass.
proc calibrate::LoopArcs {mode} {
    set arcs {}
    set length [predict::LoopLength $mode]
    for {set k 8} {$k < 8 + 2 * $length} {incr k} {
        lappend arcs [dict get [predict::Crossing $mode $k] arc]
    }
    lsort -command [namespace which ArcOrder] $arcs
}

proc calibrate::ArcOrder {left right} {
    set leftStem [file rootname $left]
    set rightStem [file rootname $right]
    if {$leftStem ne $rightStem} {
        return [string compare $leftStem $rightStem]
    }
    expr {[string match *.rise $left] ? -1 : 1}
}

proc calibrate::truth {mode delays rise fall codeP codeN} {
    predict::CheckMode $mode
    set delays [apply_codes $delays $rise $fall $codeP $codeN]

    # first pass up to the capture of crossing 3
    set time [predict::Delay $delays start]
    for {set k 1} {$k <= 3} {incr k} {
        set time [expr {$time + [predict::Delay $delays [dict get [predict::Crossing $mode $k] arc]]}]
    }
    set result [dict create first [expr {$time - [predict::Capture $delays [predict::Crossing $mode 3]]}]]

    set length [predict::LoopLength $mode]
    for {set k 8} {$k < 8 + 2 * $length} {incr k} {
        set found([dict get [predict::Crossing $mode $k] arc]) [Effective $mode $delays $k]
    }
    foreach arc [LoopArcs $mode] {
        dict set result $arc $found($arc)
    }
    return $result
}

proc calibrate::dtc_truth {rise fall} {
    CheckTable rise $rise
    CheckTable fall $fall
    set result [dict create]
    foreach edge {rise fall} table [list $rise $fall] {
        set fastest [lindex $table 255]
        dict set result $edge [lmap value $table {expr {$value - $fastest}}]
    }
    return $result
}

# conversions

proc calibrate::Label {mode P codeP codeN} {
    return "boundary P = $P (mode $mode, code_p $codeP, code_n $codeN)"
}

proc calibrate::Convert {convert mode codeP codeN interval} {
    variable conversions
    incr conversions
    set where "at [Ps $interval] ps with code_p $codeP, code_n $codeN"
    if {[catch {{*}$convert $mode $codeP $codeN $interval} reading]} {
        error "conversion $where failed: $reading"
    }
    if {![regexp {^[0-9]+$} $reading]} {
        error "conversion $where returned \"$reading\", not a code P"
    }
    return [scan $reading %d]
}

proc calibrate::GridProbe {convert mode codeP codeN k} {
    Convert $convert $mode $codeP $codeN [grid $k]
}

proc calibrate::GridPlace {k} {
    return "[Ps [grid $k]] ps"
}

proc calibrate::CodeProbe {convert interval code} {
    Convert $convert meas $code 255 $interval
}

proc calibrate::CodePlace {code} {
    return "code_p $code"
}

proc calibrate::TimeProbe {convert interval} {
    Convert $convert meas 255 255 $interval
}

proc calibrate::TimePlace {interval} {
    format "%.3f ps" [expr {$interval * 1e12}]
}

# Lowest position that reads P or more. With gallop the bracket doubles up
# from lo, so probes stay near the boundary and a fault further up is met at
# its own boundary. Readings that fall back, or two codes skipped below P, stop
# the search, because a guessed boundary would pass a wrong delay to every later step.
proc calibrate::Search {label probe place P lo hi resolution gallop} {
    try {
        set low [{*}$probe $lo]
        if {$low >= $P} {
            error "the bottom of the search ([{*}$place $lo]) already reads $low"
        }
        if {$gallop} {
            set span $resolution
            while 1 {
                set next [expr {min($lo + $span, $hi)}]
                set reading [{*}$probe $next]
                if {$reading < $low} {
                    error "codes not monotone: $reading at [{*}$place $next]\
                            after $low at [{*}$place $lo]"
                }
                if {$reading >= $P} {
                    set hi $next
                    set high $reading
                    break
                }
                if {$next >= $hi} {
                    error "the top of the search ([{*}$place $next]) reads $reading,\
                            so P is never reached"
                }
                set lo $next
                set low $reading
                set span [expr {2 * $span}]
            }
        } else {
            set high [{*}$probe $hi]
            if {$high < $P} {
                error "the top of the search ([{*}$place $hi]) reads $high, so P is never reached"
            }
        }

        while {$hi - $lo > $resolution} {
            if {$resolution == 1} {
                set middle [expr {($lo + $hi) / 2}]
            } else {
                set middle [expr {($lo + $hi) / 2.0}]
            }
            set reading [{*}$probe $middle]
            if {$reading < $low || $reading > $high} {
                error "codes not monotone: $reading at [{*}$place $middle],\
                        between $low at [{*}$place $lo] and $high at [{*}$place $hi]"
            }
            if {$reading >= $P} {
                set hi $middle
                set high $reading
            } else {
                set lo $middle
                set low $reading
            }
        }
        # A window narrower than the grid step can be stepped over; two cannot.
        if {$high - $low > 2} {
            error "not bracketed: $low at [{*}$place $lo] and $high at [{*}$place $hi],\
                    so codes [expr {$low + 1}] to [expr {$high - 1}] never appear"
        }
    } on error message {
        error "$label: $message"
    }
    list $lo $low $hi $high
}

# first grid index at or above lo that reads P or more, and its reading
proc calibrate::GridCrossing {convert mode codeP codeN P lo} {
    variable points
    set label [Label $mode $P $codeP $codeN]
    set probe [list [namespace which GridProbe] $convert $mode $codeP $codeN]
    lrange [Search $label $probe [namespace which GridPlace] $P $lo [expr {$points - 1}] 1 1] 2 3
}

proc calibrate::GridBoundary {convert mode codeP codeN P lo} {
    lindex [GridCrossing $convert $mode $codeP $codeN $P $lo] 0
}

# Every boundary from the grid's origin up to P = top, each searched from the
# one before, so that a narrow, inverted or garbled window is named where it is.
# Where the last crossing already reads P, window P - 1 was narrower than the
# grid step and boundary P shares its grid index.
proc calibrate::Climb {convert mode codeP codeN top} {
    set k 0
    set reading [Convert $convert $mode $codeP $codeN [grid 0]]
    set result [dict create]
    for {set P [expr {$reading + 1}]} {$P <= $top} {incr P} {
        if {$reading < $P} {
            lassign [GridCrossing $convert $mode $codeP $codeN $P $k] k reading
        }
        dict set result $P $k
    }
    if {[dict size $result] == 0} {
        error "[Label $mode $top $codeP $codeN] already lies below the grid's origin"
    }
    return $result
}

# Section 3.4.1, full-loop mode

proc calibrate::dtc {convert args} {
    variable dtcBoundaries
    variable step
    set options [dict merge [dict create -boundaries $dtcBoundaries \
            -passes [namespace which passes]] $args]
    if {[dict size $options] != 2} {
        error "unknown option in \"$args\" (must be -boundaries or -passes)"
    }
    set boundaries [dict get $options -boundaries]
    if {[llength $boundaries] == 0} {
        error "no boundaries given for the DTC step"
    }
    set top 0
    foreach boundary $boundaries {
        if {[llength $boundary] != 2} {
            error "boundary \"$boundary\" is not a pair N m"
        }
        lassign $boundary N m
        set top [expr {max($top, 7 * [Count N $N] + [Count m $m])}]
    }
    set base [Climb $convert full 255 255 $top]

    foreach edge {rise fall} {
        set sum($edge) [lrepeat 256 0.0]
    }
    foreach boundary $boundaries {
        lassign $boundary N m
        set P [expr {7 * $N + $m}]
        lassign [{*}[dict get $options -passes] $N $m] count(fall) count(rise)
        if {$count(fall) < 1 || $count(rise) < 1} {
            error "code ($N, $m) makes no DTC pass of one polarity"
        }
        if {![dict exists $base $P]} {
            error "[Label full $P 255 255] already lies below the grid's origin"
        }
        set k0 [dict get $base $P]

        # A slower code only delays the boundary, so the search starts one step below base.
        foreach edge {fall rise} {
            for {set code 0} {$code < 255} {incr code} {
                if {$edge eq "fall"} {
                    set k [GridBoundary $convert full $code 255 $P [expr {$k0 - 1}]]
                } else {
                    set k [GridBoundary $convert full 255 $code $P [expr {$k0 - 1}]]
                }
                set increment [expr {($k - $k0) * $step / $count($edge)}]
                lset sum($edge) $code [expr {[lindex $sum($edge) $code] + $increment}]
            }
        }
    }

    set total [llength $boundaries]
    dict create \
            rise [lmap value $sum(rise) {expr {$value / $total}}] \
            fall [lmap value $sum(fall) {expr {$value / $total}}]
}

# Section 3.4.2, measurement mode

# boundary P at base codes, from grid index k and the code_p that just flips it
proc calibrate::Flip {convert fall P k} {
    set interval [grid $k]
    set label "[Label meas $P 255 255] at [Ps $interval] ps"
    set probe [list [namespace which CodeProbe] $convert $interval]
    lassign [Search $label $probe [namespace which CodePlace] $P 0 255 1 0] low - high -
    set shift [expr {([lindex $fall $low] + [lindex $fall $high]) / 2.0}]
    expr {$interval - $shift}
}

proc calibrate::PathSum {delays from to} {
    set sum 0.0
    for {set k $from} {$k <= $to} {incr k} {
        set arc [dict get [predict::Crossing meas $k] arc]
        set sum [expr {$sum + [dict get $delays $arc]}]
    }
    return $sum
}

proc calibrate::elements {convert increments args} {
    variable loops
    variable first_covered
    set options [dict merge [dict create -loops $loops] $args]
    if {[dict size $options] != 1} {
        error "unknown option in \"$args\" (must be -loops)"
    }
    if {[catch {dict exists $increments fall} found] || !$found} {
        error "DTC increments lack the fall table"
    }
    set fall [dict get $increments fall]
    CheckTable "fall increments" $fall
    set top [expr {2 + 5 * [Count loops [dict get $options -loops]]}]

    set boundary [dict create]
    dict for {P k} [Climb $convert meas 255 255 $top] {
        dict set boundary $P [Flip $convert $fall $P $k]
    }

    set previous {}
    dict for {P value} $boundary {
        if {$previous ne ""} {
            set arc [dict get [predict::Crossing meas $P] arc]
            lappend samples($arc) [expr {$value - $previous}]
        }
        set previous $value
    }
    set delays [dict create]
    foreach arc [LoopArcs meas] {
        if {![info exists samples($arc)]} {
            error "no boundary pair measures $arc below loop [dict get $options -loops]"
        }
        set values $samples($arc)
        dict set delays $arc [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
    }

    # The first-pass sum comes from the first ten boundaries that Eq. (2) covers, because
    # near 16 loops it would carry eight times the error of a loop's sum.
    set sums {}
    set covered [lmap P [dict keys $boundary] {expr {$P >= $first_covered ? $P : [continue]}}]
    foreach P [lrange $covered 0 9] {
        lappend sums [expr {[dict get $boundary $P] - [PathSum $delays 4 $P]}]
    }
    set first [expr {[tcl::mathop::+ {*}$sums] / [llength $sums]}]

    dict create delays [dict merge [dict create first $first] $delays] boundaries $boundary
}

# Eq. (2): the interval at which measurement-mode code P begins, the first-pass sum
# plus the effective delays of crossings 4 to P
proc calibrate::predicted_boundary {delays P} {
    expr {[dict get $delays first] + [PathSum $delays 4 $P]}
}

# Eq. (2) with calibrated delays against the converter's own boundaries
proc calibrate::interval_check {convert delays {from 500e-12} {to 1000e-12}} {
    variable fine
    variable first_covered
    set low [TimeProbe $convert $from]
    set high [TimeProbe $convert $to]
    set rows {}
    for {set P [expr {max($low + 1, $first_covered)}]} {$P <= $high} {incr P} {
        set label [Label meas $P 255 255]
        set probe [list [namespace which TimeProbe] $convert]
        lassign [Search $label $probe [namespace which TimePlace] $P $from $to $fine 0] lo - hi -
        set found [expr {($lo + $hi) / 2.0}]
        set predicted [predicted_boundary $delays $P]
        lappend rows [list $P $predicted $found]
    }
    if {[llength $rows] == 0} {
        error "no code boundary lies between [Ps $from] and [Ps $to] ps"
    }
    return $rows
}

# figures

# label and value of the largest magnitude; the first wins a tie
proc calibrate::worst {pairs} {
    if {[catch {dict size $pairs} size] || $size == 0} {
        error "no values to pick the worst from"
    }
    set best {}
    foreach {label value} $pairs {
        if {![string is double -strict $value]} {
            error "value of $label is not a number: \"$value\""
        }
        if {$best eq "" || abs($value) > abs([lindex $best 1])} {
            set best [list $label $value]
        }
    }
    return $best
}

proc calibrate::main {convert meas full rise fall args} {
    variable conversions
    set dtcOptions {}
    set elementOptions {}
    foreach {option value} $args {
        switch -- $option {
            -boundaries { lappend dtcOptions $option $value }
            -loops { lappend elementOptions $option $value }
            default { error "unknown option \"$option\" (must be -boundaries or -loops)" }
        }
    }

    # truth first, so that a bad input stops before any conversion
    set expected [truth meas $meas $rise $fall 255 255]
    truth full $full $rise $fall 255 255
    set expectedIncrements [dtc_truth $rise $fall]

    set conversions 0
    set increments [dtc $convert {*}$dtcOptions]
    set table [elements $convert $increments {*}$elementOptions]
    set delays [dict get $table delays]
    set intervals [interval_check $convert $delays]

    set errors {}
    dict for {arc value} $delays {
        lappend errors $arc [expr {($value - [dict get $expected $arc]) * 1e12}]
    }
    lassign [worst $errors] calAt calError

    set errors {}
    foreach row $intervals {
        lassign $row P predicted found
        lappend errors $P [expr {($predicted - $found) * 1e12}]
    }
    lassign [worst $errors] intervalAt intervalError

    set errors {}
    foreach edge {rise fall} {
        set code 0
        foreach value [dict get $increments $edge] truth [dict get $expectedIncrements $edge] {
            lappend errors "$edge $code" [expr {($value - $truth) * 1e12}]
            incr code
        }
    }
    lassign [worst $errors] dtcAt dtcError

    dict create \
            cal_error_ps [expr {abs($calError)}] cal_error_at $calAt \
            interval_error_ps [expr {abs($intervalError)}] interval_error_at $intervalAt \
            dtc_error_ps [expr {abs($dtcError)}] dtc_error_at $dtcAt \
            conversions $conversions \
            delays $delays truth $expected \
            increments $increments true_increments $expectedIncrements \
            intervals $intervals boundaries [dict get $table boundaries]
}

# record

proc calibrate::format_table {result} {
    set lines {}
    lappend lines "Lapsel calibration, measurement mode at codes 255" ""
    lappend lines [format "%-10s %-5s %14s %10s %10s" element edge "calibrated ps" "true ps" "error ps"]
    dict for {arc value} [dict get $result delays] {
        set truth [dict get $result truth $arc]
        if {$arc eq "first"} {
            set element "first pass"
            set edge -
        } else {
            set element [file rootname $arc]
            set edge [string range [file extension $arc] 1 end]
        }
        lappend lines [format "%-10s %-5s %14s %10s %10s" $element $edge [Ps $value] [Ps $truth] \
                [Ps [expr {$value - $truth}]]]
    }

    lappend lines "" "DTC increments over code 255, full-loop mode"
    lappend lines [format "%-5s %12s %10s %12s %10s" code "rise cal ps" "true ps" "fall cal ps" "true ps"]
    foreach code {0 32 64 128 192 224 240 254 255} {
        set row [list $code]
        foreach edge {rise fall} {
            lappend row [Ps [lindex [dict get $result increments $edge] $code]] \
                    [Ps [lindex [dict get $result true_increments $edge] $code]]
        }
        lappend lines [format "%-5s %12s %10s %12s %10s" {*}$row]
    }

    lappend lines "" "Interval check, 500 to 1000 ps"
    lappend lines [format "%-5s %14s %10s %10s" P "predicted ps" "found ps" "error ps"]
    foreach row [dict get $result intervals] {
        lassign $row P predicted found
        lappend lines [format "%-5s %14s %10s %10s" $P [Ps $predicted] [Ps $found] \
                [Ps [expr {$predicted - $found}]]]
    }

    lappend lines ""
    foreach figure {cal_error interval_error dtc_error} prefix {"" "P = " ""} {
        lappend lines [format "%-18s %8.2f  (%s%s)" ${figure}_ps \
                [dict get $result ${figure}_ps] $prefix [dict get $result ${figure}_at]]
    }
    lappend lines [format "%-18s %8d" conversions [dict get $result conversions]]
    join $lines \n
}

proc calibrate::write_table {result file} {
    set text [format_table $result]
    set channel [open $file w]
    try {
        puts $channel $text
    } finally {
        close $channel
    }
}

package provide lapsel::calibrate 1.0
