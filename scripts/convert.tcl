# Lapsel convert bench: block delays and capture paths in place, then conversions on the top
#
# Run by signoff as a command bench (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR,
# SIGNOFF_CORNER set). LAPSEL_INTERVAL (800p, 1.2n) converts one interval in both modes
# instead, for `make measure`; LAPSEL_SWEEP runs one of the recorded sweeps.

package require Tcl 8.6

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts characterise.tcl]
source [file join $root scripts decode.tcl]

namespace eval convert {
    namespace import ::characterise::*
    variable root $::root
    # count and taps are read this long after stop (ripple carry at ss_cold)
    variable read_after 10e-9
}

# conversions on the top

proc convert::tap6_after {mode P} {
    # t6 rests high and toggles once a completed loop
    set N [lindex [predict::code $mode $P] 0]
    expr {$N % 2 ? 0 : 1}
}

proc convert::plan {delays} {
    upvar #0 characterise::loop_length loop_length
    set plan {}
    if {[info exists ::env(LAPSEL_SWEEP)]} {
        return [sweep_plan $::env(LAPSEL_SWEEP) $delays]
    }
    if {[info exists ::env(LAPSEL_INTERVAL)]} {
        set interval [predict::parse_time $::env(LAPSEL_INTERVAL)]
        foreach mode {full meas} {
            lappend plan [dict create name measure_$mode mode $mode interval $interval]
        }
        return $plan
    }
    foreach mode {full meas} {
        set table [dict get $delays $mode]
        set near [predict::nearest $mode $table 800e-12]
        lappend plan [dict create name code_error_$mode mode $mode \
                interval [dict get $near middle] P [dict get $near P]]
        set P16 [expr {($mode eq "meas" ? 2 : 0) + 16 * [dict get $loop_length $mode]}]
        lassign [predict::window $mode $table $P16] lo hi
        set near [predict::nearest $mode $table [expr {($lo + $hi) / 2.0}]]
        lappend plan [dict create name long_error_$mode mode $mode \
                interval [dict get $near middle] P [dict get $near P]]
    }

    # a first conversion that leaves latch 6 at 0 (the case where a counter
    # clocked on the rising edge would count when stop falls)
    foreach entry $plan {
        if {[tap6_after [dict get $entry mode] [dict get $entry P]] == 0} {
            set plan [concat [list $entry] [lsearch -all -inline -not -exact $plan $entry]]
            break
        }
    }
    return $plan
}

# Recorded sweeps: dr4 steps stop by 1 ps across the boundary of the measurement-mode
# element nearest 800 ps, dr8 by 2 ps across the first t6 edge, carry by 1 ps across
# the 32nd fall of t6 (count 31 to 32), and range converts 20 intervals a mode spread
# over the counter's range.
proc convert::sweep_plan {kind delays} {
    set table [dict get $delays meas]
    switch -- $kind {
        dr4 {
            set P [dict get [predict::nearest meas $table 800e-12] P]
            set boundary [lindex [predict::window meas $table $P] 1]
            set steps {-10 10 1e-12}
        }
        dr8 {
            set boundary [lindex [predict::window meas $table 7] 0]
            set steps {-20 20 2e-12}
        }
        carry {
            set boundary [lindex [predict::window meas $table [expr {7 + 10 * 31}]] 0]
            set steps {-10 10 1e-12}
        }
        range {
            return [range_plan $delays]
        }
        period {
            return [period_plan $delays]
        }
        default { error "unknown sweep \"$kind\" (dr4, dr8, carry, range or period)" }
    }
    lassign $steps first last size
    set plan {}
    for {set step $first} {$step <= $last} {incr step} {
        lappend plan [dict create name sweep_$kind mode meas \
                interval [expr {$boundary + $step * $size}] boundary $boundary]
    }
    return $plan
}

# Stop in 2 ps steps over one measurement-mode ring period, from the start of the second loop
# (P 7) to the same place one period on (P 17), so every element and edge of the loop is crossed.
proc convert::period_plan {delays} {
    set table [dict get $delays meas]
    set first [lindex [predict::window meas $table 7] 0]
    set last [lindex [predict::window meas $table 17] 0]
    set plan {}
    for {set k 0} {$first + $k * 2e-12 < $last} {incr k} {
        lappend plan [dict create name sweep_period mode meas \
                interval [expr {$first + $k * 2e-12}] boundary $first]
    }
    return $plan
}

