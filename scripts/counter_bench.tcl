# Lapsel counter benches in Icarus: tclsh scripts/counter_bench.tcl ?counter_bench|counter_reset?

package require Tcl 8.6

namespace eval counter_bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # bench -> the figure it prints last
    variable figures {counter_bench failures counter_reset unknown_outputs}
}

# The figure line of a simulation log: exactly one "NAME = N" with N a whole number.
proc counter_bench::figure_line {text name} {
    set lines [regexp -all -inline -line "^\\s*$name\\s*=.*$" $text]
    if {[llength $lines] == 0} {
        error "the simulation printed no $name line"
    }
    if {[llength $lines] > 1} {
        error "the simulation printed [llength $lines] $name lines"
    }
    set line [string trim [lindex $lines 0]]
    if {![regexp "^$name = (\\d+)$" $line -> value]} {
        error "cannot read '$line'"
    }
    return "$name = [scan $value %d]"
}

proc counter_bench::run_logged {log args} {
    set failed [catch {exec {*}$args >& $log} message]
    set fh [open $log r]
    set text [read $fh]
    close $fh
    if {$failed} {
        puts stderr [string trimright $text]
        error "[file tail [lindex $args 0]] failed: [lindex [split $message \n] end]"
    }
    return $text
}

proc counter_bench::main {argv} {
    variable root
    variable figures
    set bench [expr {[llength $argv] ? [lindex $argv 0] : "counter_bench"}]
    if {[llength $argv] > 1 || ![dict exists $figures $bench]} {
        error "usage: tclsh scripts/counter_bench.tcl ?[join [dict keys $figures] |]?"
    }

    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set work $::env(SIGNOFF_DIR)
        set scratch 0
    } else {
        set tmp [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
        set work [file join $tmp lapsel_${bench}_[pid]]
        set scratch 1
    }
    file mkdir $work

    set sources [list [file join $root benches $bench.sv] [file join $root rtl lapsel_counter.sv]]
    foreach path $sources {
        if {![file readable $path]} { error "cannot read $path" }
    }
    set image [file join $work $bench.vvp]
    run_logged [file join $work $bench.compile.log] iverilog -g2012 -Wall -Wno-timescale -s $bench -o $image {*}$sources
    set text [run_logged [file join $work $bench.log] vvp -n $image]
    set line [figure_line $text [dict get $figures $bench]]

    # the first few complaints, the rest stay in the log
    set complaints [regexp -all -inline -line {^(?:mismatch|unknown count) .*$} $text]
    foreach complaint [lrange $complaints 0 9] { puts $complaint }
    if {[llength $complaints] > 10} {
        puts "... [expr {[llength $complaints] - 10}] more in [file join $work $bench.log]"
    }
    if {$scratch} { file delete -force $work }
    return $line
}

if {[info script] eq $::argv0} {
    if {[catch {counter_bench::main $argv} line]} {
        puts stderr "counter_bench: $line"
        exit 1
    }
    puts $line
}
