package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. bench lib measure.tcl]

# SIGNALS WITH KNOWN ANSWERS

# A square-ish wave of the given frequency and duty, sampled at 100 points a period, with 20 % of the period as ramps.
proc square {frequency duty periods {delay 0.0}} {
    set period [expr {1.0 / $frequency}]
    set times {}
    set values {}
    for {set i 0} {$i <= 100 * $periods} {incr i} {
        set time [expr {$i * $period / 100.0}]
        set phase [expr {fmod($time - $delay + 10 * $period, $period) / $period}]
        if {$phase < 0.1} {
            set value [expr {$phase / 0.1}]
        } elseif {$phase < $duty} {
            set value 1.0
        } elseif {$phase < $duty + 0.1} {
            set value [expr {1.0 - ($phase - $duty) / 0.1}]
        } else {
            set value 0.0
        }
        lappend times $time
        lappend values $value
    }
    return [list $times $values]
}

test frequency-known {800 MHz is counted as 800 MHz, not twice or half} -body {
    lassign [square 800e6 0.5 40] times values
    format %.6f [expr {[measure::frequency $times $values 0.5 5e-9 45e-9] / 1e6}]
} -result 800.000000

test crossings-rise-not-fall {rising and falling crossings of an unequal duty cycle are told apart} -body {
    lassign [square 100e6 0.3 3] times values
    set rise [lindex [measure::crossings $times $values 0.5 rise] 0]
    set fall [lindex [measure::crossings $times $values 0.5 fall] 0]
    list [format %.3f [expr {$rise * 1e9}]] [format %.3f [expr {$fall * 1e9}]]
} -result {0.500 3.500}

test phase-error-sign {a divider that lags the reference by 1 ns gives +1 ns, one that leads gives -1 ns} -body {
    set reference {20e-9 40e-9 60e-9}
    list [format %.3f [expr {[lindex [measure::phase_errors $reference {21e-9 41e-9}] 0] * 1e9}]] \
         [format %.3f [expr {[lindex [measure::phase_errors $reference {19e-9 39e-9}] 1] * 1e9}]]
} -result {1.000 -1.000}

test average-known {the mean of a ramp over part of its span} -body {
    format %.4f [measure::average {0 1 2 3} {0 1 2 3} 1.0 3.0]
} -result 2.0000

test overlap-known {bands 600-700 and 680-760 MHz overlap by 20 of the wider 100 MHz span} -body {
    format %.2f [measure::band_overlap {600e6 700e6} {680e6 760e6}]
} -result 20.00

test overlap-gap {a gap between bands is a negative overlap} -body {
    format %.2f [measure::band_overlap {600e6 700e6} {710e6 800e6}]
} -result -10.00

test overlap-wrong-order {bands in the wrong order read as the upper band's shortfall, not as a wide overlap} -body {
    list [format %.2f [measure::band_overlap {600e6 710e6} {700e6 800e6}]] \
         [format %.2f [measure::band_overlap {700e6 800e6} {600e6 710e6}]]
} -result {9.09 -90.91}

test overlap-one-end-below {an upper band whose top lies under the lower band's top reads as that shortfall} -body {
    format %.2f [measure::band_overlap {600e6 800e6} {650e6 780e6}]
} -result -10.00

test overlap-garbled {a word in place of a frequency fails} -body {
    measure::band_overlap {600e6 700e6} {680e6 nan}
} -returnCodes error -match glob -result {*not a frequency}

# Bode table of 1000 / ((1 + jf/10 kHz) (1 + jf/10 MHz)), 40 points a decade from 1 kHz to 1 GHz
proc two_pole_loop {} {
    set frequencies {}
    set gains {}
    set phases {}
    for {set i 0} {$i <= 240} {incr i} {
        set f [expr {10 ** (3 + $i / 40.0)}]
        set x1 [expr {$f / 1e4}]
        set x2 [expr {$f / 1e7}]
        lappend frequencies $f
        lappend gains [expr {60 - 10 * log10((1 + $x1 * $x1) * (1 + $x2 * $x2))}]
        lappend phases [expr {-(atan($x1) + atan($x2)) * 180 / acos(-1)}]
    }
    return [list $frequencies $gains $phases]
}

test loop-margin-known {a two-pole loop crosses unity at 7.86 MHz with 51.9 degrees of margin} -body {
    lassign [measure::loop_margin {*}[two_pole_loop]] crossing margin
    list [format %.2f [expr {$crossing / 1e6}]] [format %.1f $margin]
} -result {7.86 51.9}

test loop-margin-first-fall {a loop gain that rises through unity again later is judged at its first fall} -body {
    lassign [measure::loop_margin {1e6 1e7 1e8 1e9} {20 -20 3 -5} {-30 -180 -300 -360}] crossing margin
    list [format %.3g $crossing] [format %.1f $margin]
} -result {3.16e+06 75.0}

# UNEQUAL VALUES IN BOTH ORDERS

test worst-min-both-orders {the least value is picked whichever comes first} -body {
    list [measure::pick_worst {a 25.0 b 18.5} min] [measure::pick_worst {b 18.5 a 25.0} min]
} -result {{b 18.5} {b 18.5}}

test worst-max-both-orders {the greatest value is picked whichever comes first} -body {
    list [measure::pick_worst {a 12.0 b 7.0} max] [measure::pick_worst {b 7.0 a 12.0} max]
} -result {{a 12.0} {a 12.0}}

test phase-error-nearest {each divider edge pairs with its nearest reference edge in either order} -body {
    list [measure::phase_errors {40e-9 20e-9} {20.5e-9}] [measure::phase_errors {20e-9 40e-9} {20.5e-9}]
} -match glob -result {5.0000000000000*e-10 5.0000000000000*e-10}

# MISSING OR GARBLED INPUT

test loop-margin-no-crossing {a loop gain that never falls through unity fails} -body {
    measure::loop_margin {1e6 1e7 1e8} {40 20 1} {-10 -90 -95}
} -returnCodes error -match glob -result {*does not fall through 0 dB*}

test loop-margin-inverted {a loop that starts at 180 degrees, a positive feedback loop, fails} -body {
    set frequencies {}
    set phases {}
    foreach f [lindex [two_pole_loop] 0] phase [lindex [two_pole_loop] 2] {
        lappend phases [expr {$phase + 180}]
    }
    measure::loop_margin [lindex [two_pole_loop] 0] [lindex [two_pole_loop] 1] $phases
} -returnCodes error -match glob -result {*more than 45 from negative feedback}

test loop-margin-below-unity {a loop gain that starts below unity fails} -body {
    measure::loop_margin {1e6 1e7 1e8} {-1 -20 -40} {-90 -90 -95}
} -returnCodes error -match glob -result {*below unity}

test loop-margin-garbled {a word in the Bode table fails} -body {
    measure::loop_margin {1e6 1e7 1e8} {40 nan -1} {-90 -90 -95}
} -returnCodes error -match glob -result {*not a number}

test loop-margin-short {columns of unequal length fail} -body {
    measure::loop_margin {1e6 1e7 1e8} {40 -1} {-90 -90 -95}
} -returnCodes error -match glob -result {3 frequencies, 2 gains*}

