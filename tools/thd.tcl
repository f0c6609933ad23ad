# Total harmonic distortion of a tone in an ngspice wrdata record

source [file join [file dirname [info script]] tonefit.tcl]

namespace eval thd {}

# Harmonics 2 to last of signal over whole periods of fundamental from t0 to
# t1, each in dB below the fundamental, from a joint fit with DC. Harmonics at
# or above a quarter of rate, when given, are left out, because the fit needs
# four samples a period.
proc thd::harmonics {times signal fundamental t0 t1 {last 5} {rate 0}} {
    if {![string is double -strict $fundamental] || $fundamental <= 0.0} {
        error "not a fundamental frequency: $fundamental"
    }
    if {![string is integer -strict $last] || $last < 2} {
        error "highest harmonic must be 2 or more, not $last"
    }

    set frequencies {}
    for {set harmonic 1} {$harmonic <= $last} {incr harmonic} {
        set frequency [expr {$harmonic * $fundamental}]
        if {$rate > 0 && $frequency >= 0.25 * $rate} {
            break
        }
        lappend frequencies $frequency
    }
    if {[llength $frequencies] < 2} {
        error "no harmonic lies below a quarter of the sample rate"
    }

    set fit [lindex [tonefit::fit $times [list $signal] $frequencies $t0 $t1] 0]
    set amplitudes [dict get $fit amplitude]
    set tone [lindex $amplitudes 0]
    # records are in volts, so a nanovolt is no tone
    if {$tone <= 1e-9} {
        error "no tone at $fundamental Hz"
    }

    # A distortion-free tone fits harmonics at rounding level; report that floor.
    return [lmap amplitude [lrange $amplitudes 1 end] {
        expr {20.0 * log10(max($amplitude / $tone, 1e-15))}
    }]
}

# THD in dB: the root sum of the harmonics above over the fundamental
proc thd::db {times signal fundamental t0 t1 {last 5} {rate 0}} {
    return [total [harmonics $times $signal $fundamental $t0 $t1 $last $rate]]
}

proc thd::total {levels} {
    if {[llength $levels] == 0} {
        error "no harmonics to sum"
    }
    set sum 0.0
    foreach level $levels {
        if {![string is double -strict $level]} {
            error "not a level in dB: $level"
        }
        set sum [expr {$sum + 10.0 ** ($level / 10.0)}]
    }
    return [expr {10.0 * log10(max($sum, 1e-30))}]
}

# THD of column name of the record at path, over periods first to last of
# the fundamental
proc thd::record_db {path name fundamental first last {harmonics 5}} {
    set record [tonefit::read $path]
    set period [expr {1.0 / $fundamental}]
    return [db [tonefit::column $record time] [tonefit::column $record $name] \
        $fundamental [expr {$first * $period}] [expr {$last * $period}] $harmonics]
}

# command line
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 5 || [llength $argv] > 6} {
        puts stderr "usage: tclsh thd.tcl RECORD COLUMN FUNDAMENTAL_HZ FIRST_PERIOD LAST_PERIOD ?HARMONICS?"
        exit 1
    }
    if {[catch {thd::record_db {*}$argv} value]} {
        puts stderr "thd: $value"
        exit 1
    }
    puts [format "thd_db = %.2f" $value]
}
