# Whole loop on transistors at one corner: preset for 800 MHz, 1 ns phase error, lock figures.

source [file join [file dirname [info script]] lib loop.tcl]

set corner [spice::corner]
set vdd [dict get $corner vdd]
set folder [dict get $corner folder]
# A development run may set its own N before sourcing this file
if {![info exists n]} {
    set n 16
}
set target [expr {$n / $loop::period}]
set run_length 3e-6
set phase_error 1e-9
# icp 26 (34 uA) is the nominal code that model/size_loop.py gives for the 221 MHz/V the tuning bench measures at tt
set codes [dict create icp 26 nsel [expr {$n - 12}]]
puts "loop at [dict get $corner name]: [dict get $corner process], $vdd V, [dict get $corner temp] C, cells from $env(SIGNOFF_NETLIST)"

# PRESET
set preset [loop::preset $target]
dict set codes band [dict get $preset band]
set vf [dict get $preset vf]
puts [format "preset band %d, vf %.4f V, window %.4f to %.4f V" [dict get $codes band] $vf {*}[dict get $preset window]]

# DIVIDER EDGES FROM RESET
# The clear stays high, so the pump is idle and the divider's first edges are those of the main run.
set first [spice::run start [loop::deck start $codes $vf 0 1 60e-9]]
set table [measure::read_table [file join $folder start.txt]]
set divider [loop::edges $table v(div_clk) $vdd]
set reference [loop::edges $table v(ref_clk) $vdd]
if {[llength $divider] < 2 || [llength $reference] < 2} {
    error "the start run gave [llength $divider] divider and [llength $reference] reference edges in 60 ns"
}
set buffer_delay [expr {fmod([lindex $reference 1], $loop::period)}]
set compared [lindex $divider 1]

# MAIN RUN
# The reference edge that the clear lets through comes phase_error before the second divider edge.
set source_edge [expr {$compared - $phase_error - $buffer_delay}]
set delay [expr {fmod($source_edge + 10 * $loop::period, $loop::period)}]
set clear [expr {$compared - $phase_error - 5e-9}]
puts [format "reference buffer delay %.1f ps, compared divider edge %.3f ns, clear falls %.3f ns" \
    [expr {$buffer_delay * 1e12}] [expr {$compared * 1e9}] [expr {$clear * 1e9}]]
set main [spice::run loop [loop::deck loop $codes $vf $delay $clear $run_length]]
set table [measure::read_table [file join $folder loop.txt]]
set time [measure::column $table time]

# LOCK FIGURES OVER THE LAST 10 REFERENCE CYCLES
set stop [expr {$run_length - $loop::period / 2}]
set start [expr {$stop - 10 * $loop::period}]
set reference [loop::edges $table v(ref_clk) $vdd]
set divider [measure::window [loop::edges $table v(div_clk) $vdd] $start $stop]
if {[llength $divider] != 10} {
    error "[llength $divider] divider edges in the last 10 reference cycles"
}
set errors [measure::phase_errors $reference $divider]
set wander [expr {[tcl::mathfunc::max {*}$errors] - [tcl::mathfunc::min {*}$errors]}]
set static [expr {[tcl::mathop::+ {*}$errors] / [llength $errors]}]
set output [measure::frequency $time [measure::column $table v(phase0)] [expr {$vdd / 2}] $start $stop]
set input [measure::frequency $time [measure::column $table v(ref_clk)] [expr {$vdd / 2}] $start $stop]
set f_error [expr {1e6 * abs($output / ($n * $input) - 1)}]
set current [measure::average $time [measure::column $table i(vsupply)] $start $stop]
set power [expr {-$current * $vdd}]

# PHASE ERROR OF EVERY CYCLE FOR THE LOCK PLOT
set stream [open [file join $folder lock_transient.csv] w]
puts $stream "time_ns,phase_error_ps"
set every [measure::window [loop::edges $table v(div_clk) $vdd] [expr {$compared - 1e-9}] $run_length]
foreach edge $every error [measure::phase_errors $reference $every] {
    puts $stream [format "%.3f,%.2f" [expr {$edge * 1e9}] [expr {$error * 1e12}]]
}
close $stream

puts [format "output %.6f MHz, reference %.6f MHz" [expr {$output / 1e6}] [expr {$input / 1e6}]]
puts [format "lock_wander_ps = %.3f" [expr {$wander * 1e12}]]
puts [format "f_error_ppm = %.3f" $f_error]
puts [format "power_mw = %.4f" [expr {$power * 1e3}]]
puts [format "static_phase_error_ps = %.3f" [expr {abs($static) * 1e12}]]
puts [format "loop_cpu_s = %.1f" [dict get $main cpu_seconds]]
puts [format "preset_cpu_s = %.1f" [expr {[dict get $preset cpu_seconds] + [dict get $first cpu_seconds]}]]
