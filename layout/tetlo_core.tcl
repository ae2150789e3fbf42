# run from the project root through make layout, which writes build/layout

# device sizes (um), as in the netlist
set m1_w 160;  set m1_l 0.15; set m1_nf 16
set m3_w 300;  set m3_l 2;    set m3_nf 16
set cl_w 50;   set cl_l 20;   set cl_nf 1
set rr_w 10;   set rr_l 63
set rt_w 20;   set rt_l 5.2
set cf 24;     set c2 5;      set cx 19
set rg_l 34;   set rg_width 1p41
set rd_l 2.7;  set rd_width 1p41
set var_w 416; set var_l 0.5; set var_nf 104; set var_parts 4
set couple 25.6; set bank 13.6;   set trim 0
set switch_w 120; set switch_l 0.15; set switch_nf 24
set inv_up_w 4; set inv_down_w 0.5; set inv_l 0.15
set gate_top_l 2.5; set gate_bottom_l 6.3; set gate_width 1p41; set plate_l 75

set root [pwd]
set out [file join $root build layout]
file delete -force $out
file mkdir $out
set channel [open [file join $root netlist tetlo_core_probes.txt]]
set probes [split [string trim [read $channel]]]
close $channel

cd $out
load tetlo_core
box values 0 0 0 0

# geometry helpers, in um on the 5 nm grid

proc grid {value} {
    format %.3f [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [grid [expr {min($x0, $x1)}]]um [grid [expr {min($y0, $y1)}]]um \
        [grid [expr {max($x0, $x1)}]]um [grid [expr {max($y0, $y1)}]]um
    paint $layer
}

# vias from metal level low to level high over one area
proc stack {low high x0 y0 x1 y1} {
    set grow {0 0.06 0.06 0.06 0.06 0.15}
    for {set level $low} {$level <= $high} {incr level} {
        set g [lindex $grow $level]
        rect metal$level [expr {$x0 - $g}] [expr {$y0 - $g}] [expr {$x1 + $g}] [expr {$y1 + $g}]
    }
    for {set level $low} {$level < $high} {incr level} {
        rect via$level $x0 $y0 $x1 $y1
    }
}

proc tag {net layer x y {port 0}} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $net c $layer
    if {$port} {
        port make
    }
}

# rectangles of one layer in a generated cell, in its own um
proc shapes {cell layer} {
    set channel [open $cell.mag]
    set text [read $channel]
    close $channel
    set unit 0.01
    if {[regexp {magscale (\d+) (\d+)} $text -> a b]} {
        set unit [expr {0.01 * $a / $b}]
    }
    set result {}
    set current {}
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> current]} continue
        if {$current eq $layer && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            lappend result [list [expr {$a * $unit}] [expr {$b * $unit}] [expr {$c * $unit}] [expr {$d * $unit}]]
        }
    }
    return $result
}

proc extent {rects} {
    set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x0 [expr {min($x0, $a)}]; set y0 [expr {min($y0, $b)}]
        set x1 [expr {max($x1, $c)}]; set y1 [expr {max($y1, $d)}]
    }
    list $x0 $y0 $x1 $y1
}

proc generate {device args} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$device {*}$args]
    writeall force $cell
    return $cell
}

# places a generated cell with its origin at x y, mirrored left to right if flip
proc place {name cell x y {flip 0}} {
    if {$flip} {
        getcell $cell h child 0 0 parent [grid $x]um [grid $y]um
    } else {
        getcell $cell child 0 0 parent [grid $x]um [grid $y]um
    }
    identify $name
    set ::placed($name) [list $cell $x $y $flip]
}

proc shapes_at {name layer} {
    lassign $::placed($name) cell x y flip
    set result {}
    foreach r [shapes $cell $layer] {
        lassign $r a b c d
        if {$flip} {
            lappend result [list [expr {$x - $c}] [expr {$y + $b}] [expr {$x - $a}] [expr {$y + $d}]]
        } else {
            lappend result [list [expr {$x + $a}] [expr {$y + $b}] [expr {$x + $c}] [expr {$y + $d}]]
        }
    }
    return $result
}

# transistor contacts: strips (x list, outer side first), strip span, gate pads, guard ring metal
proc mos_info {name w} {
    lassign $::placed($name) cell x y flip
    set strips {}; set top {}; set bottom {}; set ring {}
    foreach r [shapes_at $name viali] {
        lassign $r a b c d
        set xc [expr {0.5 * ($a + $c)}]
        set yc [expr {0.5 * ($b + $d) - $y}]
        if {abs($yc) < 0.5 * $w} {
            lappend strips $xc
            set span [list [expr {$b - 0.012}] [expr {$d + 0.012}]]
        } elseif {abs($yc) < 0.5 * $w + 0.5} {
            if {$yc > 0} {lappend top [list $xc [expr {$b - 0.03}] [expr {$d + 0.03}]]} \
                else {lappend bottom [list $xc [expr {$b - 0.03}] [expr {$d + 0.03}]]}
        } else {
            lappend ring $r
        }
    }
    set strips [lsort -real $strips]
    if {$flip} {set strips [lreverse $strips]}
    dict create strips $strips span $span top $top bottom $bottom ring [extent $ring] \
        outer [extent [concat [shapes_at $name psubdiff] [shapes_at $name nsubdiff]]] flip $flip
}

# gate bars over the pads, joined by a strap on the outer side that runs on to gate_y
proc mos_gate {info gate_y} {
    set strips [dict get $info strips]
    set side [expr {[dict get $info flip] ? 1 : -1}]
    set edge [expr {[lindex $strips 0] + $side * 0.275}]
    set strap [list $edge [expr {$edge + $side * 0.3}]]
    foreach which {top bottom} {
        set pads [dict get $info $which]
        if {![llength $pads]} continue
        set xs [lmap p $pads {lindex $p 0}]
        lassign [lindex $pads 0] - b0 b1
        rect metal1 [expr {min([tcl::mathfunc::min {*}$xs] - 0.145, [lindex $strap 1])}] $b0 \
            [expr {max([tcl::mathfunc::max {*}$xs] + 0.145, [lindex $strap 1])}] $b1
        if {$which eq "bottom"} {set low $b0}
    }
    rect metal1 [lindex $strap 0] $low [lindex $strap 1] $gate_y
    return $strap
}

