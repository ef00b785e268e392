package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. bench lib phases.tcl]

set bench [file normalize [file join [file dirname [info script]] .. bench phases.tcl]]

# HEADERS

proc header {switch {factor 1} {seed 7}} {
    set lines [list "* tt sample $seed" ".param MC_MM_SWITCH=$switch" ".param MC_PR_SWITCH=0" \
        ".param mismatch_factor=$factor" ".include models_fet.spice"]
    if {$seed ne ""} {
        lappend lines ".option seed=$seed "
    }
    return [join $lines "\n"]
}

test mismatch-seeded-on {a seeded sample with mismatch on holds} -body {
    phases::mismatch [header 1] 7
} -result 1

test mismatch-seeded-off {a seeded sample with the switch at 0 fails} -body {
    phases::mismatch [header 0] 7
} -returnCodes error -match glob -result {*seed 7*MC_MM_SWITCH = 0*without mismatch*}

test mismatch-seeded-missing {a seeded sample whose header never sets the switch fails} -body {
    phases::mismatch ".param mismatch_factor=1\n.option seed=7" 7
} -returnCodes error -match glob -result {*without mismatch*}

test mismatch-seeded-no-factor {a seeded sample at a mismatch factor of 0 fails} -body {
    phases::mismatch [header 1 0] 7
} -returnCodes error -match glob -result {*mismatch_factor = 0*}

test mismatch-seeded-wrong-seed {a header with another seed, or none, fails} -body {
    list [catch {phases::mismatch [header 1 1 8] 7}] [catch {phases::mismatch [header 1 1 {}] 7}]
} -result {1 1}

test mismatch-nominal {no seed and the switch at 0, or not set, is the nominal run} -body {
    list [phases::mismatch [header 0 1 {}] {}] [phases::mismatch ".include models_fet.spice" {}]
} -result {0 0}

test mismatch-unseeded-on {mismatch with no seed fails} -body {
    phases::mismatch [header 1 1 {}] {}
} -returnCodes error -match glob -result {*no seed*}

test mismatch-garbled {a switch set twice or to another value fails} -body {
    list [catch {phases::mismatch "[header 1]\n.param MC_MM_SWITCH=1" 7}] \
        [catch {phases::mismatch [header 2] 7}] [catch {phases::mismatch [header 2 1 {}] {}}]
} -result {1 1 1}

# The bench itself, on a seeded sample whose header has the switch forced off. It must stop at the check, before the
# first deck is written, so no simulator is needed.
test bench-mismatch-forced-off {a bench run of a seeded sample with mismatch off fails before any deck} -setup {
    set folder [makeDirectory bench_forced_off]
    set path [makeFile [header 0 1 3] header.spice $folder]
    set saved [array get env]
    array set env [list SIGNOFF_HEADER $path SIGNOFF_NETLIST [file join $folder cells.spice] SIGNOFF_DIR $folder \
        SIGNOFF_CORNER tt SIGNOFF_PROCESS tt SIGNOFF_VDD 1.8 SIGNOFF_TEMP 27 SIGNOFF_SEED 3]
} -body {
    set status [catch {exec [info nameofexecutable] $bench 2>@1} output]
    list $status [string match "*seed 3*without mismatch*" $output] [llength [glob -nocomplain -directory $folder *.sp]]
} -cleanup {
    array unset env
    array set env $saved
    removeDirectory bench_forced_off
} -result {1 1 0}

# SYNTHETIC PHASES

# Rising edges of eight phases over `count` cycles of `period` from `first`; `shift` delays phase 1 by a fixed amount
# plus `drift` for each cycle.
proc phase_edges {period count {first 1e-9} {shift 0.0} {drift 0.0}} {
    set edges {}
    for {set phase 0} {$phase < 8} {incr phase} {
        set list {}
        for {set cycle 0} {$cycle < $count} {incr cycle} {
            set edge [expr {$first + $cycle * $period + $phase * $period / 8}]
            if {$phase == 1} {
                set edge [expr {$edge + $shift + $cycle * $drift}]
            }
            lappend list $edge
        }
        lappend edges $list
    }
    return $edges
}

proc picoseconds {values} {
    set result {}
    foreach value $values {
        lappend result [format %.3f [expr {$value * 1e12}]]
    }
    return $result
}

test settled-known {a steady 3 ps delay of phase 1 shows in spacings 0 and 1, with no drift} -body {
    set edges [phase_edges 1.25e-9 20 1e-9 3e-12]
    lassign [phases::settled_spacings $edges 5e-9 8 0.1e-12] spacings drift
    set anchors [phases::count_edges $edges 5e-9 8]
    list [picoseconds $spacings] [format %.3f [expr {$drift * 1e12}]] [llength $anchors] \
        [format %.4f [expr {[lindex $anchors 0] * 1e9}]] [format %.4f [expr {[lindex $anchors end] * 1e9}]]
} -result {{159.250 153.250 156.250 156.250 156.250 156.250 156.250 156.250} 0.000 9 6.0000 16.0000}

test settled-drifting {phase 1 moving 0.05 ps a cycle fails over 8 cycles, the halves 0.2 ps apart} -body {
    phases::settled_spacings [phase_edges 1.25e-9 20 1e-9 0 0.05e-12] 5e-9 8 0.1e-12
} -returnCodes error -match glob -result {*0.200 ps*not settled*}

test settled-slow-drift {0.02 ps a cycle stays within 0.1 ps and reads the mean} -body {
    lassign [phases::settled_spacings [phase_edges 1.25e-9 20 1e-9 0 0.02e-12] 5e-9 8 0.1e-12] spacings drift
    list [lindex [picoseconds $spacings] 0] [format %.3f [expr {$drift * 1e12}]]
} -result {156.400 0.080}

test settled-short {a run that stops before the count ends, or a count odd or under two cycles, fails} -body {
    set edges [phase_edges 1.25e-9 10]
    list [catch {phases::settled_spacings $edges 5e-9 8 0.1e-12}] [catch {phases::settled_spacings $edges 2e-9 7 0.1e-12}] \
        [catch {phases::settled_spacings $edges 2e-9 0 0.1e-12}] [catch {phases::settled_spacings $edges 2e-9 4 0.1e-12}]
} -result {1 1 1 0}

# FREQUENCY

test count-frequency-known {nine edges 1.25 ns apart count 800 MHz} -body {
    format %.6f [expr {[phases::count_frequency [lindex [phase_edges 1.25e-9 9] 0]] / 1e6}]
} -result 800.000000

test count-frequency-garbled {two edges, edges out of order or a word fail} -body {
    list [catch {phases::count_frequency {1e-9 2e-9}}] [catch {phases::count_frequency {3e-9 2e-9 1e-9}}] \
        [catch {phases::count_frequency {1e-9 x 3e-9}}]
} -result {1 1 1}

test frequency-within {0.05 % fast holds a 0.1 % bound and reads +0.05 %} -body {
    format %.4f [expr {100 * [phases::require_frequency 800.4e6 800e6 1e-3]}]
} -result 0.0500

test frequency-beyond {0.15 % slow fails a 0.1 % bound, and so does a word} -body {
    list [catch {phases::require_frequency 798.8e6 800e6 1e-3}] [catch {phases::require_frequency nan 800e6 1e-3}] \
        [catch {phases::frequency_miss 0 800e6}]
} -result {1 1 1}

cleanupTests
