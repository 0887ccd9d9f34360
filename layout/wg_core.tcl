# wg_core layout

# Device sizes, as in the schematic: device, total w, l, fingers, parts
# A device of two parts is drawn as two halves placed ABBA with its twin.
set sizes {
    m1    {pfet_01v8      80    2     8  2}
    m1c   {pfet_01v8      40    0.5   4  1}
    min   {nfet_01v8_lvt  12    1     2  1}
    m2    {nfet_01v8      104   2     8  2}
    m2c   {nfet_01v8_lvt  65    1     10 2}
    mp2   {pfet_01v8_lvt  72    0.35  8  1}
    mn3   {nfet_01v8      30    0.5   3  1}
    m2r   {nfet_01v8      16    2     2  1}
    mcm   {nfet_01v8      24    0.5   3  1}
    invn  {nfet_01v8      0.84  0.15  1  1}
    invp  {pfet_01v8      1.68  0.15  1  1}
    swn   {nfet_01v8_lvt  0.84  0.15  1  1}
    swp   {pfet_01v8_lvt  1.68  0.35  1  1}
    nsw   {nfet_01v8_lvt  0.84  0.15  1  1}
    tgn8  {nfet_01v8_lvt  8     0.15  2  2}
    tgp8  {pfet_01v8_lvt  8     0.35  2  1}
    tgn4  {nfet_01v8_lvt  4     0.15  1  1}
    tgp4  {pfet_01v8_lvt  4     0.35  1  1}
    tgn2  {nfet_01v8_lvt  2     0.15  1  1}
    tgp2  {pfet_01v8_lvt  2     0.35  1  1}
}

# RD and RF: unit width and length (res_high_po), and units a side
set unit_w 2.85
set unit_l 6.48
set array_units {rf 11 rd 7}

# Trim segments and the fixed segment: schematic length, legs of the
# snake, gate width (none for the fixed segment)
set trims {
    4 {53.46  2  8}
    3 {107.47 4  4}
    2 {215.48 8  2}
    1 {431.5  16 2}
    0 {863.5  32 2}
    x {51.5   2  0}
}

# Magic extracts a snake as legs times leg, plus each turn, less both
# ends. The two constants (um) were fitted by extracting snakes of 2 to 32
# legs, and give each leg length from the schematic length.
set snake_turn 0.13
set snake_ends 4.16

# MIM capacitors: w l
set caps {
    cc   {8 8}
    cfb  {3.5 3.5}
    cn2g {5 5}
    cf1  {4.9 4.9}
    ch   {16.5 16.5}
    chd  {13 13}
    cf2  {3.4 3.4}
}

# Port order of the subcircuit
set ports {vdd vss ainp ainn outp outn vcm vbcm vbp vbpc vbn iref p1 p2
    c4 c3 c2 c1 c0 dp gp dn gn vctl cmg}

# Routing pitch (um), and the supply nets, whose tracks and spine
# columns are drawn wider and take two tracks
set pitch 0.8
set wide {vdd 1.2 vss 1.2}

# ---------------------------------------------------------------------

