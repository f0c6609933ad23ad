# Command-line tools: response, supply, ladder and elliptic

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools tonefit.tcl]
source [file join $root tools elliptic.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] tools-test-[pid]]
file mkdir $scratch

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Run a tool in a clean environment; exit code, stdout and stderr
proc run {script environment args} {
    global root scratch
    set out [file join $scratch stdout.txt]
    set err [file join $scratch stderr.txt]
    set status [catch {
        exec env -i {*}$environment [info nameofexecutable] [file join $root tools $script] {*}$args > $out 2> $err
    } message options]
    set code 0
    if {$status} {
        set errorcode [dict get $options -errorcode]
        if {[lindex $errorcode 0] ne "CHILDSTATUS"} {
            error $message
        }
        set code [lindex $errorcode 2]
    }
    return [dict create code $code stdout [slurp $out] stderr [slurp $err]]
}

proc figures {result} {
    set values [dict create]
    foreach line [split [dict get $result stdout] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

# non-zero exit, one line on stderr, no figure on stdout
proc failed_cleanly {result} {
    set message [string trim [dict get $result stderr]]
    list [expr {[dict get $result code] != 0}] \
        [expr {$message ne "" && [llength [split $message \n]] == 1}] \
        [expr {[string first " = " [dict get $result stdout]] < 0}]
}

proc run_directory {name} {
    global scratch
    set directory [file join $scratch $name]
    file mkdir $directory
    return $directory
}

proc tones {times dc components} {
    set pi [expr {acos(-1.0)}]
    lmap t $times {
        set value $dc
        foreach {frequency amplitude phase} $components {
            set value [expr {$value + $amplitude * cos(2.0 * $pi * $frequency * $t + $phase)}]
        }
        set value
    }
}

# 20 samples a clock over 250 clocks
proc clock_times {edge} {
    set step [expr {1.0 / (500.0 * $edge)}]
    set times {}
    for {set i 0} {$i <= 5000} {incr i} {
        lappend times [expr {$i * $step}]
    }
    return $times
}

# ready rising at the given clock
proc ready_column {times edge clock} {
    lmap t $times {expr {$t * 25.0 * $edge >= $clock ? 1.8 : 0.0}}
}

# Response record whose output has the given gains from clock 50 to 120,
# and other gains before and after, which a wrong window would read.
proc response_record {directory edge passband_db stopband_db} {
    set times [clock_times $edge]
    set low [expr {0.5 * $edge}]
    set high [expr {2.7904 * $edge}]
    set clock [expr {25.0 * $edge}]
    set input [tones $times 0.9 [list $low 0.25 0.0 $high 0.25 0.4]]
    set passband [expr {0.25 * pow(10.0, $passband_db / 20.0)}]
    set stopband [expr {0.25 * pow(10.0, $stopband_db / 20.0)}]
    set settled [tones $times 0.9 [list $low $passband -0.3 $high $stopband 2.0 $clock 1e-4 0.0]]
    set unsettled [tones $times 0.88 [list $low 0.1 -0.3 $high 0.02 2.0]]
    set output [lmap t $times inside $settled outside $unsettled {
        expr {$t * $clock >= 50.0 && $t * $clock <= 120.0 ? $inside : $outside}
    }]
    tonefit::write [file join $directory response.dat] {time v(in) v(out) v(ready)} \
        [list $times $input $output [ready_column $times $edge 50.5]]
}

proc supply_record {directory edge ripple rejection_db {other 0.0}} {
    set times [clock_times $edge]
    set supply [tones $times 1.8 [list $ripple 0.02 -1.5708]]
    set output [tones $times 0.9 [list $ripple [expr {0.02 * pow(10.0, -$rejection_db / 20.0)}] 1.0 \
        [expr {0.5 * $edge}] $other 0.0]]
    tonefit::write [file join $directory supply.dat] {time v(vdd) v(out) v(ready)} \
        [list $times $supply $output [ready_column $times $edge 66.5]]
}

set ideal [elliptic::ideal_db 0.5]

test response-1 {low range gain error and attenuation} -body {
    set directory [run_directory response-low]
    response_record $directory 2e3 [expr {$ideal + 0.1}] -35.0
    set values [figures [run response_bench.tcl [list SIGNOFF_DIR=$directory SIGNOFF_RANGE=0 SIGNOFF_VDD=1.8] fit]]
    list [near [dict get $values gain_error_db] 0.1 0.001] [near [dict get $values attenuation_db] 35.0 0.001] \
        [near [dict get $values gain_db] [expr {$ideal + 0.1}] 0.001]
} -result {1 1 1}

test response-2 {high range with a negative gain error} -body {
    set directory [run_directory response-high]
    response_record $directory 16e3 [expr {$ideal - 0.3}] -40.0
    set values [figures [run response_bench.tcl [list SIGNOFF_DIR=$directory SIGNOFF_RANGE=1 SIGNOFF_VDD=1.8] fit]]
    list [near [dict get $values gain_error_db] -0.3 0.001] [near [dict get $values attenuation_db] 40.0 0.001]
} -result {1 1}

test response-3 {high-range record read as the low range fails} -body {
    failed_cleanly [run response_bench.tcl [list SIGNOFF_DIR=[file join $scratch response-high] SIGNOFF_RANGE=0 SIGNOFF_VDD=1.8] fit]
} -result {1 1 1}

test response-4 {missing record fails} -body {
    failed_cleanly [run response_bench.tcl [list SIGNOFF_DIR=[run_directory response-missing] SIGNOFF_RANGE=0 SIGNOFF_VDD=1.8] fit]
} -result {1 1 1}

test response-5 {empty record fails} -body {
    set directory [run_directory response-empty]
    close [open [file join $directory response.dat] w]
    failed_cleanly [run response_bench.tcl [list SIGNOFF_DIR=$directory SIGNOFF_RANGE=0 SIGNOFF_VDD=1.8] fit]
} -result {1 1 1}

test response-6 {garbled record fails} -body {
    set directory [run_directory response-garbled]
    response_record $directory 2e3 $ideal -35.0
    set lines [split [slurp [file join $directory response.dat]] \n]
    lset lines 3000 [string map {e- x-} [lindex $lines 3000]]
    set channel [open [file join $directory response.dat] w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    failed_cleanly [run response_bench.tcl [list SIGNOFF_DIR=$directory SIGNOFF_RANGE=0 SIGNOFF_VDD=1.8] fit]
} -result {1 1 1}

test response-7 {record missing the output column fails} -body {
    set directory [run_directory response-column]
    set times [clock_times 2e3]
    tonefit::write [file join $directory response.dat] {time v(in) v(x)} [list $times $times $times]
    failed_cleanly [run response_bench.tcl [list SIGNOFF_DIR=$directory SIGNOFF_RANGE=0 SIGNOFF_VDD=1.8] fit]
} -result {1 1 1}

test response-8 {record with too few samples in the window fails} -body {
    set directory [run_directory response-sparse]
    set times [lmap t [clock_times 2e3] {expr {$t * 400.0}}]
    set ready [lmap t $times {expr {1.8}}]
    tonefit::write [file join $directory response.dat] {time v(in) v(out) v(ready)} [list $times $times $times $ready]
    set result [run response_bench.tcl [list SIGNOFF_DIR=$directory SIGNOFF_RANGE=0 SIGNOFF_VDD=1.8] fit]
    list {*}[failed_cleanly $result] [string match {*samples in the window*} [dict get $result stderr]]
} -result {1 1 1 1}

test response-10 {record whose ready never rises fails} -body {
    set directory [run_directory response-not-ready]
    set times [clock_times 2e3]
    set low [lmap t $times {expr {0.0}}]
    tonefit::write [file join $directory response.dat] {time v(in) v(out) v(ready)} [list $times $times $times $low]
    set result [run response_bench.tcl [list SIGNOFF_DIR=$directory SIGNOFF_RANGE=0 SIGNOFF_VDD=1.8] fit]
    list {*}[failed_cleanly $result] [string match {*ready never rises*} [dict get $result stderr]]
} -result {1 1 1 1}

test response-11 {ready too late for the window fails} -body {
    set directory [run_directory response-late]
    set times [clock_times 2e3]
    tonefit::write [file join $directory response.dat] {time v(in) v(out) v(ready)} \
        [list $times $times $times [ready_column $times 2e3 210.0]]
    set result [run response_bench.tcl [list SIGNOFF_DIR=$directory SIGNOFF_RANGE=0 SIGNOFF_VDD=1.8] fit]
    list {*}[failed_cleanly $result] [string match {*clocks before the end of the window*} [dict get $result stderr]]
} -result {1 1 1 1}

test response-9 {range must be set, and 0 or 1} -body {
    set directory [file join $scratch response-low]
    concat [failed_cleanly [run response_bench.tcl [list SIGNOFF_DIR=$directory SIGNOFF_VDD=1.8] fit]] \
        [failed_cleanly [run response_bench.tcl [list SIGNOFF_DIR=$directory SIGNOFF_RANGE=2 SIGNOFF_VDD=1.8] fit]]
} -result {1 1 1 1 1 1}

test supply-1 {default ripple at 0.5 fe, low range} -body {
    set directory [run_directory supply-low]
    supply_record $directory 2e3 1e3 55.0
    set values [figures [run supply.tcl [list SIGNOFF_DIR=$directory SIGNOFF_RANGE=0 SIGNOFF_VDD=1.8]]]
    near [dict get $values rejection_db] 55.0 0.001
} -result 1

test supply-2 {ripple frequency from the environment, with other output at 0.5 fe} -body {
    set directory [run_directory supply-high]
    supply_record $directory 16e3 100e3 32.0 1e-3
    set values [figures [run supply.tcl [list SIGNOFF_DIR=$directory SIGNOFF_RANGE=1 SIGNOFF_RIPPLE_HZ=100000 SIGNOFF_VDD=1.8]]]
    near [dict get $values rejection_db] 32.0 0.001
} -result 1

test supply-3 {zero ripple frequency falls back to 0.5 fe} -body {
    set directory [run_directory supply-zero]
    supply_record $directory 16e3 8e3 61.0
    set values [figures [run supply.tcl [list SIGNOFF_DIR=$directory SIGNOFF_RANGE=1 SIGNOFF_RIPPLE_HZ=0 SIGNOFF_VDD=1.8]]]
    near [dict get $values rejection_db] 61.0 0.001
} -result 1

test supply-fold-1 {ripple at fc - fe/2 read at the folded tone, high range} -body {
    set directory [run_directory supply-fold-high]
    set edge 16e3
    set times [clock_times $edge]
    set ripple [expr {24.5 * $edge}]
    set supply [tones $times 1.8 [list $ripple 0.02 -1.5708]]
    set output [tones $times 0.9 [list [expr {0.5 * $edge}] [expr {0.02 * pow(10.0, -37.0 / 20.0)}] 0.4 \
        $ripple [expr {0.02 * pow(10.0, -20.0 / 20.0)}] 1.0]]
    tonefit::write [file join $directory supply.dat] {time v(vdd) v(out) v(ready)} \
        [list $times $supply $output [ready_column $times $edge 66.5]]
    set values [figures [run supply.tcl [list SIGNOFF_DIR=$directory SIGNOFF_RANGE=1 SIGNOFF_RIPPLE_FOLD=1 SIGNOFF_VDD=1.8]]]
    list [near [dict get $values folded_rejection_db] 37.0 0.001] [dict exists $values rejection_db]
} -result {1 0}

test supply-fold-2 {folded tone on the low range, weaker than the direct one} -body {
    set directory [run_directory supply-fold-low]
    set edge 2e3
    set times [clock_times $edge]
    set ripple [expr {24.5 * $edge}]
    set supply [tones $times 1.8 [list $ripple 0.02 0.0]]
    set output [tones $times 0.9 [list [expr {0.5 * $edge}] [expr {0.02 * pow(10.0, -52.0 / 20.0)}] -1.0 \
        $ripple [expr {0.02 * pow(10.0, -30.0 / 20.0)}] 0.2]]
    tonefit::write [file join $directory supply.dat] {time v(vdd) v(out) v(ready)} \
        [list $times $supply $output [ready_column $times $edge 66.5]]
    set values [figures [run supply.tcl [list SIGNOFF_DIR=$directory SIGNOFF_RANGE=0 SIGNOFF_RIPPLE_FOLD=1 SIGNOFF_VDD=1.8]]]
    near [dict get $values folded_rejection_db] 52.0 0.001
} -result 1

test supply-fold-3 {garbled fold setting fails} -body {
    failed_cleanly [run supply.tcl [list SIGNOFF_DIR=[file join $scratch supply-fold-high] SIGNOFF_RANGE=1 SIGNOFF_RIPPLE_FOLD=yes SIGNOFF_VDD=1.8]]
} -result {1 1 1}

test supply-9 {supply voltage must be set} -body {
    failed_cleanly [run supply.tcl [list SIGNOFF_DIR=[file join $scratch supply-low] SIGNOFF_RANGE=0]]
} -result {1 1 1}

test supply-4 {garbled ripple frequency fails} -body {
    failed_cleanly [run supply.tcl [list SIGNOFF_DIR=[file join $scratch supply-high] SIGNOFF_RANGE=1 SIGNOFF_RIPPLE_HZ=100k SIGNOFF_VDD=1.8]]
} -result {1 1 1}

test supply-5 {missing record fails} -body {
    failed_cleanly [run supply.tcl [list SIGNOFF_DIR=[run_directory supply-missing] SIGNOFF_RANGE=0 SIGNOFF_VDD=1.8]]
} -result {1 1 1}

test supply-6 {empty record fails} -body {
    set directory [run_directory supply-empty]
    close [open [file join $directory supply.dat] w]
    failed_cleanly [run supply.tcl [list SIGNOFF_DIR=$directory SIGNOFF_RANGE=0 SIGNOFF_VDD=1.8]]
} -result {1 1 1}

test supply-7 {garbled record fails} -body {
    set directory [run_directory supply-garbled]
    set channel [open [file join $directory supply.dat] w]
    puts $channel "time v(vdd) v(out)\n0 1.8 0.9\n1e-6 1.8 --0.9"
    close $channel
    failed_cleanly [run supply.tcl [list SIGNOFF_DIR=$directory SIGNOFF_RANGE=0 SIGNOFF_VDD=1.8]]
} -result {1 1 1}

test supply-8 {record missing the supply column fails} -body {
    set directory [run_directory supply-column]
    set times [clock_times 2e3]
    tonefit::write [file join $directory supply.dat] {time v(in) v(out)} [list $times $times $times]
    failed_cleanly [run supply.tcl [list SIGNOFF_DIR=$directory SIGNOFF_RANGE=0 SIGNOFF_VDD=1.8]]
} -result {1 1 1}

test ladder-tool-1 {prints the three figures} -body {
    set values [figures [run ladder.tcl {} [file join $root tests cases capacitors.spice]]]
    list [near [dict get $values ladder_dc_db] 0.0016 0.0001] \
        [near [dict get $values ladder_gain_db] -0.1611 0.0001] \
        [near [dict get $values ladder_attenuation_db] 36.0609 0.0001]
} -result {1 1 1}

test ladder-tool-2 {netlist missing a pair fails} -body {
    set text [slurp [file join $root tests cases capacitors.spice]]
    regsub -line {^XC31 .*$} $text {} text
    set path [file join $scratch no-c31.spice]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    set result [run ladder.tcl {} $path]
    list {*}[failed_cleanly $result] [string match {*no C31 between o1 and s3*} [dict get $result stderr]]
} -result {1 1 1 1}

test ladder-tool-3 {missing and empty netlists fail} -body {
    set path [file join $scratch empty.spice]
    close [open $path w]
    concat [failed_cleanly [run ladder.tcl {} [file join $scratch absent.spice]]] \
        [failed_cleanly [run ladder.tcl {} $path]] [failed_cleanly [run ladder.tcl {}]]
} -result {1 1 1 1 1 1 1 1 1}

test elliptic-tool-1 {prints prototype and ideal} -body {
    dict get [run elliptic.tcl {} 0.5] stdout
} -result "f/fe 0.5      prototype_db = -0.1770  ideal_db = -0.1939\n"

test elliptic-tool-2 {garbled ratio fails} -body {
    failed_cleanly [run elliptic.tcl {} 0.5 x]
} -result {1 1 1}

file delete -force $scratch
cleanupTests
