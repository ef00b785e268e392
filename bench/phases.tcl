# Adjacent phase spacing of the oscillator path at 800 MHz: ring with its bank, eight loaded buffers, prescaler.

source [file join [file dirname [info script]] lib oscillator.tcl]
source [file join [file dirname [info script]] lib phases.tcl]

# Rising edges of phase 0 and of the ring's own phase 0 (p0 less n0) in one band at each control voltage, each from
# its own run that starts the ring from standby at 1 ns and stops at `to`. Returns {edge_lists ring_edge_lists
# cpu_seconds}.
proc count_band {name band voltages to} {
    global search_step
    set corner [spice::corner]
    set vdd [dict get $corner vdd]
    set deck [spice::preamble "Ankiro frequency search"]
    append deck "\n[oscillator::circuit $vdd]\n.control\nset wr_singlescale\nset wr_vecnames\n"
    foreach bit {0 1 2 3} level [oscillator::band_levels $band $vdd] {
        append deck "alter vband$bit dc=$level\n"
    }
    set files {}
    foreach volts $voltages {
        set file [file join [dict get $corner folder] "$name.[format %.4f $volts].txt"]
        append deck "alter vcontrol dc=$volts\ntran $search_step $to 0 $search_step\n"
        append deck "wrdata $file v(phase0) v(xoscillator.p0) v(xoscillator.n0)\ndestroy all\n"
        lappend files $file
    }
    append deck "[spice::finish]\n.endc"
    set run [spice::run $name $deck]

    set edge_lists {}
    set ring_edge_lists {}
    foreach file $files {
        set table [measure::read_table $file]
        set time [measure::column $table time]
        lappend edge_lists [measure::crossings $time [measure::column $table v(phase0)] [expr {$vdd / 2}] rise]
        set difference [lmap p [measure::column $table v(xoscillator.p0)] n [measure::column $table v(xoscillator.n0)] \
            {expr {$p - $n}}]
        lappend ring_edge_lists [measure::crossings $time $difference 0 rise]
    }
    return [list $edge_lists $ring_edge_lists [dict get $run cpu_seconds]]
}

set corner [spice::corner]
set vdd [dict get $corner vdd]
set folder [dict get $corner folder]
set target 800e6
set period [expr {1.0 / $target}]
# 200 steps a cycle. At 12.5 ps seed 20's spacings moved by 0.120 ps from the first half of the count to the second,
# over the settling bound (phasebuf notes, "Step of the spacing run").
set step [expr {$period / 200}]
set search_step [expr {$period / 50}]
# The ring's replica bias settles with a time constant of about 6 ns after the ring starts at 1 ns, and the phase
# buffers come back from standby in 34 to 56 ns over the corners (45 ns at tt), so the count starts at 70 ns.
set start 70e-9
set cycles 8
set stop [expr {$start + ($cycles + 1.5) * $period}]
set drift_bound 0.1e-12         ;# spacing change from the first half of the count to the second, s
set frequency_bound 1e-3        ;# miss of 800 MHz in the spacing run
# The search runs count the ring's own phase 0 from 40 ns, where its replica bias has settled while the buffers still
# come back from standby, and stop there. With their 25 ps step they read 0.132 to 0.149 % (0.135 % in the mean) slow
# against the spacing run's count of the buffered phase 0 at 6.25 ps in the same sample, at the same vf, in twenty
# mismatch samples (phasebuf notes, "Search runs"), so they aim 0.135 % under 800 MHz.
set search_start 40e-9
set search_stop [expr {$search_start + ($cycles + 1.5) * $period}]
set search_offset 1.35e-3
set search_bound 5e-4
set search_runs 4
# The band counts run from 5 to 13 ns on the ring's own nodes, while the buffers still hold their outputs high, and
# read about 5 % fast: a settled count was 0.935 to 0.957 of them in twenty
# mismatch samples. The chip counts a settled ring over 32 reference cycles, so the band search compares 0.95 of each count
# with 800 MHz. The frequency search starts from there with a gain of 215 MHz/V, the middle of the 201 to 235 MHz/V
# that the extracted ring's samples give between their first two search runs (the twentieth, 2 mV apart, gave 269;
# phasebuf notes, "Search runs").
set settled_ratio 0.95
set gain_guess 215e6

