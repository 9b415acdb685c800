#!/usr/bin/env tclsh
# Lapsel counter netlist on transistors: counts, falling edges only, clear
# Usage: tclsh tests/counter_spice.tcl ?-netlist FILE? ?-work DIR? ?-keep? ?-tmax STEP? ?-edges N?

set root [file dirname [file dirname [file normalize [info script]]]]

# options

set netlist [file join $root cells lapsel_counter.spice]
set work ""
set keep 0
set tmax 5p
set nedges 20
for {set i 0} {$i < [llength $argv]} {incr i} {
    set arg [lindex $argv $i]
    switch -- $arg {
        -netlist { set netlist [file normalize [lindex $argv [incr i]]] }
        -work    { set work [file normalize [lindex $argv [incr i]]]; set keep 1 }
        -keep    { set keep 1 }
        -tmax    { set tmax [lindex $argv [incr i]] }
        -edges   { set nedges [lindex $argv [incr i]] }
        default  { puts stderr "unknown argument $arg"; exit 2 }
    }
}
if {![info exists ::env(PDK_ROOT)]} { puts stderr "PDK_ROOT is not set"; exit 2 }
set pdk [file join $::env(PDK_ROOT) sky130A]
set combined [file join $pdk libs.tech combined]
set cell_spice [file join $pdk libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
foreach f [list $netlist $cell_spice] {
    if {![file readable $f]} { puts stderr "cannot read $f"; exit 2 }
}
if {$work eq ""} {
    set tmp [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set work [file join $tmp lapsel_counter_spice_[pid]]
}
file mkdir $work

# corners

# name -> process, temperature, supply, resistor and capacitor corner, rescap file stem
set corners {
    tt {process tt temp 27  vdd 1.8  res nom cap nom rescap res_typical__cap_typical}
    ff {process ff temp -40 vdd 1.98 res low cap low rescap res_low__cap_low}
}

# The kit's models loaded file by file (about 1 s) rather than through sky130.lib.spice.
proc model_includes {corner} {
    global combined
    set c [dict get $::corners $corner]
    set p [dict get $c process]
    set lines [list ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    foreach f [list parameters_fet_$p parameters_res_[dict get $c res] parameters_cap_[dict get $c cap] \
                   models_global models_fet models_bjt models_diodes models_resistors models_capacitors] {
        lappend lines ".include [file join $combined continuous $f.spice]"
    }
    lappend lines ".include [file join $combined corners $p.spice]"
    lappend lines ".include [file join $combined corners $p specialized_cells.spice]"
    foreach f [list [dict get $c rescap] [dict get $c rescap]__lin] {
        lappend lines ".include [file join $combined rescap $f.spice]"
    }
    return [join $lines \n]
}

# stimulus

set edge 50e-12

# A PWL as a list of time-value pairs, built from the level at 0 and timed edges.
proc pwl {start_level events vdd} {
    global edge
    set points [list 0 [expr {$start_level * $vdd}]]
    set level $start_level
    foreach {t to} $events {
        lappend points $t [expr {$level * $vdd}] [expr {$t + $edge}] [expr {$to * $vdd}]
        set level $to
    }
    return $points
}

# The clock and clear events of one deck, and the times the checks need.
# Times are those at which an edge starts; its 50% point is edge/2 later.
proc schedule {start_level period} {
    global edge nedges
    set s [dict create start_level $start_level period $period]
    set t_release 0.5e-9
    set clear_events [list $t_release 0]
    set first [expr {1.0e-9}]
    set clk_events {}
    set falls {}
    set rises {}
    # A clock that starts low holds its last high phase 2 ns longer, so that the count
    # after the last rising edge has settled before it is read.
    set hold [expr {$start_level ? 0.0 : 2.0e-9}]
    for {set i 0} {$i < $nedges} {incr i} {
        set t0 [expr {$first + $i * $period}]
        set t1 [expr {$t0 + $period / 2.0 + ($i == $nedges - 1 ? $hold : 0.0)}]
        if {$start_level} {
            lappend clk_events $t0 0 $t1 1
            lappend falls $t0
            lappend rises $t1
        } else {
            lappend clk_events $t0 1 $t1 0
            lappend rises $t0
            lappend falls $t1
        }
    }
    # The train ends one period after its first edge's last repeat; the clock then rests
    # high, so a clock that started low gets one more rising edge.
    set t_train_end [expr {$first + $nedges * $period + $hold}]
    if {!$start_level} { lappend clk_events $t_train_end 1 }
    # Clear with the clock still, then two falling edges while clear is held.
    set t_clear [expr {$t_train_end + 1.0e-9}]
    set t_held [expr {$t_clear + 1.0e-9}]
    for {set i 0} {$i < 2} {incr i} {
        set t0 [expr {$t_held + $i * $period}]
        lappend clk_events $t0 0 [expr {$t0 + $period / 2.0}] 1
    }
    set t_unclear [expr {$t_held + 2 * $period + 0.5e-9}]
    lappend clear_events $t_clear 1 $t_unclear 0
    # Three falling edges after clear is released.
    set t_after [expr {$t_unclear + 0.5e-9}]
    for {set i 0} {$i < 3} {incr i} {
        set t0 [expr {$t_after + $i * $period}]
        lappend clk_events $t0 0 [expr {$t0 + $period / 2.0}] 1
    }
    set t_stop [expr {$t_after + 3 * $period + 1.5e-9}]
    dict set s clk_events $clk_events
    dict set s clear_events $clear_events
    dict set s falls $falls
    dict set s rises $rises
    foreach name {t_release t_train_end t_clear t_held t_unclear t_after t_stop} {
        dict set s $name [set $name]
    }
    return $s
}

proc write_deck {path corner sched} {
    global netlist cell_spice tmax
    set c [dict get $::corners $corner]
    set vdd [dict get $c vdd]
    set clk_pwl [pwl [dict get $sched start_level] [dict get $sched clk_events] $vdd]
    set clear_pwl [pwl 1 [dict get $sched clear_events] $vdd]
    set fh [open $path w]
    puts $fh "* Lapsel transition counter, transistor-level check at $corner"
    puts $fh "* Written by tests/counter_spice.tcl; the netlist under test is $netlist"
    puts $fh [model_includes $corner]
    puts $fh ".include $cell_spice"
    puts $fh ".include $netlist"
    puts $fh ".option num_threads=1"
    puts $fh ".temp [dict get $c temp]"
    puts $fh ""
    puts $fh "Vvdd vdd 0 $vdd"
    puts $fh "Vvss vss 0 0"
    puts $fh "Vclk clk_src vss PWL([join [lmap x $clk_pwl {format %.6g $x}]])"
    puts $fh "Vclear clear vss PWL([join [lmap x $clear_pwl {format %.6g $x}]])"
    puts $fh "Xbuf clk_src vss vss vdd vdd clk sky130_fd_sc_hd__buf_2"
    puts $fh "Xdut clk clear count0 count1 count2 count3 count4 count5 vdd vss lapsel_counter"
    puts $fh ""
    set nodes {clk_src clk clear count0 count1 count2 count3 count4 count5}
    puts $fh ".save [join [lmap n $nodes {string cat v( $n )}]]"
    # A fixed step limit keeps the edge timing resolved whatever the solver would choose.
    puts $fh ".tran $tmax [format %.6g [dict get $sched t_stop]] 0 $tmax"
    puts $fh ".control"
    puts $fh "set wr_singlescale"
    puts $fh "set wr_vecnames"
    puts $fh "run"
    puts $fh "wrdata wave.txt [join [lmap n $nodes {string cat v( $n )}]]"
    puts $fh "quit"
    puts $fh ".endc"
    puts $fh ".end"
    close $fh
}

# waveform analysis

# Reads wrdata output into a dict: name -> list of values, time under "time".
proc read_wave {path} {
    set fh [open $path r]
    set header [regexp -all -inline {\S+} [gets $fh]]
    set names [lmap h $header {regsub {^v\((.*)\)$} $h {\1}}]
    set cols [lmap n $names {list}]
    while {[gets $fh line] >= 0} {
        set vals [regexp -all -inline {\S+} $line]
        if {[llength $vals] != [llength $names]} continue
        set k 0
        foreach v $vals { lset cols $k end+1 $v; incr k }
    }
    close $fh
    set wave [dict create]
    foreach n $names c $cols { dict set wave $n $c }
    return $wave
}

# Transitions of one node: a list of {time direction} with the time of the 50% crossing,
# a transition counting only once the node passes 30% or 70% of vdd on the far side.
# Also returns how many 50% crossings were runts that came back before doing so.
proc transitions {wave node vdd} {
    set t [dict get $wave time]
    set v [dict get $wave $node]
    set half [expr {$vdd / 2.0}]
    set lo [expr {0.3 * $vdd}]
    set hi [expr {0.7 * $vdd}]
    set state [expr {[lindex $v 0] > $half}]
    set above $state
    set out {}
    set crossings 0
    set last_cross ""
    set n [llength $t]
    for {set i 1} {$i < $n} {incr i} {
        set v0 [lindex $v [expr {$i - 1}]]
        set v1 [lindex $v $i]
        if {($v1 > $half) != $above} {
            set above [expr {!$above}]
            set t0 [lindex $t [expr {$i - 1}]]
            set t1 [lindex $t $i]
            set last_cross [expr {$t0 + ($half - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
            incr crossings
        }
        if {!$state && $v1 > $hi} {
            lappend out [list $last_cross rise]
            set state 1
        } elseif {$state && $v1 < $lo} {
            lappend out [list $last_cross fall]
            set state 0
        }
    }
    return [list $out [expr {$crossings - [llength $out]}]]
}

# The value of a node at time tq, linearly interpolated.
proc value_at {wave node tq} {
    set t [dict get $wave time]
    set v [dict get $wave $node]
    set n [llength $t]
    set lo 0
    set hi [expr {$n - 1}]
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $t $mid] <= $tq} { set lo $mid } else { set hi $mid }
    }
    set t0 [lindex $t $lo]
    set t1 [lindex $t $hi]
    if {$t1 == $t0} { return [lindex $v $lo] }
    return [expr {[lindex $v $lo] + ([lindex $v $hi] - [lindex $v $lo]) * ($tq - $t0) / ($t1 - $t0)}]
}

# The count at time tq, or "X" when a bit is between 20% and 80% of vdd.
proc count_at {wave tq vdd} {
    set count 0
    for {set k 0} {$k < 6} {incr k} {
        set v [value_at $wave count$k $tq]
        if {$v > 0.8 * $vdd} {
            incr count [expr {1 << $k}]
        } elseif {$v >= 0.2 * $vdd} {
            return X
        }
    }
    return $count
}

proc in_window {trans t0 t1} {
    lmap tr $trans {
        if {[lindex $tr 0] > $t0 && [lindex $tr 0] <= $t1} { set tr } else continue
    }
}

# Checks the toggle behaviour of every stage between t0 and t1, given the counted clock's
# transitions: after each falling edge of its clock a stage changes once, before its clock
# rises again, first upward. Returns {errors per-stage-delays}: delays are lists of ps from
# the falling edge of a stage's clock to the stage's transition.
proc check_toggle {trans t0 t1} {
    set errors {}
    set delays {}
    set clock [in_window [dict get $trans clk] $t0 $t1]
    for {set k 0} {$k < 6} {incr k} {
        set falls [lmap tr $clock { if {[lindex $tr 1] eq "fall"} { lindex $tr 0 } else continue }]
        set rises [lmap tr $clock { if {[lindex $tr 1] eq "rise"} { lindex $tr 0 } else continue }]
        set own [in_window [dict get $trans count$k] $t0 $t1]
        set stage_delays {}
        if {[llength $own] != [llength $falls]} {
            lappend errors "stage $k changed [llength $own] times for [llength $falls] falling clock edges"
        } else {
            set expect rise
            for {set j 0} {$j < [llength $falls]} {incr j} {
                lassign [lindex $own $j] t dir
                set tf [lindex $falls $j]
                set tn $t1
                foreach tr $rises { if {$tr > $tf} { set tn $tr; break } }
                if {$dir ne $expect} {
                    lappend errors "stage $k went $dir after clock fall [expr {$j + 1}], expected $expect"
                }
                if {$t <= $tf || $t > $tn} {
                    lappend errors "stage $k changed at [ps $t] ps, not between its clock's fall at [ps $tf] ps and next rise at [ps $tn] ps"
                }
                lappend stage_delays [ps [expr {$t - $tf}]]
                set expect [expr {$expect eq "rise" ? "fall" : "rise"}]
            }
        }
        lappend delays $stage_delays
        set clock $own
    }
    return [list $errors $delays]
}

proc ps {t} { format %.1f [expr {$t * 1e12}] }

# checks

set passed 0
set failed 0
proc report {ok name detail} {
    global passed failed
    if {$ok} { incr passed; puts "PASS $name: $detail" } else { incr failed; puts "FAIL $name: $detail" }
}

proc run_case {name corner start_level period} {
    global work edge nedges
    set c [dict get $::corners $corner]
    set vdd [dict get $c vdd]
    set sched [schedule $start_level $period]
    set dir [file join $work $name]
    file mkdir $dir
    file delete -force [file join $dir wave.txt]
    write_deck [file join $dir deck.sp] $corner $sched
    set t_start [clock milliseconds]
    set status [catch {
        exec sh -c {cd "$1" && exec ngspice -b deck.sp} sh $dir > [file join $dir ngspice.log] 2>@1
    } err]
    set seconds [format %.1f [expr {([clock milliseconds] - $t_start) / 1000.0}]]
    set log_text [read [set fh [open [file join $dir ngspice.log]]]][close $fh]
    if {$status || ![file exists [file join $dir wave.txt]] || [regexp -nocase {\merror\M} $log_text]} {
        report 0 "$name ngspice" "ngspice failed, see [file join $dir ngspice.log]"
        return
    }
    puts "---- $name: $corner, [dict get $c temp] C, $vdd V, period [ps $period] ps ($seconds s in ngspice)"
    set wave [read_wave [file join $dir wave.txt]]
    set trans [dict create]
    set runts {}
    foreach node {clk_src clk clear count0 count1 count2 count3 count4 count5} {
        lassign [transitions $wave $node $vdd] tr r
        dict set trans $node $tr
        if {$r} { lappend runts "$node $r" }
    }
    report [expr {[llength $runts] == 0}] "$name clean edges" \
        [expr {[llength $runts] ? "runt crossings on [join $runts {, }]" : "no runt pulse on any node"}]

    # Counted clock falls of the train, at the buffered clock.
    set t_release [dict get $sched t_release]
    set t_train_end [dict get $sched t_train_end]
    set t_clear [dict get $sched t_clear]
    set clk_falls [lmap tr [in_window [dict get $trans clk] $t_release $t_clear] {
        if {[lindex $tr 1] eq "fall"} { lindex $tr 0 } else continue
    }]

    # The counter is cleared at the start.
    set c0 [count_at $wave [expr {[dict get $sched t_release] - 0.05e-9}] $vdd]
    report [expr {$c0 eq "0"}] "$name initial clear" "count $c0 while clear is held at the start, expected 0"

    # Stage-by-stage toggle behaviour over the train.
    lassign [check_toggle $trans [expr {$t_release + $edge}] $t_clear] errors delays
    report [expr {[llength $errors] == 0}] "$name toggle stages" \
        [expr {[llength $errors] ? [summary $errors] : "each stage changed once after each falling edge of its clock, before the clock rose again"}]

    # The count after the train.
    set c_end [count_at $wave [expr {$t_clear - 0.1e-9}] $vdd]
    set want [expr {$nedges % 64}]
    report [expr {$c_end eq $want}] "$name count after $nedges falling edges" \
        "count $c_end ([binary $c_end]), expected $want ([binary $want])"

    if {!$start_level} {
        # After the last rising edge and before the last falling edge, one fall fewer was seen.
        set t_last_fall [lindex [dict get $sched falls] end]
        set c_before [count_at $wave [expr {$t_last_fall - 0.01e-9}] $vdd]
        set want [expr {($nedges - 1) % 64}]
        report [expr {$c_before eq $want}] "$name rising edges ignored" \
            "count $c_before after $nedges rising and [expr {$nedges - 1}] falling edges, expected $want"
    }

    # Asynchronous clear with the clock still: every set bit must fall, and nothing may change
    # while clear is held, even with falling clock edges.
    set t_unclear [dict get $sched t_unclear]
    set clear_rise [lindex [lsearch -inline -index 1 [in_window [dict get $trans clear] $t_train_end $t_unclear] rise] 0]
    set cleared [concat {*}[lmap k {0 1 2 3 4 5} { in_window [dict get $trans count$k] $t_clear [dict get $sched t_held] }]]
    set c_clear [count_at $wave [expr {[dict get $sched t_held] - 0.01e-9}] $vdd]
    set clk_moved [llength [in_window [dict get $trans clk] [expr {$t_train_end + 0.3e-9}] [dict get $sched t_held]]]
    set clear_delay [expr {[llength $cleared] ? [ps [expr {[::tcl::mathfunc::max {*}[lmap tr $cleared {lindex $tr 0}]] - $clear_rise}]] : "-"}]
    report [expr {$c_clear eq "0" && $clk_moved == 0}] "$name asynchronous clear" \
        "count $c_clear 1 ns after clear rose with the clock still, expected 0; last bit fell $clear_delay ps after clear"
    set held [concat {*}[lmap k {0 1 2 3 4 5} {
        in_window [dict get $trans count$k] [dict get $sched t_held] [expr {$t_unclear + $edge}]
    }]]
    report [expr {[llength $held] == 0}] "$name clear held" \
        "[llength $held] output changes during two falling clock edges under clear, expected 0"

    # Counting again after clear is released.
    lassign [check_toggle $trans [expr {$t_unclear + $edge}] [dict get $sched t_stop]] errors2 -
    set c_post [count_at $wave [expr {[dict get $sched t_stop] - 0.05e-9}] $vdd]
    report [expr {$c_post eq "3" && [llength $errors2] == 0}] "$name count after clear" \
        "count $c_post after 3 falling edges, expected 3[expr {[llength $errors2] ? "; [summary $errors2]" : ""}]"

    # Timing over the train.
    set buf_delays [lmap tr [in_window [dict get $trans clk_src] $t_release $t_clear] {
        set t [lindex $tr 0]
        set out [lsearch -inline -index 1 [in_window [dict get $trans clk] $t [expr {$t + 0.3e-9}]] [lindex $tr 1]]
        if {$out eq ""} continue
        ps [expr {[lindex $out 0] - $t}]
    }]
    if {[llength $buf_delays]} {
        puts "  buf_2 delay, source to clk: [minmax $buf_delays] ps"
    }
    set k 0
    foreach d $delays {
        if {[llength $d]} {
            puts "  stage $k, its clock falling to its output: [minmax $d] ps over [llength $d] edge[expr {[llength $d] == 1 ? "" : "s"}]"
        }
        incr k
    }
    # Ripple after each clock fall: the time to the change of the highest bit it moves.
    set worst 0
    set worst_edge 0
    for {set j 0} {$j < [llength $clk_falls]} {incr j} {
        set tf [lindex $clk_falls $j]
        # Fall j+1 takes the count from j to j+1 (modulo 64); its ripple ends with the first
        # change of the highest bit that differs between the two.
        set top 0
        for {set b 0} {$b < 6} {incr b} { if {(($j ^ ($j + 1)) >> $b) & 1} { set top $b } }
        set t_top [lindex [in_window [dict get $trans count$top] $tf [expr {$tf + 3e-9}]] 0 0]
        if {$t_top ne ""} {
            set s [expr {$t_top - $tf}]
            if {$s > $worst} { set worst $s; set worst_edge [expr {$j + 1}] }
        }
    }
    puts "  longest ripple in the train: [ps $worst] ps after clk fall $worst_edge\
          (count [expr {($worst_edge - 1) % 64}] to [expr {$worst_edge % 64}])"
    set t_last [lindex $clk_falls end]
    set last_changes [concat {*}[lmap k {0 1 2 3 4 5} { in_window [dict get $trans count$k] $t_last $t_clear }]]
    if {[llength $last_changes]} {
        set t_settled [::tcl::mathfunc::max {*}[lmap tr $last_changes {lindex $tr 0}]]
        puts "  count settled [ps [expr {$t_settled - $t_last}]] ps after the last clk fall"
    }
}

# The first three errors of a list, and how many more there were.
proc summary {errors} {
    set text [join [lrange $errors 0 2] {; }]
    if {[llength $errors] > 3} { append text "; and [expr {[llength $errors] - 3}] more" }
    return $text
}

proc binary {c} {
    if {[string is integer -strict $c]} { return [format %06b $c] }
    return X
}
proc minmax {l} {
    set l [lsort -real $l]
    return "[lindex $l 0] to [lindex $l end]"
}

puts "counter_spice: netlist $netlist"
puts "counter_spice: work folder $work"
run_case tt_fall_first tt 1 700e-12
run_case tt_rise_first tt 0 700e-12
run_case ff_fall_first ff 1 450e-12

puts "$passed passed, $failed failed"
if {$failed} {
    puts "counter_spice: FAIL (decks, logs and waveforms kept in $work)"
    exit 1
}
puts "counter_spice: PASS"
if {!$keep} { file delete -force $work }
exit 0