test table-missing {a missing table fails} -body {
    measure::read_table /nonexistent/wave.txt
} -returnCodes error -match glob -result {no table *}

test table-garbled {a table with a word among its numbers fails} -setup {
    set path [makeFile "time v(a)\n0 0.1\n1e-9 garbage\n2e-9 0.3\n" garbled.txt]
} -body {
    measure::read_table $path
} -returnCodes error -match glob -result {*not a number}

test table-short-row {a row with a missing field fails} -setup {
    set path [makeFile "time v(a) v(b)\n0 0.1 0.2\n1e-9 0.2\n2e-9 0.3 0.1\n" short.txt]
} -body {
    measure::read_table $path
} -returnCodes error -match glob -result {*2 fields for 3 names}

test table-nan {a nan from a failed simulation fails} -setup {
    set path [makeFile "time v(a)\n0 0.1\n1e-9 nan\n2e-9 0.3\n" nan.txt]
} -body {
    measure::read_table $path
} -returnCodes error -match glob -result {*not a number}

test table-good {a good table reads by name} -setup {
    set path [makeFile "time v(a)\n0 0.1\n1e-9 0.2\n2e-9 0.3\n" good.txt]
} -body {
    measure::column [measure::read_table $path] v(a)
} -result {0.1 0.2 0.3}

test frequency-flat {a waveform that never crosses gives no frequency} -body {
    measure::frequency {0 1e-9 2e-9 3e-9} {0 0 0 0} 0.5 0 3e-9
} -returnCodes error -match glob -result {0 rising edges*}

test phase-error-empty {no divider edges is an error, not a zero} -body {
    measure::phase_errors {20e-9} {}
} -returnCodes error -match glob -result {*needs reference and divider edges}

test average-short {a waveform that stops inside the window fails} -body {
    measure::average {0 1 2} {1 1 1} 0.0 5.0
} -returnCodes error -match glob -result {*covers*}

test worst-garbled {a value that is not a number fails the worst pick} -body {
    measure::pick_worst {a 1.0 b none} min
} -returnCodes error -match glob -result {b has no value*}

# PHASE SPACING

# Rising edges of eight phases at 800 MHz over the given cycles, each phase shifted by its own offset in seconds.
proc eight_phases {cycles offsets} {
    set period [expr {1.0 / 800e6}]
    set edges {}
    foreach offset $offsets phase {0 1 2 3 4 5 6 7} {
        set times {}
        for {set cycle 0} {$cycle < $cycles} {incr cycle} {
            lappend times [expr {1e-9 + $cycle * $period + $phase * $period / 8 + $offset}]
        }
        lappend edges $times
    }
    return $edges
}

proc picoseconds {values} {
    set rounded {}
    foreach value $values {
        lappend rounded [format %.2f [expr {$value * 1e12}]]
    }
    return $rounded
}

test spacing-known {phase 3 late by 10 ps lengthens spacing 2 and shortens spacing 3 by exactly that} -body {
    picoseconds [measure::phase_spacings [eight_phases 22 {0 0 0 10e-12 0 0 0 0}] 0 30e-9]
} -result {156.25 156.25 166.25 146.25 156.25 156.25 156.25 156.25}

test spacing-wrap {phase 0 late by 4 ps shortens the spacing from phase 7 into the next cycle} -body {
    set edges [eight_phases 22 {4e-12 0 0 0 0 0 0 0}]
    picoseconds [measure::phase_spacings $edges 0 30e-9]
} -result {152.25 156.25 156.25 156.25 156.25 156.25 156.25 160.25}

test spacing-from-waveforms {eight square waves 156.25 ps apart, their edges found by crossings} -body {
    set edges {}
    for {set phase 0} {$phase < 8} {incr phase} {
        lassign [square 800e6 0.5 30 [expr {$phase * 156.25e-12}]] times values
        lappend edges [measure::crossings $times $values 0.5 rise]
    }
    picoseconds [measure::phase_spacings $edges 2e-9 30e-9]
} -result {156.25 156.25 156.25 156.25 156.25 156.25 156.25 156.25}

test spacing-averaged {a spacing that alternates between 150 and 170 ps over the cycles averages to 160 ps} -body {
    set edges [eight_phases 21 {0 0 0 0 0 0 0 0}]
    set shifted {}
    set index 0
    foreach edge [lindex $edges 1] {
        lappend shifted [expr {$edge + ($index % 2 ? 13.75e-12 : -6.25e-12)}]
        incr index
    }
    lset edges 1 $shifted
    lindex [picoseconds [measure::phase_spacings $edges 0.9e-9 [expr {1e-9 + 20 / 800e6}]]] 0
} -result 160.00

test spacing-error-late {a long spacing gives a positive deviation, picked over a smaller short one} -body {
    lassign [measure::spacing_error {156.25e-12 166.25e-12 149.25e-12 156.25e-12} 156.25e-12] index deviation
    list $index [format %.2f [expr {$deviation * 1e12}]]
} -result {1 10.00}

test spacing-error-both-orders {the larger deviation is picked whichever comes first, with its sign} -body {
    set nominal 156.25e-12
    lassign [measure::spacing_error {166.25e-12 153.25e-12 149.25e-12} $nominal] first_index first
    lassign [measure::spacing_error {149.25e-12 153.25e-12 166.25e-12} $nominal] second_index second
    list $first_index [format %.2f [expr {$first * 1e12}]] $second_index [format %.2f [expr {$second * 1e12}]]
} -result {0 10.00 2 10.00}

test spacing-error-short-first {a short spacing larger in size than a long one is the worst, signed negative} -body {
    lassign [measure::spacing_error {146.25e-12 163.25e-12} 156.25e-12] index deviation
    list $index [format %.2f [expr {$deviation * 1e12}]]
} -result {0 -10.00}

test spacing-missing-edge {a phase that misses a rising edge fails} -body {
    set edges [eight_phases 22 {0 0 0 0 0 0 0 0}]
    lset edges 5 [lreplace [lindex $edges 5] 10 10]
    measure::phase_spacings $edges 0 30e-9
} -returnCodes error -match glob -result {phase 5 rises 0 times*}

test spacing-extra-edge {a glitch that gives a phase two rising edges in one cycle fails} -body {
    set edges [eight_phases 22 {0 0 0 0 0 0 0 0}]
    lset edges 2 [lsort -real [concat [lindex $edges 2] 5.01e-9]]
    measure::phase_spacings $edges 0 30e-9
} -returnCodes error -match glob -result {phase 2 rises 2 times*}

test spacing-swapped {phases wired in the wrong order fail rather than give a figure} -body {
    set edges [eight_phases 22 {0 0 0 0 0 0 0 0}]
    set third [lindex $edges 3]
    lset edges 3 [lindex $edges 4]
    lset edges 4 $third
    measure::phase_spacings $edges 0 30e-9
} -returnCodes error -match glob -result {phase 4 rises before phase 3*}