# via1 from the strips of one parity (0 outer) onto a track
proc mos_tap {info parity y0 y1} {
    set k 0
    foreach xs [dict get $info strips] {
        if {$k % 2 == $parity} {
            rect via1 [expr {$xs - 0.13}] $y0 [expr {$xs + 0.13}] $y1
        }
        incr k
    }
}

# mim: top plate contact, bottom plate metal3, capm outline
proc mim_info {name} {
    dict create top [extent [shapes_at $name mimcapcontact]] bottom [extent [shapes_at $name metal3]] \
        capm [extent [shapes_at $name mimcap]]
}

# a resistor's two terminals as metal1 rects, low end first
proc res_info {name} {
    set pads {}
    foreach r [shapes_at $name metal1] {lappend pads $r}
    lassign $::placed($name) cell x y
    set low {}; set high {}
    foreach r $pads {
        if {[lindex $r 1] < $y} {lappend low $r} else {lappend high $r}
    }
    list [extent $low] [extent $high]
}

# equal m2 tracks over a span, bottom first
proc tracks {span count} {
    lassign $span a b
    set a [expr {$a + 0.2}]
    set b [expr {$b - 0.2}]
    set h [expr {($b - $a - 0.6 * ($count - 1)) / $count}]
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        set t0 [expr {$a + $i * ($h + 0.6)}]
        lappend result [list $t0 [expr {$t0 + $h}]]
    }
    return $result
}

# four parts interleaved p n n p about x = 0, ring bottom at y0
proc row {prefix cell y0 gap} {
    lassign [extent [shapes $cell psubdiff]] a b c d
    set pitch [expr {$c - $a + $gap}]
    set infos {}
    foreach k {0 1 2 3} half {p n n p} flip {0 0 1 1} part {a a b b} {
        set name ${prefix}_${half}_$part
        place $name $cell [expr {($k - 1.5) * $pitch}] [expr {$y0 - $b}] $flip
        lappend infos [list $half [mos_info $name [dict get $::finger $prefix]]]
    }
    list $infos [expr {2 * $pitch - $gap / 2.0}] [expr {$y0 + $d - $b}]
}

# sources (outer strips) and drains onto the tracks of their half, gates up to their gate track
proc wire_row {infos tracks sources drains gate_tracks} {
    foreach item $infos {
        lassign $item half info
        set i [lsearch $sources $half]
        lassign [lindex $tracks $i] t0 t1
        mos_tap $info 0 [expr {$t0 + 0.08}] [expr {$t1 - 0.08}]
        set i [lsearch $drains $half]
        lassign [lindex $tracks $i] t0 t1
        mos_tap $info 1 [expr {$t0 + 0.08}] [expr {$t1 - 0.08}]
        lassign [dict get $gate_tracks $half] g0 g1
        lassign [mos_gate $info $g1] s0 s1
        rect via1 $s0 [expr {$g0 + 0.08}] $s1 [expr {$g1 - 0.08}]
    }
}

# an m2 line from x to channel xc at track t, with via2 onto the channel
proc to_channel {x xc track} {
    lassign $track t0 t1
    rect metal2 $x $t0 [expr {$xc + ($xc < $x ? -0.6 : 0.6)}] $t1
    stack 2 3 [expr {$xc - 0.45}] [expr {$t0 + 0.06}] [expr {$xc + 0.45}] [expr {$t1 - 0.06}]
}

# switching and feedback rows

foreach {name nf} [list m1 $m1_nf m3 $m3_nf] {
    if {$nf % 2} {
        error "$name has $nf fingers; each half is drawn as two equal parts"
    }
}
set finger [dict create m1 [expr {double($m1_w) / $m1_nf}] m3 [expr {double($m3_w) / $m3_nf}]]

# a wider finger puts the middle of an inner strip more than 15 um from the ring (LU.2)
dict for {name width} $finger {
    if {$width > 29} {
        error "$name fingers of $width um are too wide; raise its nf"
    }
}

set m1_cell [generate nfet_01v8 w [dict get $finger m1] l $m1_l nf [expr {$m1_nf / 2}] viagb 100]
set m3_cell [generate nfet_01v8 w [dict get $finger m3] l $m3_l nf [expr {$m3_nf / 2}] viagb 100]

lassign [row m1 $m1_cell 0 1.2] m1_infos m1_half m1_top
set m1_tracks [tracks [dict get [lindex $m1_infos 0 1] span] 4]
set g_tracks [dict create n [list [expr {$m1_top + 0.6}] [expr {$m1_top + 1.6}]] \
    p [list [expr {$m1_top + 2.2}] [expr {$m1_top + 3.2}]]]
wire_row $m1_infos $m1_tracks {p - - n} {- p n -} $g_tracks

lassign [row m3 $m3_cell [expr {$m1_top + 4.2}] 1.2] m3_infos m3_half m3_top
set m3_tracks [tracks [dict get [lindex $m3_infos 0 1] span] 4]
set s_tracks [dict create n [list [expr {$m3_top + 0.6}] [expr {$m3_top + 1.6}]] \
    p [list [expr {$m3_top + 2.2}] [expr {$m3_top + 3.2}]]]
wire_row $m3_infos $m3_tracks {p - - n} {- p n -} $s_tracks

set row_half [expr {max($m1_half, $m3_half)}]
set m1_ring [dict get [lindex $m1_infos 0 1] ring]
set m3_ring [dict get [lindex $m3_infos 0 1] ring]

# capacitor column and channel positions, left side

