# Lapsel counter: RTL to kit cells, written as a SPICE subcircuit
# Output path: the argument, else $LAPSEL_COUNTER_OUT, else build/counter/lapsel_counter.spice.

package require json

set root [file dirname [file dirname [file normalize [info script]]]]
set top lapsel_counter
set source_rel rtl/lapsel_counter.sv
set script_rel scripts/counter_netlist.tcl
set kit_prefix sky130_fd_sc_hd__

if {![info exists ::env(PDK_ROOT)]} {
    error "PDK_ROOT is not set; it must name the folder that holds sky130A"
}
set kit_ref [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd]
set liberty [file join $kit_ref lib sky130_fd_sc_hd__tt_025C_1v80.lib]
set kit_spice [file join $kit_ref spice sky130_fd_sc_hd.spice]
foreach f [list $liberty $kit_spice [file join $root $source_rel]] {
    if {![file readable $f]} { error "cannot read $f" }
}

# Cells kept out of synthesis, as in the kit's usual flow: probe cells carry metal on every
# layer and lpflow cells need power pins beyond VPWR and VGND.
# The other reset flip-flops are kept out as well, so that every stage becomes dfrbp_1 with
# Q_N on D. With dfrtn_1 the toggle loop runs through an inverter and misses setup at the
# ring period of both ss corners.
set dont_use {*probe* *lpflow* *__dfrtn_* *__dfrtp_* *__dfrbp_2}

set build_dir [file join $root build counter]
if {[llength $argv] > 0} {
    set out_path [file normalize [lindex $argv 0]]
} elseif {[info exists ::env(LAPSEL_COUNTER_OUT)] && $::env(LAPSEL_COUNTER_OUT) ne ""} {
    set out_path [file normalize $::env(LAPSEL_COUNTER_OUT)]
} else {
    set out_path [file join $build_dir lapsel_counter.spice]
}
if {[info exists ::env(LAPSEL_COUNTER_CELLS)] && $::env(LAPSEL_COUNTER_CELLS) ne ""} {
    set cells_path [file normalize $::env(LAPSEL_COUNTER_CELLS)]
} else {
    set cells_path [file join $build_dir cells.txt]
}
file mkdir $build_dir [file dirname $out_path] [file dirname $cells_path]
set json_path [file join $build_dir lapsel_counter.json]
set verilog_path [file join $build_dir lapsel_counter.v]
set stat_path [file join $build_dir stat.txt]

# synthesis

set dont_use_args {}
foreach pattern $dont_use { lappend dont_use_args -dont_use $pattern }

# The Liberty cells as black boxes, so that the JSON tells each pin's direction.
yosys read_liberty -lib $liberty
yosys read_slang --top $top [file join $root $source_rel]
yosys hierarchy -check -top $top
yosys synth -top $top -flatten
yosys dfflibmap -liberty $liberty {*}$dont_use_args
# dfflibmap adds one inverter per flip-flop for the active-low reset; share them.
yosys opt_merge
yosys abc -liberty $liberty {*}$dont_use_args
yosys hilomap -singleton -hicell ${kit_prefix}conb_1 HI -locell ${kit_prefix}conb_1 LO
yosys opt_clean -purge
yosys check -assert

# stage 1 clock

# Synthesis clocks stage 1 from stage 0's Q_N, which also feeds stage 0's own D, the loop that
# sets the counter's period. Stage 1 is moved to stage 0's Q through a clock inverter of its
# own, which gained about 30 ps of routed setup slack at both ss corners.
yosys write_json $json_path
set fh [open $json_path r]
set first [dict get [json::json2dict [read $fh]] modules $top]
close $fh
set count_bits [dict get $first ports count bits]
set stage_cells [dict create]
dict for {cell info} [dict get $first cells] {
    set conn [dict get $info connections]
    if {[dict exists $conn Q]} {
        set k [lsearch -exact $count_bits [lindex [dict get $conn Q] 0]]
        if {$k >= 0} { dict set stage_cells $k $cell }
    }
}
foreach k {0 1} {
    if {![dict exists $stage_cells $k]} { error "no flip-flop drives count\[$k\]" }
}
set stage0 [dict get $first cells [dict get $stage_cells 0] connections]
set stage1 [dict get $first cells [dict get $stage_cells 1] connections]
if {![dict exists $stage0 Q_N] || [dict get $stage1 CLK] ne [dict get $stage0 Q_N]} {
    error "stage 1 is not clocked by stage 0's Q_N, so the stage 1 clock cannot be moved"
}
yosys cd $top
yosys add -wire count0_b 1
yosys connect -port [dict get $stage_cells 1] CLK count0_b
yosys connect -set count0_b {count[0]}
yosys insbuf -buf ${kit_prefix}clkinv_1 A Y w:count0_b
yosys cd
yosys check -assert

yosys tee -q -o $stat_path stat -liberty $liberty
yosys write_verilog -noattr $verilog_path
yosys write_json $json_path

