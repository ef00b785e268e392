# Ring response to a 20 mV step of vf at a lock point: frequency settling, lag from vc, and vc, vbp and vbn.
# Usage: tclsh bench/blocks/ring_step.tcl PROCESS TEMP VDD BAND VF FOLDER [RING_NETLIST]
# The ring netlist defaults to the extraction (signoff extract signoff/ring.toml), every other cell its schematic.

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root bench lib oscillator.tcl]
source [file join $root bench lib measure.tcl]

if {[llength $argv] < 6} {
    error "usage: ring_step.tcl PROCESS TEMP VDD BAND VF FOLDER \[RING_NETLIST\]"
}
lassign $argv process temp vdd band volts folder ring_netlist
if {$ring_netlist eq ""} {
    set ring_netlist [file join $root build extracted ring.spice]
}
set folder [file normalize $folder]
file mkdir $folder

# CORNER HEADER
# The kit section of the process with the temperature and supply of the case
set stream [open [file join $root build models $process.spice] r]
set header [read $stream]
close $stream
if {![regsub -line {^\.temp .*$} $header ".temp $temp" header] ||
    ![regsub -line {^\.param vdd=.*$} $header ".param vdd=$vdd" header]} {
    error "the $process header holds no .temp or vdd line"
}
set header_path [file join $folder header.spice]
set stream [open $header_path w]
puts $stream $header
close $stream

# NETLIST
set netlist_path [file join $folder cells.spice]
set stream [open $netlist_path w]
foreach path [list [file join $root build netlist bias.spice] [file join $root build netlist atten.spice] \
        $ring_netlist [file join $root build netlist phasebuf.spice] [file join $root build netlist prescaler.spice]] {
    set input [open $path r]
    puts $stream [read $input]
    close $input
}
close $stream

set ::env(SIGNOFF_HEADER) $header_path
set ::env(SIGNOFF_NETLIST) $netlist_path
set ::env(SIGNOFF_DIR) $folder
puts "ring step: $process, $temp C, $vdd V, band $band, vf $volts V, ring from $ring_netlist"

# DECK
set step 20e-3
set before 30e-9
set after 150e-9
set step_time [expr {$oscillator::bias_settle + $before}]
set stop [expr {$step_time + $after}]
set changes [list "vcontrol vf 0 dc 1.2" "vcontrol vf 0 pwl(0 $volts $step_time $volts\
    [expr {$step_time + 100e-12}] [expr {$volts + $step}])"]
lappend changes {*}[oscillator::band_changes $band $vdd]
set text [oscillator::changed_circuit $vdd $changes "ring step"]
set table_path [file join $folder ring_step.txt]
set lines [list $oscillator::shunt $text ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
    "tran $oscillator::step $stop 0 $oscillator::step" \
    "wrdata $table_path v(phase0) v(xoscillator.vc) v(xoscillator.xring.vbp) v(xoscillator.xring.vbn)" \
    [spice::finish] ".endc"]
set run [spice::run ring_step "[spice::preamble {Ankiro ring step of vf}]\n[join $lines \n]"]

# FREQUENCY AFTER THE STEP
# Each frequency is counted over 8 ns around its moment
set table [measure::read_table $table_path]
set time [measure::column $table time]
set phase0 [measure::column $table v(phase0)]
set half [expr {$vdd / 2.0}]
set rest [measure::frequency $time $phase0 $half [expr {$step_time - $before}] $step_time]
puts [format "frequency before the step = %.3f MHz" [expr {$rest / 1e6}]]
foreach delay {10 20 30 50 80 120} {
    set moment [expr {$step_time + $delay * 1e-9}]
    set counted [measure::frequency $time $phase0 $half [expr {$moment - 4e-9}] [expr {$moment + 4e-9}]]
    puts [format "frequency change %d ns after = %.3f MHz" $delay [expr {($counted - $rest) / 1e6}]]
}

# BIAS NODES
foreach node {xoscillator.vc xoscillator.xring.vbp xoscillator.xring.vbn} {
    set values [measure::column $table v($node)]
    set first [measure::average $time $values [expr {$step_time - $before}] $step_time]
    set line [format "%s before = %.4f V, change" [lindex [split $node .] end] $first]
    foreach delay {10 30 50 80 140} {
        set moment [expr {$step_time + $delay * 1e-9}]
        set value [measure::average $time $values [expr {$moment - 2e-9}] [expr {$moment + 2e-9}]]
        append line [format " %.2f mV at %d ns," [expr {($value - $first) * 1e3}] $delay]
    }
    puts [string trimright $line ,]
}

# LAG FROM VC
set edges [measure::crossings $time $phase0 $half rise]
lassign [measure::lag_fit $edges $time [measure::column $table v(xoscillator.vc)] $step_time $before 400e-9] \
    lag gain residual
puts [format "lag from vc = %.2f ns, gain from vc %.1f MHz/V, residual %.2f ps" [expr {$lag * 1e9}] \
    [expr {$gain / 1e6}] [expr {$residual * 1e12}]]
puts [format "cpu = %.1f s" [dict get $run cpu_seconds]]
