# Ankiro loop at one corner: preset for 800 MHz, a settling run with a behavioural ring and dividers from a 1 ns phase
# error, ten reference cycles on transistors in lock, model against the settling run.

source [file join [file dirname [info script]] lib loop.tcl]
source [file join [file dirname [info script]] lib model.tcl]

set corner [spice::corner]
set vdd [dict get $corner vdd]
set folder [dict get $corner folder]
# A development run may set its own N before sourcing this file
if {![info exists n]} {
    set n 16
}
set target [expr {$n / $loop::period}]
set phase_error 1e-9
# icp 17 (25 uA) is the code that the trim sets at tt for N = 16 with G = 83 on the 19 kOhm, 32 pF, 0.1 pF filter.
# The model below takes the gain that this run's preset measures.
set codes [dict create icp 17 nsel [expr {$n - 12}]]
puts "loop at [dict get $corner name]: [dict get $corner process], $vdd V, [dict get $corner temp] C, cells from $env(SIGNOFF_NETLIST)"

# PRESET
set preset [loop::preset $target]
dict set codes band [dict get $preset band]
set estimate [dict get $preset estimate]
set gain [dict get $preset gain]

# DIVIDER EDGES FROM RESET AND THE CORRECTED PRESET
# The step is made on the start run's compared divider edge, so phase 0 can be counted in the main run before it
set start [loop::start_run $preset $codes $target]
foreach name {table lead_in vf measured divider reference compared buffer_delay} {
    set $name [dict get $start $name]
}
set first [dict get $start run]
puts [format "preset band %d, window %.4f to %.4f V, parabola gives %.4f V (local gain %.1f MHz/V), where the loop's\
    start run counts %.4f MHz, so vf %.4f V" [dict get $codes band] {*}[dict get $preset window] $estimate \
    [expr {$gain / 1e6}] [expr {$measured / 1e6}] $vf]

# MODEL FITS AND RUN LENGTH
# The run lasts as long as the model needs to bring the same start within 5 ps of its static error, plus the 10
# cycles of the figures
set fits [loop::model_fits $codes $vf $gain $n]
lassign [loop::model_trajectory $fits $phase_error 0.0 6e-6 [file join $folder model_plan.csv]] - - settling model_static
if {$settling eq ""} {
    error "the model does not settle within 6 us"
}
puts [format "model: Kvco %.1f MHz/V, up %.2f uA, down %.2f uA, R %.2f kOhm, C1 %.2f pF, C2 %.3f pF on vf (%.3f pF\
    in the filter cell), pole %.1f MHz, reset pulse %.0f ps, ring lag %.2f ns (gain from vc %.1f MHz/V), divider delay\
    %.2f ns; a 1 ns step comes within 5 ps of its static error (%.2f ps) in %.0f ns" \
    [expr {[dict get $fits kvco] / 1e6}] [expr {[dict get $fits up] * 1e6}] [expr {[dict get $fits down] * 1e6}] \
    [expr {[dict get $fits r] / 1e3}] [expr {[dict get $fits c1] * 1e12}] [expr {[dict get $fits c2] * 1e12}] \
    [expr {[dict get $fits c2_cell] * 1e12}] [expr {[dict get $fits pole] / 1e6}] [expr {[dict get $fits reset] * 1e12}] \
    [expr {[dict get $fits lag] * 1e9}] [expr {[dict get $fits ring_gain] / 1e6}] [expr {[dict get $fits delay] * 1e9}] \
    [expr {$model_static * 1e12}] [expr {$settling * 1e9}]]

# ONE-RUN FORM
# make loop-long runs the whole loop on transistors in one run, for LOOP_RUN_NS
if {[info exists env(LOOP_RUN_NS)]} {
    source [file join [file dirname [info script]] loop_whole.tcl]
    exit 0
}

