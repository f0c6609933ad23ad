# Icarus runs of the sequencer: its reset test, and its testbench around the filter model

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

# One compile and run, returning the count printed under figure. The bench's
# own figure line is held back, so a later failure never leaves a zero behind.
proc simulate {name image sources figure {plusargs {}}} {
    if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} message]} {
        fail "$name does not compile: $message"
    }
    set status [catch {exec vvp -n $image {*}$plusargs 2>@1} output]
    foreach line [split $output \n] {
        if {![string match "$figure =*" $line]} {
            puts $line
        }
    }
    if {$status} {
        fail "$name did not finish"
    }
    if {![regexp -line "^$figure = (\\d+)\$" $output -> value]} {
        fail "$name printed no $figure"
    }
    return $value
}

set work [expr {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne "" ? $env(SIGNOFF_DIR) : "build/logic"}]
file mkdir $work
set capacitorsNetlist [expr {[info exists env(SIGNOFF_NETLIST)] ? $env(SIGNOFF_NETLIST) : "build/cells/capacitors.spice"}]

# Ladder ratios from the capacitor array and ideal op-amps. The prefilter pole is
# given for each range, 8 fe, so that the model follows the range line and not the clock.
set parameters [file join $work model_params.txt]
if {[catch {exec [info nameofexecutable] tools/model_params.tcl $capacitorsNetlist $parameters 2>@1} message]} {
    fail "no model parameters: $message"
}
set channel [open $parameters a]
puts $channel "prefilter_pole_hz_0 16000"
puts $channel "prefilter_pole_hz_1 128000"
close $channel

set unknown [simulate "reset test" [file join $work reset_tb.vvp] \
    {rtl/sequencer.sv benches/logic/reset_tb.sv} unknown_outputs]
set failures [simulate "sequencer testbench" [file join $work sequencer_tb.vvp] \
    {rtl/sequencer.sv model/filter.sv benches/logic/sequencer_tb.sv} failures \
    [list +model_params=$parameters]]

puts "failures = $failures"
puts "unknown_outputs = $unknown"
