# Lapsel TDC tap and counter decoder

package require Tcl 8.6

namespace eval decode {
    namespace export code
    variable rest {1 0 1 0 1 0 1}
}

proc decode::CheckInputs {mode taps count} {
    if {$mode ni {full meas}} {
        error "unknown mode \"$mode\" (must be full or meas)"
    }
    if {[catch {llength $taps} length] || $length != 7} {
        error "taps must be a list of exactly 7 values t0..t6, got \"$taps\""
    }
    foreach tap $taps index {0 1 2 3 4 5 6} {
        if {$tap ni {0 1}} {
            error "tap t$index is \"$tap\", not 0 or 1"
        }
    }
    if {![regexp {^0*([0-9]{1,2})$} $count -> digits] || [scan $digits %d] > 63} {
        error "count \"$count\" is not an integer in 0..63"
    }
    return [scan $digits %d]
}

proc decode::code {mode taps count} {
    variable rest
    set count [CheckInputs $mode $taps $count]

    # tap parity
    set q {}
    foreach tap $taps value $rest {
        lappend q [expr {$tap ^ $value}]
    }

    # meas preamble
    set first 0
    if {$mode eq "meas"} {
        set first 2
        lassign $q q0 q1
        if {!$q0 || !$q1} {
            set P [expr {$q0 + $q1}]
            if {$P != $q0 || [lsearch [lrange $q $P end] 1] >= 0} {
                error "garbled taps {$taps}: preamble not followed by rest values"
            }
            if {$count != 0} {
                error "count $count is inconsistent with taps {$taps} (edge still in the preamble)"
            }
            return [dict create P $P N 0 m [expr {$P - 2}] flag preamble q $q]
        }
    }

    # thermometer over the loop nodes
    set loop [lrange $q $first end]
    set length [llength $loop]
    set last [lindex $loop end]
    set m 0
    while {[lindex $loop $m] != $last} {
        incr m
    }
    foreach value [lrange $loop $m end] index [lrange {0 1 2 3 4 5 6} [expr {$first + $m}] end] {
        if {$value != $last} {
            error "garbled taps {$taps}: bubble at t$index"
        }
    }

    # loops from counter and t6 parity
    if {$last && $count == 0} {
        error "count 0 is inconsistent with taps {$taps} (t6 has fallen at least once)"
    }
    set loops [expr {$last ? 2 * $count - 1 : 2 * $count}]
    set P [expr {$first + $length * $loops + $m}]

    set flag none
    if {($m == 0 && $loops > 0) || $m == $length - 1} {
        set flag e6
    }
    return [dict create P $P N $loops m $m flag $flag q $q]
}

proc decode::main {arguments} {
    if {[llength $arguments] != 9} {
        error "usage: tclsh decode.tcl MODE T0 T1 T2 T3 T4 T5 T6 COUNT"
    }
    set result [code [lindex $arguments 0] [lrange $arguments 1 7] [lindex $arguments 8]]
    foreach key {P N m flag} {
        puts "$key = [dict get $result $key]"
    }
}

package provide lapsel::decode 1.0

if {[info script] eq $::argv0} {
    if {[catch {decode::main $::argv} message]} {
        puts stderr "decode: $message"
        exit 1
    }
}