# BEHAVIOURAL RING AND DIVIDERS
# Frequency against vc from the start run's count and vc, with the preset's local gain through the attenuator
set counted [measure::window [loop::edges $table v(phase0) $vdd] $oscillator::bias_settle $lead_in]
set vc_start [measure::average [measure::column $table time] [measure::column $table v(xpll.xoscillator.vc)] \
    [lindex $counted 0] [lindex $counted end]]
set vc_gain [expr {$gain / [dict get $fits atten_gain]}]
set vc_load [loop::vc_load [dict get $codes band] $vc_start]
# The divided clock's edge moves the detector's balance point, by about 7 ps at tt between 110 and 141 ps edges, so the
# behavioural edge takes the 10 to 90 % time of the start run's divided clock. A tanh passes those levels 2.197 apart.
set divider_rise [measure::rise_time [measure::column $table time] [measure::column $table v(div_clk)] \
    [expr {0.1 * $vdd}] [expr {0.9 * $vdd}]]
set steep [expr {2.197 * $n / (2 * acos(-1) * $target * $divider_rise)}]
# The divider's delay is that of the start run's transistor divider, whose div_clk carries the detector, to within a
# ring period. The ring lag run's delay, with 10 fF alone on div_clk, picks the whole ring periods.
set ring_period [expr {1.0 / $measured}]
set divided_from [measure::clocked_delay $counted [measure::window $divider $oscillator::bias_settle $lead_in]]
set divider_delay [expr {$divided_from + round(([dict get $fits delay] - $divided_from) / $ring_period) * $ring_period}]
set oscillator [dict create vdd $vdd n $n f_lock $measured vc_lock $vc_start gain $vc_gain lag [dict get $fits lag] \
    delay $divider_delay load [dict get $vc_load c_vc_f] steep $steep]
puts [format "behavioural ring: %.4f MHz at vc %.4f V, %.1f MHz/V from vc (ring lag run %.1f MHz/V), lag %.2f ns,\
    divider delay %.3f ns (ring lag run %.3f ns), %.1f fF on vc, divided edge %.1f ps from 10 to 90 %%" \
    [expr {$measured / 1e6}] $vc_start [expr {$vc_gain / 1e6}] [expr {[dict get $fits ring_gain] / 1e6}] \
    [expr {[dict get $fits lag] * 1e9}] [expr {$divider_delay * 1e9}] [expr {[dict get $fits delay] * 1e9}] \
    [expr {[dict get $vc_load c_vc_f] * 1e15}] [expr {$divider_rise * 1e12}]]

# SETTLING RUN
# The compared divided edge falls where the start run's did, 1 ns after the reference edge that the clear lets through.
# The corrected vf gives N times the reference, so the divided phase starts at that rate.
set opened [expr {$compared - $phase_error}]
set source_edge [expr {$opened - $buffer_delay}]
set delay [expr {fmod($source_edge + 10 * $loop::period, $loop::period)}]
set clear [expr {$opened - 5e-9}]
set stop [expr {ceil(($opened + $settling + 10 * $loop::period) * 1e9) * 1e-9}]
set settling_length [expr {$stop + $loop::period / 2}]
set divided_rate [expr {$target / $n}]
set crossing [expr {$divided_rate * ($compared - $divider_delay)}]
set start_phase [expr {ceil($crossing) - $crossing}]
puts [format "settling run: compared divided edge %.3f ns, clear falls %.3f ns, run %.0f ns" [expr {$compared * 1e9}] \
    [expr {$clear * 1e9}] [expr {$settling_length * 1e9}]]
set settling_run [spice::run settling \
    [loop::settling_deck $codes $vf $oscillator $start_phase $delay $clear $settling_length]]
set table [measure::read_table [file join $folder settling.txt]]
loop::check_start $table $vf
set reference [loop::edges $table v(ref_clk) $vdd]
set divider [loop::edges $table v(div_clk) $vdd]
lassign [loop::lock_figures $reference $divider $stop $loop::period] settle_wander settle_static settle_f_error

