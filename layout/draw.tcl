# drawing primitives of the layout scripts, coordinates in um on the 5 nm grid;
# a script sources this file from the project root, before it changes folder

snap internal

proc um {value} { return [expr {round($value * 200.0)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc pad {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# wires by their centre line; each end runs on by half the width, so that two wires meeting at a corner overlap
proc hwire {layer x1 x2 y {width 0.32}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.32}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# vias with their landing pads
proc via1 {x y} { pad metal1 $x $y 0.16; pad metal2 $x $y 0.16; pad via1 $x $y 0.13 }
proc via2 {x y} { pad metal2 $x $y 0.19; pad metal3 $x $y 0.17; pad via2 $x $y 0.14 }
proc via3 {x y} { pad metal3 $x $y 0.25; pad metal4 $x $y 0.25; pad via3 $x $y 0.16 }

# a port label on metal drawn already
proc pin {name layer x y {half 0.15}} {
    box values [um [expr {$x - $half}]] [um [expr {$y - $half}]] [um [expr {$x + $half}]] [um [expr {$y + $half}]]
    label $name c $layer
    port make
}

# kit device centred at x y; mirror turns it left to right, flip top to bottom, turn a quarter
proc device {name model x y orient args} {
    box values 0 0 0 0
    magic::gencell sky130::$model $name {*}$args
    select cell $name
    switch -- $orient {
        mirror { sideways }
        flip { upsidedown }
        turn { rotate 90 }
    }
    set bounds [select bbox]
    set dx [expr {[um $x] - ([lindex $bounds 0] + [lindex $bounds 2]) / 2}]
    set dy [expr {[um $y] - ([lindex $bounds 1] + [lindex $bounds 3]) / 2}]
    if {$dx > 0} { move e $dx } elseif {$dx < 0} { move w [expr {-$dx}] }
    if {$dy > 0} { move n $dy } elseif {$dy < 0} { move s [expr {-$dy}] }
    select clear
}
