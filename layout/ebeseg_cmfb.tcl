source layout/draw.tcl
drc off
cellname rename (UNNAMED) ebeseg_cmfb
load ebeseg_cmfb

proc g {v} {
    return [format %.3fum [expr {round($v * 200.0) / 200.0}]]
}

# via1 whose m1 landing is short and wide, for a gate contact or strip end
# that sits close to other m1 above or below
proc via1_flat {x y} {
    rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    pad via1 $x $y 0.13
}

# from m1 at y1 to an m3 line at y2
proc drop {x y1 y2} {
    via1 $x $y1
    vwire m2 $x $y1 $y2 0.26
    via2 $x $y2
}

# device cells
proc makecell {model args} {
    global made
    set key "$model $args"
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sky130::sky130_fd_pr__$model {*}$args]
    }
    return $made($key)
}

proc place {name cell x y {turn ""}} {
    box 0 0 0 0
    getcell $cell {*}$turn child 0 0 parent [g $x] [g $y]
    identify $name
}

# nf=1 transistor in its own guard ring, placed by the centre of its
# diffusion, gate contacts at the top, bottom or both.  The generator moves
# the diffusion off the cell centre when one gate contact is left out, and
# the offsets below follow it.
proc mos {name model w l x y pads args} {
    global dev
    set w [expr {double($w)}]
    set l [expr {double($l)}]
    if {[string index $model 0] eq "n"} {
        lassign {0.275 0.785 0.995 0.155 0.12 0.63 0.84} pad2 ring2 half2 shift pad1 ring1 half1
    } else {
        lassign {0.32 0.83 1.095 0.18 0.14 0.655 0.92} pad2 ring2 half2 shift pad1 ring1 half1
    }
    if {$pads eq "both"} {
        set dy 0
        set gt [expr {$w / 2 + $pad2}]
        set gb [expr {-$gt}]
        set ring [expr {$w / 2 + $ring2}]
        set half [expr {$w / 2 + $half2}]
    } else {
        set s [expr {$pads eq "top" ? 1 : -1}]
        set dy [expr {-$s * $shift}]
        set gt [expr {$s * ($w / 2 + $pad1) - $dy}]
        set gb $gt
        set ring [expr {$w / 2 + $ring1}]
        set half [expr {$w / 2 + $half1}]
    }
    set cell [makecell $model w $w l $l nf 1 guard 1 \
        topc [expr {$pads ne "bottom"}] botc [expr {$pads ne "top"}] \
        viagb 100 viagt 100 {*}$args]
    place $name $cell $x [expr {$y - $dy}]
    set sd [expr {$l / 2 + 0.145}]
    set dev($name) [dict create x $x y $y \
        l [expr {$x - $sd}] r [expr {$x + $sd}] \
        gt [expr {$y + $gt}] gb [expr {$y + $gb}] \
        rt [expr {$y - $dy + $ring}] rb [expr {$y - $dy - $ring}] \
        top [expr {$y - $dy + $half}] bot [expr {$y - $dy - $half}]]
}

proc at {name key} {
    global dev
    return [dict get $dev($name) $key]
}

# source strip run on m1 to the device's own ring, on the side with no gate contact
proc tie {name side end} {
    set x [at $name $side]
    if {$end eq "top"} {
        vwire m1 $x [at $name y] [at $name rt] 0.23
    } else {
        vwire m1 $x [at $name rb] [at $name y] 0.23
    }
}

# drain strip joined to the gate contact
proc diode {name side end} {
    set x [at $name $side]
    set gy [at $name [expr {$end eq "top" ? "gt" : "gb"}]]
    vwire m1 $x [at $name y] $gy 0.23
    hwire m1 $x [at $name x] $gy 0.23
}

# heights shared by every section, the m3 lines among them
set y_gn 0.5
set y_gp 1.3
set y_res 9.4
set y_vss0 16.58
set y_vbota 17.25
set y_tail 19.2
set y_vss1 20.985
set y_vref 21.75
set y_bleed 21.8
set y_parkb 22.45
set y_pair 24.6
set y_vss2 26.075
set y_vpark 27.1
set y_pmos 29.2
set y_vdd 30.375
set y_cap 39.0
set y_top 50.2

# follower heights
set y_mirror 17.2
set y_input 39.9
set y_ota [expr {$y_input - 4.32}]
set rows {47.0 51.2 55.4 59.6}

