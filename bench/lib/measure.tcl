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
# A gap between them gives a negative overlap. An upper band that does not lie above the lower one at both ends gives
# the larger of its two shortfalls, as a negative overlap, since otherwise bands in the wrong order read as a wide
# overlap.
proc measure::band_overlap {lower upper} {
    lassign $lower low_min low_max
    lassign $upper high_min high_max
    foreach value [list $low_min $low_max $high_min $high_max] {
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "'$value' is not a frequency"
        }
    }
    if {$low_max <= $low_min || $high_max <= $high_min} {
        error "a band tunes the wrong way or not at all: $lower $upper"
    }
    set span [expr {max($low_max - $low_min, $high_max - $high_min)}]

    # BANDS OUT OF ORDER
    if {$high_min <= $low_min || $high_max <= $low_max} {
        return [expr {100.0 * min($high_min - $low_min, $high_max - $low_max) / $span}]
    }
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

    # An inverted loop starts near 180 degrees and would read as a wide margin
    if {abs([lindex $phases 0]) > 45} {
        error "the loop gain starts at [lindex $phases 0] degrees, more than 45 from negative feedback"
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

# PHASE SPACING

# Mean spacing from the rising edge of each phase to that of the next, and from the last phase to the following edge
# of phase 0, over the whole cycles of phase 0 inside [start, stop]. edges holds one list of rising edge times per
# phase, phase 0 first. Every phase must rise exactly once in each cycle, and after the phase before it.
proc measure::phase_spacings {edges start stop} {
    set count [llength $edges]
    if {$count < 2} {
        error "phase spacing needs at least two phases, not $count"
    }
    foreach phase_edges $edges {
        foreach edge $phase_edges {
            if {![string is double -strict $edge] || [string match -nocase *nan* $edge] || [string match -nocase *inf* $edge]} {
                error "edge time '$edge' is not a number"
            }
        }
    }
    set anchors [window [lindex $edges 0] $start $stop]
    set cycles [expr {[llength $anchors] - 1}]
    if {$cycles < 1} {
        error "phase 0 rises [llength $anchors] times between $start and $stop, too few for a whole cycle"
    }

    set sums [lrepeat $count 0.0]
    foreach begin [lrange $anchors 0 end-1] end [lrange $anchors 1 end] {
        set times [list $begin]
        for {set phase 1} {$phase < $count} {incr phase} {
            set inside {}
            foreach edge [lindex $edges $phase] {
                if {$edge >= $begin && $edge < $end} {
                    lappend inside $edge
                }
            }
            if {[llength $inside] != 1} {
                error "phase $phase rises [llength $inside] times in the cycle of phase 0 that starts at $begin s"
            }
            if {[lindex $inside 0] <= [lindex $times end]} {
                error "phase $phase rises before phase [expr {$phase - 1}] in the cycle that starts at $begin s"
            }
            lappend times [lindex $inside 0]
        }
        lappend times $end
        for {set phase 0} {$phase < $count} {incr phase} {
            set spacing [expr {[lindex $times [expr {$phase + 1}]] - [lindex $times $phase]}]
            lset sums $phase [expr {[lindex $sums $phase] + $spacing}]
        }
    }

    set spacings {}
    foreach sum $sums {
        lappend spacings [expr {$sum / $cycles}]
    }
    return $spacings
}

# The spacing that lies farthest from the nominal one, either way. Returns {index deviation}, the deviation signed
# (positive for a long spacing).
proc measure::spacing_error {spacings nominal} {
    if {![string is double -strict $nominal] || $nominal <= 0} {
        error "nominal spacing '$nominal' is not a positive number"
    }
    if {[llength $spacings] == 0} {
        error "no spacings to judge"
    }
    set magnitudes {}
    set index 0
    foreach spacing $spacings {
        if {![string is double -strict $spacing] || [string match -nocase *nan* $spacing] || [string match -nocase *inf* $spacing]} {
            error "spacing $index is '$spacing', not a number"
        }
        lappend magnitudes $index [expr {abs($spacing - $nominal)}]
        incr index
    }
    set worst [lindex [pick_worst $magnitudes max] 0]
    return [list $worst [expr {[lindex $spacings $worst] - $nominal}]]
}

# START DELAY

# Time from the enable edge to the first rising edge of an oscillator that starts from rest. The edges after it must
# settle: the last `count` periods may spread by at most `spread` of their mean.
proc measure::start_delay {enable edges {count 4} {spread 0.02}} {
    foreach value [concat [list $enable] $edges] {
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "edge time '$value' is not a number"
        }
    }
    set after {}
    foreach edge $edges {
        if {$edge > $enable} {
            lappend after $edge
        }
    }
    if {[llength $after] < $count + 2} {
        error "[llength $after] edges after the enable edge, too few to see a settled period"
    }
    set periods {}
    foreach earlier [lrange $after end-$count end-1] later [lrange $after end-[expr {$count - 1}] end] {
        lappend periods [expr {$later - $earlier}]
    }
    set mean [expr {[tcl::mathop::+ {*}$periods] / $count}]
    set low [tcl::mathfunc::min {*}$periods]
    set high [tcl::mathfunc::max {*}$periods]
    if {$low <= 0 || $high - $low > $spread * $mean} {
        error "the last $count periods run from $low to $high s, not settled"
    }
    return [expr {[lindex $after 0] - $enable}]
}

# CLEAN COUNTS AND LOCK FIGURES

proc measure::require_numbers {values what} {
    foreach value $values {
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "$what '$value' is not a number"
        }
    }
}

