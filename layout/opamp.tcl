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

source layout/geometry.tcl

# one fourth-metal track per net and row, reached on third metal
set track_pitch 1.0
array set track {}
set drops {}

proc drop {net x y} {
    global track span side drops
    set key $side,$net
    if {[info exists span($key)]} {
        lassign $span($key) low high
        set span($key) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        set span($key) [list $x $x]
    }
    lappend drops $x
    via2 $x $y
    set level $track($net)
    rect metal3 [expr {$x - 0.15}] [expr {min($y, $level)}] [expr {$x + 0.15}] [expr {max($y, $level)}]
    via3 $x $level
}

# device placement
array set device {}

# A device hangs from y when top is set, otherwise it stands on y.
proc place {name type x y top args} {
    global device
    if {[string match *fet* $type]} {
        lappend args guard 1 topc 1 botc 0
    }
    magic::gencell sky130::$type $name {*}$args
    select cell $name
    set bounds [box values]
    if {$top} {
        set y [expr {$y - ([lindex $bounds 3] - [lindex $bounds 1]) / 200.0}]
    }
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

# Every diffusion column and every gate contact drops to its own net's track,
# a column from the end of its contact strip nearest the track.
# The generator centres the guard ring, so with gate contacts on top only the
# diffusion sits 0.155 um (n) or 0.18 um (p) below the centre.
# Fingers under 0.71 um of pitch are too close for a drop each, so there the
# columns of one net are strapped on second metal and drop once, at the
# ends, and the gate drops next to the left end.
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
        global track
        set k 0
        foreach net $columns {
            set x [expr {$cx + ($k - $nf / 2.0) * $pitch}]
            if {$jog} {
                via1 $x $mid
                set to [expr {$x + ($k == 0 ? -0.6 : 0.6)}]
                rect metal2 [expr {min($x, $to)}] [expr {$mid - 0.13}] [expr {max($x, $to)}] [expr {$mid + 0.13}]
                drop $net $to $mid
            } else {
                set y [expr {$mid + ($track($net) > $mid ? 1 : -1) * ($w / 2.0 - 0.25)}]
                via1 $x $y
                drop $net $x $y
            }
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
        if {$strap && $nf > 2} {
            set x [expr {$cx + (1.5 - $nf / 2.0) * $pitch}]
        } elseif {$strap} {
            set x [expr {$cx - $pitch / 2.0}]
        }
        via1 $x $gate_y
        drop $net $x $gate_y
        set first $k
    }
}

# Common-centroid pair on one diffusion with a shared source: the drain
# columns of devices a and b go ABBA, each shared by two fingers, and a
# dummy closes each end. The row starts and ends on source columns and the
# dummies are wholly on the source rail, so both drains carry the same
# number of columns and neither sees a dummy gate. With an odd number of
# pairs a side the two centroids sit 0.2 of a drain column apart.
proc centroid_drains {a b pairs} {
    set drains {}
    for {set k 0} {$k < 2 * $pairs} {incr k} {
        lappend drains [expr {$k % 4 == 0 || $k % 4 == 3 ? $a : $b}]
    }
    return $drains
}

proc centroid_columns {source a b pairs} {
    set columns [list $source $source]
    foreach drain [centroid_drains $a $b $pairs] {
        lappend columns $drain $source
    }
    lappend columns $source
    return $columns
}

