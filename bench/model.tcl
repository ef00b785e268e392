# Phase-domain model of the loop, fitted to block runs at the corner: Kvco, pump, filter, attenuator, detector,
# standby leakage, ring start, divider restart, load on vf, ring lag and divider delay, then loop bandwidth, phase
# margin and relock from model/figures.py, and cold lock from the RTL in Icarus around a plant made from the same fits.

source [file join [file dirname [info script]] lib model.tcl]
source [file join [file dirname [info script]] lib calforce.tcl]

set corner [spice::corner]
set vdd [dict get $corner vdd]
set folder [dict get $corner folder]
set reference 50e6
set ratios {12 13 14 15 16}
set cpu 0.0
puts "model at [dict get $corner name]: [dict get $corner process], $vdd V, [dict get $corner temp] C,\
    cells from $env(SIGNOFF_NETLIST)"

# WAKE FROM STANDBY
# ring_en rises on entry to WAKE, clr and div_rst fall RING_START_CYCLES reference cycles later, and the detector
# misses that edge because its clear is still high, so it first compares on the edge after
set stream [open [file join $spice::root rtl ankiro_ctrl.sv]]
set logic [read $stream]
close $stream
if {![regexp {parameter\s+int\s+RING_START_CYCLES\s*=\s*(\d+)} $logic -> ring_start_cycles]} {
    error "rtl/ankiro_ctrl.sv has no RING_START_CYCLES parameter"
}
set wake [expr {($ring_start_cycles + 1) / $reference}]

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
set calforce [calforce::drive]

# RING START AND DIVIDER RESTART AT EACH LOCK POINT
# The control for N x 50 MHz comes from the curve by interpolation, or its nearer end where the curve misses it, and
# then the ring runs at that end's frequency. The releases start 40 ns after ring_en, by which the ring's period is
# within 0.1 % of its final value, to keep the five runs short.
set points {}
foreach n $ratios {
    set curve [dict get $curves [dict get $chosen $n]]
    set hertz [expr {$n * $reference}]
    if {[catch {oscillator::control_for $curve $hertz} volts]} {
        if {[lindex $curve 1] > $hertz} {
            lassign [lrange $curve 0 1] volts hertz
        } else {
            lassign [lrange $curve end-1 end] volts hertz
        }
    }
    lappend points [list $n [dict get $chosen $n] $volts $hertz]
}
set restart [model::restart $points 40e-9]

# LOOP DYNAMICS AT THE LOCK POINT OF N = 16
# The capacitance on vf with every cell attached, the ring's lag from vc and the divider's delay, as the loop bench
# fits them. One point serves every N: at the other lock points the lag is at most 5 % longer, which costs under
# 0.5 degrees of margin, and the load on vf and the divider's delay move by under 1 %. Code 16 lies among the codes
# that the trim picks, and the load does not see the code.
lassign [lsearch -index 0 -inline $points 16] - lag_band lag_volts
set load [model::vf_load $lag_volts 16]
set ring [model::ring_lag $lag_band $lag_volts 16]
set divider_delay [expr {[dict get $ring prescaler_delay_s] + [dict get $ring swallow_delay_s]}]
puts [format "loop dynamics at N = 16, band %d, vf %.4f V: %.3f pF on vf, ring lag %.2f ns (gain from vc %.1f MHz/V),\
    divider delay %.3f ns" $lag_band $lag_volts [expr {[dict get $load c_vf_f] * 1e12}] \
    [expr {[dict get $ring lag_s] * 1e9}] [expr {[dict get $ring gain_hz_per_v] / 1e6}] [expr {$divider_delay * 1e9}]]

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
set restart_pairs {}
foreach n $ratios delay [dict get $restart delays] errors [dict get $restart errors] {
    lappend start_pairs $n [model::json_number $delay]
    lappend restart_pairs $n [model::json_numbers $errors]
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
    c_vf_f [model::json_number [dict get $load c_vf_f]] \
    ring_lag_s [model::json_number [dict get $ring lag_s]] \
    divider_delay_s [model::json_number $divider_delay] \
    atten_gain [model::json_number [dict get $atten atten_gain]] \
    pole_hz [model::json_number [dict get $atten pole_hz]] \
    reset_pulse_s [model::json_number [expr {([dict get $pfd up_width] + [dict get $pfd dn_width]) / 2}]] \
    leakage_a [model::json_number [dict get $leakage leakage_a]] \
    ring_start_s [model::json_object $start_pairs 2] \
    restart_error_s [model::json_object $restart_pairs 2] \
    wake_s [model::json_number $wake] \
    {*}[dict get $calforce fields]]