# The rising edges inside [start, stop] of a count, at least five of them, from edge times in rising order.
proc measure::counted_edges {edges start stop purpose} {
    require_numbers $edges "edge time"
    require_numbers [list $start $stop] "window"
    if {$stop <= $start} {
        error "empty window $start to $stop"
    }
    if {$edges ne [lsort -real $edges]} {
        error "edge times are not in rising order"
    }
    set inside [window $edges $start $stop]
    if {[llength $inside] < 5} {
        error "[llength $inside] rising edges between $start and $stop, too few for $purpose"
    }
    return $inside
}

# Frequency from the whole cycles inside [start, stop], for a count that must be clean: at least four periods, the
# longest period within `spread` (a fraction of the mean) of the shortest, and no edge missing at either end.
proc measure::steady_frequency {edges start stop spread} {
    require_numbers [list $spread] "spread"
    if {$spread <= 0} {
        error "spread $spread not positive"
    }
    set inside [counted_edges $edges $start $stop "a clean count"]
    set periods {}
    foreach earlier [lrange $inside 0 end-1] later [lrange $inside 1 end] {
        lappend periods [expr {$later - $earlier}]
    }
    set mean [expr {([lindex $inside end] - [lindex $inside 0]) / ([llength $inside] - 1)}]
    set shortest [tcl::mathfunc::min {*}$periods]
    set longest [tcl::mathfunc::max {*}$periods]
    if {$longest - $shortest > $spread * $mean} {
        error [format "periods from %.5g to %.5g s between %.5g and %.5g s, a spread over %.3g of their mean" \
            $shortest $longest $start $stop $spread]
    }
    if {[lindex $inside 0] - $start > 1.5 * $mean || $stop - [lindex $inside end] > 1.5 * $mean} {
        error [format "no edge for over 1.5 periods at an end of the window %.5g to %.5g s" $start $stop]
    }
    return [expr {1.0 / $mean}]
}

# Resolution of a count: the difference in Hz between the frequencies of the first and the second half of the rising
# edges inside [start, stop], the middle edge shared. At least five edges are needed, two periods in each half.
proc measure::count_resolution {edges start stop} {
    set inside [counted_edges $edges $start $stop "two halves of a count"]
    set middle [expr {([llength $inside] - 1) / 2}]
    set last [expr {[llength $inside] - 1}]
    set first [expr {$middle / ([lindex $inside $middle] - [lindex $inside 0])}]
    set second [expr {($last - $middle) / ([lindex $inside end] - [lindex $inside $middle])}]
    return [expr {abs($second - $first)}]
}

# Least-squares polynomial of the given degree through points {x y ...}, in x scaled to [-1, 1] about the middle of
# the points. Returns {middle half coefficients}, the coefficients lowest power first.
proc measure::polynomial_fit {points degree} {
    set xs {}
    set ys {}
    foreach {x y} $points {
        lappend xs $x
        lappend ys $y
    }
    set low [tcl::mathfunc::min {*}$xs]
    set high [tcl::mathfunc::max {*}$xs]
    set middle [expr {($low + $high) / 2.0}]
    set half [expr {($high - $low) / 2.0}]
    if {$half <= 0} {
        error "the points share one x, so they determine no polynomial"
    }
    set size [expr {$degree + 1}]

    # normal equations, then Gaussian elimination with partial pivoting
    set matrix {}
    for {set row 0} {$row < $size} {incr row} {
        set line {}
        for {set column 0} {$column <= $size} {incr column} {
            set sum 0.0
            foreach x $xs y $ys {
                set u [expr {($x - $middle) / $half}]
                set term [expr {$column < $size ? $u ** ($row + $column) : $y * $u ** $row}]
                set sum [expr {$sum + $term}]
            }
            lappend line $sum
        }
        lappend matrix $line
    }
    for {set pivot 0} {$pivot < $size} {incr pivot} {
        set best $pivot
        for {set row $pivot} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $pivot]) > abs([lindex $matrix $best $pivot])} {
                set best $row
            }
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $best]
        lset matrix $best $swap
        set lead [lindex $matrix $pivot $pivot]
        if {abs($lead) < 1e-12} {
            error "the points do not determine a polynomial of degree $degree"
        }
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $pivot} {
                continue
            }
            set factor [expr {[lindex $matrix $row $pivot] / $lead}]
            for {set column $pivot} {$column <= $size} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column] - $factor * [lindex $matrix $pivot $column]}]
            }
        }
    }
    set coefficients {}
    for {set row 0} {$row < $size} {incr row} {
        lappend coefficients [expr {[lindex $matrix $row $size] / [lindex $matrix $row $row]}]
    }
    return [list $middle $half $coefficients]
}

# Value and slope of a fitted polynomial at x.
proc measure::polynomial_at {fit x} {
    lassign $fit middle half coefficients
    set u [expr {($x - $middle) / $half}]
    set value 0.0
    set slope 0.0
    set power 0
    foreach coefficient $coefficients {
        set value [expr {$value + $coefficient * $u ** $power}]
        if {$power > 0} {
            set slope [expr {$slope + $power * $coefficient * $u ** ($power - 1)}]
        }
        incr power
    }
    return [list $value [expr {$slope / $half}]]
}

