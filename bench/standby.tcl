# Ankiro standby at one corner: the whole loop on transistors started in lock at 800 MHz, through standby entry, a
# hold that carries 100 us of the hold's droop, and exit, with the control pins moved as the control logic moves them.

source [file join [file dirname [info script]] lib loop.tcl]
source [file join [file dirname [info script]] lib model.tcl]

set corner [spice::corner]
set vdd [dict get $corner vdd]
set folder [dict get $corner folder]
set n 16
set target [expr {$n / $loop::period}]
set codes [dict create icp 17 nsel [expr {$n - 12}]]
set period $loop::period
set standby_time 100e-6
set hot_temp 125
set hot_vdd 1.71
puts "standby at [dict get $corner name]: [dict get $corner process], $vdd V, [dict get $corner temp] C"
puts "cells from $env(SIGNOFF_NETLIST)"
puts "models from $env(SIGNOFF_HEADER)"

# CONTROL TIMING
# Reference edges are counted from the one that the clear lets through (0). The control logic's pins are flops on
# ref_clk, so every control edge comes a clock-to-output delay after its reference edge. 0.4 ns is a
# sky130_fd_sc_hd__dfrtp_1 driving about 20 fF at tt in its Liberty table. The first comparison after exit falls on
# edge exit + 1, 20 ns after the pins move, so the exact delay changes nothing there.
set clock_to_output 0.4e-9
set lock_cycles 5              ;# comparisons before entry
set hold_cycles 10             ;# from entry to the wake
set ring_start_cycles 5        ;# RING_START_CYCLES of the control logic
set after_cycles 10            ;# comparisons after the first one after exit
set entry_edge $lock_cycles
set wake_edge [expr {$entry_edge + $hold_cycles}]
set exit_edge [expr {$wake_edge + $ring_start_cycles}]
set first_edge [expr {$exit_edge + 1}]
set last_edge [expr {$first_edge + $after_cycles}]
set quiet 100e-9               ;# from entry to the start of the edge count
set ramp 1e-9                  ;# of the leakage stimulus

# PRESET, START RUN AND MODEL
set preset [loop::preset $target]
dict set codes band [dict get $preset band]
set start [loop::start_run $preset $codes $target]
foreach name {vf measured compared buffer_delay} {
    set $name [dict get $start $name]
}
puts [format "preset band %d, window %.4f to %.4f V, parabola gives %.4f V (local gain %.1f MHz/V), where the loop's\
    start run counts %.4f MHz, so vf %.4f V" [dict get $codes band] {*}[dict get $preset window] \
    [dict get $preset estimate] [expr {[dict get $preset gain] / 1e6}] [expr {$measured / 1e6}] $vf]
set fits [loop::model_fits $codes $vf [dict get $preset gain] $n]
lassign [loop::model_trajectory $fits 1e-9 0.0 6e-6 [file join $folder model_plan.csv]] - - - model_static
if {$model_static eq ""} {
    error "the model does not settle within 6 us, so it gives no static error to start the run at"
}

# HOLD DROOP
# The leakage out of vf at the lock point, at the corner and at its process at 125 C and 1.71 V. C1 and the rest of
# the vf node share it, so both hold the same voltage after the hold.
set leakage [model::leakage $vf 1]
set capacitance [expr {[dict get $fits c1] + [dict get $fits c2]}]
set droop [expr {[dict get $leakage leakage_a] * $standby_time / $capacitance}]
set droop_hot [expr {[dict get $leakage leakage_hot_a] * $standby_time / $capacitance}]
puts [format "leakage out of vf at %.4f V: %+.4f nA at the corner, %+.4f nA at %d C and %.2f V, on C1 %.2f pF and\
    %.3f pF on vf, so %+.4f mV and %+.4f mV in %.0f us" $vf [expr {[dict get $leakage leakage_a] * 1e9}] \
    [expr {[dict get $leakage leakage_hot_a] * 1e9}] $hot_temp $hot_vdd [expr {[dict get $fits c1] * 1e12}] \
    [expr {[dict get $fits c2] * 1e12}] [expr {$droop * 1e3}] [expr {$droop_hot * 1e3}] [expr {$standby_time * 1e6}]]

