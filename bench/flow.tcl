# Control logic through the stock OpenROAD flow on sky130hd, then slack at both Liberty corners and routing violations.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
if {[info exists env(SIGNOFF_DIR)]} {
    set folder [file normalize $env(SIGNOFF_DIR)]
} else {
    set folder [file join $root build flow]
}
file mkdir $folder

proc fail {message} {
    puts stderr "flow bench: $message"
    exit 1
}

proc read_text {path} {
    if {![file isfile $path]} {
        fail "no $path"
    }
    set stream [open $path]
    set text [read $stream]
    close $stream
    return $text
}

set openroad [lindex [split [exec openroad -version 2>@1] \n] 0]
set yosys [lindex [split [exec yosys -V 2>@1] \n] 0]
puts "flow bench: rtl/ankiro_ctrl.sv through $env(FLOW_HOME) on sky130hd, OpenROAD $openroad, $yosys"
puts "flow bench: no process corner of its own; slack from the slow and fast Liberty corners below"

# FLOW
set started [clock seconds]
if {[catch {exec tclsh flow/ctrl.tcl $folder >@ stdout 2>@ stderr} message]} {
    fail "the flow failed: $message"
}
puts "flow bench: flow took [expr {[clock seconds] - $started}] s"

set results [file join $folder results sky130hd ankiro_ctrl base]
set reports [file join $folder reports sky130hd ankiro_ctrl base]
set logs [file join $folder logs sky130hd ankiro_ctrl base]
puts "flow bench: routed netlist [file join $results 6_final.odb], parasitics [file join $results 6_final.spef]"

# ROUTING VIOLATIONS
# The detailed router's last count must agree with its report, which lists each violation left
set route_log [read_text [file join $logs 5_2_route.log]]
set counts [regexp -all -inline {Number of violations = (\d+)\.} $route_log]
if {[llength $counts] == 0} {
    fail "no violation count in the detailed router's log"
}
set logged [lindex $counts end]
set listed 0
foreach line [split [read_text [file join $reports 5_route_drc.rpt]] \n] {
    if {[string trim $line] eq ""} {
        continue
    }
    if {[string match "violation type:*" $line]} {
        incr listed
    } elseif {![string is space [string index $line 0]]} {
        fail "unparsed line in the detailed router's report: $line"
    }
}
if {$listed != $logged} {
    fail "the detailed router logged $logged violations and listed $listed"
}

# SLACK AND CELLS
set env(FLOW_RESULTS) $results
set figures_log [file join $folder figures.log]
if {[catch {exec openroad -no_init -threads 2 -exit flow/figures.tcl >& $figures_log} message]} {
    fail "flow/figures.tcl failed, see $figures_log"
}
set names {setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns cell_count area_um2
    die_area_um2}
set figure [dict create]
foreach line [split [read_text $figures_log] \n] {
    if {[regexp {^(liberty \S+ .*)$} $line -> text]} {
        puts "flow bench: $text"
    } elseif {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
        if {$name ni $names || [dict exists $figure $name] || ![string is double -strict $value]} {
            fail "unparsed figure in $figures_log: $line"
        }
        dict set figure $name $value
    } elseif {[regexp {^\[ERROR|^Error} $line]} {
        fail "$figures_log: $line"
    }
}
foreach name $names {
    if {![dict exists $figure $name]} {
        fail "no $name in $figures_log"
    }
}

# A slack of 1e30 means that the corner timed no path
foreach name {setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns} {
    if {abs([dict get $figure $name]) > 1000} {
        fail "$name is [dict get $figure $name]: no path was timed"
    }
}

set setup [expr {min([dict get $figure setup_slack_slow_ns], [dict get $figure setup_slack_fast_ns])}]
set hold [expr {min([dict get $figure hold_slack_slow_ns], [dict get $figure hold_slack_fast_ns])}]
puts [format "setup_slack_ns = %.3f" $setup]
puts [format "hold_slack_ns = %.3f" $hold]
puts "drc_violations = $logged"
foreach name {setup_slack_slow_ns setup_slack_fast_ns hold_slack_slow_ns hold_slack_fast_ns} {
    puts [format "%s = %.3f" $name [dict get $figure $name]]
}
puts "cell_count = [dict get $figure cell_count]"
puts "area_um2 = [dict get $figure area_um2]"
puts "die_area_um2 = [dict get $figure die_area_um2]"
