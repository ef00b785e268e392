package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. bench lib model.tcl]

# BAND WALK

test walk-known {a walk from the bit search for 600 MHz up to the first band over 800 MHz keeps every count} -body {
    model::walk_counts {8 640e6 4 520e6 6 570e6 7 595e6 9 690e6 10 745e6 11 805e6} 600e6 800e6
} -result {8 640e6 4 520e6 6 570e6 7 595e6 9 690e6 10 745e6 11 805e6}

test walk-band-zero {where every bit is dropped, band 0 is counted and the walk goes on from band 2} -body {
    dict keys [model::walk_counts {8 900e6 4 760e6 2 680e6 1 640e6 0 610e6 2 681e6 3 720e6 4 761e6 5 800.5e6} \
        600e6 800e6]
} -result {8 4 2 1 0 3 5}

test walk-ends-on-the-bit-search {a band over 800 MHz just above the kept one ends the walk at the bit search} -body {
    dict size [model::walk_counts {8 590e6 12 900e6 10 850e6 9 810e6} 600e6 800e6]
} -result 4

test walk-wrong-try {a try that does not follow from the counts before it fails} -body {
    model::walk_counts {8 640e6 4 520e6 6 570e6 7 595e6 10 745e6 11 805e6} 600e6 800e6
} -returnCodes error -match glob -result {*tried band 10 in its count 4, where its counts lead to 9}

test walk-short {a walk that stops under the highest target fails} -body {
    model::walk_counts {8 640e6 4 520e6 6 570e6 7 595e6 9 690e6 10 745e6} 600e6 800e6
} -returnCodes error -match glob -result {*stopped before a band counted over 800.0 MHz}

test walk-past-its-end {a count after the walk's end fails} -body {
    model::walk_counts {8 640e6 4 520e6 6 570e6 7 595e6 9 690e6 10 805e6 11 850e6} 600e6 800e6
} -returnCodes error -match glob -result {*counted band 11 after it had reached its end}

test walk-not-rising {bands that do not rise in frequency fail} -body {
    model::walk_counts {8 640e6 4 520e6 6 570e6 7 595e6 9 630e6 10 745e6 11 805e6} 600e6 800e6
} -returnCodes error -match glob -result {band 9 counts no faster than band 8}

test walk-garbled {a count that is not a number fails} -body {
    model::walk_counts {8 640e6 4 fast 6 570e6 7 595e6 9 690e6 10 745e6 11 805e6} 600e6 800e6
} -returnCodes error -match glob -result {*'fast' is not a number}

# CHOSEN BANDS

test chosen-nearest {each N takes the nearest band, whichever side of the target it lies} -body {
    model::chosen_bands {7 595e6 8 640e6 9 690e6 10 745e6 11 805e6} {12 13 14 15 16} 50e6
} -result {12 7 13 8 14 9 15 10 16 11}

test chosen-neighbour-missing {a band under its target with the band above not counted fails} -body {
    model::chosen_bands {6 570e6 7 595e6 9 690e6} {12} 50e6
} -returnCodes error -match glob -result {band 7 is the nearest counted for N = 12, but band 8 beside it*}

# RESTART BOUNDS

proc nanoseconds {bounds} {
    set result {}
    dict for {n pair} $bounds {
        lappend result $n [lmap value $pair {format %.4f [expr {$value * 1e9}]}]
    }
    return $result
}

test bounds-known {an N between the runs takes the wider bound at its period, widened by the delays' difference} -body {
    set points {{12 7 1.19 600e6} {14 9 1.20 700e6} {16 11 1.17 800e6}}
    set runs {{12 7 1.19 600e6} {16 11 1.17 800e6}}
    set measured {errors {{-1.0e-9 0.9e-9} {-0.6e-9 0.95e-9}} divider_delays {0.660e-9 0.665e-9}}
    nanoseconds [model::restart_bounds $points $runs $measured]
} -result {12 {-1.0000 0.9000} 14 {-0.7836 0.9550} 16 {-0.6000 0.9500}}

test bounds-either-order {the runs given the other way round give the same bounds} -body {
    set points {{12 7 1.19 600e6} {14 9 1.20 700e6} {16 11 1.17 800e6}}
    set runs {{16 11 1.17 800e6} {12 7 1.19 600e6}}
    set measured {errors {{-0.6e-9 0.95e-9} {-1.0e-9 0.9e-9}} divider_delays {0.665e-9 0.660e-9}}
    nanoseconds [model::restart_bounds $points $runs $measured]
} -result {12 {-1.0000 0.9000} 14 {-0.7836 0.9550} 16 {-0.6000 0.9500}}

test bounds-disagree {runs whose bounds on L + d do not meet fail} -body {
    set points {{12 7 1.19 600e6} {16 11 1.17 800e6}}
    model::restart_bounds $points $points {errors {{-1.0e-9 0.9e-9} {0.5e-9 1.0e-9}} divider_delays {0.66e-9 0.66e-9}}
} -returnCodes error -match glob -result {*do not meet*}

cleanupTests
