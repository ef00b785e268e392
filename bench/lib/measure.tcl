# Waveform measurements for the Ankiro benches: edge times, frequency count, phase error, tuning figures.

namespace eval measure {
    namespace export read_table crossings frequency phase_errors window pick_worst band_overlap average
}

# TABLE FILES

# Reads an ngspice wrdata file written with wr_singlescale and wr_vecnames: a header of names, then rows of numbers.
# Returns a dict from column name to a list of values. Anything else in the file is an error.
proc measure::read_table {path} {
    if {![file exists $path]} {
        error "no table $path"
    }
    set stream [open $path r]
    set lines [split [string trim [read $stream]] "\n"]
    close $stream
    if {[llength $lines] < 3} {
        error "table $path has [llength $lines] lines, too few for a waveform"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] < 2 || [string is double -strict [lindex $names 0]]} {
        error "table $path has no header of names"
    }
    set columns [lrepeat [llength $names] {}]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "table $path line $number has [llength $fields] fields for [llength $names] names"
        }
        set index 0
        foreach field $fields {
            if {![string is double -strict $field] || [string match -nocase *nan* $field] || [string match -nocase *inf* $field]} {
                error "table $path line $number holds '$field', not a number"
            }
            lset columns $index end+1 $field
            incr index
        }
    }
    set table [dict create]
    foreach name $names column $columns {
        dict set table $name $column
    }
    return $table
}

proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "no column $name; there are [dict keys $table]"
    }
    return [dict get $table $name]
}

# EDGES

# Times at which the waveform crosses the level in one direction (rise or fall), interpolated linearly.
proc measure::crossings {times values level direction} {
    if {[llength $times] != [llength $values]} {
        error "[llength $times] times for [llength $values] values"
    }
    if {$direction ni {rise fall}} {
        error "direction is rise or fall, not $direction"
    }
    set found {}
    set previous_time [lindex $times 0]
    set previous [expr {[lindex $values 0] - $level}]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set present [expr {$value - $level}]
        set rising [expr {$previous < 0 && $present >= 0}]
        set falling [expr {$previous > 0 && $present <= 0}]
        if {($direction eq "rise" && $rising) || ($direction eq "fall" && $falling)} {
            lappend found [expr {$previous_time + ($time - $previous_time) * $previous / ($previous - $present)}]
        }
        set previous_time $time
        set previous $present
    }
    return $found
}

# Edge times inside [start, stop].
proc measure::window {edges start stop} {
    set kept {}
    foreach edge $edges {
        if {$edge >= $start && $edge <= $stop} {
            lappend kept $edge
        }
    }
    return $kept
}

# FREQUENCY

# Mean frequency from the first to the last rising crossing inside the window, by counting whole cycles.
proc measure::frequency {times values level start stop} {
    set edges [window [crossings $times $values $level rise] $start $stop]
    if {[llength $edges] < 3} {
        error "[llength $edges] rising edges between $start and $stop, too few for a frequency"
    }
    return [expr {([llength $edges] - 1) / ([lindex $edges end] - [lindex $edges 0])}]
}

# PHASE ERROR

# Time of each divider edge less that of the nearest reference edge: positive where the divider lags.
proc measure::phase_errors {reference_edges divider_edges} {
    if {[llength $reference_edges] == 0 || [llength $divider_edges] == 0} {
        error "phase error needs reference and divider edges"
    }
    set errors {}
    foreach divider $divider_edges {
        set best {}
        foreach reference $reference_edges {
            set difference [expr {$divider - $reference}]
            if {$best eq {} || abs($difference) < abs($best)} {
                set best $difference
            }
        }
        lappend errors $best
    }
    return $errors
}

# STATISTICS

# Mean of a waveform over [start, stop], by trapezoids over its own time steps.
proc measure::average {times values start stop} {
    if {$stop <= $start} {
        error "empty window $start to $stop"
    }
    set area 0.0
    set covered 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        set left [expr {max($t0, $start)}]
        set right [expr {min($t1, $stop)}]
        if {$right <= $left} {
            continue
        }
        set slope [expr {($v1 - $v0) / ($t1 - $t0)}]
        set a [expr {$v0 + $slope * ($left - $t0)}]
        set b [expr {$v0 + $slope * ($right - $t0)}]
        set area [expr {$area + 0.5 * ($a + $b) * ($right - $left)}]
        set covered [expr {$covered + $right - $left}]
    }
    if {$covered < 0.999 * ($stop - $start)} {
        error "the waveform covers [format %.3g $covered] s of the window of [format %.3g [expr {$stop - $start}]] s"
    }
    return [expr {$area / $covered}]
}

# The worst of a list of named values: least for min, greatest for max. Returns {name value}.
proc measure::pick_worst {pairs sense} {
    if {$sense ni {min max}} {
        error "sense is min or max, not $sense"
    }
    if {[llength $pairs] == 0 || [llength $pairs] % 2} {
        error "pick_worst needs name and value pairs"
    }
    set worst {}
    foreach {name value} $pairs {
        if {![string is double -strict $value]} {
            error "$name has no value ($value)"
        }
        if {$worst eq {} || ($sense eq "min" && $value < [lindex $worst 1]) || ($sense eq "max" && $value > [lindex $worst 1])} {
            set worst [list $name $value]
        }
    }
    return $worst
}

# TUNING

# Overlap of two adjacent bands, each given as {lowest highest}, in percent of the wider band's span.
# A gap between them gives a negative overlap.
proc measure::band_overlap {lower upper} {
    lassign $lower low_min low_max
    lassign $upper high_min high_max
    if {$low_max <= $low_min || $high_max <= $high_min} {
        error "a band tunes the wrong way or not at all: $lower $upper"
    }
    set span [expr {max($low_max - $low_min, $high_max - $high_min)}]
    return [expr {100.0 * ($low_max - $high_min) / $span}]
}

# LOOP GAIN

# Unity-gain frequency and phase margin of a loop gain given as a Bode table (frequency, gain in dB, continuous
# phase in degrees, where 0 degrees is negative feedback). Takes the first fall through 0 dB, interpolated on log f.
proc measure::loop_margin {frequencies gains phases} {
    if {[llength $frequencies] != [llength $gains] || [llength $frequencies] != [llength $phases]} {
        error "[llength $frequencies] frequencies, [llength $gains] gains and [llength $phases] phases"
    }
    if {[llength $frequencies] < 2} {
        error "a loop margin needs at least two points"
    }
    foreach frequency $frequencies gain $gains phase $phases {
        foreach value [list $frequency $gain $phase] {
            if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
                error "'$value' in the Bode table is not a number"
            }
        }
        if {$frequency <= 0} {
            error "frequency $frequency is not positive"
        }
    }
    if {[lindex $gains 0] <= 0} {
        error "the loop gain starts at [lindex $gains 0] dB, below unity"
    }
    foreach f0 [lrange $frequencies 0 end-1] f1 [lrange $frequencies 1 end] \
            g0 [lrange $gains 0 end-1] g1 [lrange $gains 1 end] \
            p0 [lrange $phases 0 end-1] p1 [lrange $phases 1 end] {
        if {$g0 > 0 && $g1 <= 0} {
            set share [expr {double($g0) / ($g0 - $g1)}]
            set crossing [expr {10 ** (log10($f0) + $share * (log10($f1) - log10($f0)))}]
            return [list $crossing [expr {180.0 + $p0 + $share * ($p1 - $p0)}]]
        }
    }
    error "the loop gain does not fall through 0 dB below [lindex $frequencies end] Hz"
}

package provide measure 1.0