set pitch_res 0.83

# one loop: sense resistors, 5T OTA and compensation cap, and in a section
# the park switch and its inverter, in the replica the preset switch
proc section {s cx order cap} {
    global y_gn y_gp y_res y_vbota y_tail y_vss1 y_vref y_bleed y_parkb \
        y_pair y_vss2 y_vpark y_pmos y_vdd y_ota y_cap y_top pitch_res
    set S [string toupper $s]

    # sense resistors, p and n interleaved in common centroid, a dummy at each end
    set n [expr {[string length $order] + 2}]
    set cell [makecell res_high_po_0p35 w 0.35 l 9.0683 nx $n guard 1 \
        viagb 100 viagt 100]
    place XRS${S} $cell $cx $y_res
    set xs {}
    for {set i 0} {$i < $n} {incr i} {
        lappend xs [expr {$cx + ($i - ($n - 1) / 2.0) * $pitch_res}]
    }
    foreach x [list [lindex $xs 0] [lindex $xs end]] {
        vwire m1 $x [expr {$y_res + 6.5}] [expr {$y_res + 7.18}] 0.25
        vwire m1 $x [expr {$y_res - 7.18}] [expr {$y_res - 6.5}] 0.25
    }
    set first [lindex $xs 1]
    set last [lindex $xs end-1]
    set ys [expr {$y_res + 6.2}]
    set yb [expr {$y_res - 6.1}]
    hwire m1 $first $last $ys 0.26
    set xp {}
    set xn {}
    foreach x [lrange $xs 1 end-1] side [split $order ""] {
        via1 $x $yb
        if {$side eq "p"} {
            vwire m2 $x [expr {$y_gp - 0.13}] $yb 0.26
            lappend xp $x
        } else {
            vwire m2 $x $yb [expr {$yb + 0.9}] 0.26
            via2 $x [expr {$yb + 0.9}]
            vwire m3 $x [expr {$y_gn - 0.15}] [expr {$yb + 0.9}] 0.3
            lappend xn $x
        }
    }
    hwire m2 [expr {$cx - 4.0}] [expr {[lindex $xp end] + 0.13}] $y_gp 0.26
    hwire m3 [expr {$cx - 3.0}] [expr {[lindex $xn end] + 0.15}] $y_gn 0.3
    pin g${s}_p m2 [expr {$cx - 4.0}] $y_gp
    pin g${s}_n m3 [expr {$cx - 3.0}] $y_gn
    set xr [expr {$cx + ($n / 2.0) * $pitch_res + 0.05}]
    via1 $xr [expr {$y_res + 7.18}]
    via2 $xr [expr {$y_res + 7.18}]

    # tail and enable
    mos XMO${S}T nfet_01v8 2 1 $cx $y_tail both
    mos XMO${S}E nfet_01v8 2 0.15 [expr {$cx + 2.85}] $y_tail top
    drop $cx [at XMO${S}T gb] $y_vbota
    hwire m1 [at XMO${S}T r] [at XMO${S}E l] $y_tail 0.23
    tie XMO${S}E r bottom
    foreach x [list [expr {$cx + 0.5}] [expr {$cx + 2.25}]] {
        via1 $x $y_vss1
        via2 $x $y_vss1
    }

    # input pair, sources inside
    mos XMO${S}S nfet_01v8_lvt 2 0.5 [expr {$cx - 1.4}] $y_pair bottom viagb 0
    mos XMO${S}R nfet_01v8_lvt 2 0.5 [expr {$cx + 1.4}] $y_pair bottom viagb 0
    hwire m1 [at XMO${S}S r] [at XMO${S}R l] $y_pair 0.23
    via1 [expr {$cx - 0.3}] $y_pair
    rect m2 [expr {[at XMO${S}T l] - 0.13}] $y_tail [expr {$cx - 0.3}] [expr {$y_pair + 0.13}]
    via1 [at XMO${S}T l] $y_tail
    drop [at XMO${S}R x] [at XMO${S}R gb] $y_vref
    set xg [at XMO${S}S x]
    set xv [expr {max(min($xg, $last), $first)}]
    via1 $xv $ys
    hwire m2 $xg $xv $ys 0.26
    vwire m2 $xg $ys [at XMO${S}S gb] 0.26
    via1 $xg [at XMO${S}S gb]
    foreach x [list [expr {$cx - 0.8}] [expr {$cx + 0.8}]] {
        via1 $x $y_vss2
        via2 $x $y_vss2
    }

    # mirror load
    mos XMO${S}D pfet_01v8 1.4 0.35 [expr {$cx - 1.4}] $y_pmos bottom viagb 0
    mos XMO${S}O pfet_01v8 1.4 0.35 [expr {$cx + 1.4}] $y_pmos bottom viagb 0
    tie XMO${S}D r top
    tie XMO${S}O l top
    diode XMO${S}D l bottom
    hwire m1 [at XMO${S}D x] [at XMO${S}O x] [at XMO${S}D gb] 0.23
    set y1 [expr {$y_pair + 0.85}]
    set y2 [expr {[at XMO${S}D gb] + 0.17}]
    via1 [at XMO${S}S l] $y1
    via1 [at XMO${S}D l] $y2
    vwire m2 [at XMO${S}S l] $y1 [expr {$y2 + 0.13}] 0.26
    foreach x [list [expr {$cx - 1.85}] [expr {$cx + 1.85}]] {
        via1 $x $y_vdd
        via2 $x $y_vdd
    }
    rect nwell [expr {[at XMO${S}D x] - 1.155}] [at XMO${S}D bot] \
        [expr {[at XMO${S}O x] + 1.155}] [at XMO${S}D top]

    # mirror bleed, upright in the gap left of the pair.  Turned 90, the cell
    # has its gate strip and ring metal on the right, the drain at the top.
    # The source drops to vss1 on its own because ring metal on a second,
    # adjoining side leaves a corner that fails mcon spacing.
    set xk [expr {$cx - 3.8}]
    set xd [expr {$xk - 0.155}]
    set cell [makecell nfet_01v8 w 0.42 l 8 nf 1 guard 1 topc 1 botc 0 \
        viagt 100 viagb 0]
    place XMO${S}K $cell $xk $y_bleed 90
    via1 $xd [expr {$y_bleed + 4.145}]
    hwire m2 $xd [at XMO${S}S l] [expr {$y_bleed + 4.145}] 0.26
    drop [expr {$xk + 0.33}] [expr {$y_bleed - 3.6}] $y_vbota
    drop $xd [expr {$y_bleed - 4.145}] $y_vss1
    via1 [expr {$xk + 0.84}] $y_vss1
    via2 [expr {$xk + 0.84}] $y_vss1

    # output: a section's injector gate, or vpark_ota in the replica loop
    set xo [expr {$cx + 2.4}]
    set yo [expr {$y_pmos + 0.4}]
    hwire m1 [at XMO${S}O r] $xo $yo 0.23
    via1 $xo $yo
    if {$s eq "r"} {
        via1 [at XMO${S}R r] $y_pair
        via1_flat [at XMO${S}O r] $y_pmos
        vwire m2 [at XMO${S}R r] $y_pair $y_pmos 0.26
        vwire m2 $xo $yo [expr {$y_cap - 1.6}] 0.26
        via2 $xo $y_ota

        # pins end just over the replica cap, which reaches above y_top
        set yp [expr {$y_cap + $cap + 1.0}]

        # preset switch, in the park switch spot
        set xw [expr {$cx + 4.3}]
        set xs [expr {$cx + 5.6}]
        set xk [expr {$cx + 8.3}]
        mos XMRH nfet_01v8 2 0.15 $xw $y_pair top
        hwire m1 [at XMO${S}R r] [at XMRH l] $y_pair 0.23
        drop [expr {$cx + 4.8}] [at XMRH rb] $y_vss1
        via1 [at XMRH r] $y_pair
        hwire m2 [at XMRH r] $xs $y_pair 0.26
        vwire m2 $xs $y_pair $yp 0.26
        pin vpre m2 $xs [expr {$yp - 0.15}]
        hwire m1 [at XMRH x] $xk [at XMRH gt] 0.23
        via1 $xk [at XMRH gt]
        vwire m2 $xk [at XMRH gt] $yp 0.26
        pin rdyb m2 $xk [expr {$yp - 0.15}]

        # enable on rdy
        set xe [expr {$cx + 3.4}]
        via1_flat [at XMO${S}E x] [at XMO${S}E gt]
        hwire m2 [at XMO${S}E x] $xe [at XMO${S}E gt] 0.26
        vwire m2 $xe [at XMO${S}E gt] $yp 0.26
        pin rdy m2 $xe [expr {$yp - 0.15}]
    } else {
        vwire m2 $xo $yo $y_top 0.26
        pin ig_$s m2 $xo [expr {$y_top - 0.15}]

        # park switch
        set xw [expr {$cx + 4.3}]
        mos XMP${S}N nfet_01v8 4 0.15 $xw $y_pair top
        mos XMP${S}P pfet_01v8 8 0.15 $xw 33.2 top
        hwire m1 [at XMO${S}R r] [at XMP${S}N l] $y_pair 0.23
        hwire m1 [at XMO${S}O r] [at XMP${S}P l] $yo 0.23
        via1 [at XMP${S}N l] $y_pair
        via1 [at XMP${S}P l] $yo
        vwire m2 [at XMP${S}N l] $y_pair $yo 0.26
        set xb [expr {$cx + 5.6}]
        foreach {d y} [list XMP${S}N 23.0 XMP${S}P 34.0] {
            via1 [at $d r] $y
            hwire m2 [at $d r] $xb $y 0.26
        }
        vwire m2 $xb 23.0 34.0 0.26
        via2 $xb $y_vpark
        drop [expr {$cx + 4.8}] [at XMP${S}N rb] $y_vss1
        drop [expr {$cx + 4.7}] [at XMP${S}P rb] $y_vdd

        # park inverter, gates facing each other
        set xi [expr {$cx + 7.4}]
        set xk [expr {$cx + 8.3}]
        mos XMNINV${S} nfet_01v8 0.42 0.15 $xi $y_pair top viagt 0
        mos XMPINV${S} pfet_01v8 0.84 0.15 $xi 27.815 bottom viagb 0
        tie XMNINV${S} r bottom
        tie XMPINV${S} r top
        vwire m1 $xi [at XMNINV${S} gt] [at XMPINV${S} gb] 0.23
        hwire m1 [at XMP${S}N x] $xk [at XMP${S}N gt] 0.23
        via1 $xk [at XMP${S}N gt]
        vwire m2 $xk [at XMP${S}N gt] $y_top 0.26
        pin park_$s m2 $xk [expr {$y_top - 0.15}]
        drop [expr {$cx + 7.8}] [at XMNINV${S} rb] $y_vss1
        drop [expr {$cx + 7.75}] [at XMPINV${S} rt] $y_vdd

        # parkb to the enable and the p switch, across on m3
        set xd [at XMNINV${S} l]
        set xe [at XMO${S}E x]
        via1 $xd $y_pair
        via1 $xd [at XMPINV${S} y]
        vwire m2 $xd $y_parkb [at XMP${S}P gt] 0.26
        via2 $xd $y_parkb
        via1 [at XMP${S}P x] [at XMP${S}P gt]
        hwire m2 [at XMP${S}P x] $xd [at XMP${S}P gt] 0.26
        via1_flat $xe [at XMO${S}E gt]
        vwire m2 $xe [at XMO${S}E gt] $y_parkb 0.26
        via2 $xe $y_parkb
        hwire m3 $xe $xd $y_parkb 0.3
        rect nwell [at XMO${S}O x] 28.0 [expr {$xi + 1.055}] [at XMO${S}D top]
    }

    # compensation cap, bottom plate on vdd
    set cell [makecell cap_mim_m3_1 w $cap l $cap]
    set xc [expr {$cx + 2.9}]
    set yc [expr {$y_cap + $cap / 2 + 0.2}]
    place XCC${S} $cell $xc $yc
    via2 $xo [expr {$y_cap - 1.6}]
    via3 $xo [expr {$y_cap - 1.6}]
    vwire m4 $xo [expr {$y_cap - 1.6}] [expr {$yc - $cap / 2 + 0.6}] 0.42
    set xv [expr {$xc - $cap / 2 + 0.2}]
    rect m3 [expr {$xv - 0.3}] $y_vdd [expr {$xv + 0.3}] [expr {$y_cap + 0.5}]
}

