# Lapsel real-number model: build, parameter files and the conversion server

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] predict.tcl]

namespace eval model {
    namespace export build open convert ring bound close write_params read_params
    variable root [file dirname [file dirname [file normalize [info script]]]]

    variable arcs {start}
    foreach edge {rise fall} {
        lappend arcs e0.b.$edge e0.a1.$edge e1.$edge e2.b.$edge e2.a1.$edge \
                e3.$edge e4.$edge e5.$edge e6.$edge
        for {set node 0} {$node < 7} {incr node} {
            lappend arcs capture.t$node.$edge
        }
    }
    unset edge node
}

# input checks

proc model::CheckInteger {value what low high} {
    if {![regexp {^[0-9]+$} $value] || [scan $value %d] < $low || [scan $value %d] > $high} {
        error "$what \"$value\" is not an integer in $low..$high"
    }
    return [scan $value %d]
}

proc model::CheckSeconds {value what} {
    if {![string is double -strict $value] || !($value > -Inf && $value < Inf)} {
        error "$what \"$value\" is not a finite number of seconds"
    }
    return $value
}

# build

proc model::build {dir} {
    variable root
    file mkdir $dir
    set vvp [file join $dir lapsel_model.vvp]
    set sources [lmap name {lapsel_model_tb.sv lapsel_model.sv lapsel_counter.sv} {
        file join $root rtl $name
    }]

    # exec fails on any output to stderr, so a warning stops the build too
    exec iverilog -g2012 -s lapsel_model_tb -o $vvp {*}$sources
    return $vvp
}

# harness

proc model::open {vvp params} {
    if {![file isfile $vvp]} {
        error "no model build at $vvp"
    }
    set channel [::open |[list vvp -n $vvp +params=$params 2>@1] r+]
    fconfigure $channel -buffering line -translation lf
    return $channel
}

proc model::close {handle} {
    if {$handle ni [chan names]} {
        return
    }
    catch {puts $handle quit}
    ::close $handle
}

# The harness prints its own error line and exits, so read what is left
# before closing, and report that line in place of a broken pipe.
proc model::Fail {handle reason} {
    set lines {}
    catch {
        while {[gets $handle line] >= 0} {
            lappend lines $line
        }
    }
    catch {::close $handle}
    foreach line [linsert $lines 0 $reason] {
        if {[string match "error *" $line]} {
            error "model: [string range $line 6 end]"
        }
    }
    error "model: $reason[expr {[llength $lines] ? ": [join $lines { / }]" : ""}]"
}

proc model::Request {handle command} {
    if {[catch {puts $handle $command; flush $handle} message]} {
        Fail $handle "cannot send \"$command\" ($message)"
    }
}

proc model::Answer {handle pattern} {
    if {[catch {gets $handle line} length] || $length < 0} {
        Fail $handle "harness ended without an answer"
    }
    if {[string match "error *" $line]} {
        Fail $handle $line
    }
    set fields [regexp -inline -- $pattern $line]
    if {![llength $fields]} {
        Fail $handle "unexpected answer \"$line\""
    }
    return [lrange $fields 1 end]
}

proc model::convert {handle mode code_p code_n interval} {
    predict::CheckMode $mode
    set code_p [CheckInteger $code_p code_p 0 255]
    set code_n [CheckInteger $code_n code_n 0 255]
    CheckSeconds $interval interval
    Request $handle [format "convert %s %d %d %.6f" $mode $code_p $code_n [expr {$interval * 1e12}]]
    lassign [Answer $handle {^code ([01]{7}) ([0-9]+)$}] taps count
    return [dict create taps [split $taps ""] count [scan $count %d]]
}

proc model::ring {handle mode code_p code_n loops} {
    predict::CheckMode $mode
    set code_p [CheckInteger $code_p code_p 0 255]
    set code_n [CheckInteger $code_n code_n 0 255]
    set loops [CheckInteger $loops "loop count" 1 1000]
    Request $handle "ring $mode $code_p $code_n $loops"
    set crossings {}
    while 1 {
        set fields [Answer $handle {^(?:cross (start_i|t[0-6]) (rise|fall) (-?[0-9.]+)|(done))$}]
        lassign $fields node edge time done
        if {$done ne ""} {
            return $crossings
        }
        lappend crossings [list $node $edge [expr {$time * 1e-12}]]
    }
}

