# Miller op-amp layout (opamp or opamp3), sizes read from the cell's netlist
set cell opamp
if {[info exists env(LAYOUT_CELL)]} {
    set cell $env(LAYOUT_CELL)
}
set out build/layout/$cell.gds
if {[info exists env(LAYOUT_GDS)]} {
    set out $env(LAYOUT_GDS)
}

# device sizes and nets
array set size {}
set inside 0
set source [open cells/$cell.cir]
foreach line [split [read $source] \n] {
    if {[regexp {^\.subckt\s+(\S+)} $line -> name]} {
        set inside [expr {$name eq $cell}]
        continue
    }
    if {!$inside || ![regexp -nocase {^X} $line]} {
        continue
    }
    set fields [split [regsub -all {\s+} [lindex [split $line \$] 0] " "] " "]
    set name [string tolower [lindex $fields 0]]
    set params {nf 1}
    set words {}
    foreach field [lrange $fields 1 end] {
        if {[regexp {^(\w+)=(\S+)$} $field -> key value]} {
            lappend params [string tolower $key] $value
        } elseif {$field ne ""} {
            lappend words $field
        }
    }
    set size($name) [dict merge $params [dict create nets [lrange $words 0 end-1] type [lindex $words end]]]
}
close $source

proc param {name key} {
    global size
    return [dict get $size($name) $key]
}

load $cell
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

proc via3 {x y} {
    pad metal3 $x $y 0.32 0.39
    pad metal4 $x $y 0.33 0.33
    pad via3 $x $y 0.32 0.32
}

# one fourth-metal track per net, reached on third metal
set track_pitch 1.0
array set track {}

proc drop {net x y} {
    global track extent side
    set key $side,$net
    if {![info exists extent($key)] || $extent($key) < $x} {
        set extent($key) $x
    }
    via2 $x $y
    set level $track($net)
    rect metal3 [expr {$x - 0.15}] [expr {min($y, $level)}] [expr {$x + 0.15}] [expr {max($y, $level)}]
    via3 $x $level
}

# device placement
array set device {}

proc place {name type x y args} {
    global device
    if {[string match *fet* $type]} {
        lappend args guard 1 topc 1 botc 0
    }
    magic::gencell sky130::$type $name {*}$args
    select cell $name
    move to [grid $x]um [grid $y]um
    set bounds [box values]
    select clear
    set x1 [expr {[lindex $bounds 0] / 200.0}]
    set y1 [expr {[lindex $bounds 1] / 200.0}]
    set x2 [expr {[lindex $bounds 2] / 200.0}]
    set y2 [expr {[lindex $bounds 3] / 200.0}]
    set device($name) [list $x1 $y1 $x2 $y2]
    return $x2
}

proc center {name} {
    global device
    lassign $device($name) x1 y1 x2 y2
    return [list [grid [expr {($x1 + $x2) / 2}]] [grid [expr {($y1 + $y2) / 2}]]]
}

# Ring taps leave through a first-metal stub on the left side of the ring,
# whose contact strip lies 0.265 um inside the cell's bounding box.
proc tap {name net} {
    global device
    lassign $device($name) x1 y1 x2 y2
    set ring [expr {$x1 + 0.265}]
    set y [expr {($y1 + $y2) / 2}]
    set x [expr {$ring - 0.9}]
    pad viali $ring $y 0.17 0.17
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.145}] [expr {$ring + 0.115}] [expr {$y + 0.145}]
    via1 $x $y
    drop $net $x $y
}

proc via1_flat {x y} {
    pad metal1 $x $y 0.32 0.26
    pad metal2 $x $y 0.32 0.26
    pad via1 $x $y 0.26 0.26
}

