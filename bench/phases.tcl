# Adjacent phase spacing of the oscillator path at 800 MHz: ring with its bank, eight loaded buffers, prescaler.

source [file join [file dirname [info script]] lib oscillator.tcl]

# Frequency of phase 0 for each band and control voltage, each from its own short run that starts the ring from
# standby. The counts read a few percent fast because the ring's bias has not settled, which is enough for a start
# point. oscillator::sweep is not used because its clean-count check stops the bench in some mismatch samples, where
# the ring comes back from band 15 to band 0 at the end of its run.
proc count_bands {name bands voltages} {
    set settle 35e-9
    set span 15e-9
    set step 20e-12
    set corner [spice::corner]
    set vdd [dict get $corner vdd]
    set deck [spice::preamble "Ankiro band search"]
    append deck "\n[oscillator::circuit $vdd]\n.control\nset wr_singlescale\nset wr_vecnames\n"
    set files {}
    foreach band $bands {
        foreach bit {0 1 2 3} level [oscillator::band_levels $band $vdd] {
            append deck "alter vband$bit dc=$level\n"
        }
        foreach volts $voltages {
            set file [file join [dict get $corner folder] "$name.b$band.[format %.4f $volts].txt"]
            append deck "alter vcontrol dc=$volts\ntran $step [expr {$settle + $span}] 0 $step\n"
            append deck "wrdata $file v(phase0)\ndestroy all\n"
            lappend files $band $volts $file
        }
    }
    append deck "[spice::finish]\n.endc"
    set run [spice::run $name $deck]

    set curves [dict create]
    foreach {band volts file} $files {
        set table [measure::read_table $file]
        set hertz [measure::frequency [measure::column $table time] [measure::column $table v(phase0)] \
            [expr {$vdd / 2}] $settle [expr {$settle + $span}]]
        dict lappend curves $band $volts $hertz
    }
    return [dict create curves $curves cpu_seconds [dict get $run cpu_seconds]]
}

set corner [spice::corner]
set vdd [dict get $corner vdd]
set folder [dict get $corner folder]
set target 800e6
set period [expr {1.0 / $target}]
set step [expr {$period / 200}]
set start 90e-9                 ;# the ring and its buffers are enabled at 1 ns
set cycles 24
set stop [expr {$start + ($cycles + 0.5) * $period}]
set attempts 4

set stream [open $env(SIGNOFF_HEADER) r]
set header [read $stream]
close $stream
set mismatch [regexp -line {^\.param\s+MC_MM_SWITCH\s*=\s*1\s*$} $header]
set seed [expr {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne "" ? $env(SIGNOFF_SEED) : "none"}]
puts "phases at [dict get $corner name]: [dict get $corner process], $vdd V, [dict get $corner temp] C,\
    mismatch [expr {$mismatch ? "on" : "off"}], seed $seed, cells from $env(SIGNOFF_NETLIST)"

# BAND AND CONTROL FOR 800 MHZ
set window [oscillator::window]
lassign $window floor ceiling
# Binary over the four bits at the window middle, then the band above, keeping the nearer, as the control logic
# does. The frequency rises with the band code.
set middle [expr {($floor + $ceiling) / 2}]
set counted [dict create]
set cpu 0.0
proc count_band {band} {
    global counted middle cpu
    if {![dict exists $counted $band]} {
        set search [count_bands search$band [list $band] [list $middle]]
        dict set counted $band [lindex [dict get [dict get $search curves] $band] 1]
        set cpu [expr {$cpu + [dict get $search cpu_seconds]}]
    }
    return [dict get $counted $band]
}
set band 0
foreach bit {3 2 1 0} {
    set trial [expr {$band | (1 << $bit)}]
    if {[count_band $trial] <= $target} {
        set band $trial
    }
}
set distances [list $band [expr {abs([count_band $band] - $target)}]]
if {$band < 15} {
    lappend distances [expr {$band + 1}] [expr {abs([count_band [expr {$band + 1}]] - $target)}]
}
set band [lindex [measure::pick_worst $distances min] 0]
set fine [count_bands fine [list $band] [oscillator::points $window 5]]
set curve [dict get [dict get $fine curves] $band]
set vf [oscillator::control_for $curve $target]
foreach {volts0 hertz0} [lrange $curve 0 end-2] {volts1 hertz1} [lrange $curve 2 end] {
    if {$target >= $hertz0 && $target <= $hertz1} {
        set slope [expr {($volts1 - $volts0) / ($hertz1 - $hertz0)}]
    }
}
set cpu [expr {$cpu + [dict get $fine cpu_seconds]}]
puts [format "bands counted at %.4f V: %s" $middle [lsort -integer [dict keys $counted]]]
puts [format "band %d, window %.4f to %.4f V, vf %.4f V from the band search" $band $floor $ceiling $vf]

