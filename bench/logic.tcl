# Control logic: the cocotb cases around the plant model, then the reset test, both in Icarus.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
if {[info exists env(SIGNOFF_DIR)]} {
    set folder [file normalize $env(SIGNOFF_DIR)]
} else {
    set folder [file join $root build logic]
}
file mkdir $folder

# Every case of tests/logic/cases.py, so a case that never ran is caught
set cases {
    cold_lock_n12 cold_lock_n16 nearer_neighbour no_band count_difference_15 calibration_fails lost_after_n_write
    standby_and_relock reset_during_search start_write_restarts search_after_restart release_from_nearest_tap
    n_out_of_range div_delay_sweep
}

proc fail {message} {
    puts stderr "logic bench: $message"
    exit 1
}

proc run {args} {
    if {[catch {exec {*}$args >@ stdout 2>@ stderr} message]} {
        fail "'[join $args]' failed: $message"
    }
}

set icarus [lindex [split [exec iverilog -V 2>@1] \n] 0]
puts "logic bench: rtl/ankiro_ctrl.sv in $icarus, plant tests/cases/plant_tt.json (model), results in $folder"

# COCOTB CASES
set env(OMP_NUM_THREADS) 1
set env(OPENBLAS_NUM_THREADS) 1
run python3 tests/logic/run.py --out $folder
set path [file join $folder results.xml]
if {![file isfile $path]} {
    fail "no $path"
}
set stream [open $path]
set text [read $stream]
close $stream

set failures 0
set seen {}
set index 0
while {[set start [string first "<testcase " $text $index]] >= 0} {
    set close [string first ">" $text $start]
    if {$close < 0} {
        fail "unparsed testcase in $path"
    }
    set tag [string range $text $start $close]
    if {![regexp {\sname="([^"]+)"} $tag -> name]} {
        fail "testcase with no name in $path: $tag"
    }
    if {[string index $text [expr {$close - 1}]] eq "/"} {
        set body ""
        set index [expr {$close + 1}]
    } else {
        set end [string first "</testcase>" $text $close]
        if {$end < 0} {
            fail "unterminated testcase $name in $path"
        }
        set body [string range $text $close $end]
        set index $end
    }
    if {$name ni $cases} {
        fail "unknown case $name in $path"
    }
    if {$name in $seen} {
        fail "case $name twice in $path"
    }
    lappend seen $name
    # a skipped case counts as failed, like an error
    if {[regexp {<(failure|error|skipped)} $body]} {
        puts "case $name: FAILED"
        incr failures
    } else {
        puts "case $name: passed"
    }
}
foreach name $cases {
    if {$name ni $seen} {
        fail "case $name did not run"
    }
}

# Figures that the cases wrote (lock times and the like)
set figures {}
set path [file join $folder figures.txt]
if {![file isfile $path]} {
    fail "no $path"
}
set stream [open $path]
foreach line [split [read $stream] \n] {
    if {$line eq ""} {
        continue
    }
    if {![regexp {^([a-z0-9_]+) = (-?[0-9]+(\.[0-9]+)?)$} $line -> name value]} {
        fail "unparsed line in $path: $line"
    }
    dict set figures $name $value
}
close $stream

# RESET TEST
set binary [file join $folder reset.vvp]
run iverilog -g2012 -o $binary rtl/ankiro_ctrl.sv tests/logic/reset_tb.sv
if {[catch {exec vvp -n $binary 2>@1} output]} {
    fail "reset test failed: $output"
}
set reset {}
foreach line [split $output \n] {
    if {[regexp {^([a-z_]+) = ([0-9]+)$} $line -> name value]} {
        dict set reset $name $value
    } elseif {![regexp {^\S+: \$finish called at \d+ } $line]} {
        fail "unparsed line of the reset test: $line"
    }
}
foreach name {unknown_before_reset ring_before_bias unknown_outputs} {
    if {![dict exists $reset $name]} {
        fail "the reset test printed no $name"
    }
}
if {[dict get $reset unknown_before_reset] == 0} {
    fail "the reset test did not start from unknown contents"
}
puts "reset test: [dict get $reset unknown_before_reset] output bits unknown before reset,\
    [dict get $reset unknown_outputs] after, ring_en raised early [dict get $reset ring_before_bias] times"

# An early ring enable is a failed check of the power-up order
incr failures [dict get $reset ring_before_bias]

dict for {name value} $figures {
    puts "$name = $value"
}
puts "failures = $failures"
puts "unknown_outputs = [dict get $reset unknown_outputs]"