proc q {v} {
    return [format %.3f [expr {round($v * 200.0) / 200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    box [q [expr {min($x0, $x1)}]]um [q [expr {min($y0, $y1)}]]um \
        [q [expr {max($x0, $x1)}]]um [q [expr {max($y0, $y1)}]]um
    paint $layer
}

proc via1_at {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc via2_at {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.21}] [expr {$y - 0.2}] [expr {$x + 0.21}] [expr {$y + 0.2}]
}

proc via3_at {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal3 [expr {$x - 0.21}] [expr {$y - 0.2}] [expr {$x + 0.21}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Read the rectangles of one layer from a generated cell, in um
proc mag_rects {def layer} {
    set f [open $def.mag]
    set rects {}
    set on 0
    while {[gets $f line] >= 0} {
        if {[string match "<< * >>" $line]} {
            set on [expr {[lindex $line 1] eq $layer}]
        } elseif {$on && [lindex $line 0] eq "rect"} {
            lappend rects [lmap v [lrange $line 1 4] {expr {$v / 200.0}}]
        }
    }
    close $f
    return $rects
}

proc bounds {rects} {
    set b {1e9 1e9 -1e9 -1e9}
    foreach r $rects {
        lassign $r x0 y0 x1 y1
        lassign $b bx0 by0 bx1 by1
        set b [list [expr {min($x0, $bx0)}] [expr {min($y0, $by0)}] \
            [expr {max($x1, $bx1)}] [expr {max($y1, $by1)}]]
    }
    return $b
}

# Generate a device once, write it out, and return its cell name
set defs [dict create]
proc device_def {type args} {
    global defs
    set key [list $type {*}$args]
    if {[dict exists $defs $key]} {
        return [dict get $defs $key]
    }
    box 0um -500um 0um -500um
    magic::gencell sky130::sky130_fd_pr__$type scratch {*}$args
    select cell scratch
    set def [instance list celldef]
    delete
    writeall force $def
    dict set defs $key $def
    return $def
}

# Place a generated cell with its origin at (x, y), mirrored if sx is -1
proc place_def {def name x y {sx 1}} {
    box [q $x]um [q $y]um [q $x]um [q $y]um
    if {$sx < 0} {
        getcell $def h child 0 0 parent [q $x]um [q $y]um
    } else {
        getcell $def child 0 0 parent [q $x]um [q $y]um
    }
    identify $name
    select clear
}

# ---------------------------------------------------------------------
# Items of each kind: KIND_item describes one, KIND_extent gives its
# footprint about its origin, and KIND_draw places it and returns its
# terminals. A terminal is {net x y from}: a stub of met3 starts at (x, y),
# on met1 (via1 and via2 drawn there), met2 (via2) or met3.

# MOSFET with its tap ring, gate bar on the left, straps to the right
proc mos_item {name key nets} {
    global sizes
    lassign [dict get $sizes $key] type w l nf parts
    set nf [expr {$nf / $parts}]
    set wf [expr {double($w) / [lindex [dict get $sizes $key] 3]}]
    set def [device_def $type w $wf l $l nf $nf guard 1 viagt 100 botc 0]
    set diff [expr {[string match n* $type] ? "ndiffc" : "pdiffc"}]
    set tap [expr {[string match n* $type] ? "psubdiffcont" : "nsubdiffcont"}]
    set well [expr {[string match n* $type] ? "pwell" : "nwell"}]
    set strips [lsort -real -index 0 [mag_rects $def $diff]]
    set gates {}
    foreach r [mag_rects $def polycont] {
        if {[lindex $r 1] > [lindex $strips 0 3]} {lappend gates $r}
    }
    if {[llength $gates] != $nf} {
        error "$name: $nf fingers but [llength $gates] gate contacts on top"
    }
    set ring [bounds [mag_rects $def $tap]]
    set wellb [bounds [mag_rects $def $well]]
    set ringm1 {}
    set gtop [lindex [bounds $gates] 3]
    foreach r [mag_rects $def metal1] {
        if {[lindex $r 1] > $gtop} {lappend ringm1 $r}
    }
    set ringm1 [bounds $ringm1]
    return [list mos $name $def $nets $strips $gates $ring $wellb $ringm1]
}

# A device of several parts, placed side by side
proc mos_parts {name key nets} {
    global sizes
    set parts [lindex [dict get $sizes $key] 4]
    if {$parts == 1} {
        return [list [mos_item $name $key $nets]]
    }
    set items {}
    foreach part [lrange {a b c d} 0 [expr {$parts - 1}]] {
        lappend items [mos_item ${name}_$part $key $nets]
    }
    return $items
}

proc mos_draw {item ox oy sx} {
    lassign $item kind name def nets strips gates ring wellb ringm1
    lassign $nets nd ng ns nb
    place_def $def $name $ox $oy
    set terms {}
    lassign $ring rx0 ry0 rx1 ry1
    set xr [expr {$rx1 + 0.2}]

    # Strap heights on the source and drain strips
    lassign [lindex $strips 0] sx0 sy0 sx1 sy1
    set h [expr {$sy1 - $sy0}]
    if {$h >= 1.6} {
        set yd [expr {$oy + $sy1 - $h / 4.0}]
        set ys [expr {$oy + $sy0 + $h / 4.0}]
    } else {
        set yd [expr {$oy + $sy1 - 0.07}]
        set ys [expr {$yd - 0.6}]
    }
    set xs [expr {$ox + $sx * ($xr + 0.6)}]
    set xd [expr {$ox + $sx * ($xr + 1.4)}]
    set xb [expr {$ox + $sx * ($xr + 2.2)}]

    # Put the bulk stub of a trim gate between its source and drain stubs.
    # With the gate open, the segment's end couples to S through the stubs,
    # a slow path across RF that leaves a tail on the step at low codes.
    if {[string match gsg* $name]} {
        set xb [expr {$ox + $sx * ($xr + 1.4)}]
        set xd [expr {$ox + $sx * ($xr + 2.2)}]
    }

    # Source and drain: via1 on each strip, one met2 strap per net
    set i 0
    set first_s ""
    set first_d ""
    foreach s $strips {
        lassign $s x0 y0 x1 y1
        set xc [expr {$ox + $sx * ($x0 + $x1) / 2.0}]
        if {$i % 2 == 0} {set y $ys} else {set y $yd}
        if {$y - 0.13 < $oy + $y0} {
            rect metal1 [expr {$xc - 0.115}] $y [expr {$xc + 0.115}] [expr {$oy + $y0 + 0.1}]
        }
        via1_at $xc $y
        if {$i % 2 == 0 && $first_s eq ""} {set first_s $xc}
        if {$i % 2 == 1 && $first_d eq ""} {set first_d $xc}
        incr i
    }
    rect metal2 [expr {$first_s - $sx * 0.2}] [expr {$ys - 0.2}] [expr {$xs + $sx * 0.2}] [expr {$ys + 0.2}]
    rect metal2 [expr {$first_d - $sx * 0.2}] [expr {$yd - 0.2}] [expr {$xd + $sx * 0.2}] [expr {$yd + 0.2}]
    lappend terms [list $ns $xs $ys m2] [list $nd $xd $yd m2]

    # Gate: bar over the gate pads, out past the ring on the far side
    lassign [bounds $gates] gx0 gy0 gx1 gy1
    set gy [expr {$oy + ($gy0 + $gy1) / 2.0}]
    set xg [expr {$ox + $sx * ($rx0 - 0.7)}]
    rect metal1 [expr {$xg - $sx * 0.18}] [expr {$oy + $gy0 - 0.03}] [expr {$ox + $sx * ($gx1 + 0.012)}] [expr {$oy + $gy1 + 0.03}]
    lappend terms [list $ng $xg $gy m1]

    # Bulk: the ring's top metal out past the ring beside the straps
    lassign $ringm1 mx0 my0 mx1 my1
    set yb [expr {$oy + ($my0 + $my1) / 2.0}]
    rect metal1 [expr {$ox + $sx * $mx0}] [expr {$oy + $my0}] [expr {$xb + $sx * 0.18}] [expr {$oy + $my1}]
    lappend terms [list $nb $xb $yb m1]
    return $terms
}

proc mos_extent {item} {
    lassign $item kind name def nets strips gates ring wellb
    lassign $ring rx0 ry0 rx1 ry1
    lassign $wellb wx0 wy0 wx1 wy1
    return [list [expr {min($wx0, $rx0 - 1.1)}] $wy0 [expr {max($wx1, $rx1 + 2.8)}] $wy1]
}

# MOSFET in its own p-well over deep n-well, with an n-well ring to vdd
proc iso_item {name key nets ring_net} {
    set item [mos_item $name $key $nets]
    return [list iso $item $ring_net]
}

proc iso_box {item} {
    lassign $item kind mos
    lassign [mos_extent $mos] x0 y0 x1 y1
    lassign [lindex $mos 7] wx0 wy0 wx1 wy1
    return [list [expr {$wx0 - 1.6}] [expr {$wy0 - 1.6}] [expr {$wx1 + 1.6}] [expr {$wy1 + 1.6}]]
}

proc iso_draw {item ox oy sx} {
    lassign $item kind mos ring_net
    set terms [mos_draw $mos $ox $oy $sx]
    lassign [iso_box $item] x0 y0 x1 y1
    rect dnwell [expr {$ox + $sx * $x0}] [expr {$oy + $y0}] [expr {$ox + $sx * $x1}] [expr {$oy + $y1}]
    sky130::deep_nwell_draw

    # Metal on the top of the ring tap, tied to its net beside the straps
    set yc [expr {$oy + $y1 + 0.03}]
    set xa [expr {$ox + $sx * ($x0 + 0.27)}]
    set xz [expr {$ox + $sx * ($x1 - 0.27)}]
    rect viali $xa [expr {$yc - 0.085}] $xz [expr {$yc + 0.085}]
    lassign [lindex $mos 6] rx0 ry0 rx1 ry1
    set xt [expr {$ox + $sx * ($rx1 + 3.2)}]
    set far [expr {$sx > 0 ? max($xz + 0.06, $xt + 0.18) : min($xz - 0.06, $xt - 0.18)}]
    rect metal1 [expr {$xa - $sx * 0.06}] [expr {$yc - 0.115}] $far [expr {$yc + 0.13}]
    lappend terms [list $ring_net $xt $yc m1]
    return $terms
}

proc iso_extent {item} {
    lassign $item kind mos
    lassign [mos_extent $mos] x0 y0 x1 y1
    lassign [iso_box $item] bx0 by0 bx1 by1
    return [list [expr {min($x0, $bx0 - 3.2)}] [expr {$by0 - 4.6}] [expr {max($x1 + 0.8, $bx1 + 3.2)}] [expr {$by1 + 4.6}]]
}

# Resistor units side by side in one ring: nets {top bottom} per unit,
# and the nets that leave the row on stubs
proc res_item {name nx nets routed} {
    global unit_w unit_l
    set type res_high_po_[string map {. p} [format %.2f $unit_w]]
    set def [device_def $type w $unit_w l $unit_l nx $nx guard 1 viagt 100]
    set pads [mag_rects $def xpolycontact]
    set ring [bounds [mag_rects $def psubdiffcont]]
    set ringm1 {}
    set ptop [lindex [bounds $pads] 3]
    foreach r [mag_rects $def metal1] {
        if {[lindex $r 1] > $ptop} {lappend ringm1 $r}
    }
    set out {}
    foreach n [concat {*}$nets] {
        if {$n in $routed && $n ni $out} {lappend out $n}
    }
    return [list res $name $def $nets $pads $ring [bounds $ringm1] $out]
}

# Stubs sit at these offsets from a unit's centre, by row, so that the
# up stubs of one row and the down stubs of the next never share an x
set res_slots {lower {-1.05 -0.25} upper {0.55 1.35}}

proc res_draw {item ox oy sx slots bulk} {
    lassign $item kind name def nets pads ring ringm1 routed
    place_def $def $name $ox $oy
    set terms {}
    set cols {}
    foreach p $pads {
        lassign $p x0 y0 x1 y1
        dict lappend cols [q [expr {($x0 + $x1) / 2.0}]] $p
    }
    set heads {}
    set i 0
    foreach xc [lsort -real [dict keys $cols]] {
        set pp [lsort -real -index 1 [dict get $cols $xc]]
        lassign [lindex $nets $i] ntop nbot
        lassign $slots st sb
        set bot [lindex $pp 0]
        set top [lindex $pp 1]
        set yt [expr {$oy + ([lindex $top 1] + [lindex $top 3]) / 2.0}]
        set yb [expr {$oy + ([lindex $bot 1] + [lindex $bot 3]) / 2.0}]
        if {$ntop eq "vss" || $ntop in $routed} {
            lappend terms [list $ntop [expr {$ox + $xc + $st}] $yt m1]
        }
        if {$nbot eq "vss" || $nbot in $routed} {
            lappend terms [list $nbot [expr {$ox + $xc + $sb}] $yb m1]
        }
        lappend heads [list $ntop $top $nbot $bot]
        incr i
    }

    # Straps on met1 across the gap between neighbouring heads of a net
    foreach a [lrange $heads 0 end-1] b [lrange $heads 1 end] {
        foreach k {0 2} {
            set net [lindex $a $k]
            if {$net ne [lindex $b $k] || $net eq "vss"} continue
            set pa [lindex $a [expr {$k + 1}]]
            set pb [lindex $b [expr {$k + 1}]]
            rect metal1 [expr {$ox + [lindex $pa 2] - 0.1}] [expr {$oy + [lindex $pa 1] + 0.06}] \
                [expr {$ox + [lindex $pb 0] + 0.1}] [expr {$oy + [lindex $pa 3] - 0.06}]
        }
    }

    lassign $ringm1 mx0 my0 mx1 my1
    lassign $ring rx0 ry0 rx1 ry1
    set xb [expr {$ox + $rx1 + 0.8}]
    set yb [expr {$oy + ($my0 + $my1) / 2.0}]
    rect metal1 [expr {$ox + $mx0}] [expr {$oy + $my0}] [expr {$xb + 0.18}] [expr {$oy + $my1}]
    lappend terms [list $bulk $xb $yb m1]
    return $terms
}

proc res_extent {item} {
    lassign $item kind name def nets pads ring
    lassign $ring rx0 ry0 rx1 ry1
    return [list [expr {$rx0 - 0.6}] [expr {$ry0 - 0.6}] [expr {$rx1 + 1.6}] [expr {$ry1 + 0.6}]]
}

# Trim segment: one snake of 0.35 um legs, contacts at both ends
proc snake_item {name bit nets} {
    global trims snake_turn snake_ends
    lassign [dict get $trims $bit] length legs
    # Round the leg to 0.01 um, because the generator draws a leg off that
    # grid shorter or longer by up to a third of a micron.
    set leg [expr {($length + $snake_ends - ($legs - 1) * $snake_turn) / $legs}]
    set leg [format %.2f [expr {round($leg * 100.0) / 100.0}]]
    set def [device_def res_high_po_0p35 w 0.35 l $leg nx $legs snake 1 guard 1 viagt 100]
    set ends [lsort -real -index 0 [mag_rects $def xpolycontact]]
    set ring [bounds [mag_rects $def psubdiffcont]]
    set ringm1 {}
    foreach r [mag_rects $def metal1] {
        if {[lindex $r 1] > [lindex $ring 3] - 0.5} {lappend ringm1 $r}
    }
    return [list snake $name $def $nets $ends $ring [bounds $ringm1]]
}

proc snake_draw {item ox oy sx} {
    lassign $item kind name def nets ends ring ringm1
    lassign $nets na nb nbulk
    place_def $def $name $ox $oy $sx
    set terms {}
    foreach e $ends net [list $na $nb] {
        lassign $e x0 y0 x1 y1
        set xc [expr {$ox + $sx * ($x0 + $x1) / 2.0}]
        rect viali [expr {$xc - 0.095}] [expr {$oy + $y0 + 0.085}] [expr {$xc + 0.095}] [expr {$oy + $y1 - 0.09}]
        rect metal1 [expr {$xc - 0.18}] [expr {$oy + $y0 + 0.025}] [expr {$xc + 0.18}] [expr {$oy + $y1 - 0.03}]
        lappend terms [list $net $xc [expr {$oy + ($y0 + $y1) / 2.0}] m1]
    }
    lassign $ringm1 mx0 my0 mx1 my1
    lassign $ring rx0 ry0 rx1 ry1
    set xb [expr {$ox + $sx * ($rx1 + 0.8)}]
    set yb [expr {$oy + ($my0 + $my1) / 2.0}]
    rect metal1 [expr {$ox + $sx * $mx0}] [expr {$oy + $my0}] [expr {$xb + $sx * 0.18}] [expr {$oy + $my1}]
    lappend terms [list $nbulk $xb $yb m1]
    return $terms
}

proc snake_extent {item} {
    lassign $item kind name def nets ends ring
    lassign $ring rx0 ry0 rx1 ry1
    return [list [expr {$rx0 - 0.6}] [expr {$ry0 - 0.6}] [expr {$rx1 + 1.2}] [expr {$ry1 + 0.6}]]
}

# MIM capacitor: top plate on met4, taken out to met3 beside the plate
proc cap_item {name key nets dir} {
    global caps
    lassign [dict get $caps $key] w l
    set def [device_def cap_mim_m3_1 w $w l $l]
    set top [bounds [mag_rects $def mimcapcontact]]
    set bottom [bounds [mag_rects $def metal3]]
    return [list cap $name $def $nets $top $bottom $dir]
}

proc cap_draw {item ox oy sx} {
    lassign $item kind name def nets top bottom dir
    lassign $nets ntop nbot
    place_def $def $name $ox $oy $sx
    lassign $top tx0 ty0 tx1 ty1
    lassign $bottom bx0 by0 bx1 by1
    set xt [expr {$ox + $sx * ($tx0 + $tx1) / 2.0}]
    set xb [expr {$ox + $sx * ($bx0 + 0.5)}]
    # The bottom plate leaves through a collar of met3 as wide as the
    # plate, because other met3 must keep 1.34 um from the MIM layer.
    if {$dir eq "up"} {
        set yc [expr {$oy + $by1 + 1.6}]
        rect metal3 [expr {$ox + $sx * $bx0}] [expr {$oy + $by1 - 0.1}] [expr {$ox + $sx * $bx1}] $yc
        set yv [expr {$yc + 0.65}]
        rect metal4 [expr {$xt - 0.2}] [expr {$oy + $ty1 - 0.5}] [expr {$xt + 0.2}] [expr {$yv + 0.2}]
        set yb [expr {$yc - 0.3}]
    } else {
        set yc [expr {$oy + $by0 - 1.6}]
        rect metal3 [expr {$ox + $sx * $bx0}] $yc [expr {$ox + $sx * $bx1}] [expr {$oy + $by0 + 0.1}]
        set yv [expr {$yc - 0.65}]
        rect metal4 [expr {$xt - 0.2}] [expr {$yv - 0.2}] [expr {$xt + 0.2}] [expr {$oy + $ty0 + 0.5}]
        set yb [expr {$yc + 0.3}]
    }
    via3_at $xt $yv
    return [list [list $ntop $xt $yv m3] [list $nbot $xb $yb m3]]
}

proc cap_extent {item} {
    lassign $item kind name def nets top bottom
    lassign $bottom bx0 by0 bx1 by1
    return [list [expr {$bx0 - 0.6}] [expr {$by0 - 2.8}] [expr {$bx1 + 0.6}] [expr {$by1 + 2.8}]]
}

proc item_extent {item} {
    return [[lindex $item 0]_extent $item]
}

# ---------------------------------------------------------------------
# Netlist of the core, by rows from the bottom. Each row has a p half,
# placed from the centre to the left, and an n half, placed from the
# centre to the right, each listed from the centre outwards, or one item
# on the centre. Its stubs go up or down to the channel it shares with
# the next or previous row.

set rows {}

# Trim segments
set left {}
set right {}
foreach bit {4 3 2 1 0} {
    lappend left [snake_item rsg${bit}p $bit [list outp tsg${bit}p vss]]
    lappend right [snake_item rsg${bit}n $bit [list outn tsg${bit}n vss]]
}
lappend left [snake_item rfxp x {outp sp vss}]
lappend right [snake_item rfxn x {outn sn vss}]
lappend rows [list up $left $right]

# Trim gates and code inverters
set left {}
set right {}
foreach bit {4 3 2 1 0} {
    set g [lindex [dict get $trims $bit] 2]
    lappend left {*}[mos_parts gsg${bit}pn tgn$g [list tsg${bit}p c$bit sp vss]]
    lappend left [mos_item gsg${bit}pp tgp$g [list tsg${bit}p c${bit}b sp vdd]]
    lappend right {*}[mos_parts gsg${bit}nn tgn$g [list tsg${bit}n c$bit sn vss]]
    lappend right [mos_item gsg${bit}np tgp$g [list tsg${bit}n c${bit}b sn vdd]]
}
foreach bit {4 3 2} {
    lappend left [mos_item ivn$bit invn [list c${bit}b c$bit vss vss]]
    lappend left [mos_item ivp$bit invp [list c${bit}b c$bit vdd vdd]]
}
foreach bit {1 0} {
    lappend right [mos_item ivn$bit invn [list c${bit}b c$bit vss vss]]
    lappend right [mos_item ivp$bit invp [list c${bit}b c$bit vdd vdd]]
}
lappend rows [list down $left $right]

# RD and RF array. Each side takes one half of both rows, p on the left
# and n mirrored on the right, columns counted from the centre. RF holds
# the inner columns of the lower row and the outer ones of the upper row,
# RD the rest, so RF and RD of one side share a centroid as nearly as
# whole units allow. Each resistor is one run of units a row, joined head
# to head, with one jump between the rows. Each row has a dummy unit at
# both ends.
set nrf [dict get $array_units rf]
set nrd [dict get $array_units rd]
if {($nrf + $nrd) % 2} {error "RF and RD units must fill both rows of a half"}
set half [expr {($nrf + $nrd) / 2}]

# Choose the split with the closest centroids
set best ""
for {set a 1} {$a < $half} {incr a} {
    set b [expr {$half - ($nrf - $a)}]
    if {$b < 1 || $b >= $half} continue
    set xf 0.0
    set xd 0.0
    for {set c 0} {$c < $half} {incr c} {
        set xf [expr {$xf + ($c < $a) * $c + ($c >= $b) * $c}]
        set xd [expr {$xd + ($c >= $a) * $c + ($c < $b) * $c}]
    }
    set dx [expr {abs($xf / $nrf - $xd / $nrd)}]
    set dy [expr {abs(double($nrf - $a) / $nrf - double($b) / $nrd)}]
    if {$best eq "" || $dx + $dy < [lindex $best 2] + [lindex $best 3] - 1e-9} {
        set best [list $a $b $dx $dy]
    }
}
if {$best eq ""} {error "no split of $nrf RF and $nrd RD units over two rows"}
lassign $best a b dx dy
puts "wg_core: RF and RD centroids [format %.3f $dx] unit and [format %.3f $dy] row apart"

# Units of one side in chain order, from out to s through RF, then to
# rdx through RD, as {row column}
set path {}
for {set c 0} {$c < $a} {incr c} {lappend path [list lower $c]}
for {set c $b} {$c < $half} {incr c} {lappend path [list upper $c]}
for {set c [expr {$half - 1}]} {$c >= $a} {incr c -1} {lappend path [list lower $c]}
for {set c [expr {$b - 1}]} {$c >= 0} {incr c -1} {lappend path [list upper $c]}

# Set the head each run of units enters by. A jump's heads face the
# channel between the rows, an internal node's before an end node's.
set channel_side {lower top upper bot}
set runs {}
set start 0
for {set k 1} {$k <= [llength $path]} {incr k} {
    if {$k == [llength $path] || [lindex $path $k 0] ne [lindex $path $start 0]} {
        lappend runs [list $start [expr {$k - 1}]]
        set start $k
    }
}
proc flip {side} {return [expr {$side eq "top" ? "bot" : "top"}]}
proc chain_node {side k} {
    global nrf nrd
    if {$k == 0} {return out$side}
    if {$k < $nrf} {return rf$k$side}
    if {$k == $nrf} {return s$side}
    set k [expr {$k - $nrf}]
    if {$k < $nrd} {return rd$k$side}
    return rdx
}
set entry {}
foreach run $runs r [lrange $runs 1 end] {
    lassign $run k0 k1
    set row [lindex $path $k0 0]
    set face [dict get $channel_side $row]
    set len [expr {$k1 - $k0 + 1}]
    set in_jump [expr {$k0 > 0}]
    set out_jump [expr {$r ne ""}]
    set in_internal [expr {$k0 != $nrf}]
    if {$in_jump && $in_internal} {
        set side $face
    } elseif {$out_jump} {
        set side [expr {$len % 2 ? [flip $face] : $face}]
    } else {
        set side $face
    }
    for {set k $k0} {$k <= $k1} {incr k} {
        lappend entry $side
        set side [flip $side]
    }
}

# Nets of every unit, by row: a dummy, the p half from the outside in,
# the n half from the centre out, a dummy
set heads [dict create]
set row_nets [dict create]
foreach row {lower upper} {
    dict set row_nets $row [lrepeat [expr {2 * $half + 2}] {vss vss}]
}
foreach side {p n} {
    set k 0
    foreach unit $path e $entry {
        lassign $unit row c
        set i [expr {$side eq "p" ? $half - $c : $half + 1 + $c}]
        set n0 [chain_node $side $k]
        set n1 [chain_node $side [expr {$k + 1}]]
        set nets [expr {$e eq "top" ? [list $n0 $n1] : [list $n1 $n0]}]
        dict set row_nets $row [lreplace [dict get $row_nets $row] $i $i $nets]
        dict lappend heads $n0 [list $row $i $e]
        dict lappend heads $n1 [list $row $i [flip $e]]
        incr k
    }
}

# A node on two neighbouring heads of one row and side is strapped. The
# others, and the chain ends that other rows use, leave on stubs.
set routed {}
dict for {net list} $heads {
    lassign $list h0 h1
    if {![regexp {^(out|s)[pn]$} $net] && [llength $list] == 2 && [lindex $h0 0] eq [lindex $h1 0]
            && [lindex $h0 2] eq [lindex $h1 2]
            && abs([lindex $h0 1] - [lindex $h1 1]) == 1} continue
    lappend routed $net
}
puts "wg_core: array nets on stubs: $routed"
foreach row {lower upper} dir {up down} {
    set array [res_item r$row [expr {2 * $half + 2}] [dict get $row_nets $row] $routed]
    lappend rows [list $dir {} {} $row [list $array]]
}

# Tails, second-stage sinks, the I2 reference and the CM actuator
set left {}
set right {}
lappend left [mos_item m2n_a m2 {tn iref vss vss}]
lappend left [mos_item m2p_a m2 {tp iref vss vss}]
lappend right [mos_item m2n_b m2 {tn iref vss vss}]
lappend right [mos_item m2p_b m2 {tp iref vss vss}]
lappend left [mos_item m2cn_a m2c {sn vbn tn vss}]
lappend left [mos_item m2cp_a m2c {sp vbn tp vss}]
lappend right [mos_item m2cn_b m2c {sn vbn tn vss}]
lappend right [mos_item m2cp_b m2c {sp vbn tp vss}]
lappend left [mos_item mn3p mn3 {outp vbn vss vss}]
lappend right [mos_item mn3n mn3 {outn vbn vss vss}]
lappend left [mos_item m2r m2r {iref iref vss vss}]
lappend right [mos_item mcm mcm {iref cmg vss vss}]
lappend left [cap_item cn2g cn2g {iref vss} up]
lappend rows [list up $left $right]

# Followers in their own wells, CF and the Miller capacitors
set left [list [iso_item minp min {dp ainp sp sp} vdd] [cap_item cfp cfb {outp sp} up] [cap_item ccp cc {dp outp} up]]
set right [list [iso_item minn min {dn ainn sn sn} vdd] [cap_item cfn cfb {outn sn} up] [cap_item ccn cc {dn outn} up]]
lappend rows [list up $left $right]

# I1 sources and cascodes, second stages
set left {}
set right {}
lappend left [mos_item m1n_a m1 {dcn vbp vdd vdd}]
lappend left [mos_item m1p_a m1 {dcp vbp vdd vdd}]
lappend right [mos_item m1n_b m1 {dcn vbp vdd vdd}]
lappend right [mos_item m1p_b m1 {dcp vbp vdd vdd}]
lappend left [mos_item m1cp m1c {dp vbpc dcp vdd}]
lappend right [mos_item m1cn m1c {dn vbpc dcn vdd}]
lappend left [mos_item mp2p mp2 {outp gp vdd vdd}]
lappend right [mos_item mp2n mp2 {outn gn vdd vdd}]
lappend rows [list down $left $right]

# Common-mode feedback: switches and phase inverters below, the
# capacitors and control-side switches above, on one channel
set left {}
set right {}
set left2 {}
set right2 {}
foreach set {a b} sen {p1 p2} ref {p2 p1} {
    foreach side {p n} {
        set t t$side$set
        set b b$side$set
        set half [expr {$side eq "p" ? "left" : "right"}]
        lappend $half [mos_item so$side${set}n swn [list out$side $sen $t vss]]
        lappend $half [mos_item so$side${set}p swp [list out$side ${sen}b $t vdd]]
        lappend $half [mos_item sv$side${set}n swn [list vcm $ref $t vss]]
        lappend $half [mos_item sv$side${set}p swp [list vcm ${ref}b $t vdd]]
        lappend ${half}2 [mos_item sc$side$set nsw [list $b $sen vctl vss]]
        lappend ${half}2 [cap_item c$side$set cf2 [list $t $b] down]
        lappend ${half}2 [mos_item sb$side$set nsw [list $b $ref vbcm vss]]
    }
}
lappend left [mos_item ivp1n invn {p1b p1 vss vss}]
lappend left [mos_item ivp1p invp {p1b p1 vdd vdd}]
lappend right [mos_item ivp2n invn {p2b p2 vss vss}]
lappend right [mos_item ivp2p invp {p2b p2 vdd vdd}]
lappend rows [list up $left $right]
lappend left2 [cap_item cf1p cf1 {outp vctl} down]
lappend right2 [cap_item cf1n cf1 {outn vctl} down]
lappend left2 [cap_item ch ch {vctl vss} down]
lappend right2 [cap_item chd chd {vctl vdd} down]
lappend rows [list down $left2 $right2]

# ---------------------------------------------------------------------
# Placement and routing

set gap 1.0
set row_gap 2.0
set spare_tracks 3

proc slots {net} {
    global wide
    return [expr {[dict exists $wide [lindex [split $net @] 0]] ? 2 : 1}]
}

proc net_width {net} {
    global wide
    set net [lindex [split $net @] 0]
    return [expr {[dict exists $wide $net] ? [dict get $wide $net] : 0.42}]
}

# Nets of each channel: a channel lies above every row whose stubs go up,
# and the next row's stubs go down into the same channel
set channel_of {}
set ch -1
set prev ""
foreach r $rows {
    set dir [lindex $r 0]
    if {$dir eq "up" || $prev ne "up"} {
        incr ch
    }
    lappend channel_of $ch
    set prev $dir
}
set channels [expr {$ch + 1}]

proc item_nets {item} {
    switch [lindex $item 0] {
        mos {return [lindex $item 3]}
        iso {return [concat [lindex $item 1 3] [lindex $item 2]]}
        res {return [concat [lindex $item 7] vss]}
        snake {return [lindex $item 3]}
        cap {return [lindex $item 3]}
    }
}

set chnets [dict create]
set halves [dict create]
for {set c 0} {$c < $channels} {incr c} {dict set chnets $c {}}
foreach r $rows c $channel_of {
    foreach items [lrange $r 1 2] half {left right} {
        foreach item $items {
            foreach n [item_nets $item] {dict set halves $c,$n,$half 1}
        }
    }
    foreach item [lindex $r 4] {
        foreach n [item_nets $item] {dict set halves $c,$n,centre 1}
    }
    foreach item [concat [lindex $r 1] [lindex $r 2] [lindex $r 4]] {
        foreach n [item_nets $item] {
            if {[lsearch -exact [dict get $chnets $c] $n] < 0} {
                dict lappend chnets $c $n
            }
        }
    }
}

# The n-side twin of a p-side net
proc partner {net} {
    if {$net in {vbp vbn vbpc vbcm}} {return ""}
    if {[regexp {^([tb])p([ab])$} $net -> a b]} {return ${a}n$b}
    if {[regexp {^(.*)p$} $net -> a]} {return ${a}n}
    return ""
}

# Tracks a channel needs: twins that stay in their own halves share one
proc only {c net half} {
    global halves
    foreach h {left right centre} {
        if {[dict exists $halves $c,$net,$h] != ($h eq $half)} {return 0}
    }
    return 1
}

proc room {c} {
    global chnets spare_tracks
    set shared {}
    foreach n [dict get $chnets $c] {
        set m [partner $n]
        if {$m ne "" && [only $c $n left] && [only $c $m right]} {lappend shared $m}
    }
    set room $spare_tracks
    foreach n [dict get $chnets $c] {
        if {$n ni $shared} {incr room [slots $n]}
    }
    return $room
}

# Halves of each row start this far either side of the centre
set centre_gap 1.0

cellname rename (UNNAMED) wg_core
edit

# Rows and channels from the bottom up
set y 2.0
set terms_of [dict create]
set channel_y [dict create]
set channel_room [dict create]
set xmin 0
set xmax 0
set keepout {}
set placed {}
foreach r $rows c $channel_of {
    lassign $r dir left right slot centre
    set bottom 1e9
    set top -1e9
    foreach item [concat $left $right $centre] {
        lassign [item_extent $item] x0 y0 x1 y1
        set bottom [expr {min($bottom, $y0)}]
        set top [expr {max($top, $y1)}]
    }
    set oy [expr {$y - $bottom}]
    set terms {}
    foreach item $centre {
        lassign [item_extent $item] x0 y0 x1 y1
        set ox [expr {-($x0 + $x1) / 2.0}]
        lappend placed [list $item $ox 1]
        set xmin [expr {min($xmin, $ox + $x0)}]
        set xmax [expr {max($xmax, $ox + $x1)}]
    }
    set x [expr {-$centre_gap}]
    foreach item $left {
        lassign [item_extent $item] x0 y0 x1 y1
        set ox [expr {$x + $x0}]
        lappend placed [list $item $ox -1]
        set x [expr {$ox - $x1 - $gap}]
    }
    set xmin [expr {min($xmin, $x)}]
    set x $centre_gap
    foreach item $right {
        lassign [item_extent $item] x0 y0 x1 y1
        set ox [expr {$x - $x0}]
        lappend placed [list $item $ox 1]
        set x [expr {$ox + $x1 + $gap}]
    }
    set xmax [expr {max($xmax, $x)}]
    foreach p $placed {
        lassign $p item ox sx
        if {[lindex $item 0] eq "cap"} {
            lassign [item_extent $item] x0 y0 x1 y1
            set kx0 [expr {min($ox + $sx * $x0, $ox + $sx * $x1)}]
            set kx1 [expr {max($ox + $sx * $x0, $ox + $sx * $x1)}]
            lappend keepout [list $kx0 [expr {$oy + $y0}] $kx1 [expr {$oy + $y1}]]
        }
        switch [lindex $item 0] {
            res {set t [res_draw $item $ox $oy $sx [dict get $res_slots $slot] vss]}
            default {set t [[lindex $item 0]_draw $item $ox $oy $sx]}
        }
        lappend terms {*}$t
    }
    set placed {}
    puts "wg_core: row of [llength [concat $left $right $centre]] items at y [q $oy]"
    dict lappend terms_of $c {*}[lmap t $terms {list {*}$t $dir}]
    set y [expr {$oy + $top}]
    if {$dir eq "up"} {
        dict set channel_y $c [expr {$y + 0.8}]
        set room [room $c]
        dict set channel_room $c $room
        set y [expr {$y + 0.8 + $room * $pitch + 0.6}]
    } else {
        set y [expr {$y + $row_gap}]
    }
}
set top_y $y

# Order the tracks of each channel. A p-side net wholly left of the
# centre shares its track with its n-side twin wholly right of it, so
# the two halves are wired alike. Where a stub from below and a stub
# from above come within a pitch of each other, the lower row's track
# must be the lower one, so that the two stubs never overlap. Where no
# order does that, a track is split into one for the stubs from below
# and one for the stubs from above, joined on the spine.
set track_y [dict create]
set split [dict create]
set unit_of [dict create]
set side [dict create]
dict for {c terms} $terms_of {
    set nets [dict get $chnets $c]
    set xs [dict create]
    foreach t $terms {dict lappend xs [lindex $t 0] [lindex $t 1]}
    set units {}
    foreach n $nets {
        if {[dict exists $unit_of $c,$n]} continue
        set m [partner $n]
        if {$m ne "" && [dict exists $xs $m]
                && [tcl::mathfunc::max {*}[dict get $xs $n]] < 0
                && [tcl::mathfunc::min {*}[dict get $xs $m]] > 0} {
            set u "$n|$m"
            dict set unit_of $c,$m $u
            dict set side $n -1
            dict set side $m 1
        } else {
            set u $n
        }
        dict set unit_of $c,$n $u
        lappend units $u
    }

    set below [dict create]
    set dirs [dict create]
    foreach u $units {dict set below $u {}}
    foreach t $terms {
        lassign $t nu xu yu fu du
        set uu [dict get $unit_of $c,$nu]
        dict set dirs $uu,$du 1
        if {$du ne "up"} continue
        foreach d $terms {
            lassign $d nd xd yd fd dd
            set ud [dict get $unit_of $c,$nd]
            if {$dd ne "down" || $ud eq $uu} continue
            if {abs($xu - $xd) < $pitch} {
                dict lappend below $ud $uu
            }
        }
    }
    set order {}
    set left $units
    while {[llength $left] > 0} {
        set next ""
        foreach u $left {
            set ready 1
            foreach m [dict get $below $u] {
                if {[lsearch -exact $order $m] < 0} {set ready 0; break}
            }
            if {$ready} {set next $u; break}
        }
        if {$next eq ""} {
            foreach u $left {
                if {[dict exists $dirs $u,up] && [dict exists $dirs $u,down]} {
                    set next $u
                    break
                }
            }
            if {$next eq ""} {
                error "channel $c: no track order keeps every stub apart"
            }
            set whole $next
            dict set split $c,$whole 1
            puts "wg_core: channel $c splits $whole"
            dict set below $whole@down [dict get $below $whole]
            lappend left $whole@down
            set next $whole@up
            set left [lsearch -all -inline -not -exact $left $whole]
            foreach u [dict keys $below] {
                dict set below $u [lmap m [dict get $below $u] {
                    expr {$m eq $whole ? $next : $m}
                }]
            }
        } else {
            set left [lsearch -all -inline -not -exact $left $next]
        }
        lappend order $next
    }
    set i 0
    foreach u $order {
        set k [slots $u]
        dict set track_y $c,$u [expr {[dict get $channel_y $c] + ($i + ($k - 1) / 2.0) * $pitch}]
        incr i $k
    }
    if {$i > [dict get $channel_room $c]} {
        error "channel $c: more tracks than its room"
    }
}

proc track {c net dir} {
    global split track_y unit_of
    set u [dict get $unit_of $c,$net]
    if {[dict exists $split $c,$u]} {
        return [dict get $track_y $c,$u@$dir]
    }
    return [dict get $track_y $c,$u]
}

# Stubs and tracks
set label_at [dict create]
set stubs {}
set tracks_of [dict create]
dict for {c terms} $terms_of {
    set xs [dict create]
    foreach t $terms {
        lassign $t net x y from dir
        set ty [track $c $net $dir]
        if {$from eq "m1"} {
            via1_at $x $y
        }
        if {$from ne "m3"} {
            via2_at $x $y
        }
        rect metal3 [expr {$x - 0.21}] [expr {min($y, $ty) - 0.2}] [expr {$x + 0.21}] [expr {max($y, $ty) + 0.2}]

        # Skip a via that would sit too near another of its net on the
        # track, since the stubs are joined on met3 below
        set near 0
        if {[dict exists $xs [list $net $ty]]} {
            foreach xv [dict get $xs [list $net $ty]] {
                if {abs($xv - $x) < 0.48} {set near 1}
            }
        }
        if {!$near} {via2_at $x $ty}
        lappend stubs [list $x [expr {min($y, $ty)}] [expr {max($y, $ty)}]]
        dict lappend xs [list $net $ty] $x
    }

    # Join stubs of one net that land on their track closer than a pitch
    dict for {key list} $xs {
        lassign $key net ty
        set list [lsort -real $list]
        foreach a [lrange $list 0 end-1] b [lrange $list 1 end] {
            if {$b - $a < $pitch} {
                rect metal3 [expr {$a - 0.21}] [expr {$ty - 0.2}] [expr {$b + 0.21}] [expr {$ty + 0.2}]
            }
        }
        dict lappend tracks_of $net [list $ty [tcl::mathfunc::min {*}$list] [tcl::mathfunc::max {*}$list]]
    }
}

# Spine: one met4 column for each net with tracks in more than one place,
# as near the centre as it can go. A column keeps clear of the MIM
# capacitors and of the other columns, and where it drops to one of its
# tracks no stub may pass.
set spine_pitch 1.0
set columns {}
set spine_nets {}
dict for {net list} $tracks_of {
    if {[llength $list] > 1} {lappend spine_nets $net}
}
proc column_free {x y0 y1 tys} {
    global columns keepout stubs spine_pitch pitch
    upvar 1 width width
    foreach col $columns {
        lassign $col cx cy0 cy1 cw
        if {abs($cx - $x) < $spine_pitch + ($cw + $width) / 2.0 - 0.42 && $cy0 < $y1 + 1.0 && $y0 < $cy1 + 1.0} {return 0}
    }
    foreach k $keepout {
        lassign $k kx0 ky0 kx1 ky1
        if {$x > $kx0 - 0.6 - $width / 2.0 && $x < $kx1 + 0.6 + $width / 2.0 && $ky0 < $y1 + 0.5 && $y0 < $ky1 + 0.5} {return 0}
    }
    foreach ty $tys {
        foreach st $stubs {
            lassign $st sx sy0 sy1
            if {abs($sx - $x) < 0.6 + $width / 2.0 && $ty > $sy0 - 0.6 && $ty < $sy1 + 0.6} {return 0}
        }
    }
    return 1
}
# Draw one column and extend the net's tracks to it
proc column {net x} {
    global columns tracks_of
    set tys [lmap t [dict get $tracks_of $net] {lindex $t 0}]
    set y0 [tcl::mathfunc::min {*}$tys]
    set y1 [tcl::mathfunc::max {*}$tys]
    set width [net_width $net]
    lappend columns [list $x $y0 $y1 $width]
    set hw [expr {$width / 2.0}]
    rect metal4 [expr {$x - $hw}] [expr {$y0 - 0.2}] [expr {$x + $hw}] [expr {$y1 + 0.2}]
    foreach ty $tys {
        via2_at $x $ty
        via3_at $x $ty
        rect metal3 [expr {$x - 0.21}] [expr {$ty - 0.3}] [expr {$x + 0.21}] [expr {$ty + 0.3}]
    }
    set list {}
    foreach t [dict get $tracks_of $net] {
        lassign $t ty tx0 tx1
        lappend list [list $ty [expr {min($tx0, $x)}] [expr {max($tx1, $x)}]]
    }
    dict set tracks_of $net $list
}

proc fits {net x} {
    global tracks_of
    set tys [lmap t [dict get $tracks_of $net] {lindex $t 0}]
    set width [net_width $net]
    return [column_free $x [tcl::mathfunc::min {*}$tys] [tcl::mathfunc::max {*}$tys] $tys]
}

# Twins that share tracks take columns mirrored about the centre, the
# p side on the left; other nets take the free place nearest the centre.
set done {}
foreach net $spine_nets {
    if {$net in $done} continue
    set twin [partner $net]
    if {[dict exists $side $net] && $twin in $spine_nets && [dict exists $side $twin]} {
        set found ""
        for {set x 0.6} {$x < 100} {set x [expr {$x + 0.5}]} {
            if {[fits $net -$x]} {
                set saved $columns
                lappend columns [list -$x -1e9 1e9 [net_width $net]]
                set ok [fits $twin $x]
                set columns $saved
                if {$ok} {set found $x; break}
            }
        }
        if {$found eq ""} {error "no room on the spine for $net and $twin"}
        column $net -$found
        column $twin $found
        lappend done $net $twin
        continue
    }
    set found ""
    for {set k 0} {$k < 400} {incr k} {
        set x [expr {($k % 2 ? 1 : -1) * (($k + 1) / 2) * 0.5}]
        if {[dict exists $side $net] && ($x * [dict get $side $net] < 0.6)} continue
        if {[fits $net $x]} {set found $x; break}
    }
    if {$found eq ""} {error "no room on the spine for $net"}
    column $net $found
    lappend done $net
}
puts "wg_core: [llength $spine_nets] nets on the spine"

# Tracks from end to end
dict for {net list} $tracks_of {
    foreach t $list {
        lassign $t ty x0 x1
        set hw [expr {[net_width $net] > 0.42 ? [net_width $net] / 2.0 : 0.2}]
        rect metal2 [expr {$x0 - 0.2}] [expr {$ty - $hw}] [expr {$x1 + 0.2}] [expr {$ty + $hw}]
        if {![dict exists $label_at $net]} {
            dict set label_at $net [list [expr {($x0 + $x1) / 2.0}] $ty]
        }
    }
}

# Port labels on each port's first track
set i 1
foreach n $ports {
    lassign [dict get $label_at $n] x y
    box [q [expr {$x - 0.2}]]um [q [expr {$y - 0.2}]]um [q [expr {$x + 0.2}]]um [q [expr {$y + 0.2}]]um
    label $n FreeSans 0.3 0 0 0 c metal2
    port make $i
    incr i
}

# Write the layout
select top cell
puts "wg_core: [q [expr {$xmax - $xmin}]] x [q $top_y] um"
save wg_core
writeall force
gds write wg_core.gds
quit -noprompt
