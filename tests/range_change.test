# Gain after a range change in either direction, from records with a known answer

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools tonefit.tcl]
source [file join $root tools elliptic.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] range-change-test-[pid]]
file mkdir $scratch

# Tone at 0.5 fe of the range changed to (8 kHz for range 1, 1 kHz for range 0)
# through a gain of gain_db after ready rises at ready_us, and twice that gain
# before it, up to stop_us, 125 ns a sample on range 1 and 1 us on range 0.
# Options: -range, the range changed to (1); -change_us, when the range pin
# changes (100); -pin 0 leaves the pin's column out; -ready_before 1 holds ready
# high from the start up to the change.
proc write_record {directory gain_db ready_us stop_us args} {
    set options [dict merge {-range 1 -change_us 100 -pin 1 -ready_before 0} $args]
    set range [dict get $options -range]
    set change [expr {[dict get $options -change_us] * 1e-6}]
    set tone [expr {$range ? 8e3 : 1e3}]
    set step [expr {$range ? 0.125e-6 : 1e-6}]
    set pi [expr {acos(-1.0)}]
    set after [expr {pow(10.0, $gain_db / 20.0)}]
    set times {}
    set inputs {}
    set outputs {}
    set readies {}
    set pins {}
    for {set i 0} {$i * $step <= $stop_us * 1e-6} {incr i} {
        set t [expr {$i * $step}]
        set settled [expr {$t >= $ready_us * 1e-6}]
        set gain [expr {$settled ? $after : 2.0 * $after}]
        set high [expr {$settled || ([dict get $options -ready_before] && $t < $change)}]
        lappend times $t
        lappend inputs [expr {0.9 + 0.25 * sin(2.0 * $pi * $tone * $t)}]
        lappend outputs [expr {0.9 + 0.25 * $gain * sin(2.0 * $pi * $tone * $t - 0.7)}]
        lappend readies [expr {$high ? 1.8 : 0.0}]
        lappend pins [expr {($t < $change) == $range ? 0.0 : 1.8}]
    }
    set names {time v(in) v(out) v(ready)}
    set columns [list $times $inputs $outputs $readies]
    if {[dict get $options -pin]} {
        lappend names v(range_pin)
        lappend columns $pins
    }
    file mkdir $directory
    tonefit::write [file join $directory range_change.dat] $names $columns
}

proc run {directory} {
    set status [catch {
        exec env -i SIGNOFF_DIR=$directory SIGNOFF_VDD=1.8 [info nameofexecutable] \
            [file join $::root tools range_change.tcl] 2>@1
    } output]
    set values [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set values $name $value
        }
    }
    return [list $status $values]
}

test known_gain {the gain after ready, not the doubled one before it} -body {
    set directory [file join $scratch known]
    write_record $directory -0.5 300 460
    lassign [run $directory] status values
    list $status [expr {abs([dict get $values settled_gain_db] + 0.5) < 0.01}] \
        [expr {abs([dict get $values settled_gain_error_db] - (-0.5 - [elliptic::ideal_db 0.5])) < 0.01}]
} -result {0 1 1}

test late_ready {the window follows ready} -body {
    set directory [file join $scratch late]
    write_record $directory 0.3 350 500
    lassign [run $directory] status values
    list $status [expr {abs([dict get $values settled_gain_db] - 0.3) < 0.01}]
} -result {0 1}

test short_run {a run that ends inside the window fails} -body {
    set directory [file join $scratch short]
    write_record $directory 0.0 300 400
    lassign [run $directory] status values
    list $status [dict size $values]
} -result {1 0}

test no_ready {a run in which ready never rises fails} -body {
    set directory [file join $scratch never]
    write_record $directory 0.0 900 460
    lassign [run $directory] status values
    list $status [dict size $values]
} -result {1 0}

test missing_record {a missing record fails} -body {
    set directory [file join $scratch missing]
    file mkdir $directory
    lassign [run $directory] status values
    list $status [dict size $values]
} -result {1 0}

test known_range {the range changed to is read from the pin} -body {
    set directory [file join $scratch known_range]
    write_record $directory -0.5 300 460
    lassign [run $directory] status values
    list $status [dict get $values new_range]
} -result {0 1}

test ready_before_change {ready high before the change does not start the window} -body {
    set directory [file join $scratch before]
    write_record $directory 0.3 300 460 -ready_before 1
    lassign [run $directory] status values
    list $status [expr {abs([dict get $values settled_gain_db] - 0.3) < 0.01}]
} -result {0 1}

test down_known_gain {a change to range 0 fits 1 kHz over 50 clocks of 50 kHz} -body {
    set directory [file join $scratch down]
    write_record $directory -0.5 1400 2500 -range 0
    lassign [run $directory] status values
    list $status [dict get $values new_range] [expr {abs([dict get $values settled_gain_db] + 0.5) < 0.01}] \
        [expr {abs([dict get $values settled_gain_error_db] - (-0.5 - [elliptic::ideal_db 0.5])) < 0.01}]
} -result {0 0 1 1}

test down_short_run {a change to range 0 needs 1 ms from ready on, not 125 us} -body {
    set directory [file join $scratch down_short]
    write_record $directory 0.0 1400 1600 -range 0
    lassign [run $directory] status values
    list $status [dict size $values]
} -result {1 0}

test no_pin {a record without the range pin fails} -body {
    set directory [file join $scratch no_pin]
    write_record $directory 0.0 300 460 -pin 0
    lassign [run $directory] status values
    list $status [dict size $values]
} -result {1 0}

test no_change {a record in which the range pin never changes fails} -body {
    set directory [file join $scratch no_change]
    write_record $directory 0.0 300 460 -change_us 600
    lassign [run $directory] status values
    list $status [dict size $values]
} -result {1 0}

test garbled_record {a record with an unparsable line fails} -body {
    set directory [file join $scratch garbled]
    write_record $directory 0.0 1400 2500 -range 0
    set channel [open [file join $directory range_change.dat] a]
    puts $channel "2.5e-03 0.9 0.9 nan 0.0"
    close $channel
    lassign [run $directory] status values
    list $status [dict size $values]
} -result {1 0}

file delete -force $scratch
cleanupTests
