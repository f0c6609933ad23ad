# ladder: capacitor reader and discrete-time response

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools ladder.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] ladder-test-[pid]]
file mkdir $scratch
set case [file join $root tests cases capacitors.spice]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc figures {capacitors} {
    list [ladder::gain_db $capacitors 0.0] [ladder::gain_db $capacitors 0.5] [expr {-[ladder::gain_db $capacitors 2.7904]}]
}

proc edited {pattern replacement} {
    global case scratch
    set channel [open $case]
    set text [read $channel]
    close $channel
    if {[regsub -line $pattern $text $replacement text] != 1} {
        error "pattern $pattern not found"
    }
    set path [file join $scratch edited.spice]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Unrounded ratios: LDI weights of the prototype divided by theta/sin(theta)
# at 2.7904 fe, one unit of coupling, averaged terminations
proc design_ratios {} {
    set pi [expr {acos(-1.0)}]
    set step [expr {2.0 * $pi / 25.0}]
    set theta [expr {$pi * 2.7904 / 25.0}]
    set prewarp [expr {$theta / sin($theta)}]
    set outer [expr {$step / (1.12149 + 0.092476) / $prewarp}]
    set inner [expr {$step / 1.059256 / $prewarp}]
    set integrating [expr {(1.12149 + 0.092476) / 0.092476}]
    set damping [expr {$outer * $integrating}]
    set feedback [expr {$integrating - $damping / 2.0}]
    return [list Cf1 $feedback C13 1.0 Cin [expr {2.0 * $damping}] Cd1 $damping C12 $damping \
        Cf2 [expr {3.0 / $inner}] C21 3.0 C23 3.0 \
        Cf3 $feedback C31 1.0 C32 $damping Cd3 $damping]
}

set rounded {Cf1 11.793 C13 1 Cin 5.323 Cd1 2.661 C12 2.661 Cf2 12.909 C21 3 C23 3
    Cf3 11.793 C31 1 C32 2.661 Cd3 2.661}

test ladder-1 {design ratios give -0.1627 dB at 0.5 fe and 36.04 dB at 2.7904 fe} -body {
    lassign [figures [design_ratios]] dc passband stopband
    list [near $dc 0.0 1e-6] [near $passband -0.1627 0.0005] [near $stopband 36.04 0.005]
} -result {1 1 1}

# Rounding to three decimals leaves 0.0016 dB at DC and moves the stopband
# figure by 0.02 dB, so the gain is compared after taking off the DC.
test ladder-2 {three-decimal ratios} -body {
    lassign [figures $rounded] dc passband stopband
    list [near $dc 0.0016 0.0001] [near [expr {$passband - $dc}] -0.1627 0.0005] [near $stopband 36.06 0.005]
} -result {1 1 1}

test ladder-3 {netlist reads back the ratios in units of 50 fF} -body {
    set capacitors [ladder::read_capacitors $case]
    lmap role {Cf1 C13 Cin Cd1 C12 Cf2 C21 C23 Cf3 C31 C32 Cd3} {
        format %.4f [expr {[dict get $capacitors $role] / 50.0}]
    }
} -result {11.7930 1.0000 5.3230 2.6610 2.6610 12.9090 3.0000 3.0000 11.7930 1.0000 2.6610 2.6610}

test ladder-4 {netlist gives the same response as its ratios} -body {
    lmap from [figures [ladder::read_capacitors $case]] to [figures $rounded] {
        near $from $to 1e-9
    }
} -result {1 1 1}

test ladder-5 {doubled coupling into integrator 3 reads clearly lower attenuation} -body {
    set path [edited {^XC31 s3 o1 (.*)MF=1 m=1$} {XC31 s3 o1 \1MF=2 m=2}]
    lassign [figures [ladder::read_capacitors $path]] dc passband stopband
    expr {$stopband < 33.0}
} -result 1

test ladder-6 {doubled coupling into integrator 1 moves the passband} -body {
    set path [edited {^XC13 s1 o3 (.*)MF=1 m=1$} {XC13 s1 o3 \1MF=2 m=2}]
    lassign [figures [ladder::read_capacitors $path]] dc passband stopband
    expr {$passband - [lindex [figures $rounded] 1] > 0.1}
} -result 1

test ladder-7 {input branch sets the DC gain} -body {
    set path [edited {^XCin r1 a_in (.*)MF=1 m=1$} {XCin r1 a_in \1MF=2 m=2}]
    lassign [figures [ladder::read_capacitors $path]] dc
    near $dc 6.0206 0.01
} -result 1

test ladder-8 {missing pair fails} -body {
    ladder::read_capacitors [edited {^XC32 .*$} {}]
} -returnCodes error -match glob -result {*: no C32 between a_32 and r3}

test ladder-9 {unparsable size fails} -body {
    ladder::read_capacitors [edited {^XCd3 r3 a_d3 (.*)W=13.155} {XCd3 r3 a_d3 \1W=13.155u}]
} -returnCodes error -match glob -result {*: XCd3: unparsable w=13.155u}

test ladder-10 {m that differs from MF fails} -body {
    ladder::read_capacitors [edited {^XC21 (.*) m=3$} {XC21 \1 m=1}]
} -returnCodes error -match glob -result {*: XC21: m differs from MF}

test ladder-11 {missing netlist fails} -body {
    ladder::read_capacitors [file join $scratch absent.spice]
} -returnCodes error -match glob -result {couldn't open *absent.spice*}

test ladder-12 {complex division} -body {
    ladder::cdiv {1.0 2.0} {3.0 -4.0}
} -result {-0.2 0.4}

test ladder-13 {unscaled states peak 1.45 and 1.66 times the output} -body {
    set gains [ladder::peak_gains [ladder::read_capacitors $case]]
    list [near [lindex [dict get $gains o1] 0] 1.45 0.01] [near [lindex [dict get $gains o2] 0] 1.66 0.01] \
        [near [lindex [dict get $gains o1] 1] 1.26 0.05] [near [lindex [dict get $gains o2] 1] 1.07 0.05] \
        [dict get $gains out]
} -result {1 1 1 1 {1.0 0.869}}

test ladder-14 {landed array keeps its states within 1 dB of the output} -body {
    set gains [ladder::peak_gains [ladder::read_capacitors [file join $root cells capacitors.cir]]]
    lmap state {o1 o2} {
        set level [expr {20.0 * log10([lindex [dict get $gains $state] 0])}]
        expr {$level > 0.0 && $level <= 1.0}
    }
} -result {1 1}

test ladder-15 {scaling a state keeps the response} -body {
    set capacitors [ladder::read_capacitors $case]
    set scaled [ladder::scale [ladder::scale $capacitors 1 1.3] 2 1.5]
    ladder::check_unchanged $capacitors $scaled 1e-9
    set before [ladder::peak_gains $capacitors]
    set after [ladder::peak_gains $scaled]
    list [near [lindex [dict get $after o1] 0] [expr {[lindex [dict get $before o1] 0] / 1.3}] 1e-9] \
        [near [lindex [dict get $after o2] 0] [expr {[lindex [dict get $before o2] 0] / 1.5}] 1e-9]
} -result {1 1}

test ladder-16 {scaling only the feedback moves the response} -body {
    set capacitors [ladder::read_capacitors $case]
    set wrong [dict replace $capacitors Cf1 [expr {1.3 * [dict get $capacitors Cf1]}]]
    ladder::check_unchanged $capacitors $wrong
} -returnCodes error -match glob -result {response at * fe moved by *}

# extracted netlists: wiring between two role nets adds to that role
set extracted [file join $root tests cases capacitors_extracted.spice]

test ladder-17 {plain capacitors add to their role, in farads or with a suffix} -body {
    set capacitors [ladder::read_capacitors $extracted]
    list [near [dict get $capacitors C31] [expr {2.0 * 5.0 * 5.0 + 1.5 + 0.5}] 1e-9] \
        [near [dict get $capacitors C13] 50.0 1e-9] \
        [near [dict get $capacitors Cf1] [expr {2.0 * 24.58 * 24.58}] 1e-9]
} -result {1 1 1}

test ladder-18 {an unreadable wiring capacitance is an error} -body {
    set channel [open $extracted]
    set text [read $channel]
    close $channel
    regsub -line {^C1 o1 s3 0.5f$} $text {C1 o1 s3 0.5x} text
    set path [file join $scratch wiring.spice]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    ladder::read_capacitors $path
} -returnCodes error -match glob -result {*C1: unparsable capacitance 0.5x}

file delete -force $scratch
cleanupTests