if {[dict exists $leakage leakage_hot_a]} {
    lappend record leakage_hot_a [model::json_number [dict get $leakage leakage_hot_a]]
}
set path [file join $folder model_fits.json]
set stream [open $path w]
puts $stream [model::json_object $record]
close $stream

# MODEL
foreach run [list $search $sweep $extension $pump $filter $atten $pfd $leakage $restart $taps $load $ring $calforce] {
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

# Outcome of the cases as a dict from N to {locked time_us} or {failed reason}. A case that fails one of its own
# checks is a finding about the design. A run that crashes, a case that stops on anything but a failed check, and a
# missing or garbled result are errors.
proc cold_lock {plant folder log} {
    set cases {cold_lock_n12 cold_lock_n16}
    set command [list python3 tests/logic/run.py --out $folder --plant $plant]
    foreach name $cases {
        lappend command --case $name
    }
    if {[catch {exec {*}$command >& $log} message]} {
        error "the cocotb run failed ($message), see $log"
    }

    set path [file join $folder results.xml]
    if {![file isfile $path]} {
        error "no $path"
    }
    set stream [open $path]
    set text [read $stream]
    close $stream
    if {[regexp {<(error|skipped)\y} $text]} {
        error "a case in $path stopped with an error or was skipped, see $log"
    }
    set outcomes [dict create]
    foreach chunk [lrange [split [string map {<testcase \x01} $text] \x01] 1 end] {
        if {![regexp {^[^>]*\sname="([^"]+)"} $chunk -> name] || ![regexp {^cold_lock_n(\d+)$} $name -> n]} {
            error "$path holds a case that is not a cold-lock case: [string range $chunk 0 80]"
        }
        set failure {}
        if {[regexp {<failure\s[^>]*>} $chunk tag]} {
            if {![regexp {\stype="AssertionError"} $tag] || ![regexp {\smessage="([^"]*)"} $tag -> failure]} {
                error "case $name stopped on something other than a failed check, see $log"
            }
            set failure [lindex [split [string map {&#10; \n &lt; < &gt; > &quot; \" &amp; &} $failure] \n] 0]
            if {$failure eq ""} {
                set failure "a check failed with no message"
            }
        }
        dict set outcomes $n $failure
    }
    if {[lsort [lmap name $cases {string range $name 11 end}]] ne [lsort -integer [dict keys $outcomes]]} {
        error "$path holds the cases for N = [dict keys $outcomes], not $cases"
    }

    # A passed case writes its lock time
    set times [dict create]
    if {[lsearch -exact [dict values $outcomes] {}] >= 0} {
        set path [file join $folder figures.txt]
        if {![file isfile $path]} {
            error "no $path"
        }
        set stream [open $path]
        set lines [split [read $stream] \n]
        close $stream
        foreach line $lines {
            if {$line eq ""} {
                continue
            }
            if {![regexp {^([a-z0-9_]+) = (-?[0-9]+(\.[0-9]+)?)$} $line -> name value]} {
                error "unparsed line in $path: $line"
            }
            dict set times $name $value
        }
    }
    set result [dict create]
    dict for {n failure} $outcomes {
        if {$failure ne {}} {
            dict set result $n [list failed $failure]
        } elseif {![dict exists $times lock_time_n${n}_us]} {
            error "$path gives no lock time at N = $n"
        } else {
            dict set result $n [list locked [dict get $times lock_time_n${n}_us]]
        }
    }
    return $result
}

set plant [file join $folder plant.json]
set lock_folder [file join $folder cold_lock]
set lock_log [file join $folder cold_lock.log]
if {[catch {exec python3 -m model.fit_plant --fits $path $plant 2>@1} output]} {
    puts $output
    lappend failures "no plant from $path"
} else {
    puts "cold lock: rtl/ankiro_ctrl.sv in [lindex [split [exec iverilog -V 2>@1] \n] 0] around $plant (model)"
    if {[catch {cold_lock $plant $lock_folder $lock_log} outcomes]} {
        lappend failures "cold lock: $outcomes"
    } else {
        set slowest 0.0
        set missed {}
        dict for {n outcome} $outcomes {
            lassign $outcome status value
            if {$status eq "locked"} {
                puts [format "cold_lock_n%d_us = %.2f" $n $value]
                set slowest [expr {max($slowest, $value)}]
            } else {
                puts "cold lock: N = $n failed its case: $value"
                lappend missed $n
            }
        }
        if {[llength $missed]} {
            puts "cold lock: no cold_lock_us, since N = [join $missed { and }] did not lock as the case requires"
        } else {
            puts [format "cold_lock_us = %.2f" $slowest]
        }
    }
}
puts [format "model_block_cpu_s = %.1f" $cpu]
if {[llength $failures]} {
    error [join $failures "; "]
}
