# Ideal and built-ratio responses against f/fe, as a table for gnuplot

set tools [file join [file dirname [file normalize [info script]]] .. .. tools]
source [file join $tools elliptic.tcl]
source [file join $tools ladder.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh response.tcl CAPACITORS.spice"
    exit 1
}
set capacitors [ladder::read_capacitors [lindex $argv 0]]
set pi [expr {acos(-1.0)}]

# The ladder column adds the prefilter pole and the full-clock hold of the
# output, so that it compares with what the output pin carries.
puts "# f_over_fe ideal_db ladder_db"
for {set index 1} {$index <= 1200} {incr index} {
    set x [expr {$index * 0.01}]
    set hold [expr {$pi * $x / $ladder::clock_ratio}]
    set pole [expr {$x / $elliptic::prefilter_pole}]
    set ladder_db [expr {[ladder::gain_db $capacitors $x] \
        - 10.0 * log10(1.0 + $pole * $pole) + 20.0 * log10(sin($hold) / $hold)}]
    puts [format "%.3f %.5f %.5f" $x [elliptic::ideal_db $x] $ladder_db]
}
