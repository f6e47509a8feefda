source layout/draw.tcl
file mkdir build/layout
cd build/layout
foreach old [glob -nocomplain *.mag] { file delete $old }
drc off
load ebeseg_out -silent

# cut arrays over an area, both metals around them
proc cuts {cut x1 y1 x2 y2} {
    set metals {via1 {metal1 metal2 0.06} via2 {metal2 metal3 0.06} via3 {metal3 metal4 0.07} via4 {metal4 metal5 0.32}}
    lassign [dict get $metals $cut] low high margin
    rect $low [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]
    rect $high [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]
    rect $cut $x1 $y1 $x2 $y2
}

# cascode size; its fingers are taller than the cs device's by rise, which lifts every band above it
set ca_finger 6.25
set ca_length 0.3
set rise [expr {$ca_finger - 3.125}]
set ca_pitch [expr {$ca_length + 0.29}]
set ca_half [expr {(8 * $ca_pitch + 0.29) / 2.0}]

# rows mirror about the centre line, u counts away from it
set centre [expr {16.0 + $rise}]
proc at {side u} {
    global centre
    return [expr {$side eq "p" ? $centre + $u : $centre - $u}]
}
proc urect {layer side x1 u1 x2 u2} { rect $layer $x1 [at $side $u1] $x2 [at $side $u2] }

# columns as in the driver above, replica column in the middle
set pitch 10.5
set margin 4.0
set replica_width 21.0
set width [expr {2 * $margin + 8 * $pitch + $replica_width}]
set xr [expr {$width / 2.0}]
set columns {}
for {set i 0} {$i < 8} {incr i} {
    lappend columns [expr {$margin + $pitch / 2.0 + $i * $pitch + ($i >= 4 ? $replica_width : 0)}]
}
set p_order {d c a d d b c d}
set n_order {d c b d d a c d}

# bands, distances from the centre line
set u_cs 1.0
set u_ca 5.4
set u_vcas [list [expr {9.55 + $rise}] [expr {10.05 + $rise}]]
set u_drain [list [expr {11.6 + $rise}] [expr {15.6 + $rise}]]
set u_shield [expr {[lindex $u_drain 1] + 1.15}]

# gate bus tracks, p nets next to the shield; every unit carries about the same length of bus,
# a single unit as a stub and section D with a middle piece beside its full span
set stub 36
set middle 52
set bus_tracks {{gd_p span} {gc_p span} {ga_p stub gb_p stub} {gd_p middle}
    {gd_n middle} {ga_n stub gb_n stub} {gc_n span} {gd_n span}}
set buses {}
set u [expr {$u_shield + 1.275}]
foreach track $bus_tracks {
    foreach {net kind} $track { lappend buses [list $net $u $kind] }
    set u [expr {$u + 1.5}]
}
set u_top [expr {$u - 0.85}]

set u_band 0.6
set u_mesh 5.0
set u_metal5 [expr {11.0 + $rise}]
set x_irep 43.35
set x_vref 44.1
set x_strap {2.0 110.5}
set left 0.3
set right [expr {$width - 0.3}]

# the filter cap sits a little right of centre, to keep its metal3 spacing from the channel lines
set cap_x [expr {$xr + 0.34}]
set plate_left [expr {$cap_x - 11.2}]
set plate_right [expr {$plate_left + 23.86}]

# gate lines, p line left of the column centre and n line right of it
set lines {}
foreach x0 $columns p $p_order n $n_order {
    lappend lines [expr {$x0 - 1.4}] p g${p}_p [expr {$x0 + 1.4}] n g${n}_n
}