# read Yosys's netlist

set fh [open $json_path r]
set design [json::json2dict [read $fh]]
close $fh
set module [dict get $design modules $top]

# Net names: ports by name (a bus bit k of count becomes count<k>), other named nets
# with their name made SPICE-safe, the rest n<bit>.
set net_name [dict create]
set port_order {}
set port_dir [dict create]
dict for {port info} [dict get $module ports] {
    set bits [dict get $info bits]
    dict set port_dir $port [dict get $info direction]
    if {[llength $bits] == 1} {
        dict set net_name [lindex $bits 0] $port
        lappend port_order $port
    } else {
        set k 0
        foreach bit $bits {
            if {![string is integer -strict $bit]} {
                error "port $port bit $k is the constant $bit; a tie cell should drive it"
            }
            dict set net_name $bit $port$k
            lappend port_order $port$k
            incr k
        }
    }
}
set expected_ports {clk clear count0 count1 count2 count3 count4 count5}
if {[lsort $port_order] ne [lsort $expected_ports]} {
    error "ports are $port_order, expected $expected_ports"
}
set taken [dict create]
foreach name [dict values $net_name] { dict set taken $name 1 }
foreach {name info} [dict get $module netnames] {
    if {[dict get $info hide_name]} continue
    set bits [dict get $info bits]
    set k 0
    foreach bit $bits {
        if {[string is integer -strict $bit] && ![dict exists $net_name $bit]} {
            set safe [regsub -all {[^A-Za-z0-9_]} $name _]
            if {[llength $bits] > 1} { append safe _$k }
            if {![dict exists $taken $safe] && $safe ni {vdd vss}} {
                dict set net_name $bit $safe
                dict set taken $safe 1
            }
        }
        incr k
    }
}
proc net_of {bit} {
    global net_name
    if {![string is integer -strict $bit]} {
        error "a cell pin is tied to the constant $bit; hilomap should have given it a tie cell"
    }
    if {![dict exists $net_name $bit]} { dict set net_name $bit n$bit }
    return [dict get $net_name $bit]
}

# read the kit's pin order

set used_types [dict create]
dict for {cell info} [dict get $module cells] {
    set type [dict get $info type]
    if {![string match ${kit_prefix}* $type]} {
        error "cell $cell is of type $type, not a kit cell; synthesis left it unmapped"
    }
    dict set used_types $type 1
}
set subckt_pins [dict create]
set fh [open $kit_spice r]
set line_text {}
while {[gets $fh raw] >= 0} {
    # Join continuation lines so that a .subckt line spread over several is read whole.
    if {[string match +* $raw]} {
        append line_text " " [string range $raw 1 end]
        continue
    }
    if {[string match -nocase .subckt* $line_text]} {
        set words [regexp -all -inline {\S+} $line_text]
        set name [lindex $words 1]
        if {[dict exists $used_types $name]} {
            set pins {}
            foreach w [lrange $words 2 end] {
                if {[string first = $w] >= 0} break
                lappend pins $w
            }
            dict set subckt_pins $name $pins
        }
    }
    set line_text $raw
}
close $fh
set power_net {VPWR vdd VPB vdd VGND vss VNB vss}

# check the ripple structure

# Walk the chain from clk: stage k is the flip-flop clocked by the falling edge of the net
# before it (clk for stage 0, the Q of stage k-1 after that), and its Q must be count<k>. A
# falling edge reaches a CLK_N pin directly, or a CLK pin through one inverter or as the rise
# of stage k-1's own Q_N. Each stage toggles from its own Q_N, and every flip-flop must be
# found on the chain.
set cells [dict get $module cells]
proc pin_bit {conn pin} {
    if {![dict exists $conn $pin]} { return "" }
    return [lindex [dict get $conn $pin] 0]
}
set flops {}
dict for {cell info} $cells {
    set conn [dict get $info connections]
    if {[dict exists $conn Q] && ([dict exists $conn CLK] || [dict exists $conn CLK_N])} {
        lappend flops $cell
    }
}
set stage_of [dict create]
set clock_of [dict create]
set chain_bit [dict get [dict get $module ports] clk bits]
set chain_inverse ""
for {set k 0} {$k < 6} {incr k} {
    # nets that rise when the chain net falls
    set inverse_nets {}
    if {$chain_inverse ne ""} { lappend inverse_nets $chain_inverse }
    dict for {cell info} $cells {
        set conn [dict get $info connections]
        if {[pin_bit $conn A] eq $chain_bit && [dict exists $conn Y] && [llength [dict keys $conn]] == 2} {
            lappend inverse_nets [pin_bit $conn Y]
        }
    }
    set found {}
    foreach cell $flops {
        set conn [dict get $cells $cell connections]
        if {[dict exists $conn CLK_N]} {
            set clocked [expr {[pin_bit $conn CLK_N] eq $chain_bit}]
        } else {
            set clocked [expr {[pin_bit $conn CLK] in $inverse_nets}]
        }
        if {$clocked} { lappend found $cell }
    }
    if {[llength $found] != 1} {
        error "ripple stage $k: expected one flip-flop clocked by the fall of [net_of $chain_bit], found [llength $found]"
    }
    set cell [lindex $found 0]
    set conn [dict get $cells $cell connections]
    if {[pin_bit $conn Q_N] eq "" || [pin_bit $conn D] ne [pin_bit $conn Q_N]} {
        error "ripple stage $k: D is not on the stage's own Q_N"
    }
    dict set clock_of $cell [list [expr {[dict exists $conn CLK_N] ? [pin_bit $conn CLK_N] : [pin_bit $conn CLK]}] $chain_bit]
    set chain_bit [pin_bit $conn Q]
    set chain_inverse [pin_bit $conn Q_N]
    if {[net_of $chain_bit] ne "count$k"} {
        error "ripple stage $k drives [net_of $chain_bit], not count$k"
    }
    dict set stage_of $cell $k
}
if {[dict size $stage_of] != [llength $flops]} {
    error "[llength $flops] flip-flops, but only [dict size $stage_of] on the ripple chain"
}

