# Lapsel convert bench: block delays, prediction, then conversions on the top
#
# Run by signoff as a command bench (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR,
# SIGNOFF_CORNER set). With LAPSEL_INTERVAL set (800p, 1.2n) it converts that one
# interval in both modes instead, for `make measure`.

package require Tcl 8.6

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts predict.tcl]
source [file join $root scripts decode.tcl]

namespace eval convert {
    variable root $::root
    variable loop_length [dict create full 7 meas 5]
    # measurement-mode nodes of the unrolled chain, t0 t1 then three loops
    variable chain [dict create \
        meas {m0 m1 m2a m3a m4a m5a m6a m2b m3b m4b m5b m6b m2c m3c m4c m5c m6c} \
        full {f0a f1a f2a f3a f4a f5a f6a f0b f1b f2b f3b f4b f5b f6b f0c f1c f2c f3c f4c f5c f6c}]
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

# Runs ngspice and returns the `name = value` lines it printed as a dict.
# Any error line, or a wanted name that was not printed, stops the bench.
proc convert::simulate {deck wanted} {
    variable root
    # top.inc names its includes through $ROOT, which ngspice takes from the environment
    set ::env(ROOT) $root
    set log [file rootname $deck].log
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        error "ngspice failed on $deck: $message"
    }
    set in [open $log]
    set text [read $in]
    close $in
    if {[catch {parse_log $text $wanted} values]} {
        error "$values; see $log"
    }
    return $values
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

# element delays, from the unrolled chains

proc convert::chain_delays {} {
    variable root
    variable chain
    set control "run\nlet half = v(vdd)\[0\]/2\n"
    append control "meas tran start trig v(start) val=\$&half rise=1 targ v(start_i) val=\$&half rise=1\nprint start\n"
    set wanted {start}
    set keys [dict create]
    foreach mode {meas full} {
        set nodes [dict get $chain $mode]
        set path [predict::path $mode [llength $nodes]]
        set previous start_i
        for {set k 1} {$k <= [llength $nodes]} {incr k} {
            set crossing [lindex $path [expr {$k - 1}]]
            set node [lindex $nodes [expr {$k - 1}]]
            set in [dict get $crossing input]
            set out [dict get $crossing output]
            set name ${mode}_$k
            append control "meas tran $name trig v($previous) val=\$&half $in=1 targ v($node) val=\$&half $out=1\nprint $name\n"
            lappend wanted $name
            # the last pass of an arc has steady input slopes
            dict set keys $mode [dict get $crossing arc] $name
            set previous $node
        }
    }
    set deck [write_deck chain [read_text [file join $root benches convert_chain.sp]] $control]
    set values [simulate $deck $wanted]

    set delays [dict create]
    foreach mode {meas full} {
        set table [dict create start [dict get $values start]]
        dict for {arc name} [dict get $keys $mode] {
            dict set table $arc [dict get $values $name]
        }
        dict set delays $mode $table
    }
    return $delays
}

# capture paths, by bisection on the data edge

proc convert::capture_run {times} {
    variable root
    set body "[join [lmap {name value} $times {format ".param %s=%s" $name $value}] \n]\n"
    append body [read_text [file join $root benches convert_capture.sp]]
    set control "run\nlet half = v(vdd)\[0\]/2\n"
    append control "meas tran tstop when v(stop_r)=\$&half rise=1\nprint tstop\n"
    set wanted {tstop}
    foreach copy {r f} {
        for {set i 0} {$i < 7} {incr i} {
            append control "meas tran q$copy$i find v(q$copy$i) at=4.5n\nprint q$copy$i\n"
            append control "meas tran d$copy$i when v(d$copy$i)=\$&half cross=1\nprint d$copy$i\n"
            lappend wanted q$copy$i d$copy$i
        }
    }
    set deck [write_deck capture $body $control]
    return [simulate $deck $wanted]
}

proc convert::capture_delays {} {
    set stop 2e-9
    set low [expr {$stop - 400e-12}]
    set high [expr {$stop + 600e-12}]
    foreach copy {r f} {
        for {set i 0} {$i < 7} {incr i} {
            dict set bracket $copy$i [list $low $high {} {}]
        }
    }

    # 2 bracket runs, then 11 halvings: 0.5 ps
    for {set step 0} {$step < 13} {incr step} {
        set times {}
        dict for {key range} $bracket {
            lassign $range lo hi
            set t [expr {$step == 0 ? $lo : $step == 1 ? $hi : ($lo + $hi) / 2.0}]
            set name [expr {[string index $key 0] eq "r" ? "rise" : "fall"}][string index $key 1]
            lappend times $name $t
            dict set trial $key $t
        }
        set values [capture_run $times]
        set half [expr {[env SIGNOFF_VDD] / 2.0}]
        dict for {key range} $bracket {
            lassign $range lo hi dlo dhi
            set q [dict get $values q$key]
            set rising [expr {[string index $key 0] eq "r"}]
            set new [expr {$rising ? $q > $half : $q < $half}]
            set t [dict get $trial $key]
            set d [dict get $values d$key]
            if {$step == 0 && !$new} {
                error "latch $key did not take data 400 ps ahead of stop"
            }
            if {$step == 1 && $new} {
                error "latch $key took data 600 ps after stop"
            }
            if {$new} {
                set range [list $t $hi $d $dhi]
            } else {
                set range [list $lo $t $dlo $d]
            }
            dict set bracket $key $range
        }
        set tstop [dict get $values tstop]
    }

    set captures [dict create]
    dict for {key range} $bracket {
        lassign $range lo hi dlo dhi
        set node t[string index $key 1]
        set edge [expr {[string index $key 0] eq "r" ? "rise" : "fall"}]
        dict set captures capture.$node.$edge [expr {($dlo + $dhi) / 2.0 - $tstop}]
    }
    return $captures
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

# A source steps to a level with a 50 ps edge and holds it.
proc convert::step {sourcesVar name t level} {
    upvar $sourcesVar sources
    set now [lindex $sources($name) end]
    if {$now != $level} {
        lappend sources($name) $t $now [expr {$t + 50e-12}] $level
    }
}

# Stop in 1 ps steps across one predicted boundary: dr4 takes the boundary
# of the measurement-mode element nearest 800 ps, dr8 the first t6 edge.
proc convert::sweep_plan {kind delays} {
    set table [dict get $delays meas]
    switch -- $kind {
        dr4 {
            set P [dict get [predict::nearest meas $table 800e-12] P]
            set boundary [lindex [predict::window meas $table $P] 1]
        }
        dr8 {
            set boundary [lindex [predict::window meas $table 7] 0]
        }
        default { error "unknown sweep \"$kind\" (dr4 or dr8)" }
    }
    set plan {}
    for {set step -10} {$step <= 10} {incr step} {
        lappend plan [dict create name sweep_$kind mode meas \
                interval [expr {$boundary + $step * 1e-12}] boundary $boundary]
    }
    return $plan
}

proc convert::top_run {plan} {
    variable root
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
        set read [expr {$stop + 8e-9}]
        lappend schedule [dict merge $entry [dict create start $start read $read]]
        set base [expr {$read + 0.5e-9}]
    }
    set end [expr {$base + 0.5e-9}]

    set body [read_text [file join $root benches convert_top.sp]]
    foreach name {start stop clear ctrl} {
        set points {}
        foreach {t v} $sources($name) {
            lappend points [format %.6g $t] "{[expr {$v}]*vdd}"
        }
        append body "v${name} ${name}_src 0 pwl([join $points { }])\n"
    }
    append body ".tran 1p [format %.6g $end] 0 5p\n"

    set control "save v(vdd) v(start) v(stop) v(xdut.xcore.t0) v(xdut.xcore.t6)"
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
        lappend wanted start$k stop$k
        for {set i 0} {$i < 7} {incr i} {
            append control "meas tran tap${k}_$i find v(tap$i) at=$read\nprint tap${k}_$i\n"
            lappend wanted tap${k}_$i
        }
        for {set i 0} {$i < 6} {incr i} {
            append control "meas tran count${k}_$i find v(count$i) at=$read\nprint count${k}_$i\n"
            lappend wanted count${k}_$i
        }
        # t6 falls, for the start check and the shortest ring period
        for {set j 1} {$j <= 8} {incr j} {
            append control "meas tran fall${k}_$j when v(xdut.xcore.t6)=\$&half fall=$j td=$td\nprint fall${k}_$j\n"
        }
    }
    set deck [write_deck top $body $control]
    set values [simulate $deck $wanted]
    return [list $schedule $values]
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
    set vdd [env SIGNOFF_VDD]
    set half [expr {$vdd / 2.0}]

