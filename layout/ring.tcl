# smitick ring: three lvt inverters on vreg, a seven-group MIM bank on every
# node and the band decoder, drawn with the PDK's device generators

# sizes, in um, as in spice/ring.spice
set inv_pfet_w 10
set inv_pfet_l 0.35
set inv_pfet_count 3
set inv_nfet_w 10
set inv_nfet_l 0.35
set inv_nfet_count 2

# bank groups 1 to 7: MIM sides, switch width
set mim_side {6.3 5.5 4.8 4.2 3.6 3.1 2.7}
set switch_w {3 3 3 3 3 3 3}
set switch_l 0.15
set holder_w 0.42
set holder_l 2

# dummy buffer input on n2 and n3
set dummy_mim_side 5
set dummy_pfet_w 0.84
set dummy_pfet_l 0.15
set dummy_nfet_w 0.42
set dummy_nfet_l 0.15
set dummy_res_w 0.35
set dummy_res_l 50

# decoder
set dec_nfet_w 1
set dec_nfet_l 0.15
set dec_pfet_w 1
set dec_pfet_l 0.35

# cell to draw: ring, or stage for one inverter with one bank unit
set part ring
if {[info exists env(RING_PART)]} {set part $env(RING_PART)}
set out_dir build/layout

# drawing helpers
proc g {v} {return "[expr {round($v * 200) / 200.0}]um"}

proc rect {layer x1 y1 x2 y2} {
    box values [g $x1] [g $y1] [g $x2] [g $y2]
    paint $layer
}

# one contact centred on (x, y), with its own metal surround
proc cut {kind x y} {
    set half [dict get {mcon 0.085 via1 0.13 via2 0.14 via3 0.16} $kind]
    box values [g [expr {$x - $half}]] [g [expr {$y - $half}]] \
        [g [expr {$x + $half}]] [g [expr {$y + $half}]]
    sky130::${kind}_draw
}

# contacts from metal a up to metal b (1 = m1 ... 4 = m4)
proc stack {x y a b} {
    for {set m $a} {$m < $b} {incr m} {
        cut via$m $x $y
        if {$m > $a} {
            rect metal$m [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        }
    }
}

proc label_at {name layer x y} {
    box values [g $x] [g $y] [g $x] [g $y]
    label $name FreeSans 0.3 0 0 0 c $layer
    port make
}

# Places a generator cell centred on (x, y) and returns its bounding box.
proc device {type name x y params {orient 0}} {
    global top
    set cell [magic::gencell_makecell sky130::$type {*}$params]
    load $top
    box values [g $x] [g $y] [g $x] [g $y]
    getcell $cell $orient child 0 0
    identify $name
    return [bbox]
}

proc bbox {} {
    units microns
    set b [box values]
    units default
    return $b
}

# Finger geometry of a generator MOS centred on (x, y): contact strip
# centres, strip top and bottom, gate pad centres above and below.
proc fingers {x y w l nf pad} {
    set leff $l
    if {$nf > 1 && $l < 0.185} {set leff 0.185}
    set pitch [expr {$leff + 0.29}]
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend strips [expr {$x + ($i - $nf / 2.0) * $pitch}]
    }
    set gates {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend gates [expr {$x + ($i + 0.5 - $nf / 2.0) * $pitch}]
    }
    dict create strips $strips gates $gates pitch $pitch \
        top [expr {$y + $w / 2.0}] bottom [expr {$y - $w / 2.0}] \
        padtop [expr {$y + $w / 2.0 + $pad}] padbottom [expr {$y - $w / 2.0 - $pad}]
}

# With the gate pads on one side only, the generator centres the cell, not
# the channel: the channel sits 0.155 (nfet) or 0.18 (pfet) off the pad side.
proc mos {type name x y w l nf gate pad shift args} {
    set params [mos_params $w $l $nf $gate {*}$args]
    set bbox [device $type $name $x $y $params]
    set yc [expr {$gate eq "top" ? $y - $shift : $y + $shift}]
    set f [fingers $x $yc $w $l $nf $pad]
    dict set f bbox $bbox
    return $f
}

proc nmos {type name x y w l nf gate args} {
    mos $type $name $x $y $w $l $nf $gate 0.275 0.155 {*}$args
}

proc pmos {type name x y w l nf gate args} {
    mos $type $name $x $y $w $l $nf $gate 0.32 0.18 {*}$args
}