# MAIN RUN
# The band search counts the ring before its bias has settled, so its vf is only a start. Each run that misses 800 MHz
# by more than 0.1 % moves vf by the secant of the last two runs (the band search's slope for the first).
set probes {}
for {set phase 0} {$phase < 8} {incr phase} {
    lappend probes v(phase$phase)
}
foreach node {p0 p1 p2 p3 n0 n1 n2 n3} {
    lappend probes v(xoscillator.$node)
}
set history {}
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
    set frequency [measure::frequency $time [measure::column $table v(phase0)] [expr {$vdd / 2}] $start $stop]
    set miss [expr {$frequency / $target - 1}]
    puts [format "run %d: vf %.5f V, %.4f MHz (%+.3f %%)" $attempt $vf [expr {$frequency / 1e6}] [expr {100 * $miss}]]
    if {abs($miss) <= 1e-3} {
        break
    }
    if {$attempt >= $attempts} {
        error "no run within 0.1 % of 800 MHz after $attempts runs"
    }
    lappend history $vf $frequency
    if {[llength $history] >= 4} {
        lassign [lrange $history end-3 end] vf0 f0 vf1 f1
        if {$f1 != $f0} {
            set slope [expr {($vf1 - $vf0) / ($f1 - $f0)}]
        }
    }
    set vf [expr {$vf - $slope * ($frequency - $target)}]
    if {$vf < $floor || $vf > $ceiling} {
        error [format "vf for 800 MHz in band %d leaves the window (%.4f V)" $band $vf]
    }
}

# SPACING
# Buffered phases are taken at half the supply. The ring's own phases are the crossings of its differential pairs,
# rising for phases 0 to 3 and falling for phases 4 to 7.
set outputs {}
for {set phase 0} {$phase < 8} {incr phase} {
    lappend outputs [measure::crossings $time [measure::column $table v(phase$phase)] [expr {$vdd / 2}] rise]
}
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
set nominal [expr {$period / 8}]
set spacings [measure::phase_spacings $outputs $start $stop]
set ring_spacings [measure::phase_spacings [concat $rising $falling] $start $stop]
set counted [llength [measure::window [lindex $outputs 0] $start $stop]]
if {$counted - 1 < 20} {
    error "only [expr {$counted - 1}] whole cycles counted"
}
lassign [measure::spacing_error $spacings $nominal] worst deviation
set ring_deviation [lindex [measure::spacing_error $ring_spacings $nominal] 1]

puts [format "%d cycles counted from %.1f ns, largest deviation at spacing %d (phase %d to %d)" [expr {$counted - 1}] \
    [expr {$start * 1e9}] $worst $worst [expr {($worst + 1) % 8}]]
set index 0
foreach spacing $spacings ring_spacing $ring_spacings {
    puts [format "spacing%d_ps = %.3f" $index [expr {$spacing * 1e12}]]
    puts [format "ring_spacing%d_ps = %.3f" $index [expr {$ring_spacing * 1e12}]]
    incr index
}
puts [format "frequency_mhz = %.4f" [expr {$frequency / 1e6}]]
puts [format "band_800 = %d" $band]
puts [format "vf_800_v = %.5f" $vf]
puts [format "ring_spacing_error_ps = %.3f" [expr {abs($ring_deviation) * 1e12}]]
puts [format "spacing_error_ps = %.3f" [expr {abs($deviation) * 1e12}]]
puts [format "phases_cpu_s = %.1f" $cpu]
