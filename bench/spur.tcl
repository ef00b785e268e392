# Ankiro reference spur at 800 MHz at one corner: the pump, filter and attenuator in lock, driven by the reference
# through its buffer and a divided edge at the offset that holds vf steady, and the ripple on vc.

source [file join [file dirname [info script]] lib loop.tcl]
source [file join [file dirname [info script]] lib model.tcl]

set corner [spice::corner]
set vdd [dict get $corner vdd]
set folder [dict get $corner folder]
set reference 50e6
set period [expr {1.0 / $reference}]
set n 16
set target [expr {$n * $reference}]
# icp 17 (25 uA) is the code that the trim sets at tt for N = 16, the loop bench's code
set icp 17
puts "spur at [dict get $corner name]: [dict get $corner process], $vdd V, [dict get $corner temp] C,\
    header $env(SIGNOFF_HEADER), cells from $env(SIGNOFF_NETLIST)"

# Static phase error of the loop bench's lock run on the extracted ring (loop notes, "Extracted ring"), for the log only
set loop_static {tt +25.6 ss +35.7 ff +6.9}

# Reference periods before the clear falls, settled cycles after it, then the whole periods that the figures come
# from. At ff the first runs with the clear falling after one period and three cycles settled still had vf's step
# a cycle falling by a third a cycle through the counted periods, while the reference buffer's AC coupling moved its
# edge by 3 to 1 ps a cycle, so the drift at the balance was not a straight line in the phase error.
set lead 4
set settle 5
set counted 4
# balance search
set tolerance 2e-12
set largest_step 200e-12
set most_runs 8
set step 20e-12
set probes {v(ref_clk) v(div_clk) v(xpll.vf) v(xpll.vc)}

# PRESET AND GAIN FROM VC
# Band and vf for 800 MHz, and the local gain from vf, on the ring that the netlist holds. The gain from vc is that
# gain over the attenuator's small-signal gain at the same vf. A development run may set its own preset before
# sourcing this file.
if {![info exists preset]} {
    set preset [loop::preset $target]
}
set band [dict get $preset band]
set vf [dict get $preset estimate]
set vf_gain [dict get $preset gain]
set atten [model::attenuator $vf]
set vc_gain [expr {$vf_gain / [dict get $atten atten_gain]}]
puts [format "preset band %d, window %.4f to %.4f V, vf %.4f V for %.1f MHz, %.1f MHz/V from vf, attenuator gain %.4f\
    and pole %.1f MHz, so %.1f MHz/V from vc" $band {*}[dict get $preset window] $vf [expr {$target / 1e6}] \
    [expr {$vf_gain / 1e6}] [dict get $atten atten_gain] [expr {[dict get $atten pole_hz] / 1e6}] \
    [expr {$vc_gain / 1e6}]]

# LOAD ON VC
# vc at the lock point, and the ring's input capacitance there in the preset's band
set deck [spice::preamble "Ankiro attenuator output"]
append deck "\n" [join [list \
    "vsupply vdd 0 {vdd}" \
    [oscillator::bias {cp amp ring buf cal}] \
    "vcontrol vf 0 dc $vf" \
    "xatten vdd 0 vf vc i_atten atten" \
    ".control" "op" "let vc_lock = v(vc)" "print vc_lock" [spice::finish] ".endc"] "\n"]
set output [model::values vc $deck {vc_lock}]
set vc_load [loop::vc_load $band [dict get $output vc_lock]]
set ring_load [dict get $vc_load c_vc_f]