test spacing-no-cycle {a phase 0 with one edge in the window gives no cycle} -body {
    measure::phase_spacings [eight_phases 1 {0 0 0 0 0 0 0 0}] 0 30e-9
} -returnCodes error -match glob -result {phase 0 rises 1 times*}

test spacing-garbled {a word among the edge times fails} -body {
    set edges [eight_phases 22 {0 0 0 0 0 0 0 0}]
    lset edges 6 3 nan
    measure::phase_spacings $edges 0 30e-9
} -returnCodes error -match glob -result {*not a number}

test spacing-error-garbled {a spacing that is not a number fails} -body {
    measure::spacing_error {156.25e-12 none} 156.25e-12
} -returnCodes error -match glob -result {spacing 1 is 'none'*}

# START DELAY

# Rising edges of an oscillator enabled at 1 ns that gives its first edge after the delay, then runs at the period.
proc started {delay period count} {
    set edges {}
    for {set k 0} {$k < $count} {incr k} {
        lappend edges [expr {1e-9 + $delay + $k * $period}]
    }
    return $edges
}

test start-delay-known {an oscillator whose first edge comes 1.7 ns after its enable gives 1.7 ns} -body {
    format %.3f [expr {[measure::start_delay 1e-9 [started 1.7e-9 1.25e-9 20]] * 1e9}]
} -result 1.700

test start-delay-edges-before-enable {edges before the enable edge are not the start} -body {
    format %.3f [expr {[measure::start_delay 1e-9 [concat {0.2e-9 0.6e-9} [started 0.9e-9 1.25e-9 20]]] * 1e9}]
} -result 0.900

test start-delay-not-period {the delay is not taken as a period: a first edge 0.4 ns in at a 1.6 ns period} -body {
    format %.3f [expr {[measure::start_delay 1e-9 [started 0.4e-9 1.6e-9 12]] * 1e9}]
} -result 0.400

test start-delay-unsettled-late {periods that still grow at the end fail} -body {
    set edges {}
    set time 2e-9
    foreach period {1.2 1.2 1.2 1.2 1.2 1.2 1.25 1.3 1.35} {
        set time [expr {$time + $period * 1e-9}]
        lappend edges $time
    }
    measure::start_delay 1e-9 $edges
} -returnCodes error -match glob -result {*not settled}

test start-delay-unsettled-both-orders {a short period before or after a long one at the end both fail} -body {
    set results {}
    foreach tail {{1.25 1.25 1.15 1.25} {1.25 1.15 1.25 1.25}} {
        set time 2e-9
        set edges {}
        foreach period [concat {1.25 1.25 1.25} $tail] {
            set time [expr {$time + $period * 1e-9}]
            lappend edges $time
        }
        lappend results [catch {measure::start_delay 1e-9 $edges}]
    }
    set results
} -result {1 1}

test start-delay-too-few {an oscillator that gives three edges after its enable fails} -body {
    measure::start_delay 1e-9 [started 1e-9 1.25e-9 3]
} -returnCodes error -match glob -result {3 edges after the enable edge*}

test start-delay-none {an oscillator that never starts fails} -body {
    measure::start_delay 1e-9 {0.2e-9 0.5e-9}
} -returnCodes error -match glob -result {0 edges after the enable edge*}

test start-delay-garbled {a word among the edge times fails} -body {
    measure::start_delay 1e-9 [lreplace [started 1e-9 1.25e-9 20] 4 4 nan]
} -returnCodes error -match glob -result {*not a number}

# CLEAN COUNTS

# Rising edges at a fixed period from a first edge.
proc edges_at {first period count} {
    set edges {}
    for {set k 0} {$k < $count} {incr k} {
        lappend edges [expr {$first + $k * $period}]
    }
    return $edges
}

# A run of edges whose period changes from one value to another at its middle edge
proc edges_turning {first early late count} {
    set edges [list $first]
    for {set k 1} {$k < $count} {incr k} {
        lappend edges [expr {[lindex $edges end] + ($k <= ($count - 1) / 2 ? $early : $late)}]
    }
    return $edges
}

test resolution-steady {a steady count has no difference between its halves} -body {
    format %.6f [measure::count_resolution [edges_at 1e-9 1.25e-9 12] 0 20e-9]
} -result 0.000000

test resolution-known {halves at 1.25 and 1.26 ns differ by 6.349 MHz, in either order and never negative} -body {
    list [format %.3f [expr {[measure::count_resolution [edges_turning 1e-9 1.25e-9 1.26e-9 11] 0 20e-9] / 1e6}]] \
        [format %.3f [expr {[measure::count_resolution [edges_turning 1e-9 1.26e-9 1.25e-9 11] 0 20e-9] / 1e6}]]
} -result {6.349 6.349}

test resolution-window {only the edges inside the window count} -body {
    set edges [concat [edges_at 1e-9 1.25e-9 9] [edges_at 12e-9 1.5e-9 9]]
    format %.6f [measure::count_resolution $edges 0 11e-9]
} -result 0.000000

test resolution-too-few {four edges are too few for two halves} -body {
    measure::count_resolution [edges_at 1e-9 1.25e-9 4] 0 20e-9
} -returnCodes error -match glob -result {4 rising edges*}

test resolution-garbled {an edge that is not a number fails} -body {
    measure::count_resolution {1e-9 2e-9 fast 4e-9 5e-9 6e-9} 0 20e-9
} -returnCodes error -match glob -result {*'fast' is not a number}

test resolution-unordered {edges out of order fail} -body {
    measure::count_resolution {1e-9 3e-9 2e-9 4e-9 5e-9 6e-9} 0 20e-9
} -returnCodes error -match glob -result {*not in rising order}

test steady-known {an 800 MHz square wave counts as 800 MHz, not twice or half} -body {
    lassign [square 800e6 0.5 40] times values
    set edges [measure::crossings $times $values 0.5 rise]
    format %.6f [expr {[measure::steady_frequency $edges 5e-9 45e-9 0.01] / 1e6}]
} -result 800.000000

test steady-dropped-edge {a dropped edge in the middle fails rather than reading low} -body {
    set edges [lreplace [edges_at 1e-9 1.25e-9 40] 20 20]
    measure::steady_frequency $edges 0 50e-9 0.01
} -returnCodes error -match glob -result {periods from * a spread over 0.01 *}

test steady-spread-bound {periods alternating 1.25 and 1.27 ns fail a 1 % bound and pass a 2 % one at their mean} -body {
    set edges {}
    set time 1e-9
    for {set k 0} {$k < 30} {incr k} {
        lappend edges $time
        set time [expr {$time + ($k % 2 ? 1.27e-9 : 1.25e-9)}]
    }
    list [catch {measure::steady_frequency $edges 0 37e-9 0.01}] \
        [format %.3f [expr {[measure::steady_frequency $edges 0 37e-9 0.02] / 1e6}]]
} -result {1 793.651}

test steady-missing-tail {edges that stop well before the end of the window fail} -body {
    measure::steady_frequency [edges_at 1e-9 1.25e-9 20] 0 40e-9 0.01
} -returnCodes error -match glob -result {no edge for over 1.5 periods*}