# MODEL AGAINST THE SETTLING RUN
# The model starts from the run's own first phase error and from the divided clock's rate before the clear
set every [measure::window $divider [expr {$compared - $loop::period / 2}] $settling_length]
set measured_errors [measure::phase_errors $reference $every]
set step [lindex $measured_errors 0]
set before_step [measure::steady_frequency [measure::window $divider 5e-9 $clear] 5e-9 $clear $oscillator::spread]
set start_error [expr {$before_step * $n / $target - 1}]
lassign [loop::model_trajectory $fits $step $start_error [expr {$settling_length - $opened}] \
    [file join $folder model_transient.csv]] model_times model_errors
set model {}
foreach time $model_times error $model_errors {
    lappend model $time $error
}
set measured_trajectory {}
foreach edge $every error $measured_errors {
    lappend measured_trajectory [expr {$edge - $opened}] $error
}
lassign [measure::trajectory_difference $model $measured_trajectory $loop::period] worst_time worst

set stream [open [file join $folder lock_transient.csv] w]
puts $stream "time_ns,phase_error_ps"
foreach edge $every error $measured_errors {
    puts $stream [format "%.3f,%.2f" [expr {$edge * 1e9}] [expr {$error * 1e12}]]
}
close $stream

# LOCK RUN
# Every cell on transistors, started in lock from the corrected vf, with the first compared divided edge placed at the
# settling run's static error. The model's static error comes from the pump's steady currents alone and missed the
# transistors' by about 20 ps at tt, and the settling run's by 3 to 9 ps, so the correction is shown by runs of their
# own from the lock run's end.
set lock [loop::placed_run lock $compared $measured $target $settle_static $buffer_delay $vf \
    [list apply {{codes vf opened delay clear} {
        set length [expr {$opened + 10.5 * $loop::period}]
        return [list [loop::deck lock $codes $vf $delay $clear $length] $length]
    }} $codes $vf]]
foreach {name key} {table table lock_opened opened lock_compared compared lock_length length lock_cpu cpu_seconds} {
    set $name [dict get $lock $key]
}
set time [measure::column $table time]
set reference [loop::edges $table v(ref_clk) $vdd]
set divider [loop::edges $table v(div_clk) $vdd]
set ring [loop::edges $table v(phase0) $vdd]

# the first compared edge and the ten after it, one in each reference period, and the edge before the clear fell
set lock_edges [measure::window $divider [expr {$lock_opened - $loop::period / 2}] $lock_length]
if {[llength $lock_edges] != 11} {
    error "[llength $lock_edges] divided edges in the lock run's first compared period and the ten after it"
}
set lock_errors [measure::phase_errors $reference $lock_edges]
set idle [measure::window $divider [expr {$lock_opened - 1.5 * $loop::period}] [expr {$lock_opened - $loop::period / 2}]]
if {[llength $idle] != 1} {
    error "[llength $idle] divided edges in the lock run's last reference period before the clear fell"
}
set idle_error [measure::phase_errors $reference $idle]
lassign [measure::phase_statistics [lrange $lock_errors 1 end]] lock_wander lock_static
set lock_f_error [measure::frequency_error $reference $lock_edges]

# COUNT AND CORRECTION
set counts [measure::cycle_counts $ring $lock_edges $divider_delay]
foreach count $counts {
    if {$count != $n} {
        error "the lock run counts [join $counts {, }] ring periods in its ten divided periods, not $n in each"
    }
}
set lock_power [expr {-$vdd * [measure::average $time [measure::column $table i(vsupply)] [lindex $lock_edges 0] \
    [lindex $lock_edges end]]}]

