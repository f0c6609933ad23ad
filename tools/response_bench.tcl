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
    variable transistor_thd_periods {2 7}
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

# An included file that names $ROOT (the sequencer's co-simulation image)
# gets a copy in the run folder with the project's path written in.
proc bench::resolve {path} {
    global root
    set text [read_text $path]
    if {[string first {$ROOT} $text] < 0} {
        return $path
    }
    set copy [file join [environment SIGNOFF_DIR] [file tail $path]]
    set channel [open $copy w]
    puts -nonewline $channel [string map [list {$ROOT} $root] $text]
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

# ngspice runs in the background; finish_spice waits and returns its log.
proc bench::start_spice {deck} {
    set log [file rootname $deck].log
    set channel [open "|ngspice -b -o [list $log] [list $deck] 2>@1" r]
    return [list $channel $log]
}

proc bench::finish_spice {run} {
    lassign $run channel log
    read $channel
    if {[catch {close $channel} message]} {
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

# Both runs always finish, so that no ngspice is left behind on a failure.
proc bench::finish_all {runs} {
    set failures {}
    set logs {}
    foreach run $runs {
        if {[catch {finish_spice $run} text]} {
            lappend failures $text
        } else {
            lappend logs $text
        }
    }
    if {[llength $failures] > 0} {
        error [join $failures "; "]
    }
    return $logs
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

# gains at 0.5 fe and 2.7904 fe over the response deck's window
proc bench::tone_gains {path edge} {
    set record [tonefit::read $path]
    set frequencies [list [expr {0.5 * $edge}] [expr {2.7904 * $edge}]]
    lassign [tonefit::fit [tonefit::column $record time] \
        [list [tonefit::column $record v(in)] [tonefit::column $record v(out)]] \
        $frequencies {*}[tonefit::window $edge 60 110]] input output
    return [list [tonefit::gain_db $input $output 0] [tonefit::gain_db $input $output 1]]
}

proc bench::response {} {
    set directory [environment SIGNOFF_DIR]
    cd $directory
    set edge [tonefit::edge_frequency]
    set range [expr {$edge > 4e3 ? 1 : 0}]

    # block runs and the whole filter side by side
    set blocks [start_spice [write_deck benches/blocks.sp blocks.sp]]
    set whole [start_spice [write_deck benches/response.sp response.sp]]
    set whole_log [lindex [finish_all [list $blocks $whole]] 1]
    set parameters [write_parameters [lindex $blocks 1]]

    # model with the response deck's tones
    set binary [compile_model]
    set model_record [file join $directory model.dat]
    run_model $binary $parameters $model_record +range=$range +clocks=110 +samples=20 \
        +tone1=[expr {0.5 * $edge}] +tone2=[expr {2.7904 * $edge}] +amplitude=0.25
    lassign [tone_gains $model_record $edge] model_passband model_stopband
    set thd [model_thd $binary $parameters]

    # transistors
    lassign [tone_gains [file join $directory response.dat] $edge] passband stopband
    set power [figure $whole_log power_mw]

    return [list \
        gain_db $passband \
        gain_error_db [expr {$passband - [elliptic::ideal_db 0.5]}] \
        attenuation_db [expr {-$stopband}] \
        power_mw $power \
        model_gain_db $model_passband \
        model_attenuation_db [expr {-$model_stopband}] \
        model_error_db [expr {$model_passband - $passband}] \
        thd_db $thd]
}

# Distortion of the whole filter on transistors from benches/thd.sp, beside
# the model's at the same corner
proc bench::distortion {} {
    variable transistor_thd_periods
    set directory [environment SIGNOFF_DIR]
    cd $directory

    set blocks [start_spice [write_deck benches/blocks.sp blocks.sp]]
    set whole [start_spice [write_deck benches/thd.sp thd.sp]]
    finish_all [list $blocks $whole]

    set model [model_thd [compile_model] [write_parameters [lindex $blocks 1]]]
    set transistors [thd::record_db [file join $directory thd.dat] v(out) 1000.0 {*}$transistor_thd_periods]
    return [list thd_db $model transistor_thd_db $transistors]
}

# command line
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        switch -- [lindex $argv 0] {
            "" { set figures [bench::response] }
            thd { set figures [bench::distortion] }
            default { error "usage: tclsh response_bench.tcl ?thd?" }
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