proc convert::range_plan {delays} {
    set plan {}
    foreach mode {meas full} {
        set table [dict get $delays $mode]
        set last [expr {[predict::LastCrossing $mode] - 2}]
        for {set j 0} {$j < 20} {incr j} {
            set P [expr {int(round(8 + $j * ($last - 8) / 19.0))}]
            lassign [predict::window $mode $table $P] lo hi
            set near [predict::nearest $mode $table [expr {($lo + $hi) / 2.0}]]
            lappend plan [dict create name sweep_range mode $mode P [dict get $near P] \
                    interval [dict get $near middle]]
        }
    }
    return $plan
}

proc convert::top_run {plan name} {
    variable read_after
    set first_mode [dict get [lindex $plan 0] mode]
    array set sources [list start {0 0} stop {0 0} clear {0 1} \
            ctrl [list 0 [expr {$first_mode eq "meas"}]]]
    set base 1e-9
    set schedule {}
    foreach entry $plan {
        # start and stop low, ring at rest, then ctrl, clear, start
        step sources start $base 0
        step sources stop $base 0
        step sources ctrl [expr {$base + 3e-9}] [expr {[dict get $entry mode] eq "meas"}]
        step sources clear [expr {$base + 4e-9}] 1
        step sources clear [expr {$base + 5e-9}] 0
        set start [expr {$base + 6.5e-9}]
        set stop [expr {$start + [dict get $entry interval]}]
        step sources start $start 1
        step sources stop $stop 1
        # The latches hold from stop, so start can fall soon after and rest the ring.
        step sources start [expr {max($stop, $start + 1e-9) + 2e-9}] 0
        set read [expr {$stop + $read_after}]
        lappend schedule [dict merge $entry [dict create start $start read $read]]
        set base [expr {$read + 0.5e-9}]
    }
    set body [top_body sources [expr {$base + 0.5e-9}]]

    set control "save v(vdd) v(start) v(stop) v(xdut.xcore.t6)"
    for {set i 0} {$i < 7} {incr i} { append control " v(tap$i)" }
    for {set i 0} {$i < 6} {incr i} { append control " v(count$i)" }
    append control "\nrun\nlet half = v(vdd)\[0\]/2\n"
    set wanted {}
    set k 0
    foreach entry $schedule {
        incr k
        set read [format %.6g [dict get $entry read]]
        set td [format %.6g [expr {[dict get $entry start] - 0.2e-9}]]
        append control "meas tran start$k when v(start)=\$&half rise=$k\nprint start$k\n"
        append control "meas tran stop$k when v(stop)=\$&half rise=$k\nprint stop$k\n"
        append control "meas tran first$k when v(xdut.xcore.t6)=\$&half fall=1 td=$td\nprint first$k\n"
        lappend wanted start$k stop$k first$k
        for {set i 0} {$i < 7} {incr i} {
            append control "meas tran tap${k}_$i find v(tap$i) at=$read\nprint tap${k}_$i\n"
            lappend wanted tap${k}_$i
        }
        for {set i 0} {$i < 6} {incr i} {
            append control "meas tran count${k}_$i find v(count$i) at=$read\nprint count${k}_$i\n"
            lappend wanted count${k}_$i
        }
    }
    return [list $schedule [write_deck $name $body $control] $wanted]
}

# Conversions in `jobs` chunks run at once, each chunk one transient. The plan is dealt
# out in turn, so that a sweep's long intervals are shared among the chunks.
proc convert::convert_all {plan jobs} {
    set schedules {}
    set decks {}
    set wanted {}
    set n 0
    foreach part [deal $plan [expr {min($jobs, [llength $plan])}]] {
        lassign [top_run $part top$n] schedule deck names
        incr n
        lappend schedules $schedule
        lappend decks $deck
        lappend wanted $names
    }
    set results {}
    foreach schedule $schedules values [simulate_all $decks $wanted $jobs] {
        set k 0
        foreach entry $schedule {
            incr k
            lappend results [dict merge $entry [read_conversion $values $k]]
        }
    }
    return $results
}

