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

# SEARCH COUNTS

# Rising edges from `first`: `count` periods of `early`, then `count` of `late`.
proc turning_edges {early late count {first 40e-9}} {
    set edges [list $first]
    foreach period [concat [lrepeat $count $early] [lrepeat $count $late]] {
        lappend edges [expr {[lindex $edges end] + $period}]
    }
    return $edges
}

test count-spread-known {eight cycles of 1.25 ns count 800 MHz with halves in step} -body {
    lassign [phases::count_spread [turning_edges 1.25e-9 1.25e-9 6] 40e-9 8] frequency spread
    list [format %.4f [expr {$frequency / 1e6}]] [format %.6f $spread]
} -result {800.0000 0.000000}

test count-spread-both-orders {a period of 1.25 ns turning to 1.26 ns, or back, moves by 0.797 % of the count} -body {
    lmap edges [list [turning_edges 1.25e-9 1.26e-9 4] [turning_edges 1.26e-9 1.25e-9 4]] {
        lassign [phases::count_spread $edges 40e-9 8] frequency spread
        format "%.3f %.4f" [expr {$frequency / 1e6}] [expr {100 * $spread}]
    }
} -result {{796.813 0.7968} {796.813 0.7968}}

test count-spread-garbled {too few edges, edges out of order or a word fail} -body {
    list [catch {phases::count_spread [turning_edges 1.25e-9 1.25e-9 3] 40e-9 8}] \
        [catch {phases::count_spread [lreverse [turning_edges 1.25e-9 1.25e-9 6]] 40e-9 8}] \
        [catch {phases::count_spread [lreplace [turning_edges 1.25e-9 1.25e-9 6] 3 3 edge] 40e-9 8}]
} -result {1 1 1}

test settle-time-known {a 1 % step waits 6 ns and then 7 ns for each factor e over 0.01 %, either sign} -body {
    lmap step {0.01 -0.01 5e-5} {format %.3f [expr {1e9 * [phases::settle_time $step 1e-4 6e-9 7e-9]}]}
} -result {38.236 38.236 6.000}

test settle-time-garbled {a word, or a time constant or tolerance of zero, fails} -body {
    list [catch {phases::settle_time step 1e-4 6e-9 7e-9}] [catch {phases::settle_time 0.01 1e-4 6e-9 0}] \
        [catch {phases::settle_time 0.01 0 6e-9 7e-9}]
} -result {1 1 1}

# ONE NGSPICE SESSION

set rc "rc\nvin in 0 dc 1\nr1 in out 1k\nc1 out 0 1p"
proc last_row {file} {
    set table [measure::read_table $file]
    list [format %.1f [expr {1e9 * [lindex [measure::column $table time] end]}]] \
        [format %.3f [lindex [measure::column $table v(out)] end]]
}

test session-steps {a source stepped between two stops of one transient, then the run judged} -setup {
    set saved [array get env]
    set env(SIGNOFF_DIR) [makeDirectory session_runs]
} -body {
    set session [phases::session_open steps $rc]
    set first [phases::session_data session {"stop when time > 10n" "tran 0.1n 1u"} v(out)]
    set second [phases::session_data session {"delete all" "alter vin dc=2" "stop when time > 20n" "resume"} v(out)]
    set run [phases::session_close $session]
    list {*}[last_row $first] {*}[last_row $second] [expr {[dict get $run cpu_seconds] >= 0}]
} -cleanup {
    array unset env
    array set env $saved
    removeDirectory session_runs
} -result {10.0 1.000 20.0 2.000 1}

test session-ended {a session whose ngspice has quit, or whose log holds an error, fails} -setup {
    set saved [array get env]
    set env(SIGNOFF_DIR) [makeDirectory session_runs]
} -body {
    set session [phases::session_open quits $rc]
    phases::session_send $session quit
    set ended [catch {phases::session_data session {"op"} v(out)} message]
    catch {close [dict get $session pipe]}
    set session [phases::session_open broken "$rc\nxnone in 0 nocell"]
    set broken [catch {phases::session_close $session} other]
    list $ended [string match "*ended before writing*" $message] $broken [string match "*run broken failed*" $other]
} -cleanup {
    array unset env
    array set env $saved
    removeDirectory session_runs
} -result {1 1 1 1}

cleanupTests
