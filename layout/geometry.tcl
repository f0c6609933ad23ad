# Drawing primitives shared by the cell scripts, in um
# Magic's internal grid is 5 nm with this kit, so 200 units make one um.
proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc internal {value} {
    return [expr {round($value * 200.0)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
    paint $layer
}

proc pad {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

proc via1 {x y} {
    pad metal1 $x $y 0.26 0.32
    pad metal2 $x $y 0.26 0.32
    pad via1 $x $y 0.26 0.26
}

proc via2 {x y} {
    pad metal2 $x $y 0.28 0.37
    pad metal3 $x $y 0.33 0.33
    pad via2 $x $y 0.28 0.28
}

proc via3 {x y} {
    pad metal3 $x $y 0.32 0.39
    pad metal4 $x $y 0.33 0.33
    pad via3 $x $y 0.32 0.32
}