# Every diffusion column and every gate contact drops to its own net's track.
# The generator centres the guard ring, so with gate contacts on top only the
# diffusion sits 0.155 um (n) or 0.18 um (p) below the centre.
# Fingers under 0.71 um of pitch are too close for a drop each, so there the
# columns of one net are strapped on second metal and drop once.
# Under 0.35 um of length a device of several fingers has the contacts of even
# fingers below the diffusion and of odd fingers above it.
proc wire_fet {name kind w l columns gates {jog 0}} {
    lassign [center $name] cx cy
    set pitch [expr {$l + 0.29}]
    set stagger [expr {$l < 0.35 && [llength $gates] > 1}]
    if {$stagger} {
        set mid $cy
        set gap 0
    } elseif {$kind eq "n"} {
        set mid [expr {$cy - 0.155}]
        set gap 0.16
    } else {
        set mid [expr {$cy - 0.18}]
        set gap 0.205
    }
    set nf [llength $gates]
    set strap [expr {$nf > 1 && $pitch < 1.0}]
    set first [expr {$cx - $nf / 2.0 * $pitch}]
    set last [expr {$cx + $nf / 2.0 * $pitch}]
    set span [expr {$last - $first}]

    if {$strap} {
        set level [dict create [lindex $columns 0] [expr {$mid - 0.3}] [lindex $columns 1] [expr {$mid + 0.3}]]
        foreach net [lrange $columns 0 1] {
            set y [dict get $level $net]
            rect metal2 $first [expr {$y - 0.13}] $last [expr {$y + 0.13}]
        }
        set k 0
        foreach net $columns {
            via1 [expr {$cx + ($k - $nf / 2.0) * $pitch}] [dict get $level $net]
            incr k
        }
        drop [lindex $columns 0] $first [dict get $level [lindex $columns 0]]
        drop [lindex $columns 1] $last [dict get $level [lindex $columns 1]]
    } else {
        set k 0
        foreach net $columns {
            set x [expr {$cx + ($k - $nf / 2.0) * $pitch}]
            via1 $x $mid
            if {$jog} {
                set to [expr {$x + ($k == 0 ? -0.6 : 0.6)}]
                rect metal2 [expr {min($x, $to)}] [expr {$mid - 0.13}] [expr {max($x, $to)}] [expr {$mid + 0.13}]
                set x $to
            }
            drop $net $x $mid
            incr k
        }
    }

    # staggered gates: one run below and one above, all of one net
    if {$stagger} {
        set net [lindex $gates 0]
        foreach parity {0 1} {
            if {$parity >= $nf} {
                continue
            }
            set y [expr {$parity ? $mid + $w / 2.0 + 0.275 : $mid - $w / 2.0 - 0.275}]
            set x1 [expr {$first + ($parity + 0.5) * $pitch}]
            set x2 [expr {$first + (($nf - 1 - $parity) / 2 * 2 + $parity + 0.5) * $pitch}]
            rect metal1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
            if {$nf == 1} {
                set x $cx
            } else {
                set x [expr {$first + $span * ($parity + 1) / 3.0}]
            }
            via1_flat $x $y
            drop $net $x $y
        }
        return
    }

    # gate contacts of one net joined in runs, one drop per run
    set gate_y [expr {$mid + $w / 2.0 + $gap + 0.16}]
    set first 0
    for {set k 1} {$k <= $nf} {incr k} {
        set net [lindex $gates $first]
        if {$k < $nf && [lindex $gates $k] eq $net} {
            continue
        }
        set x1 [expr {$cx + ($first + 0.5 - $nf / 2.0) * $pitch}]
        set x2 [expr {$cx + ($k - 0.5 - $nf / 2.0) * $pitch}]
        rect metal1 $x1 [expr {$gate_y - 0.16}] $x2 [expr {$gate_y + 0.07}]
        set x [expr {$cx + (($first + $k - 1) / 2 + 0.5 - $nf / 2.0) * $pitch}]
        if {$strap} {
            set x [expr {$cx - $pitch / 2.0}]
        }
        via1 $x $gate_y
        drop $net $x $gate_y
        set first $k
    }
}

# Common-centroid pair on one diffusion with a shared source: device a is
# split into single fingers at both ends, its other pairs of fingers
# alternate with those of device b, and a dummy closes each end. The dummy
# shares a drain of device a, so its gate goes there too to short it whole.
proc centroid_columns {source a b pairs} {
    set columns [list $a $a $source]
    for {set k 0} {$k < 2 * $pairs - 1} {incr k} {
        lappend columns [expr {$k % 2 ? $a : $b}] $source
    }
    lappend columns $a $a
    return $columns
}

proc centroid_gates {dummy a b pairs} {
    set gates [list $dummy $a]
    for {set k 0} {$k < 2 * $pairs - 1} {incr k} {
        set gate [expr {$k % 2 ? $a : $b}]
        lappend gates $gate $gate
    }
    lappend gates $a $dummy
    return $gates
}

# single devices, drain and source alternating from the source
proc plain_columns {drain source nf} {
    set columns {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend columns [expr {$k % 2 ? $drain : $source}]
    }
    return $columns
}

proc finger {name} {
    return [expr {double([param $name w]) / [param $name nf]}]
}

# cascodes interleaved finger by finger (ABBA)
set cascodes {}
for {set k 0} {$k < [param xmc1 nf]} {incr k} {
    foreach name [expr {$k % 2 ? {xmc2 xmc1} : {xmc1 xmc2}}] {
        set size(${name}_$k) [dict replace $size($name) w [finger $name] nf 1]
        lappend cascodes ${name}_$k
    }
}

# rows of devices: combined pairs first, then single devices
set low_single [concat $cascodes {xmb xm5 xmz xm10 xms2 xm8 xm7}]
set high_single {xmbp xms1 xm6 xm11 xm9 xms4 xms3}
set gap 2.0

foreach name {xm1 xm3} {
    if {[param $name nf] % 2} {
        error "$name needs an even number of fingers for its common-centroid row"
    }
}
set pair_fingers [expr {2 * [param xm1 nf] + 2}]
set mirror_fingers [expr {2 * [param xm3 nf] + 2}]

# n row
set x 0
set x [expr {[place xpair [param xm1 type] $x 0 w [finger xm1] l [param xm1 l] nf $pair_fingers] + $gap}]
foreach name $low_single {
    set x [expr {[place $name [param $name type] $x 0 w [finger $name] l [param $name l] nf [param $name nf]] + $gap}]
}
set right $x