# STANDBY RUN
# The first compared divided edge lags by the model's static error. The hold then draws the corner's 100 us droop
# from vf and from C1's node in proportion to the capacitance on each, so no current flows in R.
proc standby_deck {codes vf timing opened delay clear} {
    set at {}
    foreach {name edge} [dict get $timing edges] {
        dict set at $name [expr {$opened + $edge * $loop::period + [dict get $timing clock_to_output]}]
    }
    set ramp [dict get $timing ramp]
    set held [expr {[dict get $at wake] - [dict get $at entry] - $ramp}]
    set lines [list "* 100 us of the hold's leakage, drawn over the hold"]
    foreach {name node share} [list vf xpll.vf [dict get $timing c2] c1 xpll.xlpf.mid [dict get $timing c1]] {
        set current [expr {[dict get $timing droop] * $share / $held}]
        lappend lines [format "ileak_%s %s 0 pwl(0 0 %.12g 0 %.12g %.9g %.12g %.9g %.12g 0)" $name $node \
            [dict get $at entry] [expr {[dict get $at entry] + $ramp}] $current \
            [expr {[dict get $at wake] - $ramp}] $current [dict get $at wake]]
    }
    set length [expr {$opened + ([dict get $timing edges last] + 0.5) * $loop::period}]
    set standby [dict create entry [dict get $at entry] wake [dict get $at wake] exit [dict get $at exit] \
        lines $lines probes {v(phase1) v(phase2) v(phase3) v(phase4) v(phase5) v(phase6) v(phase7) v(ring_en)
            v(pump_en) v(clr) v(div_rst) v(xpll.xlpf.mid)}]
    return [list [loop::deck standby $codes $vf $delay $clear $length $standby] $length]
}
set timing [dict create clock_to_output $clock_to_output ramp $ramp droop $droop c1 [dict get $fits c1] \
    c2 [dict get $fits c2] edges [dict create entry $entry_edge wake $wake_edge exit $exit_edge last $last_edge]]
set placed [loop::placed_run standby $compared $measured $target $model_static $buffer_delay $vf \
    [list standby_deck $codes $vf $timing]]
set table [dict get $placed table]
set opened [dict get $placed opened]
set length [dict get $placed length]
set time [measure::column $table time]
set reference [loop::edges $table v(ref_clk) $vdd]
set divider [loop::edges $table v(div_clk) $vdd]
set vf_wave [measure::column $table v(xpll.vf)]

# the reference edge numbered from the one that the clear lets through, and the control edge that it clocks
proc reference_edge {reference opened index} {
    set expected [expr {$opened + $index * $loop::period}]
    set found [measure::window $reference [expr {$expected - $loop::period / 4}] [expr {$expected + $loop::period / 4}]]
    if {[llength $found] != 1} {
        error [format "%d reference edges within a quarter period of %.3f ns" [llength $found] [expr {$expected * 1e9}]]
    }
    return [lindex $found 0]
}
foreach {name index} [list entry $entry_edge wake $wake_edge exit $exit_edge first $first_edge last $last_edge] {
    set edge($name) [reference_edge $reference $opened $index]
    set control($name) [expr {$opened + $index * $period + $clock_to_output}]
}

# LOCK BEFORE ENTRY
set locked [measure::window $divider [expr {$opened - $period / 2}] [expr {$edge(entry) - $period / 2}]]
if {[llength $locked] != $lock_cycles} {
    error "[llength $locked] divided edges in the $lock_cycles reference periods before entry"
}
set lock_errors [measure::phase_errors $reference $locked]