set cap_cell(c2) [generate cap_mim_m3_1 w $c2 l $c2]
set cap_cell(cf) [generate cap_mim_m3_1 w $cf l $cf]
set cap_cell(cx) [generate cap_mim_m3_1 w $cx l $cx]
set cap_cell(bank) [generate cap_mim_m3_1 w $bank l $bank]
set column {c2 cf cx bank couple}

# a fixed trim, when there is one, sits between cx and the bank
if {$trim > 0} {
    set cap_cell(trim) [generate cap_mim_m3_1 w $trim l $trim]
    set column {c2 cf cx trim bank couple}
}
set cap_cell(couple) [generate cap_mim_m3_1 w $couple l $couple]
set widest [tcl::mathfunc::max $c2 $cf $cx $bank $couple]

# inside each column: rd, the gl channel and the mos capacitor, clear of the band inverter
set cl_finger [expr {double($cl_w) / $cl_nf}]
set cl_cell [generate nfet_01v8 w $cl_finger l $cl_l nf 1 viagb 100]
set rd_cell [generate res_high_po_$rd_width l $rd_l guard 0]
set down_cell [generate nfet_01v8 w $inv_down_w l $inv_l nf 1 viagb 100]
set up_cell [generate pfet_01v8 w $inv_up_w l $inv_l nf 1 viagb 100]
set axis_reach 0
foreach {cell layer} [list $down_cell psubdiff $up_cell nsubdiff] {
    lassign [extent [shapes $cell $layer]] a - c -
    set axis_reach [expr {max($axis_reach, 3.0 + max(-$a, $c) + 1.7)}]
}
lassign [extent [shapes $cl_cell psubdiff]] a - c -
set inner [expr {$widest / 2.0 + 1.7 + 1.75 + 1.6 + $cl_nf * ($c - $a + 0.6) + 0.4 + $axis_reach}]

# the columns keep clear of the axis, where the band and vtune lines run on metal3
set x_tank [expr {-max($row_half + 2.5, $widest / 2.0 + 4.5, $inner)}]
set x_g [expr {$x_tank - $widest / 2.0 - 0.2 - 1.34 - 2.4}]
set x_s [expr {$x_g - 2.0}]
set x_t [expr {$x_s - 2.0}]

# rd stands in the metal3 clearance of the column, so only the gl channel costs width
set x_rd [expr {$x_tank + $widest / 2.0 + 1.7}]
set x_gl [expr {$x_rd + 1.75}]

# row tracks out to the channels; p to the left, n mirrored to the right
foreach side {-1 1} half {p n} {
    set far [expr {$side * -$row_half}]
    set i [expr {$half eq "p" ? 0 : 3}]
    to_channel $far [expr {$side * -$x_s}] [lindex $m1_tracks $i]
    to_channel $far [expr {$side * -$x_t}] [lindex $m3_tracks $i]
    to_channel $far [expr {$side * -$x_g}] [dict get $g_tracks $half]
    to_channel $far [expr {$side * -$x_s}] [dict get $s_tracks $half]

    # the gl channel can land inside the feedback row, so its drain track spans the whole row
    set i [expr {$half eq "p" ? 1 : 2}]
    lassign [lindex $m3_tracks $i] t0 t1
    rect metal2 [expr {-$row_half}] $t0 $row_half $t1
    to_channel $far [expr {$side * -$x_gl}] [lindex $m3_tracks $i]

    # drain track up to the tank trunk
    lassign [lindex $m1_tracks $i] t0 t1
    set xc [expr {$side * -$x_tank}]
    rect metal2 [expr {$xc - 0.6}] $t0 [expr {$xc + 0.6}] $t1
    rect metal2 $xc $t0 $far $t1
    stack 2 3 [expr {$xc - 0.45}] [expr {$t0 + 0.06}] [expr {$xc + 0.45}] [expr {$t1 - 0.06}]
    set ym [expr {0.5 * ($t0 + $t1)}]
    stack 3 5 [expr {$xc - 0.8}] [expr {$ym - 0.8}] [expr {$xc + 0.8}] [expr {$ym + 0.8}]
    set tank_foot($half) [expr {$ym - 0.95}]
}

# sampling resistor in two series legs, tail resistor below them, left side mirrored

proc mx {side x} {expr {$side < 0 ? $x : -$x}}

set rr_cell [generate res_generic_po w $rr_w l [expr {$rr_l / 2.0}] guard 0]
set rt_cell [generate res_generic_po w $rt_w l $rt_l guard 0]
lassign [extent [shapes $rr_cell poly]] - rr_y0 - rr_y1
lassign [extent [shapes $rt_cell poly]] - rt_y0 - rt_y1
set x_ra [expr {$x_t - 1.2 - $rr_w / 2.0}]
set x_rb [expr {$x_ra - $rr_w - 2.0}]
set x_rt [expr {0.5 * ($x_ra + $x_rb)}]
set x_vss [expr {min($x_rt - $rt_w / 2.0, $x_rb - $rr_w / 2.0) - 2.0}]
set x_vdd [expr {$x_vss + 2.0}]
set x_bank [expr {$x_vdd + 2.0}]
set rail [list [expr {[lindex $m1_ring 1] - 0.4}] [lindex $m1_ring 3]]
set rr_top [expr {2.0 - $rr_y0 + $rr_y1}]