# Readable names for the nets Yosys left unnamed: d<k> for the D input of stage k, clear_b
# for the active-low reset that the flip-flops share, and clk_b for an inverted clock.
dict for {cell k} $stage_of {
    set conn [dict get $cells $cell connections]
    set d [pin_bit $conn D]
    if {$d ne "" && ![dict exists $net_name $d] && ![dict exists $taken d$k]} {
        dict set net_name $d d$k
        dict set taken d$k 1
    }
    set r [pin_bit $conn RESET_B]
    if {$r ne "" && ![dict exists $net_name $r] && ![dict exists $taken clear_b]} {
        dict set net_name $r clear_b
        dict set taken clear_b 1
    }
}

# An inverted stage clock still unnamed takes the name of the net it inverts, with _b.
dict for {cell clocks} $clock_of {
    lassign $clocks clock source
    set name [net_of $source]_b
    if {$clock ne $source && ![dict exists $net_name $clock] && ![dict exists $taken $name]} {
        dict set net_name $clock $name
        dict set taken $name 1
    }
}

# write the subcircuit

# Cells in a fixed order: by type, then by the nets on their pins.
set rows {}
dict for {cell info} [dict get $module cells] {
    set type [dict get $info type]
    set conn [dict get $info connections]
    set dirs [dict get $info port_directions]
    set nodes {}
    foreach pin [dict get $subckt_pins $type] {
        if {[dict exists $power_net $pin]} {
            lappend nodes [dict get $power_net $pin]
        } elseif {[dict exists $conn $pin] && [llength [dict get $conn $pin]] == 1} {
            lappend nodes [net_of [lindex [dict get $conn $pin] 0]]
        } elseif {[dict exists $dirs $pin] && [dict get $dirs $pin] eq "output"} {
            lappend nodes "?$pin"
        } else {
            error "pin $pin of $cell ($type) is not connected"
        }
    }
    foreach pin [dict keys $conn] {
        if {$pin ni [dict get $subckt_pins $type]} {
            error "pin $pin of $cell ($type) is not in the kit's subcircuit"
        }
    }
    lappend rows [list $type $nodes $cell]
}
set rows [lsort -index 1 $rows]
set rows [lsort -index 0 $rows]
set lines {}
set index 0
foreach row $rows {
    lassign $row type nodes cell
    if {[dict exists $stage_of $cell]} {
        set inst Xstage[dict get $stage_of $cell]
    } else {
        set inst X[string range $type [string length $kit_prefix] end]_$index
        incr index
    }
    # An unused output (the spare side of a tie cell) gets a net of its own.
    set nodes [lmap n $nodes {
        expr {[string index $n 0] eq "?" ? "${inst}_[string range $n 1 end]" : $n}
    }]
    lappend lines "$inst [join $nodes] $type"
}

set types [lsort [dict keys $used_types]]
set fh [open $out_path w]
puts $fh "* Generated by $script_rel from $source_rel; do not edit this file, run the script again."
puts $fh "* Yosys synthesis to the kit cells of sky130_fd_sc_hd ([file tail $liberty]),"
puts $fh "* pins in the order of the kit's SPICE subcircuits, VPWR and VPB on vdd, VGND and VNB on vss."
puts $fh "* Needs the kit cells' SPICE ([file join sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice])."
puts $fh "* Cells: [join $types {, }]"
puts $fh ""
puts $fh ".subckt $top [join $expected_ports] vdd vss"
foreach line $lines { puts $fh $line }
puts $fh ".ends $top"
close $fh

set fh [open $cells_path w]
foreach type $types { puts $fh $type }
close $fh

puts "counter_netlist: wrote $out_path ([llength $lines] cells: [join $types {, }])"
puts "counter_netlist: wrote $cells_path"
