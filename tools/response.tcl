# Passband gain and stopband attenuation from the response bench

source [file join [file dirname [info script]] tonefit.tcl]
source [file join [file dirname [info script]] elliptic.tcl]

proc main {} {
    set edge [tonefit::edge_frequency]
    set record [tonefit::run_record response.dat]
    set frequencies [list [expr {0.5 * $edge}] [expr {2.7904 * $edge}]]

    # Both tones are large, so 60 clocks of settling and one period of the
    # lower tone read within 0.2 dB of a 100-clock fit after 100 clocks.
    lassign [tonefit::fit [tonefit::column $record time] \
        [list [tonefit::column $record v(in)] [tonefit::column $record v(out)]] \
        $frequencies {*}[tonefit::window $edge 60 110]] input output

    set passband [tonefit::gain_db $input $output 0]
    set stopband [tonefit::gain_db $input $output 1]
    return [list \
        gain_db $passband \
        gain_error_db [expr {$passband - [elliptic::ideal_db 0.5]}] \
        attenuation_db [expr {-$stopband}]]
}

if {[catch {main} figures]} {
    puts stderr "response: $figures"
    exit 1
}
foreach {name value} $figures {
    puts [format "%s = %.4f" $name $value]
}