# m3 pieces along a band, broken at the gate lines that cross it and at the replica channel
proc islands {x1 x2 breaks} {
    set pieces {}
    set start $x1
    foreach {low high} [lsort -real -stride 2 -index 0 $breaks] {
        if {$low - $start > 0.6} { lappend pieces $start $low }
        set start [expr {max($start, $high)}]
    }
    if {$x2 - $start > 0.6} { lappend pieces $start $x2 }
    return $pieces
}
set line_breaks {}
foreach {x side net} $lines { lappend line_breaks [expr {$x - 0.6}] [expr {$x + 0.6}] }
set channel_break [list [expr {$x_irep - 0.6}] [expr {$x_vref + 0.6}]]
set cap_break [list [expr {$plate_left - 1.3}] [expr {$plate_right + 1.3}]]
set strap_breaks {}
foreach x $x_strap { lappend strap_breaks [expr {$x - 0.6}] [expr {$x + 0.6}] }

# substrate ties and vssp on the centre line
rect psubdiff $left [expr {$centre - 0.25}] $right [expr {$centre + 0.25}]
rect psubdiffcont [expr {$left + 0.2}] [expr {$centre - 0.085}] [expr {$right - 0.2}] [expr {$centre + 0.085}]
rect locali [expr {$left + 0.12}] [expr {$centre - 0.17}] [expr {$right - 0.12}] [expr {$centre + 0.17}]
rect viali [expr {$left + 0.3}] [expr {$centre - 0.085}] [expr {$right - 0.3}] [expr {$centre + 0.085}]
rect metal1 [expr {$left + 0.1}] [expr {$centre - $u_band + 0.04}] [expr {$right - 0.1}] [expr {$centre + $u_band - 0.04}]
cuts via1 [expr {$left + 0.4}] [expr {$centre - $u_band + 0.1}] [expr {$right - 0.4}] [expr {$centre + $u_band - 0.1}]

# vssp mesh, m3 only between the n lines, no cuts under the filter cap
set band_breaks [list [expr {[lindex $x_strap 0] - 0.55}] [expr {[lindex $x_strap 0] + 0.55}] \
    [expr {[lindex $x_strap 1] - 0.55}] [expr {[lindex $x_strap 1] + 0.55}] \
    [expr {$x_irep - 0.45}] $plate_left]
foreach {x side net} $lines {
    if {$side eq "n"} { lappend band_breaks [expr {$x - 0.45}] [expr {$x + 0.45}] }
}
foreach {x1 x2} [islands $left $right $band_breaks] {
    rect metal3 $x1 [expr {$centre - $u_band}] $x2 [expr {$centre + $u_band}]
    set a [expr {$x1 + 0.15}]
    set b [expr {$x2 - 0.15}]
    if {$b < $plate_left - 0.3 || $a > $plate_right + 0.3} {
        cuts via2 $a [expr {$centre - $u_band + 0.15}] $b [expr {$centre + $u_band - 0.15}]
        cuts via3 $a [expr {$centre - $u_band + 0.15}] $b [expr {$centre + $u_band - 0.15}]
    } elseif {$x2 > $plate_right} {
        cuts via2 [expr {$plate_right + 0.4}] [expr {$centre - $u_band + 0.15}] $b [expr {$centre + $u_band - 0.15}]
        cuts via3 [expr {$plate_right + 0.4}] [expr {$centre - $u_band + 0.15}] $b [expr {$centre + $u_band - 0.15}]
    }
}

# metal4 over both rows, narrowed beside the cap, metal5 over everything but the drain buses
set u_rows [expr {[lindex $u_vcas 1] + 0.45}]
rect metal4 $left [expr {$centre - $u_rows}] [expr {$x_irep - 0.35}] [expr {$centre + $u_rows}]
rect metal4 $left [expr {$centre - $u_mesh}] [expr {$plate_left - 0.1}] [expr {$centre + $u_mesh}]
rect metal4 [expr {$plate_right - 0.5}] [expr {$centre - $u_rows}] $right [expr {$centre + $u_rows}]
rect metal5 $left [expr {$centre - $u_metal5}] $right [expr {$centre + $u_metal5}]
cuts via4 [expr {$left + 0.4}] [expr {$centre - $u_rows + 0.4}] [expr {$x_irep - 0.75}] [expr {$centre + $u_rows - 0.4}]
cuts via4 [expr {$plate_right + 0.4}] [expr {$centre - $u_rows + 0.4}] [expr {$right - 0.4}] [expr {$centre + $u_rows - 0.4}]