# HOLD
set count_start [expr {$control(entry) + $quiet}]
set hold_edges 0
set counted {}
foreach name {phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 div_clk} {
    set edges [measure::edge_count $time [measure::column $table v($name)] [expr {$vdd / 2}] $count_start \
        $control(wake)]
    incr hold_edges $edges
    lappend counted "$name $edges"
}
# The supply current is averaged over whole reference periods, since the reference buffer and the detector's clear
# still switch in standby. It must have settled: the last two periods before the wake and the two before them agree.
set supply [measure::column $table i(vsupply)]
set before_wake [reference_edge $reference $opened [expr {$wake_edge - 2}]]
set earlier [reference_edge $reference $opened [expr {$wake_edge - 4}]]
set standby_current [expr {-[measure::average $time $supply $before_wake $edge(wake)]}]
set earlier_current [expr {-[measure::average $time $supply $earlier $before_wake]}]
if {abs($standby_current - $earlier_current) > 0.05 * abs($standby_current)} {
    error [format "the supply current in standby still moves, %.3f uA and then %.3f uA over two reference periods\
        each" [expr {$earlier_current * 1e6}] [expr {$standby_current * 1e6}]]
}
set vf_entry [measure::interpolate $time $vf_wave [expr {$control(entry) - 1e-9}]]
set vf_wake [measure::interpolate $time $vf_wave $control(wake)]
set c1_wave [measure::column $table v(xpll.xlpf.mid)]
set c1_entry [measure::interpolate $time $c1_wave [expr {$control(entry) - 1e-9}]]
set c1_wake [measure::interpolate $time $c1_wave $control(wake)]

# EXIT
# Nothing may come from the divider between its release and half a period before the first comparison, and one
# divided edge must come in each of the eleven periods from there on.
set early [measure::window $divider $control(exit) [expr {$edge(first) - $period / 2}]]
if {[llength $early]} {
    error [format "the restarted divider gives an edge at %.3f ns, before the first comparison's period" \
        [expr {[lindex $early 0] * 1e9}]]
}
set restarted [measure::window $divider [expr {$edge(first) - $period / 2}] [expr {$edge(last) + $period / 2}]]
if {[llength $restarted] != $after_cycles + 1} {
    error "[llength $restarted] divided edges in the first compared period after exit and the $after_cycles after it"
}
set errors [measure::phase_errors $reference $restarted]
set first_error [lindex $errors 0]
set tenth_error [lindex $errors end]

# FIRST CORRECTION
# The filter's charge (C2 x vf + C1 x v(C1), the capacitances of the block runs) is read 1 ns before the earlier edge
# of the first comparison and 2 ns after the later one, and its change over an equal time just before is the noise of
# the run. vf alone would not do: closing the pump's T-switch on exit moves vf by about 10 mV, and vf is still
# returning to C1 through R at the first comparison, which the charge does not see.
set first_divided [lindex $restarted 0]
set earlier_edge [expr {min($edge(first), $first_divided)}]
set later_edge [expr {max($edge(first), $first_divided)}]
set before [expr {$earlier_edge - 1e-9}]
set after [expr {$later_edge + 2e-9}]
set quiet_start [expr {2 * $before - $after}]
if {$quiet_start < $control(exit) + 5e-9} {
    error "the quiet stretch before the first comparison begins within 5 ns of the exit"
}
foreach name {before after quiet_start} {
    set vf_at($name) [measure::interpolate $time $vf_wave [set $name]]
    set charge($name) [expr {[dict get $fits c2] * $vf_at($name) + [dict get $fits c1] * \
        [measure::interpolate $time $c1_wave [set $name]]}]
}
set noise [expr {$charge(before) - $charge(quiet_start)}]
set wrong_sign [measure::wrong_sign $first_error $charge(before) $charge(after) $noise]
set pump_current [expr {([dict get $fits up] + [dict get $fits down]) / 2}]
set expected_charge [expr {$pump_current * $first_error}]

# MODEL FROM THE SAME START
# The model starts from the first measured error, with the frequency error of the droop through the local gain
set frequency_error [expr {-$droop * [dict get $fits kvco] / $target}]
set duration [expr {[lindex $restarted end] - $edge(first) + $period}]
lassign [loop::model_trajectory $fits $first_error $frequency_error $duration \
    [file join $folder model_relock.csv]] model_times model_errors
set model {}
foreach model_time $model_times model_error $model_errors {
    lappend model $model_time $model_error
}
set measured_trajectory {}
foreach divided $restarted error $errors {
    lappend measured_trajectory [expr {$divided - $edge(first)}] $error
}
lassign [measure::trajectory_difference $model $measured_trajectory $period] worst_time worst

set stream [open [file join $folder relock_transient.csv] w]
puts $stream "time_ns,phase_error_ps"
foreach divided $restarted error $errors {
    puts $stream [format "%.3f,%.2f" [expr {$divided * 1e9}] [expr {$error * 1e12}]]
}
close $stream