test steady-too-few {four edges are too few for a clean count} -body {
    measure::steady_frequency [edges_at 1e-9 1.25e-9 4] 0 5e-9 0.01
} -returnCodes error -match glob -result {4 rising edges*}

test steady-garbled {a word among the edge times fails} -body {
    measure::steady_frequency [lreplace [edges_at 1e-9 1.25e-9 20] 3 3 nan] 0 25e-9 0.01
} -returnCodes error -match glob -result {*not a number}

test steady-unsorted {edge times out of order fail} -body {
    measure::steady_frequency [lreverse [edges_at 1e-9 1.25e-9 20]] 0 25e-9 0.01
} -returnCodes error -match glob -result {*not in rising order}

# LOCAL GAIN OF A TUNING CURVE

# f = 800 MHz + 200 MHz/V (v - 1.2) + 300 MHz/V2 (v - 1.2)^2 at the given control voltages: 830 MHz lies at
# 1.32613 V, where the slope is 275.68 MHz/V, while the chord from 1.0 to 1.4 V is 200 MHz/V.
proc bent_curve {voltages} {
    set curve {}
    foreach volts $voltages {
        set x [expr {$volts - 1.2}]
        lappend curve $volts [expr {800e6 + 200e6 * $x + 300e6 * $x * $x}]
    }
    return $curve
}

proc volts_and_gain {point} {
    lassign $point volts gain
    list [format %.5f $volts] [format %.2f [expr {$gain / 1e6}]]
}

test polynomial-known {a cubic through exact points gives back its value and slope, whichever order the points come in} -body {
    set points {}
    foreach x {0.5 1.5 1.0 2.0 0.0} {
        lappend points $x [expr {2.0 - 3.0 * $x + 0.5 * $x ** 3}]
    }
    lassign [measure::polynomial_at [measure::polynomial_fit $points 3] 1.25] value slope
    list [format %.5f $value] [format %.5f $slope]
} -result {-0.77344 -0.65625}

test polynomial-one-x {points that share one x determine no polynomial} -body {
    measure::polynomial_fit {1.0 2.0 1.0 3.0 1.0 4.0} 1
} -returnCodes error -match glob -result {*share one x*}

test curve-local-gain {the gain at 830 MHz is the local slope, not the chord across the curve} -body {
    volts_and_gain [measure::curve_point [bent_curve {1.0 1.1 1.2 1.3 1.4}] 830e6]
} -result {1.32613 275.68}

test curve-both-orders {points given high to low give the same point as low to high} -body {
    set curve [bent_curve {1.0 1.1 1.2 1.3 1.4}]
    set reversed {}
    foreach {volts hertz} $curve {
        set reversed [linsert $reversed 0 $volts $hertz]
    }
    list [volts_and_gain [measure::curve_point $curve 783e6]] [volts_and_gain [measure::curve_point $reversed 783e6]]
} -result {{1.10000 140.00} {1.10000 140.00}}

test curve-outside {a target beyond the swept points fails instead of extrapolating} -body {
    measure::curve_point [bent_curve {1.0 1.1 1.2 1.3 1.4}] 900e6
} -returnCodes error -match glob -result {900.000 MHz is outside*}

test curve-falling {a curve that falls between two points fails} -body {
    measure::curve_point {1.0 700e6 1.1 760e6 1.2 750e6 1.3 820e6 1.4 880e6} 800e6
} -returnCodes error -match glob -result {*does not rise*}

test curve-rough {a point 2 % off an otherwise smooth curve fails} -body {
    set curve [bent_curve {1.0 1.1 1.2 1.3 1.4 1.5}]
    lset curve 5 [expr {[lindex $curve 5] * 1.02}]
    measure::curve_point $curve 830e6
} -returnCodes error -match glob -result {the point at 1.2000 V lies *off the fitted curve}

test curve-too-few {three points cannot fit and check a quadratic} -body {
    measure::curve_point [bent_curve {1.1 1.2 1.3}] 800e6
} -returnCodes error -match glob -result {3 points are too few*}

test curve-garbled {a word in the curve fails} -body {
    measure::curve_point {1.0 700e6 1.1 none 1.2 800e6 1.3 850e6} 800e6
} -returnCodes error -match glob -result {*'none' is not a number}

# FREQUENCY ERROR AND PHASE ERROR IN LOCK

test frequency-error-fast {divider periods 100 ppm short of the reference read +100 ppm} -body {
    set reference [edges_at 0 20e-9 30]
    set divider [edges_at 101e-9 [expr {20e-9 * (1 - 100e-6)}] 11]
    format %.3f [expr {1e6 * [measure::frequency_error $reference $divider]}]
} -result 100.010

test frequency-error-slow {divider periods 50 ppm long read -50 ppm, whichever order the reference comes in} -body {
    set reference [edges_at 0 20e-9 30]
    set divider [edges_at 99e-9 [expr {20e-9 * (1 + 50e-6)}] 11]
    list [format %.2f [expr {1e6 * [measure::frequency_error $reference $divider]}]] \
        [format %.2f [expr {1e6 * [measure::frequency_error [lreverse $reference] $divider]}]]
} -result {-50.00 -50.00}

test frequency-error-phase-offset {a steady 3 ns lag is no frequency error} -body {
    format %.3f [expr {1e6 * [measure::frequency_error [edges_at 0 20e-9 30] [edges_at 103e-9 20e-9 11]]}]
} -result 0.000

test frequency-error-slip {a divider that slips a reference period fails} -body {
    set divider [concat [edges_at 100e-9 20e-9 5] [edges_at 220e-9 20e-9 5]]
    measure::frequency_error [edges_at 0 20e-9 30] $divider
} -returnCodes error -match glob -result {*pairs with reference edge 11 after edge 9}

test frequency-error-one-edge {a single divider edge gives no frequency} -body {
    measure::frequency_error [edges_at 0 20e-9 30] {100e-9}
} -returnCodes error -match glob -result {*at least two reference and two divider edges}

test frequency-error-garbled {a word among the divider edges fails} -body {
    measure::frequency_error [edges_at 0 20e-9 30] {100e-9 garbage 140e-9}
} -returnCodes error -match glob -result {*'garbage' is not a number}

test phase-statistics-sign {a lagging divider gives a positive mean, a leading one a negative mean} -body {
    lassign [measure::phase_statistics {10e-12 12e-12 14e-12 16e-12}] lag_wander lag_mean
    lassign [measure::phase_statistics {-16e-12 -10e-12 -12e-12 -14e-12}] lead_wander lead_mean
    list [format %.2f [expr {$lag_wander * 1e12}]] [format %.2f [expr {$lag_mean * 1e12}]] \
        [format %.2f [expr {$lead_wander * 1e12}]] [format %.2f [expr {$lead_mean * 1e12}]]
} -result {6.00 13.00 6.00 -13.00}

test phase-statistics-empty {no phase errors fail} -body {
    measure::phase_statistics {}
} -returnCodes error -result {no phase errors}

test phase-statistics-garbled {a word among the phase errors fails} -body {
    measure::phase_statistics {1e-12 nan}
} -returnCodes error -match glob -result {*not a number}

