# Discrete-time response of the switched-capacitor ladder, from its capacitors

namespace eval ladder {
    variable model sky130_fd_pr__cap_mim_m3_1

    # kit area law in fF/um^2 and edge growth in um
    variable density 2.0
    variable edge 0.15

    variable clock_ratio 25.0

    # Scaling an integrator by k multiplies its feedback and outgoing branches
    # by k and divides its output by k, leaving every other node as it was.
    variable outgoing {
        1 {Cf1 Cd1 C21 C31}
        2 {Cf2 C12 C32}
        3 {Cf3 Cd3 C13 C23}
    }

    variable roles {
        Cf1 {o1 s1}   C13 {o3 s1}   Cin {a_in r1}  Cd1 {a_d1 r1}  C12 {a_12 r1}
        Cf2 {o2 s2}   C21 {a_21 r2} C23 {a_23 r2}
        Cf3 {o3 s3}   C31 {o1 s3}   C32 {a_32 r3}  Cd3 {a_d3 r3}
    }
}

# complex numbers as {re im}
proc ladder::cadd {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar + $br}] [expr {$ai + $bi}]]
}

proc ladder::csub {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar - $br}] [expr {$ai - $bi}]]
}

proc ladder::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc ladder::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0.0} {
        error "division by zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

proc ladder::cscale {k a} {
    lassign $a ar ai
    return [list [expr {$k * $ar}] [expr {$k * $ai}]]
}

proc ladder::cexp {phase} {
    return [list [expr {cos($phase)}] [expr {sin($phase)}]]
}

proc ladder::det3 {m} {
    lassign $m r0 r1 r2
    set total {0.0 0.0}
    foreach {i j k} {0 1 2  1 2 0  2 0 1} {
        set plus [cmul [lindex $r0 $i] [cmul [lindex $r1 $j] [lindex $r2 $k]]]
        set minus [cmul [lindex $r0 $i] [cmul [lindex $r1 $k] [lindex $r2 $j]]]
        set total [cadd $total [csub $plus $minus]]
    }
    return $total
}

# Sum of MIM and plain capacitance (fF) per unordered net pair, from a flat netlist
proc ladder::read_capacitors {path} {
    variable model
    variable density
    variable edge

    set channel [open $path]
    set text [read $channel]
    close $channel

    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "$path: continuation line with nothing to continue"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set pairs [dict create]
    foreach line $lines {
        regsub {\s[$;].*} $line {} line
        regsub -all {\s*=\s*} $line = line
        set words [regexp -all -inline {\S+} $line]

        # plain capacitors, as an extraction writes its wiring, count at their value
        if {[string match -nocase C* [lindex $words 0]] && [llength $words] == 4} {
            lassign $words name top bottom text
            set value [farads_to_ff $path $name $text]
            set key [lsort [list $top $bottom]]
            if {[dict exists $pairs $key]} {
                set value [expr {[dict get $pairs $key] + $value}]
            }
            dict set pairs $key $value
            continue
        }

        if {[string tolower [lindex $words 3]] ne $model} {
            continue
        }
        lassign $words name top bottom
        set values [dict create mf 1]
        foreach word [lrange $words 4 end] {
            if {![regexp {^([^=]+)=(.*)$} $word -> key value]} {
                error "$path: $name: unexpected word $word"
            }
            set key [string tolower $key]
            if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
                error "$path: $name: unparsable $key=$value"
            }
            dict set values $key $value
        }
        foreach key {w l} {
            if {![dict exists $values $key]} {
                error "$path: $name: no [string toupper $key]"
            }
        }

        # The simulator multiplies by m and the netlister copies MF into it,
        # so a hand edit of only one of them would split model and transistors.
        set mf [dict get $values mf]
        if {[dict exists $values m] && [dict get $values m] != $mf} {
            error "$path: $name: m differs from MF"
        }

        set value [expr {$density * ([dict get $values w] + $edge) * ([dict get $values l] + $edge) * $mf}]
        set key [lsort [list $top $bottom]]
        if {[dict exists $pairs $key]} {
            set value [expr {[dict get $pairs $key] + $value}]
        }
        dict set pairs $key $value
    }
    return [capacitors_by_role $path $pairs]
}

# a SPICE capacitance (1.2e-15, 1.2f, 0.3p) in fF
proc ladder::farads_to_ff {path name text} {
    set scales {f 1.0 p 1e3 n 1e6 u 1e9 m 1e12}
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)f?$} $text -> number suffix]} {
        error "$path: $name: unparsable capacitance $text"
    }
    if {$suffix eq ""} {
        return [expr {$number * 1e15}]
    }
    return [expr {$number * [dict get $scales [string tolower $suffix]]}]
}

proc ladder::capacitors_by_role {path pairs} {
    variable roles
    set capacitors [dict create]
    dict for {role nets} $roles {
        set key [lsort $nets]
        if {![dict exists $pairs $key] || [dict get $pairs $key] <= 0.0} {
            error "$path: no $role between [lindex $nets 0] and [lindex $nets 1]"
        }
        dict set capacitors $role [dict get $pairs $key]
    }
    return $capacitors
}

