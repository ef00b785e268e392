# Lock times of the phase-domain model, fitted to block runs at the corner: Kvco, pump with its current after the
# enable, filter, attenuator, detector, standby leakage, ring start, divider restart, load on vf, ring lag and divider
# delay, then relock from model/figures.py, and cold lock from the RTL in Icarus around a plant made from the same fits.

source [file join [file dirname [info script]] lib model.tcl]
source [file join [file dirname [info script]] lib calforce.tcl]

set corner [spice::corner]
set folder [dict get $corner folder]
set reference 50e6
set ratios {12 13 14 15 16}
set cpu 0.0
puts "model at [dict get $corner name]: [dict get $corner process], [dict get $corner vdd] V,\
    [dict get $corner temp] C, cells from $env(SIGNOFF_NETLIST)"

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
set levels [model::taps_at_mid]
dict with levels {}

# BANDS AT V_MID
# The walk gives the bands for N = 12 to 16 and the V_mid points of their curves, counted as soon after the ring's
# start as the curves' own points. The bands it leaves out are counted in one more run, since the cold-lock plant
# takes the frequency at V_mid of each band the logic may try. That run keeps the sweep's count windows, six periods
# of the slowest each band can run, and its counts only steer the logic's search far from every target.
set walk [model::bands_at_mid $ratios $reference $v_mid]
set at_mid [dict get $walk counts]
set chosen [dict get $walk chosen]
set rest {}
foreach band {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
    if {![dict exists $at_mid $band]} {
        lappend rest $band
    }
}
set search [dict create curves {} cpu_seconds 0.0]
if {[llength $rest]} {
    set search [oscillator::sweep search $rest [list $v_mid]]
}
set every [dict create]
foreach band {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
    if {[dict exists $at_mid $band]} {
        dict set every $band [dict get $at_mid $band]
    } else {
        dict set every $band [lindex [dict get $search curves $band] 1]
    }
}

# TUNING CURVES AND LOCK POINTS
set tuning [model::tuning_curves $chosen $at_mid $v_mid $v_lo $v_hi $window $reference]
set curves [dict get $tuning curves]
set points [model::lock_points $curves $chosen $reference]

# PUMP, FILTER, ATTENUATOR, DETECTOR, LEAKAGE
set pump [model::pump $v_mid]
set filter [model::filter]
set atten [model::attenuator $v_mid]
set pfd [model::reset_pulse $v_mid]
set leakage [model::leakage $v_mid]
set calforce [calforce::drive]

# LOOP DYNAMICS AT THE LOCK POINT OF N = 16
# One point serves every N (model notes, "Loop dynamics")
lassign [lsearch -index 0 -inline $points 16] - lag_band lag_volts
set load [model::vf_load $lag_volts 16]
set ring [model::ring_lag $lag_band $lag_volts 16]

# DIVIDER RESTART AT THE ENDS OF N, RING START AT EVERY LOCK POINT
# The releases start 50 ns after ring_en, by which the ring's period is within 0.1 % of its final value and the phase
# buffers are back from standby (34 to 56 ns to within 1 ps of their delay). The control logic releases at 100 ns,
# which the release clock of this deck cannot reach at N = 16. N = 12 and 16 are run, the longest and the shortest
# ring period and the two ends of the swallow's count, and the N between take their bounds (model notes, "Divider
# restart").
set ends [list [lsearch -index 0 -inline $points 12] [lsearch -index 0 -inline $points 16]]
set restart [model::restart $ends 50e-9]
set bounds [model::restart_bounds $points $ends $restart]
set others {}
foreach point $points {
    if {[lindex $point 0] ni {12 16}} {
        lappend others $point
    }
}
set start [model::ring_start $others]
set starts [dict get $start delays]
foreach point $ends delay [dict get $restart delays] {
    dict set starts [lindex $point 0] $delay
}
set start_pairs {}
set restart_pairs {}
foreach n $ratios {
    lappend start_pairs $n [model::json_number [dict get $starts $n]]
    lappend restart_pairs $n [model::json_numbers [dict get $bounds $n]]
    puts [format "restart error at N = %d: %.3f to %.3f ns%s" $n {*}[lmap value [dict get $bounds $n] \
        {expr {$value * 1e9}}] [expr {$n in {12 16} ? "" : ", from the runs at N = 12 and 16"}]]
}

# FIT FILE WITHOUT THE PUMP AFTER ITS ENABLE
set record [model::loop_record bench/model.tcl $corner $reference $window $taps $v_mid $v_lo $v_hi $every $curves \
    $pump $filter $load $ring $atten $pfd]
lappend record \
    leakage_a [model::json_number [dict get $leakage leakage_a]] \
    ring_start_s [model::json_object $start_pairs 2] \
    restart_error_s [model::json_object $restart_pairs 2] \
    restart_runs_n "\[[join [lmap point $ends {lindex $point 0}] {, }]\]" \
    wake_s [model::json_number $wake] \
    {*}[dict get $calforce fields]
if {[dict exists $leakage leakage_hot_a]} {
    lappend record leakage_hot_a [model::json_number [dict get $leakage leakage_hot_a]]
}
set path [model::write_record $record model_fits.json]
cd $spice::root
if {[catch {exec python3 -m model.figures --codes $path 2>@1} output]
        || ![regexp {trim_codes = ([0-9 ]+)} $output -> codes]} {
    error "no trim codes from $path: $output"
}

# PUMP AFTER ITS ENABLE AT THE TRIMMED CODES
# pump_en rises with the release of clr on one reference edge, and the detector first compares on the next one
set settled [dict create]
foreach code $codes {
    dict set settled $code [model::pump_at $pump $code]
}
set enable [model::pump_enable $v_mid $codes $settled]
lappend record pump_enable [model::json_object [list \
    codes "\[[join $codes {, }]\]" \
    time_s [model::json_numbers [dict get $enable times]] \
    up_a "\[[join [lmap code $codes {model::json_numbers [dict get $enable up $code]}] {, }]\]" \
    dn_a "\[[join [lmap code $codes {model::json_numbers [dict get $enable dn $code]}] {, }]\]" \
    lead_s [model::json_number [expr {1 / $reference}]]] 2]
set path [model::write_record $record model_fits.json]

# MODEL
foreach run [list $levels $walk $search $tuning $pump $filter $atten $pfd $leakage $load $ring $restart $start \
        $enable $calforce] {
    set cpu [expr {$cpu + [dict get $run cpu_seconds]}]
}
set failures {}
if {[catch {exec python3 -m model.figures --part relock $path 2>@1} output]} {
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