proc convert::read_conversion {values k} {
    set vdd [env SIGNOFF_VDD]
    set taps {}
    for {set i 0} {$i < 7} {incr i} {
        lappend taps [level [dict get $values tap${k}_$i] $vdd "tap$i of conversion $k"]
    }
    set count 0
    for {set i 5} {$i >= 0} {incr i -1} {
        set count [expr {2 * $count + [level [dict get $values count${k}_$i] $vdd "count$i of conversion $k"]}]
    }
    return [dict create taps $taps count $count \
            measured [expr {[dict get $values stop$k] - [dict get $values start$k]}] \
            first_fall [expr {[dict get $values first$k] - [dict get $values start$k]}]]
}

# figures

proc convert::smallest_width {mode table} {
    upvar #0 characterise::loop_length loop_length
    set smallest Inf
    for {set P 1} {$P <= 2 * [dict get $loop_length $mode] + 2} {incr P} {
        lassign [predict::window $mode $table $P] lo hi
        set smallest [expr {min($smallest, $hi - $lo)}]
    }
    return $smallest
}

# Largest change of a capture path between the modes, on the taps whose node is driven
# alike in both (t3 to t6).
proc convert::mode_difference {delays} {
    set largest 0.0
    foreach tap {t3 t4 t5 t6} {
        foreach edge {rise fall} {
            set key capture.$tap.$edge
            foreach mode {meas full} {
                if {![dict exists $delays $mode $key]} {
                    error "no $key in the $mode delays"
                }
            }
            set difference [expr {abs([dict get $delays meas $key] - [dict get $delays full $key])}]
            set largest [expr {max($largest, $difference)}]
        }
    }
    return $largest
}

# Misses of a period sweep, from {interval P error} of each valid code: steps where P fell as
# the interval grew, and codes more than one element from the prediction.
proc convert::period_misses {codes} {
    set backward 0
    set far 0
    set last ""
    foreach code [lsort -real -index 0 $codes] {
        lassign $code interval P error
        if {$last ne "" && $P < $last} {
            incr backward
        }
        if {abs($error) > 1} {
            incr far
        }
        set last $P
    }
    return [list $backward $far]
}

proc convert::counter_period {corner} {
    variable root
    uplevel #0 [list source [file join $root rtl lapsel_counter_clock.tcl]]
    switch -- $corner {
        tt - ff_cold { return $::period_fast_ns }
        ss_hot { return $::period_ss_hot_ns }
        ss_cold { return $::period_ss_cold_ns }
        default { error "no counter clock period is paired with corner \"$corner\"" }
    }
}