# MODEL AGAINST TRANSISTORS

test trajectory-known {the largest difference is found, signed measured less model} -body {
    set model {0 1000e-12 20e-9 500e-12 40e-9 250e-12}
    set measured {0.01e-9 1000e-12 20.02e-9 540e-12 40.01e-9 250e-12}
    lassign [measure::trajectory_difference $model $measured 20e-9] time difference
    list [format %.2f [expr {$time * 1e9}]] [format %.1f [expr {$difference * 1e12}]]
} -result {20.02 40.0}

test trajectory-both-orders {a larger difference is picked whether it comes first or last} -body {
    set model {0 1000e-12 20e-9 500e-12 40e-9 250e-12}
    set early [lindex [measure::trajectory_difference $model {0 940e-12 20e-9 520e-12 40e-9 250e-12} 20e-9] 1]
    set late [lindex [measure::trajectory_difference $model {0 980e-12 20e-9 500e-12 40e-9 190e-12} 20e-9] 1]
    list [format %.1f [expr {$early * 1e12}]] [format %.1f [expr {$late * 1e12}]]
} -result {-60.0 -60.0}

test trajectory-misaligned {a measured edge with no model edge within half a period fails} -body {
    measure::trajectory_difference {0 1e-9 20e-9 0.5e-9} {0 1e-9 31e-9 0.5e-9} 20e-9
} -returnCodes error -match glob -result {no model edge within half a period*}

test trajectory-garbled {a trajectory with an odd count or a word fails} -body {
    list [catch {measure::trajectory_difference {0 1e-9 20e-9} {0 1e-9} 20e-9}] \
        [catch {measure::trajectory_difference {0 1e-9} {0 bad} 20e-9}]
} -result {1 1}

# LOOP DYNAMICS

# An oscillator at f0 whose control steps by `size` at `start` through a pole of time constant `pole`, and whose
# frequency follows the control through a first-order lag: f0 + gain y, y the lagged control. Returns
# {edges times values}: rising edges up to `stop`, found on the exact phase, and the control sampled every 20 ps.
proc lagged_oscillator {f0 gain size pole lag start stop} {
    set phase_at {{time} {
        upvar f0 f0 gain gain size size pole pole lag lag start start
        set t [expr {$time - $start}]
        if {$t <= 0} {
            return [expr {$f0 * $time}]
        }
        set moved [expr {$t - ($pole ** 2 * (1 - exp(-$t / $pole)) - $lag ** 2 * (1 - exp(-$t / $lag))) / ($pole - $lag)}]
        return [expr {$f0 * $time + $gain * $size * $moved}]
    }}
    set edges {}
    set cycle 1
    set time [expr {1.0 / $f0}]
    while {$time < $stop} {
        for {set i 0} {$i < 30} {incr i} {
            set t [expr {$time - $start}]
            set y [expr {$t <= 0 ? 0.0 : $size * (1 - ($pole * exp(-$t / $pole) - $lag * exp(-$t / $lag)) / ($pole - $lag))}]
            set time [expr {$time - ([apply $phase_at $time] - $cycle) / ($f0 + $gain * $y)}]
        }
        lappend edges $time
        incr cycle
        set time [expr {$time + 1.0 / $f0}]
    }
    set times {}
    set values {}
    for {set i 0} {$i * 20e-12 <= $stop} {incr i} {
        set time [expr {$i * 20e-12}]
        lappend times $time
        lappend values [expr {$time <= $start ? 0.5 : 0.5 + $size * (1 - exp(-($time - $start) / $pole))}]
    }
    return [list [lrange $edges 0 end-1] $times $values]
}

test lag-known {a 6 ns lag and 300 MHz/V behind a 10 ns pole are found, not twice or half} -body {
    lassign [lagged_oscillator 800e6 300e6 0.011 10e-9 6e-9 130e-9 230e-9] edges times values
    lassign [measure::lag_fit $edges $times $values 130e-9 30e-9] lag gain rms
    list [format %.2f [expr {$lag * 1e9}]] [format %.1f [expr {$gain / 1e6}]] [expr {$rms < 0.01e-12}]
} -result {6.00 300.0 1}

test lag-step-down {a step down gives the same lag and a positive gain} -body {
    lassign [lagged_oscillator 800e6 300e6 -0.011 10e-9 6e-9 130e-9 230e-9] edges times values
    lassign [measure::lag_fit $edges $times $values 130e-9 30e-9] lag gain
    list [format %.2f [expr {$lag * 1e9}]] [format %.1f [expr {$gain / 1e6}]]
} -result {6.00 300.0}

test lag-none {an oscillator that follows its control at once has no lag} -body {
    lassign [lagged_oscillator 800e6 300e6 0.011 10e-9 1e-15 130e-9 230e-9] edges times values
    format %.2f [expr {[lindex [measure::lag_fit $edges $times $values 130e-9 30e-9] 0] * 1e9}]
} -result 0.00

test lag-no-step {edges that do not move after the step fail} -body {
    lassign [lagged_oscillator 800e6 0.0 0.011 10e-9 6e-9 130e-9 230e-9] edges times values
    measure::lag_fit $edges $times $values 130e-9 30e-9
} -returnCodes error -match glob -result {*so the step is lost}

test lag-missing-edge {a dropped edge after the step fails} -body {
    lassign [lagged_oscillator 800e6 300e6 0.011 10e-9 6e-9 130e-9 230e-9] edges times values
    measure::lag_fit [lreplace $edges 150 150] $times $values 130e-9 30e-9
} -returnCodes error -match glob -result {*against a resting period*}

test lag-not-first-order {a frequency that jumps back half-way through is no first-order lag} -body {
    lassign [lagged_oscillator 800e6 300e6 0.011 10e-9 6e-9 130e-9 230e-9] edges times values
    set bent {}
    set cycle 1
    foreach edge $edges {
        if {$edge < 180e-9} {
            set held [expr {$edge - $cycle / 800e6}]
        }
        lappend bent [expr {$cycle / 800e6 + $held}]
        incr cycle
    }
    measure::lag_fit $bent $times $values 130e-9 30e-9
} -returnCodes error -match glob -result {a first-order lag leaves*}

test lag-garbled {a word among the edges or a short control waveform fails} -body {
    lassign [lagged_oscillator 800e6 300e6 0.011 10e-9 6e-9 130e-9 230e-9] edges times values
    list [catch {measure::lag_fit [lreplace $edges 3 3 edge] $times $values 130e-9 30e-9}] \
        [catch {measure::lag_fit $edges [lrange $times 0 9000] [lrange $values 0 9000] 130e-9 30e-9} message] $message
} -result {1 1 {the control waveform ends before the last edge}}

test clocked-delay-known {a stage that answers 400 ps after every fourth clock edge reads 400 ps, not a period more} -body {
    set clock [edges_at 0 1.25e-9 40]
    set outputs {}
    foreach edge [lrange $clock 3 end] {
        if {[llength $outputs] < 9 && [lsearch $clock $edge] % 4 == 3} {
            lappend outputs [expr {$edge + 400e-12}]
        }
    }
    format %.1f [expr {[measure::clocked_delay $clock $outputs] * 1e12}]
} -result 400.0

