# Lapsel convert bench: block delays and capture paths in place, then conversions on the top
#
# Run by signoff as a command bench (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR,
# SIGNOFF_CORNER set). LAPSEL_INTERVAL (800p, 1.2n) converts one interval in both modes
# instead, for `make measure`; LAPSEL_SWEEP runs one of the recorded sweeps.

package require Tcl 8.6

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts predict.tcl]
source [file join $root scripts decode.tcl]

namespace eval convert {
    variable root $::root
    variable loop_length [dict create full 7 meas 5]
    # passes of the free-running ring that the block delays average over (even)
    variable ring_loops 8
    # slowest measurement-mode pass expected at any corner, for the length of the first run
    variable slowest_pass 1.2e-9
    # capture search: stop pin to sampling instant, in this range, halved this often.
    # A slow DTC edge at t1 reaches the latch input inverter's threshold well after
    # mid-rail, so its capture path can be hundreds of ps negative (below -350 ps at ss_cold).
    variable capture_range {-700e-12 300e-12}
    variable capture_steps 8
    # stop pulse for a capture: read the tap this long after stop rises, stop low again after
    variable capture_read 0.6e-9
    variable capture_high 0.7e-9
    variable capture_gap 0.5e-9
    variable start_time 3e-9
    # count and taps are read this long after stop (ripple carry at ss_cold)
    variable read_after 10e-9
}

proc convert::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "environment variable $name is not set; run this through signoff"
    }
    return $::env($name)
}

# deck and run

proc convert::write_deck {name body control} {
    variable root
    set path [file join [env SIGNOFF_DIR] $name.sp]
    set out [open $path w]
    puts $out "* $name"
    puts $out ".include [env SIGNOFF_HEADER]"
    puts $out ".include [env SIGNOFF_NETLIST]"
    puts $out [string map [list {$ROOT} $root] $body]
    puts $out ".control\nset num_threads=1\n$control\n.endc\n.end"
    close $out
    return $path
}

proc convert::read_text {path} {
    set in [open $path]
    set text [read $in]
    close $in
    # drop the title line and .end of a bench deck
    regsub {^[^\n]*\n} $text {} text
    regsub -line {^\.end\s*$} $text {} text
    return $text
}

# Runs ngspice on each deck, at most `jobs` at once, and returns the `name = value`
# lines of each as a dict. Any error line, or a name of the deck's list in `wanted` that
# was not printed, stops the bench.
proc convert::simulate_all {decks wanted {jobs 1}} {
    variable root
    variable running
    if {[llength $wanted] != [llength $decks]} {
        error "[llength $decks] decks but [llength $wanted] lists of wanted names"
    }
    # top.inc names its includes through $ROOT, which ngspice takes from the environment
    set ::env(ROOT) $root
    set results {}
    for {set first 0} {$first < [llength $decks]} {incr first $jobs} {
        set batch [lrange $decks $first [expr {$first + $jobs - 1}]]
        set running [llength $batch]
        array unset ::convert::failure
        foreach deck $batch {
            set pipe [open "|ngspice -b [list $deck] 2>@1" r]
            set log [open [file rootname $deck].log w]
            fconfigure $pipe -blocking 0
            fileevent $pipe readable [list convert::Drain $pipe $log $deck]
        }
        while {$running > 0} {
            vwait ::convert::running
        }
        # a rerun below starts a batch of its own
        array unset failed
        array set failed [array get ::convert::failure]
        foreach deck $batch names [lrange $wanted $first [expr {$first + $jobs - 1}]] {
            set log [file rootname $deck].log
            set in [open $log]
            set text [read $in]
            close $in
            if {[info exists failed($deck)]} {
                # ngspice can stall at a stop edge's breakpoint (see the design notes);
                # another maximum step moves its time points off the stall.
                set next [next_step $deck]
                if {[string match "*Timestep too small*" $text] && $next ne ""} {
                    puts "note: time step too small in [file tail $deck]; run again with a $next maximum step"
                    lappend results [simulate [other_step $deck $next] $names]
                    continue
                }
                error "ngspice failed on $deck: $failed($deck)"
            }
            if {[catch {parse_log $text $names} values]} {
                error "$values; see $log"
            }
            lappend results $values
        }
    }
    return $results
}

# The maximum step to try after a time-step failure: 2 ps, then 3 ps, then none.
proc convert::next_step {deck} {
    switch -glob -- [file rootname [file tail $deck]] {
        *_step2 { return 3p }
        *_step3 { return "" }
        default { return 2p }
    }
}

