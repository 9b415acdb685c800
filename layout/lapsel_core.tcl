# Lapsel core layout: ring e0 to e6, seven tap latches, ctrl inverter
#
# Devices come from the kit's generators, one subcell for each size. Everything else is
# painted here: per block a row of columns (nmos under pmos), gate contacts and m2 tracks
# in the channel between them, m3 for vertical hops. The ring is folded into a U: the DTC,
# e0, e2 and e3 on top, e6 to e4 below, back to back on one vdd rail, with t3 and t6
# crossing on m4. Latches 0 to 3 sit above the ring and 6 to 4 below it, across a vss rail,
# each with its input inverter straight across from its node's driver.

# device sizes: model w l fingers
array set size {
    ring_n    {nfet_01v8 0.65 0.15 1}
    ring_p    {pfet_01v8_hvt 1.55 0.15 1}
    e0_n      {nfet_01v8 0.84 0.15 1}
    e0_pb     {pfet_01v8_hvt 3.0 0.15 1}
    e0_pa     {pfet_01v8_hvt 2.0 0.15 1}
    e2_n      {nfet_01v8 1.1 0.15 1}
    e2_pb     {pfet_01v8_hvt 0.6 0.15 1}
    e2_pa     {pfet_01v8_hvt 2.6 0.15 1}
    dtc_nw    {nfet_01v8 0.84 0.15 1}
    dtc_pw    {pfet_01v8_hvt 1.68 0.15 1}
    ctrl_n    {nfet_01v8 0.42 0.15 1}
    ctrl_p    {pfet_01v8_hvt 0.84 0.15 1}
    clk1_n    {nfet_01v8 0.42 0.15 1}
    clk1_p    {pfet_01v8_hvt 0.84 0.15 1}
    clk2_n    {nfet_01v8 0.84 0.15 1}
    clk2_p    {pfet_01v8_hvt 1.68 0.15 1}
    in_n      {nfet_01v8 0.42 0.15 1}
    in_p      {pfet_01v8_hvt 0.84 0.15 1}
    in2_n     {nfet_01v8 0.84 0.15 1}
    in2_p     {pfet_01v8_hvt 1.68 0.15 1}
    gate_n    {nfet_01v8 1.26 0.15 1}
    gate_p    {pfet_01v8_hvt 0.42 0.15 1}
    hold_p    {pfet_01v8_hvt 0.84 0.15 1}
    min_n     {nfet_01v8 0.42 0.15 1}
    min_p     {pfet_01v8_hvt 0.42 0.15 1}
    out_n     {nfet_01v8 0.42 0.15 1}
    out_p     {pfet_01v8_hvt 0.84 0.15 1}
}
# DTC starve arrays: unit fingers as in the DAC diodes, one dummy at each end
array set starve {
    n {nfet_01v8 0.5 1.0 6}
    p {pfet_01v8_lvt 0.5 1.0 6}
}

set out_dir build/layout
file mkdir $out_dir
cd $out_dir

# grid and rules in um
set grid 0.005
set pitch 1.15
set track_pitch 0.5

proc u {x} { return [expr {int(round($x / $::grid))}] }

# placement transform: block (x mirror) inside row (x and y mirror)
set block_ox 0.0
set block_sx 1
set row_ox 0.0
set row_oy 0.0
set row_sx 1
set row_sy 1

proc gx {x} { return [expr {$::row_ox + $::row_sx * ($::block_ox + $::block_sx * $x)}] }
proc gy {y} { return [expr {$::row_oy + $::row_sy * $y}] }

# one row of blocks: name, vss rail at y0, growing up (1) or down (-1), tracks and height
proc row_begin {name y0 sy top wmax {n_track ""} {base 3.3}} {
    set ::row_name $name
    set ::row_n_track $n_track
    set ::mid_base $base
    set ::row_ox 0.0
    set ::row_sx 1
    set ::row_oy $y0
    set ::row_sy $sy
    set ::row_top $top
    set ::row_wmax $wmax
    array unset ::mid_tracks
}

# global y of a middle track in the current row
proc track_y {index} { return [gy [mid $index]] }

proc paint_global {layer x1 y1 x2 y2} {
    set a [u [expr {min($x1, $x2)}]]
    set b [u [expr {min($y1, $y2)}]]
    set c [u [expr {max($x1, $x2)}]]
    set d [u [expr {max($y1, $y2)}]]
    box values $a $b $c $d
    paint $layer
}

proc rect {layer x1 y1 x2 y2} {
    paint_global $layer [gx $x1] [gy $y1] [gx $x2] [gy $y2]
}

# box centred at x y, w wide and h tall
proc cbox {layer x y w h} {
    rect $layer [expr {$x - $w/2.0}] [expr {$y - $h/2.0}] [expr {$x + $w/2.0}] [expr {$y + $h/2.0}]
}

proc via1 {x y} {
    cbox via1 $x $y 0.26 0.26
    cbox metal1 $x $y 0.26 0.32
    cbox metal2 $x $y 0.32 0.28
}

proc via2 {x y} {
    cbox via2 $x $y 0.28 0.28
    cbox metal2 $x $y 0.37 0.28
    cbox metal3 $x $y 0.34 0.34
}

# poly contact up to m1 at x y
proc poly_pad {x y} {
    cbox poly $x $y 0.33 0.27
    cbox pc $x $y 0.17 0.17
    cbox locali $x $y 0.17 0.33
    cbox mcon $x $y 0.17 0.17
    cbox metal1 $x $y 0.26 0.32
}

