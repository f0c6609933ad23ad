# Passband gain error once ready rises after a change to the high range

source [file join [file dirname [info script]] tonefit.tcl]
source [file join [file dirname [info script]] elliptic.tcl]

# first sample above half the supply
proc ready_time {times levels threshold} {
    foreach time $times level $levels {
        if {$level > $threshold} {
            return $time
        }
    }
    error "ready never rises"
}

proc main {} {
    if {![info exists ::env(SIGNOFF_VDD)] || ![tonefit::is_number $::env(SIGNOFF_VDD)]} {
        error "SIGNOFF_VDD is not set"
    }
    set edge 16e3
    set clocks 50
    set record [tonefit::run_record range_change.dat]
    set times [tonefit::column $record time]

    # one period of the tone, from ready on
    set start [ready_time $times [tonefit::column $record v(ready)] [expr {$::env(SIGNOFF_VDD) / 2.0}]]
    set stop [expr {$start + $clocks / (25.0 * $edge)}]
    if {$stop > [lindex $times end]} {
        error "the run ends [format %.1f [expr {($stop - [lindex $times end]) * 25.0 * $edge}]] clocks before the fit window"
    }
    lassign [tonefit::fit $times \
        [list [tonefit::column $record v(in)] [tonefit::column $record v(out)]] \
        [list [expr {0.5 * $edge}]] $start $stop] input output

    set gain [tonefit::gain_db $input $output 0]
    return [list settled_gain_db $gain settled_gain_error_db [expr {$gain - [elliptic::ideal_db 0.5]}]]
}

if {[catch {main} figures]} {
    puts stderr "range_change: $figures"
    exit 1
}
foreach {name value} $figures {
    puts [format "%s = %.4f" $name $value]
}