# drain buses in metal3 and metal4, the same breaks on both sides; metal3 breaks where the gate
# lines pass under, to keep the gates' coupling to the drains low, because the stage's gain multiplies it
foreach side {p n} {
    lassign $u_drain low high
    urect metal4 $side $left $low $right $high
    foreach {x1 x2} [islands $left $right [concat $line_breaks $channel_break $cap_break $strap_breaks]] {
        urect metal3 $side $x1 $low $x2 $high
        set a [expr {$x1 + 0.15}]
        set b [expr {$x2 - 0.15}]
        urect via3 $side $a [expr {$low + 0.15}] $b [expr {$high - 0.15}]
    }
}

# cascode gate lines, joined by straps at both ends
foreach side {p n} {
    lassign $u_vcas low high
    urect metal1 $side [expr {[lindex $x_strap 0] - 0.3}] $low [expr {[lindex $x_strap 1] + 0.3}] $high
    foreach x $x_strap {
        set y [at $side [expr {($low + $high) / 2.0}]]
        via1 $x $y
        via2 $x $y
    }
}
foreach x $x_strap {
    rect metal3 [expr {$x - 0.2}] [at n [lindex $u_vcas 1]] [expr {$x + 0.2}] [at p $u_shield]
    via2 $x [at p $u_shield]
}

# vcas shield between the p drain bus and the gate buses, so that no bus couples to the drain more than another
rect metal2 [lindex $x_strap 0] [at p [expr {$u_shield - 0.15}]] [lindex $x_strap 1] [at p [expr {$u_shield + 0.15}]]

