# Transmission-gate switch layout, drawn with the kit's device generators
set out build/layout/switch.gds
if {[info exists env(LAYOUT_GDS)]} {
    set out $env(LAYOUT_GDS)
}

load switch
box 0 0 0 0
snap internal

source layout/geometry.tcl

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
proc tap {name net side} {
    global device
    lassign $device($name) x1 y1 x2 y2
    if {$side eq "left"} {
        set x [expr {$x1 + 0.265}]
        set y [expr {($y1 + $y2) / 2}]
    } else {
        set x [expr {$x1 + 0.48}]
        set y [expr {$y2 - 0.265}]
    }
    pad viali $x $y 0.17 0.17
    drop $net $x $y
}

# The dummy's outer column joins its inner one on first metal below the
# diffusion, so that side b needs one drop fewer past the ring.
proc connect_columns {cx y pitch} {
    global columns
    set k 0
    foreach net $columns {
        drop $net [expr {$cx + ($k - 1.5) * $pitch}] $y
        incr k
    }
    rect metal1 [expr {$cx + 0.5 * $pitch - 0.13}] [expr {$y - 0.4}] [expr {$cx + 1.5 * $pitch + 0.13}] [expr {$y - 0.15}]
}

# On the right-plate switches side a is the summing node, so whatever it
# couples to vdd or to a clock line lands on the integrating capacitor
# (2 fF on 0.77 pF is about -52 dB of supply rejection). Each device is one
# diffusion of three fingers with columns b a b b. The main fingers share
# the one a column in the middle, which keeps a away from the ring and
# halves its junction to the n-well, and the dummy takes the last finger.
set columns {b a b}

# n device left, p device right in its own well, every gate contact above
# the diffusion
# At 0.15 um the generator would alternate the gate contacts above and
# below the diffusion. We stretch the finger pitch to 0.6 um instead, so
# that all three fit above it and no gate line comes near the a drops.
set x [place xn sky130_fd_pr__nfet_01v8_lvt 0 w 0.42 l 0.15 nf 3 min_allc 0 min_effl 0.305] ;# M1 as fingers 1 and 2 around a, its half-size dummy M3 as finger 3
set x [place xp sky130_fd_pr__pfet_01v8_lvt [expr {$x + 0.5}] w 0.42 l 0.35 nf 3] ;# M2 as fingers 1 and 2 around a, its dummy M4 as finger 3, at the shortest LVT length
set right $x
set top [expr {max([lindex $device(xn) 3], [lindex $device(xp) 3])}]
set bottom [expr {min([lindex $device(xn) 1], [lindex $device(xp) 1])}]

# Gates and vdd come in from above. Below the devices the vss track runs
# first, then a, then b, so a's trunk lies over the substrate clear of
# the n-well, with vss between it and everything that moves with vdd.
set track_pitch 0.7
set k 0
foreach net {vss a b} {
    set track($net) [expr {$bottom - 0.5 - $k * $track_pitch}]
    incr k
}
set k 0
foreach net {vdd on on_b} {
    set track($net) [expr {$top + 0.5 + $k * $track_pitch}]
    incr k
}

# n device
# The diffusion sits 0.155 um below the ring's centre and the gate
# contacts 0.485 um above the diffusion's centre. The gate vias sit 30 nm
# above their contacts to clear the columns' first metal.
lassign [center xn] cx cy
set pitch 0.6
set mid [expr {$cy - 0.155}]
connect_columns $cx $mid $pitch
foreach net {on on on_b} offset {-1 0 1} {
    drop $net [expr {$cx + $offset * $pitch}] [expr {$mid + 0.515}]
}
tap xn vss left

# p device
# The diffusion sits 0.18 um below the ring's centre and the gate
# contacts 0.53 um above the diffusion's centre.
lassign [center xp] cx cy
set pitch 0.64
set mid [expr {$cy - 0.18}]
connect_columns $cx $mid $pitch
foreach net {on_b on_b on} offset {-1 0 1} {
    drop $net [expr {$cx + $offset * $pitch}] [expr {$mid + 0.53}]
}
# The well is tapped on the ring's top side, away from the b drops.
tap xp vdd top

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