test clocked-delay-spread {delays that move by more than the spread fail, whichever comes first} -body {
    set clock [edges_at 0 1.25e-9 40]
    list [catch {measure::clocked_delay $clock {5.4e-9 10.41e-9 15.4e-9}}] \
        [catch {measure::clocked_delay $clock {5.41e-9 10.4e-9 15.4e-9}}]
} -result {1 1}

test clocked-delay-garbled {an output edge ahead of every clock edge, or a word, fails} -body {
    list [catch {measure::clocked_delay {1e-9 2e-9} {0.5e-9 1.5e-9} } message] $message \
        [catch {measure::clocked_delay {1e-9 2e-9} {1.5e-9 bad}}]
} -result {1 {no clock edge before the output edge at 5e-10 s} 1}

# DIVIDER RESTART

# Rising edges of a ring with a 1.25 ns period from 0 to 200 ns.
proc ring_edges {} {
    set edges {}
    for {set i 0} {$i <= 160} {incr i} {
        lappend edges [expr {$i * 1.25e-9}]
    }
    return $edges
}

test restart-known {a divided edge 6.27 ns after the release at N = 16 leads by 13.73 ns} -body {
    set errors [measure::restart_errors {100e-9 130e-9} {106.27e-9 141.5e-9} [ring_edges] 16]
    lmap error $errors {format %.3f [expr {$error * 1e9}]}
} -result {-13.730 -8.500}

test restart-lagging {a divided edge later than N ring periods after the release lags} -body {
    format %.3f [expr {[lindex [measure::restart_errors {100e-9} {120.4e-9} [ring_edges] 16] 0] * 1e9}]
} -result 0.400

test restart-ratio {the same edges read at N = 12 give an error 5 ns less negative} -body {
    format %.3f [expr {[lindex [measure::restart_errors {100e-9} {106.27e-9} [ring_edges] 12] 0] * 1e9}]
} -result -8.730

test restart-no-edge {a release with no divided edge before the next fails} -body {
    measure::restart_errors {100e-9 130e-9} {141.5e-9} [ring_edges] 16
} -returnCodes error -match glob -result {0 divider edges follow the release at 1e-07 s*}

test restart-two-edges {a release followed by two divided edges fails} -body {
    measure::restart_errors {100e-9} {106.27e-9 126.27e-9} [ring_edges] 16
} -returnCodes error -match glob -result {2 divider edges follow*}

test restart-garbled {a word among the edges, a fractional ratio or unsorted releases fail} -body {
    list [catch {measure::restart_errors {100e-9} {106e-9 x} [ring_edges] 16}] \
        [catch {measure::restart_errors {100e-9} {106e-9} [ring_edges] 15.5}] \
        [catch {measure::restart_errors {130e-9 100e-9} {106e-9 141e-9} [ring_edges] 16}] \
        [catch {measure::restart_errors {} {106e-9} [ring_edges] 16}]
} -result {1 1 1 1}

test restart-ring-unsettled {a ring whose periods spread by over 1 % fails} -body {
    set edges {}
    set time 100e-9
    for {set i 0} {$i < 12} {incr i} {
        lappend edges $time
        set time [expr {$time + 1.25e-9 * (1 + 0.002 * $i)}]
    }
    measure::restart_errors {100e-9} {110e-9} $edges 16
} -returnCodes error -match glob -result {*spread over*}

test release-phases-known {releases 2.5 and 1 ns into 5 and 4 ns cycles sit at 0.5 and 0.25} -body {
    lmap pair [measure::release_phases {12.5e-9 21e-9} {0 5e-9 10e-9 15e-9 20e-9 24e-9}] {
        format "%.3f %.1f" [lindex $pair 0] [expr {[lindex $pair 1] * 1e9}]
    }
} -result {{0.500 5.0} {0.250 4.0}}

test release-phases-outside {a release after the last clock edge fails} -body {
    measure::release_phases {26e-9} {0 5e-9 10e-9 15e-9 20e-9 25e-9}
} -returnCodes error -match glob -result {*does not lie between two clock edges}

test phase-gap-known {the largest gap is found in either order, across the wrap too} -body {
    list [format %.2f [measure::phase_gap {0.1 0.3 0.9}]] [format %.2f [measure::phase_gap {0.9 0.3 0.1}]] \
        [format %.2f [measure::phase_gap {0.05 0.95 0.5}]]
} -result {0.60 0.60 0.45}

test phase-gap-garbled {no phases, a word or a phase outside 0 to 1 fail} -body {
    list [catch {measure::phase_gap {}}] [catch {measure::phase_gap {0.1 half}}] [catch {measure::phase_gap {0.1 1.2}}]
} -result {1 1 1}

test restart-extremes-known {the least lies up to the next release's phase below the least measured, the greatest
        up to the previous release's phase above the greatest} -body {
    set errors {-6.5e-9 -7.8e-9 -9.2e-9 -10.5e-9 -11.8e-9 -5.4e-9}
    set phases {{0.10 8e-9} {0.27 8e-9} {0.44 8e-9} {0.62 8e-9} {0.79 8e-9} {0.96 8e-9}}
    lmap value [measure::restart_extremes $errors $phases] {format %.3f [expr {$value * 1e9}]}
} -result {-13.160 -4.040}

test restart-extremes-either-order {the same releases in another order give the same extremes} -body {
    set errors {-5.4e-9 -11.8e-9 -10.5e-9 -9.2e-9 -7.8e-9 -6.5e-9}
    set phases {{0.96 8e-9} {0.79 8e-9} {0.62 8e-9} {0.44 8e-9} {0.27 8e-9} {0.10 8e-9}}
    lmap value [measure::restart_extremes $errors $phases] {format %.3f [expr {$value * 1e9}]}
} -result {-13.160 -4.040}

test restart-extremes-one-release {a single release leaves a whole cycle either way} -body {
    lmap value [measure::restart_extremes {-9e-9} {{0.5 5e-9}}] {format %.3f [expr {$value * 1e9}]}
} -result {-14.000 -4.000}

test restart-extremes-garbled {unequal lists, a word or a phase outside 0 to 1 fail} -body {
    list [catch {measure::restart_extremes {-9e-9 -8e-9} {{0.5 5e-9}}}] \
        [catch {measure::restart_extremes {-9e-9} {{half 5e-9}}}] \
        [catch {measure::restart_extremes {-9e-9} {{1.5 5e-9}}}] \
        [catch {measure::restart_extremes {} {}}]
} -result {1 1 1 1}

# CORRECTION FROM EITHER SIDE

# Two correction runs 40 ps either side of a +12 ps static error, 25 uA on 1.25 pF, so the pump's charge over the
# 80 ps between them gives 1.6 mV. The lagging run's vf rises by `scale` times its half of that plus a common drift
# of -0.3 mV, the leading run's falls by its half plus the same drift.
proc pair {scale {pulls {-6e-12 5e-12}}} {
    set half [expr {$scale * 0.8e-3}]
    lassign $pulls lag_pull lead_pull
    set lagging [list 52e-12 [expr {52e-12 + $lag_pull}] 1.2000 [expr {1.2000 + $half - 0.3e-3}]]
    set leading [list -28e-12 [expr {-28e-12 + $lead_pull}] 1.2000 [expr {1.2000 - $half - 0.3e-3}]]
    return [list $lagging $leading]
}

