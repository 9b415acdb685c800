# Lapsel DTC step bench: every code of each DAC, DTC in place in the core
#
# Run by signoff as a command bench. The 512 runs of characterise::dtc_table, in four decks
# at once: full-loop mode as in the calibration, start rising gives the falling DTC input
# (code_p sweep) and the edge's return through t6 the rising input (code_n sweep).

package require Tcl 8.6

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts characterise.tcl]

namespace eval dtc_step {
    # decks run at once
    variable jobs 4
}

proc dtc_step::main {} {
    variable jobs
    set figures [characterise::dtc_steps [characterise::dtc_table $jobs]]
    foreach name {max_step_rise_ps max_step_fall_ps rise_range_ps fall_range_ps} {
        puts [format "%s = %.4f" $name [dict get $figures $name]]
    }
}

if {[info script] eq $::argv0} {
    if {[catch {dtc_step::main} message]} {
        puts stderr "dtc_step: $message"
        exit 1
    }
}
