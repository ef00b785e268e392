# Whole Ankiro loop on transistors: deck, runs and lock figures.

source [file join [file dirname [info script]] oscillator.tcl]

namespace eval loop {
    variable period 20e-9          ;# reference period, s
    # 62 steps a cycle at 800 MHz. At ff, -40 C a 25 ps limit is too coarse for the sharper edges, so the truncation
    # error control rejected one step in nine and Newton took twice the iterations a step, and the run took twice as long.
    variable step 20e-12
    variable release 4e-9          ;# divider reset falls, s
    variable edge 100e-12          ;# control edges, s
    variable settled 5e-12         ;# distance from its static error at which the step has settled, s
    variable probes {v(ref_clk) v(div_clk) v(phase0) i(vsupply) v(xpll.vf) v(xpll.xoscillator.vc)}
}

proc loop::bits {value count vdd} {
    set levels {}
    for {set bit 0} {$bit < $count} {incr bit} {
        lappend levels [expr {($value >> $bit) & 1 ? "vdd" : "0"}]
    }
    return $levels
}

# A 50 MHz square of real edges (200 ps, 0 to vdd) that starts from its mean, so the AC-coupled
# reference buffer begins at its settled bias. Rising crossings of vdd/2 fall at delay + k * period.
proc loop::reference {delay vdd} {
    set half [expr {$vdd / 2}]
    return "vreference ref_source 0 pwl(0 $half 0.1n $vdd 9.9n $vdd 10.1n 0 19.9n 0 20n $half) td=$delay r=0"
}

# Deck of the whole loop. codes: dict of band, icp, nsel. clear: time at which the phase detector's clear falls.
proc loop::deck {title codes vf delay clear stop} {
    variable step
    variable release
    variable edge
    variable probes
    set vdd [dict get [spice::corner] vdd]
    set pins [concat \
        [bits [dict get $codes band] 4 $vdd] \
        [bits [dict get $codes icp] 6 $vdd] \
        [bits [dict get $codes nsel] 3 $vdd]]
    set deck [spice::preamble $title]
    append deck "\n" [join [list \
        $oscillator::shunt \
        "vsupply vdd 0 {vdd}" \
        [reference $delay $vdd] \
        "rreference ref_source ref_in 50" \
        "vclear clear_source 0 pwl(0 {vdd} $clear {vdd} [expr {$clear + $edge}] 0)" \
        "rclear clear_source clr 50" \
        "vreset reset_source 0 pwl(0 {vdd} $release {vdd} [expr {$release + $edge}] 0)" \
        "rreset reset_source div_rst 50" \
        "* the ring starts from standby, where its own kick device holds p0 high" \
        "vring_en enable_source 0 pwl(0 0 1n 0 [expr {1e-9 + $edge}] {vdd})" \
        "rring_en enable_source ring_en 50" \
        "xpll vdd 0 ref_in vdd ring_en vdd clr div_rst 0 0 0 [join $pins] " \
        "+ phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 ref_clk div_clk meas_clk ankiro" \
        "cload0 phase0 0 50f" "cload1 phase1 0 50f" "cload2 phase2 0 50f" "cload3 phase3 0 50f" \
        "cload4 phase4 0 50f" "cload5 phase5 0 50f" "cload6 phase6 0 50f" "cload7 phase7 0 50f" \
        "* clock pins of the control logic" \
        "cref_clk ref_clk 0 10f" "cdiv_clk div_clk 0 10f" "cmeas_clk meas_clk 0 10f" \
        ".ic v(xpll.vf)=$vf" \
        ".save [join $probes]" \
        ".control" \
        "set num_threads=1" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "tran $step $stop 0 $step" \
        "wrdata [file join [dict get [spice::corner] folder] $title.txt] [join $probes]" \
        [spice::finish] \
        ".endc"] "\n"]
    return $deck
}

proc loop::edges {table name vdd} {
    return [measure::crossings [measure::column $table time] [measure::column $table $name] [expr {$vdd / 2}] rise]
}

# The .ic on vf holds only where the operating point converges, since ngspice's fallback, the transient operating
# point, drops it. A run that starts elsewhere is not the run that was asked for.
proc loop::check_start {table vf} {
    set start [lindex [measure::column $table v(xpll.vf)] 0]
    if {abs($start - $vf) > 1e-3} {
        error [format "vf starts at %.4f V, not at its initial condition of %.4f V" $start $vf]
    }
}

# PRESET

# Band nearest the target in the middle of the window, then a cubic through five settled points across the window
# in that band, which gives the control voltage for the target and the local gain there. Every run starts in the
# band it counts, as the loop does, so the bank's switch nodes hold their operating-point charge.
proc loop::preset {target} {
    set window [oscillator::window]
    lassign $window floor ceiling
    set middle [expr {($floor + $ceiling) / 2}]
    set bands {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}
    set search [oscillator::sweep search $bands [list $middle]]
    set distances {}
    dict for {band curve} [dict get $search curves] {
        lappend distances $band [expr {abs([lindex $curve 1] - $target)}]
    }
    set band [lindex [measure::pick_worst $distances min] 0]

    set fine [oscillator::sweep preset [list $band] [oscillator::points $window 5]]
    set curve [dict get [dict get $fine curves] $band]
    lassign [measure::curve_point $curve $target 3] estimate gain
    return [dict create window $window band $band estimate $estimate gain $gain curve $curve \
        cpu_seconds [expr {[dict get $search cpu_seconds] + [dict get $fine cpu_seconds]}]]
}