test correction-pair-known {the expected charge passes and gives the difference, the expectation and both pulls} -body {
    lassign [pair 1.0] lagging leading
    lmap value [measure::correction_pair $lagging $leading 12e-12 25e-6 1.25e-12] {format %.4g $value}
} -result {0.0016 0.0016 -6e-12 5e-12}

test correction-pair-half {half the expected charge is the band's edge: just inside passes, just outside fails} -body {
    lassign [pair 0.51] lagging leading
    set inside [catch {measure::correction_pair $lagging $leading 12e-12 25e-6 1.25e-12}]
    lassign [pair 0.49] lagging leading
    list $inside [catch {measure::correction_pair $lagging $leading 12e-12 25e-6 1.25e-12}]
} -result {0 1}

test correction-pair-double {twice the expected charge is the band's other edge} -body {
    lassign [pair 1.99] lagging leading
    set inside [catch {measure::correction_pair $lagging $leading 12e-12 25e-6 1.25e-12}]
    lassign [pair 2.01] lagging leading
    list $inside [catch {measure::correction_pair $lagging $leading 12e-12 25e-6 1.25e-12}]
} -result {0 1}

test correction-pair-swapped {vf changes or pulls of the swapped signs fail} -body {
    lassign [pair -1.0] lagging leading
    set vf [catch {measure::correction_pair $lagging $leading 12e-12 25e-6 1.25e-12} message]
    lassign [pair 1.0 {6e-12 -5e-12}] lagging leading
    set both [catch {measure::correction_pair $lagging $leading 12e-12 25e-6 1.25e-12}]
    lassign [pair 1.0 {-6e-12 -5e-12}] lagging leading
    set same [catch {measure::correction_pair $lagging $leading 12e-12 25e-6 1.25e-12}]
    list $vf [string match "*move vf*" $message] $both $same
} -result {1 1 1 1}

test correction-pair-drift {a drift alone, with no pump charge between the runs, fails} -body {
    lassign [pair 0.0] lagging leading
    catch {measure::correction_pair $lagging $leading 12e-12 25e-6 1.25e-12}
} -result 1

test correction-pair-garbled {a word, a short run, runs on one side or a zero current fails} -body {
    lassign [pair 1.0] lagging leading
    list [catch {measure::correction_pair [lreplace $lagging 1 1 nine] $leading 12e-12 25e-6 1.25e-12}] \
        [catch {measure::correction_pair [lrange $lagging 0 2] $leading 12e-12 25e-6 1.25e-12}] \
        [catch {measure::correction_pair $lagging $lagging 12e-12 25e-6 1.25e-12}] \
        [catch {measure::correction_pair $lagging $leading 60e-12 25e-6 1.25e-12}] \
        [catch {measure::correction_pair $lagging $leading 12e-12 0 1.25e-12}]
} -result {1 1 1 1 1}

# RIPPLE

# Ripple on a ramp: samples of offset + slope t + the given harmonics {harmonic amplitude phase ...} of 50 MHz from 0
# to the end, stepping by `step`, or by step and 3 step in turn where uneven is set.
proc ripple {end step slope harmonics {uneven 0}} {
    set times {}
    set values {}
    set time 0.0
    set index 0
    while {$time <= $end + 1e-15} {
        set value [expr {0.6 + $slope * $time}]
        foreach {harmonic amplitude phase} $harmonics {
            set value [expr {$value + $amplitude * sin(2 * acos(-1) * 50e6 * $harmonic * $time + $phase)}]
        }
        lappend times $time
        lappend values $value
        set time [expr {$time + ($uneven && $index % 2 ? 3 * $step : $step)}]
        incr index
    }
    return [list $times $values]
}

test fourier-known {1.5 mV at 50 MHz on a ramp of 2 mV a period reads 1.5 mV, and the ramp as its slope} -body {
    lassign [ripple 200e-9 20e-12 1e5 {1 1.5e-3 0.7}] times values
    set fit [measure::fourier_fit $times $values 50e6 40e-9 160e-9]
    list [format %.5f [expr {[lindex [dict get $fit amplitudes] 0] * 1e3}]] \
        [format %.4f [expr {[dict get $fit slope] / 1e5}]]
} -result {1.50000 1.0000}

test fourier-harmonics {unequal harmonics in both orders are each read as their own} -body {
    lassign [ripple 200e-9 20e-12 -3e4 {1 2e-3 0.2 2 0.5e-3 1.1 3 0.25e-3 2.0}] times values
    set first [dict get [measure::fourier_fit $times $values 50e6 20e-9 140e-9 {1 2 3}] amplitudes]
    lassign [ripple 200e-9 20e-12 -3e4 {1 0.25e-3 0.2 2 0.5e-3 1.1 3 2e-3 2.0}] times values
    set second [dict get [measure::fourier_fit $times $values 50e6 20e-9 140e-9 {3 2 1}] amplitudes]
    lmap amplitude [concat $first $second] {format %.4f [expr {$amplitude * 1e3}]}
} -result {2.0000 0.5000 0.2500 2.0000 0.5000 0.2500}

test fourier-uneven {uneven time steps give the amplitude of even ones} -body {
    lassign [ripple 200e-9 10e-12 2e5 {1 1e-3 0.3} 1] times values
    format %.5f [expr {[lindex [dict get [measure::fourier_fit $times $values 50e6 20e-9 180e-9] amplitudes] 0] * 1e3}]
} -result 1.00000

test fourier-backward {samples whose time goes back fail} -body {
    lassign [ripple 200e-9 20e-12 1e5 {1 1e-3 0}] times values
    measure::fourier_fit [lreverse $times] [lreverse $values] 50e6 40e-9 160e-9
} -returnCodes error -match glob -result {time goes back*}

test fourier-whole-periods {a window that is not whole periods fails} -body {
    lassign [ripple 200e-9 20e-12 1e5 {1 1e-3 0}] times values
    measure::fourier_fit $times $values 50e6 40e-9 150e-9
} -returnCodes error -match glob -result {*not a whole number*}

test fourier-coarse {samples too coarse for the highest harmonic fail} -body {
    lassign [ripple 200e-9 200e-12 1e5 {1 1e-3 0}] times values
    list [catch {measure::fourier_fit $times $values 50e6 40e-9 160e-9}] \
        [catch {measure::fourier_fit $times $values 50e6 40e-9 160e-9 {1 3}} message] $message
} -result {0 1 {the samples step by up to 2e-10 s, over a fiftieth of the period of harmonic 3}}

