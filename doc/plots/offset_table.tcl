# Offset per mismatch sample, and the run's mean ± 3 sigma, from an offset run folder

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh offset_table.tcl RUN_FOLDER"
    exit 1
}
set folder [lindex $argv 0]

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

set samples {}
foreach log [glob -nocomplain [file join $folder spec offset *_sample_* run.log]] {
    regexp {_sample_(\d+)$} [file tail [file dirname $log]] -> sample
    if {[regexp {(?n)^offset_mv = (\S+)$} [read_text $log] -> value]} {
        lappend samples [list $sample $value]
    } else {
        lappend samples [list $sample -]
    }
}
if {[llength $samples] == 0} {
    error "$folder: no offset samples"
}

# The statistic is signoff's own, as it wrote it to values.csv.
set bounds {}
foreach line [lrange [split [string trim [read_text [file join $folder spec values.csv]]] \n] 1 end] {
    if {[regexp {^output_offset,.*,([-+0-9.eE]+),mV,} $line -> value]} {
        lappend bounds $value
    }
}
if {[llength $bounds] != 2} {
    error "$folder: values.csv holds [llength $bounds] offset bounds, expected 2"
}

puts "# sample offset_mv"
foreach entry [lsort -integer -index 0 $samples] {
    puts [join $entry " "]
}
puts ""
puts ""
puts "# mean - 3 sigma, mean + 3 sigma (mV), from values.csv"
puts [join [lsort -real $bounds] " "]
