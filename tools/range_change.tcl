# Passband gain error once ready rises after a range change, in either direction

source [file join [file dirname [info script]] tonefit.tcl]
source [file join [file dirname [info script]] elliptic.tcl]

# Time of the one crossing of the threshold by the range pin, and the range after it
proc range_change {times levels threshold} {
    set crossings {}
    set before [expr {[lindex $levels 0] > $threshold}]
    foreach time $times level $levels {
        set above [expr {$level > $threshold}]
        if {$above != $before} {
            lappend crossings $time
            set before $above
        }
    }
    if {[llength $crossings] == 0} {
        error "the range pin never changes"
    }
    if {[llength $crossings] > 1} {
        error "the range pin changes [llength $crossings] times"
    }
    return [list [lindex $crossings 0] $before]
}

# First sample above the threshold that follows one at or below it, after the change
proc ready_rise {times levels threshold change} {
    set low 0
    foreach time $times level $levels {
        if {$time <= $change} {
            continue
        }
        if {$level <= $threshold} {
            set low 1
        } elseif {$low} {
            return $time
        }
    }
    error "ready never rises after the change"
}

proc main {} {
    if {![info exists ::env(SIGNOFF_VDD)] || ![tonefit::is_number $::env(SIGNOFF_VDD)]} {
        error "SIGNOFF_VDD is not set"
    }
    set threshold [expr {$::env(SIGNOFF_VDD) / 2.0}]
    set clocks 50
    set record [tonefit::run_record range_change.dat]
    set times [tonefit::column $record time]

    lassign [range_change $times [tonefit::column $record v(range_pin)] $threshold] change range
    set edge [expr {$range ? 16e3 : 2e3}]
    set clock [expr {25.0 * $edge}]

    # one period of the tone, from ready on
    set start [ready_rise $times [tonefit::column $record v(ready)] $threshold $change]
    set stop [expr {$start + $clocks / $clock}]
    if {$stop > [lindex $times end]} {
        error "the run ends [format %.1f [expr {($stop - [lindex $times end]) * $clock}]] clocks before the fit window"
    }
    lassign [tonefit::fit $times \
        [list [tonefit::column $record v(in)] [tonefit::column $record v(out)]] \
        [list [expr {0.5 * $edge}]] $start $stop] input output

    set gain [tonefit::gain_db $input $output 0]
    return [list new_range $range settled_gain_db $gain settled_gain_error_db [expr {$gain - [elliptic::ideal_db 0.5]}]]
}

if {[catch {main} figures]} {
    puts stderr "range_change: $figures"
    exit 1
}
foreach {name value} $figures {
    puts [format [expr {$name eq "new_range" ? "%s = %d" : "%s = %.4f"}] $name $value]
}
