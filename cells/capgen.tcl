#!/usr/bin/env tclsh
# Types out cells/capacitors.cir, the ladder's capacitor array, from the
# prototype's normalized elements. Usage: tclsh cells/capgen.tcl > cells/capacitors.cir

# prototype elements and prefilter pole, from the ideal response's own definitions
set tools [file join [file dirname [file normalize [info script]]] .. tools]
source [file join $tools elliptic.tcl]
source [file join $tools ladder.tcl]
set c1 $elliptic::c1
set c2 $elliptic::c2
set l2 $elliptic::l2
set prefilterPole $elliptic::prefilter_pole

# clock
set clockRatio 25.0
set stopEdge 2.7904
set pi [expr {acos(-1)}]

# LDI weights, divided by theta/sin(theta) so that 2.7904 fe lands on the prototype's stopband edge
set theta [expr {$pi * $stopEdge / $clockRatio}]
set prewarp [expr {$theta / sin($theta)}]
set omegaT [expr {2 * $pi / $clockRatio}]
set weightV [expr {$omegaT / ($c1 + $c2) / $prewarp}]
set weightI [expr {$omegaT / $l2 / $prewarp}]
set coupling [expr {$c2 / ($c1 + $c2)}]

# The input branch loads the prefilter like a resistor 1/(fc Cin) to agnd, which costs
# R fc Cin = 25/(16 pi) Cin/Cpre of the gain (R Cpre = 1/(2 pi 8 fe)), so the branch is
# made that much larger.
set prefilterCap 13.56
set unitCap 0.05
set load [expr {1 + $clockRatio / (2 * $prefilterPole * $pi) * (2 * $weightV / $coupling * $unitCap) / $prefilterCap}]

# unit cell: 50 fF of cap_mim_m3_1 at 2 fF/um2 over (W + 0.15) x (L + 0.15)
set unitSide 4.85
set edge 0.15

# integrators 1 and 3 are scaled so that the coupling is one unit, integrator 2 so that its branches are three
set reference [expr {1.0 / $coupling}]
set reference2 [expr {3.0 / $weightI}]
set capacitors [list \
    f1  o1   s1 [expr {$reference * (1 - $weightV / 2)}] "integrator 1, less half the damping for the averaged termination" \
    k13 o3   s1 1.0                                      "coupling C2 from V3" \
    in  a_in r1 [expr {2 * $weightV * $reference * $load}] "input, doubled for 0 dB at DC and raised for the prefilter load" \
    d1  a_d1 r1 [expr {$weightV * $reference}]           "source termination" \
    b12 a_12 r1 [expr {$weightV * $reference}]           "from I2" \
    f2  o2   s2 $reference2                              "integrator 2" \
    b21 a_21 r2 3.0                                      "from V1" \
    b23 a_23 r2 3.0                                      "from V3" \
    f3  o3   s3 [expr {$reference * (1 - $weightV / 2)}] "integrator 3, less half the damping for the averaged termination" \
    k31 o1   s3 1.0                                      "coupling C2 from V1" \
    b32 a_32 r3 [expr {$weightV * $reference}]           "from I2" \
    d3  a_d3 r3 [expr {$weightV * $reference}]           "load termination" \
]

# state scaling
# Op-amps 1 and 2 are brought down to 0.9 dB over the output's peak, from DC to
# 2 fe. Scaling further costs supply rejection, and 0.1 dB is left for rounding.
set roles {f1 Cf1 k13 C13 in Cin d1 Cd1 b12 C12 f2 Cf2 b21 C21 b23 C23 f3 Cf3 k31 C31 b32 C32 d3 Cd3}
set headroom 0.9
set unscaled [dict create]
foreach {name bottom top units note} $capacitors {
    dict set unscaled [dict get $roles $name] $units
}
set gains [ladder::peak_gains $unscaled]
set scaled $unscaled
set factors {}
foreach integrator {1 2} state {o1 o2} {
    set factor [expr {[lindex [dict get $gains $state] 0] / pow(10.0, $headroom / 20.0)}]
    set scaled [ladder::scale $scaled $integrator $factor]
    lappend factors $factor
}
ladder::check_unchanged $unscaled $scaled

set scaledCapacitors {}
foreach {name bottom top units note} $capacitors {
    set units [dict get $scaled [dict get $roles $name]]
    lappend scaledCapacitors $name $bottom $top $units $note
}
set capacitors $scaledCapacitors

# A fraction rides on one carrier device that also takes one whole unit, drawn as the
# rectangle whose grown sides (W + 0.15, L + 0.15) give it the unit's perimeter-to-area
# ratio. The kit moves its area and edge terms apart between corners, and a smaller
# square or a cut-down unit would move against the whole units (C31 by 1% at ff).
# The sides snap to 0.01 um, and the pair kept is the one whose capacitance is
# nearest while the kit's edge term moves by up to 0.1 um either way.
proc carrier {units unitSide edge} {
    set side [expr {$unitSide + $edge}]
    set area [expr {$units * $side * $side}]
    set spread [expr {sqrt($units * $units - $units)}]
    set short [expr {$side * ($units - $spread) - $edge}]
    set best {}
    for {set step -20} {$step <= 20} {incr step} {
        set width [expr {round($short * 100.0 + $step) / 100.0}]
        set length [expr {round(($area / ($width + $edge) - $edge) * 100.0) / 100.0}]
        set areaError [expr {($width + $edge) * ($length + $edge) - $area}]
        set edgeError [expr {$width + $length + 2 * $edge - 2 * $units * $side}]
        set error [expr {abs($areaError) + 0.1 * abs($edgeError)}]
        if {$best eq "" || $error < [lindex $best 2]} {
            set best [list $width $length $error]
        }
    }
    return [lrange $best 0 1]
}

puts "* ladder capacitor array (typed out by cells/capgen.tcl)"
puts "* weights [format %.4f $weightV] (V1, V3), [format %.4f $weightI] (I2), coupling [format %.4f $coupling]"
puts "* states scaled by [format %.4f [lindex $factors 0]] (V1) and [format %.4f [lindex $factors 1]] (I2)"
puts "* The drawn array's dummy units, both plates shorted, sit on vss."
puts ".subckt capacitors s1 o1 o3 r1 a_in a_d1 a_12 s2 o2 r2 a_21 a_23 s3 r3 a_32 a_d3 vss"
foreach {name bottom top units note} $capacitors {
    # A carrier also takes one whole unit, so a capacitor under one unit has none to ride on.
    if {$units < 1.0} {
        error "$name is [format %.3f $units] units, under the one unit that a carrier takes"
    }
    puts "* [format %.3f $units] units, $note"
    set whole [expr {int($units + 1e-6)}]
    set fraction [expr {$units - $whole}]
    if {$fraction > 0.005} {
        incr whole -1
    }
    for {set index 1} {$index <= $whole} {incr index} {
        puts "XC${name}_$index $top $bottom sky130_fd_pr__cap_mim_m3_1 W=$unitSide L=$unitSide MF=1 \$ unit"
    }
    if {$fraction > 0.005} {
        lassign [carrier [expr {1 + $fraction}] $unitSide $edge] width length
        puts "XC${name}_x $top $bottom sky130_fd_pr__cap_mim_m3_1 W=[format %.2f $width] L=[format %.2f $length] MF=1 \$ carrier of [format %.3f [expr {1 + $fraction}]] units at the unit's perimeter-to-area ratio"
    }
}
puts ".ends"
