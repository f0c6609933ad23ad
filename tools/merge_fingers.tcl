# Extracted netlist with the parallel fingers of each drawn MOS device merged
#
# Magic writes every finger as its own device. Fingers that share model, gate,
# bulk, length, finger width and the same pair of diffusion nets become one
# device of summed width with nf set to their count, and summed junction areas
# and perimeters. An instance m= would leave the model's mult at 1, so one
# mismatch draw at a single finger's size; the summed width keeps the kit's
# mismatch scaling by the device's whole area. Resistors, capacitors and
# parasitics pass through unchanged.

namespace eval merge {}

proc merge::parameters {words} {
    set values [dict create]
    foreach word $words {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $word -> name value]} {
            error "cannot read parameter \"$word\""
        }
        dict set values [string tolower $name] $value
    }
    return $values
}

proc merge::is_mos {model} {
    regexp {^sky130_fd_pr__[np]fet_} $model
}

# Text of a netlist with its MOS fingers merged, in the order of first appearance.
proc merge::netlist {text} {
    set out {}
    set groups [dict create]
    set order {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp {^\s*\+} $line]} {
            error "continuation lines are not read: $line"
        }
        if {[regexp -nocase {^\s*\.subckt\s} $line]} {
            set inside 1
            lappend out $line
            continue
        }
        if {[regexp -nocase {^\s*\.ends\M} $line]} {
            foreach key $order {
                lappend out [device [dict get $groups $key]]
            }
            set groups [dict create]
            set order {}
            set inside 0
            lappend out $line
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {!$inside || ![string match -nocase x* [lindex $words 0]] || [llength $words] < 6
                || ![is_mos [lindex $words 5]]} {
            lappend out $line
            continue
        }
        lassign $words name drain gate source bulk model
        set values [parameters [lrange $words 6 end]]
        foreach required {w l} {
            if {![dict exists $values $required]} {
                error "$name has no $required"
            }
        }
        if {[dict exists $values nf] && [dict get $values nf] != 1} {
            error "$name is already a device of [dict get $values nf] fingers"
        }
        if {[dict exists $values m] && [dict get $values m] != 1} {
            error "$name carries m=[dict get $values m]"
        }

        # one orientation a pair of diffusion nets
        if {[string compare $drain $source] > 0} {
            lassign [list $source $drain] drain source
            foreach {first second} {ad as pd ps} {
                if {[dict exists $values $first] && [dict exists $values $second]} {
                    set swap [dict get $values $first]
                    dict set values $first [dict get $values $second]
                    dict set values $second $swap
                }
            }
        }
        set key [list $model $drain $gate $source $bulk [dict get $values l] [dict get $values w]]
        if {![dict exists $groups $key]} {
            lappend order $key
            dict set groups $key [dict create name $name nodes [list $drain $gate $source $bulk] \
                model $model l [dict get $values l] fingers 0 w 0.0 ad 0.0 as 0.0 pd 0.0 ps 0.0]
        }
        dict with groups $key {
            incr fingers
            foreach sum {w ad as pd ps} {
                if {[dict exists $values $sum]} {
                    set $sum [expr {[set $sum] + [dict get $values $sum]}]
                }
            }
        }
    }
    if {$inside} {
        error "no .ends after the last .subckt"
    }
    return [join $out \n]
}

proc merge::number {value} {
    string trimright [string trimright [format %.6f $value] 0] .
}

proc merge::device {group} {
    dict with group {
        set line [list $name {*}$nodes $model]
        foreach parameter {ad pd as ps w} {
            lappend line $parameter=[number [set $parameter]]
        }
        lappend line l=$l nf=$fingers
    }
    return [join $line " "]
}

# command line: merge_fingers.tcl IN.spice OUT.spice
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh merge_fingers.tcl IN.spice OUT.spice"
        exit 2
    }
    lassign $argv input output
    if {[catch {
        set channel [open $input]
        set text [read $channel]
        close $channel
        if {![regexp -nocase {(?n)^\s*\.subckt\s} $text]} {
            error "$input holds no subcircuit"
        }
        set merged [merge::netlist $text]
        set channel [open $output.part w]
        puts -nonewline $channel "* Written by tools/merge_fingers.tcl from [file tail $input]; do not edit.\n$merged"
        close $channel
        file rename -force $output.part $output
    } message]} {
        puts stderr "merge_fingers: $message"
        exit 1
    }
}