# X1, X2 and X3 over Vin at f/fe = x, as complex numbers
proc ladder::states {capacitors x} {
    variable clock_ratio
    dict with capacitors {}

    set theta [expr {2.0 * acos(-1.0) * $x / $clock_ratio}]
    set half [cexp [expr {-0.5 * $theta}]]
    set delay [cexp [expr {-$theta}]]
    set difference [csub {1.0 0.0} $delay]
    set half_difference [csub $half [cmul $half $delay]]

    # rows: integrators 1, 2 and 3, columns X1 X2 X3
    set matrix [list \
        [list [cadd [cscale $Cf1 $difference] [list $Cd1 0.0]] [cscale [expr {-$C12}] $half] [cscale $C13 $difference]] \
        [list [cscale $C21 $delay] [cscale $Cf2 $half_difference] [cscale $C23 $delay]] \
        [list [cscale $C31 $difference] [cscale [expr {-$C32}] $half] [cadd [cscale $Cf3 $difference] [list $Cd3 0.0]]]]
    set source [list [list [expr {-$Cin}] 0.0] {0.0 0.0} {0.0 0.0}]

    set determinant [det3 $matrix]
    set result {}
    foreach column {0 1 2} {
        set replaced {}
        foreach row $matrix value $source {
            lappend replaced [lreplace $row $column $column $value]
        }
        if {[catch {cdiv [det3 $replaced] $determinant} state]} {
            error "ladder matrix is singular at f/fe = $x"
        }
        lappend result $state
    }
    return $result
}

# X3/Vin at f/fe = x, as a complex number
proc ladder::response {capacitors x} {
    return [lindex [states $capacitors $x] 2]
}

proc ladder::gain_db {capacitors x} {
    lassign [response $capacitors $x] re im
    return [expr {20.0 * log10(hypot($re, $im))}]
}

proc ladder::scale {capacitors integrator factor} {
    variable outgoing
    foreach role [dict get $outgoing $integrator] {
        dict set capacitors $role [expr {[dict get $capacitors $role] * $factor}]
    }
    return $capacitors
}

# peak of |X1|, |X2| and |X3| from DC to top, each as {peak f/fe}
proc ladder::peaks {capacitors {top 2.0} {step 0.001}} {
    set peaks {{0.0 0.0} {0.0 0.0} {0.0 0.0}}
    set count [expr {int(round($top / $step))}]
    for {set index 0} {$index <= $count} {incr index} {
        set x [expr {$index * $step}]
        set state 0
        foreach value [states $capacitors $x] {
            lassign $value re im
            set magnitude [expr {hypot($re, $im)}]
            if {$magnitude > [lindex $peaks $state 0]} {
                lset peaks $state [list $magnitude $x]
            }
            incr state
        }
    }
    return $peaks
}

# peaks of o1, o2 and out relative to the output's, as {ratio f/fe}
proc ladder::peak_gains {capacitors} {
    lassign [peaks $capacitors] first second third
    set output [lindex $third 0]
    set gains [dict create]
    foreach name {o1 o2 out} peak [list $first $second $third] {
        lassign $peak magnitude x
        dict set gains $name [list [expr {$magnitude / $output}] $x]
    }
    return $gains
}

# passband gain and stopband attenuation of two arrays must agree
proc ladder::check_unchanged {before after {tolerance 0.001}} {
    foreach x {0.5 2.7904} {
        set difference [expr {[gain_db $after $x] - [gain_db $before $x]}]
        if {abs($difference) > $tolerance} {
            error [format "response at %s fe moved by %.4f dB" $x $difference]
        }
    }
}

# Prints the peak gains, then puts every state at the output's peak and
# checks that the response stays where it was.
proc ladder::print_peak_gains {capacitors} {
    set gains [peak_gains $capacitors]
    dict for {name gain} $gains {
        lassign $gain ratio x
        puts [format "peak_%s = %.4f (%.2f dB at %.3f fe)" $name $ratio [expr {20.0 * log10($ratio)}] $x]
    }

    set equal $capacitors
    foreach integrator {1 2} name {o1 o2} {
        set equal [scale $equal $integrator [lindex [dict get $gains $name] 0]]
    }
    check_unchanged $capacitors $equal
}

# command line
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh ladder.tcl CAPACITORS.spice"
        exit 1
    }
    if {[catch {
        set capacitors [ladder::read_capacitors [lindex $argv 0]]
        set figures [list \
            ladder_dc_db [ladder::gain_db $capacitors 0.0] \
            ladder_gain_db [ladder::gain_db $capacitors 0.5] \
            ladder_attenuation_db [expr {-[ladder::gain_db $capacitors 2.7904]}]]
    } message]} {
        puts stderr "ladder: $message"
        exit 1
    }
    foreach {name value} $figures {
        puts [format "%s = %.4f" $name $value]
    }
    if {[catch {ladder::print_peak_gains $capacitors} message]} {
        puts stderr "ladder: $message"
        exit 1
    }
}
