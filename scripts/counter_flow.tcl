# Lapsel counter through the stock OpenROAD flow, then timed routed at three Liberty corners

package require Tcl 8.6

namespace eval counter_flow {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable derate_pct 5

    # IP corner -> Liberty corner, period variable of rtl/lapsel_counter_clock.tcl, spec group
    variable corners {
        ss_hot  {liberty ss_100C_1v60 period period_ss_hot_ns  group slow}
        ss_cold {liberty ss_n40C_1v60 period period_ss_cold_ns group slow}
        ff_cold {liberty ff_n40C_1v95 period period_fast_ns    group fast}
    }

    # The netlist script keeps the other reset flip-flops out of synthesis; the flow must not
    # bring them back when it resizes.
    variable dont_use {sky130_fd_sc_hd__dfrtn_* sky130_fd_sc_hd__dfrtp_* sky130_fd_sc_hd__dfrbp_2}
}

# reading

proc counter_flow::read_text {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    return $text
}

proc counter_flow::periods {path} {
    variable corners
    set text [read_text $path]
    set reader [interp create -safe]
    if {[catch {interp eval $reader $text} message]} {
        interp delete $reader
        error "$path: $message"
    }
    set values [dict create]
    dict for {corner info} $corners {
        set name [dict get $info period]
        if {![interp eval $reader [list info exists $name]]} {
            interp delete $reader
            error "$path gives no $name"
        }
        set value [interp eval $reader [list set $name]]
        if {![string is double -strict $value] || $value <= 0} {
            interp delete $reader
            error "$path gives $name = $value, not a positive number of ns"
        }
        dict set values $corner $value
    }
    interp delete $reader
    return $values
}

# Slacks from the log of one corner's timing run, which ran report_parasitic_annotation and
# report_worst_slack -max and -min once each.
proc counter_flow::parse_timing {text} {
    set slacks [dict create]
    set unannotated ""
    foreach line [split $text \n] {
        if {[regexp {^Error} $line]} {
            error "OpenSTA reported: $line"
        }
        if {[regexp {^Found (\d+) unannotated drivers\.$} $line -> count]} {
            set unannotated $count
        }
        if {![regexp {^\s*worst slack (max|min)\s+(\S+)\s*$} $line -> kind value]} continue
        set key [expr {$kind eq "max" ? "setup" : "hold"}]
        if {[dict exists $slacks $key]} {
            error "two worst $kind slacks in the timing log"
        }
        if {![string is double -strict $value] || [string match -nocase *inf* $value]} {
            error "worst $kind slack reads '$value', not a number"
        }
        dict set slacks $key $value
    }
    foreach key {setup hold} {
        if {![dict exists $slacks $key]} {
            error "no worst $key slack in the timing log"
        }
    }
    if {$unannotated eq ""} {
        error "no parasitic annotation report in the timing log"
    }
    if {$unannotated > 0} {
        error "$unannotated drivers have no routed parasitics"
    }
    return $slacks
}

# Detailed-route violations: the records of the router's DRC report, which must match the
# last count in its log. Each record is a "violation type" line, its sources and its box.
proc counter_flow::route_violations {report log} {
    set count 0
    set boxed 1
    foreach line [split $report \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {[regexp {^violation type:} $line]} {
            if {!$boxed} { error "DRC report record $count has no bbox line" }
            incr count
            set boxed 0
        } elseif {$count > 0 && [regexp {^bbox = .* on Layer \S+$} $line]} {
            set boxed 1
        } elseif {$count == 0 || ![regexp {^(srcs:|congestion information:|comment:)} $line]} {
            error "DRC report line not understood: $line"
        }
    }
    if {!$boxed} { error "DRC report record $count has no bbox line" }
    set counts [regexp -all -inline -line {Number of violations = (\d+)\.} $log]
    if {$counts eq {}} {
        error "the route log gives no number of violations"
    }
    set logged [lindex $counts end]
    if {$logged != $count} {
        error "the DRC report holds $count violations, the route log $logged"
    }
    return $count
}

# The worst of the corners in one spec group.
proc counter_flow::worst {results group key} {
    variable corners
    set values {}
    dict for {corner info} $corners {
        if {[dict get $info group] eq $group} {
            if {![dict exists $results $corner $key]} {
                error "no $key slack for $corner"
            }
            lappend values [dict get $results $corner $key]
        }
    }
    if {$values eq {}} {
        error "no corner in group $group"
    }
    return [tcl::mathfunc::min {*}$values]
}

# flow

proc counter_flow::liberty {name} {
    set path [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__$name.lib]
    if {![file readable $path]} {
        error "cannot read $path"
    }
    return $path
}

