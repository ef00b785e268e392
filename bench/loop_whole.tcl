# The one-run form: the whole loop on transistors from the step until the model's settling time and 10 cycles, or
# for LOOP_RUN_NS in all. Sourced by bench/loop.tcl after its pre-runs and model fits.

# MAIN RUN
# The reference edge that the clear lets through comes phase_error before the compared divider edge.
set opened [expr {$compared - $phase_error}]
set source_edge [expr {$opened - $buffer_delay}]
set delay [expr {fmod($source_edge + 10 * $loop::period, $loop::period)}]
set clear [expr {$opened - 5e-9}]
set stop [expr {ceil(($opened + $settling + 10 * $loop::period) * 1e9) * 1e-9}]
# make loop-long sets a whole length of its own in place of the model's
if {[info exists env(LOOP_RUN_NS)]} {
    set stop [expr {$env(LOOP_RUN_NS) * 1e-9 - $loop::period / 2}]
    if {$stop < $opened + 10 * $loop::period} {
        error "a run of $env(LOOP_RUN_NS) ns ends before the step and its 10 cycles"
    }
}
set run_length [expr {$stop + $loop::period / 2}]
puts [format "reference buffer delay %.1f ps, compared divider edge %.3f ns, clear falls %.3f ns, run %.0f ns" \
    [expr {$buffer_delay * 1e12}] [expr {$compared * 1e9}] [expr {$clear * 1e9}] [expr {$run_length * 1e9}]]
set main [spice::run loop [loop::deck loop $codes $vf $delay $clear $run_length]]
set table [measure::read_table [file join $folder loop.txt]]
loop::check_start $table $vf
set ran [loop::deck_pins [file join $folder loop.sp] xpll 15 6]
if {$ran != [dict get $trim code]} {
    error "the run's pump pins hold code $ran, where the trim gives [dict get $trim code]"
}
set time [measure::column $table time]
set reference [loop::edges $table v(ref_clk) $vdd]
set divider [loop::edges $table v(div_clk) $vdd]

# LOCK FIGURES OVER THE LAST 10 REFERENCE CYCLES
set start [expr {$stop - 10 * $loop::period}]
set last [measure::window $divider $start $stop]
if {[llength $last] != 10} {
    error "[llength $last] divider edges in the last 10 reference cycles"
}
lassign [measure::phase_statistics [measure::phase_errors $reference $last]] wander static
# ten whole reference periods end on the last divider edge
set periods [lrange [measure::window $divider [expr {$start - $loop::period}] $stop] end-10 end]
if {[llength $periods] != 11} {
    error "[llength $periods] divider edges for the ten reference periods that end the run"
}
set f_error [measure::frequency_error $reference $periods]
set paired [measure::window $reference [expr {[lindex $periods 0] - $loop::period / 2}] \
    [expr {[lindex $periods end] + $loop::period / 2}]]
set input [expr {([llength $paired] - 1) / ([lindex $paired end] - [lindex $paired 0])}]
set current [measure::average $time [measure::column $table i(vsupply)] $start $stop]
set power [expr {-$current * $vdd}]
set vf_lock [measure::average $time [measure::column $table v(xpll.vf)] $start $stop]

# MODEL AGAINST TRANSISTORS
# The model starts from the transistors' own first phase error and from the frequency that phase 0 has in the main
# run between the bias settling and the clear. The preset's vf against the locked vf is no measure of that, because
# the ring keeps drifting slowly for microseconds and the loop follows it with vf. Time zero of the model is the
# reference edge that the clear let through.
set every [measure::window $divider [expr {$compared - $loop::period / 2}] $run_length]
set measured_errors [measure::phase_errors $reference $every]
set step [lindex $measured_errors 0]
set before_step [measure::steady_frequency [loop::edges $table v(phase0) $vdd] $oscillator::bias_settle $clear \
    $oscillator::spread]
set start_error [expr {$before_step / $target - 1}]
lassign [loop::model_trajectory $fits $step $start_error [expr {$run_length - $opened}] \
    [file join $folder model_transient.csv]] model_times model_errors
set model {}
foreach time $model_times error $model_errors {
    lappend model $time $error
}
set measured {}
foreach edge $every error $measured_errors {
    lappend measured [expr {$edge - $opened}] $error
}
lassign [measure::trajectory_difference $model $measured $loop::period] worst_time worst

# PHASE ERROR OF EVERY CYCLE FOR THE LOCK PLOT
loop::write_phase_errors [file join $folder lock_transient.csv] $every $measured_errors

puts "lock figures from the transistor run 'loop' (every cell on transistors, cells as above), model from model/transient.py"
puts [format "output %.6f MHz, reference %.6f MHz, vf in lock %.4f V" [expr {$n * $input * (1 + $f_error) / 1e6}] \
    [expr {$input / 1e6}] $vf_lock]
puts [format "model from %.1f ps and %+.1f ppm (phase 0 at %.4f MHz before the step); largest difference %+.2f ps at\
    %.0f ns after the step" [expr {$step * 1e12}] [expr {$start_error * 1e6}] [expr {$before_step / 1e6}] \
    [expr {$worst * 1e12}] [expr {$worst_time * 1e9}]]
puts [format "lock_wander_ps = %.3f" [expr {$wander * 1e12}]]
puts [format "f_error_ppm = %.3f" [expr {abs($f_error) * 1e6}]]
puts [format "f_error_signed_ppm = %.3f" [expr {$f_error * 1e6}]]
puts [format "power_mw = %.4f" [expr {$power * 1e3}]]
puts [format "static_phase_error_ps = %.3f" [expr {abs($static) * 1e12}]]
puts [format "static_phase_error_signed_ps = %.3f" [expr {$static * 1e12}]]
puts [format "step_error_pct = %.2f" [expr {100 * abs($worst / $step)}]]
puts [format "preset_offset_mv = %.2f" [expr {($vf - $vf_lock) * 1e3}]]
puts [format "kvco_lock_mhz_per_v = %.2f" [expr {$gain / 1e6}]]
puts [format "model_settling_ns = %.1f" [expr {$settling * 1e9}]]
puts [format "run_ns = %.1f" [expr {$run_length * 1e9}]]
puts [format "icp_code = %d" $ran]
puts [format "trim_code = %d" [dict get $trim code]]
puts [format "run_cpu_s = %.1f" [dict get $main cpu_seconds]]
puts [format "preset_cpu_s = %.1f" [expr {[dict get $preset cpu_seconds] + [dict get $first cpu_seconds]}]]
puts [format "model_cpu_s = %.1f" [dict get $fits cpu_seconds]]
puts [format "loop_cpu_s = %.1f" $spice::cpu_total]