set cx 6.7
foreach {s order cap} {a pn 9.3 b pn 9.3 c pnnp 8 d pnnppnnp 4.2 r pn 16} {
    set centre($s) $cx
    section $s $cx $order $cap
    set cx [expr {$cx + 13.8}]
}
set x_end [expr {$centre(r) + 9.0}]

# vpark followers, mirrored about x_mid, tail copies above each.  The
# parked-gate follower is four copies of the replica's, side by side, so that
# it drives the reservoir four times as fast at the replica's current density
# and offset.
set fx(r) [expr {$x_end + 6.0}]
set x_mid [expr {$fx(r) + 6.0}]
set b_copies 4
set b_pitch 12.5
for {set k 0} {$k < $b_copies} {incr k} {
    set fx(b$k) [expr {$x_mid + 6.0 + $k * $b_pitch}]
}
set x_bias [expr {$x_mid - 0.52}]

proc follower {f side} {
    global y_mirror y_input y_ota y_vss1 y_vdd rows x_bias
    set F [string toupper $f]
    upvar #0 fx($f) x

    # nmos mirror and input pair: drains away from x, sources towards it
    mos XMF${F}M nfet_01v8 32 1 [expr {$x + 1.6 * $side}] $y_mirror top \
        [expr {$side < 0 ? "viagr" : "viagl"}] 80
    mos XMF${F}O nfet_01v8 32 1 [expr {$x - 1.6 * $side}] $y_mirror top \
        [expr {$side < 0 ? "viagl" : "viagr"}] 80
    mos XMF${F}I pfet_01v8_lvt 8 0.35 [expr {$x + 1.4 * $side}] $y_input bottom viagb 0
    mos XMF${F}F pfet_01v8_lvt 8 0.35 [expr {$x - 1.4 * $side}] $y_input bottom viagb 0
    foreach d {M O I F} {
        set far($d) [expr {[at XMF${F}$d x] < $x ? "l" : "r"}]
        set near($d) [expr {[at XMF${F}$d x] < $x ? "r" : "l"}]
    }
    tie XMF${F}M $near(M) bottom
    tie XMF${F}O $near(O) bottom
    diode XMF${F}M $far(M) top
    hwire m1 [at XMF${F}M x] [at XMF${F}O x] [at XMF${F}M gt] 0.23
    foreach d {M O} {
        set xs [expr {[at XMF${F}$d x] + ([at XMF${F}$d x] < $x ? 1.215 : -1.215)}]
        via1 $xs $y_vss1
        via2 $xs $y_vss1
    }
    hwire m1 [at XMF${F}I $near(I)] [at XMF${F}F $near(F)] $y_input 0.23
    diode XMF${F}F $far(F) bottom
    drop [at XMF${F}I x] [at XMF${F}I gb] $y_ota
    foreach a {I F} b {M O} {
        set xa [at XMF${F}$a $far($a)]
        set xb [at XMF${F}$b $far($b)]
        via1 $xb 32.5
        via1 $xa 36.3
        vwire m2 $xb 32.5 36.43 0.26
        hwire m2 $xb $xa 36.3 0.26
    }
    rect nwell [expr {$x - 5.13}] [at XMF${F}I bot] [expr {$x + 5.13}] 61.34
    set xv [expr {$x + 5.6 * $side}]
    hwire m1 [expr {$x - 2.3}] [expr {$x + 2.3}] [at XMF${F}I rt] 0.23
    hwire m1 $xv [at XMF${F}I x] [at XMF${F}I rt] 0.23
    via1 $xv [at XMF${F}I rt]

    # sixteen tail copies in four rows, mirrored with the follower
    set drain [expr {$side < 0 ? "l" : "r"}]
    set source [expr {$side < 0 ? "r" : "l"}]
    set k 0
    foreach y $rows {
        set xs {}
        foreach dx {-3.9 -1.3 1.3 3.9} {
            set d XMF${F}T\[$k\]
            incr k
            mos $d pfet_01v8 2 0.5 [expr {$x + $dx}] $y bottom
            tie $d $source top
            via1 [at $d $drain] $y
            lappend xs [at $d $drain]
        }
        hwire m2 [expr {[lindex $xs 0] - 0.13}] [expr {[lindex $xs end] + 0.13}] $y 0.26
        set gy [expr {$y - 1.32}]
        hwire m1 [expr {$x - 3.9}] [expr {$x + 3.9}] $gy 0.23
        hwire m1 [expr {$x - 3.9 * $side}] $x_bias $gy 0.23
        via1 $x_bias $gy
        set ry [expr {$y + 1.475}]
        hwire m1 $xv [expr {$x - 4.84 * $side}] $ry 0.23
        via1 $xv $ry
    }
    via1 $x $y_input
    vwire m2 $x $y_input [lindex $rows end] 0.26
    vwire m2 $xv [expr {$y_vdd - 0.2}] [expr {[lindex $rows end] + 1.475}] 0.3
    via2 $xv $y_vdd
}

