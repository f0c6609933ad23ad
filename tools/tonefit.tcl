# Tone gains from ngspice wrdata records, by a joint least-squares fit

namespace eval tonefit {
    variable pi [expr {acos(-1.0)}]
}

# Columns of a record written with wr_singlescale and wr_vecnames, as a
# dict from vector name to list of values.
proc tonefit::read {path} {
    if {![file exists $path]} {
        error "$path: no such file"
    }
    set channel [open $path]
    set lines [split [string trim [::read $channel]] \n]
    close $channel

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] == 0} {
        error "$path: empty"
    }
    if {[string tolower [lindex $names 0]] ne "time"} {
        error "$path: header does not start with time"
    }
    set width [llength $names]

    set columns [lrepeat $width {}]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "$path:$number: [llength $fields] fields, expected $width"
        }
        set column 0
        foreach field $fields {
            if {![is_number $field]} {
                error "$path:$number: unparsable number $field"
            }
            lset columns $column end+1 $field
            incr column
        }
    }
    if {$number < 2} {
        error "$path: no samples"
    }

    set record [dict create]
    foreach name $names column $columns {
        dict set record $name $column
    }
    return $record
}

# Plain decimals only, because string is double also takes nan and inf
proc tonefit::is_number {text} {
    return [regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text]
}

proc tonefit::column {record name} {
    if {![dict exists $record $name]} {
        error "no column $name"
    }
    return [dict get $record $name]
}

# Write a record in the same format, for tests and the model
proc tonefit::write {path names columns} {
    set channel [open $path w]
    puts $channel [join $names " "]
    foreach row [transpose $columns] {
        puts $channel [join [lmap value $row {format %.10e $value}] " "]
    }
    close $channel
}

proc tonefit::transpose {columns} {
    set rows {}
    set length [llength [lindex $columns 0]]
    for {set i 0} {$i < $length} {incr i} {
        lappend rows [lmap column $columns {lindex $column $i}]
    }
    return $rows
}

# Fit DC plus a cosine and a sine at each frequency over [t0, t1], for every
# signal at once. Returns one dict per signal with dc, amplitude and phase_deg
# (lists over the frequencies, phase of A cos(2 pi f t + phase)).
proc tonefit::fit {times signals frequencies t0 t1} {
    variable pi

    set count [llength $times]
    if {$count < 2} {
        error "record has fewer than two samples"
    }
    foreach signal $signals {
        if {[llength $signal] != $count} {
            error "signal and time differ in length"
        }
    }
    foreach frequency $frequencies {
        if {![string is double -strict $frequency] || $frequency <= 0.0} {
            error "not a frequency: $frequency"
        }
    }
    if {$t1 <= $t0} {
        error "empty window $t0 to $t1"
    }

    # window must lie inside the record
    set first [lindex $times 0]
    set last [lindex $times end]
    set step [expr {($last - $first) / ($count - 1)}]
    if {$first > $t0 + $step || $last < $t1 - $step} {
        error [format "record %.6g s to %.6g s does not cover the window %.6g s to %.6g s" \
            $first $last $t0 $t1]
    }

    set size [expr {1 + 2 * [llength $frequencies]}]
    set omegas [lmap frequency $frequencies {expr {2.0 * $pi * $frequency}}]
    set outputs [llength $signals]

    # Take the window half open, shifted by half a step against rounding, so
    # that uniform samples over whole periods keep the tones orthogonal.
    set low [expr {$t0 - 0.5 * $step}]
    set high [expr {$t1 - 0.5 * $step}]

    # normal equations
    set normal [lrepeat $size [lrepeat $size 0.0]]
    set right [lrepeat $size [lrepeat $outputs 0.0]]
    set used 0
    for {set i 0} {$i < $count} {incr i} {
        set t [lindex $times $i]
        if {$t < $low || $t >= $high} {
            continue
        }
        incr used
        set basis [list 1.0]
        foreach omega $omegas {
            lappend basis [expr {cos($omega * $t)}] [expr {sin($omega * $t)}]
        }
        set values [lmap signal $signals {lindex $signal $i}]
        for {set row 0} {$row < $size} {incr row} {
            set b [lindex $basis $row]
            for {set col $row} {$col < $size} {incr col} {
                lset normal $row $col [expr {[lindex $normal $row $col] + $b * [lindex $basis $col]}]
            }
            for {set k 0} {$k < $outputs} {incr k} {
                lset right $row $k [expr {[lindex $right $row $k] + $b * [lindex $values $k]}]
            }
        }
    }
    for {set row 1} {$row < $size} {incr row} {
        for {set col 0} {$col < $row} {incr col} {
            lset normal $row $col [lindex $normal $col $row]
        }
    }

    # at least four samples a period of the highest tone, and twice the unknowns
    set needed [expr {max(2 * $size, int(ceil(4.0 * [tcl::mathfunc::max {*}$frequencies] * ($t1 - $t0))))}]
    if {$used < $needed} {
        error "$used samples in the window, at least $needed needed"
    }

    set solution [solve $normal $right]

    set results {}
    for {set k 0} {$k < $outputs} {incr k} {
        set amplitudes {}
        set phases {}
        for {set j 0} {$j < [llength $frequencies]} {incr j} {
            set a [lindex $solution [expr {1 + 2 * $j}] $k]
            set b [lindex $solution [expr {2 + 2 * $j}] $k]
            lappend amplitudes [expr {hypot($a, $b)}]
            lappend phases [expr {atan2(-$b, $a) * 180.0 / $pi}]
        }
        lappend results [dict create dc [lindex $solution 0 $k] amplitude $amplitudes phase_deg $phases]
    }
    return $results
}