set stream [open $env(SIGNOFF_HEADER) r]
set header [read $stream]
close $stream
set seed [expr {[info exists env(SIGNOFF_SEED)] ? $env(SIGNOFF_SEED) : ""}]
set mismatch [phases::mismatch $header $seed]
puts "phases at [dict get $corner name]: [dict get $corner process], $vdd V, [dict get $corner temp] C,\
    mismatch [expr {$mismatch ? "on" : "off"}], seed [expr {$seed eq "" ? "none" : $seed}],\
    cells from $env(SIGNOFF_NETLIST)"

# BAND AT THE WINDOW MIDDLE
# Binary over the four bits, then the band above, keeping the nearer, as the control logic does. The frequency rises
# with the band code.
set window [oscillator::window]
lassign $window floor ceiling
set middle [expr {($floor + $ceiling) / 2}]
set counted [dict create]
set cpu 0.0
proc band_frequency {band} {
    global counted middle cpu settled_ratio
    if {![dict exists $counted $band]} {
        lassign [count_band band$band $band [list $middle] 13e-9] - ring_edge_lists seconds
        set hertz [phases::count_frequency [measure::window [lindex $ring_edge_lists 0] 5e-9 13e-9]]
        dict set counted $band [expr {$settled_ratio * $hertz}]
        set cpu [expr {$cpu + $seconds}]
    }
    return [dict get $counted $band]
}
set band 0
foreach bit {3 2 1 0} {
    set trial [expr {$band | (1 << $bit)}]
    if {[band_frequency $trial] <= $target} {
        set band $trial
    }
}
set distances [list $band [expr {abs([band_frequency $band] - $target)}]]
if {$band < 15} {
    lappend distances [expr {$band + 1}] [expr {abs([band_frequency [expr {$band + 1}]] - $target)}]
}
set band [lindex [measure::pick_worst $distances min] 0]
set estimates {}
foreach trial [lsort -integer [dict keys $counted]] {
    lappend estimates [format "%d at %.1f MHz" $trial [expr {[dict get $counted $trial] / 1e6}]]
}
puts [format "bands at %.4f V, settled estimates: %s; band %d kept" $middle [join $estimates ", "] $band]

# CONTROL VOLTAGE
# Secant steps over settled counts with the coarse step. The slope of the last two runs also corrects the spacing run.
proc search_slope {points} {
    global gain_guess
    if {[llength $points] < 4} {
        return [expr {1.0 / $gain_guess}]
    }
    lassign [lrange $points end-3 end] vf0 f0 vf1 f1
    if {$f1 == $f0} {
        error "two search runs count the same frequency at [format %.5f $vf0] and [format %.5f $vf1] V"
    }
    return [expr {($vf1 - $vf0) / ($f1 - $f0)}]
}
set aim [expr {$target * (1 - $search_offset)}]
set points {}
set vf [expr {$middle + ($aim - [band_frequency $band]) / $gain_guess}]
set vf [expr {min(max($vf, $floor), $ceiling)}]
for {set attempt 1} {1} {incr attempt} {
    lassign [count_band search$attempt $band [list $vf] $search_stop] - ring_edge_lists seconds
    set cpu [expr {$cpu + $seconds}]
    set hertz [phases::count_frequency [phases::count_edges $ring_edge_lists $search_start $cycles]]
    lappend points $vf $hertz
    puts [format "search %d: vf %.5f V, %.4f MHz" $attempt $vf [expr {$hertz / 1e6}]]
    if {abs($hertz / $aim - 1) <= $search_bound} {
        break
    }
    if {$attempt >= $search_runs} {
        error "the search is not within [expr {100 * $search_bound}] % of its aim after $search_runs runs"
    }
    set vf [expr {$vf - [search_slope $points] * ($hertz - $aim)}]
    if {$vf < $floor || $vf > $ceiling} {
        error [format "vf for 800 MHz in band %d leaves the window (%.4f V)" $band $vf]
    }
}
set slope [search_slope $points]

