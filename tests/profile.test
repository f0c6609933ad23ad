# Run times from the file times of run folders

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools profile.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] profile-test-[pid]]
file mkdir $scratch

# a run folder whose deck is written at start and whose log at stop
proc make_run {directory start stop} {
    file mkdir $directory
    foreach {name time} [list run.sp $start run.log $stop] {
        set path [file join $directory $name]
        close [open $path w]
        file mtime $path $time
    }
}

test profile-1 {seconds, runs and the longest run of each bench} -body {
    set top [file join $scratch one]
    make_run [file join $top spec offset sample_1] 1000 1080
    make_run [file join $top spec offset sample_2] 1010 1130
    make_run [file join $top spec supply ss_range_1] 1000 1400
    set lines [split [profile::table $top] \n]
    list [lrange [lindex $lines 1] 0 3] [lrange [lindex $lines 2] 0 3] \
        [string match {total * 3 * 600 *: 400 s} [lindex $lines 3]]
} -result {{spec/offset 2 200 sample_2} {spec/supply 1 400 ss_range_1} 1}

test profile-2 {a link is not a run's file} -body {
    set top [file join $scratch link]
    make_run [file join $top spec response tt] 2000 2050
    make_run [file join $top cells opamp] 1000 3000
    file link -symbolic [file join $top spec response tt image] [file join $scratch one spec offset sample_1 run.sp]
    string match {*spec/response * 1 * 50 *} [profile::table $top]
} -result 1

test profile-3 {a folder with no runs fails} -body {
    file mkdir [file join $scratch empty]
    profile::table [file join $scratch empty]
} -returnCodes error -result "no run folders under [file join $scratch empty]"

test profile-4 {a missing folder fails} -body {
    profile::table [file join $scratch absent]
} -returnCodes error -match glob -result {no run folders under *}

file delete -force $scratch
cleanupTests
