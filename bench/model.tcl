# Phase-domain model of the loop, fitted to block runs at the corner: Kvco, pump, filter, attenuator, detector,
# standby leakage and ring start, then loop bandwidth, phase margin and relock from model/figures.py, and cold lock
# from the RTL in Icarus around a plant made from the same fits.

source [file join [file dirname [info script]] lib model.tcl]

set corner [spice::corner]
set vdd [dict get $corner vdd]
set folder [dict get $corner folder]
set reference 50e6
set ratios {12 13 14 15 16}
set cpu 0.0
puts "model at [dict get $corner name]: [dict get $corner process], $vdd V, [dict get $corner temp] C,\
    cells from $env(SIGNOFF_NETLIST)"

# WINDOW AND CALFORCE TAPS
# The taps are centred on V_mid, the middle of the window, with the step that calforce makes from its bias
set window [oscillator::window]
lassign $window floor ceiling
set v_mid [expr {($floor + $ceiling) / 2}]
set taps [model::taps]
set step [expr {[dict get $taps tap_high] - [dict get $taps tap_low]}]
if {$step <= 0} {
    error "calforce gives V_hi [dict get $taps tap_high] V under V_lo [dict get $taps tap_low] V"
}
set v_lo [expr {$v_mid - $step / 2}]
set v_hi [expr {$v_mid + $step / 2}]
puts [format "window %.4f to %.4f V, V_mid %.4f V, calforce step %.4f V, taps %.4f and %.4f V" \
    $floor $ceiling $v_mid $step $v_lo $v_hi]

# BAND SEARCH AT V_MID
set bands {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}
set search [oscillator::sweep search $bands [list $v_mid]]
set at_mid [dict create]
dict for {band curve} [dict get $search curves] {
    dict set at_mid $band [lindex $curve 1]
}
set chosen [dict create]
foreach n $ratios {
    set distances {}
    dict for {band hertz} $at_mid {
        lappend distances $band [expr {abs($hertz - $n * $reference)}]
    }
    dict set chosen $n [lindex [measure::pick_worst $distances min] 0]
}
set swept [lsort -integer -unique [dict values $chosen]]
puts "bands at V_mid for N = $ratios: [dict values $chosen]"

# TUNING CURVES ACROSS THE TAPS
# The taps and a point between V_mid and V_hi, with the search's own point at V_mid
set voltages [list $v_lo [expr {$v_mid + $step / 6}] $v_hi]
set sweep [oscillator::sweep curves $swept $voltages]
set curves [dict create]
dict for {band curve} [dict get $sweep curves] {
    dict set curves $band [model::merge_curve $curve [list $v_mid [dict get $at_mid $band]]]
}

# A band that misses N x 50 MHz between the taps is swept over the whole window as well, to find where it locks
set wide {}
foreach n $ratios {
    set band [dict get $chosen $n]
    lassign [oscillator::band_range [dict get $curves $band]] low high
    if {($n * $reference < $low || $n * $reference > $high) && $band ni $wide} {
        lappend wide $band
    }
}
set extension [dict create cpu_seconds 0.0]
if {[llength $wide]} {
    puts "bands $wide swept over the whole window"
    set extension [oscillator::sweep window_curves $wide [oscillator::points $window 4]]
    dict for {band curve} [dict get $extension curves] {
        dict set curves $band [model::merge_curve [dict get $curves $band] $curve]
    }
}

# PUMP, FILTER, ATTENUATOR, DETECTOR, LEAKAGE
set pump [model::pump $v_mid]
set filter [model::filter]
set atten [model::attenuator $v_mid]
set pfd [model::reset_pulse $v_mid]
set leakage [model::leakage $v_mid]

# RING START AT EACH LOCK POINT
# The control for N x 50 MHz comes from the curve by interpolation, or its nearer end where the curve misses it
set points {}
foreach n $ratios {
    set curve [dict get $curves [dict get $chosen $n]]
    if {[catch {oscillator::control_for $curve [expr {$n * $reference}]} volts]} {
        set volts [expr {[lindex $curve 1] > $n * $reference ? [lindex $curve 0] : [lindex $curve end-1]}]
    }
    lappend points [list [dict get $chosen $n] $volts]
}
set start [model::ring_start start $points]

