package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. bench lib spice.tcl]

# Decks of a divider whose output each run prints, and one that stops before the end of its control block
set ::env(SIGNOFF_DIR) [file normalize [makeDirectory spice_runs]]
proc divider {top} {
    return "divider\nvin in 0 1\nrtop in out $top\nrbottom out 0 1k\n.control\nop\nlet out_v = v(out)\nprint out_v\n[spice::finish]\n.endc"
}
set cut "cut short\nvin in 0 1\nr1 in 0 1k\n.control\nop\n.endc"
set broken "broken\nvin in 0 1\nr1 in 0 1k\nxnone in 0 missing_cell\n.control\nop\n[spice::finish]\n.endc"

test run-all-order {decks run side by side give their runs in the order given} -body {
    lmap run [spice::run_all [list low [divider 3k] high [divider 1k]]] {format %.3f [spice::value $run out_v]}
} -result {0.250 0.500}

test run-all-cpu {every run has its own CPU time} -body {
    set runs [spice::run_all [list one [divider 1k] two [divider 2k]]]
    lmap run $runs {expr {[dict get $run cpu_seconds] >= 0 && [file tail [dict get $run path]] ne ""}}
} -result {1 1}

test run-all-cut-short {a run that does not finish its control block fails by name, the others notwithstanding} -body {
    spice::run_all [list good [divider 1k] short $cut]
} -returnCodes error -match glob -result {*run short ended without finishing*}

test run-all-error-line {a run with an error line fails} -body {
    spice::run_all [list bad $broken good [divider 1k]]
} -returnCodes error -match glob -result {*run bad failed*}

test run-single {spice::run is one deck of spice::run_all} -body {
    format %.3f [spice::value [spice::run single [divider 1k]] out_v]
} -result 0.500

test cpu-seconds {the CPU seconds of runs add up, and of no run are zero} -body {
    list [spice::cpu_seconds [list [dict create cpu_seconds 1.5] [dict create cpu_seconds 2.25]]] \
        [spice::cpu_seconds {}]
} -result {3.75 0.0}

test start-collect {decks started without waiting come back in their order, and their CPU adds to the bench's total} -body {
    set before $spice::cpu_total
    set started [spice::start [list high [divider 1k] low [divider 3k]]]
    set runs [spice::collect $started]
    list {*}[lmap run $runs {format %.3f [spice::value $run out_v]}] \
        [expr {abs($spice::cpu_total - $before - [spice::cpu_seconds $runs]) < 1e-9}]
} -result {0.500 0.250 1}

test start-collect-error {a started deck that fails is named when collected} -body {
    spice::collect [spice::start [list fine [divider 1k] wrong $broken]]
} -returnCodes error -match glob -result {*run wrong failed*}

cleanupTests