# generated devices, one subcell for each size
proc device_cell {model w l nf} {
    set name [string map {. p} "dev_${model}_w${w}_l${l}_nf${nf}"]
    if {[lsearch -exact [cellname list allcells] $name] < 0} {
        set here [cellname list self]
        load $name
        box values 0 0 0 0
        set params [dict merge [sky130::sky130_fd_pr__${model}_defaults] \
            [list w $w l $l nf $nf guard 0 topc 0 botc 0 m 1]]
        sky130::sky130_fd_pr__${model}_draw $params
        save $name
        load $here
    }
    return $name
}

proc place {model w l nf x y} {
    set name [device_cell $model $w $l $nf]
    set cx [u [gx $x]]
    set cy [u [gy $y]]
    box values $cx $cy $cx $cy
    getcell $name child 0 0 parent $cx $cy
}

# middle channel track height
proc mid {index} { return [expr {$::mid_base + $::track_pitch * $index}] }

# track points: net -> list of {x y}, collected in global coordinates
array set points {}
proc point {net x y} {
    lappend ::points($net) [list [gx $x] [gy $y]]
}

# nets' middle tracks, set for each row
proc tracks_of {net} {
    if {[info exists ::mid_tracks($net)]} { return $::mid_tracks($net) }
    error "net $net has no middle track"
}

# one column: nmos under pmos at x, each {size gate left right} or {}
# Left terminals run out to the rails or outer tracks; right terminals may also enter the
# middle channel. Gate contacts sit left of the gate on the net's track.
proc column {x nmos pmos {low ""}} {
    global size block
    set used {}
    foreach dev [list $nmos $pmos] {
        if {$dev eq ""} continue
        lappend used [lindex [tracks_of [lindex $dev 1]] 0]
        foreach side {2 3} {
            set net [lindex $dev $side]
            if {[info exists ::mid_tracks($net)]} { lappend used [lindex $::mid_tracks($net) 0] }
        }
    }
    set lowest [tcl::mathfunc::min {*}$used]
    if {$::row_n_track ne ""} { set lowest $::row_n_track }
    set y_nt [expr {[mid $lowest] - 0.65}]
    set y_pb $block(y_pb)
    set gate_x [expr {$x - 0.28}]

    # A low pmos sits just above the given track, so that a gate on a low track needs only
    # a short poly; its well reaches down to it in a tongue one column wide.
    if {$low eq "gate"} { set low [lindex [tracks_of [lindex $nmos 1]] 0] }
    if {$low ne ""} {
        set y_pb [expr {[mid $low] + 0.65}]
        lappend ::tongues [list [gx [expr {$x - 0.92}]] [gy [expr {$y_pb - 0.35}]] \
            [gx [expr {$x + 0.62}]] [gy $block(y_pb)]]
    }

    set strip ""
    if {$nmos ne "" && $pmos ne "" && [lindex $nmos 3] eq [lindex $pmos 3] \
            && [info exists ::mid_tracks([lindex $nmos 3])]} {
        set strip [lindex $nmos 3]
    }

    foreach kind {n p} dev [list $nmos $pmos] {
        if {$dev eq ""} continue
        lassign $dev key gate left right
        lassign $size($key) model w l nf
        set sd [expr {$l / 2.0 + 0.145}]
        if {$kind eq "n"} {
            set yc [expr {$y_nt - $w / 2.0}]
            set edge $y_nt
            lappend block(n_bottoms) [expr {$y_nt - $w}]
        } else {
            set yc [expr {$y_pb + $w / 2.0}]
            set edge $y_pb
            lappend block(p_tops) [expr {$y_pb + $w}]
        }
        place $model $w $l $nf $x $yc
        lappend block(devices) [list $kind $x [expr {$sd + 0.145}] $w]

        # gate
        set gates [tracks_of $gate]
        set shared [expr {$nmos ne "" && $pmos ne "" && [lindex $nmos 1] eq [lindex $pmos 1]}]
        if {$kind eq "n"} {
            set gy [mid [lindex $gates 0]]
        } elseif {$shared} {
            set gy [mid [lindex [tracks_of [lindex $nmos 1]] 0]]
        } else {
            set gy [mid [lindex $gates end]]
        }
        rect poly [expr {$x - $l/2.0}] $edge [expr {$x + $l/2.0}] $gy
        if {!($shared && $kind eq "p")} {
            rect poly [expr {$gate_x - 0.165}] [expr {$gy - 0.135}] [expr {$x + $l/2.0}] [expr {$gy + 0.135}]
            poly_pad $gate_x $gy
            via1 $gate_x $gy
            point $gate $gate_x $gy
        }

        # source and drain
        foreach side {left right} net [list $left $right] sign {-1 1} {
            set tx [expr {$x + $sign * $sd}]
            if {$side eq "right" && $net eq $strip} {
                if {$kind eq "p"} {
                    set ty [mid [lindex [tracks_of $net] 0]]
                    set y_low [expr {min($ty, $block(strip_n_$x))}]
                    rect metal1 [expr {$tx - 0.115}] $y_low [expr {$tx + 0.115}] [expr {max($ty, $yc)}]
                    via1 $tx $ty
                    point $net $tx $ty
                } else {
                    set block(strip_n_$x) $yc
                    set ::node_drain($net) [list [gx $tx] [gy $yc]]
                }
                continue
            }
            terminal $kind $net $tx $yc $side
        }
    }
}