# Control voltage at which a tuning curve {volts hertz ...} reaches the target, and the local gain (Hz/V) there,
# both from a least-squares polynomial through the points. The points may come in any order. They must rise with
# the control, lie within `residual` (a fraction) of the fit and span the target, since the fit is not extrapolated.
proc measure::curve_point {curve target {degree 2} {residual 0.005}} {
    if {[llength $curve] % 2} {
        error "a tuning curve needs volts and hertz pairs"
    }
    require_numbers [concat $curve [list $target]] "curve point or target"
    if {[llength $curve] / 2 < $degree + 2} {
        error "[expr {[llength $curve] / 2}] points are too few to fit and check a polynomial of degree $degree"
    }
    set pairs {}
    foreach {volts hertz} $curve {
        lappend pairs [list $volts $hertz]
    }
    set points [concat {*}[lsort -real -index 0 $pairs]]
    foreach {volts0 hertz0} [lrange $points 0 end-2] {volts1 hertz1} [lrange $points 2 end] {
        if {$volts1 <= $volts0 || $hertz1 <= $hertz0} {
            error "the curve does not rise with the control between $volts0 and $volts1 V"
        }
    }
    set fit [polynomial_fit $points $degree]
    set offsets {}
    foreach {volts hertz} $points {
        lappend offsets $volts [expr {abs([lindex [polynomial_at $fit $volts] 0] - $hertz) / $hertz}]
    }
    lassign [pick_worst $offsets max] volts off
    if {$off > $residual} {
        error [format "the point at %.4f V lies %.3f %% off the fitted curve" $volts [expr {100 * $off}]]
    }
    set low [lindex $points 0]
    set high [lindex $points end-1]
    set below [expr {[lindex [polynomial_at $fit $low] 0] - $target}]
    set above [expr {[lindex [polynomial_at $fit $high] 0] - $target}]
    if {$below > 0 || $above < 0} {
        error [format "%.3f MHz is outside the fitted curve from %.4f to %.4f V" [expr {$target / 1e6}] $low $high]
    }
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex [polynomial_at $fit $middle] 0] < $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set volts [expr {($low + $high) / 2}]
    set gain [lindex [polynomial_at $fit $volts] 1]
    if {$gain <= 0} {
        error [format "the fitted curve falls at %.4f V" $volts]
    }
    return [list $volts $gain]
}

# Fractional frequency error of the divided output against the reference over whole reference periods, from the
# first divider edge to the last. Each divider edge pairs with its nearest reference edge, and those must be
# consecutive reference edges, so a slipped, missing or extra edge fails. Positive where the output is fast.
proc measure::frequency_error {reference_edges divider_edges} {
    require_numbers [concat $reference_edges $divider_edges] "edge time"
    if {[llength $divider_edges] < 2 || [llength $reference_edges] < 2} {
        error "a frequency error needs at least two reference and two divider edges"
    }
    set reference [lsort -real $reference_edges]
    set paired {}
    foreach divider $divider_edges {
        set nearest 0
        set index 0
        foreach edge $reference {
            if {abs($divider - $edge) < abs($divider - [lindex $reference $nearest])} {
                set nearest $index
            }
            incr index
        }
        if {[llength $paired] && $nearest != [lindex $paired end] + 1} {
            error [format "the divider edge at %.5g s pairs with reference edge %d after edge %d" \
                $divider $nearest [lindex $paired end]]
        }
        lappend paired $nearest
    }
    set divided [expr {[lindex $divider_edges end] - [lindex $divider_edges 0]}]
    set referenced [expr {[lindex $reference [lindex $paired end]] - [lindex $reference [lindex $paired 0]]}]
    return [expr {$referenced / $divided - 1}]
}

# Peak-to-peak wander and signed mean of a list of phase errors. Returns {wander mean}.
proc measure::phase_statistics {errors} {
    if {[llength $errors] == 0} {
        error "no phase errors"
    }
    require_numbers $errors "phase error"
    set wander [expr {[tcl::mathfunc::max {*}$errors] - [tcl::mathfunc::min {*}$errors]}]
    return [list $wander [expr {[tcl::mathop::+ {*}$errors] / double([llength $errors])}]]
}

# Largest difference between two phase-error trajectories, each {time error ...}. Every measured edge is compared
# with the model edge nearest in time, which must lie within half a reference period. Returns {time difference},
# the difference signed (measured less model).
proc measure::trajectory_difference {model measured period} {
    foreach {name trajectory} [list model $model measured $measured] {
        if {[llength $trajectory] < 2 || [llength $trajectory] % 2} {
            error "the $name trajectory needs time and error pairs"
        }
        require_numbers $trajectory "$name trajectory value"
    }
    set worst {}
    foreach {time error} $measured {
        set nearest {}
        foreach {model_time model_error} $model {
            if {$nearest eq {} || abs($model_time - $time) < abs([lindex $nearest 0] - $time)} {
                set nearest [list $model_time $model_error]
            }
        }
        if {abs([lindex $nearest 0] - $time) > $period / 2} {
            error [format "no model edge within half a period of the measured edge at %.5g s" $time]
        }
        set difference [expr {$error - [lindex $nearest 1]}]
        if {$worst eq {} || abs($difference) > abs([lindex $worst 1])} {
            set worst [list $time $difference]
        }
    }
    return $worst
}

# DIVIDER RESTART

# Phase error at the first divided edge after each release of the divider's reset: the time from the release to that
# edge, less n periods of the ring, so negative where the divider leads. The ring's period is its mean over its edges
# in between, at least four periods spread by at most `spread` of their mean. Exactly one divider edge must follow
# each release before the next one, or before the end for the last.
proc measure::restart_errors {releases dividers ring n {spread 0.01}} {
    require_numbers [concat $releases $dividers $ring [list $n $spread]] "edge time, ratio or spread"
    if {![llength $releases]} {
        error "no release edges"
    }
    if {$n < 1 || $n != int($n)} {
        error "the divide ratio $n is not a whole number"
    }
    foreach name {releases dividers ring} {
        set edges [set $name]
        if {$edges ne [lsort -real $edges]} {
            error "the $name edge times are not in rising order"
        }
    }
    set errors {}
    foreach release $releases next [concat [lrange $releases 1 end] [list {}]] {
        set found {}
        foreach edge $dividers {
            if {$edge > $release && ($next eq {} || $edge < $next)} {
                lappend found $edge
            }
        }
        if {[llength $found] != 1} {
            error [format "%d divider edges follow the release at %.5g s, not one" [llength $found] $release]
        }
        set divider [lindex $found 0]
        set inside [window $ring $release $divider]
        if {[llength $inside] < 5} {
            error [format "%d ring edges between the release at %.5g s and the divider edge, too few for a period" \
                [llength $inside] $release]
        }
        set periods {}
        foreach earlier [lrange $inside 0 end-1] later [lrange $inside 1 end] {
            lappend periods [expr {$later - $earlier}]
        }
        set mean [expr {([lindex $inside end] - [lindex $inside 0]) / ([llength $inside] - 1)}]
        if {[tcl::mathfunc::max {*}$periods] - [tcl::mathfunc::min {*}$periods] > $spread * $mean} {
            error [format "the ring's periods after the release at %.5g s spread over %.3g of their mean" \
                $release $spread]
        }
        lappend errors [expr {$divider - $release - $n * $mean}]
    }
    return $errors
}

