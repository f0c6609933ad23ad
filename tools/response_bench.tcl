# Response bench: block runs, the model on their figures, and the whole filter on transistors

set tools [file dirname [file normalize [info script]]]
set root [file dirname $tools]
source [file join $tools tonefit.tcl]
source [file join $tools elliptic.tcl]
source [file join $tools thd.tcl]
source [file join $tools model_params.tcl]

namespace eval bench {
    # model and transistor records of the 1 kHz tone on the low range, and
    # the periods that the distortion is taken over after the ladder settles
    variable thd_clocks 2250
    variable thd_periods {4 44}
    # ten periods of the tone, from one period after the rise of ready
    variable transistor_thd_delay 50
    variable transistor_thd_clocks 500
    variable transistor_thd_nodes {vin v(xfilter.vin) o1 v(xfilter.o1) o2 v(xfilter.o2) out v(out)}
}

proc bench::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

proc bench::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# An included file that names $ROOT (the sequencer's co-simulation image), or
# includes one that does, gets a copy in the run folder with the project's path
# written in and its own includes resolved the same way.
proc bench::resolve {path} {
    global root
    set text [read_text $path]
    set lines {}
    set changed [expr {[string first {$ROOT} $text] >= 0}]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.include\s+(\S+)\s*$} $line -> include] && [file pathtype $include] eq "relative"} {
            set target [file normalize [file join [file dirname $path] $include]]
            set resolved [resolve $target]
            if {$resolved ne $target} {
                set changed 1
            }
            set line ".include $resolved"
        }
        lappend lines $line
    }
    if {!$changed} {
        return $path
    }
    set copy [file join [environment SIGNOFF_DIR] [file tail $path]]
    set channel [open $copy w]
    puts -nonewline $channel [string map [list {$ROOT} $root] [join $lines \n]]
    close $channel
    return $copy
}

# A deck in the run folder from a bench deck: its title, the corner's header
# and netlist, then its body with relative includes taken from its folder.
proc bench::write_deck {source name} {
    global root
    set lines [split [read_text [file join $root $source]] \n]
    set body {}
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.param\s+(range|vdd)\s*=} $line]} {
            continue
        }
        if {[regexp -nocase {^\s*\.param\s+step_scale\s*=} $line] && [info exists ::env(SIGNOFF_STEP_SCALE)]} {
            set line ".param step_scale=[environment SIGNOFF_STEP_SCALE]"
        }
        if {[regexp -nocase {^\s*\.include\s+(\S+)\s*$} $line -> path] && [file pathtype $path] eq "relative"} {
            set line ".include [resolve [file normalize [file join $root [file dirname $source] $path]]]"
        }
        lappend body $line
    }
    set path [file join [environment SIGNOFF_DIR] $name]
    set channel [open $path w]
    puts $channel [lindex $lines 0]
    puts $channel ".include [environment SIGNOFF_HEADER]"
    puts $channel ".include [environment SIGNOFF_NETLIST]"
    puts $channel [join $body \n]
    close $channel
    return $path
}

# One ngspice at a time; returns the text of its log, written beside the deck.
proc bench::run_spice {deck} {
    set log [file rootname $deck].log
    if {[catch {exec ngspice -b -o $log $deck 2>@1} message]} {
        error "ngspice failed on [file tail $log]: $message"
    }
    set text [read_text $log]
    foreach pattern {{(?n)^\s*Error\M.*$} {(?n)^.*[Tt]imestep too small.*$} {(?n)^.*simulation\(s\) aborted.*$}} {
        if {[regexp $pattern $text found]} {
            error "[file tail $log]: [string trim $found]"
        }
    }
    return $text
}

proc bench::figure {text name} {
    if {![regexp "(?n)^\\s*$name\\s*=\\s*(\\S+)\\s*\$" $text -> value] || ![tonefit::is_number $value]} {
        error "no $name in the log"
    }
    return $value
}

