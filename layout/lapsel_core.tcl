# Lapsel core layout: ring e0 to e6, seven tap latches, ctrl inverter
#
# Devices come from the kit's generators, one subcell for each size. Everything else is
# painted here: per block a row of columns (nmos under pmos), gate contacts and m2 tracks
# in the channel between them, m3 for vertical links. The top row holds e0 to e3, the
# bottom row (turned 180 degrees about the shared vss rail) e4 to e6.

# device sizes: model w l fingers
array set size {
    ring_n    {nfet_01v8 0.42 0.16 1}
    ring_p    {pfet_01v8_hvt 1.0 0.16 1}
    e0_n      {nfet_01v8 0.84 0.15 1}
    e0_pb     {pfet_01v8_hvt 1.0 0.15 1}
    e0_pa     {pfet_01v8_hvt 2.0 0.15 1}
    e2_n      {nfet_01v8 0.84 0.16 1}
    e2_pb     {pfet_01v8_hvt 1.0 0.16 1}
    e2_pa     {pfet_01v8_hvt 2.0 0.16 1}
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
    min_n     {nfet_01v8 0.42 0.15 1}
    min_p     {pfet_01v8_hvt 0.42 0.15 1}
    out_n     {nfet_01v8 0.42 0.15 1}
    out_p     {pfet_01v8_hvt 0.84 0.15 1}
}
# DTC starve arrays: unit fingers as in the DAC diodes, one dummy at each end
array set starve {
    n {nfet_01v8 0.5 0.5 6}
    p {pfet_01v8_lvt 1.0 0.35 6}
}

set out_dir build/layout
file mkdir $out_dir
cd $out_dir

# grid and rules in um
set grid 0.005
set pitch 1.15
set track_pitch 0.5
set mid_base 3.3
set well_gap 2.8
set block_gap 1.0

proc u {x} { return [expr {int(round($x / $::grid))}] }

# placement transform: block (x mirror) inside row (x and y mirror)
set block_ox 0.0
set block_sx 1
set row_ox 0.0
set row_sx 1
set row_sy 1