set low_top 0
foreach name [array names device] {
    set low_top [expr {max($low_top, [lindex $device($name) 3])}]
}

# p row
set base [expr {$low_top + 3.0}]
set x 0
set x [expr {[place xmirror [param xm3 type] $x $base w [finger xm3] l [param xm3 l] nf $mirror_fingers] + $gap}]
foreach name $high_single {
    set x [expr {[place $name [param $name type] $x $base w [finger $name] l [param $name l] nf [param $name nf]] + $gap}]
}
set right [expr {max($right, $x)}]

set high_bottom 0
foreach name [array names device] {
    set high_bottom [expr {max($high_bottom, [lindex $device($name) 3])}]
}

# compensation capacitor beyond both rows
set capacitor [param xcc nets]
place xcc [param xcc type] $right 0 w [param xcc w] l [param xcc l]
lassign [center xcc] cap_x cap_y
set cap_w [param xcc w]

# tracks
set low_nets {vss tn x1 x2 inn inp tail d1 o1 vcas on g sink out cz}
set high_nets {vdd d1 o1 vcas on g sink out kick}
set k 0
foreach net $low_nets {
    set track(low,$net) [expr {-2.0 - $k * $track_pitch}]
    incr k
}
set k 0
foreach net $high_nets {
    set track(high,$net) [expr {$high_bottom + 2.0 + $k * $track_pitch}]
    incr k
}
set links {}
foreach net $high_nets {
    if {[lsearch $low_nets $net] >= 0} {
        lappend links $net
    }
}
set left [expr {-3.0 - [llength $links] * $track_pitch}]

proc use_tracks {name} {
    global track low_nets high_nets side
    set side $name
    foreach net [set ${side}_nets] {
        set track($net) $track($side,$net)
    }
}

proc wire_single {name kind} {
    lassign [param $name nets] drain gate source
    set nf [param $name nf]
    wire_fet $name $kind [finger $name] [param $name l] [plain_columns $drain $source $nf] [lrepeat $nf $gate] [expr {$nf == 1}]
}

# n row wiring
use_tracks low
lassign [param xm1 nets] drain_a gate_a tail_node
lassign [param xm2 nets] drain_b gate_b
set pairs [expr {[param xm1 nf] / 2}]
wire_fet xpair n [finger xm1] [param xm1 l] \
    [centroid_columns $tail_node $drain_a $drain_b $pairs] \
    [centroid_gates $drain_a $gate_a $gate_b $pairs]
foreach name $low_single {
    wire_single $name n
}
foreach name [concat xpair $low_single] {
    tap $name vss
}

# p row wiring
use_tracks high
lassign [param xm3 nets] drain_a gate_a supply
lassign [param xm4 nets] drain_b
set pairs [expr {[param xm3 nf] / 2}]
wire_fet xmirror p [finger xm3] [param xm3 l] \
    [centroid_columns $supply $drain_a $drain_b $pairs] \
    [centroid_gates $drain_a $gate_a $gate_a $pairs]
foreach name $high_single {
    wire_single $name p
}
foreach name [concat xmirror $high_single] {
    tap $name vdd
}

# Capacitor plates: fourth metal from the top plate and third metal from
# the bottom plate run down to their low tracks.
lassign $capacitor top bottom
set top_x [expr {$cap_x + $cap_w / 4.0}]
set bottom_x [expr {$cap_x - $cap_w / 4.0}]
rect metal4 [expr {$top_x - 0.3}] [expr {$track(low,$top) - 0.2}] [expr {$top_x + 0.3}] $cap_y
set extent(low,$top) $top_x
rect metal3 [expr {$bottom_x - 0.3}] $track(low,$bottom) [expr {$bottom_x + 0.3}] $cap_y
via3 $bottom_x $track(low,$bottom)
if {$extent(low,$bottom) < $bottom_x} {
    set extent(low,$bottom) $bottom_x
}

# tracks, links between the two channels, port labels
foreach row {low high} {
    foreach net [set ${row}_nets] {
        set y $track($row,$net)
        rect metal4 [expr {$left - 0.5}] [expr {$y - 0.2}] [expr {$extent($row,$net) + 0.2}] [expr {$y + 0.2}]
    }
}
set k 0
foreach net $links {
    set x [expr {-3.0 - $k * $track_pitch}]
    set y1 $track(low,$net)
    set y2 $track(high,$net)
    via3 $x $y1
    via3 $x $y2
    rect metal3 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    incr k
}

set k 0
foreach port {vdd vss inp inn out tail sink} {
    if {[info exists track(high,$port)]} {
        set y $track(high,$port)
    } else {
        set y $track(low,$port)
    }
    box values [internal [expr {$left - 0.5}]] [internal [expr {$y - 0.2}]] [internal [expr {$left - 0.1}]] [internal [expr {$y + 0.2}]]
    label $port c metal4
    port make [incr k]
}

# checks and output
select top cell
drc catchup
drc count total
file mkdir [file dirname $out]
gds write $out
quit -noprompt