foreach side {-1 1} half {p n} {
    set flip [expr {$side > 0}]
    place rr_${half}_a $rr_cell [mx $side $x_ra] [expr {2.0 - $rr_y0}] $flip
    place rr_${half}_b $rr_cell [mx $side $x_rb] [expr {2.0 - $rr_y0}] $flip
    place rt_$half $rt_cell [mx $side $x_rt] [expr {-1.4 - $rt_y1}] $flip
    lassign [res_info rr_${half}_a] a_low a_high
    lassign [res_info rr_${half}_b] b_low b_high
    lassign [res_info rt_$half] t_low t_high

    # legs joined at the top
    rect metal1 {*}[extent [list $a_high $b_high]]

    # s end to the s channel
    set ym [expr {0.5 * ([lindex $a_low 1] + [lindex $a_low 3])}]
    set xa [mx $side [expr {$x_ra + 1.0}]]
    rect via1 [expr {$xa - 1.5}] [expr {$ym - 0.13}] [expr {$xa + 1.5}] [expr {$ym + 0.13}]
    to_channel $xa [mx $side $x_s] [list [expr {$ym - 0.45}] [expr {$ym + 0.45}]]

    # t end down to the tail resistor, then to the t channel
    set xb [mx $side $x_rb]
    set yb [expr {0.5 * ([lindex $b_low 1] + [lindex $b_low 3])}]
    set yt [expr {0.5 * ([lindex $t_high 1] + [lindex $t_high 3])}]
    rect via1 [expr {$xb - 1.0}] [expr {$yb - 0.13}] [expr {$xb + 1.0}] [expr {$yb + 0.13}]
    rect via1 [expr {$xb - 1.0}] [expr {$yt - 0.13}] [expr {$xb + 1.0}] [expr {$yt + 0.13}]
    rect metal2 [expr {$xb - 1.06}] [expr {$yt - 0.45}] [expr {$xb + 1.06}] [expr {$yb + 0.19}]
    to_channel $xb [mx $side $x_t] [list [expr {$yt - 0.45}] [expr {$yt + 0.45}]]
    set t_foot($half) [expr {$yt - 0.45}]

    # tail to the vss rail
    set xv [mx $side [expr {$x_rt - $rt_w / 2.0 + 1.0}]]
    set yv [expr {0.5 * ([lindex $t_low 1] + [lindex $t_low 3])}]
    rect via1 [expr {$xv - 0.5}] [expr {$yv - 0.13}] [expr {$xv + 0.5}] [expr {$yv + 0.13}]
    rect via1 [expr {$xv - 0.5}] [lindex $rail 0] [expr {$xv + 0.5}] [lindex $rail 1]
    rect metal2 [expr {$xv - 0.56}] [expr {$yv - 0.19}] [expr {$xv + 0.56}] [expr {[lindex $rail 1] + 0.06}]
    set s_foot($half) [expr {$ym - 0.45}]
}

# vss: rail along the switching row, up to the feedback row and the outer verticals
rect metal1 [expr {$x_vss - 0.5}] [lindex $rail 0] [expr {-$x_vss + 0.5}] [lindex $rail 1]
rect metal1 [expr {-$row_half - 1.2}] [lindex $m3_ring 1] [expr {$row_half + 1.2}] [lindex $m3_ring 3]
foreach side {-1 1} {
    rect metal1 [mx $side [expr {-$row_half - 0.6}]] [lindex $rail 0] [mx $side [expr {-$row_half - 1.2}]] [lindex $m3_ring 3]
}

# capacitor column under each tank trunk, bottom to top

proc mim_side {info which side y} {
    lassign [dict get $info capm] c0 - c1 -
    set edge [expr {$side < 0 ? $c0 : $c1}]
    if {$which eq "top"} {
        lassign [dict get $info top] t0 - t1 -
        set inner [expr {$side < 0 ? $t0 + 0.5 : $t1 - 0.5}]
        set xa [expr {$edge + $side * 1.45}]
        set xb [expr {$xa + $side * 0.8}]
        rect metal4 $inner [expr {$y - 0.46}] [expr {$xb + $side * 0.06}] [expr {$y + 0.46}]
        stack 2 4 [expr {min($xa, $xb)}] [expr {$y - 0.4}] [expr {max($xa, $xb)}] [expr {$y + 0.4}]
    } else {
        lassign [dict get $info bottom] b0 - b1 -
        set plate [expr {$side < 0 ? $b0 : $b1}]
        set xa [expr {$plate + $side * 0.3}]
        set xb [expr {$plate + $side * 1.1}]
        rect metal3 [expr {$plate - $side * 0.1}] [expr {$y - 0.5}] [expr {$xb + $side * 0.1}] [expr {$y + 0.5}]
        stack 2 3 [expr {min($xa, $xb)}] [expr {$y - 0.4}] [expr {max($xa, $xb)}] [expr {$y + 0.4}]
    }
    return $xb
}

proc mim_trunk {info which xc} {
    lassign [dict get $info capm] - - - c3
    set y0 [expr {$c3 + 0.7}]
    set y1 [expr {$c3 + 2.2}]
    if {$which eq "top"} {
        rect metal4 [expr {$xc - 1.0}] [expr {[lindex [dict get $info top] 3] - 0.5}] [expr {$xc + 1.0}] [expr {$y1 + 0.1}]
        stack 4 5 [expr {$xc - 0.75}] $y0 [expr {$xc + 0.75}] $y1
    } else {
        rect metal3 [expr {$xc - 1.0}] [expr {[lindex [dict get $info bottom] 3] - 0.3}] [expr {$xc + 1.0}] [expr {$y1 + 0.1}]
        stack 3 5 [expr {$xc - 0.75}] $y0 [expr {$xc + 0.75}] $y1
    }
    return [expr {$y1 + 0.2}]
}

# top plate out over the upper edge, on the side away from the bottom plate's strip
proc mim_up {info side} {
    lassign [dict get $info top] t0 - t1 t3
    lassign [dict get $info capm] - - - c3
    set x [expr {$side < 0 ? $t0 + 0.9 : $t1 - 0.9}]
    set y [expr {$c3 + 1.85}]
    rect metal4 [expr {$x - 0.46}] [expr {$t3 - 0.5}] [expr {$x + 0.46}] [expr {$y + 0.46}]
    stack 2 4 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    list $x $y
}

set y_b [expr {max($rr_top, [lindex [dict get $s_tracks p] 1]) + 7.2}]
set line_y [dict create vss [expr {$y_b - 1.4}] vdd_en [expr {$y_b - 2.6}] band_b [expr {$y_b - 3.8}] \
    gl [expr {$y_b - 5.0}] g [expr {$y_b - 6.2}]]

# mos capacitor and rd on gl, inside the column