# CORRECTION RUNS
# The lock run again, with the first compared edge placed the offset behind and then ahead of the mean of the lock
# run's last cycles, for three comparisons each. vf is read 1 ns before the reference edge that the clear lets
# through and 2 ns after the later edge of the first comparison, before R moves the pump's charge into C1. The two
# runs' difference is judged against the pump's current at the code and the capacitance on vf from the block runs.
lassign [measure::phase_statistics [lrange $lock_errors end-[expr {$loop::tail - 1}] end]] - lock_end
set corrections {}
set decks {}
foreach {side sign} {lagging 1 leading -1} {
    set opened_at($side) [expr {$lock_compared - $lock_end - $sign * $loop::offset}]
    set correction_delay [expr {fmod($opened_at($side) - $buffer_delay + 10 * $loop::period, $loop::period)}]
    set correction_clear [expr {$opened_at($side) - 5e-9}]
    set length_of($side) [expr {$opened_at($side) + 2.5 * $loop::period}]
    lappend decks $side [loop::deck $side $codes $vf $correction_delay $correction_clear $length_of($side)]
}
# the two runs side by side
set correction_cpu [spice::cpu_seconds [spice::run_all $decks]]
foreach side {lagging leading} {
    set correction_opened $opened_at($side)
    set correction_length $length_of($side)
    set table [measure::read_table [file join $folder $side.txt]]
    loop::check_start $table $vf
    set time [measure::column $table time]
    set reference [loop::edges $table v(ref_clk) $vdd]
    set divider [loop::edges $table v(div_clk) $vdd]
    set edges [measure::window $divider [expr {$correction_opened - $loop::period / 2}] $correction_length]
    if {[llength $edges] != 3 || abs([lindex $edges 0] - $lock_compared) > 100e-12} {
        error "the $side correction run's divided edges ([llength $edges] compared) are not where the lock run put them"
    }
    set errors [measure::phase_errors $reference $edges]
    set later [expr {[lindex $edges 0] - min(0.0, [lindex $errors 0])}]
    set vf_wave [measure::column $table v(xpll.vf)]
    dict set corrections $side errors $errors
    dict set corrections $side run [list [lindex $errors 0] [lindex $errors end] \
        [measure::interpolate $time $vf_wave [expr {$correction_opened - 1e-9}]] \
        [measure::interpolate $time $vf_wave [expr {$later + 2e-9}]]]
}
set pump_current [expr {([dict get $fits up] + [dict get $fits down]) / 2}]
lassign [measure::correction_pair [dict get $corrections lagging run] [dict get $corrections leading run] $lock_end \
    $pump_current [dict get $fits c2]] vf_difference vf_expected lagging_pull leading_pull

# FIGURES
set settling_cpu [dict get $settling_run cpu_seconds]
lassign [measure::pick_worst [list settling $settle_wander lock $lock_wander] max] wander_run wander
lassign [measure::pick_worst [list settling [expr {abs($settle_f_error)}] lock [expr {abs($lock_f_error)}]] max] \
    frequency_run frequency_error
puts "settling run 'settling': ring and dividers behavioural (spice/oscillator_model.spice), every other cell on\
    transistors; lock run 'lock': every cell on transistors; model from model/transient.py"
puts [format "settling run: model from %.1f ps and %+.1f ppm, largest difference %+.2f ps at %.0f ns after the step;\
    last 10 cycles %.2f ps wander, %+.2f ps static, %+.2f ppm" [expr {$step * 1e12}] [expr {$start_error * 1e6}] \
    [expr {$worst * 1e12}] [expr {$worst_time * 1e9}] [expr {$settle_wander * 1e12}] [expr {$settle_static * 1e12}] \
    [expr {$settle_f_error * 1e6}]]
puts [format "lock run: phase errors %s ps (%+.2f ps before the clear fell); counts %s" \
    [join [lmap error $lock_errors {format %+.2f [expr {$error * 1e12}]}] " "] [expr {$idle_error * 1e12}] \
    [join $counts " "]]
