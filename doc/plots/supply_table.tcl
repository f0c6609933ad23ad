# Rejection per ripple frequency from the sweep's runs (RANGE.HZ.txt beside RANGE.HZ/)

source [file join [file dirname [file normalize [info script]]] .. .. tools tonefit.tcl]

# A ripple near a multiple of the clock is sampled onto |f - k fc|, inside the
# band, so the run's record is fitted again at that tone as well.
proc folded_rejection {folder range hz} {
    set edge [expr {$range ? 16e3 : 2e3}]
    set clock [expr {25.0 * $edge}]
    set alias [expr {abs($hz - round($hz / $clock) * $clock)}]
    if {abs($alias - $hz) < 1.0 || $alias < 1.0} {
        return -
    }
    set records [glob -nocomplain [file join $folder spec supply * supply.dat]]
    if {[llength $records] != 1} {
        return -
    }
    set record [tonefit::read [lindex $records 0]]
    lassign [tonefit::fit [tonefit::column $record time] \
        [list [tonefit::column $record v(vdd)] [tonefit::column $record v(out)]] \
        [list $hz $alias] {*}[tonefit::window $edge]] supply output
    set in [lindex [dict get $supply amplitude] 0]
    set out [lindex [dict get $output amplitude] 1]
    return [format "%.2f" [expr {20.0 * log10($in / $out)}]]
}

set blocks [dict create]
foreach path $argv {
    if {![regexp {(\d)\.(\d+)\.txt$} [file tail $path] -> range hz]} {
        error "$path: name is not RANGE.HZ.txt"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[regexp {rejection_db=([-+0-9.eE]+)} $text -> value]} {
        set folded [folded_rejection [file rootname $path] $range $hz]
        dict lappend blocks $range [list $hz [format "%d %d %.2f %s" $range $hz $value $folded]]
    } else {
        dict lappend blocks $range [list $hz [format "# %d %d no figure, see %s" $range $hz $path]]
    }
}

# one gnuplot block per range, in frequency order
puts "# range ripple_hz rejection_db folded_rejection_db"
foreach range [lsort [dict keys $blocks]] {
    foreach entry [lsort -integer -index 0 [dict get $blocks $range]] {
        puts [lindex $entry 1]
    }
    puts ""
    puts ""
}