follower r -1
pin vpark m2 [at XMFRO r] 34.0
for {set k 0} {$k < $b_copies} {incr k} {
    follower b$k 1
    vwire m2 [at XMFB${k}O l] $y_vpark 32.5 0.26
    via2 [at XMFB${k}O l] $y_vpark

    # tail and mirror nodes of the copies joined on m3
    set x $fx(b$k)
    via2 $x 43.5
    via1 $x [at XMFB${k}M gt]
    via2 $x [at XMFB${k}M gt]
}
set b_last [expr {$b_copies - 1}]
hwire m3 $fx(b0) $fx(b$b_last) 43.5 0.3
hwire m3 $fx(b0) $fx(b$b_last) [at XMFB0M gt] 0.3

# follower bias
mos XMBB nfet_01v8 2 1 $x_mid 19.51 bottom
mos XMBD pfet_01v8 2 0.5 $x_mid 28.9 bottom
drop $x_mid [at XMBB gb] $y_vbota
tie XMBB r top
tie XMBD r top
diode XMBD l bottom
via1 [at XMBB l] 19.51
via1 [at XMBD l] 28.9
vwire m2 $x_bias 19.51 [expr {[lindex $rows end] - 1.32}] 0.26
foreach d {XMBB XMBD} {
    via1 [at $d r] [at $d rt]
    via2 [at $d r] [at $d rt]
}

