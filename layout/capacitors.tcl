# Capacitor array of the ladder, drawn from cells/capacitors.cir
set out build/layout/capacitors.gds
if {[info exists env(LAYOUT_GDS)]} {
    set out $env(LAYOUT_GDS)
}

# devices: units by capacitor, and the carrier of each fraction
array set units {}
array set carrier {}
array set plates {}
set source [open cells/capacitors.cir]
foreach line [split [read $source] \n] {
    if {![regexp {^XC(\w+)_(\w+)\s+(\S+)\s+(\S+)\s+\S+\s+W=(\S+)\s+L=(\S+)} $line -> name index top bottom w l]} {
        continue
    }
    set plates($name) [list $top $bottom]
    if {$index eq "x"} {
        set carrier($name) [list $w $l]
    } else {
        lappend units($name) XC${name}_$index
    }
}
close $source

# Cell maps of the three integrators, top row first: a name is one unit of that
# capacitor, name* the rows of its carrier, - a dummy. Columns come in pairs whose
# units all share one top-plate net, with that net's trunk in the gap between them.
# Whole units sit in pairs about each integrator's centre and the carriers beside
# them, so that a gradient moves every ratio of one integrator together.
set maps {
    {
        {d1  in*  f1*  f1   f1   f1   b12  b12*}
        {in  in*  f1*  f1   f1   f1   in   b12*}
        {d1* -    f1   k13  -    f1   -    b12*}
        {d1* in   f1   f1   f1   -    -    in}
        {d1* b12  f1   f1   f1   -    -    d1}
    }
    {
        {f2  f2*  b21  b21*  f2  f2}
        {f2  f2*  b23  b21*  f2  f2}
        {f2  f2   -    b21*  f2  f2}
        {f2  f2   b23  b23   f2  f2}
        {f2  f2   b21  -     f2  f2}
    }
    {
        {f3  -     b32   d3*  -    f3}
        {f3  -     d3    d3*  f3*  f3}
        {f3  k31*  b32*  d3*  f3*  f3}
        {f3  k31*  b32*  -    f3*  f3}
        {f3  -     b32*  b32  -    f3}
    }
}
set rows 5

load capacitors
box 0 0 0 0
snap internal

source layout/geometry.tcl

# via 2 with a wider metal-2 landing
proc via2 {x y} {
    pad metal2 $x $y 0.3 0.37
    pad metal3 $x $y 0.33 0.33
    pad via2 $x $y 0.28 0.28
}

# pitch
# Rows are 1.6 um apart, the least that keeps a unit's bottom plate 1.34 um from
# the next unit's MIM (capm.11). The generator puts the bottom-plate contact 1.66 um
# out on one side, so columns face each other in pairs: MIM sides across a 3 um
# summing gap, contact sides across a driven gap that holds the bottom-plate trunks.
set side 4.85
set row_gap 1.6
set pitch [expr {$side + $row_gap}]
set summing_gap 3.0
set reach 1.66
set trunk_pitch 0.7
set strap_width 1.0
set trunk_width 0.6
set strip_coupling 0.06

# columns: dummy, the integrators' pairs (B with its contact left, A right), dummy
set columns {{dummy A}}
set integrator 0
foreach map $maps {
    incr integrator
    set width [llength [lindex $map 0]]
    for {set c 0} {$c < $width} {incr c} {
        set cells {}
        for {set r 1} {$r <= $rows} {incr r} {
            lappend cells [lindex $map [expr {$rows - $r}] $c]
        }
        lappend columns [list $integrator [expr {$c % 2 ? "A" : "B"}] $cells]
    }
}
lappend columns {dummy B}

