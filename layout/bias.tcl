# Bias generator layout, drawn with the kit's device generators
set out build/layout/bias.gds
if {[info exists env(LAYOUT_GDS)]} {
    set out $env(LAYOUT_GDS)
}

load bias
box 0 0 0 0
snap internal

source layout/geometry.tcl

# one fourth-metal track per net, reached on third metal
set track_pitch 1.0
array set track {}

proc drop {net x y} {
    global track extent side span
    lappend span($net) $x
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
    magic::gencell sky130::$type $name {*}$args guard 1 topc 1 botc 0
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

# Every diffusion column and every gate contact drops to its own net's track.
# The generator centres the guard ring, so with gate contacts on top only the
# diffusion sits 0.155 um (n) or 0.18 um (p) below the centre.
proc wire_fet {name kind w l columns gates {jog 0}} {
    lassign [center $name] cx cy
    set pitch [expr {$l + 0.29}]
    if {$kind eq "n"} {
        set mid [expr {$cy - 0.155}]
        set gap 0.16
    } else {
        set mid [expr {$cy - 0.18}]
        set gap 0.205
    }
    set nf [llength $gates]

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
        via1 $x $gate_y
        drop $net $x $gate_y
        set first $k
    }
}

# Each line's units share one multi-finger device: a dummy on the line, the
# always-on unit, seven high-range units and a dummy on their drains. The
# dummies take the net beside them on every terminal, so that each drain net
# can end at a row end.
proc unit_columns {supply line high} {
    set columns [list $line $line $supply]
    foreach pair {1 2 3} {
        lappend columns $high $supply
    }
    lappend columns $high $high
    return $columns
}

proc unit_gates {bias line high} {
    return [concat $line [lrepeat 8 $bias] $high]
}

# tracks below the n row and above the p row
set low_nets {vss vdd nr vbp vbn range range_b sink1 sink2 sink3 sink1_high sink2_high sink3_high sink1_dump sink2_dump sink3_dump}
set high_nets {vdd vss vbp vbn range range_b tail1 tail2 tail3 tail1_high tail2_high tail3_high tail1_dump tail2_dump tail3_dump}
set local_nets {start kick}
set gap 2.0

# n row
set x 0
foreach k {1 2 3} {
    set x [expr {[place xsink$k sky130_fd_pr__nfet_01v8 $x 0 w 6 l 1 nf 10] + $gap}]
}
set x [expr {[place xmn2a sky130_fd_pr__nfet_01v8 $x 0 w 5 l 1 nf 18] + $gap}]
set x [expr {[place xmn1 sky130_fd_pr__nfet_01v8 $x 0 w 5 l 1 nf 6] + $gap}]
set x [expr {[place xmn2b sky130_fd_pr__nfet_01v8 $x 0 w 5 l 1 nf 18] + $gap}]
set x [expr {[place xms2 sky130_fd_pr__nfet_01v8 $x 0 w 0.42 l 1 nf 1] + $gap}]
set x [expr {[place xms3 sky130_fd_pr__nfet_01v8 $x 0 w 1 l 0.5 nf 1] + $gap}]

# Sink steering and dumps. Each switch is an lvt n device, which conducts at
# ss with the line near 0.5 V, beside a p device, which conducts at ff with the
# line near 1.1 V. The dump diode is seven eighths of the op-amp's M9 and M11,
# which share the line, at opamp3's shorter length for sink3.
foreach k {1 2 3} {
    set length [expr {$k == 3 ? 0.4 : 0.5}]
    set x [expr {[place xmw${k}3 sky130_fd_pr__nfet_01v8_lvt $x 0 w 0.42 l 0.15 nf 1] + $gap}]
    set x [expr {[place xmw${k}5 sky130_fd_pr__nfet_01v8_lvt $x 0 w 0.42 l 0.15 nf 1] + $gap}]
    set x [expr {[place xmw${k}4 sky130_fd_pr__pfet_01v8 $x 0 w 0.42 l 0.15 nf 1] + $gap}]
    set x [expr {[place xmw${k}6 sky130_fd_pr__pfet_01v8 $x 0 w 0.42 l 0.15 nf 1] + $gap}]
    set x [expr {[place xmd${k}2 sky130_fd_pr__pfet_01v8 $x 0 w 3.5 l $length nf 1] + $gap}]
}
set right $x

set low_top 0
foreach name [array names device] {
    set low_top [expr {max($low_top, [lindex $device($name) 3])}]
}

# p row
set base [expr {$low_top + 3.0}]

# The start-up nodes carry only nanoamps, so they are strapped between the
# rows beside their own devices. Long tracks would add enough capacitance to
# slow the kick's turn-off.
set track(start) [expr {$base - 4.5}]
set track(kick) [expr {$base - 2.5}]

set x 0
foreach k {1 2 3} {
    set x [expr {[place xtail$k sky130_fd_pr__pfet_01v8 $x $base w 1 l 2 nf 10] + $gap}]
}
set x [expr {[place xmp sky130_fd_pr__pfet_01v8 $x $base w 1 l 2 nf 18] + $gap}]
set x [expr {[place xms1 sky130_fd_pr__pfet_01v8 $x $base w 0.42 l 1 nf 1] + $gap}]
set x [expr {[place xms4 sky130_fd_pr__pfet_01v8 $x $base w 0.42 l 8 nf 1] + $gap}]
set x [expr {[place xms5 sky130_fd_pr__pfet_01v8 $x $base w 0.42 l 1 nf 1] + $gap}]

