# The control logic through the stock OpenROAD flow on sky130hd, into a run folder (build/flow unless one is given).

set flow_dir [file dirname [file normalize [info script]]]
set run_dir [file normalize [expr {$argc > 0 ? [lindex $argv 0] : "build/flow"}]]

if {![info exists env(FLOW_HOME)] || ![file exists $env(FLOW_HOME)/Makefile]} {
    puts stderr "FLOW_HOME does not hold the OpenROAD flow"
    exit 1
}

# Every stage writes under the run folder, and yosys's abc needs a writable TMPDIR
file mkdir $run_dir
set env(WORK_HOME) $run_dir
set env(TMPDIR) /tmp

set log [file join $run_dir flow.log]
set make_command [list make -f $env(FLOW_HOME)/Makefile \
    DESIGN_CONFIG=[file join $flow_dir config.mk] WORK_HOME=$run_dir NUM_CORES=2]

puts "flow: OpenROAD flow scripts in $run_dir, log $log"
cd $run_dir
set stream [open $log w]
puts $stream [join $make_command]
close $stream
if {[catch {exec {*}$make_command >>& $log} message]} {
    puts stderr "flow: the OpenROAD flow stopped, see $log"
    exit 1
}
puts "flow: results in [file join $run_dir results sky130hd ankiro_ctrl base]"