proc centroid_gates {rail a b pairs} {
    set gates [list $rail]
    foreach gate [centroid_drains $a $b $pairs] {
        lappend gates $gate $gate
    }
    lappend gates $rail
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

proc kind {name} {
    return [expr {[string match *pfet* [param $name type]] ? "p" : "n"}]
}

# derived device of one or more fingers of another
proc share {name from nf} {
    global size
    set size($name) [dict replace $size($from) w [expr {[finger $from] * $nf}] nf $nf]
}

# Cascodes interleaved finger by finger (ABBA), neighbouring fingers of one
# device drawn as one device of two fingers.
set sequence {}
for {set k 0} {$k < [param xmc1 nf]} {incr k} {
    lappend sequence {*}[expr {$k % 2 ? {xmc2 xmc1} : {xmc1 xmc2}}]
}
set cascodes {}
set run 0
foreach name $sequence next [lrange $sequence 1 end] {
    incr run
    if {$next ne $name} {
        share ${name}_[llength $cascodes] $name $run
        lappend cascodes ${name}_[llength $cascodes]
        set run 0
    }
}

# M7 folded into pieces of at most 14 fingers, half of them in each row
set nf7 [param xm7 nf]
set count [expr {2 * int(ceil($nf7 / 28.0))}]
set sink_low {}
set sink_high {}
for {set k 0} {$k < $count} {incr k} {
    set nf [expr {($nf7 * ($k + 1)) / $count - ($nf7 * $k) / $count}]
    share xm7_$k xm7 $nf
    lappend [expr {$k % 2 ? "sink_high" : "sink_low"}] xm7_$k
}

foreach name {xm1 xm3} {
    if {[param $name nf] % 2} {
        error "$name needs an even number of fingers for its common-centroid row"
    }
}
share xpair xm1 [expr {2 * [param xm1 nf] + 2}]
share xmirror xm3 [expr {2 * [param xm3 nf] + 2}]

# rows, left to right: the low row hangs under the channel, the high row stands on it
set low_row [concat xm5 xpair xmb $cascodes xmz xm10 $sink_low]
set high_row [concat xms2 xm8 xms3 xms4 xms1 xmbp xmirror xm6 xm11 xm9 $sink_high]

# Channel tracks from the bottom up, one half for each row. A net used by
# both rows gets a track in each half and one link between them. The nets
# the phase margin is most sensitive to run next to their own row, because
# their drops outnumber their single link, and o1 keeps a blank slot on
# each side.
set low_nets {x1 x2 - o1 - d1 tn inn inp vcas cz g sink tail out}
set high_nets {out tail sink g on kick vcas d1 - o1 -}
set y 1.5
foreach row {low high} {
    foreach net [set ${row}_nets] {
        if {$net ne "-"} {
            set track($row,$net) $y
        }
        set y [expr {$y + $track_pitch}]
    }
}
set channel_top [expr {$y + 0.5}]

# devices, with wider gaps where n-wells or well types meet
proc gap {left right} {
    if {$left eq ""} {
        return 0
    }
    set pair [kind $left][kind $right]
    return [dict get {nn 1.4 pp 1.4 np 2.0 pn 2.0} $pair]
}

set right 0
foreach row {low high} y [list 0 $channel_top] top {1 0} {
    set x 0
    set previous ""
    foreach name [set ${row}_row] {
        set x [expr {$x + [gap $previous $name]}]
        set x [place $name [param $name type] $x $y $top w [finger $name] l [param $name l] nf [param $name nf]]
        set previous $name
    }
    set right [expr {max($right, $x)}]
}

# supply tracks outside the rows
set low_bottom 0
set high_top 0
foreach name [array names device] {
    set low_bottom [expr {min($low_bottom, [lindex $device($name) 1])}]
    set high_top [expr {max($high_top, [lindex $device($name) 3])}]
}
set track(low,vss) [expr {$low_bottom - 1.5}]
set track(high,vss) [expr {$high_top + 1.5}]
set track(high,vdd) [expr {$high_top + 1.5 + $track_pitch}]

proc use_tracks {name} {
    global track side
    set side $name
    foreach key [array names track $side,*] {
        set track([lindex [split $key ,] 1]) $track($key)
    }
}

proc wire_single {name} {
    lassign [param $name nets] drain gate source
    set nf [param $name nf]
    wire_fet $name [kind $name] [finger $name] [param $name l] [plain_columns $drain $source $nf] [lrepeat $nf $gate] [expr {$nf == 1}]
}

# low row wiring
use_tracks low
lassign [param xm1 nets] drain_a gate_a tail_node
lassign [param xm2 nets] drain_b gate_b
set pairs [expr {[param xm1 nf] / 2}]
wire_fet xpair n [finger xm1] [param xm1 l] \
    [centroid_columns $tail_node $drain_a $drain_b $pairs] \
    [centroid_gates $tail_node $gate_a $gate_b $pairs]
foreach name $low_row {
    if {$name ne "xpair"} {
        wire_single $name
    }
    tap $name vss
}

# high row wiring
use_tracks high
lassign [param xm3 nets] drain_a gate_a supply
lassign [param xm4 nets] drain_b
set pairs [expr {[param xm3 nf] / 2}]
wire_fet xmirror p [finger xm3] [param xm3 l] \
    [centroid_columns $supply $drain_a $drain_b $pairs] \
    [centroid_gates $supply $gate_a $gate_a $pairs]
foreach name $high_row {
    if {$name ne "xmirror"} {
        wire_single $name
    }
    tap $name [expr {[kind $name] eq "p" ? "vdd" : "vss"}]
}

# Links between the halves go where both tracks already run, on an x clear
# of every third-metal drop.
proc clear {x} {
    global drops
    foreach other $drops {
        if {abs($other - $x) < 0.7} {
            return 0
        }
    }
    return 1
}

proc link {net x} {
    global track span drops
    foreach row {low high} {
        lassign $span($row,$net) low high
        set span($row,$net) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        via3 $x $track($row,$net)
    }
    rect metal3 [expr {$x - 0.15}] $track(low,$net) [expr {$x + 0.15}] $track(high,$net)
    lappend drops $x
}

foreach net $low_nets {
    if {$net eq "-" || ![info exists track(high,$net)]} {
        continue
    }
    lassign $span(low,$net) low_a high_a
    lassign $span(high,$net) low_b high_b
    set middle [grid [expr {(max($low_a, $low_b) + min($high_a, $high_b)) / 2.0}]]
    set found 0
    for {set step 0} {$step < 1000} {incr step} {
        set x [expr {$middle + ($step % 2 ? 1 : -1) * ($step + 1) / 2 * 0.1}]
        if {[clear $x]} {
            set found 1
            break
        }
    }
    if {!$found} {
        error "no place for the $net link clear of the drops"
    }
    link $net [grid $x]
}

# vss of the two rows joined left of everything
set left -1.5
foreach row {low high} {
    lassign $span($row,vss) low high
    set span($row,vss) [list $left $high]
    via3 $left $track($row,vss)
}
rect metal3 [expr {$left - 0.15}] $track(low,vss) [expr {$left + 0.15}] $track(high,vss)

# Cc right of both rows across the channel: the cz track runs onto the top
# plate on fourth metal, the out track ends on third metal at the bottom plate.
lassign [param xcc nets] top bottom
set cap_w [param xcc w]
set middle [expr {$channel_top / 2.0}]
place xcc [param xcc type] [expr {$right + 3.0}] [expr {$middle - $cap_w / 2.0 - 1.0}] 0 w [param xcc w] l [param xcc l]
lassign [center xcc] cap_x cap_y
lassign $device(xcc) cap_left
set x [expr {$cap_left - 1.0}]
lassign $span(low,$bottom) low high
set span(low,$bottom) [list $low $x]
via3 $x $track(low,$bottom)
rect metal3 [expr {$x - 0.16}] [expr {$track(low,$bottom) - 0.2}] $cap_x [expr {$track(low,$bottom) + 0.2}]
lassign $span(low,$top) low high
set span(low,$top) [list $low $cap_x]

# tracks and port labels
foreach key [array names span] {
    lassign [split $key ,] row net
    lassign $span($key) low high
    set y $track($row,$net)
    rect metal4 [expr {$low - 0.2}] [expr {$y - 0.2}] [expr {$high + 0.2}] [expr {$y + 0.2}]
}

set k 0
foreach port {vdd vss inp inn out tail sink} {
    set row [expr {[info exists span(low,$port)] ? "low" : "high"}]
    lassign $span($row,$port) low
    set y $track($row,$port)
    box values [internal [expr {$low - 0.2}]] [internal [expr {$y - 0.2}]] [internal [expr {$low + 0.2}]] [internal [expr {$y + 0.2}]]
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