# FIGURES
set cpu [expr {[dict get $preset cpu_seconds] + [dict get $start run cpu_seconds] + [dict get $fits cpu_seconds] \
    + [dict get $leakage cpu_seconds] + [dict get $placed cpu_seconds]}]
puts "run 'standby': every cell on transistors, the ring as signoff gives it; droop and model from the bench's block\
    runs and model/transient.py"
puts [format "control edges %.1f ns after ref_clk: entry %.3f ns, wake %.3f ns, exit %.3f ns; first comparison at\
    %.3f ns, run %.0f ns" [expr {$clock_to_output * 1e9}] [expr {$control(entry) * 1e9}] \
    [expr {$control(wake) * 1e9}] [expr {$control(exit) * 1e9}] [expr {$edge(first) * 1e9}] [expr {$length * 1e9}]]
puts [format "lock before entry: phase errors %s ps, from the model's static error of %+.2f ps" \
    [join [lmap error $lock_errors {format %+.2f [expr {$error * 1e12}]}] " "] [expr {$model_static * 1e12}]]
puts [format "hold: edges from %.3f to %.3f ns: %s; supply %.3f uA, %.3f uA over the two periods before; vf %+.4f mV\
    and C1 %+.4f mV from entry to wake" [expr {$count_start * 1e9}] [expr {$control(wake) * 1e9}] \
    [join $counted ", "] [expr {$standby_current * 1e6}] [expr {$earlier_current * 1e6}] \
    [expr {($vf_wake - $vf_entry) * 1e3}] [expr {($c1_wake - $c1_entry) * 1e3}]]
puts [format "after exit: phase errors %s ps" [join [lmap error $errors {format %+.2f [expr {$error * 1e12}]}] " "]]
puts [format "first correction: the filter's charge %+.3f fC from %.3f to %.3f ns (vf %+.4f mV), against %+.3f fC\
    from %.2f uA over the first error, and %+.3f fC over as long before it" \
    [expr {($charge(after) - $charge(before)) * 1e15}] [expr {$before * 1e9}] [expr {$after * 1e9}] \
    [expr {($vf_at(after) - $vf_at(before)) * 1e3}] [expr {$expected_charge * 1e15}] [expr {$pump_current * 1e6}] \
    [expr {$noise * 1e15}]]
puts [format "model from %+.2f ps and %+.2f ppm: largest difference %+.2f ps at %.0f ns after the first comparison" \
    [expr {$first_error * 1e12}] [expr {$frequency_error * 1e6}] [expr {$worst * 1e12}] [expr {$worst_time * 1e9}]]
set index 1
foreach error $lock_errors {
    puts [format "standby_lock_error_%d_ps = %.3f" $index [expr {$error * 1e12}]]
    incr index
}
puts [format "standby_current_ua = %.4f" [expr {$standby_current * 1e6}]]
puts [format "standby_hold_edges = %d" $hold_edges]
puts [format "standby_leakage_na = %.5f" [expr {[dict get $leakage leakage_a] * 1e9}]]
puts [format "standby_leakage_hot_na = %.5f" [expr {[dict get $leakage leakage_hot_a] * 1e9}]]
puts [format "standby_droop_mv = %.4f" [expr {abs($droop) * 1e3}]]
puts [format "standby_droop_hot_mv = %.4f" [expr {abs($droop_hot) * 1e3}]]
puts [format "standby_hold_vf_move_mv = %.4f" [expr {($vf_wake - $vf_entry) * 1e3}]]
puts [format "standby_first_error_ps = %.3f" [expr {$first_error * 1e12}]]
puts [format "standby_first_error_abs_ps = %.3f" [expr {abs($first_error) * 1e12}]]
puts [format "standby_tenth_error_ps = %.3f" [expr {$tenth_error * 1e12}]]
puts [format "standby_first_charge_fc = %.4f" [expr {($charge(after) - $charge(before)) * 1e15}]]
puts [format "standby_wrong_sign = %d" $wrong_sign]
puts [format "standby_model_difference_ps = %.3f" [expr {abs($worst) * 1e12}]]
puts [format "standby_run_ns = %.1f" [expr {$length * 1e9}]]
puts [format "standby_run_cpu_s = %.1f" [dict get $placed cpu_seconds]]
puts [format "standby_cpu_s = %.1f" $cpu]
