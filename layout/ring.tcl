# smitick ring, drawn with the PDK's Magic device generators

# sizes in um, as spice/ring.spice has them
set inv_pfet_w 8
set inv_pfet_l 0.35
set inv_pfet_count 3
set inv_nfet_w 8
set inv_nfet_l 0.35
set inv_nfet_count 2

# wider ring devices are drawn as equal fingers of at most this width
set finger_max 10

# bank groups 1 to 7
set mim_side {10.62 9.45 8.44 7.55 6.79 6.24 6.06}
set switch_w {7.73 6.14 4.91 3.95 3.21 2.72 2.57}
set switch_l 0.15
set holder_w 0.42
set holder_l 2

# buffer input copy on n2 and n3
set dummy_mim_side 5
set dummy_pfet_w 0.84
set dummy_pfet_l 0.15
set dummy_nfet_w 0.42
set dummy_nfet_l 0.15
set dummy_res_w 0.35
set dummy_res_l 50

# decoder
set dec_nfet_w 0.42
set dec_nfet_l 0.15
set dec_pfet_w 0.84
set dec_pfet_l 0.35

# RING_PART=stage draws one inverter with one bank unit instead
set part ring
if {[info exists env(RING_PART)]} {set part $env(RING_PART)}
set out_dir build/layout

# geometry helpers, in um
proc g {v} {return "[expr {round($v * 200) / 200.0}]um"}

proc rect {layer x1 y1 x2 y2} {
    box values [g [expr {min($x1, $x2)}]] [g [expr {min($y1, $y2)}]] \
        [g [expr {max($x1, $x2)}]] [g [expr {max($y1, $y2)}]]
    paint $layer
}