# model parameters at this corner, from the netlist and the block run's log
proc bench::write_parameters {log} {
    set capacitors [ladder::read_capacitors [environment SIGNOFF_NETLIST]]
    set parameters [dict merge [dict create vdd [environment SIGNOFF_VDD]] \
        [model_params::from_blocks [model_params::read_log $log]]]
    set path [file join [environment SIGNOFF_DIR] model_params.txt]
    model_params::write $path $capacitors $parameters \
        "model parameters at [environment SIGNOFF_CORNER], from the capacitor netlist and [file tail $log]"
    return $path
}

proc bench::compile_model {} {
    global root
    set binary [file join [environment SIGNOFF_DIR] model.vvp]
    exec iverilog -g2012 -o $binary [file join $root model filter.sv] [file join $root model response_tb.sv] 2>@1
    return $binary
}

proc bench::run_model {binary parameters record args} {
    set output [exec vvp -n $binary +model_params=$parameters +record=$record {*}$args 2>@1]
    if {[regexp {(?n)^.*(FATAL|ERROR).*$} $output found]} {
        error "model: $found"
    }
    if {![file exists $record]} {
        error "model wrote no $record"
    }
}

# Model distortion, 1 kHz at 0.5 Vpp on the low range, one sample a clock.
# Without every op-amp's DC transfer the model is linear, so no figure is given.
proc bench::model_thd {binary parameters} {
    variable thd_clocks
    variable thd_periods
    set text [read_text $parameters]
    foreach opamp {1 2 3} {
        if {![regexp "(?n)^opamp${opamp}_poly3_0 " $text]} {
            puts stderr "response: no DC transfer of op-amp $opamp on range 0, so no thd_db"
            return ""
        }
    }
    set record [file join [environment SIGNOFF_DIR] model_thd.dat]
    run_model $binary $parameters $record +range=0 +clocks=$thd_clocks +samples=1 +tone1=1000 +amplitude=0.25
    return [thd::record_db $record v(out) 1000.0 {*}$thd_periods]
}

# gains at 0.5 fe and 2.7904 fe over one period of the lower tone
proc bench::tone_gains {record edge window} {
    set frequencies [list [expr {0.5 * $edge}] [expr {2.7904 * $edge}]]
    lassign [tonefit::fit [tonefit::column $record time] \
        [list [tonefit::column $record v(in)] [tonefit::column $record v(out)]] \
        $frequencies {*}$window] input output
    return [list [tonefit::gain_db $input $output 0] [tonefit::gain_db $input $output 1]]
}

# Transistor figures from the response deck's record, over one period of the
# lower tone from the moment ready rises
proc bench::fit_record {} {
    set edge [tonefit::edge_frequency]
    set record [tonefit::read [file join [environment SIGNOFF_DIR] response.dat]]
    set window [tonefit::ready_window $record [environment SIGNOFF_VDD] $edge 50]
    lassign [tone_gains $record $edge $window] passband stopband
    return [dict create window $window gain_db $passband \
        gain_error_db [expr {$passband - [elliptic::ideal_db 0.5]}] attenuation_db [expr {-$stopband}]]
}

proc bench::response {} {
    set directory [environment SIGNOFF_DIR]
    cd $directory
    set edge [tonefit::edge_frequency]
    set range [expr {$edge > 4e3 ? 1 : 0}]

    # block runs, then the whole filter
    set blocks [write_deck benches/blocks.sp blocks.sp]
    run_spice $blocks
    set parameters [write_parameters [file rootname $blocks].log]
    set whole_log [run_spice [write_deck benches/response.sp response.sp]]

    set transistors [fit_record]
    set window [dict get $transistors window]
    set passband [dict get $transistors gain_db]
    set power [figure $whole_log power_mw]

    # model with the same tones, over the same window
    set binary [compile_model]
    set model_record [file join $directory model.dat]
    set clocks [expr {int(ceil([lindex $window 1] * 25.0 * $edge)) + 1}]
    run_model $binary $parameters $model_record +range=$range +clocks=$clocks +samples=20 \
        +tone1=[expr {0.5 * $edge}] +tone2=[expr {2.7904 * $edge}] +amplitude=0.25
    lassign [tone_gains [tonefit::read $model_record] $edge $window] model_passband model_stopband
    set thd [model_thd $binary $parameters]

    return [list \
        gain_db $passband \
        gain_error_db [dict get $transistors gain_error_db] \
        attenuation_db [dict get $transistors attenuation_db] \
        power_mw $power \
        model_gain_db $model_passband \
        model_attenuation_db [expr {-$model_stopband}] \
        model_error_db [expr {$model_passband - $passband}] \
        thd_db $thd]
}

