# Tone sweeps of the real-number model: gain against frequency, THD against amplitude

set tools [file join [file dirname [file normalize [info script]]] .. .. tools]
source [file join $tools tonefit.tcl]
source [file join $tools thd.tcl]

proc usage {} {
    puts stderr "usage: tclsh model_sweep.tcl response|thd BENCH.vvp PARAMS SCRATCH"
    exit 1
}

# one tone through the model, returned as its record and fit window
proc tone {bench params scratch range tone_hz amplitude} {
    set edge [expr {$range ? 16e3 : 2e3}]
    set clock [expr {25.0 * $edge}]
    set period_clocks [expr {$clock / $tone_hz}]
    set periods [expr {max(2, int(ceil(100.0 / $period_clocks)))}]
    set settle 100
    set window [expr {$periods * $period_clocks}]
    set clocks [expr {int(ceil($settle + $window)) + 2}]

    set record [file join $scratch tone.dat]
    exec vvp -n $bench +model_params=$params +range=$range +tone1=$tone_hz \
        +amplitude=$amplitude +clocks=$clocks +samples=20 +record=$record
    set t0 [expr {$settle / $clock}]
    return [list [tonefit::read $record] $t0 [expr {$t0 + $window / $clock}]]
}

if {[llength $argv] != 4} {
    usage
}
lassign $argv mode bench params scratch
file mkdir $scratch

switch -- $mode {
    response {
        # 0.25 V peak, as in the response bench
        puts "# range frequency_hz gain_db"
        foreach range {0 1} {
            set edge [expr {$range ? 16e3 : 2e3}]
            foreach x {0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.05 1.1 1.2 1.4 1.7 2.0 2.4 2.7904 3.0 3.5 4.0 5.0 6.0 8.0 10.0 12.0} {
                set hz [expr {$x * $edge}]
                lassign [tone $bench $params $scratch $range $hz 0.25] record t0 t1
                lassign [tonefit::fit [tonefit::column $record time] \
                    [list [tonefit::column $record v(in)] [tonefit::column $record v(out)]] \
                    [list $hz] $t0 $t1] input output
                puts [format "%d %.6g %.5f" $range $hz [tonefit::gain_db $input $output 0]]
            }
            puts ""
            puts ""
        }
    }
    thd {
        # 1 kHz on the low range, harmonics 2 to 5
        puts "# amplitude_vpp thd_db"
        # Same record as the response bench's thd_db: one sample a clock, so
        # the hold's images stay out of the fit, and 40 periods after settling.
        set record [file join $scratch thd.dat]
        foreach vpp {0.05 0.1 0.2 0.3 0.5 0.7 0.9 1.0 1.1 1.2} {
            exec vvp -n $bench +model_params=$params +range=0 +tone1=1000 \
                +amplitude=[expr {$vpp / 2.0}] +clocks=2250 +samples=1 +record=$record
            puts [format "%.3f %.3f" $vpp [thd::record_db $record v(out) 1000.0 4 44]]
        }
    }
    default {
        usage
    }
}
