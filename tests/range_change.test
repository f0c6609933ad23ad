# Gain after a range change, from a record with a known answer

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools tonefit.tcl]
source [file join $root tools elliptic.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] range-change-test-[pid]]
file mkdir $scratch

# Tone at 8 kHz through a gain of gain_db after ready rises at ready_us, and
# twice that gain before it, 125 ns a sample up to stop_us.
proc write_record {directory gain_db ready_us stop_us} {
    set pi [expr {acos(-1.0)}]
    set after [expr {pow(10.0, $gain_db / 20.0)}]
    set times {}
    set inputs {}
    set outputs {}
    set readies {}
    for {set i 0} {$i * 0.125 <= $stop_us} {incr i} {
        set t [expr {$i * 0.125e-6}]
        set settled [expr {$t >= $ready_us * 1e-6}]
        set gain [expr {$settled ? $after : 2.0 * $after}]
        lappend times $t
        lappend inputs [expr {0.9 + 0.25 * sin(2.0 * $pi * 8e3 * $t)}]
        lappend outputs [expr {0.9 + 0.25 * $gain * sin(2.0 * $pi * 8e3 * $t - 0.7)}]
        lappend readies [expr {$settled ? 1.8 : 0.0}]
    }
    file mkdir $directory
    tonefit::write [file join $directory range_change.dat] {time v(in) v(out) v(ready)} \
        [list $times $inputs $outputs $readies]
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

file delete -force $scratch
cleanupTests