proc counter_flow::run {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        set tail [lrange [split [string trimright [read_text $log]] \n] end-9 end]
        error "[lindex $args 0] failed ($log):\n[join $tail \n]"
    }
}

# The flow repairs at ss_n40C_1v60, the slower flip-flop, at the ss_cold period of the SDC.
# It takes ABC's period from the SDC's text, which holds a variable there, so it is given here
# although synthesis is skipped. Ports are left unbuffered because the top simulates the
# counter's netlist as it is.
proc counter_flow::write_config {path netlist period_ns} {
    variable root
    variable dont_use
    set lines [list \
        "export PLATFORM = sky130hd" \
        "export DESIGN_NAME = lapsel_counter" \
        "export DESIGN_NICKNAME = lapsel_counter" \
        "export VERILOG_FILES = [file join $root rtl lapsel_counter.sv]" \
        "export SYNTH_NETLIST_FILES = $netlist" \
        "export SDC_FILE = [file join $root rtl lapsel_counter.sdc]" \
        "export ABC_CLOCK_PERIOD_IN_PS = [expr {round(1000 * $period_ns)}]" \
        "export CORNERS = slow fast" \
        "export SLOW_LIB_FILES = [liberty ss_n40C_1v60]" \
        "export FAST_LIB_FILES = [liberty ff_n40C_1v95]" \
        "export DONT_USE_CELLS = [join $dont_use]" \
        "export DIE_AREA = 0 0 60 60" \
        "export CORE_AREA = 10 10 50 50" \
        "export PLACE_DENSITY = 0.35" \
        "export HOLD_SLACK_MARGIN = 0.05" \
        "export DONT_BUFFER_PORTS = 1" \
        "export NUM_CORES = 2"]
    set fh [open $path w]
    puts $fh [join $lines \n]
    close $fh
}

# Run by OpenROAD on the routed block: parasitics and a netlist for OpenSTA.
set counter_flow::extract_script {
read_db $::env(LAPSEL_ODB)
read_liberty $::env(LAPSEL_LIBERTY)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(LAPSEL_RCX)
write_spef $::env(LAPSEL_SPEF)

# Cells that the Liberty lacks (taps, fill) stay out of the netlist.
set physical {}
foreach library [[ord::get_db] getLibs] {
    foreach master [$library getMasters] {
        if {[get_lib_cells -quiet [$master getName]] eq ""} { lappend physical [$master getName] }
    }
}
write_verilog -remove_cells $physical $::env(LAPSEL_VERILOG)
}

# Run by OpenSTA once for each Liberty corner.
set counter_flow::sta_script {
read_liberty $::env(LAPSEL_LIBERTY)
read_verilog $::env(LAPSEL_VERILOG)
link_design lapsel_counter
read_spef $::env(LAPSEL_SPEF)

proc fail {message} {
    puts "Error: $message"
    exit 1
}

proc driver_of {net} {
    set pins {}
    foreach pin [get_pins -quiet -of_objects $net] {
        if {[get_property $pin direction] eq "output"} { lappend pins $pin }
    }
    if {[llength $pins] != 1} { fail "net [get_full_name $net] has [llength $pins] drivers" }
    return [lindex $pins 0]
}

# Stage k is the flip-flop whose Q reaches count[k], through the flow's output buffer if any.
set stages {}
for {set k 0} {$k < 6} {incr k} {
    set pin [driver_of [get_nets "count\[$k\]"]]
    set cell [get_cells -of_objects $pin]
    while {[get_property $pin lib_pin_name] ne "Q"} {
        if {![string match *buf* [get_property $cell ref_name]]} {
            fail "count\[$k\] comes from [get_full_name $pin], not from a flip-flop's Q through buffers"
        }
        set pin [driver_of [get_nets -of_objects [get_pins [get_full_name $cell]/A]]]
        set cell [get_cells -of_objects $pin]
    }
    lappend stages [get_full_name $cell]
}
puts "stages 0 to 5: [join $stages {, }]"

# constraints

set period $::env(LAPSEL_PERIOD)
source $::env(LAPSEL_CLOCKS)
set_timing_derate -early [expr {1.0 - $::env(LAPSEL_DERATE_PCT) / 100.0}]
set_timing_derate -late [expr {1.0 + $::env(LAPSEL_DERATE_PCT) / 100.0}]

# report

report_parasitic_annotation
if {![check_setup -no_clock -generated_clocks -loops]} {
    fail "check_setup found an unclocked register, a bad generated clock or a loop"
}
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -group_path_count 1 -format end -digits 3
report_checks -path_delay min -group_path_count 1 -format end -digits 3
report_checks -path_delay max -fields {slew capacitance} -digits 3
report_checks -path_delay min -fields {slew capacitance} -digits 3
}

