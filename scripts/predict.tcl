# Lapsel TDC edge timing and code prediction

package require Tcl 8.6

namespace eval predict {
    namespace export path arrival window nearest code read_delays parse_time
}

# input checks

proc predict::CheckMode {mode} {
    if {$mode ni {full meas}} {
        error "unknown mode \"$mode\" (must be full or meas)"
    }
}

proc predict::Crossings {value} {
    if {![regexp {^[0-9]+$} $value]} {
        error "crossing count \"$value\" is not a non-negative integer"
    }
    return [scan $value %d]
}

proc predict::IsNumber {value} {
    regexp {^[-+]?([0-9]+(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value
}

proc predict::LoopLength {mode} {
    expr {$mode eq "full" ? 7 : 5}
}

# highest P before the count wraps
proc predict::LastCrossing {mode} {
    expr {$mode eq "full" ? 7 * 126 + 6 : 2 + 5 * 126 + 4}
}

# single crossing

proc predict::Crossing {mode k} {
    set input [expr {$k % 2 ? "rise" : "fall"}]
    set output [expr {$k % 2 ? "fall" : "rise"}]
    if {$mode eq "full"} {
        set index [expr {($k - 1) % 7}]
    } else {
        set index [expr {$k < 3 ? $k - 1 : 2 + ($k - 3) % 5}]
    }

    if {$index == 0 && $k == 1} {
        set arc e0.b.$input
    } elseif {$index == 0} {
        set arc e0.a1.$input
    } elseif {$index == 2 && ($mode eq "full" || $k == 3)} {
        set arc e2.b.$input
    } elseif {$index == 2} {
        set arc e2.a1.$input
    } else {
        set arc e$index.$input
    }
    return [dict create element e$index arc $arc input $input \
            node t$index output $output]
}

proc predict::Delay {delays key} {
    if {![dict exists $delays $key]} {
        error "missing delay \"$key\""
    }
    set value [dict get $delays $key]
    if {![string is double -strict $value]} {
        error "delay \"$key\" is not a number: \"$value\""
    }
    return $value
}

proc predict::Capture {delays crossing} {
    Delay $delays capture.[dict get $crossing node].[dict get $crossing output]
}

# public procedures

proc predict::path {mode P} {
    CheckMode $mode
    set P [Crossings $P]
    set result {}
    for {set k 1} {$k <= $P} {incr k} {
        lappend result [Crossing $mode $k]
    }
    return $result
}

proc predict::arrival {mode delays P} {
    CheckMode $mode
    set P [Crossings $P]
    set time [Delay $delays start]
    for {set k 1} {$k <= $P} {incr k} {
        set time [expr {$time + [Delay $delays [dict get [Crossing $mode $k] arc]]}]
    }
    return $time
}

proc predict::window {mode delays P} {
    set time [arrival $mode $delays $P]
    set P [Crossings $P]
    set next [Crossing $mode [expr {$P + 1}]]
    set hi [expr {$time + [Delay $delays [dict get $next arc]] - [Capture $delays $next]}]
    if {$P == 0} {
        set lo -Inf
    } else {
        set lo [expr {$time - [Capture $delays [Crossing $mode $P]]}]
    }
    return [list $lo $hi]
}

proc predict::nearest {mode delays target} {
    CheckMode $mode
    if {![string is double -strict $target] || !($target > -Inf && $target < Inf)} {
        error "target \"$target\" is not a finite number of seconds"
    }
    set length [LoopLength $mode]
    set last [LastCrossing $mode]

    # Window P runs from boundary P to boundary P + 1, the stop times from which crossing P
    # and the next one are taken. Unequal capture paths can make it narrow or inverted, and
    # an inverted window is still the element's: a stop at its middle reads a bubble.
    set time [Delay $delays start]
    set boundary {}
    for {set k 1} {$k <= $last + 1} {incr k} {
        set crossing [Crossing $mode $k]
        set time [expr {$time + [Delay $delays [dict get $crossing arc]]}]
        lappend boundary [expr {$time - [Capture $delays $crossing]}]
    }
    if {$target > [lindex $boundary end]} {
        error "target [format %g $target] s lies beyond the counter range of mode $mode"
    }

    # a whole loop of windows past the target ends the search
    set past 0
    for {set P 1} {$P <= $last} {incr P} {
        set lo [lindex $boundary [expr {$P - 1}]]
        set hi [lindex $boundary $P]
        set middle [expr {($lo + $hi) / 2.0}]
        set distance [expr {abs($middle - $target)}]
        if {$P == 1 || $distance < $best(distance)} {
            array set best [list P $P lo $lo hi $hi middle $middle distance $distance]
        }
        if {min($lo, $hi) - $target > $best(distance)} {
            if {[incr past] >= $length} {
                break
            }
        } else {
            set past 0
        }
    }
    return [dict create P $best(P) lo $best(lo) hi $best(hi) middle $best(middle)]
}

proc predict::code {mode P} {
    CheckMode $mode
    set P [Crossings $P]
    if {$mode eq "full"} {
        return [list [expr {$P / 7}] [expr {$P % 7}]]
    }

    # preamble keeps P = 2 + 5N + m
    if {$P < 2} {
        return [list 0 [expr {$P - 2}]]
    }
    return [list [expr {($P - 2) / 5}] [expr {($P - 2) % 5}]]
}

proc predict::Flag {mode P} {
    lassign [code $mode $P] N m
    if {$mode eq "meas" && $P < 2} {
        return preamble
    }
    if {($m == 0 && $N > 0) || $m == [LoopLength $mode] - 1} {
        return e6
    }
    return none
}

# delay files

proc predict::read_delays {file} {
    set channel [open $file r]
    try {
        set text [read $channel]
    } finally {
        close $channel
    }

    set delays [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] in {* #}} {
            continue
        }
        set where "$file:$number"
        if {![regexp {^([A-Za-z][A-Za-z0-9_.]*)\s*=\s*(\S+)$} $line -> name value]} {
            error "$where: garbled line \"$line\" (expected name = value)"
        }
        if {![IsNumber $value]} {
            error "$where: value of $name is not a number: \"$value\""
        }
        if {[dict exists $delays $name]} {
            error "$where: duplicate delay $name (first set on line $seen($name))"
        }

        # Convert with scan, because expr would read a value such as 010 as octal.
        dict set delays $name [scan $value %g]
        set seen($name) $number
    }
    return $delays
}

proc predict::parse_time {text} {
    set value $text
    set scale 1.0
    switch -- [string index $text end] {
        p { set scale 1e-12 }
        n { set scale 1e-9 }
    }
    if {$scale != 1.0} {
        set value [string range $text 0 end-1]
    }
    if {![IsNumber $value]} {
        error "time \"$text\" is not a number of seconds or a value with suffix p or n"
    }
    return [expr {[scan $value %g] * $scale}]
}

# command line

proc predict::main {arguments} {
    if {[llength $arguments] != 3} {
        error "usage: tclsh predict.tcl MODE DELAYFILE TARGET"
    }
    lassign $arguments mode file target
    CheckMode $mode
    set target [parse_time $target]
    set delays [read_delays $file]

    set found [nearest $mode $delays $target]
    set P [dict get $found P]
    lassign [code $mode $P] N m
    puts "P = $P"
    puts "N = $N"
    puts "m = $m"
    puts "flag = [Flag $mode $P]"
    foreach key {middle lo hi} label {interval lo hi} {
        puts "$label = [format %.6g [dict get $found $key]]"
    }
}

package provide lapsel::predict 1.0

if {[info script] eq $::argv0} {
    if {[catch {predict::main $::argv} message]} {
        puts stderr "predict: $message"
        exit 1
    }
}