# Distortion of the whole filter on transistors from benches/thd.sp, beside
# the model's at the same corner. With --at ideal_switches=1 every switch is
# the ideal one of benches/thd_ideal_switch.spice.
proc bench::distortion {} {
    global root
    variable transistor_thd_delay
    variable transistor_thd_clocks
    variable transistor_thd_nodes
    set directory [environment SIGNOFF_DIR]
    cd $directory

    set blocks [write_deck benches/blocks.sp blocks.sp]
    run_spice $blocks

    set deck [write_deck benches/thd.sp thd.sp]
    set ideal 0
    if {[info exists ::env(SIGNOFF_IDEAL_SWITCHES)]} {
        set ideal $::env(SIGNOFF_IDEAL_SWITCHES)
        if {$ideal ni {0 1 0.0 1.0}} {
            error "ideal_switches must be 0 or 1, not $ideal"
        }
    }
    if {$ideal} {
        # netlist without its switch cell, then the ideal one
        set netlist [environment SIGNOFF_NETLIST]
        set text [read_text $netlist]
        if {![regexp -indices {(?n)^\.subckt\s+switch\s} $text start]
                || [set end [string first "\n.ends" $text [lindex $start 0]]] < 0} {
            error "[file tail $netlist] has no switch cell"
        }
        set end [string first "\n" $text [expr {$end + 1}]]
        if {$end < 0} {
            set end end
        }
        set copy [file join $directory cells_ideal_switch.spice]
        set channel [open $copy w]
        puts -nonewline $channel [string replace $text [lindex $start 0] $end]
        puts $channel ".include [file join $root benches thd_ideal_switch.spice]"
        close $channel

        set text [read_text $deck]
        set line ".include $netlist\n"
        if {[string first $line $text] < 0} {
            error "[file tail $deck] does not include [file tail $netlist]"
        }
        set channel [open $deck w]
        puts -nonewline $channel [string map [list $line ".include $copy\n"] $text]
        close $channel
    }
    run_spice $deck

    set model [model_thd [compile_model] [write_parameters [file rootname $blocks].log]]

    # The slowest ladder mode rings near the second harmonic and is still tens
    # of microvolts when ready rises, so the window opens one period later.
    set edge [tonefit::edge_frequency]
    set record [tonefit::read [file join $directory thd.dat]]
    lassign [tonefit::ready_window $record [environment SIGNOFF_VDD] $edge \
        [expr {$transistor_thd_delay + $transistor_thd_clocks}]] ready stop
    set window [list [expr {$ready + $transistor_thd_delay / (25.0 * $edge)}] $stop]
    set times [tonefit::column $record time]
    set figures [list thd_db $model ready_ms [expr {$ready * 1e3}]]
    foreach {label name} $transistor_thd_nodes {
        set levels [thd::harmonics $times [tonefit::column $record $name] 1000.0 {*}$window]
        if {$label eq "out"} {
            lappend figures transistor_thd_db [thd::total $levels]
        } else {
            lappend figures ${label}_thd_db [thd::total $levels]
        }
        set harmonic 2
        foreach level $levels {
            lappend figures ${label}_h${harmonic}_db $level
            incr harmonic
        }
    }
    return $figures
}

# command line
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        switch -- [lindex $argv 0] {
            "" { set figures [bench::response] }
            thd { set figures [bench::distortion] }
            fit { set figures [dict remove [bench::fit_record] window] }
            default { error "usage: tclsh response_bench.tcl ?thd|fit?" }
        }
    } message]} {
        puts stderr "response: $message"
        exit 1
    }
    foreach {name value} $figures {
        if {$value ne ""} {
            puts [format "%s = %.4f" $name $value]
        }
    }
}