# Where each release falls in the cycle of a clock: for each release, the fraction of the cycle since the clock's last
# rising edge, and the length of that cycle.
proc measure::release_phases {releases clock} {
    require_numbers [concat $releases $clock] "edge time"
    if {$clock ne [lsort -real $clock]} {
        error "the clock edge times are not in rising order"
    }
    set phases {}
    foreach release $releases {
        set before {}
        set after {}
        foreach edge $clock {
            if {$edge <= $release} {
                set before $edge
            } elseif {$after eq {}} {
                set after $edge
            }
        }
        if {$before eq {} || $after eq {}} {
            error [format "the release at %.5g s does not lie between two clock edges" $release]
        }
        lappend phases [list [expr {($release - $before) / ($after - $before)}] [expr {$after - $before}]]
    }
    return $phases
}

# Least and greatest restart error over the whole cycle, from errors at releases with their {phase cycle} pairs. The
# error falls one for one with the release's delay until the release comes too late for the edge that would take it,
# so the least lies no further below the least measured than the phase up to the next release, and the greatest no
# further above the greatest measured than the phase back to the release before.
proc measure::restart_extremes {errors phases} {
    require_numbers [concat $errors {*}$phases] "error or phase"
    if {![llength $errors] || [llength $errors] != [llength $phases]} {
        error "[llength $errors] errors for [llength $phases] release phases"
    }
    foreach pair $phases {
        if {[llength $pair] != 2 || [lindex $pair 0] < 0 || [lindex $pair 0] >= 1 || [lindex $pair 1] <= 0} {
            error "'$pair' is not a phase from 0 up to 1 and a positive cycle"
        }
    }
    set least [lindex [lsort -real -indices $errors] 0]
    set greatest [lindex [lsort -real -indices $errors] end]
    lassign [lindex $phases $least] phase cycle
    set ahead 1.0
    foreach pair $phases {
        set distance [expr {fmod([lindex $pair 0] - $phase + 1.0, 1.0)}]
        if {$distance > 0 && $distance < $ahead} {
            set ahead $distance
        }
    }
    set low [expr {[lindex $errors $least] - $ahead * $cycle}]
    lassign [lindex $phases $greatest] phase cycle
    set behind 1.0
    foreach pair $phases {
        set distance [expr {fmod($phase - [lindex $pair 0] + 1.0, 1.0)}]
        if {$distance > 0 && $distance < $behind} {
            set behind $distance
        }
    }
    return [list $low [expr {[lindex $errors $greatest] + $behind * $cycle}]]
}

# Largest gap between phases around a cycle, each phase a fraction from 0 up to 1.
proc measure::phase_gap {phases} {
    require_numbers $phases "phase"
    if {![llength $phases]} {
        error "no phases"
    }
    set sorted [lsort -real $phases]
    if {[lindex $sorted 0] < 0 || [lindex $sorted end] >= 1} {
        error "a phase lies outside 0 to 1: $phases"
    }
    set gap [expr {1 + [lindex $sorted 0] - [lindex $sorted end]}]
    foreach earlier [lrange $sorted 0 end-1] later [lrange $sorted 1 end] {
        set gap [expr {max($gap, $later - $earlier)}]
    }
    return $gap
}

# LOOP DYNAMICS

