# Development aid: the loop bench with behavioural stand-ins for every cell not named on the command line.
# tclsh bench/dev/swap.tcl CORNER N CELL ...   (all for every cell)

set root [file normalize [file join [file dirname [info script]] .. ..]]
set cells {bias refbuf pfd cp cpamp lpf calforce atten ring phasebuf prescaler swallow}
set corner [lindex $argv 0]
set n [lindex $argv 1]
set swapped [lrange $argv 2 end]
if {$swapped eq "all"} {
    set swapped $cells
}
foreach cell $swapped {
    if {$cell ni $cells} {
        error "no cell $cell"
    }
}
set conditions [dict get {tt {tt 1.8 27} ss {ss 1.71 125} ff {ff 1.89 -40}} $corner]
set name [expr {[llength $swapped] == 12 ? "transistors" : [llength $swapped] ? [join $swapped +] : "behavioural"}]
append name .n$n
set folder [file join $root build dev swap $corner $name]
file mkdir $folder

# Stand-ins of the swapped cells are cut out, and their transistor netlists take their place.
set stream [open [file join $root bench dev stand_ins.spice] r]
set stand_ins [read $stream]
close $stream
foreach cell $swapped {
    regsub -lineanchor "^\\.subckt $cell .*?^\\.ends $cell\n" $stand_ins "" stand_ins
}
set netlist [file join $folder cells.spice]
set stream [open $netlist w]
puts $stream $stand_ins
foreach cell $swapped {
    puts $stream ".include [file join $root build netlist $cell.spice]"
}
close $stream

array set env [list SIGNOFF_HEADER [file join $root build models $corner.spice] SIGNOFF_NETLIST $netlist \
    SIGNOFF_DIR $folder SIGNOFF_CORNER $corner SIGNOFF_PROCESS [lindex $conditions 0] \
    SIGNOFF_VDD [lindex $conditions 1] SIGNOFF_TEMP [lindex $conditions 2]]
cd $root
source [file join $root bench loop.tcl]