# a wire of width w from (x1, y1) to (x2, y2), horizontal or vertical
proc wire {layer w x1 y1 x2 y2} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
        [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

proc cut {kind x y} {
    set half [dict get {via1 0.13 via2 0.14 via3 0.16} $kind]
    box values [g [expr {$x - $half}]] [g [expr {$y - $half}]] \
        [g [expr {$x + $half}]] [g [expr {$y + $half}]]
    sky130::${kind}_draw
}

# vias from metal a up to metal b, with pads large enough on the metals between
proc stack {x y a b} {
    for {set m $a} {$m < $b} {incr m} {
        cut via$m $x $y
        if {$m > $a} {
            rect metal$m [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        }
    }
}

proc pin {name layer x y} {
    box values [g $x] [g $y] [g $x] [g $y]
    label $name FreeSans 0.3 0 0 0 c $layer
    port make
}

proc bbox {} {
    units microns
    set b [box values]
    units default
    return $b
}

# generator cells
proc place {type name x y params {orient 0}} {
    global top
    set cell [magic::gencell_makecell sky130::$type {*}$params]
    load $top
    box values [g $x] [g $y] [g $x] [g $y]
    getcell $cell $orient child 0 0
    identify $name
    return [bbox]
}

# the cell's bounding box about its origin, from a placement that is removed
proc extent {type params} {
    global top
    set cell [magic::gencell_makecell sky130::$type {*}$params]
    load $top
    box values 0 0 0 0
    getcell $cell child 0 0
    set b [bbox]
    delete
    return $b
}

proc mos_params {w l gate args} {
    list w $w l $l nf 1 topc [expr {$gate eq "top"}] botc [expr {$gate eq "bottom"}] {*}$args
}

# A MOS with its gate pads on one side, placed by the bottom of its cell.
# The generator centres the cell, so the channel sits 0.155 (nfet) or 0.18
# (pfet) away from the pad side. Returns the contact strips, channel edges,
# pad height and cell box.
proc mos {type name x bottom w l nf gate args} {
    # below l = 0.26 the generator alternates the pads of neighbouring fingers
    if {$nf > 1 && $l < 0.26} {
        error "$name: $nf fingers of l = $l would get gate pads on both sides; draw them one finger each"
    }
    set params [list w $w l $l nf $nf topc [expr {$gate eq "top"}] \
        botc [expr {$gate eq "bottom"}] {*}$args]
    set y [expr {$bottom - [lindex [extent $type $params] 1]}]
    set cellbox [place $type $name $x $y $params]
    if {[string match *nfet* $type]} {
        set shift 0.155
        set pad 0.275
    } else {
        set shift 0.18
        set pad 0.32
    }
    set yc [expr {$gate eq "top" ? $y - $shift : $y + $shift}]
    set leff $l
    if {$nf > 1 && $l < 0.185} {set leff 0.185}
    set pitch [expr {$leff + 0.29}]
    set strips {}
    set gates {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend strips [expr {$x + ($i - $nf / 2.0) * $pitch}]
        if {$i < $nf} {lappend gates [expr {$x + ($i + 0.5 - $nf / 2.0) * $pitch}]}
    }
    set half [expr {$w / 2.0}]
    dict create strips $strips gates $gates box $cellbox \
        top [expr {$yc + $half}] bottom [expr {$yc - $half}] \
        pad [expr {$gate eq "top" ? $yc + $half + $pad : $yc - $half - $pad}] \
        ring_bottom [expr {[lindex $cellbox 1] + 0.265}] \
        ring_top [expr {[lindex $cellbox 3] - 0.265}] \
        ring_left [expr {[lindex $cellbox 0] + 0.265}]
}

proc left_of {f} {lindex [dict get $f box] 0}
proc right_of {f} {lindex [dict get $f box] 2}
proc top_of {f} {lindex [dict get $f box] 3}
proc strip {f i} {lindex [dict get $f strips] $i}

# contact strips into the guard ring's metal side
proc strips_to_ring {f which side} {
    foreach i $which {
        set x [strip $f $i]
        if {$side eq "bottom"} {
            rect metal1 [expr {$x - 0.115}] [dict get $f ring_bottom] [expr {$x + 0.115}] [dict get $f bottom]
        } else {
            rect metal1 [expr {$x - 0.115}] [dict get $f top] [expr {$x + 0.115}] [dict get $f ring_top]
        }
    }
}

proc gate_bar {f} {
    set y [dict get $f pad]
    rect metal1 [expr {[strip $f 0] + 0.1}] [expr {$y - 0.115}] [expr {[strip $f end] - 0.1}] [expr {$y + 0.115}]
}

# finger width and count of the inverter's nfet or pfet
proc fingers {kind} {
    global finger_max inv_${kind}_w inv_${kind}_count
    set w [set inv_${kind}_w]
    set split [expr {int(ceil($w / double($finger_max) - 1e-9))}]
    list [expr {double($w) / $split}] [expr {[set inv_${kind}_count] * $split}]
}

# Ring inverter, nfet below pfet, bottom edge at y0 and output line at
# out_x. Sources run into the guard rings, drains onto m2 bars, and the
# gate pads of both devices meet in one m1 plate between them.
proc inverter {name out_x y0} {
    global inv_pfet_l inv_nfet_l
    lassign [fingers nfet] nfet_w nfet_count
    lassign [fingers pfet] pfet_w pfet_count
    set pfet_half [expr {[lindex [extent sky130_fd_pr__pfet_01v8_lvt \
        [list w $pfet_w l $inv_pfet_l nf $pfet_count topc 0 botc 1 viagt 100]] 2]}]
    set x [expr {$out_x - 0.4 - $pfet_half}]
    set n [mos sky130_fd_pr__nfet_01v8_lvt ${name}n $x $y0 $nfet_w $inv_nfet_l $nfet_count top viagb 100]
    set p [mos sky130_fd_pr__pfet_01v8_lvt ${name}p $x [expr {[top_of $n] + 0.3}] \
        $pfet_w $inv_pfet_l $pfet_count bottom viagt 100]

    set bars {}
    set rail_x {}
    foreach f [list $n $p] count [list $nfet_count $pfet_count] side {bottom top} {
        set sources {}
        set drains {}
        for {set i 0} {$i <= $count} {incr i} {
            if {$i % 2} {lappend drains $i} else {lappend sources $i}
        }
        strips_to_ring $f $sources $side
        lappend rail_x [lmap i $sources {strip $f $i}]

        # drain bars every 2.5 um or so
        set span [expr {[dict get $f top] - [dict get $f bottom]}]
        set number [expr {max(1, int($span / 2.5))}]
        for {set b 0} {$b < $number} {incr b} {
            set y [expr {[dict get $f bottom] + ($b + 0.5) * $span / $number}]
            foreach i $drains {cut via1 [strip $f $i] $y}
            wire metal2 0.36 [strip $f [lindex $drains 0]] $y $out_x $y
            lappend bars $y
        }
    }
    set bars [lsort -real $bars]
    set out_bottom [expr {[lindex $bars 0] - 0.18}]
    set out_top [expr {[lindex $bars end] + 0.18}]
    rect metal2 [expr {$out_x - 0.2}] $out_bottom [expr {$out_x + 0.2}] $out_top

    # gate plate, reaching 1.2 um past the left edge for the input via
    set left [expr {min([left_of $n], [left_of $p]) - 1.2}]
    set plate_bottom [expr {[dict get $n pad] - 0.115}]
    set plate_top [expr {[dict get $p pad] + 0.115}]
    rect metal1 $left $plate_bottom [expr {[strip $p end] + 0.1}] $plate_top
    set in_y [expr {($plate_bottom + $plate_top) / 2.0}]
    cut via1 [expr {$left + 0.3}] $in_y

    dict create in_x [expr {$left + 0.3}] in_y $in_y left $left \
        out_bottom $out_bottom out_top $out_top \
        vss_y [dict get $n ring_bottom] vreg_y [dict get $p ring_top] top [top_of $p] \
        vss_x [lindex $rail_x 0] vreg_x [lindex $rail_x 1]
}

# Bank unit of group k in the row at y0, from x0 to the spine at spine_x:
# switch and holder side by side with their gate pads on the row's t line,
# the MIM over them turned half a turn (bottom-plate contact to the left),
# its top plate on the spine. Rails: vss at y0 + 0.3, vreg at y0 + 0.9.
proc bank_unit {name k x0 y0 spine_x} {
    global mim_side switch_w switch_l holder_w holder_l
    set sw [lindex $switch_w [expr {$k - 1}]]
    set side [lindex $mim_side [expr {$k - 1}]]

    set sparams [mos_params $sw $switch_l top viagb 100]
    set sx [expr {$x0 + 0.3 - [lindex [extent sky130_fd_pr__nfet_01v8 $sparams] 0]}]
    set s [mos sky130_fd_pr__nfet_01v8 ${name}s $sx [expr {$y0 + 1.3}] $sw $switch_l 1 top viagb 100]
    set gate_y [dict get $s pad]

    # holder level with the switch at the pads
    set hparams [mos_params $holder_w $holder_l top viagb 100]
    set hextent [extent sky130_fd_pr__pfet_01v8_lvt $hparams]
    set hx [expr {[right_of $s] + 0.4 - [lindex $hextent 0]}]
    set hbottom [expr {$gate_y - 0.32 - $holder_w / 2.0 + 0.18 + [lindex $hextent 1]}]
    set h [mos sky130_fd_pr__pfet_01v8_lvt ${name}h $hx $hbottom $holder_w $holder_l 1 top viagb 100]

    strips_to_ring $s 0 bottom
    strips_to_ring $h 1 bottom
    foreach f [list $s $h] i {0 1} rail [list [expr {$y0 + 0.3}] [expr {$y0 + 0.9}]] {
        set x [strip $f $i]
        rect metal1 [expr {$x - 0.18}] $rail [expr {$x + 0.18}] [expr {[dict get $f ring_bottom] + 0.1}]
        cut via1 $x $rail
    }
    gate_bar $s
    gate_bar $h

    # bank node: both drains, then up to the bottom plate
    set by [expr {([dict get $h top] + [dict get $h bottom]) / 2.0}]
    set sd [strip $s 1]
    set hd [strip $h 0]
    cut via1 $sd $by
    cut via1 $hd $by
    wire metal2 0.36 $sd $by $hd $by
    # via2 on the switch drain, clear of the MIM's capm
    set vx $sd
    cut via2 $vx $by

    set half_x [expr {$side / 2.0 + 0.93}]
    set half_y [expr {$side / 2.0 + 0.2}]
    set mx [expr {$spine_x - 0.6 - $half_x}]
    set my [expr {$y0 + 0.2 + $half_y}]
    place sky130_fd_pr__cap_mim_m3_1 ${name}c $mx $my [list w $side l $side] 180
    rect metal3 [expr {$vx - 0.2}] [expr {min($by, $my) - 0.2}] $mx [expr {max($by, $my) + 0.2}]
    rect metal4 [expr {$mx + 0.73}] [expr {$my - 0.4}] [expr {$spine_x + 0.3}] [expr {$my + 0.4}]

    # the next row's m3 stays 1.34 um from this capm (Magic's capm.11)
    dict create gate_y $gate_y mim_y $my bank_x $vx \
        top [expr {max($my + $half_y + 0.7, [top_of $s], [top_of $h])}]
}

# Buffer input copy: restorer nfet and pfet with their gates on one m1 bar
# (the dummy node), the coupling MIM's bottom plate on it and its top plate
# on the spine. Returns where the dummy node can be picked up on m2.
proc dummy_unit {name x0 y0 spine_x} {
    global dummy_mim_side dummy_pfet_w dummy_pfet_l dummy_nfet_w dummy_nfet_l
    set nparams [mos_params $dummy_nfet_w $dummy_nfet_l top viagb 100]
    set nx [expr {$x0 + 0.3 - [lindex [extent sky130_fd_pr__nfet_01v8 $nparams] 0]}]
    set n [mos sky130_fd_pr__nfet_01v8 ${name}n $nx [expr {$y0 + 1.3}] $dummy_nfet_w $dummy_nfet_l 1 top viagb 100]
    set gate_y [dict get $n pad]
    set pparams [mos_params $dummy_pfet_w $dummy_pfet_l top viagb 100]
    set pextent [extent sky130_fd_pr__pfet_01v8 $pparams]
    set px [expr {[right_of $n] + 0.4 - [lindex $pextent 0]}]
    set pbottom [expr {$gate_y - 0.32 - $dummy_pfet_w / 2.0 + 0.18 + [lindex $pextent 1]}]
    set p [mos sky130_fd_pr__pfet_01v8 ${name}p $px $pbottom $dummy_pfet_w $dummy_pfet_l 1 top viagb 100]

    strips_to_ring $n {0 1} bottom
    strips_to_ring $p {0 1} bottom
    foreach f [list $n $p] rail [list [expr {$y0 + 0.3}] [expr {$y0 + 0.9}]] {
        set x [strip $f 0]
        rect metal1 [expr {$x - 0.18}] $rail [expr {$x + 0.18}] [expr {[dict get $f ring_bottom] + 0.1}]
        cut via1 $x $rail
    }

    # the dummy node: one bar over both gates
    rect metal1 [expr {[strip $n 0] + 0.1}] [expr {$gate_y - 0.115}] [expr {[strip $p end] - 0.1}] [expr {$gate_y + 0.115}]
    set vx [expr {[strip $n 0] + 0.1}]
    stack $vx $gate_y 1 3

    set side $dummy_mim_side
    set half_x [expr {$side / 2.0 + 0.93}]
    set half_y [expr {$side / 2.0 + 0.2}]
    set mx [expr {$spine_x - 0.6 - $half_x}]
    set my [expr {$y0 + 0.2 + $half_y}]
    place sky130_fd_pr__cap_mim_m3_1 ${name}c $mx $my [list w $side l $side] 180
    rect metal3 [expr {$vx - 0.25}] [expr {min($gate_y, $my) - 0.25}] $mx [expr {max($gate_y, $my) + 0.25}]
    rect metal4 [expr {$mx + 0.73}] [expr {$my - 0.4}] [expr {$spine_x + 0.3}] [expr {$my + 0.4}]

    dict create node_x $vx node_y $gate_y mim_y $my \
        top [expr {max($my + $half_y + 0.7, [top_of $n], [top_of $p])}]
}

# Decoder gate in the row at y0: nf=1 devices side by side with their gate
# pads below, each listed as {n|p gate left right ?w?}. The inputs run on m2
# tracks under the devices, every other net on an m2 track above them
# (vss lowest, vreg highest), each strip rising to its own net's track.
set input_tracks {band0 band1 band2}

proc decoder_gate {name x0 y0 devices} {
    global input_tracks
    set input_y [expr {$y0 + 1.6}]
    set bottom [expr {$input_y + 0.6 * [llength $input_tracks] + 0.1}]

    set x $x0
    set last ""
    set placed {}
    set index 0
    foreach device $devices {
        lassign [decoder_device $device] kind gate left right type w l
        # an nwell edge needs room from the nfets; cells of one kind abut
        if {$last ne "" && $last ne $kind} {set x [expr {$x + 0.4}]}
        set params [mos_params $w $l bottom viagl 100]
        set ext [extent $type $params]
        set cx [expr {$x - [lindex $ext 0]}]
        set f [mos $type ${name}_$index $cx $bottom $w $l 1 bottom viagl 100]
        lappend placed [list $kind $gate $left $right $f]
        set x [right_of $f]
        set last $kind
        incr index
    }

    # nets above: vss, nfet-side nets, t, pfet-side nets, vreg
    set nets {vss}
    foreach item $placed {
        lassign $item kind gate left right
        foreach net [list $left $right] {
            if {$kind eq "n" && [lsearch $nets $net] < 0 && $net ne "vreg" && ![string match t* $net]} {lappend nets $net}
        }
    }
    set out [lindex [lsearch -inline -all -glob [concat {*}[lmap item $placed {lrange $item 2 3}]] t*] 0]
    lappend nets $out
    foreach item $placed {
        lassign $item kind gate left right
        foreach net [list $left $right] {
            if {$kind eq "p" && [lsearch $nets $net] < 0 && $net ne "vreg"} {lappend nets $net}
        }
    }
    lappend nets vreg
    set device_top [tcl::mathfunc::max {*}[lmap item $placed {top_of [lindex $item 4]}]]
    set track_y [dict create]
    set y [expr {$device_top + 0.45}]
    foreach net $nets {
        dict set track_y $net $y
        set y [expr {$y + 0.6}]
    }

    # strips and ring sides up to their tracks, gate pads down to the inputs
    set reach [dict create]
    foreach item $placed {
        lassign $item kind gate left right f
        foreach net [list $left $right] i {0 1} {
            set sx [strip $f $i]
            set ty [dict get $track_y $net]
            rect metal1 [expr {$sx - 0.115}] [dict get $f top] [expr {$sx + 0.115}] $ty
            cut via1 $sx $ty
            dict lappend reach $net $sx
        }
        set body [expr {$kind eq "n" ? "vss" : "vreg"}]
        set rx [dict get $f ring_left]
        set ty [dict get $track_y $body]
        rect metal1 [expr {$rx - 0.18}] [expr {[dict get $f ring_top] - 0.3}] [expr {$rx + 0.18}] $ty
        cut via1 $rx $ty
        dict lappend reach $body $rx

        set gx [lindex [dict get $f gates] 0]
        set iy [expr {$input_y + 0.6 * [lsearch $input_tracks $gate]}]
        rect metal1 [expr {$gx - 0.115}] $iy [expr {$gx + 0.115}] [dict get $f pad]
        cut via1 $gx $iy
        dict lappend reach $gate $gx
    }

    # internal tracks span their vias; the others run out to the left edge
    set right_edge [expr {$x + 0.3}]
    dict for {net xs} $reach {
        set xs [lsort -real $xs]
        if {[string match band* $net]} {
            set y [expr {$input_y + 0.6 * [lsearch $input_tracks $net]}]
            wire metal2 0.3 $x0 $y [lindex $xs end] $y
        } elseif {$net eq "vss" || $net eq "vreg"} {
            set y [dict get $track_y $net]
            wire metal2 0.3 $x0 $y [lindex $xs end] $y
        } elseif {$net eq $out} {
            set y [dict get $track_y $net]
            wire metal2 0.3 [lindex $xs 0] $y $right_edge $y
        } else {
            set y [dict get $track_y $net]
            wire metal2 0.3 [lindex $xs 0] $y [lindex $xs end] $y
        }
    }
    dict create out_y [dict get $track_y $out] right $right_edge \
        inputs [lsort [lsearch -all -inline -glob [dict keys $reach] band*]] \
        vss_y [dict get $track_y vss] vreg_y [dict get $track_y vreg] \
        input_y $input_y top [expr {[dict get $track_y vreg] + 0.35}]
}

# kind, nets, generator and size of one decoder entry
proc decoder_device {device} {
    global dec_nfet_w dec_nfet_l dec_pfet_w dec_pfet_l
    lassign $device kind gate left right w
    if {$kind eq "n"} {
        if {$w eq ""} {set w $dec_nfet_w}
        return [list $kind $gate $left $right sky130_fd_pr__nfet_01v8_lvt $w $dec_nfet_l]
    }
    if {$w eq ""} {set w $dec_pfet_w}
    list $kind $gate $left $right sky130_fd_pr__pfet_01v8_lvt $w $dec_pfet_l
}

# t1 .. t7 as spice/ring.spice builds them
set decoder {
    1 {{n band0 t1 vss} {n band1 vss t1} {n band2 t1 vss}
       {p band0 vreg d1p0} {p band1 d1p0 d1p1} {p band2 d1p1 t1}}
    2 {{n band1 t2 vss} {n band2 vss t2}
       {p band1 vreg d2p0} {p band2 d2p0 t2}}
    3 {{n band2 t3 vss} {n band1 t3 d3n} {n band0 d3n vss}
       {p band2 vreg d3p} {p band1 d3p t3} {p band0 t3 d3p}}
    4 {{n band2 t4 vss} {p band2 vreg t4}}
    5 {{n band2 t5 d5n} {n band1 d5n vss} {n band0 vss d5n}
       {p band2 t5 vreg} {p band1 vreg d5p} {p band0 d5p t5}}
    6 {{n band2 t6 d6n} {n band1 d6n vss}
       {p band2 t6 vreg} {p band1 vreg t6}}
    7 {{n band2 t7 d7n0} {n band1 d7n0 d7n1} {n band0 d7n1 vss}
       {p band2 t7 vreg} {p band1 vreg t7} {p band0 t7 vreg}}
}

# column width: the widest of the bank units, their MIMs and the inverter
proc column_width {} {
    global mim_side switch_w switch_l holder_w holder_l dummy_mim_side inv_pfet_l
    set widest 0
    foreach k {1 2 3 4 5 6 7} {
        set sw [lindex $switch_w [expr {$k - 1}]]
        set sbox [extent sky130_fd_pr__nfet_01v8 [mos_params $sw $switch_l top viagb 100]]
        set hbox [extent sky130_fd_pr__pfet_01v8_lvt [mos_params $holder_w $holder_l top viagb 100]]
        set devices [expr {0.3 + [lindex $sbox 2] - [lindex $sbox 0] + 0.4 + [lindex $hbox 2] - [lindex $hbox 0] + 1.2}]
        set widest [expr {max($widest, $devices, [lindex $mim_side [expr {$k - 1}]] + 3.56)}]
    }
    set widest [expr {max($widest, $dummy_mim_side + 3.56)}]
    lassign [fingers pfet] pfet_w pfet_count
    set pbox [extent sky130_fd_pr__pfet_01v8_lvt [list w $pfet_w l $inv_pfet_l nf $pfet_count topc 0 botc 1 viagt 100]]
    expr {max($widest, [lindex $pbox 2] - [lindex $pbox 0] + 2.6)}
}

# the block
proc draw_ring {} {
    global decoder input_tracks dummy_res_w dummy_res_l

    set column [column_width]

    # vertical lines on m3 at the left: vss, vreg (2 um wide, for the ring's
    # current), band0, band1, band2
    set line_x [dict create vss 1.25 vreg 3.75 band0 5.5 band1 6.3 band2 7.1]
    set decoder_x 7.9

    # decoder width from its widest gate, drawn later row by row
    set decoder_w 0
    dict for {k devices} $decoder {
        set w 0
        set last ""
        foreach device $devices {
            lassign [decoder_device $device] kind gate left right type dw dl
            set b [extent $type [mos_params $dw $dl bottom viagl 100]]
            set w [expr {$w + [lindex $b 2] - [lindex $b 0]}]
            if {$last ne "" && $last ne [lindex $device 0]} {set w [expr {$w + 0.4}]}
            set last [lindex $device 0]
        }
        set decoder_w [expr {max($decoder_w, $w + 0.3)}]
    }
    set jog_x [expr {$decoder_x + $decoder_w + 0.6}]
    set feedback_x [expr {$jog_x + 0.9}]
    set first [expr {$feedback_x + 0.9}]
    set spines {}
    set columns {}
    foreach i {0 1 2} {
        set cx [expr {$first + $i * $column}]
        lappend columns $cx
        lappend spines [expr {$cx + $column - 0.5}]
    }
    set right_end [expr {[lindex $columns 2] + $column + 6}]
    set t_end [expr {[lindex $columns 2] + $column}]

    # inverters: n3 to out, out to n2, n2 to n3
    set feedback_y 0.6
    set inverters {}
    foreach i {0 1 2} {
        lappend inverters [inverter xi$i [lindex $spines $i] 1.5]
    }
    foreach i {1 2} {
        set inv [lindex $inverters $i]
        wire metal2 0.36 [lindex $spines [expr {$i - 1}]] [dict get $inv in_y] [dict get $inv in_x] [dict get $inv in_y]
    }
    set inv0 [lindex $inverters 0]
    set inv2 [lindex $inverters 2]
    set last_spine [lindex $spines 2]
    set drop_y [expr {[dict get $inv2 out_bottom] + 0.2}]
    cut via2 $last_spine $drop_y
    wire metal3 0.4 $last_spine $drop_y $last_spine $feedback_y
    wire metal3 0.4 $feedback_x $feedback_y $last_spine $feedback_y
    wire metal3 0.4 $feedback_x $feedback_y $feedback_x [dict get $inv0 in_y]
    cut via2 $feedback_x [dict get $inv0 in_y]
    wire metal2 0.36 $feedback_x [dict get $inv0 in_y] [dict get $inv0 in_x] [dict get $inv0 in_y]

    # inverter rails: 1 um of m2 over the guard rings, a via1 where each
    # source strip meets its ring, three via2s onto the strap
    foreach net {vss vreg} {
        set y [dict get $inv0 ${net}_y]
        set x [dict get $line_x $net]
        wire metal2 1.0 [expr {$x - 0.5}] $y $t_end $y
        foreach inv $inverters {
            foreach sx [dict get $inv ${net}_x] {cut via1 $sx $y}
        }
        foreach dx {-0.6 0 0.6} {cut via2 [expr {$x + $dx}] $y}
    }

    # bank rows, group 1 at the bottom
    set y0 [expr {[dict get $inv0 top] + 0.4}]
    set mim_y {{} {} {}}
    set bases {}
    foreach k {1 2 3 4 5 6 7} {
        lappend bases $y0
        foreach net {vss vreg} offset {0.3 0.9} {
            wire metal2 0.4 [dict get $line_x $net] [expr {$y0 + $offset}] $right_end [expr {$y0 + $offset}]
            cut via2 [dict get $line_x $net] [expr {$y0 + $offset}]
        }
        set top 0
        foreach i {0 1 2} {
            set u [bank_unit xb${i}_$k $k [lindex $columns $i] $y0 [lindex $spines $i]]
            set top [expr {max($top, [dict get $u top])}]
            lset mim_y $i [concat [lindex $mim_y $i] [dict get $u mim_y]]
            set gate_y [dict get $u gate_y]
        }
        set d [decoder_gate xd$k $decoder_x $y0 [dict get $decoder $k]]
        set top [expr {max($top, [dict get $d top])}]

        # decoder tracks out to the lines at the left
        foreach net [dict get $d inputs] {
            set y [expr {[dict get $d input_y] + 0.6 * [lsearch $input_tracks $net]}]
            wire metal2 0.3 [dict get $line_x $net] $y $decoder_x $y
            cut via2 [dict get $line_x $net] $y
        }
        foreach net {vss vreg} {
            set y [dict get $d ${net}_y]
            wire metal2 0.3 [dict get $line_x $net] $y $decoder_x $y
            cut via2 [dict get $line_x $net] $y
        }

        # the t line along the row, on m1 at the gate pads
        set ty [dict get $d out_y]
        wire metal2 0.3 [dict get $d right] $ty $jog_x $ty
        cut via1 $jog_x $ty
        wire metal1 0.23 $jog_x $ty $jog_x $gate_y
        wire metal1 0.23 $jog_x $gate_y $t_end $gate_y
        set y0 [expr {$top + 0.3}]
    }

    # buffer input copies on n2 and n3, each with its resistor to vreg at the right
    foreach net {vss vreg} offset {0.3 0.9} {
        wire metal2 0.4 [dict get $line_x $net] [expr {$y0 + $offset}] $right_end [expr {$y0 + $offset}]
        cut via2 [dict get $line_x $net] [expr {$y0 + $offset}]
    }
    set top_y $y0
    set resistor_x [expr {[lindex $columns 2] + $column + 1.5}]
    foreach i {1 2} {
        set u [dummy_unit xdummy$i [lindex $columns $i] $y0 [lindex $spines $i]]
        lset mim_y $i [concat [lindex $mim_y $i] [dict get $u mim_y]]
        set top_y [expr {max($top_y, [dict get $u top])}]

        # the dummy node on m2 to the resistor's top contact
        set link_y [expr {[dict get $u node_y] + 0.8 + 0.7 * (2 - $i) + 0.7}]
        set node_x [dict get $u node_x]
        set rx [expr {$resistor_x + 2.4 * ($i - 1)}]
        wire metal2 0.36 $node_x [dict get $u node_y] $node_x $link_y
        wire metal2 0.36 $node_x $link_y $rx $link_y
        set ry [expr {$link_y - 26.0}]
        place sky130_fd_pr__res_high_po_0p35 xr$i $rx $ry [list w $dummy_res_w l $dummy_res_l viagl 100]
        rect metal1 [expr {$rx - 0.18}] [expr {$link_y - 0.2}] [expr {$rx + 0.18}] [expr {$link_y + 0.2}]
        cut via1 $rx $link_y

        # guard ring to the vss rail, far end down to a vreg rail
        cut via1 [expr {$rx - 0.74}] [expr {$y0 + 0.3}]
        set end_y [expr {$ry - 25.5}]
        set rail_y ""
        foreach base $bases {
            if {$base + 0.9 < $end_y} {set rail_y [expr {$base + 0.9}]}
        }
        if {$rail_y eq ""} {error "the dummy resistor reaches below the bank rows"}
        rect metal1 [expr {$rx - 0.18}] [expr {$rail_y - 0.2}] [expr {$rx + 0.18}] $end_y
        cut via1 $rx $rail_y
    }

    # spines: each output up to m4 and past its MIMs
    foreach i {0 1 2} {
        set inv [lindex $inverters $i]
        set x [lindex $spines $i]
        set y [expr {[dict get $inv out_top] - 0.25}]
        stack $x $y 2 4
        wire metal4 0.6 $x $y $x [expr {[tcl::mathfunc::max {*}[lindex $mim_y $i]] + 0.1}]
    }

    # vertical lines and pins
    set top_y [expr {$top_y + 0.3}]
    dict for {net x} $line_x {
        set half [expr {$net in {vss vreg} ? 1.0 : 0.2}]
        rect metal3 [expr {$x - $half}] 0.1 [expr {$x + $half}] $top_y
        pin $net metal3 $x 0.5
    }
    pin out metal4 [lindex $spines 0] [expr {[dict get $inv0 out_top] + 1}]
}

# One inverter with one bank unit of group k and MIM side, wired as in the
# ring: the output on its spine and on to where the next column's input is.
proc draw_stage {k side} {
    global mim_side
    lset mim_side [expr {$k - 1}] $side
    set column [column_width]
    set cx 3.0
    set spine [expr {$cx + $column - 0.5}]
    set inv [inverter xi $spine 1.5]
    set y0 [expr {[dict get $inv top] + 0.4}]
    set u [bank_unit xu $k $cx $y0 $spine]

    set y [expr {[dict get $inv out_top] - 0.25}]
    stack $spine $y 2 4
    wire metal4 0.6 $spine $y $spine [expr {[dict get $u mim_y] + 0.1}]
    set in_y [dict get $inv in_y]
    wire metal2 0.36 $spine $in_y [expr {[dict get $inv in_x] + $column}] $in_y

    set right [expr {$cx + $column}]
    set line_x [dict create vss 0.5 vreg 1.3]
    foreach net {vss vreg} offset {0.3 0.9} {
        wire metal2 0.4 [dict get $line_x $net] [expr {$y0 + $offset}] $right [expr {$y0 + $offset}]
        cut via2 [dict get $line_x $net] [expr {$y0 + $offset}]
        set y [dict get $inv ${net}_y]
        wire metal1 0.23 [dict get $line_x $net] $y $right $y
        stack [dict get $line_x $net] $y 1 3
        wire metal3 0.4 [dict get $line_x $net] 0.3 [dict get $line_x $net] [dict get $u top]
        pin $net metal3 [dict get $line_x $net] 0.5
    }
    wire metal1 0.23 2.2 [dict get $u gate_y] $right [dict get $u gate_y]
    pin t$k metal1 2.4 [dict get $u gate_y]
    pin in metal1 [expr {[dict get $inv left] + 0.1}] [expr {$in_y + 0.05}]
    pin out metal4 $spine [expr {[dict get $inv out_top] + 1}]
    pin bank metal3 [dict get $u bank_x] [dict get $u mim_y]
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
catch {cellname delete "(UNNAMED)"}
cd $out_dir
writeall force
gds write $top
quit -noprompt
