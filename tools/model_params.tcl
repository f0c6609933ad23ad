# Parameter file of the real-number model, from the capacitor array and the block runs

source [file join [file dirname [info script]] tonefit.tcl]
source [file join [file dirname [info script]] ladder.tcl]

namespace eval model_params {
    variable pi [expr {acos(-1.0)}]

    # the harness feeds the prefilter through this source resistance
    variable source_resistance 100.0

    variable opamp_figures {gain ugb_hz slew_up slew_down out_low out_high}
    variable transfer_figures {poly2 poly3}
}

# "name = value" lines of the block deck's log, as a dict
proc model_params::read_log {path} {
    if {![file exists $path]} {
        error "$path: no such file"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set figures [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*((opamp[123]|prefilter)_\w+_[01])\s*=\s*(\S+)\s*$} $line -> name -> value]} {
            continue
        }
        if {![tonefit::is_number $value]} {
            error "$path: $name is not a number: $value"
        }
        dict set figures $name $value
    }
    return $figures
}

# Every figure of both ranges must be there; a missing DC transfer leaves that op-amp linear.
proc model_params::from_blocks {figures} {
    variable pi
    variable source_resistance
    variable opamp_figures
    variable transfer_figures

    set parameters [dict create]
    foreach range {0 1} {
        foreach opamp {1 2 3} {
            foreach figure $opamp_figures {
                set name opamp${opamp}_${figure}_$range
                if {![dict exists $figures $name]} {
                    error "block run printed no $name"
                }
                dict set parameters $name [dict get $figures $name]
            }
            foreach figure $transfer_figures {
                set name opamp${opamp}_${figure}_$range
                if {[dict exists $figures $name]} {
                    dict set parameters $name [dict get $figures $name]
                }
            }
        }
        foreach name [list prefilter_pole_hz_$range prefilter_resistance_ohm_$range] {
            if {![dict exists $figures $name]} {
                error "block run printed no $name"
            }
            if {[dict get $figures $name] <= 0.0} {
                error "block run printed $name = [dict get $figures $name]"
            }
        }
        dict set parameters prefilter_pole_hz_$range [dict get $figures prefilter_pole_hz_$range]
    }

    # capacitor from the long string's pole, where the range gate counts least
    set pole [dict get $figures prefilter_pole_hz_0]
    set resistance [expr {[dict get $figures prefilter_resistance_ohm_0] + $source_resistance}]
    dict set parameters prefilter_capacitance_ff [expr {1e15 / (2.0 * $pi * $pole * $resistance)}]
    return $parameters
}

proc model_params::write {path capacitors parameters {header ""}} {
    set channel [open $path w]
    if {$header ne ""} {
        puts $channel "# $header"
    }
    dict for {name value} $capacitors {
        puts $channel [format "%s %.6g" $name $value]
    }
    dict for {name value} $parameters {
        puts $channel [format "%s %.6g" $name $value]
    }
    close $channel
}

# command line
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2 || [llength $argv] > 4} {
        puts stderr "usage: tclsh model_params.tcl CAPACITORS.spice OUTPUT ?BLOCKS.log? ?VDD?"
        exit 1
    }
    lassign $argv netlist output log vdd
    if {[catch {
        set capacitors [ladder::read_capacitors $netlist]
        set parameters [dict create]
        if {$vdd ne ""} {
            dict set parameters vdd $vdd
        }
        if {$log ne ""} {
            set parameters [dict merge $parameters [model_params::from_blocks [model_params::read_log $log]]]
        }
        model_params::write $output $capacitors $parameters "model parameters from $netlist[expr {$log ne "" ? " and $log" : ""}]"
    } message]} {
        puts stderr "model_params: $message"
        exit 1
    }
}