# vpark_buf reservoir: the generator stops at 30 um, so 72 x 72 is nine
# 24 um units.  Bottom plates are merged on m3; top plates drop to m4 bars
# in the row gaps, clear of each unit's bottom-plate strip.
set cell [makecell cap_mim_m3_1 w 24 l 24]
set x_a [expr {$fx(b$b_last) + 8.6}]
set y_a 1.5
set k 0
for {set j 0} {$j < 3} {incr j} {
    set yc [expr {$y_a + 12.2 + 25.7 * $j}]
    set yb [expr {$yc - 12.85}]
    hwire m4 [expr {$x_a - 1.75}] [expr {$x_a + 80.18}] $yb 0.5
    for {set i 0} {$i < 3} {incr i} {
        set xc [expr {$x_a + 12.93 + 27.16 * $i}]
        place XCRES_$k $cell $xc $yc
        incr k
        vwire m4 [expr {$xc - 5.0}] $yb [expr {$yc - 11.5}] 0.6
    }
}
rect m3 $x_a $y_a [expr {$x_a + 80.18}] [expr {$y_a + 75.8}]
vwire m4 [expr {$x_a - 1.5}] [expr {$y_a - 0.9}] [expr {$y_a + 25.7 * 2 - 0.4}] 0.5
via3 [expr {$x_a - 1.5}] $y_vpark

