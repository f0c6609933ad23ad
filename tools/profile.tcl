# Run times of a sign-off run, from the files of each simulation's run folder
#
# Every simulation runs alone on one thread in its own folder, from its deck or
# command line (written first) to its log (written last), so the span of the
# folder's file times is that run's time on its core.

namespace eval profile {}

proc profile::span {directory} {
    set times {}
    foreach path [glob -nocomplain -type f -directory $directory *] {
        file lstat $path status
        if {$status(type) eq "file"} {
            lappend times $status(mtime)
        }
    }
    if {[llength $times] < 2} {
        error "$directory holds fewer than two files"
    }
    set times [lsort -integer $times]
    return [list [lindex $times 0] [lindex $times end]]
}

# run folders: spec/BENCH/RUN, each holding a log
proc profile::runs {top} {
    set found {}
    set pending [list $top]
    while {[llength $pending] > 0} {
        set pending [lassign $pending directory]
        if {[file tail [file dirname [file dirname $directory]]] eq "spec"
                && [llength [glob -nocomplain -type f -directory $directory *.log]] > 0} {
            lappend found $directory
            continue
        }
        lappend pending {*}[glob -nocomplain -type d -directory $directory *]
    }
    return [lsort $found]
}

proc profile::table {top} {
    set runs [runs $top]
    if {[llength $runs] == 0} {
        error "no run folders under $top"
    }
    set first ""
    set last ""
    set totals [dict create]
    set counts [dict create]
    set longest [dict create]
    foreach run $runs {
        lassign [span $run] start stop
        set seconds [expr {$stop - $start}]
        set name [file join {*}[lrange [file split $run] [llength [file split $top]] end-1]]
        dict incr totals $name $seconds
        if {![dict exists $longest $name] || [lindex [dict get $longest $name] 1] < $seconds} {
            dict set longest $name [list [file tail $run] $seconds]
        }
        dict lappend counts $name 1
        if {$first eq "" || $start < $first} {
            set first $start
        }
        if {$last eq "" || $stop > $last} {
            set last $stop
        }
    }
    set lines [list [format "%-46s %5s %9s  %s" group runs seconds "longest run"]]
    set sum 0
    foreach name [lsort [dict keys $totals]] {
        lassign [dict get $longest $name] run seconds
        lappend lines [format "%-46s %5d %9d  %s (%d s)" $name [llength [dict get $counts $name]] \
            [dict get $totals $name] $run $seconds]
        incr sum [dict get $totals $name]
    }
    lappend lines [format "%-46s %5d %9d  from the first deck to the last log: %d s" total \
        [llength $runs] $sum [expr {$last - $first}]]
    return [join $lines \n]
}

# command line: profile.tcl FOLDER
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh profile.tcl FOLDER"
        exit 2
    }
    if {[catch {puts [profile::table [lindex $argv 0]]} message]} {
        puts stderr "profile: $message"
        exit 1
    }
}