# a source or drain terminal at x y (pad centre) on the nmos or pmos side
proc terminal {kind net x y side} {
    global block
    if {$kind eq "n" && $net eq "vss"} {
        rect metal1 [expr {$x - 0.115}] 0 [expr {$x + 0.115}] $y
        return
    }
    if {$kind eq "p" && $net eq $block(rail)} {
        lappend block(rail_stubs) [list $x $y]
        return
    }
    if {[info exists ::outer_tracks($kind,$net)]} {
        lappend block(outer_stubs) [list $kind $net $x $y]
        return
    }
    if {$side eq "right" && [info exists ::mid_tracks($net)]} {
        if {$kind eq "n"} {
            set ty [mid [lindex $::mid_tracks($net) 0]]
        } else {
            set ty [mid [lindex $::mid_tracks($net) end]]
        }
        rect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $ty
        via1 $x $ty
        point $net $x $ty
        return
    }
    error "no route for $kind terminal $net"
}

# DTC starve array centred at x: strips alternate rail and node, dummies at both ends
proc starve_array {kind x node bias} {
    global starve block
    lassign $starve($kind) model w l units
    set nf [expr {$units + 2}]
    set step [expr {$l + 0.29}]
    set track [mid [lindex [tracks_of $bias] 0]]
    if {$kind eq "n"} {
        set y_nt [expr {$track - 0.65}]
        set yc [expr {$y_nt - $w / 2.0}]
        set edge $y_nt
        set rail vss
        lappend block(n_bottoms) [expr {$y_nt - $w}]
    } else {
        set yc [expr {$block(y_pb) + $w / 2.0}]
        set edge $block(y_pb)
        set rail $block(rail)
        lappend block(p_tops) [expr {$block(y_pb) + $w}]
    }
    place $model $w $l $nf $x $yc
    set half [expr {$nf * $step / 2.0 + 0.145}]
    lappend block(devices) [list $kind $x $half $w]

    # strips: every other one on the rail; each end strip on its neighbour's net, so the
    # dummies are shorted for an odd count of units too
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [expr {$x + ($k - $nf / 2.0) * $step}]
        set j [expr {$k == $nf ? $k - 1 : $k}]
        if {$j == 0 || $j % 2 == 1} {
            terminal $kind $rail $sx $yc left
        } else {
            terminal $kind $node $sx $yc left
        }
    }

    # active gates joined by a poly bar on the bias track, dummies tied to the rail
    set first [expr {$x + (1.5 - $nf / 2.0) * $step}]
    set last [expr {$x + ($nf - 1.5 - $nf / 2.0) * $step}]
    for {set k 1} {$k <= $nf} {incr k} {
        set gx [expr {$x + ($k - 0.5 - $nf / 2.0) * $step}]
        if {$k == 1 || $k == $nf} {
            if {$kind eq "n"} {
                set ry 0.0
                set far [expr {$y_nt - $w}]
            } else {
                set ry $block(rail_y)
                set far [expr {$block(y_pb) + $w}]
            }
            rect poly [expr {$gx - $l/2.0}] $far [expr {$gx + $l/2.0}] $ry
            poly_pad $gx $ry
            lappend block(dummy_x) $gx
            lappend ::rail_dummies [list [gx $gx] [gy $ry]]
        } else {
            rect poly [expr {$gx - $l/2.0}] $edge [expr {$gx + $l/2.0}] $track
        }
    }
    rect poly $first [expr {$track - 0.135}] $last [expr {$track + 0.135}]
    poly_pad $x $track
    via1 $x $track
    point $bias $x $track
}

# blocks

proc block_begin {x mirror width rail top_index} {
    global block
    array unset block
    set ::block_sx [expr {$mirror ? -1 : 1}]
    set ::block_ox [expr {$mirror ? $x + $width : $x}]
    set block(rail) $rail
    set top_index [expr {max($top_index, $::row_top)}]
    set block(y_pb) [expr {[mid $top_index] + 0.65}]
    set block(rail_y) [expr {$block(y_pb) + $::row_wmax + 1.6}]
    set block(top_y0) [expr {$block(y_pb) + $::row_wmax + 0.5}]
    foreach key {devices n_bottoms p_tops rail_stubs outer_stubs dummy_x links taps} { set block($key) {} }
    array unset ::outer_tracks
}

proc link {net x} { lappend ::links [list $net [gx $x]] }

# m3 hop of a net at global x through the global ys, with a via on the net's track at each
proc hop {net x ys {layer metal3}} { lappend ::hops [list $net $x $ys $layer] }

proc via3 {x y} {
    cbox via3 $x $y 0.32 0.32
    cbox metal3 $x $y 0.5 0.5
    cbox metal4 $x $y 0.34 0.34
}

proc block_end {} {
    global block
    set bottom_y0 [expr {[tcl::mathfunc::min {*}$block(n_bottoms)] - 0.5}]
    set deepest 0
    foreach stub $block(outer_stubs) {
        lassign $stub kind net
        if {$kind eq "n"} { set deepest [expr {max($deepest, $::outer_tracks(n,$net))}] }
    }
    if {[llength $block(outer_stubs)] && $bottom_y0 - 0.5 * $deepest < 0.75} {
        error "outer tracks run into the vss rail"
    }

    foreach stub $block(outer_stubs) {
        lassign $stub kind net x y
        set index $::outer_tracks($kind,$net)
        if {$kind eq "n"} {
            set ty [expr {$bottom_y0 - 0.5 * $index}]
        } else {
            set ty [expr {$block(top_y0) + 0.5 * $index}]
        }
        rect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $ty
        via1 $x $ty
        point $net $x $ty
    }

    # supply rail, taps and nwell
    set xs {}
    set ps {}
    foreach dev $block(devices) {
        lassign $dev kind x half w
        lappend xs [expr {$x - $half}] [expr {$x + $half}]
        if {$kind eq "p"} { lappend ps [expr {$x - $half}] [expr {$x + $half}] }
    }
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    set ry $block(rail_y)
    rect metal1 [expr {$x1 - 0.2}] [expr {$ry - 0.24}] [expr {$x2 + 0.2}] [expr {$ry + 0.24}]
    foreach stub $block(rail_stubs) {
        lassign $stub x y
        rect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $ry
    }
    set px1 [tcl::mathfunc::min {*}$ps]
    set px2 [tcl::mathfunc::max {*}$ps]
    for {set tx [expr {$px1 + 0.3}]} {$tx < $px2 - 0.2} {set tx [expr {$tx + 1.15}]} {
        set clear 1
        foreach dx $block(dummy_x) { if {abs($dx - $tx) < 0.7} { set clear 0 } }
        if {$clear} { lappend ::ntaps [list [gx $tx] [gy $ry]] }
    }

    # The row's well is painted once over all its blocks, so that neighbours on the same
    # supply never leave a gap under the well spacing
    lappend ::wells($::row_name) [gx [expr {$x1 - 0.55}]] [gx [expr {$x2 + 0.55}]] \
        [gy [expr {$block(y_pb) - 0.35}]] [gy [expr {$ry + 0.6}]]
    lappend ::extents [list [gx $x1] [gx $x2]]
}

