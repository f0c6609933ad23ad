# thd: harmonic distortion from a record

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools thd.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] thd-test-[pid]]
file mkdir $scratch

# 1 kHz on a 50 kHz clock, one sample a clock, 20 periods
set fundamental 1000.0
set times {}
for {set i 0} {$i < 1000} {incr i} {
    lappend times [expr {$i / 50e3}]
}

# DC plus {harmonic amplitude phase} terms of the fundamental
proc tone {dc terms} {
    global times fundamental
    set pi [expr {acos(-1.0)}]
    lmap t $times {
        set value $dc
        foreach {harmonic amplitude phase} $terms {
            set value [expr {$value + $amplitude * sin(2.0 * $pi * $harmonic * $fundamental * $t + $phase)}]
        }
        set value
    }
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc measure {signal {last 5}} {
    global times fundamental
    thd::db $times $signal $fundamental 0.0 [expr {20.0 / $fundamental}] $last
}

# -40 dB of 2nd and -50 dB of 3rd on a 0.25 V tone: 20 log10(sqrt(1e-4 + 1e-5)) = -39.586 dB
set known [tone 0.9 {1 0.25 0.3 2 0.0025 1.1 3 0.00079057 -0.4}]

test thd-1 {pure tone reads at the rounding floor} -body {
    expr {[measure [tone 0.9 {1 0.25 0.3}]] < -200.0}
} -result 1

test thd-2 {known 2nd and 3rd harmonics} -body {
    near [measure $known] -39.586 0.001
} -result 1

test thd-3 {twice the 2nd harmonic reads 6 dB more without the 3rd} -body {
    set single [measure [tone 0.9 {1 0.25 0.3 2 0.0025 1.1}]]
    set double [measure [tone 0.9 {1 0.25 0.3 2 0.005 1.1}]]
    list [near $single -40.0 0.001] [near $double -33.979 0.001]
} -result {1 1}

test thd-4 {half the fundamental with the same harmonics reads 6.02 dB more} -body {
    near [measure [tone 0.9 {1 0.125 0.3 2 0.0025 1.1 3 0.00079057 -0.4}]] -33.565 0.001
} -result 1

test thd-5 {a harmonic above the last one counted is left out} -body {
    set signal [tone 0.9 {1 0.25 0.3 2 0.0025 1.1 6 0.025 0.0}]
    list [near [measure $signal 5] -40.0 0.001] [near [measure $signal 6] -19.957 0.001]
} -result {1 1}

test thd-6 {harmonics at or above a quarter of the sample rate are left out} -body {
    set signal [tone 0.9 {1 0.25 0.3 2 0.0025 1.1 13 0.025 0.0}]
    near [thd::db $times $signal $fundamental 0.0 0.02 30 50e3] -40.0 0.001
} -result 1

test thd-7 {signal without the fundamental fails} -body {
    measure [tone 0.9 {}]
} -returnCodes error -match glob -result {no tone at *}

test thd-8 {record through the file reader} -body {
    set path [file join $scratch tone.dat]
    tonefit::write $path {time v(out)} [list $times $known]
    near [thd::record_db $path v(out) $fundamental 0 20] -39.586 0.001
} -result 1

test thd-9 {missing file fails} -body {
    thd::record_db [file join $scratch absent.dat] v(out) $fundamental 0 20
} -returnCodes error -match glob -result {*absent.dat: no such file}

test thd-10 {garbled record fails} -body {
    set path [file join $scratch garbled.dat]
    set channel [open $path w]
    puts $channel "time v(out)"
    puts $channel "0 0.9"
    puts $channel "2e-05 0.93#"
    close $channel
    thd::record_db $path v(out) $fundamental 0 20
} -returnCodes error -match glob -result {*:3: unparsable number 0.93#}

test thd-11 {record shorter than the window fails} -body {
    set path [file join $scratch short.dat]
    tonefit::write $path {time v(out)} [list [lrange $times 0 499] [lrange $known 0 499]]
    thd::record_db $path v(out) $fundamental 0 20
} -returnCodes error -match glob -result {record * does not cover the window *}

test thd-12 {missing column fails} -body {
    set path [file join $scratch tone.dat]
    thd::record_db $path v(in) $fundamental 0 20
} -returnCodes error -result {no column v(in)}

test thd-13 {each harmonic of the known signal below the fundamental} -body {
    lassign [thd::harmonics $times $known $fundamental 0.0 0.02] second third fourth fifth
    list [near $second -40.0 0.001] [near $third -50.0 0.001] [expr {max($fourth, $fifth) < -200.0}]
} -result {1 1 1}

test thd-14 {levels of -40 and -50 dB sum to the known THD} -body {
    near [thd::total {-40.0 -50.0}] -39.586 0.001
} -result 1

test thd-15 {signal shorter than its times fails} -body {
    thd::harmonics $times [lrange $known 0 end-1] $fundamental 0.0 0.02
} -returnCodes error -result {signal and time differ in length}

test thd-16 {no levels to sum fails} -body {
    thd::total {}
} -returnCodes error -result {no harmonics to sum}

test thd-17 {garbled level fails} -body {
    thd::total {-40.0 -5O.0}
} -returnCodes error -result {not a level in dB: -5O.0}

file delete -force $scratch
cleanupTests