# Tail steering, lvt because the tail lines sit near 0.7 V at ss, and dumps at
# seven eighths of the op-amp's tail diode.
foreach k {1 2 3} {
    set x [expr {[place xmw${k}1 sky130_fd_pr__nfet_01v8_lvt $x $base w 0.42 l 0.15 nf 1] + $gap}]
    set x [expr {[place xmw${k}2 sky130_fd_pr__nfet_01v8_lvt $x $base w 0.42 l 0.15 nf 1] + $gap}]
    set x [expr {[place xmd${k}1 sky130_fd_pr__nfet_01v8 $x $base w 1.75 l 2 nf 1] + $gap}]
}
set right [expr {max($right, $x)}]

# The resistor is the tallest device, so it stands beyond the end of both rows.
set x $right
set segment 17
foreach index {0 1 2 3} {
    set x [expr {[place xr$index sky130_fd_pr__res_high_po_0p35 $x 0 l $segment] + $gap}]
}
set right $x

set high_bottom 0
foreach name [array names device] {
    if {[string match xr* $name]} {
        continue
    }
    set high_bottom [expr {max($high_bottom, [lindex $device($name) 3])}]
}

# track positions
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

# n row wiring
use_tracks low
foreach k {1 2 3} {
    set line sink$k
    wire_fet xsink$k n 6 1 [unit_columns vss $line ${line}_high] [unit_gates vbn $line ${line}_high]
}

set columns [list nr nr]
foreach pair {1 2 3 4 5 6 7 8} {
    lappend columns vbp nr
}
lappend columns nr
set gates [concat nr [lrepeat 16 vbn] nr]
wire_fet xmn2a n 5 1 $columns $gates
wire_fet xmn2b n 5 1 $columns $gates
wire_fet xmn1 n 5 1 {vss vss vbn vss vbn vss vss} {vss vbn vbn vbn vbn vss}

wire_fet xms2 n 0.42 1 {start vss} {vbn} 1
wire_fet xms3 n 1 0.5 {kick vss} {start} 1

foreach k {1 2 3} {
    set line sink$k
    set high ${line}_high
    set dump ${line}_dump
    wire_fet xmw${k}3 n 0.42 0.15 [list $high $line] {range} 1
    wire_fet xmw${k}5 n 0.42 0.15 [list $high $dump] {range_b} 1
    wire_fet xmw${k}4 p 0.42 0.15 [list $high $line] {range_b} 1
    wire_fet xmw${k}6 p 0.42 0.15 [list $high $dump] {range} 1
    wire_fet xmd${k}2 p 3.5 [expr {$k == 3 ? 0.4 : 0.5}] [list $dump vdd] [list $dump] 1
}

foreach name {xsink1 xsink2 xsink3 xmn2a xmn1 xmn2b xms2 xms3 xmw13 xmw15 xmw23 xmw25 xmw33 xmw35 xr0 xr1 xr2 xr3} {
    tap $name vss
}
foreach name {xmw14 xmw16 xmd12 xmw24 xmw26 xmd22 xmw34 xmw36 xmd32} {
    tap $name vdd
}

# resistor segments in series
set reach [expr {$segment / 2.0 + 0.9975}]
set ends {}
foreach index {0 1 2 3} {
    lassign [center xr$index] cx cy
    lappend ends [list $cx [expr {$cy + $reach}] [expr {$cy - $reach}]]
}
foreach {a b end} {0 1 1  1 2 2  2 3 1} {
    set xa [lindex $ends $a 0]
    set xb [lindex $ends $b 0]
    set y [lindex $ends $a $end]
    rect metal1 [expr {$xa - 0.125}] [expr {$y - 0.15}] [expr {$xb + 0.125}] [expr {$y + 0.15}]
}
via1 [lindex $ends 0 0] [lindex $ends 0 2]
drop nr [lindex $ends 0 0] [lindex $ends 0 2]
via1 [lindex $ends 3 0] [lindex $ends 3 2]
drop vss [lindex $ends 3 0] [lindex $ends 3 2]

# p row wiring
use_tracks high
foreach k {1 2 3} {
    set line tail$k
    wire_fet xtail$k p 1 2 [unit_columns vdd $line ${line}_high] [unit_gates vbp $line ${line}_high]
}

set columns [list vdd vdd]
foreach drain {vbp vbn vbn vbp vbp vbn vbn vbp} {
    lappend columns $drain vdd
}
lappend columns vdd
wire_fet xmp p 1 2 $columns [concat vdd [lrepeat 16 vbp] vdd]

wire_fet xms1 p 0.42 1 {start vbp} {vbn} 1
wire_fet xms4 p 0.42 8 {kick vdd} {start} 1
wire_fet xms5 p 0.42 1 {vbn vdd} {kick} 1

foreach k {1 2 3} {
    set line tail$k
    set high ${line}_high
    set dump ${line}_dump
    wire_fet xmw${k}1 n 0.42 0.15 [list $high $line] {range} 1
    wire_fet xmw${k}2 n 0.42 0.15 [list $high $dump] {range_b} 1
    wire_fet xmd${k}1 n 1.75 2 [list $dump vss] [list $dump] 1
}

foreach name {xtail1 xtail2 xtail3 xmp xms1 xms4 xms5} {
    tap $name vdd
}
foreach name {xmw11 xmw12 xmd11 xmw21 xmw22 xmd21 xmw31 xmw32 xmd31} {
    tap $name vss
}

# tracks, links between the two channels, port labels
foreach row {low high} {
    foreach net [set ${row}_nets] {
        set y $track($row,$net)
        rect metal4 [expr {$left - 0.5}] [expr {$y - 0.2}] [expr {$extent($row,$net) + 0.2}] [expr {$y + 0.2}]
    }
}
foreach net $local_nets {
    set xs [lsort -real $span($net)]
    set y $track($net)
    rect metal4 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.2}] [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.2}]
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
foreach port {vdd vss range range_b tail1 tail2 tail3 sink1 sink2 sink3} {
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