# common-source device under its cascode; the cascode is longer and its fingers taller,
# so x and xc are the two devices' left edges
proc unit {x0 side index gate_x} {
    global u_cs u_ca u_vcas u_drain ca_finger ca_length ca_pitch ca_half rise
    set orient [expr {$side eq "p" ? "none" : "flip"}]
    set tag [string toupper $side]
    device CA$tag$index sky130_fd_pr__nfet_01v8 $x0 [at $side [expr {$u_ca + 2.005 + $rise / 2.0}]] $orient \
        w $ca_finger l $ca_length nf 8 guard 0
    device CS$tag$index sky130_fd_pr__nfet_01v8 $x0 [at $side [expr {$u_cs + 2.005}]] $orient w 3.125 l 0.15 nf 8 guard 0
    set x [expr {$x0 - 2.065}]
    set xc [expr {$x0 - $ca_half}]
    set first [expr {$xc + $ca_pitch / 2.0}]
    set last [expr {$xc + 7.5 * $ca_pitch + 0.29}]
    set top [expr {$u_ca + $rise}]

    # the generator contacts the short device's fingers at alternate ends, so a poly bar joins them;
    # the cascode's are contacted at both ends
    urect poly $side [expr {$x + 0.22}] $u_cs [expr {$x + 3.91}] [expr {$u_cs + 0.36}]
    urect metal1 $side [expr {$x + 0.24}] [expr {$u_cs + 0.05}] [expr {$x + 3.41}] [expr {$u_cs + 0.28}]
    urect metal1 $side $first [expr {$top + 3.73}] $last [lindex $u_vcas 1]
    urect metal1 $side $first [expr {$u_ca - 0.04}] $last [expr {$u_ca + 0.28}]

    # idle gate contacts between the devices, grown to the minimum metal1 area
    for {set j 1} {$j < 8} {incr j 2} {
        set xj [expr {$x + 0.385 + 0.48 * $j}]
        urect metal1 $side [expr {$xj - 0.145}] [expr {$u_cs + 3.73}] [expr {$xj + 0.145}] [expr {$u_cs + 4.05}]
    }

    # gate drop under a drain finger, between two source straps
    set y [at $side [expr {$u_cs + 0.1}]]
    via1 $gate_x $y
    via2 $gate_x $y

    for {set k 0} {$k <= 8} {incr k} {
        set xk [expr {$x + 0.145 + 0.48 * $k}]
        set xck [expr {$xc + 0.145 + $ca_pitch * $k}]
        if {$k % 2 == 0} {
            set cs_rows [list [expr {$u_cs + 0.6}] [expr {$u_cs + 1.5}]]
            set ca_rows [list [expr {$u_ca + 0.6}] [expr {$u_ca + 1.5}]]
            urect metal2 $side [expr {$xk - 0.13}] 0.3 [expr {$xk + 0.13}] [lindex $cs_rows 0]
        } else {
            set cs_rows [list [expr {$u_cs + 2.4}] [expr {$u_cs + 3.4}]]
            set ca_rows [list [expr {$u_ca + 2.4}] [expr {$top + 3.4}]]
            if {$k == 1 || $k == 7} { set ca_rows [list [expr {$top + 2.9}] [expr {$top + 3.4}]] }
        }
        foreach rows [list $cs_rows $ca_rows] column [list $xk $xck] {
            lassign $rows low high
            urect metal1 $side [expr {$column - 0.16}] [expr {$low - 0.03}] [expr {$column + 0.16}] [expr {$high + 0.03}]
            urect metal2 $side [expr {$column - 0.16}] [expr {$low - 0.03}] [expr {$column + 0.16}] [expr {$high + 0.03}]
            urect via1 $side [expr {$column - 0.13}] $low [expr {$column + 0.13}] $high
        }
    }

    # sources strapped and stacked straight up to the metal4 mesh, clear of both gate lines
    urect metal2 $side [expr {$x - 0.02}] [expr {$u_cs + 0.57}] [expr {$x + 4.15}] [expr {$u_cs + 1.53}]
    urect metal3 $side [expr {$x0 - 0.95}] [expr {$u_cs + 0.5}] [expr {$x0 + 0.95}] [expr {$u_cs + 1.6}]
    urect via2 $side [expr {$x0 - 0.85}] [expr {$u_cs + 0.63}] [expr {$x0 + 0.85}] [expr {$u_cs + 1.47}]
    urect via3 $side [expr {$x0 - 0.85}] [expr {$u_cs + 0.63}] [expr {$x0 + 0.85}] [expr {$u_cs + 1.47}]

    # mid node plate, then the drain plate up into the bus, kept between the gate lines; the outer
    # drain fingers join it by one strap
    urect metal2 $side [expr {$x - 0.02}] [expr {$u_cs + 2.37}] [expr {$x + 4.15}] [expr {$u_ca + 1.53}]
    urect metal2 $side [expr {$x0 - $ca_half - 0.02}] [expr {$u_ca + 0.57}] [expr {$x0 + $ca_half + 0.02}] [expr {$u_ca + 1.53}]
    urect metal2 $side [expr {$x0 - 0.9}] [expr {$u_ca + 2.37}] [expr {$x0 + 0.9}] [expr {[lindex $u_drain 0] + 1.0}]
    urect via2 $side [expr {$x0 - 0.6}] [expr {[lindex $u_drain 0] + 0.15}] [expr {$x0 + 0.6}] [expr {[lindex $u_drain 0] + 0.85}]
    urect metal2 $side [expr {$xc + 0.145 + $ca_pitch - 0.16}] [expr {$top + 2.87}] [expr {$xc + 0.145 + 7 * $ca_pitch + 0.16}] [expr {$top + 3.43}]
}

# one-finger dummy of either row, every terminal on vssp, strapped down to the centre band
proc dummy {name x side u finger length} {
    set orient [expr {$side eq "p" ? "none" : "flip"}]
    set height [expr {$finger + 0.885}]
    set half [expr {$length + 0.185}]
    device $name sky130_fd_pr__nfet_01v8 $x [at $side [expr {$u + $height / 2.0}]] $orient w $finger l $length nf 1 guard 0
    urect metal1 $side [expr {$x - $half}] [expr {$u + 0.05}] [expr {$x + $half}] [expr {$u + $height - 0.05}]
    via1 $x [at $side [expr {$u + 2.0}]]
    urect metal2 $side [expr {$x - 0.13}] 0.3 [expr {$x + 0.13}] [expr {$u + 2.16}]
}