proc counter_flow::write_text {path text} {
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
}

proc counter_flow::main {} {
    variable root
    variable corners
    variable derate_pct
    variable extract_script
    variable sta_script

    foreach name {PDK_ROOT FLOW_HOME} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    set work [file join $root build counter_flow]
    file delete -force $work
    file mkdir $work
    set clock_file [file join $root rtl lapsel_counter_clock.tcl]
    set periods [periods $clock_file]

    # netlist

    # The netlist script writes into build/counter of its own tree, so it runs from a copy
    # here and leaves the project's build folder to make.
    set copy [file join $work source]
    foreach path {scripts/counter_netlist.tcl rtl/lapsel_counter.sv} {
        file mkdir [file join $copy [file dirname $path]]
        file copy [file join $root $path] [file join $copy $path]
    }
    set ::env(LAPSEL_COUNTER_OUT) [file join $work lapsel_counter.spice]
    set ::env(LAPSEL_COUNTER_CELLS) [file join $work cells.txt]
    run [file join $work netlist.log] yosys -q -c [file join $copy scripts counter_netlist.tcl]
    set netlist [file join $copy build counter lapsel_counter.v]
    if {![file readable $netlist]} {
        error "the netlist script wrote no $netlist"
    }

    # stock flow through routing

    set config [file join $work config.mk]
    write_config $config $netlist [dict get $periods ss_cold]
    set ::env(LAPSEL_COUNTER_CLOCK) $clock_file
    set start [clock seconds]
    run [file join $work flow.log] make -C $::env(FLOW_HOME) DESIGN_CONFIG=$config WORK_HOME=$work route
    set flow_seconds [expr {[clock seconds] - $start}]
    set base [file join sky130hd lapsel_counter base]
    set violations [route_violations \
        [read_text [file join $work reports $base 5_route_drc.rpt]] \
        [read_text [file join $work logs $base 5_2_route.log]]]

    # routed parasitics

    set ::env(LAPSEL_ODB) [file join $work results $base 5_route.odb]
    set ::env(LAPSEL_LIBERTY) [liberty tt_025C_1v80]
    set ::env(LAPSEL_RCX) [file join $::env(FLOW_HOME) platforms sky130hd rcx_patterns.rules]
    set ::env(LAPSEL_SPEF) [file join $work lapsel_counter.spef]
    set ::env(LAPSEL_VERILOG) [file join $work lapsel_counter_routed.v]
    set ::env(LAPSEL_CLOCKS) [file join $root rtl lapsel_counter_clocks.tcl]
    write_text [file join $work extract.tcl] $extract_script
    run [file join $work extract.log] openroad -no_init -no_splash -exit [file join $work extract.tcl]
    foreach path [list $::env(LAPSEL_SPEF) $::env(LAPSEL_VERILOG)] {
        if {![file exists $path] || [file size $path] == 0} {
            error "extraction wrote no $path"
        }
    }

    # one Liberty corner at a time

    write_text [file join $work sta.tcl] $sta_script
    set ::env(LAPSEL_DERATE_PCT) $derate_pct
    set results [dict create]
    set records {}
    dict for {corner info} $corners {
        set name [dict get $info liberty]
        set ::env(LAPSEL_LIBERTY) [liberty $name]
        set ::env(LAPSEL_PERIOD) [dict get $periods $corner]
        set log [file join $work sta_$corner.log]
        run $log sta -no_init -no_splash -exit [file join $work sta.tcl]
        if {[catch {parse_timing [read_text $log]} slacks]} {
            error "$log: $slacks"
        }
        dict set results $corner $slacks
        lappend records [format "corner %s (%s, %s ns): setup slack %.4f ns, hold slack %.4f ns" \
            $corner $name [dict get $periods $corner] [dict get $slacks setup] [dict get $slacks hold]]
    }

    foreach line $records { puts $line }
    puts "flow through routing: $flow_seconds s, logs in [file join $work logs $base]"
    puts "derate_pct = $derate_pct"
    foreach group {slow fast} {
        puts [format "setup_slack_${group}_ns = %.4f" [worst $results $group setup]]
        puts [format "hold_slack_${group}_ns = %.4f" [worst $results $group hold]]
    }
    puts "route_violations = $violations"
}

if {[info script] eq $::argv0} {
    if {[catch {counter_flow::main} message]} {
        puts stderr "counter_flow: $message"
        exit 1
    }
}