# PARTS OF THE BALANCE
# The pump at the code, the detector's reset pulse and the standby leakage on vf, all at the lock point
set pump [model::pump $vf]
set up [dict get $pump up_0]
set down [dict get $pump dn_0]
for {set bit 0} {$bit < $model::bits} {incr bit} {
    if {($icp >> $bit) & 1} {
        set weight [expr {1 << $bit}]
        set up [expr {$up + [dict get $pump up_$weight] - [dict get $pump up_0]}]
        set down [expr {$down + [dict get $pump dn_$weight] - [dict get $pump dn_0]}]
    }
}
set pulse [model::reset_pulse $vf]
set width [expr {([dict get $pulse up_width] + [dict get $pulse dn_width]) / 2}]
set leakage [model::leakage $vf]
set current [expr {($up + $down) / 2}]
set mismatch_charge [expr {($up - $down) * $width}]
set leakage_charge [expr {-[dict get $leakage leakage_a] * $period}]
puts [format "pump at icp %d: up %.3f uA, down %.3f uA; reset pulse %.1f ps; up less down over the pulse %+.3f fC\
    a cycle (balanced by %+.2f ps); standby leakage out of vf %.4f nA (%+.4f ps)" $icp [expr {$up * 1e6}] \
    [expr {$down * 1e6}] [expr {$width * 1e12}] [expr {$mismatch_charge * 1e15}] \
    [expr {-$mismatch_charge / $current * 1e12}] [expr {[dict get $leakage leakage_a] * 1e9}] \
    [expr {-$leakage_charge / $current * 1e12}]]

# DIVIDED EDGE
# The swallow counter at N = 16, clocked at 200 MHz, drives a detector's div input as in the loop. Its output edge
# sets the divided source's ramp.
set lines [list \
    "vsupply vdd 0 {vdd}" \
    "vclock clock_source 0 pulse(0 {vdd} 2n 100p 100p 2.4n 5n)" \
    "rclock clock_source meas_clk 50" \
    "vreset reset_source 0 pwl(0 0 4n 0 4.1n {vdd})" \
    "rreset reset_source div_rstn 50" \
    "xswallow vdd 0 meas_clk 0 0 vdd div_rstn mc div_clk swallow" \
    "xpfd vdd 0 0 div_clk vdd up upb dn dnb pfd" \
    "cdiv_clk div_clk 0 10f" \
    ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
    "tran 10p 60n 0 10p" \
    "wrdata [file join $folder divider.txt] v(div_clk)" \
    [spice::finish] ".endc"]
set divider_run [spice::run divider "[spice::preamble {Ankiro divided edge}]\n[join $lines \n]"]
set table [measure::read_table [file join $folder divider.txt]]
set times [measure::column $table time]
set wave [measure::column $table v(div_clk)]
set edges [measure::window [measure::crossings $times $wave [expr {$vdd / 2}] rise] 10e-9 60e-9]
if {[llength $edges] < 2} {
    error "the swallow counter gave [llength $edges] divided edges from 10 to 60 ns, not one each 20 ns"
}
set divider_rise [measure::rise_time $times $wave [expr {0.1 * $vdd}] [expr {0.9 * $vdd}]]
# a linear ramp passes from 10 to 90 % in 0.8 of its length
set ramp [expr {$divider_rise / 0.8}]

# DECK
# Every cell that sits on vf or vc in lock, on transistors, with the ring's input as the capacitance that it puts on
# vc. The extracted ring itself, held in standby, nearly doubled the CPU time of a run, and the load run shows that
# vc sees a plain capacitance at 20 and 100 MHz.
proc spur_deck {title band vf reference_delay divider_delay clear stop} {
    global icp step probes period ramp ring_load
    set vdd [dict get [spice::corner] vdd]
    set pins [concat [loop::bits $icp 6 $vdd] [loop::bits $band 4 $vdd]]
    set high [expr {$period / 2 - $ramp}]
    set deck [spice::preamble "Ankiro reference spur"]
    append deck "\n" [join [list \
        $oscillator::shunt \
        ".subckt ankiro_spur vdd vss ref_in div_clk clr icp0 icp1 icp2 icp3 icp4 icp5 band0 band1 band2 band3 ref_clk" \
        {*}[loop::front_cells] \
        "cring vc vss $ring_load" \
        ".ends ankiro_spur" \
        "vsupply vdd 0 {vdd}" \
        [loop::sources $reference_delay $clear $vdd] \
        "vdivider divider_source 0 pulse(0 {vdd} $divider_delay $ramp $ramp $high $period)" \
        "rdivider divider_source div_clk 50" \
        "xpll vdd 0 ref_in div_clk clr [join $pins] ref_clk ankiro_spur" \
        "* clock pins of the control logic" \
        "cref_clk ref_clk 0 10f" "cdiv_clk div_clk 0 10f" \
        ".ic v(xpll.vf)=$vf" \
        ".save [join $probes]" \
        ".control" \
        "set num_threads=1" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "tran $step $stop 0 $step" \
        "wrdata [file join [dict get [spice::corner] folder] $title.txt] [join $probes]" \
        [spice::finish] \
        ".endc"] "\n"]
    return $deck
}