# guard ring side centre: 0.265 inside the generator's well edge
proc ring_y {f side} {
    set bbox [dict get $f bbox]
    if {$side eq "bottom"} {
        return [expr {[lindex $bbox 1] + 0.265}]
    }
    return [expr {[lindex $bbox 3] - 0.265}]
}

# Joins the gate pads on one side with m1 across the device.
proc gate_bar {f side {extend 0}} {
    set strips [dict get $f strips]
    set y [dict get $f pad$side]
    rect metal1 [expr {[lindex $strips 0] - $extend}] [expr {$y - 0.115}] \
        [expr {[lindex $strips end] + $extend}] [expr {$y + 0.115}]
}

# Runs the chosen contact strips into the guard ring on one side with m1.
proc strips_to_ring {f which side} {
    set y [ring_y $f $side]
    foreach i $which {
        set x [lindex [dict get $f strips] $i]
        if {$side eq "bottom"} {
            rect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [dict get $f bottom]
        } else {
            rect metal1 [expr {$x - 0.115}] [dict get $f top] [expr {$x + 0.115}] $y
        }
    }
}

# via1 on the chosen strips at height y, joined by an m2 bar
proc strips_to_m2 {f which y} {
    set xs {}
    foreach i $which {
        set x [lindex [dict get $f strips] $i]
        cut via1 $x $y
        lappend xs $x
    }
    rect metal2 [expr {[lindex $xs 0] - 0.13}] [expr {$y - 0.18}] \
        [expr {[lindex $xs end] + 0.13}] [expr {$y + 0.18}]
}

# Places a cell so that its bounding box starts at bottom y, then returns the
# centre that was used.
proc centre_for_bottom {type x bottom params} {
    global top
    set cell [magic::gencell_makecell sky130::$type {*}$params]
    load $top
    box values 0 0 0 0
    getcell $cell child 0 0
    set below [lindex [bbox] 1]
    delete
    return [expr {$bottom - $below}]
}

proc mos_params {w l nf gate args} {
    list w $w l $l nf $nf topc [expr {$gate eq "top"}] \
        botc [expr {$gate eq "bottom"}] {*}$args
}

# One ring inverter with its nfet bottom edge at y0, centred on x. Returns
# the input plate, the output line and the rails' guard ring heights.
proc inverter {name x y0} {
    global inv_pfet_w inv_pfet_l inv_pfet_count inv_nfet_w inv_nfet_l inv_nfet_count
    set nparams [mos_params $inv_nfet_w $inv_nfet_l $inv_nfet_count top viagb 100]
    set yn [centre_for_bottom sky130_fd_pr__nfet_01v8_lvt $x $y0 $nparams]
    set n [nmos sky130_fd_pr__nfet_01v8_lvt ${name}n $x $yn $inv_nfet_w $inv_nfet_l $inv_nfet_count top viagb 100]
    set ntop [lindex [dict get $n bbox] 3]
    set pparams [mos_params $inv_pfet_w $inv_pfet_l $inv_pfet_count bottom viagt 100]
    set yp [centre_for_bottom sky130_fd_pr__pfet_01v8_lvt $x [expr {$ntop + 0.3}] $pparams]
    set p [pmos sky130_fd_pr__pfet_01v8_lvt ${name}p $x $yp $inv_pfet_w $inv_pfet_l $inv_pfet_count bottom viagt 100]

    # sources to the guard rings
    set even {}
    set odd {}
    for {set i 0} {$i <= $inv_nfet_count} {incr i} {
        if {$i % 2} {lappend odd $i} else {lappend even $i}
    }
    strips_to_ring $n $even bottom
    set peven {}
    set podd {}
    for {set i 0} {$i <= $inv_pfet_count} {incr i} {
        if {$i % 2} {lappend podd $i} else {lappend peven $i}
    }
    strips_to_ring $p $peven top

    # drains, m2 bars every 2.5 um, to an m2 output line on the right
    set right [expr {max([lindex [dict get $n bbox] 2], [lindex [dict get $p bbox] 2]) + 0.4}]
    set bars {}
    foreach f [list $n $p] which [list $odd $podd] {
        set count [expr {max(1, int(([dict get $f top] - [dict get $f bottom]) / 2.5))}]
        set span [expr {[dict get $f top] - [dict get $f bottom]}]
        for {set b 0} {$b < $count} {incr b} {
            set y [expr {[dict get $f bottom] + ($b + 0.5) * $span / $count}]
            strips_to_m2 $f $which $y
            rect metal2 [lindex [dict get $f strips] [lindex $which 0]] [expr {$y - 0.18}] \
                [expr {$right + 0.2}] [expr {$y + 0.18}]
            lappend bars $y
        }
    }
    set out_bottom [expr {[lindex $bars 0] - 0.18}]
    set out_top [expr {[lindex $bars end] + 0.18}]
    rect metal2 [expr {$right - 0.2}] $out_bottom [expr {$right + 0.2}] $out_top

    # gate plate between the two, reaching 1.2 um to the left for the input
    set left [expr {min([lindex [dict get $n bbox] 0], [lindex [dict get $p bbox] 0])}]
    set plate_bottom [expr {[dict get $n padtop] - 0.115}]
    set plate_top [expr {[dict get $p padbottom] + 0.115}]
    rect metal1 [expr {$left - 1.2}] $plate_bottom \
        [expr {[lindex [dict get $p strips] end] + 0.1}] $plate_top
    set in_y [expr {($plate_bottom + $plate_top) / 2.0}]
    cut via1 [expr {$left - 0.9}] $in_y

    dict create in_x [expr {$left - 0.9}] in_y $in_y out_x $right \
        out_bottom $out_bottom out_top $out_top \
        vss_y [ring_y $n bottom] vreg_y [ring_y $p top] \
        left [expr {$left - 1.2}] bottom $y0 top [lindex [dict get $p bbox] 3]
}