# every finger of the mos capacitor is a part in its own ring, side by side from the gl
# channel inward, because a long gate puts a shared strip more than 15 um from a tap (LU.2)
lassign [extent [shapes $cl_cell psubdiff]] a b c d
lassign [extent [shapes $rd_cell metal1]] - e0 - -
set cl_gate_y [expr {$y_b + 0.5 + $d - $b + 1.0}]
foreach side {-1 1} half {p n} {
    set flip [expr {$side > 0}]
    for {set k 0} {$k < $cl_nf} {incr k} {
        set x0 [expr {$x_gl + 1.6 + $k * ($c - $a + 0.6)}]
        place cl_${half}_$k $cl_cell [mx $side [expr {$x0 - $a}]] [expr {$y_b + 0.5 - $b}] $flip
        set info [mos_info cl_${half}_$k $cl_finger]
        lassign [mos_gate $info [expr {$cl_gate_y + 0.5}]] s0 s1
        rect via1 $s0 [expr {$cl_gate_y - 0.42}] $s1 [expr {$cl_gate_y + 0.42}]

        # strips onto the track, ring and track down to the vss line on the axis side
        lassign [dict get $info span] y0 y1
        set ym [expr {0.5 * ($y0 + $y1)}]
        mos_tap $info 0 [expr {$ym - 0.9}] [expr {$ym + 0.9}]
        mos_tap $info 1 [expr {$ym - 0.9}] [expr {$ym + 0.9}]
        lassign [dict get $info outer] o0 - o2 -
        set xv [expr {$side < 0 ? $o2 - 0.6 : $o0 + 0.6}]
        lassign [dict get $info ring] - r1 - r3
        rect metal1 [expr {$xv - 0.4}] [expr {$r1 - 0.2}] [expr {$xv + 0.4}] $r3
        rect via1 [expr {$xv - 0.3}] [expr {$r1 - 0.14}] [expr {$xv + 0.3}] [expr {$r3 - 0.03}]
        rect metal2 [expr {$xv - 0.36}] [expr {[dict get $line_y vss] - 0.4}] [expr {$xv + 0.36}] [expr {$ym + 1.0}]
        if {$k == 0} {
            set track_from [expr {[lindex [dict get $info strips] 0] + $side * 0.2}]
        }
    }
    rect metal2 $track_from [expr {$ym - 1.0}] $xv [expr {$ym + 1.0}]
    to_channel $s1 [mx $side $x_gl] [list [expr {$cl_gate_y - 0.5}] [expr {$cl_gate_y + 0.5}]]

    # rd: low end down to the g line and out to the g channel, high end to the gl channel
    set xr [mx $side $x_rd]
    place rd_$half $rd_cell $xr [expr {$y_b - $e0}] $flip
    lassign [res_info rd_$half] pad_low pad_high
    set yl [dict get $line_y g]
    rect metal1 [expr {$xr - 0.15}] [expr {$yl - 0.4}] [expr {$xr + 0.15}] [expr {[lindex $pad_low 1] + 0.3}]
    rect via1 [expr {$xr - 0.13}] [expr {$yl - 0.3}] [expr {$xr + 0.13}] [expr {$yl + 0.3}]
    to_channel [expr {$xr - $side * 0.5}] [mx $side $x_g] [list [expr {$yl - 0.4}] [expr {$yl + 0.4}]]
    set yh [expr {0.5 * ([lindex $pad_high 1] + [lindex $pad_high 3])}]
    rect via1 [expr {$xr - 0.4}] [expr {$yh - 0.13}] [expr {$xr + 0.4}] [expr {$yh + 0.13}]
    to_channel [expr {$xr + $side * 0.5}] [mx $side $x_gl] [list [expr {$yh - 0.4}] [expr {$yh + 0.4}]]
    set gl_top [expr {max($cl_gate_y + 0.5, $yh + 0.4)}]
}

set y_caps [expr {$y_b + 1.0}]
set y $y_caps
foreach name $column {
    lassign [extent [shapes $cap_cell($name) mimcap]] c0 c1 c2x c3

    # the lower cx crossing passes above the gl channel
    if {$name eq "cx"} {
        set y [expr {max($y, $gl_top + 1.4 - 0.25 * ($c3 - $c1))}]
    }
    foreach side {-1 1} half {p n} {
        place ${name}_$half $cap_cell($name) [mx $side [expr {$x_tank - 0.5 * ($c0 + $c2x)}]] [expr {$y - $c1}] [expr {$side > 0}]
        set cap($name,$half) [mim_info ${name}_$half]
    }
    set cap_y($name) [expr {$y + 0.5 * ($c3 - $c1)}]
    set cap_l($name) [expr {$c3 - $c1}]
    set y [expr {$y + $c3 - $c1 + 5.0}]
}
set y_var [expr {$y - 1.5}]