# One run with the divided edge placed `offset` behind the reference buffer's output, taking the buffer's delay as
# given. Returns the measured phase error over the counted periods, vf's drift a cycle there and the ripple on vc.
proc spur_run {title offset buffer_delay} {
    global band vf period settle counted probes
    set vdd [dict get [spice::corner] vdd]
    set reference_delay 1e-9
    # the clear falls 5 ns ahead of the first divided edge after the opening reference periods
    set compared [expr {$reference_delay + $buffer_delay + $offset + $::lead * $period}]
    set clear [expr {$compared - 5e-9}]
    set divider_delay [expr {$compared - $::lead * $period - $::ramp / 2}]
    if {$divider_delay <= 0} {
        error [format "an offset of %+.1f ps puts the divided source's first edge before time zero" [expr {$offset * 1e12}]]
    }
    set start [expr {$reference_delay + $buffer_delay + ($::lead + $settle) * $period - $period / 4}]
    set stop [expr {$start + $counted * $period}]
    set run [spice::run $title [spur_deck $title $band $vf $reference_delay $divider_delay $clear \
        [expr {$stop + 1e-9}]]]
    set table [measure::read_table [file join [dict get [spice::corner] folder] $title.txt]]
    loop::check_start $table $vf
    set time [measure::column $table time]
    set references [loop::edges $table v(ref_clk) $vdd]
    set dividers [loop::edges $table v(div_clk) $vdd]

    # the reference buffer's delay at the last reference edge, for the next run
    set last [lindex [measure::window $references $start $stop] end]
    if {$last eq ""} {
        error "run $title has no reference edge in its counted periods"
    }
    set measured_delay [expr {$last - $reference_delay - round(($last - $reference_delay) / $period) * $period}]
    set counted_edges [measure::window $dividers $start $stop]
    if {[llength $counted_edges] != $counted} {
        error "run $title has [llength $counted_edges] divided edges in its $counted counted periods"
    }
    lassign [measure::phase_statistics [measure::phase_errors $references $counted_edges]] wander error

    set vf_fit [measure::fourier_fit $time [measure::column $table v(xpll.vf)] [expr {1.0 / $period}] $start $stop \
        {1 2 3}]
    set vc_fit [measure::fourier_fit $time [measure::column $table v(xpll.vc)] [expr {1.0 / $period}] $start $stop \
        {1 2 3}]
    set divider_rise [measure::rise_time $time [measure::column $table v(div_clk)] [expr {0.1 * $vdd}] \
        [expr {0.9 * $vdd}]]
    return [dict create error $error wander $wander drift [expr {[dict get $vf_fit slope] * $period}] \
        ripple [dict get $vc_fit amplitudes] vf_ripple [dict get $vf_fit amplitudes] \
        buffer_delay $measured_delay divider_rise $divider_rise cpu_seconds [dict get $run cpu_seconds]]
}

# STATIC PHASE ERROR
# vf's drift a cycle against the measured phase error, searched for its zero by measure::balance_step. The expected
# slope is the pump's current on the filter's capacitance.
set filter [model::filter]
set expected [expr {$current / [dict get $filter ctotal_f]}]
# The divided source is placed against a guess of the buffer's delay, and each run after the first is placed by the
# last run's difference between its measured error and its placement.
set buffer_delay 0.3e-9
set placed 0.0
set runs {}
set points {}
set search_cpu 0.0
set decision {}
for {set index 1} {$index <= $most_runs} {incr index} {
    set result [spur_run balance_$index $placed $buffer_delay]
    set search_cpu [expr {$search_cpu + [dict get $result cpu_seconds]}]
    lappend runs $result
    lappend points [dict get $result error] [dict get $result drift]
    puts [format "balance run %d: phase error %+.3f ps (wander %.3f ps), vf drift %+.4f uV a cycle, 50 MHz on vc %.4f mV,\
        reference buffer %.1f ps" $index [expr {[dict get $result error] * 1e12}] \
        [expr {[dict get $result wander] * 1e12}] [expr {[dict get $result drift] * 1e6}] \
        [expr {[lindex [dict get $result ripple] 0] * 1e3}] [expr {[dict get $result buffer_delay] * 1e12}]]
    set decision [measure::balance_step $points $expected $tolerance $largest_step]
    if {[lindex $decision 0] eq "root"} {
        break
    }
    set placed [expr {[lindex $decision 1] - ([dict get $result error] - $placed)}]
}
if {[lindex $decision 0] ne "root"} {
    error "the balance of vf was not found within $most_runs runs"
}
# The figures come from the run nearer the balance, of the two either side of it
lassign $decision - static low high
set found [lindex $runs $low]
if {abs([dict get [lindex $runs $high] drift]) < abs([dict get $found drift])} {
    set found [lindex $runs $high]
}