# nets of each column, read from the netlist, and the driven nets of each gap
set count [llength $columns]
array set top_net {}
array set gap_nets {}
for {set c 0} {$c < $count} {incr c} {
    lassign [lindex $columns $c] owner facing cells
    set nets {}
    foreach token $cells {
        set name [string trimright $token *]
        if {$name eq "-"} {
            continue
        }
        lassign $plates($name) top bottom
        lappend nets $bottom
        if {[info exists top_net($c)] && $top_net($c) ne $top} {
            error "column $c mixes top plates $top_net($c) and $top"
        }
        set top_net($c) $top
    }
    if {$facing eq "A" && $owner ne "dummy" && $top_net($c) ne $top_net([expr {$c - 1}])} {
        error "the pair of columns [expr {$c - 1}] and $c mixes top plates"
    }
    set gap [expr {$facing eq "A" ? $c : $c - 1}]
    foreach net $nets {
        if {![info exists gap_nets($gap)] || [lsearch $gap_nets($gap) $net] < 0} {
            lappend gap_nets($gap) $net
        }
    }
}
for {set c 0} {$c < $count} {incr c 2} {
    lappend gap_nets($c) vss
}
set most 1
foreach gap [array names gap_nets] {
    set most [expr {max($most, [llength $gap_nets($gap)])}]
}
set driven_gap [expr {2 * ($reach + 0.6) + ($most - 1) * $trunk_pitch}]

# column positions: the left edge of each column's MIM
set x 0.0
set left {}
for {set c 0} {$c < $count} {incr c} {
    lappend left $x
    set facing [lindex $columns $c 1]
    set x [expr {$x + $side + ($facing eq "B" ? $summing_gap : $driven_gap)}]
}

# devices from the kit's generator
# The generator drops each device at the box, so the box is parked clear of the
# array first: two equal devices dropped at one spot would merge into one.
proc place {name w l facing x y} {
    global reach
    box values -100000 -100000 -100000 -100000
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l
    select cell $name
    if {$facing eq "B"} {
        sideways
        select cell $name
        set x [expr {$x - $reach}]
    } else {
        set x [expr {$x - 0.2}]
    }
    move to [grid $x]um [grid [expr {$y - 0.2}]]um
    select clear
}

# Dummies of the ring and the spare cells sit on vss with both plates joined on
# metal 4 across the contact side. Floating, they carried driven nets' charge on to
# the summing trunks beside them, 0.31 fF against 0.06 fF on C32 (scratch runs of
# the array's deck).
set dummies 0
set grounded {}
proc dummy {column row facing x y} {
    global dummies side strap_width reach grounded
    set name dummy_[incr dummies]
    place $name $side $side $facing $x $y
    lappend grounded [list $name $column $facing $x $y $side $side $row 1.0]
    set middle [expr {$y + $side / 2.0}]
    if {$facing eq "A"} {
        rect metal4 [expr {$x + $side - 0.5}] [expr {$middle - $strap_width / 2.0}] [expr {$x + $side + $reach - 0.05}] [expr {$middle + $strap_width / 2.0}]
    } else {
        rect metal4 [expr {$x - $reach + 0.05}] [expr {$middle - $strap_width / 2.0}] [expr {$x + 0.5}] [expr {$middle + $strap_width / 2.0}]
    }
}

