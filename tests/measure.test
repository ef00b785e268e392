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
    lassign [measure::loop_margin {1e6 1e7 1e8 1e9} {20 -20 3 -5} {-90 -120 -300 -360}] crossing margin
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
    measure::loop_margin {1e6 1e7 1e8} {40 20 1} {-90 -90 -95}
} -returnCodes error -match glob -result {*does not fall through 0 dB*}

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

cleanupTests