# The control voltage corrected by a count of phase 0 in a run of the whole loop at the estimate, the clear held,
# after the ring's bias has settled. Fails where the correction leaves the window.
proc loop::corrected {preset target table vdd} {
    set time [measure::column $table time]
    set edges [measure::crossings $time [measure::column $table v(phase0)] [expr {$vdd / 2}] rise]
    set measured [measure::steady_frequency $edges $oscillator::bias_settle [lindex $time end] $oscillator::spread]
    set vf [expr {[dict get $preset estimate] + ($target - $measured) / [dict get $preset gain]}]
    lassign [dict get $preset window] floor ceiling
    if {$vf < $floor || $vf > $ceiling} {
        error [format "the corrected vf %.4f V lies outside the window %.4f to %.4f V" $vf $floor $ceiling]
    }
    return [list $vf $measured]
}

# MODEL

# Fits of the corner's pump, filter, attenuator and phase detector from the model bench's own block runs, at the
# preset's control voltage, with the oscillator gain that the preset measured, and the loop's dynamics beyond them
# from block runs of their own: the capacitance on vf with every cell attached, the ring's lag from vc and the
# divider's delay. Returns the loop as the model takes it.
proc loop::model_fits {codes vf gain n} {
    set pump [model::pump $vf]
    set filter [model::filter]
    set atten [model::attenuator $vf]
    set pfd [model::reset_pulse $vf]
    set load [model::vf_load $vf [dict get $codes icp]]
    set ring [model::ring_lag [dict get $codes band] $vf $n]

    # the pump currents at the code, from code 0 and the weight of each bit, as the model's fit reads them
    set code [dict get $codes icp]
    set up [dict get $pump up_0]
    set down [dict get $pump dn_0]
    for {set bit 0} {$bit < $model::bits} {incr bit} {
        if {($code >> $bit) & 1} {
            set weight [expr {1 << $bit}]
            set up [expr {$up + [dict get $pump up_$weight] - [dict get $pump up_0]}]
            set down [expr {$down + [dict get $pump dn_$weight] - [dict get $pump dn_0]}]
        }
    }
    set cpu 0.0
    foreach run [list $pump $filter $atten $pfd $load $ring] {
        set cpu [expr {$cpu + [dict get $run cpu_seconds]}]
    }
    return [dict create kvco $gain up $up down $down n $n r [dict get $filter r_ohm] c1 [dict get $filter c1_f] \
        c2 [dict get $load c_vf_f] c2_cell [dict get $filter c2_f] pole [dict get $atten pole_hz] \
        reset [expr {([dict get $pfd up_width] + [dict get $pfd dn_width]) / 2}] lag [dict get $ring lag_s] \
        delay [expr {[dict get $ring prescaler_delay_s] + [dict get $ring swallow_delay_s]}] \
        ring_gain [dict get $ring gain_hz_per_v] cpu_seconds $cpu]
}

# Phase-error trajectory of the fitted loop (model/transient.py) after a start with the divider phase_error late and
# the output frequency_error (a fraction, positive fast) off, over duration. Writes it to path and returns
# {times errors settled static}: static is the mean of the last 10 errors, and settled the time from which the error
# stays within loop::settled of it, both "" where the last 10 errors still spread by 1 ps or more. The static error
# comes from the pump's up and down mismatch over the reset pulse, so the step has settled when it is reached.
proc loop::model_trajectory {fits phase_error frequency_error duration path} {
    variable settled
    set program {
import sys
from model.loop import Loop
from model.transient import phase_error_trajectory, settling_time
values = list(map(float, sys.argv[1:16]))
kvco, up, down, n, r, c1, c2, pole, reset, lag, delay, phase, frequency, duration, threshold = values
loop = Loop(kvco=kvco, icp=(up + down) / 2, n=int(n), r=r, c1=c1, c2=c2, f_pole2=pole)
times, errors = phase_error_trajectory(loop, phase, frequency, duration, up, down, reset, lag=lag, delay=delay)
with open(sys.argv[16], "w") as stream:
    stream.write("time_ns,phase_error_ps\n")
    for time, error in zip(times, errors):
        stream.write(f"{time * 1e9:.4f},{error * 1e12:.4f}\n")
tail = errors[-10:]
if len(tail) < 10 or tail.max() - tail.min() >= 1e-12:
    print("unsettled: the last 10 phase errors still spread by 1 ps or more")
else:
    static = tail.mean()
    print(f"static_s = {static:.6e}")
    print(f"settled_s = {settling_time(times, errors - static, threshold):.6e}")
}
    set arguments {}
    foreach key {kvco up down n r c1 c2 pole reset lag delay} {
        lappend arguments [dict get $fits $key]
    }
    lappend arguments $phase_error $frequency_error $duration $settled $path
    set here [pwd]
    cd $spice::root
    set status [catch {exec python3 -c $program {*}$arguments 2>@1} output]
    cd $here
    if {$status} {
        error "the model failed: $output"
    }
    set times {}
    set errors {}
    set stream [open $path r]
    gets $stream
    while {[gets $stream line] >= 0} {
        lassign [split $line ,] time error
        lappend times [expr {$time * 1e-9}]
        lappend errors [expr {$error * 1e-12}]
    }
    close $stream
    if {![llength $times]} {
        error "the model gave no divided edges in $path"
    }
    set time {}
    set static {}
    if {![regexp {settled_s = (\S+)} $output -> time] && ![string match unsettled* $output]} {
        error "the model printed neither a settling time nor its failure: $output"
    }
    regexp {static_s = (\S+)} $output -> static
    return [list $times $errors $time $static]
}