# A copy of a deck whose transient takes at most `step` a step, beside the first deck.
proc convert::other_step {deck step} {
    set in [open $deck]
    set text [read $in]
    close $in
    if {![regsub -line {^(\.tran\s+\S+\s+\S+\s+\S+)\s+\S+\s*$} $text "\\1 $step" text]} {
        error "no .tran line with a maximum step in $deck"
    }
    regsub {_step\d+$} [file rootname $deck] {} root
    set path ${root}_step[string trimright $step p].sp
    set out [open $path w]
    puts -nonewline $out $text
    close $out
    return $path
}

proc convert::Drain {pipe log deck} {
    variable running
    puts -nonewline $log [read $pipe]
    if {[eof $pipe]} {
        fconfigure $pipe -blocking 1
        if {[catch {close $pipe} message]} {
            set ::convert::failure($deck) $message
        }
        close $log
        incr running -1
    }
}

proc convert::simulate {deck wanted} {
    lindex [simulate_all [list $deck] [list $wanted]] 0
}

proc convert::parse_log {text wanted} {
    foreach line [split $text \n] {
        if {[regexp {^(Error|Fatal)} $line] || [regexp {failed!?$} $line]} {
            error "ngspice reported: $line"
        }
    }
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]
                && [string is double -strict $value]} {
            dict set values $name $value
        }
    }
    foreach name $wanted {
        if {![dict exists $values $name]} {
            error "$name was not printed"
        }
    }
    return $values
}

# A source steps to a level with a 50 ps edge and holds it.
proc convert::step {sourcesVar name t level} {
    upvar $sourcesVar sources
    set now [lindex $sources($name) end]
    if {$now != $level} {
        lappend sources($name) $t $now [expr {$t + 50e-12}] $level
    }
}

# The top deck with its pin sources, ending at `end`.
proc convert::top_body {sourcesVar end} {
    variable root
    upvar $sourcesVar sources
    set body [read_text [file join $root benches convert_top.sp]]
    foreach name {start stop clear ctrl} {
        set points {}
        foreach {t v} $sources($name) {
            lappend points [format %.6g $t] "{[expr {$v}]*vdd}"
        }
        append body "v${name} ${name}_src 0 pwl([join $points { }])\n"
    }
    append body ".tran 1p [format %.6g $end] 0 5p\n"
    return $body
}

# ring crossings

proc convert::crossing_name {node edge occurrence} {
    return c_${node}_[string index $edge 0]$occurrence
}

# The crossings of the first P steps of the path, each with its occurrence at its node.
proc convert::path_crossings {mode P} {
    set seen [dict create]
    set result {}
    foreach crossing [predict::path $mode $P] {
        set key [dict get $crossing node].[dict get $crossing output]
        dict incr seen $key
        lappend result [dict merge $crossing [dict create occurrence [dict get $seen $key]]]
    }
    return $result
}

# Block delays from one free-running transient: each arc is the mean of its passes,
# so the arcs of a loop add up to the ring's own mean loop time.
proc convert::arc_delays {mode P times} {
    foreach name {start_pin start_i} {
        if {![dict exists $times $name]} {
            error "crossing $name was not measured"
        }
    }
    set table [dict create start [expr {[dict get $times start_i] - [dict get $times start_pin]}]]
    set previous [dict get $times start_i]
    set sums [dict create]
    set counts [dict create]
    foreach crossing [path_crossings $mode $P] {
        set name [crossing_name [dict get $crossing node] [dict get $crossing output] \
                [dict get $crossing occurrence]]
        if {![dict exists $times $name]} {
            error "crossing $name was not measured"
        }
        set now [dict get $times $name]
        set arc [dict get $crossing arc]
        if {![dict exists $sums $arc]} {
            dict set sums $arc 0.0
            dict set counts $arc 0
        }
        dict set sums $arc [expr {[dict get $sums $arc] + $now - $previous}]
        dict incr counts $arc
        set previous $now
    }
    dict for {arc sum} $sums {
        set delay [expr {$sum / [dict get $counts $arc]}]
        if {$delay <= 0} {
            error "arc $arc has a delay of [format %.3g $delay] s; the crossings are out of order"
        }
        dict set table $arc $delay
    }
    return $table
}