    set delays [chain_delays]
    set captures [capture_delays]
    foreach mode {meas full} {
        dict set delays $mode [dict merge [dict get $delays $mode] $captures]
    }
    foreach mode {meas full} {
        dict for {key value} [dict get $delays $mode] {
            puts [format "%s_%s_ps = %.3f" $mode [string map {. _} $key] [expr {$value * 1e12}]]
        }
    }

    set plan [plan $delays]
    lassign [top_run $plan] schedule values

    set missed [dict create]
    set shortest {}
    set k 0
    foreach entry $schedule {
        incr k
        set mode [dict get $entry mode]
        set table [dict get $delays $mode]
        set taps [lmap i {0 1 2 3 4 5 6} {expr {[dict get $values tap${k}_$i] > $half}}]
        set count 0
        for {set i 5} {$i >= 0} {incr i -1} {
            set count [expr {2 * $count + ([dict get $values count${k}_$i] > $half)}]
        }
        set interval [expr {[dict get $values stop$k] - [dict get $values start$k]}]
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
        puts "$name = [expr {abs($P - $expected)}]"
        if {$k == 1} {
            puts "first_tap6 = [lindex $taps 6]"
        }

        # start check and ring period, from t6
        set falls {}
        for {set j 1} {$j <= 8} {incr j} {
            if {[dict exists $values fall${k}_$j]} {
                lappend falls [dict get $values fall${k}_$j]
            }
        }
        set limit [expr {[dict get $entry start] + [predict::arrival $mode $table 7] + 2e-9}]
        if {![dict exists $missed $mode]} {
            dict set missed $mode [expr {[llength $falls] == 0 || [lindex $falls 0] > $limit}]
        }
        if {$mode eq "meas"} {
            for {set j 1} {$j < [llength $falls]} {incr j} {
                set period [expr {[lindex $falls $j] - [lindex $falls $j-1]}]
                if {$shortest eq "" || $period < $shortest} {
                    set shortest $period
                }
            }
        }
    }

    if {[info exists ::env(LAPSEL_SWEEP)] || [info exists ::env(LAPSEL_INTERVAL)]} {
        return
    }
    puts "missed_starts = [tcl::mathop::+ {*}[dict values $missed]]"
    if {$shortest eq ""} {
        error "no measurement-mode ring period was seen"
    }
    set shortest_ps [expr {$shortest * 1e12}]
    puts [format "ring_period_ps = %.2f" $shortest_ps]
    puts [format "clock_margin_ps = %.2f" [expr {$shortest_ps - 1000.0 * [counter_period $corner]}]]
}

if {[info script] eq $::argv0} {
    if {[catch {convert::main} message]} {
        puts stderr "convert: $message"
        exit 1
    }
}