proc model::bound {handle mode code_p code_n P} {
    predict::CheckMode $mode
    set code_p [CheckInteger $code_p code_p 0 255]
    set code_n [CheckInteger $code_n code_n 0 255]
    set P [CheckInteger $P code 1 100000]
    Request $handle "check $mode $code_p $code_n $P"
    lassign [Answer $handle "^bound $P (-?\[0-9.\]+)\$"] time
    return [expr {$time * 1e-12}]
}

# parameter files

proc model::Picoseconds {seconds what} {
    format %.3f [expr {[CheckSeconds $seconds $what] * 1e12}]
}

proc model::write_params {path meas full {rise {}} {fall {}}} {
    variable arcs
    foreach {name delays} [list meas $meas full $full] {
        dict for {key value} $delays {
            if {$key ni $arcs} {
                error "unknown delay \"$key\" in the $name set"
            }
        }
    }
    foreach {name table} [list rise $rise fall $fall] {
        if {[llength $table] ni {0 256}} {
            error "DTC $name table has [llength $table] values, not 256"
        }
    }
    if {([llength $rise] == 0) != ([llength $fall] == 0)} {
        error "DTC tables must be given both or neither"
    }

    # Each mode takes its own value of an arc, else the other mode's, because a
    # mode's characterisation leaves out the arcs it never exercises while the
    # model still needs them to bring the ring to rest.
    set lines {}
    foreach mode {meas full} own [list $meas $full] other [list $full $meas] {
        foreach key $arcs {
            if {[dict exists $own $key]} {
                set value [dict get $own $key]
            } elseif {[dict exists $other $key]} {
                set value [dict get $other $key]
            } else {
                continue
            }
            lappend lines "$mode.$key [Picoseconds $value $mode.$key]"
        }
    }
    foreach edge {rise fall} table [list $rise $fall] {
        set code 0
        foreach value $table {
            lappend lines "dtc.$edge.$code [Picoseconds $value dtc.$edge.$code]"
            incr code
        }
    }

    set channel [::open $path w]
    try {
        puts $channel "# Lapsel model parameters (ps)"
        puts $channel [join $lines \n]
    } finally {
        ::close $channel
    }
    return $path
}

# Same rules as the model's reader, delays returned in seconds.
proc model::read_params {path} {
    variable arcs
    set channel [::open $path r]
    try {
        set text [read $channel]
    } finally {
        ::close $channel
    }

    set result [dict create meas {} full {} rise {} fall {}]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} {
            continue
        }
        if {![regexp {^\s*(\S+)\s+(\S+)\s*$} $line -> key value]
                || ![string is double -strict $value]} {
            error "$path:$number: unparsed line \"$line\" (expected key and value)"
        }
        if {[regexp {^(meas|full)\.(.+)$} $key -> mode arc] && $arc in $arcs} {
            set group $mode
            set name $arc
        } elseif {[regexp {^dtc\.(rise|fall)\.(0|[1-9][0-9]*)$} $key -> edge code] && $code < 256} {
            set group $edge
            set name $code
        } else {
            error "$path:$number: unknown key $key"
        }
        if {[dict exists $result $group $name]} {
            error "$path:$number: duplicate key $key"
        }
        dict set result $group $name [expr {[scan $value %g] * 1e-12}]
    }

    foreach edge {rise fall} {
        set table [dict get $result $edge]
        set values {}
        for {set code 0} {$code < 256 && [dict exists $table $code]} {incr code} {
            lappend values [dict get $table $code]
        }
        if {[dict size $table] && [llength $values] != 256} {
            error "$path: DTC $edge table lacks code $code"
        }
        dict set result $edge $values
    }
    return $result
}

package provide lapsel::model 1.0