# First-order lag from a control waveform to the frequency of an oscillator, from its edge times around a step of the
# control at `start`. The edges in the `before` ahead of the step give the resting period and phase, and the
# control's mean there its resting value. Every later edge departs from the resting edges by -K Y / f0, where Y is
# the integral since the step of the control's change passed through a lag tau. Returns {tau K rms}: tau in s up to
# `longest`, K in Hz per unit of control, rms the residual of the fit in s. The residual must stay under 2 % of the
# largest departure, so a response that is not a first-order lag fails.
proc measure::lag_fit {edges times values start before {longest 100e-9}} {
    require_numbers [concat $edges $times $values [list $start $before $longest]] "edge, sample, window or lag"
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "[llength $times] sample times for [llength $values] values"
    }
    foreach name {edges times} {
        if {[set $name] ne [lsort -real [set $name]]} {
            error "the $name are not in rising order"
        }
    }
    if {$before <= 0 || $longest <= 0} {
        error "the window before the step and the longest lag must be positive"
    }

    # RESTING EDGES
    set early [window $edges [expr {$start - $before}] $start]
    set count [llength $early]
    if {$count < 5} {
        error "$count edges in the window before the step, too few for a resting period"
    }
    set mean_index [expr {($count - 1) / 2.0}]
    set mean_time [expr {[tcl::mathop::+ {*}$early] / $count}]
    set numerator 0.0
    set denominator 0.0
    set index 0
    foreach edge $early {
        set numerator [expr {$numerator + ($index - $mean_index) * ($edge - $mean_time)}]
        set denominator [expr {$denominator + ($index - $mean_index) ** 2}]
        incr index
    }
    set period [expr {$numerator / $denominator}]
    set origin [expr {$mean_time - $mean_index * $period}]
    set rest [average $times $values [expr {$start - $before}] $start]

    # DEPARTURES AFTER THE STEP
    set late {}
    foreach edge $edges {
        if {$edge > [lindex $early end]} {
            lappend late $edge
        }
    }
    if {[llength $late] < 10} {
        error "[llength $late] edges after the step, too few for a lag"
    }
    set previous [lindex $early end]
    set departures {}
    set index $count
    foreach edge $late {
        if {$edge - $previous < 0.5 * $period || $edge - $previous > 1.5 * $period} {
            error [format "the edge at %.5g s comes %.3g s after the one before, against a resting period of %.3g s" \
                $edge [expr {$edge - $previous}] $period]
        }
        lappend departures [expr {$edge - $origin - $index * $period}]
        set previous $edge
        incr index
    }
    set largest [tcl::mathfunc::max {*}[lmap departure $departures {expr {abs($departure)}}]]
    if {$largest < 1e-3 * $period} {
        error "the edges after the step depart from the resting ones by under 0.1 % of a period, so the step is lost"
    }

    # CONTROL SINCE THE STEP
    set samples {}
    set inputs {}
    foreach time $times value $values {
        if {$time >= $start} {
            if {![llength $samples] && $time > $start} {
                lappend samples $start
                lappend inputs [expr {[interpolate $times $values $start] - $rest}]
            }
            lappend samples $time
            lappend inputs [expr {$value - $rest}]
        }
    }
    if {[lindex $samples end] < [lindex $late end]} {
        error "the control waveform ends before the last edge"
    }

    # SEARCH OVER THE LAG
    set candidates [list 0.0]
    for {set lag [expr {$longest / 1024.0}]} {$lag <= $longest * 1.001} {set lag [expr {$lag * 2}]} {
        lappend candidates $lag
    }
    set best {}
    foreach lag $candidates {
        set fit [lag_residual $samples $inputs $late $departures $lag]
        if {$best eq {} || [lindex $fit 1] < [lindex $best 2]} {
            set best [list $lag {*}$fit]
        }
    }
    set position [lsearch -real $candidates [lindex $best 0]]
    if {$position == [llength $candidates] - 1} {
        error "the best lag is the longest one tried, [format %.3g $longest] s"
    }
    set low [lindex $candidates [expr {max($position - 1, 0)}]]
    set high [lindex $candidates [expr {$position + 1}]]
    set golden [expr {(sqrt(5) - 1) / 2}]
    for {set i 0} {$i < 40} {incr i} {
        set left [expr {$high - $golden * ($high - $low)}]
        set right [expr {$low + $golden * ($high - $low)}]
        if {[lindex [lag_residual $samples $inputs $late $departures $left] 1] <
                [lindex [lag_residual $samples $inputs $late $departures $right] 1]} {
            set high $right
        } else {
            set low $left
        }
    }
    set lag [expr {($low + $high) / 2}]
    lassign [lag_residual $samples $inputs $late $departures $lag] slope sum
    if {$sum > [lindex $best 2]} {
        lassign [lrange $best 0 2] lag slope sum
    }
    set rms [expr {sqrt($sum / [llength $departures])}]
    if {$rms > 0.02 * $largest} {
        error [format "a first-order lag leaves %.3g s rms against departures up to %.3g s" $rms $largest]
    }
    return [list $lag [expr {-$slope / $period}] $rms]
}