# FIT FILE
set pump_up {}
set pump_down {}
foreach code $model::pump_codes {
    lappend pump_up [dict get $pump up_$code]
    lappend pump_down [dict get $pump dn_$code]
}
set search_pairs {}
dict for {band hertz} $at_mid {
    lappend search_pairs $band [model::json_number $hertz]
}
set curve_pairs {}
dict for {band curve} $curves {
    lappend curve_pairs $band [model::json_object [list \
        vf_v [model::json_numbers [dict keys $curve]] \
        frequency_hz [model::json_numbers [dict values $curve]]] 3]
}
set start_pairs {}
foreach n $ratios delay [dict get $start delays] {
    lappend start_pairs $n [model::json_number $delay]
}
set record [list \
    generated "\"by bench/model.tcl at the corner below from its own block runs\"" \
    corner [model::json_object [list name "\"[dict get $corner name]\"" process "\"[dict get $corner process]\"" \
        vdd [model::json_number $vdd] temp [model::json_number [dict get $corner temp]]] 2] \
    netlist "\"[string map [list $spice::root/ {}] $env(SIGNOFF_NETLIST)]\"" \
    f_reference_hz [model::json_number $reference] \
    prescaler 4 \
    kvco_window_cycles 192 \
    window_floor_v [model::json_number $floor] \
    window_ceiling_v [model::json_number $ceiling] \
    v_mid_v [model::json_number $v_mid] \
    v_lo_v [model::json_number $v_lo] \
    v_hi_v [model::json_number $v_hi] \
    calforce_low_v [model::json_number [dict get $taps tap_low]] \
    calforce_high_v [model::json_number [dict get $taps tap_high]] \
    search [model::json_object $search_pairs 2] \
    curves [model::json_object $curve_pairs 2] \
    pump [model::json_object [list \
        codes "\[[join $model::pump_codes {, }]\]" \
        up_a [model::json_numbers $pump_up] \
        dn_a [model::json_numbers $pump_down]] 2] \
    r_ohm [model::json_number [dict get $filter r_ohm]] \
    c1_f [model::json_number [dict get $filter c1_f]] \
    c2_f [model::json_number [dict get $filter c2_f]] \
    atten_gain [model::json_number [dict get $atten atten_gain]] \
    pole_hz [model::json_number [dict get $atten pole_hz]] \
    reset_pulse_s [model::json_number [expr {([dict get $pfd up_width] + [dict get $pfd dn_width]) / 2}]] \
    leakage_a [model::json_number [dict get $leakage leakage_a]] \
    ring_start_s [model::json_object $start_pairs 2]]
if {[dict exists $leakage leakage_hot_a]} {
    lappend record leakage_hot_a [model::json_number [dict get $leakage leakage_hot_a]]
}
set path [file join $folder model_fits.json]
set stream [open $path w]
puts $stream [model::json_object $record]
close $stream

# MODEL
foreach run [list $search $sweep $extension $pump $filter $atten $pfd $leakage $start $taps] {
    set cpu [expr {$cpu + [dict get $run cpu_seconds]}]
}
cd $spice::root
set failures {}
if {[catch {exec python3 -m model.figures $path 2>@1} output]} {
    lappend failures "the model failed on $path"
}
puts $output

# COLD LOCK
# The logic bench's cold-lock cases, with the RTL in Icarus around a plant made from this corner's fits

# Lock times at N = 12 and 16 in us, or an empty list after saying why there are none.
proc cold_lock {plant folder log} {
    set cases {cold_lock_n12 cold_lock_n16}
    set command [list python3 tests/logic/run.py --out $folder --plant $plant]
    foreach name $cases {
        lappend command --case $name
    }
    if {[catch {exec {*}$command >& $log} message]} {
        puts "cold lock: the cocotb run failed: $message"
        return {}
    }

    # Both cases must have run and passed, and a skipped case counts as failed
    set path [file join $folder results.xml]
    if {![file isfile $path]} {
        puts "cold lock: no $path"
        return {}
    }
    set stream [open $path]
    set text [read $stream]
    close $stream
    set names {}
    foreach {tag name} [regexp -all -inline -- {<testcase [^>]*\sname="([^"]+)"} $text] {
        lappend names $name
    }
    if {[lsort $names] ne $cases} {
        puts "cold lock: $path holds the cases {$names}, not {$cases}"
        return {}
    }
    if {[regexp {<(failure|error|skipped)} $text]} {
        puts "cold lock: a case failed, see $log"
        return {}
    }

    set path [file join $folder figures.txt]
    if {![file isfile $path]} {
        puts "cold lock: no $path"
        return {}
    }
    set stream [open $path]
    set figures [dict create]
    foreach line [split [read $stream] \n] {
        if {$line eq ""} {
            continue
        }
        if {![regexp {^([a-z0-9_]+) = (-?[0-9]+(\.[0-9]+)?)$} $line -> name value]} {
            close $stream
            puts "cold lock: unparsed line in $path: $line"
            return {}
        }
        dict set figures $name $value
    }
    close $stream
    set times {}
    foreach n {12 16} {
        if {![dict exists $figures lock_time_n${n}_us]} {
            puts "cold lock: $path gives no lock time at N = $n"
            return {}
        }
        lappend times [dict get $figures lock_time_n${n}_us]
    }
    return $times
}

set plant [file join $folder plant.json]
set lock_folder [file join $folder cold_lock]
set lock_log [file join $folder cold_lock.log]
set lock_times {}
if {[catch {exec python3 -m model.fit_plant --fits $path $plant 2>@1} output]} {
    puts $output
    lappend failures "no plant from $path"
} else {
    puts "cold lock: rtl/ankiro_ctrl.sv in [lindex [split [exec iverilog -V 2>@1] \n] 0] around $plant (model)"
    set lock_times [cold_lock $plant $lock_folder $lock_log]
    if {![llength $lock_times]} {
        lappend failures "cold lock failed, see $lock_log"
    }
}
if {[llength $lock_times]} {
    set slowest 0.0
    foreach n {12 16} time $lock_times {
        puts [format "cold_lock_n%d_us = %.2f" $n $time]
        set slowest [expr {max($slowest, $time)}]
    }
    puts [format "cold_lock_us = %.2f" $slowest]
}
puts [format "model_block_cpu_s = %.1f" $cpu]
if {[llength $failures]} {
    error [join $failures "; "]
}