# Gaussian elimination with partial pivoting; right holds one row of
# right-hand sides per equation, and the solution comes back the same way.
proc tonefit::solve {matrix right} {
    set size [llength $matrix]
    set scale 0.0
    foreach row $matrix {
        foreach value $row {
            set scale [expr {max($scale, abs($value))}]
        }
    }

    for {set col 0} {$col < $size} {incr col} {
        set pivot $col
        for {set row [expr {$col + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $col]) > abs([lindex $matrix $pivot $col])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $col]) <= 1e-12 * $scale} {
            error "singular fit"
        }
        if {$pivot != $col} {
            set swap [lindex $matrix $col]
            lset matrix $col [lindex $matrix $pivot]
            lset matrix $pivot $swap
            set swap [lindex $right $col]
            lset right $col [lindex $right $pivot]
            lset right $pivot $swap
        }

        set head [lindex $matrix $col $col]
        for {set row [expr {$col + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $col] / $head}]
            if {$factor == 0.0} {
                continue
            }
            for {set k $col} {$k < $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $col $k]}]
            }
            lset right $row [lmap target [lindex $right $row] value [lindex $right $col] {
                expr {$target - $factor * $value}
            }]
        }
    }

    set solution [lrepeat $size {}]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set values {}
        for {set k 0} {$k < [llength [lindex $right $row]]} {incr k} {
            set sum [lindex $right $row $k]
            for {set col [expr {$row + 1}]} {$col < $size} {incr col} {
                set sum [expr {$sum - [lindex $matrix $row $col] * [lindex $solution $col $k]}]
            }
            lappend values [expr {$sum / [lindex $matrix $row $row]}]
        }
        lset solution $row $values
    }
    return $solution
}

proc tonefit::gain_db {reference output index} {
    set in [lindex [dict get $reference amplitude] $index]
    set out [lindex [dict get $output amplitude] $index]
    if {$in <= 0.0 || $out <= 0.0} {
        error "no tone to compare at frequency [expr {$index + 1}] of the fit"
    }
    return [expr {20.0 * log10($out / $in)}]
}

# run environment of the signoff benches

proc tonefit::edge_frequency {} {
    if {![info exists ::env(SIGNOFF_RANGE)]} {
        error "SIGNOFF_RANGE is not set"
    }
    set range $::env(SIGNOFF_RANGE)
    if {![is_number $range] || ($range != 0 && $range != 1)} {
        error "SIGNOFF_RANGE must be 0 or 1, not $range"
    }
    return [expr {$range == 0 ? 2e3 : 16e3}]
}

proc tonefit::run_record {name} {
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set"
    }
    return [read [file join $::env(SIGNOFF_DIR) $name]]
}

# Fit window of the given clocks from the first sample where v(ready) is above
# half the supply; fc = 25 fe on both ranges
proc tonefit::ready_window {record vdd edge clocks} {
    set threshold [expr {$vdd / 2.0}]
    set times [column $record time]
    set start ""
    foreach time $times level [column $record v(ready)] {
        if {$level > $threshold} {
            set start $time
            break
        }
    }
    if {$start eq ""} {
        error "ready never rises"
    }
    set clock [expr {25.0 * $edge}]
    set stop [expr {$start + $clocks / $clock}]
    if {$stop > [lindex $times end]} {
        error [format "the run ends %.1f clocks before the end of the window" \
            [expr {($stop - [lindex $times end]) * $clock}]]
    }
    return [list $start $stop]
}

proc tonefit::supply_voltage {} {
    if {![info exists ::env(SIGNOFF_VDD)] || ![is_number $::env(SIGNOFF_VDD)]} {
        error "SIGNOFF_VDD is not set"
    }
    return $::env(SIGNOFF_VDD)
}

# Fit window from clock first to clock last; fc = 25 fe on both ranges
proc tonefit::window {edge {first 100} {last 200}} {
    set clock [expr {25.0 * $edge}]
    return [list [expr {$first / $clock}] [expr {$last / $clock}]]
}
