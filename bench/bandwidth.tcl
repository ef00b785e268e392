# Small-signal loop of the Ankiro model, fitted to block runs at the corner: the ring's gain at the calforce taps and
# at the lock points, the trim of the control logic, pump, filter, attenuator, detector, load on vf, ring lag and
# divider delay, then bandwidth and phase margin over N = 12 to 16 from model/figures.py.

source [file join [file dirname [info script]] lib model.tcl]

set corner [spice::corner]
set folder [dict get $corner folder]
set reference 50e6
set ratios {12 13 14 15 16}
puts "bandwidth at [dict get $corner name]: [dict get $corner process], [dict get $corner vdd] V,\
    [dict get $corner temp] C, cells from $env(SIGNOFF_NETLIST)"

# WINDOW AND CALFORCE TAPS
set levels [model::taps_at_mid]
dict with levels {}

# BANDS AT V_MID
set walk [model::bands_at_mid $ratios $reference $v_mid]
set at_mid [dict get $walk counts]
set chosen [dict get $walk chosen]

# TUNING CURVES AND LOCK POINTS
set tuning [model::tuning_curves $chosen $at_mid $v_mid $v_lo $v_hi $window $reference]
set curves [dict get $tuning curves]
set points [model::lock_points $curves $chosen $reference]

# PUMP, FILTER, ATTENUATOR, DETECTOR
set pump [model::pump $v_mid]
set filter [model::filter]
set atten [model::attenuator $v_mid]
set pfd [model::reset_pulse $v_mid]

# LOOP DYNAMICS AT THE LOCK POINT OF N = 16
# One point serves every N: at the other lock points the lag is at most 5 % longer, which costs under 0.5 degrees of
# margin, and the load on vf and the divider's delay move by under 1 % (model notes, "Loop dynamics").
lassign [lsearch -index 0 -inline $points 16] - lag_band lag_volts
set load [model::vf_load $lag_volts 16]
set ring [model::ring_lag $lag_band $lag_volts 16]
puts [format "loop dynamics at N = 16, band %d, vf %.4f V: %.3f pF on vf, ring lag %.2f ns (gain from vc %.1f MHz/V),\
    divider delay %.3f ns" $lag_band $lag_volts [expr {[dict get $load c_vf_f] * 1e12}] \
    [expr {[dict get $ring lag_s] * 1e9}] [expr {[dict get $ring gain_hz_per_v] / 1e6}] \
    [expr {([dict get $ring prescaler_delay_s] + [dict get $ring swallow_delay_s]) * 1e9}]]

# FIT FILE
set record [model::loop_record bench/bandwidth.tcl $corner $reference $window $taps $v_mid $v_lo $v_hi $at_mid \
    $curves $pump $filter $load $ring $atten $pfd]
set path [model::write_record $record bandwidth_fits.json]

# MODEL
set cpu 0.0
foreach run [list $levels $walk $tuning $pump $filter $atten $pfd $load $ring] {
    set cpu [expr {$cpu + [dict get $run cpu_seconds]}]
}
cd $spice::root
set status [catch {exec python3 -m model.figures --part loop $path 2>@1} output]
puts $output
puts [format "bandwidth_block_cpu_s = %.1f" $cpu]
if {$status} {
    error "the model failed on $path"
}