proc convert::ring_run {mode end} {
    variable ring_loops
    variable start_time
    variable loop_length
    set P [expr {($mode eq "meas" ? 2 : 0) + $ring_loops * [dict get $loop_length $mode]}]
    array set sources [list start {0 0} stop {0 0} clear {0 1} ctrl [list 0 [expr {$mode eq "meas"}]]]
    step sources clear 1e-9 0
    step sources start $start_time 1
    set body [top_body sources $end]

    set control "save v(vdd) v(start) v(xdut.start_i)"
    for {set i 0} {$i < 7} {incr i} { append control " v(xdut.xcore.t$i)" }
    append control "\nrun\nlet half = v(vdd)\[0\]/2\n"
    append control "meas tran start_pin when v(start)=\$&half rise=1\nprint start_pin\n"
    append control "meas tran start_i when v(xdut.start_i)=\$&half rise=1\nprint start_i\n"
    set wanted {start_pin start_i}
    foreach crossing [path_crossings $mode $P] {
        set node [dict get $crossing node]
        set edge [dict get $crossing output]
        set occurrence [dict get $crossing occurrence]
        set name [crossing_name $node $edge $occurrence]
        append control "meas tran $name when v(xdut.xcore.$node)=\$&half $edge=$occurrence\nprint $name\n"
        lappend wanted $name
    }
    set deck [write_deck ring_$mode $body $control]
    set times [simulate $deck $wanted]
    return [list $P $times]
}

# Time of a node's crossing, measured or carried on by whole ring periods past the last one measured.
proc convert::crossing_time {times node edge occurrence period} {
    set last $occurrence
    while {$last > 0 && ![dict exists $times [crossing_name $node $edge $last]]} {
        incr last -1
    }
    if {$last == 0} {
        error "no $edge crossing of $node was measured"
    }
    expr {[dict get $times [crossing_name $node $edge $last]] + ($occurrence - $last) * $period}
}

# capture paths, by bisection in place

# A capture says whether the latch took the edge when stop reached the pin `offset`
# before the edge; the capture path lies above every offset taken and below every offset missed.
proc convert::capture_update {bracket offset taken} {
    lassign $bracket lo hi
    if {$taken} {
        if {$offset > $lo} { set lo $offset }
    } elseif {$offset < $hi} {
        set hi $offset
    }
    return [list $lo $hi]
}

# Stop pulses of the capture search, full-loop mode: each pulse takes the target whose
# next crossing comes first once the previous pulse has ended. The slots leave room for
# the aim to move anywhere in the search range, so every step keeps the same crossings.
proc convert::capture_schedule {brackets times period lag} {
    variable capture_high
    variable capture_gap
    variable capture_range
    variable start_time
    lassign $capture_range first last
    set span [expr {$last - $first}]
    set free [expr {$start_time + 1e-9}]
    set pulses {}
    set pending [dict keys $brackets]
    while {[llength $pending] > 0} {
        set best {}
        foreach target $pending {
            lassign [split $target .] node edge
            set occurrence 1
            while {[set earliest [expr {[crossing_time $times $node $edge $occurrence $period] - $last - $lag}]] < $free} {
                incr occurrence
            }
            if {$best eq "" || $earliest < [dict get $best earliest]} {
                set best [dict create target $target node $node edge $edge occurrence $occurrence \
                        crossing [crossing_time $times $node $edge $occurrence $period] earliest $earliest]
            }
        }
        lappend pulses $best
        set pending [lsearch -all -inline -not -exact $pending [dict get $best target]]
        set free [expr {[dict get $best earliest] + $span + $capture_high + $capture_gap}]
    }
    return [capture_aim $pulses $brackets $lag]
}

# Each pulse aimed at the middle of its target's bracket, before the crossing it takes.
proc convert::capture_aim {pulses brackets lag} {
    variable capture_high
    set result {}
    set previous {}
    foreach pulse $pulses {
        lassign [dict get $brackets [dict get $pulse target]] lo hi
        set source [expr {[dict get $pulse crossing] - ($lo + $hi) / 2.0 - $lag}]
        if {$previous ne "" && $source < $previous + $capture_high + 0.2e-9} {
            error "capture pulses for [dict get $pulse target] and the one before overlap"
        }
        lappend result [dict replace $pulse source $source]
        set previous $source
    }
    return $result
}

