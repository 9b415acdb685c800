# Lapsel counter before routing, OpenSTA at the Liberty corner named by $LAPSEL_STA_CORNER

set root [file dirname [file dirname [file normalize [info script]]]]

# corner

# IP corner -> Liberty corner and the period variable of rtl/lapsel_counter_clock.tcl
set corners {
    ss_hot  {liberty ss_100C_1v60 period period_ss_hot_ns}
    ss_cold {liberty ss_n40C_1v60 period period_ss_cold_ns}
    ff_cold {liberty ff_n40C_1v95 period period_fast_ns}
}
if {![info exists ::env(LAPSEL_STA_CORNER)] || ![dict exists $corners $::env(LAPSEL_STA_CORNER)]} {
    puts stderr "counter_sta: LAPSEL_STA_CORNER must be one of [dict keys $corners]"
    exit 2
}
set corner $::env(LAPSEL_STA_CORNER)
if {![info exists ::env(PDK_ROOT)]} {
    puts stderr "counter_sta: PDK_ROOT is not set"
    exit 2
}
set library sky130_fd_sc_hd__[dict get $corners $corner liberty]
set liberty [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib $library.lib]
set netlist [file join $root build counter lapsel_counter.v]
set periods [file join $root rtl lapsel_counter_clock.tcl]
foreach path [list $liberty $netlist $periods] {
    if {![file readable $path]} {
        puts stderr "counter_sta: cannot read $path"
        exit 2
    }
}

namespace eval counter_clock [list source $periods]
set period_name [dict get $corners $corner period]
if {![info exists counter_clock::$period_name]
    || ![string is double -strict [set counter_clock::$period_name]]
    || [set counter_clock::$period_name] <= 0} {
    puts stderr "counter_sta: $periods gives no positive $period_name"
    exit 2
}
set period [set counter_clock::$period_name]

# design

read_liberty $liberty
read_verilog $netlist
link_design lapsel_counter

proc full_names {objects} { lmap object $objects { get_full_name $object } }

proc net_of_pin {pin} {
    set object [get_pins -quiet $pin]
    if {$object eq ""} {
        puts stderr "counter_sta: no pin $pin; the clocks below need a stage with CLK, D and Q_N"
        exit 1
    }
    get_full_name [get_nets -of_objects $object]
}

# The stage k flip-flop is the one whose Q drives count[k].
set stages {}
for {set k 0} {$k < 6} {incr k} {
    set pins [full_names [get_pins -of_objects [get_nets "count\[$k\]"]]]
    set q [lsearch -all -inline -glob $pins */Q]
    if {[llength $q] != 1} {
        puts stderr "counter_sta: count\[$k\] is on pins [join $pins {, }], expected one Q"
        exit 1
    }
    lappend stages [file dirname [lindex $q 0]]
}

# The clocks below assume the ripple of the counter netlist: stage 0 clocked by clk through
# one inverter, stage 1 by stage 0's Q through another, and every later stage by the previous
# stage's Q_N, each D on its own Q_N.
proc inverter_input {pin} {
    set pins [full_names [get_pins -of_objects [get_nets [net_of_pin $pin]]]]
    set driver [lsearch -all -inline -glob $pins */Y]
    if {[llength $driver] != 1
        || ![string match *inv* [get_property [get_cells [file dirname [lindex $driver 0]]] ref_name]]} {
        return ""
    }
    net_of_pin [file dirname [lindex $driver 0]]/A
}
if {[inverter_input [lindex $stages 0]/CLK] ne "clk"} {
    puts stderr "counter_sta: stage 0 is not clocked by clk through one inverter"
    exit 1
}
if {[inverter_input [lindex $stages 1]/CLK] ne [net_of_pin [lindex $stages 0]/Q]} {
    puts stderr "counter_sta: stage 1 is not clocked by stage 0's Q through one inverter"
    exit 1
}
for {set k 0} {$k < 6} {incr k} {
    set stage [lindex $stages $k]
    if {[net_of_pin $stage/D] ne [net_of_pin $stage/Q_N]} {
        puts stderr "counter_sta: stage $k ($stage) does not toggle from its own Q_N"
        exit 1
    }
    if {$k > 1 && [net_of_pin $stage/CLK] ne [net_of_pin [lindex $stages [expr {$k - 1}]]/Q_N]} {
        puts stderr "counter_sta: stage $k ($stage) is not clocked by the Q_N of stage [expr {$k - 1}]"
        exit 1
    }
}

# constraints

source [file join $root rtl lapsel_counter_clocks.tcl]
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# report

puts "corner $corner: $library, clk period $period ns ($period_name), input slew 0.15 ns,\
      load $load pF a count bit, derate 0.95 early and 1.05 late"

puts "stages 0 to 5: [join $stages {, }]"

# The count outputs are read after the ring has stopped, so they have no output delay and
# are left out of the check for unconstrained endpoints.
if {![check_setup -no_clock -generated_clocks -loops]} {
    puts stderr "counter_sta: check_setup found an unclocked register, a bad generated clock or a loop"
    exit 1
}

puts "worst setup slack, ns:"
report_worst_slack -max -digits 3
puts "worst hold slack, ns:"
report_worst_slack -min -digits 3
report_checks -path_delay max -group_path_count 1 -format end -digits 3
report_checks -path_delay min -group_path_count 1 -format end -digits 3
report_checks -path_delay max -path_group clk -fields {slew capacitance} -digits 3
report_checks -path_delay min -path_group clk -fields {slew capacitance} -digits 3
report_check_types -min_pulse_width -digits 3
