# Whole Ankiro loop on transistors: deck, runs and lock figures.

source [file join [file dirname [info script]] oscillator.tcl]

namespace eval loop {
    variable period 20e-9          ;# reference period, s
    variable step 25e-12           ;# 50 steps a cycle at 800 MHz
    variable release 4e-9          ;# divider reset falls, s
    variable edge 100e-12          ;# control edges, s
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

# Band nearest 800 MHz in the middle of the window, then the control voltage for 800 MHz in it.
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
    set vf [oscillator::control_for [dict get [dict get $fine curves] $band] $target]
    return [dict create window $window band $band vf $vf \
        cpu_seconds [expr {[dict get $search cpu_seconds] + [dict get $fine cpu_seconds]}]]
}
