# Transmission-gate switch layout, drawn with the kit's device generators
set out build/layout/switch.gds
if {[info exists env(LAYOUT_GDS)]} {
    set out $env(LAYOUT_GDS)
}

load switch
box 0 0 0 0
snap internal

# geometry helpers, in um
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

# one third-metal track per net, reached on second metal
array set track {}

proc drop {net x y} {
    global track
    via1 $x $y
    set level $track($net)
    rect metal2 [expr {$x - 0.07}] [expr {min($y, $level)}] [expr {$x + 0.07}] [expr {max($y, $level)}]
    via2 $x $level
}

# device placement
array set device {}

proc place {name type x args} {
    global device
    magic::gencell sky130::$type $name {*}$args guard 1 topc 1 botc 0
    select cell $name
    move to [grid $x]um 0um
    set bounds [box values]
    select clear
    set device($name) [lmap value $bounds {expr {$value / 200.0}}]
    return [lindex $device($name) 2]
}

proc center {name} {
    global device
    lassign $device($name) x1 y1 x2 y2
    return [list [grid [expr {($x1 + $x2) / 2}]] [grid [expr {($y1 + $y2) / 2}]]]
}

# The ring's contact strip lies 0.265 um inside the device's bounding box.
proc tap {name net} {
    global device
    lassign $device($name) x1 y1 x2 y2
    set x [expr {$x1 + 0.265}]
    set y [expr {($y1 + $y2) / 2}]
    pad viali $x $y 0.17 0.17
    drop $net $x $y
}

# Each device is one diffusion of three fingers, columns a b b a with the
# dummy in the middle, so both main fingers see the dummy on one side and
# the ring on the other. The b columns and the dummy are side b.
set columns {a b b a}

# n device left, p device right in its own well
set x [place xn sky130_fd_pr__nfet_01v8_lvt 0 w 0.42 l 0.15 nf 3] ;# M1 as the outer fingers, its half-size dummy M3 between them on one diffusion
set x [place xp sky130_fd_pr__pfet_01v8_lvt [expr {$x + 0.5}] w 0.42 l 0.35 nf 3] ;# M2 as the outer fingers, its dummy M4 between, at the shortest LVT length
set right $x
set top [expr {max([lindex $device(xn) 3], [lindex $device(xp) 3])}]

# Side b runs alone below the devices, beside vss only, and side a above
# them, with vdd between it and the gates. A wire from b to a or to a gate
# would couple a plate or a clock into the summing node while the switch
# is open.
set track_pitch 0.7
set k 0
foreach net {b vss} {
    set track($net) [expr {-0.5 - $k * $track_pitch}]
    incr k
}
set k 0
foreach net {a vdd on on_b} {
    set track($net) [expr {$top + 0.5 + $k * $track_pitch}]
    incr k
}

# n device
# At 0.15 um the generator stretches the finger pitch to 0.48 um and puts
# the gate contacts of the outer fingers below the diffusion and of the
# middle finger above it.
lassign [center xn] cx cy
set pitch 0.48
set k 0
foreach net $columns {
    drop $net [expr {$cx + ($k - 1.5) * $pitch}] $cy
    incr k
}

# Outer gates are joined under the diffusion and leave beyond the last
# column, clear of the column drops.
set gate_y [expr {$cy - 0.485}]
set exit [expr {$cx + 1.5 * $pitch + 0.425}]
rect metal1 [expr {$cx - $pitch - 0.145}] [expr {$gate_y - 0.115}] [expr {$exit + 0.13}] [expr {$gate_y + 0.115}]
drop on $exit $gate_y

# The dummy's gate contact sits above the diffusion; its via is moved up
# to keep clear of the b columns.
drop on_b $cx [expr {$cy + 0.54}]
tap xn vss

# p device: every gate contact above the diffusion, which sits 0.18 um
# below the centre
# The outer gate vias sit 35 nm in from their contacts to clear the drops
# of the a columns beside them.
lassign [center xp] cx cy
set pitch 0.64
set mid [expr {$cy - 0.18}]
set k 0
foreach net $columns {
    drop $net [expr {$cx + ($k - 1.5) * $pitch}] $mid
    incr k
}
foreach net {on_b on on_b} offset {-0.605 0 0.605} {
    drop $net [expr {$cx + $offset}] [expr {$cy + 0.35}]
}
tap xp vdd

# tracks across the cell and port labels at their left ends
set left -0.4
set right [expr {$right + 0.4}]
set k 0
foreach port {a b on on_b vdd vss} {
    set y $track($port)
    rect metal3 $left [expr {$y - 0.2}] $right [expr {$y + 0.2}]
    box values [internal $left] [internal [expr {$y - 0.2}]] [internal [expr {$left + 0.4}]] [internal [expr {$y + 0.2}]]
    label $port c metal3
    port make [incr k]
}

# checks and output
select top cell
drc catchup
drc count total
file mkdir [file dirname $out]
gds write $out
quit -noprompt