foreach side {-1 1} half {p n} other {n p} {
    set out $side
    set in [expr {-$side}]
    set xt [mx $side $x_tank]
    set yc $cap_y(c2)
    set quarter [expr {$cap_l(c2) / 4.0}]
    set xp [mim_side $cap(c2,$half) top $out [expr {$yc + $quarter}]]
    to_channel $xp [mx $side $x_s] [list [expr {$yc + $quarter - 0.4}] [expr {$yc + $quarter + 0.4}]]
    set xp [mim_side $cap(c2,$half) bottom $out [expr {$yc - $quarter}]]
    set vss_tap($half) [list $xp [expr {$yc - $quarter}]]

    set xp [mim_side $cap(cf,$half) bottom $out $cap_y(cf)]
    to_channel $xp [mx $side $x_s] [list [expr {$cap_y(cf) - 0.4}] [expr {$cap_y(cf) + 0.4}]]
    set s_top($half) [expr {$cap_y(cf) + 0.4}]
    mim_trunk $cap(cf,$half) top $xt

    # cx: gate of the opposite half, across the axis; the two crossings sit at different heights
    set quarter [expr {$cap_l(cx) / 4.0}]
    set yg [expr {$half eq "p" ? $cap_y(cx) + $quarter : $cap_y(cx) - $quarter}]
    set xp [mim_side $cap(cx,$half) bottom $in $yg]
    to_channel $xp [mx [expr {-$side}] $x_g] [list [expr {$yg - 0.4}] [expr {$yg + 0.4}]]
    set g_top($other) [expr {$yg + 0.4}]
    mim_trunk $cap(cx,$half) top $xt

    if {$trim > 0} {
        set xp [mim_side $cap(trim,$half) bottom $out $cap_y(trim)]
        lappend vss_tap($half) $xp $cap_y(trim)
        mim_trunk $cap(trim,$half) top $xt
    }


    set xp [mim_side $cap(bank,$half) top $out $cap_y(bank)]
    rect metal2 $xp [expr {$cap_y(bank) - 0.4}] [mx $side [expr {$x_bank + 2.5}]] [expr {$cap_y(bank) + 0.4}]
    set bank_exit($half) [mim_up $cap(bank,$half) $in]
    mim_trunk $cap(bank,$half) bottom $xt

    set xp [mim_side $cap(couple,$half) top $out $cap_y(couple)]
    to_channel $xp [mx $side $x_s] [list [expr {$cap_y(couple) - 0.4}] [expr {$cap_y(couple) + 0.4}]]
    rect metal2 [mx $side $x_s] [expr {$cap_y(couple) - 0.4}] [mx $side [expr {$x_bank - 0.5}]] [expr {$cap_y(couple) + 0.4}]
    set trunk_top [mim_trunk $cap(couple,$half) bottom $xt]

    rect metal5 [expr {$xt - 1.5}] $tank_foot($half) [expr {$xt + 1.5}] $trunk_top
    set tank_label($half) [list $xt [expr {$trunk_top - 1.0}]]
}

# varactors above the column in stacked parts, vtune on every strip

set var_finger [expr {double($var_w) / $var_nf}]
if {$var_nf % $var_parts} {
    error "varactor of $var_nf fingers does not split into $var_parts parts"
}
set var_cell [generate nfet_01v8 w $var_finger l $var_l nf [expr {$var_nf / $var_parts}] viagb 100]
lassign [extent [shapes $var_cell psubdiff]] - v0 - v1
set vtune_ys {}
for {set k 0} {$k < $var_parts} {incr k} {
    set base [expr {$y_var + $k * ($v1 - $v0 + 2.6)}]
    set y_gate [expr {$base + $v1 - $v0 + 0.8}]
    foreach side {-1 1} half {p n} {
        place var_${half}_$k $var_cell [mx $side $x_tank] [expr {$base - $v0}] [expr {$side > 0}]
        set info [mos_info var_${half}_$k $var_finger]
        lassign [tracks [dict get $info span] 1] vtune_track
        lassign $vtune_track a b
        mos_tap $info 0 [expr {$a + 0.08}] [expr {$b - 0.08}]
        mos_tap $info 1 [expr {$a + 0.08}] [expr {$b - 0.08}]
        rect metal2 [lindex [dict get $info strips] 0] $a 0 $b
        lassign [mos_gate $info [expr {$y_gate + 0.5}]] s0 s1
        rect via1 $s0 [expr {$y_gate - 0.42}] $s1 [expr {$y_gate + 0.42}]
        to_channel $s1 [mx $side $x_s] [list [expr {$y_gate - 0.5}] [expr {$y_gate + 0.5}]]

        # ring to the outer vss vertical
        lassign [dict get $info ring] r0 r1 r2 r3
        set xr [mx $side [expr {$x_tank - 2.0}]]
        rect metal1 [expr {$xr - 0.4}] [expr {$r1 - 0.2}] [expr {$xr + 0.4}] $r3
        rect via1 [expr {$xr - 0.3}] [expr {$r1 - 0.14}] [expr {$xr + 0.3}] [expr {$r3 - 0.03}]
        rect metal2 [mx $side [expr {$x_vss - 0.5}]] [expr {$r1 - 0.2}] [expr {$xr - 0.36 * $side}] [expr {$r3 + 0.03}]
        rect via1 [mx $side [expr {$x_vss - 0.3}]] [expr {$r1 - 0.14}] [mx $side [expr {$x_vss + 0.3}]] [expr {$r3 - 0.03}]
    }
    lappend vtune_ys [expr {0.5 * ($a + $b)}]
    stack 2 3 -0.4 [expr {$a + 0.06}] 0.4 [expr {$b - 0.06}]
}
rect metal3 -0.4 [lindex $vtune_ys 0] 0.4 [lindex $vtune_ys end]
set vtune_y [lindex $vtune_ys 0]
set t1 [expr {$y_gate + 2.0}]