# units, carriers and dummies, column by column
# A carrier keeps the summing side of its column, so that its top-plate strap is
# as long as a unit's.
set placed {}
array set taken {}
for {set c 0} {$c < $count} {incr c} {
    lassign [lindex $columns $c] owner facing cells
    set x [lindex $left $c]
    if {$owner eq "dummy"} {
        for {set r 0} {$r <= $rows + 1} {incr r} {
            dummy $c $r $facing $x [expr {$r * $pitch}]
        }
        continue
    }
    dummy $c 0 $facing $x 0.0
    dummy $c [expr {$rows + 1}] $facing $x [expr {($rows + 1) * $pitch}]
    for {set r 1} {$r <= $rows} {incr r} {
        set token [lindex $cells [expr {$r - 1}]]
        set y [expr {$r * $pitch}]
        if {$token eq "-"} {
            dummy $c $r $facing $x $y
            continue
        }
        set name [string trimright $token *]
        if {$token eq $name} {
            if {![info exists taken($name)]} {
                set taken($name) 0
            }
            set instance [lindex $units($name) $taken($name)]
            if {$instance eq ""} {
                error "the map has more units of $name than the netlist"
            }
            incr taken($name)
            place $instance $side $side $facing $x $y
            lappend placed [list $instance $c $facing $x $y $side $side $r 1.0]
            continue
        }

        # a carrier's rows run on from the first one found
        if {[info exists taken($token)]} {
            continue
        }
        set taken($token) 1
        set span 1
        while {[lindex $cells [expr {$r - 1 + $span}]] eq $token} {
            incr span
        }
        lassign $carrier($name) w l
        set share [expr {(($w + 0.15) * ($l + 0.15)) / (($side + 0.15) * ($side + 0.15))}]
        # The generator's bottom-plate contact runs along a carrier's whole long side
        # and couples its plates by about 0.06 fF per um beyond a unit's in proportion
        # (Magic's extraction of this array), so the carrier is drawn that much short.
        # That is under 0.5% of its length, inside LVS's 1%.
        set l [grid [expr {$l - $strip_coupling / 2.0 * ($l - $side * $share) / ($w + 0.15)}]]
        set slot [expr {$span * $pitch - $row_gap}]
        if {$l > $slot} {
            error "carrier of $name is $l um long, over its $span rows"
        }
        set bottom [expr {$y + ($slot - $l) / 2.0}]
        set offset [expr {$facing eq "A" ? 0.0 : $side - $w}]
        place XC${name}_x $w $l $facing [expr {$x + $offset}] $bottom
        # strap widened in proportion to its capacitance, drops taken at a row's centre
        lappend placed [list XC${name}_x $c $facing [expr {$x + $offset}] $bottom $w $l [expr {$r + ($span - 1) / 2}] $share]
    }
}
foreach name [array names units] {
    if {![info exists taken($name)] || $taken($name) != [llength $units($name)]} {
        error "the map does not hold every unit of $name"
    }
}
foreach name [array names carrier] {
    if {![info exists taken($name*)]} {
        error "the map has no carrier of $name"
    }
}

# Top plates: every device takes one metal-4 strap of the same length from its
# top plate to its pair's trunk in the summing gap. The strap crosses the device's
# own MIM border, which Magic extracts as top-to-bottom coupling, so it is the same
# on every unit and in proportion on a carrier.
array set trunk {}
foreach item $placed {
    lassign $item name c facing x y w l r share
    if {$facing eq "A"} {
        set middle [expr {[lindex $left $c] - $summing_gap / 2.0}]
        set edge $x
        set inner [expr {$edge + 0.5}]
    } else {
        set middle [expr {[lindex $left $c] + $side + $summing_gap / 2.0}]
        set edge [expr {$x + $w}]
        set inner [expr {$edge - 0.5}]
    }
    set trunk($top_net($c),[grid $middle]) 1
    set centre [expr {$y + $l / 2.0}]
    set half [expr {$strap_width * $share / 2.0}]
    rect metal4 [expr {min($middle, $inner)}] [expr {$centre - $half}] [expr {max($middle, $inner)}] [expr {$centre + $half}]
}

# Summing trunks run their gap from the middle of the bottom dummy row, never over
# a unit, and meet above the array: an integrator's inner trunks on the first
# level, its outer ones on the second, so that no trunk crosses another net.
set top_edge [expr {($rows + 2) * $pitch - $row_gap + 0.2}]
set levels [list [expr {$top_edge + 1.5}] [expr {$top_edge + 3.0}]]
set trunk_bottom [expr {$side / 2.0}]
array set positions {}
foreach key [array names trunk] {
    lassign [split $key ,] net x
    lappend positions($net) $x
}
array set summing_port {}
foreach net [lsort [array names positions]] {
    set positions($net) [lsort -real $positions($net)]
}
foreach {first second} {s1 r1 s2 r2 s3 r3} {
    set low_a [lindex $positions($first) 0]
    set high_a [lindex $positions($first) end]
    set low_b [lindex $positions($second) 0]
    set high_b [lindex $positions($second) end]
    set inner [expr {$low_a > $low_b && $high_a < $high_b ? $first : $second}]
    foreach net [list $first $second] {
        set level [lindex $levels [expr {$net eq $inner ? 0 : 1}]]
        foreach x $positions($net) {
            rect metal4 [expr {$x - $trunk_width / 2.0}] $trunk_bottom [expr {$x + $trunk_width / 2.0}] [expr {$level + $trunk_width / 2.0}]
        }
        rect metal4 [expr {[lindex $positions($net) 0] - $trunk_width / 2.0}] [expr {$level - $trunk_width / 2.0}] \
            [expr {[lindex $positions($net) end] + $trunk_width / 2.0}] [expr {$level + $trunk_width / 2.0}]
        set summing_port($net) [list [lindex $positions($net) 0] $level]
    }
}