# supply straps and lines
vwire m2 0.8 [expr {$y_vss0 - 0.3}] [expr {$y_vss2 + 0.3}] 0.8
vwire m2 2.0 [expr {$y_vdd - 0.3}] [expr {$y_vdd + 0.3}] 0.8
foreach y [list $y_vss0 $y_vss1 $y_vss2] end [list $x_end [expr {$fx(b$b_last) + 3.2}] $x_end] {
    hwire m3 0.4 $end $y 0.3
    via2 0.8 $y
}
hwire m3 1.6 [expr {$x_a + 0.5}] $y_vdd 0.3
via2 2.0 $y_vdd
pin vss m2 0.8 $y_vss1
pin vdd m2 2.0 $y_vdd

# bias and signal lines
hwire m3 2.6 [expr {$x_mid + 1.0}] $y_vbota 0.3
hwire m3 2.6 $x_end $y_vref 0.3
pin vbota m3 2.75 $y_vbota
pin vref m3 2.75 $y_vref
hwire m3 $centre(a) [expr {$x_a - 1.5}] $y_vpark 0.3
hwire m3 [expr {$centre(r) + 2.4}] [at XMFB${b_last}I x] $y_ota 0.3

select top cell
file mkdir build/layout
gds write build/layout/ebeseg_cmfb.gds
quit -noprompt