# One bank unit for group k at row bottom y0, spanning x0 to the spine at
# spine_x: switch and holder side by side, the MIM above them, its top plate
# on the spine.
proc unit {name k x0 y0 spine_x} {
    global mim_side switch_w switch_l holder_w holder_l
    set sw [lindex $switch_w [expr {$k - 1}]]
    set side [lindex $mim_side [expr {$k - 1}]]

    # switch on the left, holder to its right, gate pads level at gate_y
    set sparams [mos_params $sw $switch_l 1 top viagb 100]
    set ys [centre_for_bottom sky130_fd_pr__nfet_01v8 0 [expr {$y0 + 1.3}] $sparams]
    set xs [expr {$x0 + 1.2}]
    set s [nmos sky130_fd_pr__nfet_01v8 ${name}s $xs $ys $sw $switch_l 1 top viagb 100]
    set gate_y [dict get $s padtop]
    set yh [expr {$gate_y - $holder_w / 2.0 - 0.32 + 0.18}]
    set xh [expr {[lindex [dict get $s bbox] 2] + 0.4 + $holder_l / 2.0 + 0.98}]
    set h [pmos sky130_fd_pr__pfet_01v8_lvt ${name}h $xh $yh $holder_w $holder_l 1 top viagb 100]

    # sources down to the rails: vss at y0 + 0.3, vreg at y0 + 0.9
    strips_to_ring $s 0 bottom
    strips_to_ring $h 1 bottom
    set sx [expr {[lindex [dict get $s strips] 0]}]
    rect metal1 [expr {$sx - 0.18}] [expr {$y0 + 0.3}] [expr {$sx + 0.18}] [ring_y $s bottom]
    cut via1 $sx [expr {$y0 + 0.3}]
    set hx [expr {[lindex [dict get $h strips] 1]}]
    rect metal1 [expr {$hx - 0.18}] [expr {$y0 + 0.9}] [expr {$hx + 0.18}] [ring_y $h bottom]
    cut via1 $hx [expr {$y0 + 0.9}]

    # gates on the group's t line
    gate_bar $s top
    gate_bar $h top

    # bank node: the two drains, then up to the MIM's bottom plate
    set by [expr {([dict get $h top] + [dict get $h bottom]) / 2.0}]
    set dx [lindex [dict get $s strips] 1]
    set hdx [lindex [dict get $h strips] 0]
    cut via1 $dx $by
    cut via1 $hdx $by
    rect metal2 [expr {$dx - 0.13}] [expr {$by - 0.18}] [expr {$hdx + 0.13}] [expr {$by + 0.18}]
    set vx [expr {($dx + $hdx) / 2.0}]
    cut via2 $vx $by

    # MIM turned half a turn: bottom-plate contact on the left, top plate
    # joined to the spine on the right
    set half_x [expr {$side / 2.0 + 0.93}]
    set half_y [expr {$side / 2.0 + 0.2}]
    set mx [expr {$spine_x - 0.6 - $half_x}]
    set my [expr {$y0 + 0.2 + $half_y}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $side l $side]
    load [set ::top]
    box values [g $mx] [g $my] [g $mx] [g $my]
    getcell $cell 180 child 0 0
    identify ${name}c
    rect metal3 [expr {$vx - 0.2}] [expr {$my}] [expr {$vx + 0.2}] [expr {$by + 0.19}]
    rect metal3 [expr {$vx - 0.2}] [expr {$my - 0.2}] $mx [expr {$my + 0.2}]
    set plate_x [expr {$mx + 0.73}]
    rect metal4 $plate_x [expr {$my - 0.4}] [expr {$spine_x + 0.3}] [expr {$my + 0.4}]
    set top_y [expr {max($my + $half_y, [lindex [dict get $s bbox] 3], [lindex [dict get $h bbox] 3])}]
    dict create gate_y $gate_y vss_y [expr {$y0 + 0.3}] vreg_y [expr {$y0 + 0.9}] \
        top $top_y right [expr {max([lindex [dict get $h bbox] 2], $mx + $half_x)}] \
        bank_x $vx bank_y $by mim_y $my
}

