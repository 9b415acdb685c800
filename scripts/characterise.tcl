# Lapsel block characterisation in place: ring arcs, capture paths and the DTC table,
# simulated on the top through $SIGNOFF_HEADER and $SIGNOFF_NETLIST

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] predict.tcl]

namespace eval characterise {
    namespace export {[a-z]*}
    variable root [file normalize [file join [file dirname [info script]] ..]]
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
    # Stop pulse for a capture: the tap is read this long after stop rises, and stop falls
    # after it. A transparent latch at ss_cold closes up to 0.57 ns after the stop pin and
    # its tap settles up to 0.62 ns after it, so the read waits 1.2 ns.
    variable capture_read 1.2e-9
    variable capture_high 1.3e-9
    variable capture_gap 0.5e-9
    variable start_time 3e-9
    # capture reads that were decided but not yet on a rail
    variable slow_reads 0
    # ngspice launches so far, each with its count of decks still running
    variable launches 0
}

proc characterise::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "environment variable $name is not set; run this through signoff"
    }
    return $::env($name)
}

# deck and run

proc characterise::write_deck {name body control} {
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

proc characterise::read_text {path} {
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
proc characterise::simulate_all {decks wanted {jobs 1}} {
    if {[llength $wanted] != [llength $decks]} {
        error "[llength $decks] decks but [llength $wanted] lists of wanted names"
    }
    set results {}
    for {set first 0} {$first < [llength $decks]} {incr first $jobs} {
        set last [expr {$first + $jobs - 1}]
        lappend results {*}[collect [launch [lrange $decks $first $last]] [lrange $wanted $first $last]]
    }
    return $results
}

# Starts ngspice on every deck at once, and returns the launch for collect. Launches
# may overlap: each counts its own decks down. A `niceness` above 0 lowers the runs'
# priority, for work that is waited for only later.
proc characterise::launch {decks {niceness 0}} {
    variable root
    variable launches
    # top.inc names its includes through $ROOT, which ngspice takes from the environment
    set ::env(ROOT) $root
    set id [incr launches]
    set ::characterise::left$id [llength $decks]
    foreach deck $decks {
        unset -nocomplain ::characterise::failure($deck)
        set command [list ngspice -b $deck]
        if {$niceness > 0} {
            set command [list nice -n $niceness {*}$command]
        }
        set pipe [open "|$command 2>@1" r]
        set log [open [file rootname $deck].log w]
        fconfigure $pipe -blocking 0
        fileevent $pipe readable [list characterise::Drain $pipe $log $deck $id]
    }
    return [list $id $decks]
}

# Waits for every deck of a launch, and returns the values of each as simulate_all does.
proc characterise::collect {launch wanted} {
    lassign $launch id decks
    if {[llength $wanted] != [llength $decks]} {
        error "[llength $decks] decks but [llength $wanted] lists of wanted names"
    }
    while {[set ::characterise::left$id] > 0} {
        vwait ::characterise::left$id
    }
    unset ::characterise::left$id
    set results {}
    foreach deck $decks names $wanted {
        set log [file rootname $deck].log
        set in [open $log]
        set text [read $in]
        close $in
        if {[info exists ::characterise::failure($deck)]} {
            # ngspice can stall at a stop edge's breakpoint (see the design notes);
            # another maximum step moves its time points off the stall.
            set next [next_step $deck]
            if {[string match "*Timestep too small*" $text] && $next ne ""} {
                puts "note: time step too small in [file tail $deck]; run again with a $next maximum step"
                lappend results [simulate [other_step $deck $next] $names]
                continue
            }
            error "ngspice failed on $deck: $::characterise::failure($deck)"
        }
        if {[catch {parse_log $text $names} values]} {
            error "$values; see $log"
        }
        lappend results $values
    }
    return $results
}

# The maximum step to try after a time-step failure: 2 ps, then 3 ps, then none.
proc characterise::next_step {deck} {
    switch -glob -- [file rootname [file tail $deck]] {
        *_step2 { return 3p }
        *_step3 { return "" }
        default { return 2p }
    }
}

# A copy of a deck whose transient takes at most `step` a step, beside the first deck.
proc characterise::other_step {deck step} {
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

proc characterise::Drain {pipe log deck id} {
    puts -nonewline $log [read $pipe]
    if {[eof $pipe]} {
        fconfigure $pipe -blocking 1
        if {[catch {close $pipe} message]} {
            set ::characterise::failure($deck) $message
        }
        close $log
        incr ::characterise::left$id -1
    }
}

proc characterise::simulate {deck wanted} {
    lindex [simulate_all [list $deck] [list $wanted]] 0
}

proc characterise::parse_log {text wanted} {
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

# A logic output read after it has settled: within a tenth of the supply of a rail, or the
# run fails, since a tap still between the rails would read as a guess.
proc characterise::level {value vdd what} {
    CheckLevel $value $vdd $what
    if {$value >= 0.9 * $vdd} {
        return 1
    }
    if {$value <= 0.1 * $vdd} {
        return 0
    }
    error [format "%s reads %.3f V, off the rails of a %.2f V supply" $what $value $vdd]
}

# A capture search's tap, taken by its side of mid-rail. The search closes in on the stop
# time at which a latch is balanced, and at ss_cold a transparent latch that closes there
# regenerates with a time constant of about 1.4 ns, so its last probes can still be between
# the rails when read 1.2 ns after stop (0.79 V at 1.62 V in one run). The side it is on
# is the side it resolves to; such reads are counted in slow_reads.
proc characterise::side {value vdd what} {
    variable slow_reads
    CheckLevel $value $vdd $what
    if {$value > 0.1 * $vdd && $value < 0.9 * $vdd} {
        incr slow_reads
    }
    expr {$value > $vdd / 2.0}
}

proc characterise::CheckLevel {value vdd what} {
    if {![string is double -strict $value] || ![string is double -strict $vdd] || $vdd <= 0} {
        error "$what: cannot read level \"$value\" against a supply of \"$vdd\""
    }
}

# A source steps to a level with a 50 ps edge and holds it.
proc characterise::step {sourcesVar name t level} {
    upvar $sourcesVar sources
    set now [lindex $sources($name) end]
    if {$now != $level} {
        lappend sources($name) $t $now [expr {$t + 50e-12}] $level
    }
}

# The top deck with its pin sources, ending at `end`.
proc characterise::top_body {sourcesVar end} {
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

proc characterise::crossing_name {node edge occurrence} {
    return c_${node}_[string index $edge 0]$occurrence
}

# The crossings of the first P steps of the path, each with its occurrence at its node.
proc characterise::path_crossings {mode P} {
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
proc characterise::arc_delays {mode P times} {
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

proc characterise::ring_run {mode end {rest ""}} {
    variable ring_loops
    variable start_time
    variable loop_length
    set P [expr {($mode eq "meas" ? 2 : 0) + $ring_loops * [dict get $loop_length $mode]}]
    array set sources [list start {0 0} stop {0 0} clear {0 1} ctrl [list 0 [expr {$mode eq "meas"}]]]
    step sources clear 1e-9 0
    step sources start $start_time 1
    if {$rest ne ""} {
        step sources start $rest 0
    }
    set body [top_body sources $end]

    set control "save v(vdd) v(start) v(xdut.start_i)"
    for {set i 0} {$i < 7} {incr i} { append control " v(xdut.xcore.t$i)" }
    append control "\nrun\nlet half = v(vdd)\[0\]/2\n"
    append control "meas tran start_pin when v(start)=\$&half rise=1\nprint start_pin\n"
    append control "meas tran start_i when v(xdut.start_i)=\$&half rise=1\nprint start_i\n"
    set wanted {start_pin start_i}
    set crossings {}
    foreach crossing [path_crossings $mode $P] {
        lappend crossings [dict get $crossing node] [dict get $crossing output] [dict get $crossing occurrence]
    }
    if {$rest ne ""} {
        lappend crossings {*}[mean_crossings]
    }
    foreach {node edge occurrence} $crossings {
        set name [crossing_name $node $edge $occurrence]
        if {$name in $wanted} {
            continue
        }
        append control "meas tran $name when v(xdut.xcore.$node)=\$&half $edge=$occurrence\nprint $name\n"
        lappend wanted $name
    }

    # the edge that start's fall sends through e0 and the DTC
    if {$rest ne ""} {
        set td [format %.6g [expr {$rest - 0.1e-9}]]
        append control "meas tran rest_start_i when v(xdut.start_i)=\$&half fall=1\nprint rest_start_i\n"
        append control "meas tran rest_t0 when v(xdut.xcore.t0)=\$&half rise=1 td=$td\nprint rest_t0\n"
        append control "meas tran rest_t1 when v(xdut.xcore.t1)=\$&half fall=1 td=$td\nprint rest_t1\n"
        lappend wanted rest_start_i rest_t0 rest_t1
    }
    set deck [write_deck ring_$mode $body $control]
    set times [simulate $deck $wanted]
    return [list $P $times]
}

# Mean element delay of the measurement-mode ring as the ring bench takes it: e0 and the
# DTC from start's rise and fall, the loop elements averaged over loops 2 to 4.
proc characterise::mean_crossings {} {
    set result {}
    foreach k {2 3 4} {
        foreach node {t2 t3 t4 t5 t6} {
            lappend result $node rise $k $node fall $k
        }
        lappend result t2 fall [expr {$k + 1}]
    }
    lappend result t0 fall 1 t1 rise 1
    return $result
}

proc characterise::mean_element_delay {times} {
    set names {start_i rest_start_i rest_t0 rest_t1}
    foreach {node edge occurrence} [mean_crossings] {
        lappend names [crossing_name $node $edge $occurrence]
    }
    foreach name $names {
        if {![dict exists $times $name]} {
            error "crossing $name was not measured"
        }
    }
    set e0 [expr {([dict get $times c_t0_f1] - [dict get $times start_i] + [dict get $times rest_t0] - [dict get $times rest_start_i]) / 2.0}]
    set e1 [expr {([dict get $times c_t1_r1] - [dict get $times c_t0_f1] + [dict get $times rest_t1] - [dict get $times rest_t0]) / 2.0}]
    set loop 0.0
    foreach k {2 3 4} {
        set next [expr {$k + 1}]
        # e2 from t6, e3 to e6 each from the node before, both edges
        set loop [expr {$loop + [dict get $times c_t2_r$k] - [dict get $times c_t6_f$k] + [dict get $times c_t2_f$next] - [dict get $times c_t6_r$k]}]
        foreach {from to} {t2 t3 t3 t4 t4 t5 t5 t6} {
            set loop [expr {$loop + [dict get $times c_${to}_r$k] - [dict get $times c_${from}_f$k]
                    + [dict get $times c_${to}_f$k] - [dict get $times c_${from}_r$k]}]
        }
    }
    # five loop elements, two edges, three loops
    expr {($e0 + $e1 + $loop / 6.0) / 7.0}
}

# Time of a node's crossing, measured or carried on by whole ring periods past the last one measured.
proc characterise::crossing_time {times node edge occurrence period} {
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
proc characterise::capture_update {bracket offset taken} {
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
proc characterise::capture_schedule {brackets times period lag} {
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
proc characterise::capture_aim {pulses brackets lag} {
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

proc characterise::capture_run {mode pulses name} {
    variable capture_read
    variable capture_high
    variable start_time
    array set sources [list start {0 0} stop {0 0} clear {0 1} ctrl [list 0 [expr {$mode eq "meas"}]]]
    step sources clear 1e-9 0
    step sources start $start_time 1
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
proc characterise::capture_delays {rings} {
    variable capture_range
    variable capture_steps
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
                set tap [side [dict get $values q$k] [env SIGNOFF_VDD] "tap of pulse $k in deck capture_${group}_$s"]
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

proc characterise::blocks {} {
    set figures [rings]
    dict with figures {}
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
    foreach mode {full meas} ringTimes [list $full_times $meas_times] \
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

# Both modes' free-running rings: arcs of each mode, the measurement-mode ring period and
# mean element delay, and the crossings that the capture search aims at.
proc characterise::rings {} {
    variable ring_loops
    variable slowest_pass
    variable start_time
    set figures [dict create]
    set periods [expr {$ring_loops / 2}]

    set rest [expr {$start_time + ($ring_loops + 1) * $slowest_pass}]
    lassign [ring_run meas [expr {$rest + 2.5e-9}] $rest] P times
    set meas [arc_delays meas $P $times]
    # start's fall passes e0's B input and the DTC's rising input
    dict set meas e0.b.fall [expr {[dict get $times rest_t0] - [dict get $times rest_start_i]}]
    dict set meas e1.rise [expr {[dict get $times rest_t1] - [dict get $times rest_t0]}]
    dict set figures mean_delay [mean_element_delay $times]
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
    dict set full e0.b.fall [dict get $meas e0.b.fall]
    return [dict merge $figures [dict create meas $meas full $full meas_times $meas_times \
            full_times $times pass $pass full_period $full_period]]
}

# The items of a list dealt out in turn to `count` lists.
proc characterise::deal {items count} {
    set hands [lrepeat $count {}]
    set i 0
    foreach item $items {
        lset hands [expr {$i % $count}] end+1 $item
        incr i
    }
    return $hands
}

# Alter lines that set the code sources of DAC `dac` (p or n) to `code`. The codes go in
# by alter: alterparam and reset re-parse the whole netlist, twice the run's own time.
proc characterise::code_alters {dac code vdd} {
    if {$dac ni {p n} || ![string is integer -strict $code] || $code < 0 || $code > 255} {
        error "no code $code for DAC $dac"
    }
    set lines ""
    for {set k 0} {$k < 8} {incr k} {
        append lines "alter vc$dac$k dc = [expr {(($code >> $k) & 1) ? $vdd : 0}]\n"
    }
    return $lines
}

# DTC delay in place at every code of each DAC, the other at 128: the rising input
# (code_n) on the edge's return through t6, the falling input (code_p) on start's edge.
# The 512 runs are dealt to `jobs` decks, started at once (at `niceness`); dtc_collect
# waits for them.
# A deck's first run of each edge is its slowest code, so the later runs of that edge
# stop 150 ps after its edge (at most 4 ps moves it from code to code).
proc characterise::dtc_launch {jobs {niceness 0}} {
    set vdd [env SIGNOFF_VDD]
    set body ".param code_p=128 code_n=128\n.include \$ROOT/benches/dtc_place.inc\n"
    set runs {}
    foreach edge {rise fall} {
        for {set code 0} {$code < 256} {incr code} {
            lappend runs [list $edge $code]
        }
    }
    set decks {}
    set wanted {}
    set n 0
    foreach hand [deal $runs $jobs] {
        set control "save v(vdd) v(xcore.t0) v(xcore.t1)\nset rise_end = 3n\nset fall_end = 1.5n\n"
        set names {}
        set first {rise 1 fall 1}
        foreach run $hand {
            lassign $run edge code
            if {$edge eq "rise"} {
                append control [code_alters p 128 $vdd] [code_alters n $code $vdd]
                set trig "rise=1 targ v(xcore.t1) val=\$&half fall=1"
                set out fall
            } else {
                append control [code_alters n 128 $vdd] [code_alters p $code $vdd]
                set trig "fall=1 targ v(xcore.t1) val=\$&half rise=1"
                set out rise
            }
            append control "tran 1p \$${edge}_end 0 5p\n"
            append control "let half = v(vdd)\[0\]/2\n"
            append control "meas tran d trig v(xcore.t0) val=\$&half $trig\n"
            if {[dict get $first $edge]} {
                append control "meas tran edge when v(xcore.t1)=\$&half $out=1\n"
                append control "let next_end = edge + 150e-12\nset ${edge}_end = \"\$&next_end\"\n"
                dict set first $edge 0
            }
            append control "echo \"dtc_${edge}_$code = \$&d\"\ndestroy all\n"
            lappend names dtc_${edge}_$code
        }
        lappend decks [write_deck dtc_$n $body $control]
        lappend wanted $names
        incr n
    }
    list [launch $decks $niceness] $wanted
}

# The table of a dtc_launch: edge -> the delays of codes 0 to 255.
proc characterise::dtc_collect {started} {
    lassign $started launch wanted
    set values [dict create]
    foreach result [collect $launch $wanted] {
        set values [dict merge $values $result]
    }
    set table [dict create]
    foreach edge {rise fall} {
        set delays {}
        for {set code 0} {$code < 256} {incr code} {
            lappend delays [dict get $values dtc_${edge}_$code]
        }
        dict set table $edge $delays
    }
    return $table
}

proc characterise::dtc_table {jobs} {
    dtc_collect [dtc_launch $jobs]
}

# The DTC step figures of a table: for each edge the largest change from one code to the
# next and the range, code 0 less code 255, in ps.
proc characterise::dtc_steps {table} {
    set figures [dict create]
    foreach edge {rise fall} {
        if {![dict exists $table $edge] || [llength [dict get $table $edge]] != 256} {
            error "the DTC table has no 256 $edge delays"
        }
        set delays [dict get $table $edge]
        foreach delay $delays {
            if {![string is double -strict $delay]} {
                error "DTC delay \"$delay\" ($edge) is not a number"
            }
        }
        set worst 0.0
        for {set code 1} {$code < 256} {incr code} {
            set step [expr {abs([lindex $delays $code] - [lindex $delays [expr {$code - 1}]])}]
            if {$step > $worst} {
                set worst $step
            }
        }
        dict set figures max_step_${edge}_ps [expr {$worst * 1e12}]
        dict set figures ${edge}_range_ps [expr {([lindex $delays 0] - [lindex $delays 255]) * 1e12}]
    }
    return $figures
}
