source layout/draw.tcl
file mkdir build/layout
cd build/layout
foreach old [glob -nocomplain *.mag] { file delete $old }
drc off
load ebeseg_drv -silent

proc via12 {x y} { via1 $x $y; via2 $x $y }

# the generator takes the width of one finger
proc nfet {name x y orient w l nf} {
    device $name sky130_fd_pr__nfet_01v8 $x $y $orient w $w l $l nf $nf guard 0
}
proc pfet {name x y orient w l nf} {
    device $name sky130_fd_pr__pfet_01v8 $x $y $orient w $w l $l nf $nf guard 0
}

# wmax 0 lets the fixed-width generators draw the schematic's 1 and 2 um widths
proc resistor {name x y w l {orient none} {model sky130_fd_pr__res_high_po_1p41}} {
    device $name $model $x $y $orient w $w l $l wmax 0 guard 0
}

# The generator contacts alternate fingers top and bottom at L = 0.15, so poly bars tie every finger at both ends.
# Every gate contact, used or not, gets enough metal1 for the minimum area.
proc gates {x y sign half fingers lift} {
    set first [expr {-($fingers - 1) * 0.24}]
    set last [expr {($fingers - 1) * 0.24}]
    if {$fingers > 1} {
        rect poly [expr {$x + $sign * ($first - 0.075)}] [expr {$y + $half + 0.11}] \
            [expr {$x + $sign * ($last + 0.165)}] [expr {$y + $half + 0.44 + $lift}]
        rect poly [expr {$x + $sign * ($first - 0.165)}] [expr {$y - $half - 0.11}] \
            [expr {$x + $sign * ($last + 0.075)}] [expr {$y - $half - 0.44 - $lift}]
    }
    for {set k 0} {$k < $fingers} {incr k} {
        set xk [expr {$x + $sign * ($first + 0.48 * $k)}]
        set ends [expr {$fingers == 1 ? {1 -1} : ($k % 2 ? {1} : {-1})}]
        foreach end $ends {
            set inner [expr {$y + $end * ($half + 0.16 + $lift)}]
            set outer [expr {$y + $end * ($half + 0.45 + $lift)}]
            rect metal1 [expr {$xk - 0.145}] $inner [expr {$xk + 0.145}] $outer
        }
    }
}

# tap rows
proc taprow {kind y x1 x2 {metal 1}} {
    if {$kind eq "p"} { set diff psubdiff; set cont psubdiffcont } else { set diff nsubdiff; set cont nsubdiffcont }
    rect $diff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect $cont [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect locali [expr {$x1 + 0.12}] [expr {$y - 0.17}] [expr {$x2 - 0.12}] [expr {$y + 0.17}]
    if {$metal} {
        rect viali [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
        rect metal1 [expr {$x1 + 0.24}] [expr {$y - 0.145}] [expr {$x2 - 0.24}] [expr {$y + 0.145}]
    }
}
proc tapcontact {x y} {
    pad viali $x $y 0.085
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.16}] [expr {$x + 0.145}] [expr {$y + 0.16}]
}

# eight unit columns in the output stage order, replica driver in the middle
set pitch 10.5
set replica_width 21.0
set margin 4.0
set width [expr {2 * $margin + 8 * $pitch + $replica_width}]
set left 0.4
set right [expr {$width - 0.4}]
set xr [expr {$margin + 4 * $pitch + $replica_width / 2.0}]
set p_order {d c a d d b c d}
set n_order {d c b d d a c d}
set columns {}
for {set i 0} {$i < 8} {incr i} {
    set x [expr {$margin + $pitch / 2.0 + $i * $pitch + ($i >= 4 ? $replica_width : 0)}]
    lappend columns $x
}

# rows, bottom to top
set y_tap_low 0.8
set y_clamp 2.6
set y_vss_low 2.35
set y_ens_low {a 4.3 b 5.0 c 5.7 d 6.4}
set y_in_n 7.1
set y_in_p 7.8
set y_vtail 8.5
set y_pair 13.5
set y_vss_pair 11.5
set y_tail 15.5
set y_tail_cross {a 15.5 b 16.5}
set y_tap_mid 18.8
set y_load 23.6
set y_cm {a 27.6 b 28.3 c 29.0 d 29.7}
set y_rcm 37.8
set y_pfet 37.8
set y_vdd 36.8
set y_sw_local 39.8
set y_inj_drain 34.0
set y_ntap 44.65
set y_vpark 45.65
set y_ens_high {a 46.3 b 47.0 c 47.7 d 48.4}
set y_ig {a 49.1 b 49.8 c 50.5 d 51.2}
set y_sw {c 51.9 d 52.6}
set y_tap_high 53.6
set y_bias 55.3
set y_in_feed 56.3
set y_cap 70.3
set top 83.6