proc convert::main {} {
    set corner [env SIGNOFF_CORNER]

    set figures [blocks]
    set delays [dict get $figures delays]
    foreach mode {meas full} {
        dict for {key value} [dict get $delays $mode] {
            puts [format "%s_%s_ps = %.3f" $mode [string map {. _} $key] [expr {$value * 1e12}]]
        }
    }

    # Effective element delays: the width of each code's window over the first two loops.
    # A negative one is a bubble in the codes near it.
    set widths {}
    foreach mode {meas full} {
        set smallest [smallest_width $mode [dict get $delays $mode]]
        puts [format "smallest_width_%s_ps = %.3f" $mode [expr {$smallest * 1e12}]]
        lappend widths $smallest
    }
    puts [format "smallest_width_ratio = %.4f" [expr {[tcl::mathfunc::min {*}$widths] / [dict get $figures mean_delay]}]]
    puts [format "capture_mode_difference_ps = %.3f" [expr {1e12 * [mode_difference $delays]}]]

    set plan [plan $delays]
    set jobs 1
    if {[info exists ::env(LAPSEL_JOBS)]} {
        set jobs $::env(LAPSEL_JOBS)
        if {![string is integer -strict $jobs] || $jobs < 1} {
            error "LAPSEL_JOBS is \"$jobs\", not a positive whole number"
        }
    }

    set missed [dict create]
    set k 0
    foreach entry [convert_all $plan $jobs] {
        incr k
        set mode [dict get $entry mode]
        set table [dict get $delays $mode]
        set taps [dict get $entry taps]
        set count [dict get $entry count]
        set interval [dict get $entry measured]
        set name [dict get $entry name]
        if {[catch {decode::code $mode $taps $count} code]} {
            if {[string match sweep_* $name]} {
                puts [format "sweep %s: mode %s, interval %.1f ps, taps %s, count %d, garbled: %s" \
                        [string range $name 6 end] $mode [expr {$interval * 1e12}] [join $taps {}] $count $code]
                incr garbled
                continue
            }
            # A garbled code in a row is a miss of a whole loop, beyond either limit.
            puts [format "%s: mode %s, interval %.1f ps, taps %s, count %d, not decoded (%s), expected P %d" \
                    $name $mode [expr {$interval * 1e12}] [join $taps {}] $count $code [dict get $entry P]]
            set error [dict get $characterise::loop_length $mode]
        } else {
            set P [dict get $code P]
            # the code expected for the interval that the pins actually saw
            set expected [dict get [predict::nearest $mode $table $interval] P]
            lassign [predict::window $mode $table $P] lo hi
            puts [format "%s: mode %s, interval %.1f ps, taps %s, count %d, code (%d, %d) P %d flag %s, expected P %d, predicted interval of the code %.1f ps" \
                    $name $mode [expr {$interval * 1e12}] [join $taps {}] $count \
                    [dict get $code N] [dict get $code m] $P [dict get $code flag] $expected \
                    [expr {($lo + $hi) / 2.0 * 1e12}]]
            if {$name eq "sweep_period"} {
                lappend period_codes [list $interval $P [expr {$P - $expected}]]
            }
            if {[dict exists $entry boundary]} {
                puts [format "sweep %s: stop %+.1f ps from the predicted boundary, code P %d, flag %s, count %d" \
                        [string range $name 6 end] [expr {($interval - [dict get $entry boundary]) * 1e12}] \
                        $P [dict get $code flag] $count]
                continue
            }
            if {$name eq "sweep_range"} {
                set error [expr {$P - $expected}]
                puts [format "sweep range: mode %s, interval %.1f ns, code P %d, expected P %d, error %d" \
                        $mode [expr {$interval * 1e9}] $P $expected $error]
                if {![info exists largest] || abs($error) > $largest} {
                    set largest [expr {abs($error)}]
                }
                continue
            }
            set error [expr {abs($P - $expected)}]
        }
        puts "$name = $error"
        if {$k == 1} {
            puts "first_tap6 = [lindex $taps 6]"
        }

        # the ring must move from the first start edge
        set limit [expr {[predict::arrival $mode $table 7] + 2e-9}]
        if {![dict exists $missed $mode]} {
            dict set missed $mode [expr {[dict get $entry first_fall] > $limit}]
        }
    }

    if {[info exists largest]} {
        puts "sweep range: largest code error $largest elements over [llength $plan] conversions"
    }
    if {[info exists garbled]} {
        puts "sweep: $garbled garbled codes over [llength $plan] conversions"
    }
    if {[info exists period_codes]} {
        lassign [period_misses $period_codes] backward far
        puts "sweep period: $backward steps where the code went back, $far codes more than one element from the prediction, over [llength $period_codes] valid codes"
    }
    if {[info exists ::env(LAPSEL_SWEEP)] || [info exists ::env(LAPSEL_INTERVAL)]} {
        return
    }
    puts "capture_slow_reads = $characterise::slow_reads"
    puts "missed_starts = [tcl::mathop::+ {*}[dict values $missed]]"
    set shortest_ps [expr {[dict get $figures ring_period] * 1e12}]
    puts [format "ring_period_ps = %.2f" $shortest_ps]
    puts [format "clock_margin_ps = %.2f" [expr {$shortest_ps - 1000.0 * [counter_period $corner]}]]
}

if {[info script] eq $::argv0} {
    if {[catch {convert::main} message]} {
        puts stderr "convert: $message"
        exit 1
    }
}
