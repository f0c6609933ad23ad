# Supply rejection from the supply bench

source [file join [file dirname [info script]] tonefit.tcl]

proc ripple_frequency {edge} {
    if {[info exists ::env(SIGNOFF_RIPPLE_HZ)] && $::env(SIGNOFF_RIPPLE_HZ) ne ""} {
        set value $::env(SIGNOFF_RIPPLE_HZ)
        if {![tonefit::is_number $value]} {
            error "SIGNOFF_RIPPLE_HZ is not a number: $value"
        }
        if {$value > 0} {
            return $value
        }
    }
    return [expr {0.5 * $edge}]
}

# A ripple at fc - fe/2 is sampled onto fe/2, inside the band, so that tone is read instead.
proc folded {} {
    if {![info exists ::env(SIGNOFF_RIPPLE_FOLD)] || $::env(SIGNOFF_RIPPLE_FOLD) eq ""} {
        return 0
    }
    set value $::env(SIGNOFF_RIPPLE_FOLD)
    if {$value ne "0" && $value ne "1" && $value ne "0.0" && $value ne "1.0"} {
        error "SIGNOFF_RIPPLE_FOLD must be 0 or 1, not $value"
    }
    return [expr {$value != 0}]
}

proc main {} {
    set edge [tonefit::edge_frequency]
    set record [tonefit::run_record supply.dat]
    set times [tonefit::column $record time]
    set signals [list [tonefit::column $record v(vdd)] [tonefit::column $record v(out)]]
    set window [tonefit::ready_window $record [tonefit::supply_voltage] $edge 100]

    if {[folded]} {
        set ripple [expr {25.0 * $edge - 0.5 * $edge}]
        lassign [tonefit::fit $times $signals [list $ripple [expr {0.5 * $edge}]] {*}$window] supply output
        set in [lindex [dict get $supply amplitude] 0]
        set out [lindex [dict get $output amplitude] 1]
        if {$in <= 0.0 || $out <= 0.0} {
            error "no ripple or no folded tone in the record"
        }
        return [list folded_rejection_db [expr {20.0 * log10($in / $out)}]]
    }

    set ripple [ripple_frequency $edge]
    lassign [tonefit::fit $times $signals [list $ripple] {*}$window] supply output
    return [list rejection_db [expr {-[tonefit::gain_db $supply $output 0]}]]
}

if {[catch {main} figures]} {
    puts stderr "supply: $figures"
    exit 1
}
foreach {name value} $figures {
    puts [format "%s = %.4f" $name $value]
}