proc ntap {x y} {
    cbox nsd $x $y 0.41 0.41
    cbox nsc $x $y 0.17 0.17
    cbox locali $x $y 0.17 0.33
    cbox mcon $x $y 0.17 0.17
}

proc ptap {x y} {
    cbox psd $x $y 0.41 0.41
    cbox psc $x $y 0.17 0.17
    cbox locali $x $y 0.17 0.33
    cbox mcon $x $y 0.17 0.17
}

# tap latch: transmission gate, keeper, feedback, output, local clock; dn comes in on its
# own track from the input inverters, which sit at the ring node
proc latch {x mirror k dn_index stop_index} {
    global pitch
    set p "l${k}_"
    foreach {net index} [list ${p}clk {1 3} ${p}clkb 2 ${p}x 4 ${p}xb 5 q$k 6 ${p}dn $dn_index ${p}stop $stop_index] {
        set ::mid_tracks($net) $index
    }
    block_begin $x $mirror [expr {6 * $pitch + 0.74}] vdd_tap $stop_index
    array set ::outer_tracks [list n,${p}x 0 n,${p}nk 1 p,${p}x 0 p,${p}pk 1]
    set c 0.37
    column $c [list gate_n ${p}clkb ${p}x ${p}dn] [list gate_p ${p}clk ${p}x ${p}dn]
    link ${p}clk [expr {$c + $pitch / 2.0}]
    set c [expr {$c + $pitch}]
    column $c [list min_n ${p}clk ${p}x ${p}nk] [list min_p ${p}clkb ${p}x ${p}pk]
    link ${p}x [expr {$c + $pitch / 2.0}]
    set c [expr {$c + $pitch}]
    column $c [list min_n ${p}xb ${p}nk vss] [list min_p ${p}xb ${p}pk vdd_tap]
    set c [expr {$c + $pitch}]
    column $c [list min_n ${p}x vss ${p}xb] [list hold_p ${p}x vdd_tap ${p}xb]
    set c [expr {$c + $pitch}]
    column $c [list out_n ${p}xb vss q$k] [list out_p ${p}xb vdd_tap q$k]
    set tap_x [expr {$c + $pitch / 2.0}]
    set c [expr {$c + $pitch}]
    column $c [list clk1_n ${p}stop vss ${p}clkb] [list clk1_p ${p}stop vdd_tap ${p}clkb]
    set c [expr {$c + $pitch}]
    column $c [list clk2_n ${p}clkb vss ${p}clk] [list clk2_p ${p}clkb vdd_tap ${p}clk]

    # The outer latches' dn runs over the inner latch to reach its own; each inner dn runs on
    # over its own latch as far, so that every tap's dn carries about the same wire and no
    # latch takes its node later than its neighbours.
    if {$dn_index == 7} {
        point ${p}dn [expr {6 * $pitch + 0.37}] [mid $dn_index]
    }

    # stop tap from the trunk on the vdd_tap rail, away from the ring nodes' taps
    set ry $::block(rail_y)
    point ${p}stop $tap_x [mid $stop_index]
    via2 $tap_x [mid $stop_index]
    via2 $tap_x $ry
    rect metal3 [expr {$tap_x - 0.17}] $ry [expr {$tap_x + 0.17}] [mid $stop_index]
    lappend ::m3_lines [list ${p}stop [gx $tap_x] [gy $ry] [gy [mid $stop_index]]]
    lappend ::stop_taps [list [gx $tap_x] [gy $ry]]
    block_end
    return [expr {$x + 6 * $pitch + 0.74}]
}