# Bottom plates: each device's plate runs out on metal 3 to its net's metal-2 trunk
# in the driven gap, from above the row's centre on the left column and below it on
# the right, so the two columns' drops never meet. The trunks run down to one
# metal-3 bus per net under the array, away from every summing trunk.
array set trunk_x {}
foreach gap [array names gap_nets] {
    set start [expr {[lindex $left $gap] + $side + $reach + 0.6}]
    set k 0
    foreach net $gap_nets($gap) {
        set trunk_x($gap,$net) [expr {$start + $k * $trunk_pitch}]
        incr k
    }
}
array set drops {}
foreach item [concat $placed $grounded] {
    lassign $item name c facing x y w l r share
    if {[string match dummy_* $name]} {
        set net vss
    } else {
        set net [lindex $plates([string range [lindex [split $name _] 0] 2 end]) 1]
    }
    set row_centre [expr {$r * $pitch + $side / 2.0}]
    if {$facing eq "A"} {
        set gap $c
        set level [expr {$row_centre + 1.1}]
        set from [expr {$x + $w + 1.0}]
    } else {
        set gap [expr {$c - 1}]
        set level [expr {$row_centre - 1.1}]
        set from [expr {$x - 1.0}]
    }
    set to $trunk_x($gap,$net)
    rect metal3 [expr {min($from, $to) - 0.2}] [expr {$level - 0.3}] [expr {max($from, $to) + 0.2}] [expr {$level + 0.3}]
    via2 $to $level
    lappend drops($gap,$net) $level
}

# bottom-plate buses, 1.6 um under the dummy row's MIM (capm.11)
set bus_top -1.6
set driven {o1 o2 o3 a_in a_d1 a_12 a_21 a_23 a_32 a_d3 vss}
array set bus {}
set k 0
foreach net $driven {
    set bus($net) [expr {$bus_top - 0.2 - $k * 0.8}]
    incr k
}
array set bus_span {}
foreach key [array names drops] {
    lassign [split $key ,] gap net
    set x $trunk_x($key)
    set high [tcl::mathfunc::max {*}$drops($key)]
    rect metal2 [expr {$x - 0.15}] [expr {$bus($net) - 0.2}] [expr {$x + 0.15}] [expr {$high + 0.2}]
    via2 $x $bus($net)
    lappend bus_span($net) $x
}
array set driven_port {}
foreach net $driven {
    set low [expr {[tcl::mathfunc::min {*}$bus_span($net)] - 0.2}]
    set high [expr {[tcl::mathfunc::max {*}$bus_span($net)] + 0.2}]
    rect metal3 $low [expr {$bus($net) - 0.2}] $high [expr {$bus($net) + 0.2}]
    set driven_port($net) [list [expr {$low + 0.2}] $bus($net)]
}

# port labels, in the netlist's order
set k 0
foreach port {s1 o1 o3 r1 a_in a_d1 a_12 s2 o2 r2 a_21 a_23 s3 r3 a_32 a_d3 vss} {
    if {[info exists summing_port($port)]} {
        lassign $summing_port($port) x y
        set layer metal4
    } else {
        lassign $driven_port($port) x y
        set layer metal3
    }
    box values [internal [expr {$x - 0.15}]] [internal [expr {$y - 0.15}]] [internal [expr {$x + 0.15}]] [internal [expr {$y + 0.15}]]
    label $port c $layer
    port make [incr k]
}

# checks and output
select top cell
drc catchup
drc count total
file mkdir [file dirname $out]
gds write $out
quit -noprompt