proc gx {x} { return [expr {$::row_ox + $::row_sx * ($::block_ox + $::block_sx * $x)}] }
proc gy {y} { return [expr {$::row_sy * $y}] }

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
proc column {x nmos pmos} {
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
    set y_nt [expr {[mid $lowest] - 0.65}]
    set y_pb $block(y_pb)
    set gate_x [expr {$x - 0.28}]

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
                    rect metal1 [expr {$tx - 0.115}] $y_low [expr {$tx + 0.115}] $yc
                    via1 $tx $ty
                    point $net $tx $ty
                } else {
                    set block(strip_n_$x) $yc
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

    # strips: ends and every other one on the rail
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [expr {$x + ($k - $nf / 2.0) * $step}]
        if {$k == 0 || $k == $nf || $k % 2 == 1} {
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
            if {$kind eq "n"} { lappend ::rail_dummies [gx $gx] }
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

proc block_begin {x mirror width rail top_index wmax_p} {
    global block
    array unset block
    set ::block_sx [expr {$mirror ? -1 : 1}]
    set ::block_ox [expr {$mirror ? $x + $width : $x}]
    set block(rail) $rail
    set block(y_pb) [expr {[mid $top_index] + 0.65}]
    set block(rail_y) [expr {$block(y_pb) + $wmax_p + 1.6}]
    set block(top_y0) [expr {$block(y_pb) + $wmax_p + 0.5}]
    foreach key {devices n_bottoms p_tops rail_stubs outer_stubs dummy_x links taps} { set block($key) {} }
    array unset ::outer_tracks
}

proc link {net x} { lappend ::links [list $net [gx $x]] }

proc block_end {} {
    global block
    set bottom_y0 [expr {[tcl::mathfunc::min {*}$block(n_bottoms)] - 0.5}]
    if {$bottom_y0 - 0.5 < 0.75} { error "outer tracks run into the vss rail" }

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
    # Wells span the whole block up to a common top, so that neighbours on the same supply
    # merge without a notch
    rect nwell [expr {$x1 - 0.55}] [expr {$block(y_pb) - 0.35}] [expr {$x2 + 0.55}] $::bus_vdd
    for {set tx [expr {$px1 + 0.3}]} {$tx < $px2 - 0.2} {set tx [expr {$tx + 1.15}]} {
        set clear 1
        foreach dx $block(dummy_x) { if {abs($dx - $tx) < 0.7} { set clear 0 } }
        if {$clear} { ntap $tx $ry }
    }

    # riser to the supply bus
    if {$block(rail) eq "vdd"} { set by $::bus_vdd } else { set by $::bus_tap }
    set rx [expr {$x1 + 0.3}]
    rect metal1 [expr {$rx - 0.115}] $ry [expr {$rx + 0.115}] $by
    via1 $rx $by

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

# tap latch: input inverter, transmission gate, keeper, feedback, output, local clock
proc latch {x mirror k d stop_index} {
    global pitch
    set p "l${k}_"
    foreach {net index} [list ${p}clk {0 2} ${p}clkb 1 ${p}x 3 ${p}xb 4 q$k 5 ${p}dn 6 ${p}stop $stop_index] {
        set ::mid_tracks($net) $index
    }
    set ring [lindex $::mid_tracks($d) 0]
    block_begin $x $mirror [expr {7 * $pitch + 0.74}] vdd_tap [expr {max($ring, 7)}] 1.68
    array set ::outer_tracks [list n,${p}x 0 n,${p}nk 1 p,${p}x 0 p,${p}pk 1]
    set c 0.37
    column $c [list in_n $d vss ${p}dn] [list in_p $d vdd_tap ${p}dn]
    set c [expr {$c + $pitch}]
    column $c [list min_n ${p}clkb ${p}x ${p}dn] [list min_p ${p}clk ${p}x ${p}dn]
    link ${p}clk [expr {$c + $pitch / 2.0}]
    set c [expr {$c + $pitch}]
    column $c [list min_n ${p}clk ${p}x ${p}nk] [list min_p ${p}clkb ${p}x ${p}pk]
    link ${p}x [expr {$c + $pitch / 2.0}]
    set c [expr {$c + $pitch}]
    column $c [list min_n ${p}xb ${p}nk vss] [list min_p ${p}xb ${p}pk vdd_tap]
    set c [expr {$c + $pitch}]
    column $c [list min_n ${p}x vss ${p}xb] [list min_p ${p}x vdd_tap ${p}xb]
    set c [expr {$c + $pitch}]
    column $c [list out_n ${p}x vss q$k] [list out_p ${p}x vdd_tap q$k]
    set tap_x [expr {$c + $pitch / 2.0}]
    set c [expr {$c + $pitch}]
    column $c [list clk1_n ${p}stop vss ${p}clkb] [list clk1_p ${p}stop vdd_tap ${p}clkb]
    set c [expr {$c + $pitch}]
    column $c [list clk2_n ${p}clkb vss ${p}clk] [list clk2_p ${p}clkb vdd_tap ${p}clk]

    # stop tap from the trunk on the vss rail
    point ${p}stop $tap_x [mid $stop_index]
    via2 $tap_x [mid $stop_index]
    via2 $tap_x 0.0
    rect metal3 [expr {$tap_x - 0.17}] 0.0 [expr {$tap_x + 0.17}] [mid $stop_index]
    lappend ::stop_taps [gx $tap_x]
    block_end
    return [expr {$x + 7 * $pitch + 0.74}]
}

proc inverter {x n p a y rail} {
    set top [tcl::mathfunc::max {*}[concat $::mid_tracks($a) $::mid_tracks($y)]]
    block_begin $x 0 0.74 $rail $top [lindex $::size($p) 1]
    column 0.37 [list $n $a vss $y] [list $p $a $rail $y]
    block_end
    return [expr {$x + 0.74}]
}

proc ornand {x e a1 a2 b y} {
    global pitch
    set top [tcl::mathfunc::max {*}[concat $::mid_tracks($a1) $::mid_tracks($a2) $::mid_tracks($b) $::mid_tracks($y)]]
    block_begin $x 0 [expr {2 * $pitch + 0.74}] vdd $top 2.0
    array set ::outer_tracks [list n,${e}_nb 0 p,${e}_pa 0]
    set c 0.37
    column $c [list ${e}_n $b ${e}_nb $y] [list ${e}_pb $b vdd $y]
    set c [expr {$c + $pitch}]
    column $c [list ${e}_n $a1 vss ${e}_nb] [list ${e}_pa $a1 vdd ${e}_pa]
    set c [expr {$c + $pitch}]
    column $c [list ${e}_n $a2 vss ${e}_nb] [list ${e}_pa $a2 ${e}_pa $y]
    block_end
    return [expr {$x + 2 * $pitch + 0.74}]
}

proc dtc {x a y} {
    global starve
    lassign $starve(n) model w l units
    set half [expr {($units + 2) * ($l + 0.29) / 2.0 + 0.145}]
    set top [tcl::mathfunc::max {*}[concat $::mid_tracks($a) $::mid_tracks($y) $::mid_tracks(vbp)]]
    set sw [expr {2 * $half + 1.0 + 0.37}]
    block_begin $x 0 [expr {$sw + 0.37}] vdd $top 1.68
    array set ::outer_tracks [list n,e1_sn 0 p,e1_sp 0]
    starve_array n $half e1_sn vbn
    starve_array p $half e1_sp vbp
    column $sw [list dtc_nw $a e1_sn $y] [list dtc_pw $a e1_sp $y]
    block_end
    return [expr {$x + $sw + 0.37}]
}

# m2 tracks from the collected points, m3 links between a net's tracks
proc draw_tracks {} {
    set segments {}
    foreach link $::links {
        lassign $link net lx
        set ys {}
        foreach pt $::points($net) { lappend ys [lindex $pt 1] }
        set ys [lsort -real -unique $ys]
        foreach ty $ys { lappend ::points($net) [list $lx $ty] }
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
                if {$okey eq $key && $lo < $ohi + 0.6 && $olo < $hi + 0.6} {
                    error "tracks of $net and $onet overlap at y $key"
                }
            }
            lappend segments [list $net $key $lo $hi]
            paint_global metal2 [expr {$lo - 0.16}] [expr {$key - 0.14}] [expr {$hi + 0.16}] [expr {$key + 0.14}]
        }
    }
    foreach link $::links {
        lassign $link net lx
        set ys {}
        foreach pt $::points($net) { lappend ys [lindex $pt 1] }
        set ys [lsort -real -unique $ys]
        set ::row_ox 0.0; set ::row_sx 1; set ::row_sy 1; set ::block_ox 0.0; set ::block_sx 1
        foreach ty $ys { via2 $lx $ty }
        rect metal3 [expr {$lx - 0.17}] [lindex $ys 0] [expr {$lx + 0.17}] [lindex $ys end]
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

set bus_vdd 14.6
set bus_tap 15.2
set links {}
set extents {}
set stop_taps {}
set rail_dummies {}

load lapsel_core
snap internal

# top row, e0 to e3
set row_ox 0.0
set row_sx 1
set row_sy 1
array set mid_tracks {t0 8 t1 9 t2 8 t3 9 t6 11 ctrl 13 ctrl_b 12 start 12 vbn 7 vbp 9}
set x 0.0
set x [latch $x 1 0 t0 7]
set x [ornand [expr {$x + $well_gap}] e0 t6 ctrl start t0]
set x [dtc [expr {$x + $block_gap}] t0 t1]
set x [latch [expr {$x + $well_gap}] 0 1 t1 7]
set x [inverter [expr {$x + $well_gap}] ctrl_n ctrl_p ctrl ctrl_b vdd]
set x [ornand [expr {$x + $block_gap}] e2 t6 ctrl_b t1 t2]
set x [latch [expr {$x + $well_gap}] 0 2 t2 7]
set x [inverter [expr {$x + $well_gap}] ring_n ring_p t2 t3 vdd]
set x [latch [expr {$x + $well_gap}] 0 3 t3 7]
set width $x

# bottom row, e4 to e6, turned about the vss rail
set row_ox $width
set row_sx -1
set row_sy -1
array unset mid_tracks
array set mid_tracks {t3 9 t4 8 t5 9 t6 8}
set x 0.0
set x [inverter $x ring_n ring_p t3 t4 vdd]
set x [latch [expr {$x + $well_gap}] 0 4 t4 7]
set x [inverter [expr {$x + $well_gap}] ring_n ring_p t4 t5 vdd]
set x [latch [expr {$x + $well_gap}] 0 5 t5 7]
set x [inverter [expr {$x + $well_gap}] ring_n ring_p t5 t6 vdd]
set t6_return [gx [expr {$x + 0.5}]]
set x [latch [expr {$x + $well_gap}] 0 6 t6 7]

set row_ox 0.0
set row_sx 1
set row_sy 1
set block_ox 0.0
set block_sx 1

# ring links between the rows: t3 past the right end, t6 up to e0 and e2
lappend links [list t3 [expr {$width + 0.5}]]
lappend links [list t6 $t6_return]

draw_tracks

# shared vss rail with substrate taps, supply buses and their straps
set left -2.0
set right [expr {$width + 2.0}]
paint_global metal1 $left -0.24 $right 0.24
for {set tx 0.3} {$tx < $width} {set tx [expr {$tx + 2.3}]} {
    set clear 1
    foreach dx $rail_dummies { if {abs($dx - $tx) < 0.8} { set clear 0 } }
    if {$clear} { ptap $tx 0.0 }
}
foreach sy {1 -1} {
    paint_global metal2 $left [expr {$sy * $bus_vdd - 0.14}] $right [expr {$sy * $bus_vdd + 0.14}]
    paint_global metal2 $left [expr {$sy * $bus_tap - 0.14}] $right [expr {$sy * $bus_tap + 0.14}]
}
foreach {sx by} [list -1.5 $bus_vdd [expr {$width + 1.5}] $bus_tap] {
    via2 $sx $by
    via2 $sx [expr {-$by}]
    rect metal3 [expr {$sx - 0.17}] [expr {-$by}] [expr {$sx + 0.17}] $by
}

# stop trunk along the vss rail
set taps [lsort -real $stop_taps]
paint_global metal2 [expr {$left}] -0.14 [expr {[lindex $taps end] + 0.2}] 0.14

# labels: ports in the schematic's order, then the ring nodes
set ports {}
foreach {name layer lx ly} [list \
        start metal2 [lindex $points(start) 0 0] [lindex $points(start) 0 1] \
        stop metal2 [expr {$left + 0.3}] 0.0 \
        ctrl metal2 [lindex $points(ctrl) 0 0] [lindex $points(ctrl) 0 1] \
        vbp metal2 [lindex $points(vbp) 0 0] [lindex $points(vbp) 0 1] \
        vbn metal2 [lindex $points(vbn) 0 0] [lindex $points(vbn) 0 1]] {
    lappend ports [list $name $layer $lx $ly]
}
for {set k 0} {$k < 7} {incr k} {
    lappend ports [list q$k metal2 [lindex $points(q$k) 0 0] [lindex $points(q$k) 0 1]]
}
lappend ports [list vdd metal2 [expr {$left + 0.3}] $bus_vdd]
lappend ports [list vdd_tap metal2 [expr {$left + 0.3}] $bus_tap]
lappend ports [list vss metal1 [expr {$left + 0.3}] 0.0]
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
