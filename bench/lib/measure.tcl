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

# Frequency from the whole cycles inside [start, stop], for a count that must be clean: at least four periods, the
# longest period within `spread` (a fraction of the mean) of the shortest, and no edge missing at either end.
proc measure::steady_frequency {edges start stop spread} {
    require_numbers $edges "edge time"
    require_numbers [list $start $stop $spread] "window or spread"
    if {$stop <= $start || $spread <= 0} {
        error "empty window $start to $stop or spread $spread not positive"
    }
    if {$edges ne [lsort -real $edges]} {
        error "edge times are not in rising order"
    }
    set inside [window $edges $start $stop]
    if {[llength $inside] < 5} {
        error "[llength $inside] rising edges between $start and $stop, too few for a clean count"
    }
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

package provide measure 1.0