# full-width lines
hwire metal2 $left $right $y_vss_low
hwire metal2 $left $right $y_vss_pair
hwire metal2 $left $right $y_tap_mid
hwire metal2 $left $right $y_tap_high
hwire metal2 $left $right $y_vtail
hwire metal2 $left $right $y_in_p
hwire metal2 $left $right $y_in_n
hwire metal2 $left $right $y_vdd
foreach group [list $y_ens_low $y_ens_high $y_ig $y_cm $y_sw] {
    foreach {section y} $group { hwire metal2 $left $right $y }
}
foreach {section y} $y_tail_cross { hwire metal4 $margin [expr {$width - $margin}] $y 0.5 }

# substrate taps
taprow p $y_tap_low 1.2 [expr {$width - 1.2}]
taprow p $y_tap_mid 1.2 [expr {$width - 1.2}]
taprow p $y_tap_high 1.2 [expr {$width - 1.2}]

# pfet well islands between the common-mode resistors, each tied to vdd between its devices
set islands {}
set first [lindex $columns 0]
set last [lindex $columns 7]
lappend islands [expr {$first - 5.5}] [expr {$first - 2.0}] [expr {$first - 5.0}]
for {set i 0} {$i < 7} {incr i} {
    set x [lindex $columns $i]
    if {$i == 3} {
        lappend islands [expr {$x + 2.0}] [expr {$xr - 8.2}] [expr {$x + 5.45}]
        lappend islands [expr {$xr + 3.25}] [expr {[lindex $columns 4] - 2.0}] [expr {$xr + 7.5}]
    } else {
        lappend islands [expr {$x + 2.0}] [expr {[lindex $columns [expr {$i + 1}]] - 2.0}] [expr {$x + 5.25}]
    }
}
lappend islands [expr {$last + 2.0}] [expr {$last + 5.5}] [expr {$last + 5.0}]
foreach {x1 x2 xw} $islands {
    rect nwell $x1 31.8 $x2 45.4
    taprow n $y_ntap [expr {$x1 + 0.3}] [expr {$x2 - 0.3}] 0
    tapcontact $xw $y_ntap
    vwire metal1 $xw $y_vdd $y_ntap 0.29
    via1 $xw $y_vdd
}

# edge spines, vss on both sides and the section enables on the left
foreach x [list 0.8 [expr {$width - 0.8}]] {
    vwire metal3 $x $y_vss_low $y_tap_high 0.3
    foreach y [list $y_vss_low $y_vss_pair $y_tap_mid $y_tap_high] { via2 $x $y }
}
set x 1.5
foreach section {a b c d} {
    set low [dict get $y_ens_low $section]
    set high [dict get $y_ens_high $section]
    vwire metal3 $x $low $high 0.3
    via2 $x $low
    via2 $x $high
    set x [expr {$x + 0.7}]
}