# bias resistors beside the sampling resistor, each joined to a line below it and to its
# net above; the tuning-network bias resistors hang from the level of their capacitor, so
# that the long metal1 down to the lines is on a supply and not on the varactor gate or plate
set res_cells {}
foreach {name device l low high} [list \
        gate_bottom $gate_width $gate_bottom_l vss var \
        plate_bottom 0p35 $plate_l vss plate \
        gate_top $gate_width $gate_top_l vdd_en var \
        plate_top 0p35 $plate_l band_b plate \
        rg $rg_width $rg_l gl vdd_en] {
    lappend res_cells $name [generate res_high_po_$device l $l guard 0] $low $high
}
set top_y [dict create plate $cap_y(bank) var $cap_y(couple) vdd_en $t1]
foreach side {-1 1} half {p n} {
    set k 0
    foreach {name cell low high} $res_cells {
        set pads [shapes $cell metal1]
        lassign [extent $pads] - e0 - e3
        set upper [extent [lmap r $pads {if {[lindex $r 1] > 0} {set r} else continue}]]
        set yh [dict get $top_y $high]
        set y [expr {$y_b - $e0}]
        if {$high in {var plate}} {
            set y [expr {max($y, $yh - 0.5 * ([lindex $upper 1] + [lindex $upper 3]))}]
        }
        set xc [mx $side [expr {$x_bank + 3.0 * $k}]]
        place ${name}_$half $cell $xc $y [expr {$side > 0}]
        lassign [res_info ${name}_$half] pad_low pad_high
        set yl [dict get $line_y $low]
        rect metal1 [expr {$xc - 0.15}] [expr {$yl - 0.4}] [expr {$xc + 0.15}] [expr {[lindex $pad_low 1] + 0.3}]
        rect via1 [expr {$xc - 0.13}] [expr {$yl - 0.3}] [expr {$xc + 0.13}] [expr {$yl + 0.3}]
        rect metal1 [expr {$xc - 0.15}] [expr {min($yh - 0.4, [lindex $pad_high 1] + 0.3)}] \
            [expr {$xc + 0.15}] [expr {max($yh + 0.4, [lindex $pad_high 3] - 0.3)}]
        rect via1 [expr {$xc - 0.13}] [expr {$yh - 0.3}] [expr {$xc + 0.13}] [expr {$yh + 0.3}]
        set res_x($name,$half) $xc
        incr k
    }

    # bottom lines: vss and vdd_en from the outer verticals, band_b on to the axis, gl to its channel
    foreach net {vss vdd_en band_b} from [list $x_vss $x_vdd [expr {$x_bank + 9.0}]] {
        set yl [dict get $line_y $net]
        rect metal2 [mx $side [expr {$from - 0.5}]] [expr {$yl - 0.4}] 0 [expr {$yl + 0.4}]
    }
    foreach net {vss vdd_en} from [list $x_vss $x_vdd] {
        set yl [dict get $line_y $net]
        rect via1 [mx $side [expr {$from - 0.3}]] [expr {$yl - 0.3}] [mx $side [expr {$from + 0.3}]] [expr {$yl + 0.3}]
    }
    set yl [dict get $line_y gl]
    to_channel [expr {$res_x(rg,$half) + $side * 0.5}] [mx $side $x_gl] [list [expr {$yl - 0.4}] [expr {$yl + 0.4}]]

    # vdd_en across the whole block
    rect metal2 [mx $side [expr {$x_vdd - 0.5}]] [expr {$t1 - 0.4}] 0 [expr {$t1 + 0.4}]
    rect via1 [mx $side [expr {$x_vdd - 0.3}]] [expr {$t1 - 0.3}] [mx $side [expr {$x_vdd + 0.3}]] [expr {$t1 + 0.3}]

    # outer verticals
    rect metal1 [mx $side [expr {$x_vss - 0.5}]] [lindex $rail 0] [mx $side [expr {$x_vss + 0.5}]] [expr {$t1 + 0.4}]
    rect metal1 [mx $side [expr {$x_vdd - 0.5}]] [expr {[dict get $line_y vdd_en] - 0.4}] \
        [mx $side [expr {$x_vdd + 0.5}]] [expr {$t1 + 0.4}]

    # capacitor vss taps out to the outer vertical
    foreach {xp yp} $vss_tap($half) {
        rect metal2 $xp [expr {$yp - 0.4}] [mx $side [expr {$x_vss - 0.5}]] [expr {$yp + 0.4}]
        rect via1 [mx $side [expr {$x_vss - 0.3}]] [expr {$yp - 0.3}] [mx $side [expr {$x_vss + 0.3}]] [expr {$yp + 0.3}]
    }
}

# bank switch on the axis, plates on its two tracks
set switch_cell [generate nfet_01v8 w [expr {double($switch_w) / $switch_nf}] l $switch_l nf $switch_nf viagb 100]
lassign [extent [shapes $switch_cell psubdiff]] - w0 - w1
place switch $switch_cell 0 [expr {$cap_y(bank) - 0.5 * ($w0 + $w1)}]
set info [mos_info switch [expr {double($switch_w) / $switch_nf}]]
lassign [tracks [dict get $info span] 2] plate_p_track plate_n_track
set band_y [expr {[lindex [dict get $info outer] 3] + 1.0}]
wire_row [list [list p $info]] [list $plate_p_track $plate_n_track] {p -} {- p} \
    [dict create p [list [expr {$band_y - 0.5}] [expr {$band_y + 0.5}]]]
set strips [dict get $info strips]
rect metal2 [expr {[lindex $strips 0] - 1.0}] [expr {$band_y - 0.5}] 0.4 [expr {$band_y + 0.5}]
set reach [expr {abs([lindex $strips 0]) + 1.5}]
foreach half {p n} track [list $plate_p_track $plate_n_track] side {-1 1} {
    lassign $track a b
    lassign $bank_exit($half) xe ye
    set xj [mx $side [expr {-$reach}]]
    rect metal2 $xe [expr {$ye - 0.4}] $xj [expr {$ye + 0.4}]
    stack 2 3 [expr {$xj - 0.4}] [expr {$ye - 0.4}] [expr {$xj + 0.4}] [expr {$ye + 0.4}]
    rect metal3 [expr {$xj - 0.4}] $a [expr {$xj + 0.4}] [expr {$ye + 0.4}]
    stack 2 3 [expr {$xj - 0.4}] [expr {$a + 0.06}] [expr {$xj + 0.4}] [expr {$b - 0.06}]
    rect metal2 $xj $a [mx $side [expr {abs([lindex $strips 0]) + 0.2}]] $b
}
lassign [dict get $info ring] r0 r1 r2 r3
set switch_ring [list $r1 $r3]

# band inverter on the axis, above the bottom lines
lassign [extent [shapes $up_cell nsubdiff]] - u0 - u1
set y_inv [expr {$y_b + 0.5 - $u0}]
place inv_down $down_cell -3.0 $y_inv
place inv_up $up_cell 3.0 $y_inv 1
set down [mos_info inv_down $inv_down_w]
set up [mos_info inv_up $inv_up_w]
set gate_y [expr {$y_inv + $u1 + 1.0}]
lassign [mos_gate $down $gate_y] d0 d1
lassign [mos_gate $up $gate_y] e0 e1
rect metal1 $d0 [expr {$gate_y - 0.6}] $e0 $gate_y
stack 1 3 -0.2 [expr {$gate_y - 0.5}] 0.2 [expr {$gate_y - 0.1}]
rect metal3 -0.2 [expr {$gate_y - 0.5}] 0.2 [expr {$band_y + 0.2}]
stack 2 3 -0.2 [expr {$band_y - 0.4}] 0.2 [expr {$band_y + 0.4}]

