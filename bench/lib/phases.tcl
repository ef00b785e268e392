# Phase spacing bench of Ankiro: checks of the sample, the frequency and the settling of the count.

source [file join [file dirname [info script]] measure.tcl]

namespace eval phases {}

# MISMATCH OF THE SAMPLE

# Value of a .param or .option card in the header, or the default where the header does not set it. A card set more
# than once fails.
proc phases::header_setting {header card name default} {
    set found [regexp -all -inline -line -nocase "^\\s*\\.$card\\s+$name\\s*=\\s*(\\S+)\\s*\$" $header]
    if {[llength $found] > 2} {
        error "the header sets $name [expr {[llength $found] / 2}] times"
    }
    return [expr {[llength $found] ? [lindex $found 1] : $default}]
}

# Whether the header switches the kit's mismatch on. A seeded sample must run with mismatch, at a mismatch factor
# above zero and with its own seed. Mismatch without a seed cannot be repeated. Both fail.
proc phases::mismatch {header seed} {
    set switch [header_setting $header param MC_MM_SWITCH 0]
    if {$switch ni {0 1}} {
        error "the header sets MC_MM_SWITCH to '$switch', not 0 or 1"
    }
    if {$seed eq ""} {
        if {$switch == 1} {
            error "mismatch is on with no seed, so the sample cannot be repeated"
        }
        return 0
    }
    if {$switch != 1} {
        error "the sample with seed $seed runs with MC_MM_SWITCH = $switch, so without mismatch"
    }
    set factor [header_setting $header param mismatch_factor 1]
    if {![string is double -strict $factor] || $factor <= 0} {
        error "the sample with seed $seed runs with mismatch_factor = $factor"
    }
    if {[header_setting $header option seed {}] ne $seed} {
        error "the sample with seed $seed has a header that does not set that seed"
    }
    return 1
}

# FREQUENCY

# Relative miss of a counted frequency against the target.
proc phases::frequency_miss {frequency target} {
    measure::require_numbers [list $frequency $target] "frequency or target"
    if {$frequency <= 0 || $target <= 0} {
        error "frequency $frequency and target $target must be positive"
    }
    return [expr {$frequency / $target - 1}]
}

# Mean frequency from the first to the last of a list of rising edges.
proc phases::count_frequency {edges} {
    measure::require_numbers $edges "edge time"
    if {[llength $edges] < 3} {
        error "[llength $edges] rising edges, too few for a frequency"
    }
    if {[lindex $edges end] <= [lindex $edges 0]} {
        error "the edges do not rise in time"
    }
    return [expr {([llength $edges] - 1) / ([lindex $edges end] - [lindex $edges 0])}]
}

# The same miss, which must lie within the bound.
proc phases::require_frequency {frequency target bound} {
    set miss [frequency_miss $frequency $target]
    measure::require_numbers [list $bound] "frequency bound"
    if {!(abs($miss) <= $bound)} {
        error [format "%.4f MHz misses %.1f MHz by %+.3f %%, beyond %.3f %%" [expr {$frequency / 1e6}] \
            [expr {$target / 1e6}] [expr {100 * $miss}] [expr {100 * $bound}]]
    }
    return $miss
}

# SETTLED SPACINGS

# The first cycles + 1 rising edges of phase 0 at or after `start`, which bound `cycles` whole cycles.
proc phases::count_edges {edges start cycles} {
    measure::require_numbers [list $start] "start"
    if {![string is integer -strict $cycles] || $cycles < 2 || $cycles % 2} {
        error "the count needs an even number of at least two cycles, not '$cycles'"
    }
    set anchors {}
    foreach edge [lindex $edges 0] {
        if {$edge >= $start && [llength $anchors] <= $cycles} {
            lappend anchors $edge
        }
    }
    if {[llength $anchors] <= $cycles} {
        error "phase 0 rises [llength $anchors] times from $start s, too few for $cycles whole cycles"
    }
    return $anchors
}

# Mean spacings over the cycles of the count, as measure::phase_spacings gives them, with a check that the ring and
# its buffers have settled: the means over the first and the second half of the cycles may differ by at most `bound`
# for every spacing. Returns {spacings drift}, drift the largest such difference.
proc phases::settled_spacings {edges start cycles bound} {
    measure::require_numbers [list $bound] "bound"
    set anchors [count_edges $edges $start $cycles]
    set first [lindex $anchors 0]
    set middle [lindex $anchors [expr {$cycles / 2}]]
    set last [lindex $anchors end]
    set early [measure::phase_spacings $edges $first $middle]
    set late [measure::phase_spacings $edges $middle $last]
    set drift 0.0
    foreach one $early other $late {
        set drift [expr {max($drift, abs($other - $one))}]
    }
    if {$drift > $bound} {
        error [format "the spacings move by up to %.3f ps from the first half of the count to the second, more than\
            %.3f ps, so the ring and its buffers had not settled" [expr {$drift * 1e12}] [expr {$bound * 1e12}]]
    }
    return [list [measure::phase_spacings $edges $first $last] $drift]
}