proc convert::capture_run {mode pulses name} {
    variable capture_read
    variable capture_high
    array set sources [list start {0 0} stop {0 0} clear {0 1} ctrl [list 0 [expr {$mode eq "meas"}]]]
    step sources clear 1e-9 0
    step sources start $convert::start_time 1
    foreach pulse $pulses {
        step sources stop [dict get $pulse source] 1
        step sources stop [expr {[dict get $pulse source] + $capture_high}] 0
    }
    set end [expr {[dict get [lindex $pulses end] source] + $capture_high + 0.2e-9}]
    set body [top_body sources $end]

    set control "save v(vdd) v(stop)"
    for {set i 0} {$i < 7} {incr i} { append control " v(xdut.xcore.t$i) v(tap$i)" }
    append control "\nrun\nlet half = v(vdd)\[0\]/2\n"
    set wanted {}
    set k 0
    foreach pulse $pulses {
        incr k
        set node [dict get $pulse node]
        set read [format %.6g [expr {[dict get $pulse source] + $capture_read}]]
        append control "meas tran stop$k when v(stop)=\$&half rise=$k\nprint stop$k\n"
        append control "meas tran data$k when v(xdut.xcore.$node)=\$&half [dict get $pulse edge]=[dict get $pulse occurrence]\nprint data$k\n"
        append control "meas tran q$k find v(tap[string index $node 1]) at=$read\nprint q$k\n"
        lappend wanted stop$k data$k q$k
    }
    return [list [write_deck $name $body $control] $wanted]
}

# Capture paths of each group in `rings` (group -> mode, times, period, targets), the
# groups searched side by side. An edge's capture path follows the arc that drives its
# node, and e2 takes t1 in full-loop mode but t6 in measurement mode.
proc convert::capture_delays {rings} {
    variable capture_range
    variable capture_steps
    set half [expr {[env SIGNOFF_VDD] / 2.0}]
    # Stop source to stop pin, through the kit buffer. It and each crossing are taken
    # again from every run, since the stop pulses leave the ring's timing alone.
    set lag 80e-12
    set brackets [dict create]
    set pulses [dict create]
    dict for {group ring} $rings {
        set modeBrackets [dict create]
        foreach target [dict get $ring targets] {
            dict set modeBrackets $target $capture_range
        }
        dict set brackets $group $modeBrackets
        dict set pulses $group [capture_schedule $modeBrackets [dict get $ring times] [dict get $ring period] $lag]
    }

    for {set s 0} {$s < $capture_steps} {incr s} {
        set decks {}
        set wanted {}
        dict for {group modePulses} $pulses {
            lassign [capture_run [dict get $rings $group mode] $modePulses capture_${group}_$s] deck names
            lappend decks $deck
            lappend wanted $names
        }
        set results [simulate_all $decks $wanted [llength $decks]]
        foreach group [dict keys $pulses] values $results {
            set lags {}
            set k 0
            set measured {}
            set modeBrackets [dict get $brackets $group]
            foreach pulse [dict get $pulses $group] {
                incr k
                set stop [dict get $values stop$k]
                set crossing [dict get $values data$k]
                set tap [expr {[dict get $values q$k] > $half}]
                set taken [expr {$tap == ([dict get $pulse edge] eq "rise")}]
                set target [dict get $pulse target]
                dict set modeBrackets $target \
                        [capture_update [dict get $modeBrackets $target] [expr {$crossing - $stop}] $taken]
                lappend lags [expr {$stop - [dict get $pulse source]}]
                lappend measured [dict replace $pulse crossing $crossing]
            }
            dict set brackets $group $modeBrackets
            set lag [expr {[tcl::mathop::+ {*}$lags] / [llength $lags]}]
            dict set pulses $group [capture_aim $measured $modeBrackets $lag]
        }
    }

    set captures [dict create]
    lassign $capture_range first last
    dict for {group modeBrackets} $brackets {
        set mode [dict get $rings $group mode]
        dict for {target bracket} $modeBrackets {
            lassign $bracket lo hi
            if {$lo == $first || $hi == $last} {
                error "$mode capture path of $target lies outside [format %.0f [expr {$first * 1e12}]] to [format %.0f [expr {$last * 1e12}]] ps"
            }
            dict set captures $mode capture.$target [expr {($lo + $hi) / 2.0}]
        }
    }
    return $captures
}

# block delays of both modes and the capture paths