foreach side {p n} order [list $p_order $n_order] {
    for {set i 0} {$i < 8} {incr i} {
        set x0 [lindex $columns $i]
        set gate_x [expr {$side eq "p" ? $x0 - 1.44 : $x0 + 1.44}]
        unit $x0 $side $i $gate_x
    }
    set tag [string toupper $side]
    foreach end {0 7} sign {-1 1} names {{0 1} {2 3}} {
        set x0 [lindex $columns $end]
        dummy DUM$tag[lindex $names 0] [expr {$x0 + $sign * ($ca_half + 0.32 + $ca_pitch / 2.0 + 0.145)}] $side $u_ca $ca_finger $ca_length
        dummy DUM$tag[lindex $names 1] [expr {$x0 + $sign * 2.75}] $side $u_cs 3.125 0.15
    }
}

# gate lines from the top edge down to their drops, joined by the section buses; each dives
# to metal1 under the p drain bus, as far from its metal4 as the stack allows
set top [at p $u_top]
set dive [list [at p [expr {[lindex $u_drain 0] - 0.4}]] [at p [expr {[lindex $u_drain 1] + 0.4}]]]
foreach {x side net} $lines {
    set drop [expr {$side eq "p" ? $x - 0.04 : $x + 0.04}]
    set y [at $side [expr {$u_cs + 0.1}]]
    lassign $dive low high
    rect metal3 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $low
    rect metal3 [expr {$x - 0.15}] $high [expr {$x + 0.15}] $top
    vwire metal1 $x $low $high 0.3
    foreach end $dive {
        via1 $x $end
        via2 $x $end
    }
    rect metal3 [expr {min($x, $drop) - 0.15}] [expr {$y - 0.15}] [expr {max($x, $drop) + 0.15}] [expr {$y + 0.15}]
    pin $net metal3 $x [expr {$top - 0.15}]
}
foreach bus $buses {
    lassign $bus net u kind
    set taps {}
    foreach {x side name} $lines { if {$name eq $net} { lappend taps $x } }
    set taps [lsort -real $taps]
    switch -- $kind {
        span {
            set x1 [expr {[lindex $taps 0] - 0.3}]
            set x2 [expr {[lindex $taps end] + 0.3}]
        }
        stub {
            set x1 [expr {[lindex $taps 0] - $stub / 2.0}]
            set x2 [expr {[lindex $taps 0] + $stub / 2.0}]
        }
        middle {
            set mean [expr {([lindex $taps 0] + [lindex $taps end]) / 2.0}]
            set x1 [expr {$mean - $middle / 2.0}]
            set x2 [expr {$mean + $middle / 2.0}]
        }
    }
    rect metal2 $x1 [at p [expr {$u - 0.15}]] $x2 [at p [expr {$u + 0.15}]]
    foreach x $taps {
        if {$x > $x1 && $x < $x2} { via2 $x [at p $u] }
    }
}

# replica unit at the centre, under the filter cap
set xl [expr {$xr - 0.365}]
device CSR sky130_fd_pr__nfet_01v8 $xr [at p [expr {$u_cs + 2.005}]] none w 3.125 l 0.15 nf 1 guard 0
device CAR sky130_fd_pr__nfet_01v8 $xr [at p [expr {$u_ca + 2.005 + $rise / 2.0}]] none w $ca_finger l $ca_length nf 1 guard 0

# source down to the centre band
urect metal1 p [expr {$xl - 0.015}] [expr {$u_cs + 0.57}] [expr {$xl + 0.305}] [expr {$u_cs + 1.53}]
urect metal2 p [expr {$xl - 0.015}] [expr {$u_cs + 0.57}] [expr {$xl + 0.305}] [expr {$u_cs + 1.53}]
urect via1 p [expr {$xl + 0.015}] [expr {$u_cs + 0.6}] [expr {$xl + 0.275}] [expr {$u_cs + 1.5}]
urect metal2 p [expr {$xl + 0.015}] 0.3 [expr {$xl + 0.275}] [expr {$u_cs + 0.6}]