# inverter strips: drains joined on m2, each strip down to its line on m3
proc drop {x y0 line} {
    rect metal3 [expr {$x - 0.2}] [expr {$line - 0.4}] [expr {$x + 0.2}] [expr {$y0 + 0.2}]
    stack 2 3 [expr {$x - 0.2}] [expr {$line - 0.3}] [expr {$x + 0.2}] [expr {$line + 0.3}]
}
foreach info [list $down $up] source_line {vss vdd_en} direction {-1 1} {
    lassign [dict get $info strips] outer inner
    foreach x [list $outer $inner] {
        rect metal1 [expr {$x - 0.13}] [expr {$y_inv - 0.16}] [expr {$x + 0.13}] [expr {$y_inv + 0.16}]
        rect via1 [expr {$x - 0.13}] [expr {$y_inv - 0.13}] [expr {$x + 0.13}] [expr {$y_inv + 0.13}]
    }
    set xo [expr {$outer + $direction * 1.4}]
    rect metal2 [expr {$outer - $direction * 0.13}] [expr {$y_inv - 0.2}] [expr {$xo + $direction * 0.2}] [expr {$y_inv + 0.2}]
    stack 2 3 [expr {$xo - 0.2}] [expr {$y_inv - 0.2}] [expr {$xo + 0.2}] [expr {$y_inv + 0.2}]
    drop $xo $y_inv [dict get $line_y $source_line]

    # ring onto the same drop
    lassign [dict get $info ring] r0 r1 r2 r3
    rect metal1 [expr {$direction < 0 ? $xo - 0.3 : $r2 - 0.3}] [expr {$r1 - 0.5}] [expr {$direction < 0 ? $r0 + 0.3 : $xo + 0.3}] $r3
    stack 1 3 [expr {$xo - 0.2}] [expr {$r1 - 0.44}] [expr {$xo + 0.2}] [expr {$r3 - 0.03}]
}
lassign [dict get $down strips] - inner_down
lassign [dict get $up strips] - inner_up
rect metal2 [expr {$inner_down - 0.13}] [expr {$y_inv - 0.2}] [expr {$inner_up + 0.13}] [expr {$y_inv + 0.2}]
stack 2 3 0.6 [expr {$y_inv - 0.2}] 1.0 [expr {$y_inv + 0.2}]
drop 0.8 $y_inv [dict get $line_y band_b]

# switch ring out to the left vss vertical, under the bank
lassign $switch_ring r1 r3
rect metal1 -0.5 [expr {$r1 - 0.5}] 0.5 $r3
rect via1 -0.4 [expr {$r1 - 0.44}] 0.4 [expr {$r3 - 0.03}]
rect metal2 [expr {$x_vss - 0.5}] [expr {$r1 - 0.5}] 0.5 [expr {$r3 + 0.03}]
rect via1 [expr {$x_vss - 0.3}] [expr {$r1 - 0.44}] [expr {$x_vss + 0.3}] [expr {$r3 - 0.03}]

# channels
foreach side {-1 1} half {p n} {
    foreach {x y0 y1} [list \
            $x_s [expr {min($s_foot($half), [lindex $m1_tracks 0 0])}] $s_top($half) \
            $x_s [expr {$cap_y(couple) - 0.4}] [expr {$y_gate + 0.5}] \
            $x_g [lindex [dict get $g_tracks $half] 0] $g_top($half) \
            $x_gl [lindex $m3_tracks [expr {$half eq "p" ? 1 : 2}] 0] $gl_top \
            $x_t $t_foot($half) [lindex [lindex $m3_tracks 3] 1]] {
        rect metal3 [mx $side [expr {$x - 0.6}]] $y0 [mx $side [expr {$x + 0.6}]] $y1
    }
}

# ports and probed nets
tag vss metal1 $x_vss [expr {$t1 - 3.0}] 1
tag vdd_en metal1 $x_vdd [expr {$t1 - 3.0}] 1
tag vtune metal2 -1.5 $vtune_y 1
tag band metal2 -1.5 $band_y 1
foreach side {-1 1} half {p n} {
    tag tank_$half metal5 [mx $side $x_tank] [expr {$y_caps - 2.0}] 1
}
set vdd_x [expr {$x_vss - 3.0}]
rect metal1 [expr {$vdd_x - 0.5}] [expr {$t1 - 0.5}] [expr {$vdd_x + 0.5}] [expr {$t1 + 0.5}]
tag vdd metal1 $vdd_x $t1 1
foreach side {-1 1} half {p n} {
    dict set probe_at s_$half [list metal3 [mx $side $x_s] [expr {$s_top($half) - 1.0}]]
    dict set probe_at t_$half [list metal3 [mx $side $x_t] [expr {$t_foot($half) + 1.0}]]
    dict set probe_at g_$half [list metal3 [mx $side $x_g] [expr {$g_top($half) - 1.0}]]
    dict set probe_at gl_$half [list metal3 [mx $side $x_gl] [expr {$y_b + 1.0}]]
    dict set probe_at var_$half [list metal3 [mx $side $x_s] [expr {$cap_y(couple) + 2.0}]]
    dict set probe_at plate_$half [list metal2 [mx $side $x_t] $cap_y(bank)]
}
foreach net $probes {
    if {![dict exists $probe_at $net]} {
        error "probed net $net has no place in the layout"
    }
    tag $net {*}[dict get $probe_at $net]
}

# output
select top cell
port renumber
save tetlo_core
gds write tetlo_core.gds
quit -noprompt