# SPUR
set ripple [dict get $found ripple]
set spurs {}
foreach harmonic {1 2 3} amplitude $ripple {
    lappend spurs [expr {20 * log10($vc_gain * $amplitude / (2 * $harmonic * $reference))}]
}
set cpu [expr {[dict get $preset cpu_seconds] + [dict get $atten cpu_seconds] + [dict get $pump cpu_seconds] + \
    [dict get $pulse cpu_seconds] + [dict get $leakage cpu_seconds] + [dict get $divider_run cpu_seconds] + \
    [dict get $output cpu_seconds] + [dict get $vc_load cpu_seconds] + [dict get $filter cpu_seconds] + $search_cpu}]
puts [format "static phase error %+.3f ps after %d runs (loop bench's lock run on the extracted ring %s ps, for\
    reference only); figures from the run at %+.3f ps; %.4f uV a cycle for each ps expected on %.2f pF" \
    [expr {$static * 1e12}] [llength $runs] [dict get $loop_static [dict get $corner name]] \
    [expr {[dict get $found error] * 1e12}] [expr {$expected * 1e-6}] [expr {[dict get $filter ctotal_f] * 1e12}]]
puts [format "vc %.4f V at the lock point, ring input %.2f fF on it" [dict get $output vc_lock] [expr {$ring_load * 1e15}]]
puts [format "divided edge %.1f ps from 10 to 90 %% at the swallow counter, %.1f ps at the detector" \
    [expr {$divider_rise * 1e12}] [expr {[dict get $found divider_rise] * 1e12}]]
puts [format "ripple on vf %s mV, on vc %s mV at 50, 100 and 150 MHz" \
    [join [lmap value [dict get $found vf_ripple] {format %.4f [expr {$value * 1e3}]}] ", "] \
    [join [lmap value $ripple {format %.4f [expr {$value * 1e3}]}] ", "]]
puts [format "spur_dbc = %.2f" [lindex $spurs 0]]
puts [format "spur_100_dbc = %.2f" [lindex $spurs 1]]
puts [format "spur_150_dbc = %.2f" [lindex $spurs 2]]
puts [format "static_phase_error_signed_ps = %.3f" [expr {$static * 1e12}]]
puts [format "vf_drift_uv_per_cycle = %.4f" [expr {[dict get $found drift] * 1e6}]]
puts [format "ripple_vc_mv = %.5f" [expr {[lindex $ripple 0] * 1e3}]]
puts [format "kvc_mhz_per_v = %.2f" [expr {$vc_gain / 1e6}]]
puts [format "kvco_vf_mhz_per_v = %.2f" [expr {$vf_gain / 1e6}]]
puts [format "atten_gain = %.4f" [dict get $atten atten_gain]]
puts [format "lock_vf_v = %.4f" $vf]
puts [format "pump_up_ua = %.3f" [expr {$up * 1e6}]]
puts [format "pump_down_ua = %.3f" [expr {$down * 1e6}]]
puts [format "reset_pulse_ps = %.1f" [expr {$width * 1e12}]]
puts [format "mismatch_charge_fc = %.4f" [expr {$mismatch_charge * 1e15}]]
puts [format "leakage_na = %.5f" [expr {[dict get $leakage leakage_a] * 1e9}]]
puts [format "balance_runs = %d" [llength $runs]]
puts [format "preset_cpu_s = %.1f" [dict get $preset cpu_seconds]]
puts [format "balance_cpu_s = %.1f" $search_cpu]
puts [format "spur_cpu_s = %.1f" $cpu]