# unit column, p half on the left mirroring the n half
set unit_count {a 0 b 0 c 0 d 0}
set tail_count {a 0 b 0}
proc unit_column {x0 p_section n_section} {
    global y_tap_low y_clamp y_vss_low y_ens_low y_in_n y_in_p y_vtail y_pair y_vss_pair y_tail \
        y_tail_cross y_tap_mid y_load y_cm y_rcm y_pfet y_vdd y_sw_local y_inj_drain y_ntap \
        y_ens_high y_ig y_sw y_tap_high unit_count tail_count

    set index [dict get $unit_count $p_section]
    dict incr unit_count $p_section
    set tag [string toupper $p_section]
    if {$p_section in {c d}} { set tag "$tag$index" }

    foreach side {p n} sign {-1 1} section [list $p_section $n_section] {
        set up [string toupper $section]
        set name ${up}_[string toupper $side]
        if {$section in {c d}} { append name "$index" }
        set xg [expr {$x0 + $sign * 1.4}]

        # input device, output wire straight down to the pin
        nfet MIN_$name $xg $y_pair [expr {$sign < 0 ? "mirror" : "none"}] 6 0.15 2
        gates $xg $y_pair $sign 3.0 2 0
        via12 $xg $y_pair
        foreach dx {-0.48 0.48} { via1 [expr {$xg + $dx}] $y_tail }
        set xgate [expr {$xg - $sign * 0.24}]
        set y_in [expr {$side eq "p" ? $y_in_p : $y_in_n}]
        vwire metal1 $xgate [expr {$y_pair - 3.305}] $y_in 0.29
        via1 $xgate $y_in
        vwire metal3 $xg 0 [expr {$y_load - 2.5}] 0.3
        pin g${section}_$side metal3 $xg 0.3

        # tail pair, drains outside, sources between
        foreach u {2.9 4.3} part {0 1} {
            if {$section in {a b}} {
                set number [dict get $tail_count $section]
                dict incr tail_count $section
                set tname MTAIL_$up$number
            } else {
                set tname MTAIL_$up[expr {$side eq "p" ? $part : $part + 2}]_$index
            }
            set xt [expr {$x0 + $sign * $u}]
            nfet $tname $xt $y_pair none 8 0.5 1
            vwire metal1 $xt [expr {$y_pair - 4.275}] $y_vtail 0.29
            via1 $xt $y_vtail
        }
        foreach u {3.295 3.905} { via1 [expr {$x0 + $sign * $u}] $y_vss_pair }
        foreach u {2.505 4.695} { via1 [expr {$x0 + $sign * $u}] $y_tail }
        hwire metal2 [expr {$x0 + $sign * 0.92}] [expr {$x0 + $sign * 4.695}] $y_tail
        # the halves of sections a and b sit three columns apart, so their tails meet on metal4
        if {$section in {a b}} {
            set xs [expr {$x0 + $sign * 3.6}]
            set yx [dict get $y_tail_cross $section]
            via2 $xs $y_tail
            vwire metal3 $xs $y_tail $yx 0.5
            via3 $xs $yx
        }

        # off clamp, drain under the output wire
        set xc [expr {$x0 + $sign * 1.18}]
        nfet MCLAMP_$name $xc $y_clamp none 1 0.15 1
        gates $xc $y_clamp 1 0.5 1 0
        via12 $xg [expr {$y_clamp + 0.25}]
        via1 [expr {$x0 + $sign * 0.96}] $y_vss_low
        set y_en [dict get $y_ens_low $section]
        vwire metal1 $xc [expr {$y_clamp + 0.805}] $y_en 0.29
        via1 $xc $y_en

        # load resistor to the section's common-mode line
        resistor RLOAD_$name $xg $y_load 2 3.5321
        via12 $xg [expr {$y_load - 2.5}]
        set y_c [dict get $y_cm $section]
        vwire metal1 $xg [expr {$y_load + 2.5}] $y_c 0.32
        via1 $xg $y_c

        # substrate ties
        vwire metal1 [expr {$x0 + $sign * 3.0}] $y_tap_low $y_vss_low 0.29
        via1 [expr {$x0 + $sign * 3.0}] $y_vss_low
        via1 [expr {$x0 + $sign * 4.6}] $y_tap_mid
        via1 [expr {$x0 + $sign * 4.6}] $y_tap_high
    }
    if {$p_section in {c d}} {
        hwire metal2 [expr {$x0 - 0.92}] [expr {$x0 + 0.92}] $y_tail
    }

    # common-mode resistor, drain switch and injector of the column's own unit
    set y_c [dict get $y_cm $p_section]
    resistor RCM_$tag $x0 $y_rcm 2 10.4523
    vwire metal1 $x0 [expr {$y_rcm - 6.225}] $y_c 0.32
    via1 $x0 $y_c
    set y_switch_top $y_sw_local
    if {$p_section in {c d}} { set y_switch_top [dict get $y_sw $p_section]; via1 $x0 $y_switch_top }
    vwire metal1 $x0 $y_sw_local [expr {max($y_switch_top, $y_rcm + 6.225)}] 0.32
    via1 $x0 $y_sw_local

    set xs [expr {$x0 - 3.3}]
    pfet MSW_$tag $xs $y_pfet none 6 0.15 4
    gates $xs $y_pfet 1 3.0 4 0.045
    foreach dx {-0.96 0 0.96} { via1 [expr {$xs + $dx}] $y_vdd }
    foreach dx {-0.48 0.48} { via1 [expr {$xs + $dx}] $y_sw_local }
    set y_en [dict get $y_ens_high $p_section]
    vwire metal1 [expr {$xs - 0.24}] [expr {$y_pfet + 3.32}] $y_en 0.29
    via1 [expr {$xs - 0.24}] $y_en

    set xi [expr {$x0 + 3.3}]
    pfet MINJ_$tag $xi $y_pfet none 10 0.15 4
    gates $xi $y_pfet 1 5.0 4 0.045
    foreach dx {-0.96 0 0.96} { via1 [expr {$xi + $dx}] $y_sw_local }
    hwire metal2 [expr {$xs - 0.48}] [expr {$xi + 0.96}] $y_sw_local
    foreach dx {-0.48 0.48} { via1 [expr {$xi + $dx}] $y_inj_drain }
    hwire metal2 [expr {$xi - 0.48}] [expr {$xi + 0.48}] $y_inj_drain
    via2 $xi $y_inj_drain
    vwire metal3 $xi $y_c $y_inj_drain 0.3
    via2 $xi $y_c
    set y_g [dict get $y_ig $p_section]
    vwire metal1 [expr {$xi - 0.24}] [expr {$y_pfet + 5.32}] $y_g 0.29
    via1 [expr {$xi - 0.24}] $y_g
}