# A latch's input inverters sit across the vss rail from its node's driver. The first takes
# the node on a gate contact toward the rail, reached by an m3 hop of about 2.5 um from the
# driver's nmos drain; the second stands one column toward the latch (side -1 left, 1 right)
# and takes n1 on a gate contact in the gap between its devices. Each pmos sits just above
# its nmos in a tongue of the latch well. Returns the block's left and right x.
proc latch_input {pad_x k dn_index side} {
    global size block pitch
    set dn l${k}_dn
    set ::mid_tracks($dn) $dn_index
    set c [expr {$side > 0 ? 0.37 : 0.37 + $pitch}]
    set c2 [expr {$c + $side * $pitch}]
    set width [expr {0.74 + $pitch}]
    block_begin [expr {$pad_x - 0.28 - $c}] 0 $width vdd_tap $::row_top
    lassign $size(in_n) n_model n_w n_l n_nf
    lassign $size(in_p) p_model p_w p_l p_nf
    lassign $size(in2_n) n2_model n2_w n2_l n2_nf
    lassign $size(in2_p) p2_model p2_w p2_l p2_nf
    set pad_y 0.65
    set n_bottom [expr {$pad_y + 0.4}]
    set n_top [expr {$n_bottom + max($n_w, $n2_w)}]
    set p_bottom [expr {$n_top + 0.72}]
    set gap_y [expr {$n_top + 0.36}]
    set sd [expr {$n_l / 2.0 + 0.145}]
    foreach x [list $c $c2] nd [list [list $n_model $n_w $n_l $n_nf] [list $n2_model $n2_w $n2_l $n2_nf]] \
            pd [list [list $p_model $p_w $p_l $p_nf] [list $p2_model $p2_w $p2_l $p2_nf]] {
        lassign $nd model w l nf
        place $model $w $l $nf $x [expr {$n_bottom + $w / 2.0}]
        lappend block(devices) [list n $x [expr {$sd + 0.145}] $w]
        lassign $pd model w l nf
        place $model $w $l $nf $x [expr {$p_bottom + $w / 2.0}]
        lappend block(devices) [list p $x [expr {$sd + 0.145}] $w]
        lappend ::tongues [list [gx [expr {$x - 0.92}]] [gy [expr {$p_bottom - 0.35}]] \
            [gx [expr {$x + 0.62}]] [gy $block(y_pb)]]
    }
    set nc1 [expr {$n_bottom + $n_w / 2.0}]
    set pc1 [expr {$p_bottom + $p_w / 2.0}]
    set nc2 [expr {$n_bottom + $n2_w / 2.0}]
    set pc2 [expr {$p_bottom + $p2_w / 2.0}]
    lappend block(n_bottoms) $n_bottom

    # first gate: one poly from the pad to the pmos
    rect poly [expr {$c - $n_l / 2.0}] $pad_y [expr {$c + $n_l / 2.0}] $p_bottom
    rect poly [expr {$c - $n_l / 2.0}] [expr {$pad_y - 0.135}] [expr {$c + 0.445}] [expr {$pad_y + 0.135}]
    poly_pad [expr {$c + 0.28}] $pad_y
    via1 [expr {$c + 0.28}] $pad_y
    via2 [expr {$c + 0.28}] $pad_y
    set ::latch_in($k) [list [gx [expr {$c + 0.28}]] [gy $pad_y]]

    # first inverter: sources to the rails, drains joined into n1
    rect metal1 [expr {$c - $sd - 0.115}] 0 [expr {$c - $sd + 0.115}] $nc1
    lappend block(rail_stubs) [list [expr {$c - $sd}] $pc1]
    rect metal1 [expr {$c + $sd - 0.115}] $nc1 [expr {$c + $sd + 0.115}] $pc1

    # second gate: contact in the gap on the first inverter's side, n1 across on m1
    set pad2 [expr {$c2 - $side * 0.28}]
    rect poly [expr {$c2 - $n2_l / 2.0}] $n_top [expr {$c2 + $n2_l / 2.0}] $p_bottom
    rect poly [expr {min($pad2, $c2) - 0.165}] [expr {$gap_y - 0.135}] [expr {max($pad2, $c2) + 0.165}] [expr {$gap_y + 0.135}]
    poly_pad $pad2 $gap_y
    rect metal1 [expr {min($c + $sd, $pad2) - 0.115}] [expr {$gap_y - 0.115}] \
        [expr {max($c + $sd, $pad2) + 0.115}] [expr {$gap_y + 0.115}]

    # second inverter: sources toward the first, drains joined up to dn's track
    set s2 [expr {$c2 - $side * $sd}]
    set d2 [expr {$c2 + $side * $sd}]
    rect metal1 [expr {$s2 - 0.115}] 0 [expr {$s2 + 0.115}] $nc2
    lappend block(rail_stubs) [list $s2 $pc2]
    set ty [mid $dn_index]
    rect metal1 [expr {$d2 - 0.115}] $nc2 [expr {$d2 + 0.115}] [expr {max($ty, $pc2)}]
    via1 $d2 $ty
    point $dn $d2 $ty
    block_end
    return [list [gx 0] [gx $width]]
}

# m3 from a ring node's driver drain across the vss rail to its latch input, with a short
# jog where two inputs would stand closer than 1.5 um
proc node_tap {net k} {
    lassign $::node_drain($net) x y
    lassign $::latch_in($k) lx ly
    if {abs($lx - $x) > 0.6} { error "latch input $k is too far from its node $net" }
    via1 $x $y
    via2 $x $y
    rect metal3 [expr {$x - 0.17}] $y [expr {$x + 0.17}] $ly
    rect metal3 $x [expr {$ly - 0.17}] $lx [expr {$ly + 0.17}]
    lappend ::m3_lines [list $net $x [expr {min($y, $ly)}] [expr {max($y, $ly)}]]
}

# latch input pads at their nodes' drains, left to right, at least 1.5 um apart
proc input_pads {drains} {
    set pads {}
    set last ""
    foreach x $drains {
        if {$last ne "" && $x - $last < 1.5} { set x [expr {$last + 1.5}] }
        lappend pads $x
        set last $x
    }
    return $pads
}

proc inverter {x n p a y rail {mirror 0} {low ""}} {
    set top [tcl::mathfunc::max {*}[concat $::mid_tracks($a) $::mid_tracks($y)]]
    block_begin $x $mirror 0.74 $rail $top
    column 0.37 [list $n $a vss $y] [list $p $a $rail $y] $low
    block_end
    return [expr {$x + 0.74}]
}

