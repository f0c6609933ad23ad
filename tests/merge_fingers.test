# Parallel fingers of extracted devices merged by width

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools merge_fingers.tcl]

set netlist {* pair
.subckt pair d g s b
X0 d g s b sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=5 w=10 l=1
X1 s g d b sky130_fd_pr__nfet_01v8 ad=3 pd=6 as=0.5 ps=3 w=10 l=1
X2 d g s b sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=5 w=10 l=1
X3 d s s b sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=5 w=10 l=1
X4 d g s b sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=5 w=10 l=2
X5 d g s b sky130_fd_pr__cap_mim_m3_1 l=5 w=5
C0 d s 1e-15
.ends pair}

proc devices {text} {
    lmap line [split $text \n] {
        if {![string match X* $line]} continue
        set line
    }
}

test merge-1 {three fingers in either orientation become one device} -body {
    lindex [lsort [devices [merge::netlist $netlist]]] 0
} -result {X0 d g s b sky130_fd_pr__nfet_01v8 ad=2.5 pd=11 as=7 ps=16 w=30 l=1 nf=3}

test merge-2 {another gate, another length and other devices stay apart} -body {
    lrange [lsort [devices [merge::netlist $netlist]]] 1 end
} -result {{X3 d s s b sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=5 w=10 l=1 nf=1} {X4 d g s b sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=5 w=10 l=2 nf=1} {X5 d g s b sky130_fd_pr__cap_mim_m3_1 l=5 w=5}}

test merge-3 {parasitic capacitors and the subcircuit lines pass through} -body {
    set text [merge::netlist $netlist]
    list [regexp {(?n)^C0 d s 1e-15$} $text] [regexp {(?n)^\.subckt pair d g s b$} $text] [regexp {(?n)^\.ends pair$} $text]
} -result {1 1 1}

test merge-4 {a device with m fails} -body {
    merge::netlist ".subckt a d g s b\nX0 d g s b sky130_fd_pr__nfet_01v8 w=1 l=1 m=2\n.ends"
} -returnCodes error -result {X0 carries m=2}

test merge-5 {continuation lines, a missing width and a missing .ends fail} -body {
    list [catch {merge::netlist ".subckt a d\nX0 d g s b sky130_fd_pr__nfet_01v8 w=1\n+ l=1\n.ends"}] \
        [catch {merge::netlist ".subckt a d\nX0 d g s b sky130_fd_pr__nfet_01v8 l=1\n.ends"} message] $message \
        [catch {merge::netlist ".subckt a d\nX0 d g s b sky130_fd_pr__nfet_01v8 w=1 l=1"} message] $message
} -result {1 1 {X0 has no w} 1 {no .ends after the last .subckt}}

test merge-6 {a garbled parameter fails} -body {
    merge::netlist ".subckt a d\nX0 d g s b sky130_fd_pr__nfet_01v8 w=1 l=1 ad\n.ends"
} -returnCodes error -result {cannot read parameter "ad"}

cleanupTests