for {set i 0} {$i < 8} {incr i} {
    unit_column [lindex $columns $i] [lindex $p_order $i] [lindex $n_order $i]
}

# replica driver at quarter scale
foreach side {p n} sign {-1 1} {
    set name [string toupper $side]
    set xm [expr {$xr + $sign * 8.75}]
    set xd [expr {$xr + $sign * 8.97}]
    set y_min [expr {$y_pair + 1.0}]
    nfet MIN_R_$name $xm $y_min [expr {$sign < 0 ? "mirror" : "none"}] 3 0.15 1
    gates $xm $y_min 1 1.5 1 0
    via12 $xd [expr {$y_pair + 0.2}]
    via1 [expr {$xr + $sign * 8.53}] $y_tail
    rect metal1 [expr {$xm - 0.145}] [expr {$y_pair - 1.3}] [expr {$xm + 0.145}] [expr {$y_min - 1.775}]
    via1 $xm [expr {$y_pair - 1.3}]
    vwire metal3 $xd 0 [expr {$y_load + 2.5}] 0.3
    via12 $xd [expr {$y_load + 2.5}]
    pin gr_$side metal3 $xd 0.3

    # four loads in series, output at the outer end
    foreach k {0 1 2 3} {
        resistor RLOAD_R_$name$k [expr {$xr + $sign * (1.25 + 2.5 * $k)}] $y_load 2 3.5321
    }
    foreach {k y} [list 0 [expr {$y_load - 2.5}] 1 [expr {$y_load + 2.5}] 2 [expr {$y_load - 2.5}]] {
        rect metal1 [expr {$xr + $sign * (1.25 + 2.5 * $k)}] [expr {$y - 0.5}] [expr {$xr + $sign * (3.75 + 2.5 * $k)}] [expr {$y + 0.5}]
    }
    vwire metal1 [expr {$xr + $sign * 3.0}] $y_tap_low $y_vss_low 0.29
    via1 [expr {$xr + $sign * 3.0}] $y_vss_low
    foreach dx {4.0 9.6} {
        via1 [expr {$xr + $sign * $dx}] $y_tap_mid
        via1 [expr {$xr + $sign * $dx}] $y_tap_high
    }
}
rect metal1 [expr {$xr - 1.25}] [expr {$y_load + 2.0}] [expr {$xr + 1.25}] [expr {$y_load + 3.0}]
hwire metal2 [expr {$xr - 8.53}] [expr {$xr + 8.53}] $y_tail
hwire metal2 [expr {$xr - 8.75}] [expr {$xr + 8.75}] [expr {$y_pair - 1.3}]

nfet MTAIL_R $xr $y_pair none 8 0.5 1
vwire metal1 $xr [expr {$y_pair - 4.275}] $y_vtail 0.29
via1 $xr $y_vtail
via1 [expr {$xr - 0.395}] $y_tail
via1 [expr {$xr + 0.395}] $y_vss_pair