proc ornand {x e a1 a2 b y {mirror 0}} {
    global pitch
    set top [tcl::mathfunc::max {*}[concat $::mid_tracks($a1) $::mid_tracks($a2) $::mid_tracks($b) $::mid_tracks($y)]]
    block_begin $x $mirror [expr {2 * $pitch + 0.74}] vdd $top
    array set ::outer_tracks [list n,${e}_nb 0 p,${e}_pa 0]
    set c 0.37
    column $c [list ${e}_n $b ${e}_nb $y] [list ${e}_pb $b vdd $y] gate
    set c [expr {$c + $pitch}]
    column $c [list ${e}_n $a1 vss ${e}_nb] [list ${e}_pa $a1 vdd ${e}_pa] gate
    set c [expr {$c + $pitch}]
    column $c [list ${e}_n $a2 vss ${e}_nb] [list ${e}_pa $a2 ${e}_pa $y] gate
    block_end
    return [expr {$x + 2 * $pitch + 0.74}]
}

proc dtc {x a y} {
    global starve
    lassign $starve(n) model w l units
    set half [expr {($units + 2) * ($l + 0.29) / 2.0 + 0.145}]
    set top [tcl::mathfunc::max {*}[concat $::mid_tracks($a) $::mid_tracks($y) $::mid_tracks(vbp)]]
    set sw [expr {2 * $half + 1.0 + 0.37}]
    block_begin $x 0 [expr {$sw + 0.37}] vdd $top
    array set ::outer_tracks [list n,e1_sn 0 p,e1_sp 0]
    starve_array n $half e1_sn vbn
    starve_array p $half e1_sp vbp
    column $sw [list dtc_nw $a e1_sn $y] [list dtc_pw $a e1_sp $y] gate
    block_end
    return [expr {$x + $sw + 0.37}]
}