foreach side {lagging leading} {
    lassign [dict get $corrections $side run] - - before after
    puts [format "%s correction run: phase errors %s ps against the lock run's end at %+.2f ps; vf %+.4f mV 2 ns\
        after the first comparison" $side \
        [join [lmap error [dict get $corrections $side errors] {format %+.2f [expr {$error * 1e12}]}] " "] \
        [expr {$lock_end * 1e12}] [expr {($after - $before) * 1e3}]]
}
puts [format "correction runs: vf %.4f mV apart against %.4f mV from %.2f uA on %.3f pF over the first errors'\
    difference" [expr {$vf_difference * 1e3}] [expr {$vf_expected * 1e3}] [expr {$pump_current * 1e6}] \
    [expr {[dict get $fits c2] * 1e12}]]
puts "lock_wander_ps and f_error_ppm are the worse of the two runs: wander from the $wander_run run, frequency error\
    from the $frequency_run run"
puts [format "lock_wander_ps = %.3f" [expr {$wander * 1e12}]]
puts [format "f_error_ppm = %.3f" [expr {$frequency_error * 1e6}]]
puts [format "settle_wander_ps = %.3f" [expr {$settle_wander * 1e12}]]
puts [format "settle_f_error_ppm = %.3f" [expr {abs($settle_f_error) * 1e6}]]
puts [format "settle_f_error_signed_ppm = %.3f" [expr {$settle_f_error * 1e6}]]
puts [format "settle_static_phase_error_signed_ps = %.3f" [expr {$settle_static * 1e12}]]
puts [format "lock_run_wander_ps = %.3f" [expr {$lock_wander * 1e12}]]
puts [format "lock_run_f_error_ppm = %.3f" [expr {abs($lock_f_error) * 1e6}]]
puts [format "f_error_signed_ppm = %.3f" [expr {$lock_f_error * 1e6}]]
puts [format "power_mw = %.4f" [expr {$lock_power * 1e3}]]
puts [format "static_phase_error_ps = %.3f" [expr {abs($lock_static) * 1e12}]]
puts [format "static_phase_error_signed_ps = %.3f" [expr {$lock_static * 1e12}]]
puts [format "model_static_phase_error_ps = %.3f" [expr {$model_static * 1e12}]]
puts [format "lock_end_phase_error_signed_ps = %.3f" [expr {$lock_end * 1e12}]]
puts [format "correction_vf_difference_mv = %.5f" [expr {$vf_difference * 1e3}]]
puts [format "correction_vf_expected_mv = %.5f" [expr {$vf_expected * 1e3}]]
puts [format "lagging_pull_ps = %.3f" [expr {$lagging_pull * 1e12}]]
puts [format "leading_pull_ps = %.3f" [expr {$leading_pull * 1e12}]]
puts [format "step_error_pct = %.2f" [expr {100 * abs($worst / $step)}]]
puts [format "kvco_lock_mhz_per_v = %.2f" [expr {$gain / 1e6}]]
puts [format "model_settling_ns = %.1f" [expr {$settling * 1e9}]]
puts [format "settling_run_ns = %.1f" [expr {$settling_length * 1e9}]]
puts [format "lock_run_ns = %.1f" [expr {$lock_length * 1e9}]]
puts [format "settling_cpu_s = %.1f" $settling_cpu]
puts [format "lock_cpu_s = %.1f" $lock_cpu]
puts [format "correction_cpu_s = %.1f" $correction_cpu]
puts [format "loop_cpu_s = %.1f" [expr {$settling_cpu + $lock_cpu + $correction_cpu}]]
puts [format "search_cpu_s = %.1f" [dict get $preset search_cpu_seconds]]
puts [format "preset_cpu_s = %.1f" [expr {[dict get $preset cpu_seconds] + [dict get $first cpu_seconds]}]]
puts [format "model_cpu_s = %.1f" [expr {[dict get $fits cpu_seconds] + [dict get $vc_load cpu_seconds]}]]