test fourier-garbled {a word, a short column, a window outside the samples or a bad harmonic fails} -body {
    lassign [ripple 200e-9 20e-12 1e5 {1 1e-3 0}] times values
    list [catch {measure::fourier_fit $times [lreplace $values 9 9 nan] 50e6 40e-9 160e-9}] \
        [catch {measure::fourier_fit $times [lrange $values 0 end-1] 50e6 40e-9 160e-9}] \
        [catch {measure::fourier_fit $times $values 50e6 40e-9 220e-9}] \
        [catch {measure::fourier_fit $times $values 50e6 40e-9 160e-9 {1 1}}] \
        [catch {measure::fourier_fit $times $values 50e6 40e-9 160e-9 {0.5}}]
} -result {1 1 1 1 1}

test fourier-spikes {a train of decaying spikes on a ramp leaves the ramp's slope exact and the spikes' fundamental} -body {
    # 1 mV spikes decaying with 4 ns each 20 ns, whose fundamental is 2 mV tau f / sqrt(1 + (2 pi f tau)^2) x
    # (1 - exp(-T / tau)) / (T f) for T = 20 ns, with many harmonics beyond the fitted ones
    set times {}
    set values {}
    for {set i 0} {$i <= 10000} {incr i} {
        set time [expr {$i * 20e-12}]
        lappend times $time
        lappend values [expr {2.5e3 * $time + 1e-3 * exp(-fmod($time + 10e-12, 20e-9) / 4e-9)}]
    }
    set fit [measure::fourier_fit $times $values 50e6 20e-9 180e-9]
    set tau 4e-9
    set expected [expr {2e-3 * $tau * 50e6 * (1 - exp(-20e-9 / $tau)) / sqrt(1 + (2 * acos(-1) * 50e6 * $tau) ** 2)}]
    list [format %.5f [expr {[dict get $fit slope] / 2.5e3}]] \
        [format %.3f [expr {[lindex [dict get $fit amplitudes] 0] / $expected}]]
} -result {1.00000 1.000}

# BALANCE

# Runs the balance search on y(x) from x = 0 and returns {root runs}, in ps.
proc balance {function} {
    set points {}
    set x 0.0
    for {set run 1} {$run <= 12} {incr run} {
        lappend points $x [apply $function $x]
        set step [measure::balance_step $points 0.8e6 2e-12 200e-12]
        if {[lindex $step 0] eq "root"} {
            return [list [format %.1f [expr {[lindex $step 1] * 1e12}]] $run]
        }
        set x [lindex $step 1]
    }
    return "no root in 12 runs"
}

test balance-linear {a straight line through +3 ps is found at +3 ps from either side} -body {
    list [balance {x {expr {1e6 * ($x - 3e-12)}}}] [balance {x {expr {1e6 * ($x + 25e-12)}}}]
} -result {{3.0 3} {-25.0 3}}

test balance-kinked {a drift four times as steep above its zero as below is found within the tolerance} -body {
    lassign [balance {x {expr {$x > 3.5e-12 ? 1.6e6 * ($x - 3.5e-12) : 0.4e6 * ($x - 3.5e-12)}}}] root runs
    list [expr {abs($root - 3.5) <= 2}] [expr {$runs <= 7}]
} -result {1 1}

test balance-falling {a drift that falls where x rises fails} -body {
    measure::balance_step {0 1e-6 -10e-12 -4e-6 30e-12 -3e-6} 0.8e6 2e-12 200e-12
} -returnCodes error -match glob -result {y does not rise*}

test balance-garbled {a word, an odd list or a slope that is not positive fails} -body {
    list [catch {measure::balance_step {0 nine} 0.8e6 2e-12 200e-12}] \
        [catch {measure::balance_step {0 1e-6 5e-12} 0.8e6 2e-12 200e-12}] \
        [catch {measure::balance_step {0 1e-6} 0 2e-12 200e-12}]
} -result {1 1 1}

# STANDBY

test edge-count-known {a square has two crossings a period, four in two periods and none in a flat stretch} -body {
    lassign [square 100e6 0.5 8] times values
    set flat_times {0 1e-9 2e-9 3e-9}
    set flat {0 0.01 0 0.02}
    list [measure::edge_count $times $values 0.5 0 80e-9] [measure::edge_count $times $values 0.5 60e-9 80e-9] \
        [measure::edge_count $flat_times $flat 0.5 0 3e-9]
} -result {16 4 0}

test edge-count-garbled {a word, an empty window or a window beyond the waveform fails} -body {
    lassign [square 100e6 0.5 8] times values
    list [catch {measure::edge_count $times [lreplace $values 3 3 high] 0.5 0 80e-9}] \
        [catch {measure::edge_count $times $values 0.5 40e-9 40e-9}] \
        [catch {measure::edge_count $times $values 0.5 0 90e-9}]
} -result {1 1 1}

test wrong-sign-known {a lagging divider that adds charge is right, one that takes charge wrong} -body {
    list [measure::wrong_sign 500e-12 1e-15 14e-15 0.1e-15] [measure::wrong_sign 500e-12 1e-15 -12e-15 0.1e-15]
} -result {0 1}

test wrong-sign-both-orders {a leading divider reads the other way round} -body {
    list [measure::wrong_sign -500e-12 1e-15 -12e-15 0.1e-15] [measure::wrong_sign -500e-12 1e-15 14e-15 0.1e-15]
} -result {0 1}

test wrong-sign-undecided {a move within three times the noise, or no error, fails} -body {
    list [catch {measure::wrong_sign 5e-12 0 0.2e-15 0.1e-15} message] [string match "*within three times*" $message] \
        [catch {measure::wrong_sign 0 1e-15 14e-15 0.1e-15}] [measure::wrong_sign 5e-12 0 0.4e-15 -0.1e-15]
} -result {1 1 1 0}

test wrong-sign-garbled {a word or a missing value fails} -body {
    list [catch {measure::wrong_sign 5e-12 0 high 0.1e-15}] [catch {measure::wrong_sign 5e-12 0 0.4e-15}]
} -result {1 1}

test balance-known {a charge of 2 fC a ps through zero at +25 ps, and a slope unequal either side} -body {
    list [format %.2f [expr {[measure::balance_point {-80e-12 -210e-15 -20e-12 -90e-15 40e-12 30e-15 100e-12 150e-15}] \
        * 1e12}]] [format %.2f [expr {[measure::balance_point {0 -10e-15 40e-12 70e-15}] * 1e12}]]
} -result {25.00 5.00}

test balance-negative {a balance ahead of the reference reads negative} -body {
    format %.2f [expr {[measure::balance_point {-80e-12 -30e-15 -20e-12 90e-15 40e-12 210e-15}] * 1e12}]
} -result {-65.00}

test balance-garbled {values that fall, miss zero, a word or a lone point fail} -body {
    list [catch {measure::balance_point {-20e-12 90e-15 40e-12 -30e-15}} message] [string match "*does not rise*" $message] \
        [catch {measure::balance_point {-20e-12 10e-15 40e-12 30e-15}} message] [string match "*cross zero*" $message] \
        [catch {measure::balance_point {-20e-12 low 40e-12 30e-15}}] [catch {measure::balance_point {0 1e-15}}]
} -result {1 1 1 1 1 1}

cleanupTests
