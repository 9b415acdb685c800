# Lapsel model and agreement benches: blocks characterised in place, the timed model in Icarus
#
# tclsh scripts/model_bench.tcl calibrate   model bench: the two-step calibration on the model
# tclsh scripts/model_bench.tcl agreement   the model's mean element delay against the ring's

package require Tcl 8.6

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts characterise.tcl]
source [file join $root scripts decode.tcl]
source [file join $root scripts model.tcl]
source [file join $root scripts calibrate.tcl]

namespace eval model_bench {
    namespace import ::characterise::env
    # DTC table decks, run at once beside the characterisation
    variable dtc_jobs 4
    # changes of t6 that the model's ring runs before start falls; the mean takes loops 2 to 4
    variable ring_passes 12
}

# One conversion on the model, decoded; a garbled code raises an error.
proc model_bench::convert {handle mode code_p code_n interval} {
    set reading [model::convert $handle $mode $code_p $code_n $interval]
    dict get [decode::code $mode [dict get $reading taps] [dict get $reading count]] P
}

# Crossings of the model's ring, named as the transistor ring's measures name them:
# occurrences counted per node and edge, and the edge that start's fall sends through e0 and e1.
proc model_bench::ring_times {crossings} {
    set times [dict create]
    set seen [dict create]
    set rest ""
    foreach crossing $crossings {
        lassign $crossing node edge time
        if {$node eq "start_i"} {
            if {$edge eq "rise" && ![dict exists $times start_i]} {
                dict set times start_i $time
            } elseif {$edge eq "fall" && $rest eq ""} {
                set rest $time
                dict set times rest_start_i $time
            }
            continue
        }
        if {$rest ne ""} {
            if {$node eq "t0" && $edge eq "rise" && ![dict exists $times rest_t0]} {
                dict set times rest_t0 $time
            }
            if {$node eq "t1" && $edge eq "fall" && ![dict exists $times rest_t1]} {
                dict set times rest_t1 $time
            }
            continue
        }
        dict incr seen $node.$edge
        dict set times [characterise::crossing_name $node $edge [dict get $seen $node.$edge]] $time
    }
    return $times
}

proc model_bench::start_model {params} {
    set vvp [model::build [file join [env SIGNOFF_DIR] model]]
    model::open $vvp $params
}

# figures

proc model_bench::agreement {} {
    variable ring_passes
    set rings [characterise::rings]
    set params [file join [env SIGNOFF_DIR] lapsel_model.params]
    model::write_params $params [dict get $rings meas] [dict get $rings full]
    set handle [start_model $params]
    set crossings [model::ring $handle meas 128 128 $ring_passes]
    model::close $handle

    set model [characterise::mean_element_delay [ring_times $crossings]]
    set transistors [dict get $rings mean_delay]
    puts [format "model_mean_delay_ps = %.3f" [expr {$model * 1e12}]]
    puts [format "ring_mean_delay_ps = %.3f" [expr {$transistors * 1e12}]]
    puts [format "error_pct = %.3f" [expr {abs($model - $transistors) / $transistors * 100.0}]]
}

proc model_bench::calibrate {} {
    variable dtc_jobs
    set directory [env SIGNOFF_DIR]
    # The DTC decks run beside the ring runs and the capture search, at a lower priority:
    # the search's eight steps are the longest chain of the sign-off run.
    set dtc [characterise::dtc_launch $dtc_jobs 10]
    set blocks [characterise::blocks]
    set delays [dict get $blocks delays]
    set meas [dict merge [dict get $delays full] [dict get $delays meas]]
    set full [dict merge [dict get $delays meas] [dict get $delays full]]
    set table [characterise::dtc_collect $dtc]
    set rise [dict get $table rise]
    set fall [dict get $table fall]

    set params [file join $directory lapsel_model.params]
    model::write_params $params $meas $full $rise $fall
    set handle [start_model $params]
    set result [calibrate::main [list [namespace which convert] $handle] $meas $full $rise $fall]
    set curve [transfer $handle $result]
    model::close $handle

    calibrate::write_table $result [file join $directory calibration.txt]
    write_curve $curve [file join $directory transfer.txt]
    puts [calibrate::format_table $result]
    foreach name {cal_error_ps interval_error_ps dtc_error_ps} {
        puts [format "%s = %.3f" $name [dict get $result $name]]
    }
    puts "conversions = [dict get $result conversions]"
    puts [format "linearity_ps = %.3f" [dict get $curve worst]]
}

# The model's transfer curve in measurement mode at codes 255: every interval of the
# tester's grid up to 16 loops, its code, and the interval that Eq. (2) with the
# calibrated delays gives for the middle of that code's window.
proc model_bench::transfer {handle result} {
    set delays [dict get $result delays]
    set last [expr {2 + 5 * 16}]
    set rows {}
    set worst 0.0
    for {set k 0} {$k < $calibrate::points} {incr k} {
        set interval [calibrate::grid $k]
        set P [convert $handle meas 255 255 $interval]
        if {$P > $last} {
            break
        }
        if {$P < $calibrate::first_covered} {
            continue
        }
        set lo [calibrate::predicted_boundary $delays $P]
        set hi [calibrate::predicted_boundary $delays [expr {$P + 1}]]
        set middle [expr {($lo + $hi) / 2.0}]
        set deviation [expr {$interval - $middle}]
        # a code covers its own window, half of it either side of the middle
        set outside [expr {max(0.0, abs($deviation) - ($hi - $lo) / 2.0)}]
        if {$outside > $worst} {
            set worst $outside
        }
        lappend rows [list $interval $P $middle $deviation]
    }
    if {$P <= $last} {
        error "the tester's grid ends before 16 loops, at code $P"
    }
    dict create rows $rows worst [expr {$worst * 1e12}]
}

proc model_bench::write_curve {curve path} {
    set out [open $path w]
    puts $out "# interval_ps code_P middle_ps deviation_ps"
    foreach row [dict get $curve rows] {
        lassign $row interval P middle deviation
        puts $out [format "%.1f %d %.3f %.3f" [expr {$interval * 1e12}] $P \
                [expr {$middle * 1e12}] [expr {$deviation * 1e12}]]
    }
    puts $out [format "# largest distance outside its own window: %.3f ps" [dict get $curve worst]]
    close $out
}

if {[info script] eq $::argv0} {
    set command [lindex $::argv 0]
    if {$command ni {calibrate agreement} || [llength $::argv] != 1} {
        puts stderr "usage: tclsh scripts/model_bench.tcl calibrate|agreement"
        exit 2
    }
    if {[catch {model_bench::$command} message]} {
        puts stderr "model_bench: $message"
        exit 1
    }
}