# one inverter with one bank unit of group k on its output, wired as in the ring
proc draw_stage {k side} {
    global mim_side
    lset mim_side [expr {$k - 1}] $side
    set column 9
    set inv [inverter xi 2 2]
    set spine [dict get $inv out_x]
    set u [unit xu $k [expr {$spine - $column + 0.6}] [expr {[dict get $inv top] + 0.4}] $spine]

    # output up to m4 and along the spine
    set out_top [dict get $inv out_top]
    stack $spine [expr {$out_top - 0.2}] 2 4
    rect metal4 [expr {$spine - 0.3}] [expr {$out_top - 0.4}] [expr {$spine + 0.3}] [expr {[dict get $u mim_y] + 0.4}]

    # the next stage's input, one column to the right
    set in_y [dict get $inv in_y]
    rect metal2 [expr {$spine - 0.2}] [expr {$in_y - 0.18}] [expr {$spine + $column - 2.2}] [expr {$in_y + 0.18}]

    # rails and the t line
    set left [expr {min([dict get $inv left], $spine - $column + 0.6) - 2}]
    set right [expr {$spine + $column - 2}]
    foreach net {vss vreg} {
        set y [dict get $u ${net}_y]
        rect metal2 $left [expr {$y - 0.2}] $right [expr {$y + 0.2}]
        label_at $net metal2 [expr {$left + 0.3}] $y
    }
    rect metal1 $left [expr {[dict get $u gate_y] - 0.115}] $right [expr {[dict get $u gate_y] + 0.115}]
    label_at t$k metal1 [expr {$left + 0.3}] [dict get $u gate_y]

    # inverter rails: the guard ring lines, joined to the unit's rails by
    # m3 straps at the left
    set strap [expr {$left + 0.5}]
    foreach net {vss vreg} {
        set y [dict get $inv ${net}_y]
        rect metal1 [expr {$strap - 0.3}] [expr {$y - 0.115}] $right [expr {$y + 0.115}]
        stack $strap $y 1 3
        set rail [dict get $u ${net}_y]
        stack $strap $rail 2 3
        rect metal3 [expr {$strap - 0.2}] [expr {min($y, $rail)}] [expr {$strap + 0.2}] [expr {max($y, $rail)}]
        set strap [expr {$strap + 0.8}]
    }
    label_at in metal1 [expr {[dict get $inv in_x] - 0.1}] [expr {$in_y + 0.3}]
    label_at out metal4 $spine [expr {$out_top + 1}]
    label_at next metal2 [expr {$spine + $column - 2.4}] $in_y
    label_at bank metal3 [expr {[dict get $u bank_x]}] [expr {[dict get $u mim_y]}]
}

# draw and write
drc off
set top $part
file mkdir $out_dir
load $top
if {$part eq "stage"} {
    draw_stage 4 2.05
} else {
    draw_ring
}
select top cell
puts "bounding box [bbox]"
cd $out_dir
writeall force
gds write $top
quit -noprompt