# m2 tracks from the collected points, m3 links and hops between a net's tracks
proc draw_tracks {} {
    set segments {}
    foreach link $::links {
        lassign $link net lx
        set ys {}
        foreach pt $::points($net) { lappend ys [lindex $pt 1] }
        set ys [lsort -real -unique $ys]
        foreach ty $ys { lappend ::points($net) [list $lx $ty] }
        lappend ::m3_lines [list $net $lx [lindex $ys 0] [lindex $ys end]]
    }
    foreach item $::hops {
        lassign $item net hx ys layer
        foreach ty $ys { lappend ::points($net) [list $hx $ty] }
        if {$layer eq "metal3"} {
            lappend ::m3_lines [list $net $hx [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
        }
    }
    foreach net [array names ::points] {
        array unset span
        foreach pt $::points($net) {
            lassign $pt px py
            set key [format %.3f $py]
            if {![info exists span($key)]} { set span($key) [list $px $px] }
            lassign $span($key) lo hi
            set span($key) [list [expr {min($lo, $px)}] [expr {max($hi, $px)}]]
        }
        foreach key [array names span] {
            lassign $span($key) lo hi
            foreach other $segments {
                lassign $other onet okey olo ohi
                if {abs($okey - $key) < 0.45 && $lo < $ohi + 0.48 && $olo < $hi + 0.48} {
                    error "tracks of $net and $onet overlap at y $key"
                }
            }
            lappend segments [list $net $key $lo $hi]
            paint_global metal2 [expr {$lo - 0.16}] [expr {$key - 0.14}] [expr {$hi + 0.16}] [expr {$key + 0.14}]
        }
    }

    # m3 lines of different nets keep the metal3 spacing
    foreach a $::m3_lines {
        foreach b $::m3_lines {
            lassign $a na xa lo_a hi_a
            lassign $b nb xb lo_b hi_b
            if {$na ne $nb && abs($xa - $xb) < 0.65 && $lo_a < $hi_b + 0.5 && $lo_b < $hi_a + 0.5} {
                error "m3 of $na at $xa runs into $nb at $xb"
            }
        }
    }

    set ::row_ox 0.0; set ::row_oy 0.0; set ::row_sx 1; set ::row_sy 1; set ::block_ox 0.0; set ::block_sx 1
    foreach link $::links {
        lassign $link net lx
        set ys {}
        foreach pt $::points($net) { lappend ys [lindex $pt 1] }
        set ys [lsort -real -unique $ys]
        foreach ty $ys { via2 $lx $ty }
        rect metal3 [expr {$lx - 0.17}] [lindex $ys 0] [expr {$lx + 0.17}] [lindex $ys end]
    }
    foreach item $::hops {
        lassign $item net hx ys layer
        foreach ty $ys {
            via2 $hx $ty
            if {$layer eq "metal4"} { via3 $hx $ty }
        }
        rect $layer [expr {$hx - 0.17}] [tcl::mathfunc::min {*}$ys] [expr {$hx + 0.17}] [tcl::mathfunc::max {*}$ys]
    }
    return $segments
}

proc label_at {name layer x y} {
    set cx [u $x]
    set cy [u $y]
    box values [expr {$cx - 10}] [expr {$cy - 10}] [expr {$cx + 10}] [expr {$cy + 10}]
    label $name c $layer
}

# the core

set links {}
set hops {}
set m3_lines {}
set extents {}
set stop_taps {}
set rail_dummies {}
set ntaps {}
set tongues {}

# Every device cell is made before the core: a cell first made in mid-drawing left Magic
# painting inside it instead of the core.
foreach key [array names size] { device_cell {*}$size($key) }
foreach kind {n p} {
    lassign $starve($kind) model w l units
    device_cell $model $w $l [expr {$units + 2}]
}

load lapsel_core
snap internal

# Row heights follow the widest pmos of each row. Ring tracks start 0.5 um nearer the vss
# rail than the latches', since the ring needs one outer nmos track only. Positions below
# are global x in um.
proc widest {keys} {
    set w 0.0
    foreach key $keys { set w [expr {max($w, [lindex $::size($key) 1])}] }
    return $w
}
# a ring nmos wider than 0.84 um pushes the tracks up by its extra width
set ring_base [expr {2.8 + max(0.0, [widest {ring_n e0_n e2_n dtc_nw ctrl_n}] - 0.84)}]
set ring_wmax [widest {ring_p e0_pb e0_pa e2_pb e2_pa dtc_pw ctrl_p}]
set ring_wmax [expr {max($ring_wmax, [lindex $starve(p) 1])}]
set ring_h [expr {$ring_base + 3 * $track_pitch + 0.65 + $ring_wmax + 1.6}]
set latch_wmax [widest {clk1_p clk2_p in_p in2_p gate_p hold_p min_p out_p}]
set latch_h [expr {3.3 + 9 * $track_pitch + 0.65 + $latch_wmax + 1.6}]
set latch_w [expr {6 * $pitch + 0.74}]

# top ring row: DTC, e0 mirrored so that its output ends next to the DTC, e2, e3, ctrl
# inverter. Ring nodes that run side by side keep a track between them. e2 stands off e0
# so that t6 can cross the fold 2 um or more from ctrl's hop.
set gap 0.45
row_begin ring $ring_h -1 3 $ring_wmax 0 $ring_base
array set mid_tracks {t1 0 t2 0 start 1 ctrl 1 vbn 1 t0 2 vbp 2 ctrl_b 2 t3 3 t6 3}
set x [dtc 0.0 t0 t1]
set x [ornand [expr {$x + $gap}] e0 t6 ctrl start t0 1]
set x [ornand [expr {$x + $gap}] e2 t6 ctrl_b t1 t2]
set e3_x [expr {$x + $gap}]
set x [inverter $e3_x ring_n ring_p t2 t3 vdd 0 gate]
set mid_tracks(ctrl) 3
set ctrl_x [expr {$x + 3.0}]
inverter $ctrl_x ctrl_n ctrl_p ctrl ctrl_b vdd
foreach k {0 1 2 3} { set ring_y(top,$k) [track_y $k] }

# bottom ring row, e4 under e3, then e5 and e6 toward the selectors, 3 um apart so that
# their latch taps do not couple
row_begin ring -$ring_h 1 3 $ring_wmax 0 $ring_base
array set mid_tracks {t3 0 t4 0 t5 0 t6 3}
inverter $e3_x ring_n ring_p t3 t4 vdd 1 gate
inverter [expr {$e3_x - 2.5}] ring_n ring_p t4 t5 vdd 1 gate
inverter [expr {$e3_x - 5.0}] ring_n ring_p t5 t6 vdd 1 gate
foreach k {0 1 2 3} { set ring_y(bottom,$k) [track_y $k] }

# latch inputs under their nodes' drivers; a dn that passes over another latch or input
# takes track 9
proc drain_x {net} { return [lindex $::node_drain($net) 0] }
row_begin latch_top $ring_h 1 9 $latch_wmax
lassign [input_pads [list [drain_x t1] [drain_x t0] [drain_x t2] [drain_x t3]]] pad1 pad0 pad2 pad3
set start [expr {[lindex [latch_input $pad1 1 7 -1] 0] - 1.0}]
latch_input $pad0 0 9 -1
latch_input $pad2 2 7 1
set end [lindex [latch_input $pad3 3 9 1] 1]
latch [expr {$start - 2 * $latch_w - 1.0}] 1 0 9 8
latch [expr {$start - $latch_w}] 1 1 7 8
latch [expr {$end + 1.0}] 0 2 7 8
latch [expr {$end + 2.0 + $latch_w}] 0 3 9 8

row_begin latch_bottom -$ring_h -1 9 $latch_wmax
lassign [input_pads [list [drain_x t6] [drain_x t5] [drain_x t4]]] pad6 pad5 pad4
set start [expr {[lindex [latch_input $pad6 6 9 -1] 0] - 1.0}]
latch_input $pad5 5 7 -1
set end [lindex [latch_input $pad4 4 7 1] 1]
latch [expr {$start - 2 * $latch_w - 1.0}] 1 6 9 8
latch [expr {$start - $latch_w}] 1 5 7 8
latch [expr {$end + 1.0}] 0 4 7 8

set row_ox 0.0; set row_oy 0.0; set row_sx 1; set row_sy 1; set block_ox 0.0; set block_sx 1

# ring taps, t3 round the turn beside e3, ctrl along the vdd rail under the bottom row's
# outer tracks, its hops 3 um or more from the ring's turns
node_tap t0 0
node_tap t1 1
node_tap t2 2
node_tap t3 3
node_tap t4 4
node_tap t5 5
node_tap t6 6
hop t3 [expr {[drain_x t3] + 0.5}] [list $ring_y(top,3) $ring_y(bottom,0)] metal4
hop ctrl [lindex $points(ctrl) 0 0] [list $ring_y(top,1) -0.6]
hop ctrl [expr {$ctrl_x + 0.9}] [list $ring_y(top,3) -0.6]

# t6 returns from e6 to e0 and e2 in one hop
hop t6 [expr {max([drain_x t6] + 0.5, [lindex $points(ctrl) 0 0] + 2.5)}] [list $ring_y(bottom,3) $ring_y(top,3)] metal4

# rails span the block; stop spine on the left, supply straps on the right
set xs {}
foreach extent $extents { lappend xs {*}$extent }
set left [expr {[tcl::mathfunc::min {*}$xs] - 1.5}]
set right [expr {[tcl::mathfunc::max {*}$xs] + 2.5}]
set spine_x [expr {$left + 0.5}]
set vss_x [expr {$right - 1.6}]
set tap_x [expr {$right - 0.6}]
set tap_y [expr {$ring_h + $latch_h}]

lappend m3_lines [list stop $spine_x -$tap_y $tap_y]
lappend m3_lines [list vss [expr {$vss_x + 0.5}] -$ring_h $ring_h]
lappend m3_lines [list vdd_tap [expr {$tap_x + 0.5}] -$tap_y $tap_y]
draw_tracks

foreach y [list 0.0 $ring_h -$ring_h $tap_y -$tap_y] {
    paint_global metal1 $left [expr {$y - 0.24}] $right [expr {$y + 0.24}]
}
foreach {x y1 y2} [list $vss_x -$ring_h $ring_h $tap_x -$tap_y $tap_y] {
    foreach y [list $y1 $y2] {
        via1 $x $y
        paint_global metal2 $x [expr {$y - 0.14}] [expr {$x + 0.5}] [expr {$y + 0.14}]
        via2 [expr {$x + 0.5}] $y
    }
    paint_global metal3 [expr {$x + 0.33}] $y1 [expr {$x + 0.67}] $y2
}

# stop: spine from the pin, one trunk along each vdd_tap rail, equal taps down to the latches
foreach sy {1 -1} {
    set tap_xs {}
    foreach tap $stop_taps {
        lassign $tap sx ty
        if {$ty * $sy > 0} { lappend tap_xs $sx }
    }
    set y [expr {$sy * $tap_y}]
    paint_global metal2 [expr {$spine_x - 0.2}] [expr {$y - 0.14}] [expr {[tcl::mathfunc::max {*}$tap_xs] + 0.2}] [expr {$y + 0.14}]
    via2 $spine_x $y
}
paint_global metal3 [expr {$spine_x - 0.17}] -$tap_y [expr {$spine_x + 0.17}] $tap_y

# substrate and well taps, clear of the dummies' poly pads and of each other
proc clear_of {x y placed} {
    foreach item [concat $::rail_dummies $placed] {
        lassign $item dx dy
        if {abs($dy - $y) < 0.1 && abs($dx - $x) < 1.1} { return 0 }
    }
    return 1
}
set placed {}
foreach y [list $ring_h -$ring_h] {
    for {set x [expr {$left + 1.2}]} {$x < $right - 2.0} {set x [expr {$x + 2.3}]} {
        if {[clear_of $x $y $placed]} {
            ptap $x $y
            lappend placed [list $x $y]
        }
    }
}
foreach item [lsort -real -index 0 $ntaps] {
    lassign $item x y
    if {[clear_of $x $y $placed]} {
        ntap $x $y
        lappend placed [list $x $y]
    }
}

# one well for the ring, one for each latch row
foreach name {ring latch_top latch_bottom} {
    set box $wells($name)
    set wx {}
    set wy {}
    foreach {x1 x2 y1 y2} $box { lappend wx $x1 $x2; lappend wy $y1 $y2 }
    paint_global nwell [tcl::mathfunc::min {*}$wx] [tcl::mathfunc::min {*}$wy] \
        [tcl::mathfunc::max {*}$wx] [tcl::mathfunc::max {*}$wy]
}
# tongues closer than the well spacing are bridged where both reach
set boxes {}
foreach tongue $tongues {
    lassign $tongue x1 y1 x2 y2
    lappend boxes [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}
foreach box $boxes {
    paint_global nwell {*}$box
    lassign $box ax1 ay1 ax2 ay2
    foreach other $boxes {
        lassign $other bx1 by1 bx2 by2
        set gap [expr {$bx1 - $ax2}]
        if {$gap > 0 && $gap < 1.3 && $ay1 < $by2 && $by1 < $ay2} {
            paint_global nwell $ax2 [expr {max($ay1, $by1)}] $bx1 [expr {min($ay2, $by2)}]
        }
    }
}

# labels: ports in the schematic's order, then the ring nodes
set ports {}
foreach {name layer lx ly} [list \
        start metal2 [lindex $points(start) 0 0] [lindex $points(start) 0 1] \
        stop metal3 $spine_x 0.0 \
        ctrl metal2 [lindex $points(ctrl) 0 0] [lindex $points(ctrl) 0 1] \
        vbp metal2 [lindex $points(vbp) 0 0] [lindex $points(vbp) 0 1] \
        vbn metal2 [lindex $points(vbn) 0 0] [lindex $points(vbn) 0 1]] {
    lappend ports [list $name $layer $lx $ly]
}
for {set k 0} {$k < 7} {incr k} {
    lappend ports [list q$k metal2 [lindex $points(q$k) 0 0] [lindex $points(q$k) 0 1]]
}
lappend ports [list vdd metal1 [expr {$left + 0.3}] 0.0]
lappend ports [list vdd_tap metal1 [expr {$left + 0.3}] $tap_y]
lappend ports [list vss metal1 [expr {$left + 0.3}] -$ring_h]
set index 1
foreach port $ports {
    lassign $port name layer lx ly
    label_at $name $layer $lx $ly
    port make $index
    incr index
}
for {set k 0} {$k < 7} {incr k} {
    lassign [lindex $points(t$k) 0] lx ly
    label_at t$k metal2 $lx $ly
}

select top cell
puts "core size [box width] x [box height] internal units"
save lapsel_core
gds write lapsel_core.gds
quit -noprompt