# SPACING RUN
# The run counts its own frequency. A miss beyond the bound takes one corrected run along the search's last slope,
# and that run must meet the bound.
set probes {}
for {set phase 0} {$phase < 8} {incr phase} {
    lappend probes v(phase$phase)
}
foreach node {p0 p1 p2 p3 n0 n1 n2 n3} {
    lappend probes v(xoscillator.$node)
}
for {set attempt 1} {1} {incr attempt} {
    set name "phases$attempt"
    set file [file join $folder $name.txt]
    set deck [spice::preamble "Ankiro phase spacing"]
    append deck "\n[oscillator::circuit $vdd]\n.save [join $probes]\n.control\nset wr_singlescale\nset wr_vecnames\n"
    foreach bit {0 1 2 3} level [oscillator::band_levels $band $vdd] {
        append deck "alter vband$bit dc=$level\n"
    }
    append deck "alter vcontrol dc=$vf\n"
    append deck "tran $step $stop 0 $step\n"
    append deck "wrdata $file [join $probes]\n"
    append deck "[spice::finish]\n.endc"
    set run [spice::run $name $deck]
    set cpu [expr {$cpu + [dict get $run cpu_seconds]}]

    set table [measure::read_table $file]
    set time [measure::column $table time]
    set outputs {}
    for {set phase 0} {$phase < 8} {incr phase} {
        lappend outputs [measure::crossings $time [measure::column $table v(phase$phase)] [expr {$vdd / 2}] rise]
    }
    set anchors [phases::count_edges $outputs $start $cycles]
    set first [lindex $anchors 0]
    set last [lindex $anchors end]
    set frequency [phases::count_frequency $anchors]
    set miss [phases::frequency_miss $frequency $target]
    puts [format "spacing run %d: vf %.5f V, %.4f MHz (%+.3f %%)" $attempt $vf [expr {$frequency / 1e6}] \
        [expr {100 * $miss}]]
    if {abs($miss) <= $frequency_bound || $attempt >= 2} {
        break
    }
    set vf [expr {$vf - $slope * ($frequency - $target)}]
}
phases::require_frequency $frequency $target $frequency_bound

# SPACING
# Buffered phases are taken at half the supply. The ring's own phases are the crossings of its differential pairs,
# rising for phases 0 to 3 and falling for phases 4 to 7.
lassign [phases::settled_spacings $outputs $start $cycles $drift_bound] spacings drift
set rising {}
set falling {}
foreach stage {0 1 2 3} {
    set difference {}
    foreach p [measure::column $table v(xoscillator.p$stage)] n [measure::column $table v(xoscillator.n$stage)] {
        lappend difference [expr {$p - $n}]
    }
    lappend rising [measure::crossings $time $difference 0 rise]
    lappend falling [measure::crossings $time $difference 0 fall]
}
set ring_spacings [measure::phase_spacings [concat $rising $falling] $first $last]
set nominal [expr {$period / 8}]
lassign [measure::spacing_error $spacings $nominal] worst deviation
set ring_deviation [lindex [measure::spacing_error $ring_spacings $nominal] 1]

puts [format "%d cycles counted from %.3f ns, spacings settled within %.3f ps, largest deviation at spacing %d\
    (phase %d to %d)" $cycles [expr {$first * 1e9}] [expr {$drift * 1e12}] $worst $worst [expr {($worst + 1) % 8}]]
set index 0
foreach spacing $spacings ring_spacing $ring_spacings {
    puts [format "spacing%d_ps = %.3f" $index [expr {$spacing * 1e12}]]
    puts [format "ring_spacing%d_ps = %.3f" $index [expr {$ring_spacing * 1e12}]]
    incr index
}
puts [format "frequency_mhz = %.4f" [expr {$frequency / 1e6}]]
puts [format "frequency_miss_pct = %.4f" [expr {100 * $miss}]]
puts [format "band_800 = %d" $band]
puts [format "vf_800_v = %.5f" $vf]
puts [format "settle_drift_ps = %.3f" [expr {$drift * 1e12}]]
puts [format "ring_spacing_error_ps = %.3f" [expr {abs($ring_deviation) * 1e12}]]
puts [format "spacing_error_ps = %.3f" [expr {abs($deviation) * 1e12}]]
puts [format "phases_cpu_s = %.1f" $cpu]