# replica common-mode resistor, four in series from the switch down to cm_r
foreach name {R0 R1 R2 R3} dx {-6.25 -3.75 -1.25 1.25} {
    resistor RCM_$name [expr {$xr + $dx}] $y_rcm 2 10.4523
}
foreach {x1 x2 y} [list -6.25 -3.75 [expr {$y_rcm + 6.225}] -3.75 -1.25 [expr {$y_rcm - 6.225}] -1.25 1.25 [expr {$y_rcm + 6.225}]] {
    rect metal1 [expr {$xr + $x1}] [expr {$y - 0.5}] [expr {$xr + $x2}] [expr {$y + 0.5}]
}
set x_cmr [expr {$xr + 1.25}]
set x_swr [expr {$xr - 6.25}]
vwire metal1 $x_cmr [expr {$y_load + 2.5}] $y_inj_drain 0.32
via1 $x_cmr $y_inj_drain
vwire metal1 $x_swr [expr {$y_rcm - 6.225}] $y_sw_local 0.32
via1 $x_swr $y_sw_local

# replica switch, held on, and injector on vpark, in the wells beside the resistors
set x_msw [expr {$xr - 8.75}]
pfet MSW_R $x_msw $y_pfet none 6 0.15 1
gates $x_msw $y_pfet 1 3.0 1 0.045
via1 [expr {$x_msw - 0.22}] $y_vdd
via1 [expr {$x_msw + 0.22}] $y_sw_local
vwire metal1 $x_msw [expr {$y_pfet + 3.35}] $y_tap_high 0.29
set x_minj [expr {$xr + 3.9}]
pfet MINJ_R $x_minj $y_pfet none 10 0.15 1
gates $x_minj $y_pfet 1 5.0 1 0.045
via1 [expr {$x_minj + 0.22}] $y_sw_local
hwire metal2 [expr {$x_msw + 0.22}] [expr {$x_minj + 0.22}] $y_sw_local
via1 [expr {$x_minj - 0.22}] $y_inj_drain
hwire metal2 $x_cmr [expr {$x_minj - 0.22}] $y_inj_drain
vwire metal1 $x_minj [expr {$y_pfet + 5.35}] $y_vpark 0.29
via1 $x_minj $y_vpark
hwire metal2 $x_minj [expr {$x_minj + 2.5}] $y_vpark
pin vpark metal2 [expr {$x_minj + 2.0}] $y_vpark

# input coupling and bias, fed down the middle to the pair lines
set x_in_p [expr {$xr - 5.0}]
set x_in_n [expr {$xr + 5.0}]
vwire metal3 $x_in_p $y_in_p $y_in_feed 0.3
via2 $x_in_p $y_in_p
vwire metal3 $x_in_n $y_in_n $y_in_feed 0.3
via2 $x_in_n $y_in_n
vwire metal3 $xr [expr {$y_pair - 1.3}] $y_bias 0.3
via2 $xr [expr {$y_pair - 1.3}]

foreach side {p n} sign {-1 1} {
    set name [string toupper $side]
    set xb [expr {$xr + $sign * 18.865}]
    resistor RBIAS_$name $xb $y_bias 1 29.5709 turn sky130_fd_pr__res_high_po_0p69
    set x_inner [expr {$xb - $sign * 15.785}]
    set x_outer [expr {$xb + $sign * 15.785}]
    via12 $x_inner $y_bias
    hwire metal3 $x_inner $xr $y_bias 0.3
    via12 $x_outer $y_bias
    vwire metal3 $x_outer $y_bias $y_in_feed 0.3
    set x_feed [expr {$side eq "p" ? $x_in_p : $x_in_n}]
    hwire metal3 $x_outer $x_feed $y_in_feed 0.3
    via3 $x_feed $y_in_feed
    vwire metal4 $x_feed $y_in_feed [expr {$y_cap - 11.5}] 0.5

    device CIN_$name sky130_fd_pr__cap_mim_m3_1 [expr {$xr + $sign * 15.0}] $y_cap [expr {$sign < 0 ? "mirror" : "none"}] w 24.3 l 24.3
    rect metal3 [expr {$xr + $sign * 14.0}] [expr {$y_cap + 12.0}] [expr {$xr + $sign * 16.0}] $top
    pin rfin_$side metal3 [expr {$xr + $sign * 15.0}] [expr {$top - 0.3}]
}
pin vincm metal3 $xr $y_bias

# ports on the lines
pin vss metal2 [expr {$left + 1.6}] $y_vss_low
pin vdd metal2 [expr {$left + 1.6}] $y_vdd
pin vtail metal2 [expr {$left + 1.6}] $y_vtail
foreach section {a b c d} {
    pin ens_$section metal2 [expr {$left + 5.0}] [dict get $y_ens_low $section]
    pin ig_$section metal2 [expr {$left + 1.6}] [dict get $y_ig $section]
}

select top cell
gds write ebeseg_drv.gds
quit -noprompt