# Value of a sampled waveform at a time inside it, by linear interpolation.
proc measure::interpolate {times values time} {
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "$time lies outside the samples"
    }
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ([lindex $values $high] - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Least-squares slope c of departures = c Y at the edges, Y the integral of the inputs through a first-order lag
# (exact for inputs linear between samples), and the sum of squared residuals. Returns {c sum}.
proc measure::lag_residual {samples inputs edges departures lag} {
    set output [lindex $inputs 0]
    set integral 0.0
    set integrals [list 0.0]
    foreach t0 [lrange $samples 0 end-1] t1 [lrange $samples 1 end] \
            u0 [lrange $inputs 0 end-1] u1 [lrange $inputs 1 end] {
        set span [expr {$t1 - $t0}]
        set before $output
        if {$lag == 0 || $span <= 0} {
            set output $u1
        } else {
            set slope [expr {($u1 - $u0) / $span}]
            set output [expr {$u1 - $slope * $lag + ($before - $u0 + $slope * $lag) * exp(-$span / $lag)}]
        }
        set integral [expr {$integral + 0.5 * ($before + $output) * $span}]
        lappend integrals $integral
    }
    set products 0.0
    set squares 0.0
    set sampled {}
    foreach edge $edges departure $departures {
        set value [interpolate $samples $integrals $edge]
        lappend sampled $value
        set products [expr {$products + $value * $departure}]
        set squares [expr {$squares + $value * $value}]
    }
    if {$squares <= 0} {
        error "the control does not move after the step"
    }
    set slope [expr {$products / $squares}]
    set sum 0.0
    foreach value $sampled departure $departures {
        set sum [expr {$sum + ($departure - $slope * $value) ** 2}]
    }
    return [list $slope $sum]
}

# Mean delay from each output edge back to the latest clock edge at or before it, for a counter stage whose output
# follows its clocking edge within one clock period. The delays must agree within `spread`.
proc measure::clocked_delay {clock outputs {spread 5e-12}} {
    require_numbers [concat $clock $outputs [list $spread]] "edge time or spread"
    if {[llength $outputs] < 2} {
        error "[llength $outputs] output edges, too few for a delay"
    }
    if {$clock ne [lsort -real $clock]} {
        error "the clock edges are not in rising order"
    }
    set delays {}
    foreach output $outputs {
        set latest {}
        foreach edge $clock {
            if {$edge > $output} {
                break
            }
            set latest $edge
        }
        if {$latest eq {}} {
            error [format "no clock edge before the output edge at %.5g s" $output]
        }
        lappend delays [expr {$output - $latest}]
    }
    set low [tcl::mathfunc::min {*}$delays]
    set high [tcl::mathfunc::max {*}$delays]
    if {$high - $low > $spread} {
        error [format "the delays run from %.4g to %.4g s, more than %.3g s apart" $low $high $spread]
    }
    return [expr {[tcl::mathop::+ {*}$delays] / [llength $delays]}]
}

package provide measure 1.0

# LOCK RUN CHECKS

# Mean time of the rising edges of a waveform from the low level to the high one. Each rising crossing of the high
# level pairs with the latest rising crossing of the low level before it, and the first crossing of the high level
# counts only with a low crossing ahead of it.
proc measure::rise_time {times values low high} {
    require_numbers [list $low $high] "level"
    if {$high <= $low} {
        error "a rise time needs a high level above the low one, not $low and $high"
    }
    set lows [crossings $times $values $low rise]
    set highs [crossings $times $values $high rise]
    set rises {}
    foreach top $highs {
        set start {}
        foreach bottom $lows {
            if {$bottom <= $top} {
                set start $bottom
            }
        }
        if {$start ne {}} {
            lappend rises [expr {$top - $start}]
        }
    }
    if {![llength $rises]} {
        error "no rising edge passes from $low to $high"
    }
    return [expr {[tcl::mathop::+ {*}$rises] / double([llength $rises])}]
}

# Ring periods in each period of the divided clock. Each divided edge comes `delay` after the ring edge that makes
# it, so the counts are taken between points half a ring period ahead of those ring edges, away from any edge. The
# ring must run over the whole span. Returns one count for each pair of divided edges.
proc measure::cycle_counts {ring divider delay} {
    require_numbers [concat $ring $divider [list $delay]] "edge time or delay"
    if {[llength $divider] < 2 || [llength $ring] < 2} {
        error "a count needs at least two divided and two ring edges"
    }
    if {$ring ne [lsort -real $ring] || $divider ne [lsort -real $divider]} {
        error "edge times are not in rising order"
    }
    set first [expr {[lindex $divider 0] - $delay}]
    set last [expr {[lindex $divider end] - $delay}]
    set inside [window $ring $first $last]
    if {[llength $inside] < 2} {
        error "the ring has fewer than two edges between the first and the last divided edge"
    }
    set half [expr {([lindex $inside end] - [lindex $inside 0]) / ([llength $inside] - 1) / 2}]
    if {$delay < 0 || $delay >= 2 * $half} {
        error "a divider delay of $delay s is not within one ring period of [expr {2 * $half}] s"
    }
    if {[lindex $ring 0] > $first - $half || [lindex $ring end] < $last - $half} {
        error "the ring's edges do not cover the divided edges"
    }
    set counts {}
    foreach earlier [lrange $divider 0 end-1] later [lrange $divider 1 end] {
        set from [expr {$earlier - $delay - $half}]
        set to [expr {$later - $delay - $half}]
        lappend counts [llength [window $ring [expr {$from + 1e-18}] $to]]
    }
    return $counts
}

# Correction of the loop from two starts either side of its static error. Each run is {first last vf_before
# vf_after}: its first and last phase errors (positive where the divider lags) and vf before and after the first
# comparison. The lagging run's vf change less the leading run's must lie within 0.5 to 2 times the charge that the
# pump's current gives over the difference of the two first errors on the capacitance of vf, and each run's phase
# error must move toward the other's, so the two pulls have opposite signs. A change common to both runs, such as
# the pump's own net charge at balance or a drift of the loop, cancels in the difference. Returns {difference
# expected lagging_pull leading_pull}, a pull being the last phase error less the first.
proc measure::correction_pair {lagging leading static current capacitance} {
    if {[llength $lagging] != 4 || [llength $leading] != 4} {
        error "each correction run needs its first and last phase errors and vf before and after, not '$lagging' and\
            '$leading'"
    }
    require_numbers [concat $lagging $leading [list $static $current $capacitance]] \
        "phase error, vf, current or capacitance"
    if {$current <= 0 || $capacitance <= 0} {
        error "the pump's current and the capacitance on vf must be positive, not $current A and $capacitance F"
    }
    lassign $lagging lag_first lag_last lag_before lag_after
    lassign $leading lead_first lead_last lead_before lead_after
    if {$lag_first <= $static || $lead_first >= $static} {
        error [format "the runs start at %+.2f and %+.2f ps, not either side of the static error of %+.2f ps" \
            [expr {$lag_first * 1e12}] [expr {$lead_first * 1e12}] [expr {$static * 1e12}]]
    }
    set expected [expr {$current * ($lag_first - $lead_first) / $capacitance}]
    set difference [expr {($lag_after - $lag_before) - ($lead_after - $lead_before)}]
    set ratio [expr {$difference / $expected}]
    if {$ratio < 0.5 || $ratio > 2} {
        error [format "the first comparisons from %+.2f and %+.2f ps move vf %+.4f mV apart, %.2f times the %.4f mV\
            that the pump's current gives on the capacitance of vf" [expr {$lag_first * 1e12}] \
            [expr {$lead_first * 1e12}] [expr {$difference * 1e3}] $ratio [expr {$expected * 1e3}]]
    }
    set lagging_pull [expr {$lag_last - $lag_first}]
    set leading_pull [expr {$lead_last - $lead_first}]
    if {$lagging_pull >= 0 || $leading_pull <= 0} {
        error [format "the phase errors go from %+.2f to %+.2f ps and from %+.2f to %+.2f ps, not toward each other" \
            [expr {$lag_first * 1e12}] [expr {$lag_last * 1e12}] [expr {$lead_first * 1e12}] \
            [expr {$lead_last * 1e12}]]
    }
    return [list $difference $expected $lagging_pull $leading_pull]
}

# RIPPLE

# Fourier components of a sampled waveform over [start, stop], which must hold whole periods of the frequency, with
# its slow drift removed first. The drift is the least-squares line through the mean of each period, which a periodic
# ripple of any shape leaves exact, so the ripple's harmonics do not leak into it. Integrals run by trapezoids over
# the samples, so uneven steps count as they should, and the samples must step by at most a fiftieth of the highest
# harmonic's period. Times must not go back. Returns a dict: mean, slope (per second) and amplitudes (peak, one for
# each listed harmonic).
proc measure::fourier_fit {times values frequency start stop {harmonics {1}}} {
    require_numbers [concat $times $values] "sample"
    require_numbers [list $frequency $start $stop] "frequency or window bound"
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "[llength $times] times for [llength $values] values"
    }
    if {$frequency <= 0 || $stop <= $start} {
        error "a Fourier fit needs a positive frequency and a window, not $frequency Hz over $start to $stop"
    }
    if {![llength $harmonics] || [llength [lsort -unique $harmonics]] != [llength $harmonics]} {
        error "harmonics '$harmonics' are not distinct whole numbers"
    }
    foreach harmonic $harmonics {
        if {![string is integer -strict $harmonic] || $harmonic < 1} {
            error "harmonic '$harmonic' is not a whole number from 1"
        }
    }
    set periods [expr {($stop - $start) * $frequency}]
    set whole [expr {round($periods)}]
    if {$whole < 2 || abs($periods - $whole) > 1e-6 * $whole} {
        error [format "the window holds %.6f periods, not a whole number of two or more" $periods]
    }
    set previous [lindex $times 0]
    foreach time $times {
        if {$time < $previous} {
            error "time goes back from $previous to $time"
        }
        set previous $time
    }
    if {$start < [lindex $times 0] || $stop > [lindex $times end]} {
        error "the window $start to $stop is not inside the samples"
    }

    # SAMPLES IN THE WINDOW
    # Each period's bounds are added as samples, so every period is integrated on its own
    set length [expr {1.0 / $frequency}]
    set bounds {}
    for {set index 0} {$index <= $whole} {incr index} {
        lappend bounds [expr {$index == $whole ? $stop : $start + $index * $length}]
    }
    set inside {}
    foreach bound $bounds {
        lappend inside [list $bound [interpolate $times $values $bound]]
    }
    set previous [lindex $times 0]
    set longest 0.0
    foreach time $times value $values {
        if {$time > $start && $time < $stop} {
            lappend inside [list $time $value]
        }
        if {$time > $start && $previous < $stop} {
            set longest [expr {max($longest, min($time, $stop) - max($previous, $start))}]
        }
        set previous $time
    }
    set inside [lsort -real -index 0 $inside]
    set highest [tcl::mathfunc::max {*}$harmonics]
    if {$longest > 1.0 / (50 * $highest * $frequency)} {
        error [format "the samples step by up to %.3g s, over a fiftieth of the period of harmonic %d" $longest $highest]
    }

    # MEAN OF EACH PERIOD
    set areas [lrepeat $whole 0.0]
    foreach left [lrange $inside 0 end-1] right [lrange $inside 1 end] {
        lassign $left t0 v0
        lassign $right t1 v1
        set index [expr {min($whole - 1, int(floor((($t0 + $t1) / 2 - $start) * $frequency)))}]
        lset areas $index [expr {[lindex $areas $index] + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
    }
    set means [lmap area $areas {expr {$area * $frequency}}]

    # DRIFT
    set middle [expr {($start + $stop) / 2.0}]
    set numerator 0.0
    set denominator 0.0
    set index 0
    foreach mean $means {
        set offset [expr {$start + ($index + 0.5) * $length - $middle}]
        set numerator [expr {$numerator + $offset * $mean}]
        set denominator [expr {$denominator + $offset * $offset}]
        incr index
    }
    set slope [expr {$numerator / $denominator}]
    set average [expr {[tcl::mathop::+ {*}$means] / $whole}]

    # HARMONICS
    set omega [expr {2 * acos(-1) * $frequency}]
    set amplitudes {}
    foreach harmonic $harmonics {
        set cosine 0.0
        set sine 0.0
        set last {}
        foreach sample $inside {
            lassign $sample time value
            set level [expr {$value - $average - $slope * ($time - $middle)}]
            set angle [expr {$harmonic * $omega * ($time - $start)}]
            set present [list $time [expr {$level * cos($angle)}] [expr {$level * sin($angle)}]]
            if {$last ne {}} {
                set width [expr {$time - [lindex $last 0]}]
                set cosine [expr {$cosine + 0.5 * $width * ([lindex $last 1] + [lindex $present 1])}]
                set sine [expr {$sine + 0.5 * $width * ([lindex $last 2] + [lindex $present 2])}]
            }
            set last $present
        }
        lappend amplitudes [expr {2 * hypot($cosine, $sine) / ($stop - $start)}]
    }
    return [dict create mean $average slope $slope amplitudes $amplitudes]
}

# BALANCE

# Next step of a search for the x at which a rising function y(x) crosses zero, from the points {x y ...} tried so
# far in order. Before the points bracket the zero, the last point steps toward it 1.5 times as far as the slope of
# the last two points, or the expected slope for the first, gives, by at least the tolerance and at most `largest`.
# Once they do, regula falsi between the nearest points either side, with the far end's y
# halved for each point in a row that lands on the same side (the Illinois rule), and a point within half the
# tolerance of an end moved to that distance. Returns {next x}, or {root x low high} once a point's y is within what
# the expected slope gives over half the tolerance (low and high both its index), or the nearest points either side
# lie within the tolerance (low and high their indices).
proc measure::balance_step {points slope tolerance largest} {
    require_numbers [concat $points [list $slope $tolerance $largest]] "balance point, slope or bound"
    if {![llength $points] || [llength $points] % 2} {
        error "a balance search needs points of x and y, not '$points'"
    }
    if {$slope <= 0 || $tolerance <= 0 || $largest <= 0} {
        error "the slope, tolerance and largest step must be positive"
    }
    set low {}
    set high {}
    set index 0
    foreach {x y} $points {
        if {abs($y) <= $slope * $tolerance / 2} {
            return [list root $x $index $index]
        }
        if {$y < 0 && ($low eq {} || $x > [lindex $points [expr {2 * $low}]])} {
            set low $index
        }
        if {$y > 0 && ($high eq {} || $x < [lindex $points [expr {2 * $high}]])} {
            set high $index
        }
        incr index
    }

    # NO BRACKET YET
    if {$low eq {} || $high eq {}} {
        lassign [lrange $points end-1 end] x y
        if {[llength $points] >= 4} {
            lassign [lrange $points end-3 end-2] x_before y_before
            if {$x != $x_before && ($y - $y_before) / ($x - $x_before) > 0} {
                set slope [expr {($y - $y_before) / ($x - $x_before)}]
            }
        }
        set step [expr {-1.5 * $y / $slope}]
        set step [expr {$step < 0 ? min(-$tolerance, max(-$largest, $step)) : max($tolerance, min($largest, $step))}]
        return [list next [expr {$x + $step}]]
    }

    lassign [lrange $points [expr {2 * $low}] [expr {2 * $low + 1}]] x_low y_low
    lassign [lrange $points [expr {2 * $high}] [expr {2 * $high + 1}]] x_high y_high
    if {$x_low >= $x_high} {
        error [format "y does not rise with x: %.4g at %.4g but %.4g at %.4g" $y_low $x_low $y_high $x_high]
    }
    set root [expr {$x_low - $y_low * ($x_high - $x_low) / ($y_high - $y_low)}]
    if {$x_high - $x_low <= $tolerance} {
        return [list root $root $low $high]
    }

    # ILLINOIS RULE
    set side [expr {[lindex $points end] > 0}]
    set repeats 0
    for {set last [expr {[llength $points] - 1}]} {$last > 0} {incr last -2} {
        if {([lindex $points $last] > 0) != $side} {
            break
        }
        incr repeats
    }
    set weight [expr {0.5 ** ($repeats - 1)}]
    if {$side} {
        set y_low [expr {$y_low * $weight}]
    } else {
        set y_high [expr {$y_high * $weight}]
    }
    set next [expr {$x_low - $y_low * ($x_high - $x_low) / ($y_high - $y_low)}]
    set next [expr {max($x_low + $tolerance / 2, min($x_high - $tolerance / 2, $next))}]
    return [list next $next]
}

# STANDBY

# Number of crossings of the level, rising and falling, inside [start, stop].
proc measure::edge_count {times values level start stop} {
    require_numbers [concat $times $values [list $level $start $stop]] "waveform or window value"
    if {$stop <= $start} {
        error "empty window $start to $stop"
    }
    if {[lindex $times 0] > $start || [lindex $times end] < $stop} {
        error "the waveform does not cover the window $start to $stop"
    }
    set edges [concat [crossings $times $values $level rise] [crossings $times $values $level fall]]
    return [llength [window $edges $start $stop]]
}

# Whether the pump's first correction moves the filter's charge the wrong way for the first phase error (positive
# where the divider lags, which must add charge): 1 where it does, 0 where it does not. The charge is read before and
# after the comparison, and noise is its change over an equal time with no comparison. A move of no more than three
# times that noise cannot be told from it, and fails.
proc measure::wrong_sign {error before after noise} {
    require_numbers [list $error $before $after $noise] "phase error or charge"
    if {$error == 0} {
        error "a phase error of zero asks for no correction"
    }
    set move [expr {$after - $before}]
    if {abs($move) <= 3 * abs($noise)} {
        error [format "the filter's charge moves %+.4f fC over the first comparison, within three times the %.4f fC\
            it moves with no comparison" [expr {$move * 1e15}] [expr {abs($noise) * 1e15}]]
    }
    return [expr {($move > 0) != ($error > 0)}]
}

# BALANCE POINT

# Where a quantity that rises with its setting crosses zero, from points {setting value ...} in rising order of
# setting, by linear interpolation between the two points that bracket zero. Fails where the values do not rise or
# do not bracket zero.
proc measure::balance_point {pairs} {
    require_numbers $pairs "setting or value"
    if {[llength $pairs] < 4 || [llength $pairs] % 2} {
        error "a balance point needs two settings and values at least, not '$pairs'"
    }
    set previous {}
    foreach {setting value} $pairs {
        if {$previous ne {}} {
            lassign $previous setting0 value0
            if {$setting <= $setting0} {
                error "the settings are not in rising order at $setting"
            }
            if {$value <= $value0} {
                error [format "the value does not rise from %.4g at %.4g to %.4g at %.4g" $value0 $setting0 $value \
                    $setting]
            }
            if {$value0 <= 0 && $value >= 0} {
                return [expr {$setting0 - $value0 * ($setting - $setting0) / ($value - $value0)}]
            }
        }
        set previous [list $setting $value]
    }
    error [format "the values from %.4g to %.4g do not cross zero" [lindex $pairs 1] [lindex $pairs end]]
}