# mid node on the right, irep on the left around the cascode's idle gate contact
urect metal1 p [expr {$xl + 0.66}] [expr {$u_cs + 3.0}] [expr {$xl + 0.96}] [expr {$u_ca + 1.0}]
urect metal1 p [expr {$xl - 0.475}] [expr {$u_cs + 3.73}] [expr {$xl - 0.175}] [expr {$u_ca + 0.74}]
urect metal1 p [expr {$xl - 0.475}] [expr {$u_cs + 3.73}] [expr {$xl + 0.51}] [expr {$u_cs + 3.96}]
urect metal1 p [expr {$xl - 0.475}] [expr {$u_ca + 0.44}] [expr {$xl + 0.155}] [expr {$u_ca + 0.74}]
urect metal1 p [expr {$xl + 0.22}] [expr {$u_ca + $rise + 3.73}] [expr {$xl + 0.51}] [lindex $u_vcas 1]
urect metal1 p [expr {$xl + 0.22}] [expr {$u_cs - 0.04}] [expr {$xl + 0.51}] [expr {$u_cs + 0.28}]
urect metal1 p [expr {$xl + 0.22}] [expr {$u_ca - 0.04}] [expr {$xl + 0.51}] [expr {$u_ca + 0.28}]

# irep out to the channel left of the cap
set y_irep [at p 5.3]
via1 [expr {$xl - 0.325}] $y_irep
rect metal2 $x_irep [expr {$y_irep - 0.15}] [expr {$xl - 0.325}] [expr {$y_irep + 0.15}]
via2 $x_irep $y_irep

# filter resistor in two series halves across the column, filter cap over everything
foreach name {RREF0 RREF1} u {3.0 6.5} {
    device $name sky130_fd_pr__res_high_po_0p69 $xr [at n $u] turn w 0.69 l 20.5 guard 0
}
set y_a [at n 3.0]
set y_b [at n 6.5]
rect metal1 [expr {$xr + 11.0}] $y_a [expr {$xr + 11.8}] $y_b
rect metal1 [expr {$x_irep - 0.16}] [expr {$y_a - 0.16}] [expr {$xr - 11.5}] [expr {$y_a + 0.16}]
via1 $x_irep $y_a
via2 $x_irep $y_a
via1 $x_vref $y_b
via2 $x_vref $y_b
via3 $x_vref $y_b
rect metal4 [expr {$x_vref - 0.25}] [expr {$y_b - 0.25}] [expr {$plate_left + 1.0}] [expr {$y_b + 0.25}]
device CREF sky130_fd_pr__cap_mim_m3_1 [expr {$plate_left + 11.93}] $centre none w 22 l 22
rect metal3 [expr {$x_irep - 0.15}] 0 [expr {$x_irep + 0.15}] $y_irep
rect metal3 [expr {$x_vref - 0.15}] 0 [expr {$x_vref + 0.15}] $y_b

# ports; vssp gets a single label, because the extraction makes its port at one label only,
# and at the centre of the metal5 band it sees both halves of the mesh alike
pin irep metal3 $x_irep 0.15
pin vref metal3 $x_vref 0.15
foreach x $x_strap { pin vcas metal3 $x $centre }
pin vssp metal5 $xr $centre 0.5
set u_pin [expr {([lindex $u_drain 0] + [lindex $u_drain 1]) / 2.0}]
foreach x [list [expr {$left + 1.0}] [expr {$right - 1.0}]] {
    pin rfout_p metal4 $x [at p $u_pin] 0.5
    pin rfout_n metal4 $x [at n $u_pin] 0.5
}

select top cell
gds write ebeseg_out.gds
quit -noprompt
