# ------------------------------------------------------------------------------------------
# draw.tcl  drawing helpers shared by the layout scripts
# ------------------------------------------------------------------------------------------
# Every coordinate is in um.

proc rect {layer x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]
    set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]
    set yb [expr {max($y1, $y2)}]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# one cut between metal n and metal n+1, with pads on both (0.4 um where a pad stands
# alone, for the minimum area)
proc via {n x y {pad 0.3}} {
    set lower metal$n
    set upper metal[expr {$n + 1}]
    set h [expr {$pad / 2.0}]
    rect $lower [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect $upper [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc stack {from to x y} {
    for {set n $from} {$n < $to} {incr n} {via $n $x $y 0.4}
}

# M4 riser from an M3 bar or track at y1 to another at y2
proc riser {x y1 y2} {
    via 3 $x $y1
    via 3 $x $y2
    vwire metal4 $x $y1 $y2
}

proc port_label {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

proc place {cell x y {orient ""}} {
    box values ${x}um ${y}um ${x}um ${y}um
    if {$orient eq ""} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orient child 0 0
    }
}