proc convert::characterise {} {
    variable ring_loops
    variable slowest_pass
    variable start_time
    set figures [dict create]
    set periods [expr {$ring_loops / 2}]

    lassign [ring_run meas [expr {$start_time + ($ring_loops + 1) * $slowest_pass}]] P times
    set meas [arc_delays meas $P $times]
    set meas_times $times
    # shortest measurement-mode ring period, from successive falls of t6
    set shortest {}
    for {set k 2} {$k <= $periods} {incr k} {
        set period [expr {[dict get $times [crossing_name t6 fall $k]] - [dict get $times [crossing_name t6 fall [expr {$k - 1}]]]}]
        if {$shortest eq "" || $period < $shortest} { set shortest $period }
    }
    dict set figures ring_period $shortest

    # A full pass takes the DTC and e2's B arc every time, up to 2.4 measurement passes at ss_cold.
    set pass [expr {([dict get $times [crossing_name t6 fall $periods]] - [dict get $times [crossing_name t6 fall 1]]) / (2.0 * ($periods - 1))}]
    set end [expr {$start_time + ($ring_loops + 1) * $pass * 3.2}]
    lassign [ring_run full $end] P times
    set full [arc_delays full $P $times]
    # the first fall of t0 comes through e0's B input, so the period skips it
    set full_period [expr {([dict get $times [crossing_name t0 fall $periods]] - [dict get $times [crossing_name t0 fall 2]]) / ($periods - 2)}]

    # Latches 0 and 1 see one edge a conversion in measurement mode, in its first pass;
    # they keep the capture paths of full-loop mode, taken on later passes.
    set all {}
    set loop {}
    foreach edge {fall rise} {
        for {set i 0} {$i < 7} {incr i} {
            lappend all t$i.$edge
            if {$i >= 2} { lappend loop t$i.$edge }
        }
    }
    # Each mode's targets go to two decks, taken in turn, so the search runs four transients at once.
    set rings [dict create]
    foreach mode {full meas} ringTimes [list $times $meas_times] \
            period [list $full_period [expr {2.0 * $pass}]] targets [list $all $loop] {
        foreach part {0 1} {
            dict set rings ${mode}_$part [dict create mode $mode times $ringTimes period $period \
                    targets [lindex [deal $targets 2] $part]]
        }
    }
    set captures [capture_delays $rings]
    dict set figures delays [dict create \
            meas [dict merge $meas [dict get $captures full] [dict get $captures meas]] \
            full [dict merge $full [dict get $captures full]]]
    return $figures
}

# conversions on the top

proc convert::tap6_after {mode P} {
    # t6 rests high and toggles once a completed loop
    set N [lindex [predict::code $mode $P] 0]
    expr {$N % 2 ? 0 : 1}
}

proc convert::plan {delays} {
    variable loop_length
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
        lappend plan [dict create name long_error_$mode mode $mode \
                interval [expr {($lo + $hi) / 2.0}] P $P16]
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
        default { error "unknown sweep \"$kind\" (dr4, dr8, carry or range)" }
    }
    lassign $steps first last size
    set plan {}
    for {set step $first} {$step <= $last} {incr step} {
        lappend plan [dict create name sweep_$kind mode meas \
                interval [expr {$boundary + $step * $size}] boundary $boundary]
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
            lappend plan [dict create name sweep_range mode $mode P $P \
                    interval [expr {($lo + $hi) / 2.0}]]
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

# The items of a list dealt out in turn to `count` lists.
proc convert::deal {items count} {
    set hands [lrepeat $count {}]
    set i 0
    foreach item $items {
        lset hands [expr {$i % $count}] end+1 $item
        incr i
    }
    return $hands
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
    set half [expr {[env SIGNOFF_VDD] / 2.0}]
    set taps {}
    for {set i 0} {$i < 7} {incr i} {
        lappend taps [expr {[dict get $values tap${k}_$i] > $half}]
    }
    set count 0
    for {set i 5} {$i >= 0} {incr i -1} {
        set count [expr {2 * $count + ([dict get $values count${k}_$i] > $half)}]
    }
    return [dict create taps $taps count $count \
            measured [expr {[dict get $values stop$k] - [dict get $values start$k]}] \
            first_fall [expr {[dict get $values first$k] - [dict get $values start$k]}]]
}

# figures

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

    set figures [characterise]
    set delays [dict get $figures delays]
    foreach mode {meas full} {
        dict for {key value} [dict get $delays $mode] {
            puts [format "%s_%s_ps = %.3f" $mode [string map {. _} $key] [expr {$value * 1e12}]]
        }
    }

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
        set code [decode::code $mode $taps $count]
        set P [dict get $code P]
        # the code expected for the interval that the pins actually saw
        set expected [dict get [predict::nearest $mode $table $interval] P]
        lassign [predict::window $mode $table $P] lo hi
        set name [dict get $entry name]
        puts [format "%s: mode %s, interval %.1f ps, taps %s, count %d, code (%d, %d) P %d flag %s, expected P %d, predicted interval of the code %.1f ps" \
                $name $mode [expr {$interval * 1e12}] [join $taps {}] $count \
                [dict get $code N] [dict get $code m] $P [dict get $code flag] $expected \
                [expr {($lo + $hi) / 2.0 * 1e12}]]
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
        puts "$name = [expr {abs($P - $expected)}]"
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
    if {[info exists ::env(LAPSEL_SWEEP)] || [info exists ::env(LAPSEL_INTERVAL)]} {
        return
    }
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
