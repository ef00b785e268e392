# Tuning curves of the oscillator path over the filter window in every band.

source [file join [file dirname [info script]] lib oscillator.tcl]

set corner [spice::corner]
set vdd [dict get $corner vdd]
puts "tuning at [dict get $corner name]: [dict get $corner process], $vdd V, [dict get $corner temp] C, cells from $env(SIGNOFF_NETLIST)"

# Each band is counted at the two ends of the window, where a curve that rises with the control has its range
set window [oscillator::window]
set bands {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}
set result [oscillator::sweep tuning $bands $window]
set curves [dict get $result curves]

# FIGURES
set lows {}
set highs {}
set overlaps {}
dict for {band curve} $curves {
    lassign $curve - low - high
    if {$high <= $low} {
        error [format "band %d runs at %.2f MHz at the window floor and %.2f MHz at its ceiling, so it does not tune\
            upward" $band [expr {$low / 1e6}] [expr {$high / 1e6}]]
    }
    lappend lows band$band $low
    lappend highs band$band $high
    if {$band < 15} {
        set next [oscillator::band_range [dict get $curves [expr {$band + 1}]]]
        lappend overlaps "bands $band and [expr {$band + 1}]" [measure::band_overlap [list $low $high] $next]
    }
}
lassign [measure::pick_worst $lows min] slowest f_min
lassign [measure::pick_worst $highs max] fastest f_max
lassign [measure::pick_worst $overlaps min] narrowest overlap_min
puts "slowest at $slowest, fastest at $fastest, narrowest overlap between $narrowest"
puts [format "window_floor_v = %.4f" [lindex $window 0]]
puts [format "window_ceiling_v = %.4f" [lindex $window 1]]
puts [format "window_v = %.4f" [expr {[lindex $window 1] - [lindex $window 0]}]]
puts [format "f_min_mhz = %.3f" [expr {$f_min / 1e6}]]
puts [format "f_max_mhz = %.3f" [expr {$f_max / 1e6}]]
puts [format "overlap_min_pct = %.2f" $overlap_min]

# Band for 800 MHz: the band whose range holds 800 MHz nearest its middle. The gain at 800 MHz is the bandwidth and
# model benches' (kvco_800_mhz_per_v, at the lock point of N = 16 on their curves) and the loop bench's
# (kvco_lock_mhz_per_v), so this bench counts no points of its own around it.
set best {}
dict for {band curve} $curves {
    lassign [oscillator::band_range $curve] low high
    if {800e6 > $low && 800e6 < $high} {
        set centre [expr {abs(800e6 - ($low + $high) / 2)}]
        if {$best eq {} || $centre < [lindex $best 1]} {
            set best [list $band $centre]
        }
    }
}

# CURVES FOR THE DATASHEET
set stream [open [file join [dict get $corner folder] tuning_curves.csv] w]
puts $stream "band,vf_v,frequency_mhz"
dict for {band curve} $curves {
    foreach {control hertz} $curve {
        puts $stream [format "%d,%.4f,%.3f" $band $control [expr {$hertz / 1e6}]]
    }
}
close $stream

# A ring too slow for 800 MHz misses the range row on the figures above
if {$best eq {}} {
    puts [format "no band reaches 800 MHz at this corner, the fastest runs at %.3f MHz" [expr {$f_max / 1e6}]]
} else {
    puts [format "band_800 = %d" [lindex $best 0]]
}
puts [format "tuning_cpu_s = %.1f" [dict get $result cpu_seconds]]
