# Oscillator path of Ankiro (bias, atten, ring, phase buffers, prescaler): filter window and tuning runs.

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] spice.tcl]

namespace eval oscillator {
    variable settle 5e-9      ;# skipped before counting, s
    variable span 15e-9       ;# counted, s
    variable step 20e-12      ;# at most 1/50 of the fastest period
}

# Codes of a band as rail voltages, bit 0 first.
proc oscillator::band_levels {band vdd} {
    set levels {}
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend levels [expr {($band >> $bit) & 1 ? $vdd : 0}]
    }
    return $levels
}

# The bias cell, with the named outputs, whose consumers are not in the deck, sunk into diodes like theirs.
proc oscillator::bias {unused} {
    set lines [list "xbias vdd 0 vdd i_cp i_amp i_atten i_ring i_buf i_cal bias"]
    foreach output $unused {
        lappend lines "xsink_$output i_$output i_$output 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1"
    }
    return [join $lines "\n"]
}

# The oscillator path with its loads. By default the ring starts from standby, where its own kick device holds p0
# high, as it does on the chip; a deck that needs the ring enabled at its operating point passes "dc {vdd}".
proc oscillator::circuit {vdd {top ankiro_oscillator} {enable "pwl(0 0 1n 0 1.1n {vdd})"}} {
    return [join [list \
        "vsupply vdd 0 {vdd}" \
        [bias {cp amp cal}] \
        "vcontrol vf 0 dc 1.2" \
        "vband0 band0 0 dc 0" "vband1 band1 0 dc 0" "vband2 band2 0 dc 0" "vband3 band3 0 dc 0" \
        "vring_en enable_source 0 $enable" \
        "rring_en enable_source ring_en 50" \
        "xoscillator vdd 0 vf band0 band1 band2 band3 ring_en i_atten i_ring i_buf 0 vdd" \
        "+ phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 meas_clk $top" \
        "cload0 phase0 0 50f" "cload1 phase1 0 50f" "cload2 phase2 0 50f" "cload3 phase3 0 50f" \
        "cload4 phase4 0 50f" "cload5 phase5 0 50f" "cload6 phase6 0 50f" "cload7 phase7 0 50f" \
        "cmeas meas_clk 0 10f"] "\n"]
}

# WINDOW

# The floor is the control voltage at which the follower's source stands 50 mV above the offset diode,
# the ceiling is vdd less the pump's 0.25 V of headroom. Bias and attenuator alone make the deck.
proc oscillator::window {} {
    set vdd [dict get [spice::corner] vdd]
    set deck [spice::preamble "Ankiro filter window"]
    append deck "\n" [join [list \
        "vsupply vdd 0 {vdd}" \
        [bias {cp amp ring buf cal}] \
        "vcontrol vf 0 dc 1.2" \
        "xatten vdd 0 vf vc i_atten atten"] "\n"]
    append deck "\n.dc vcontrol 0.6 $vdd 0.005\n.control\nrun\n"
    append deck "meas dc floor find v(vf) when v(xatten.vs)=v(xatten.voff)+0.05 rise=1\n"
    append deck "[spice::finish]\n.endc"
    set run [spice::run window $deck]
    set floor [spice::value $run floor]
    set ceiling [expr {$vdd - 0.25}]
    if {$ceiling <= $floor} {
        error "the filter window is empty: floor $floor V, ceiling $ceiling V"
    }
    return [list $floor $ceiling]
}

# TUNING

# Frequency of phase 0 for each band and control voltage, from one ngspice session. Returns a dict band -> {volts hertz ...}.
proc oscillator::sweep {name bands voltages} {
    variable settle
    variable span
    variable step
    set corner [spice::corner]
    set vdd [dict get $corner vdd]
    set folder [dict get $corner folder]
    set deck [spice::preamble "Ankiro tuning"]
    append deck "\n[circuit $vdd]\n.control\nset wr_singlescale\nset wr_vecnames\n"
    set files {}
    foreach band $bands {
        foreach bit {0 1 2 3} level [band_levels $band $vdd] {
            append deck "alter vband$bit dc=$level\n"
        }
        foreach volts $voltages {
            set file [file join $folder "$name.b$band.[format %.4f $volts].txt"]
            append deck "alter vcontrol dc=$volts\n"
            append deck "tran $step [expr {$settle + $span}] 0 $step\n"
            append deck "wrdata $file v(phase0)\ndestroy all\n"
            lappend files $band $volts $file
        }
    }
    append deck "[spice::finish]\n.endc"
    set run [spice::run $name $deck]

    set curves [dict create]
    foreach {band volts file} $files {
        set table [measure::read_table $file]
        set hertz [measure::frequency [measure::column $table time] [measure::column $table v(phase0)] \
            [expr {$vdd / 2}] $settle [expr {$settle + $span}]]
        dict lappend curves $band $volts $hertz
    }
    return [dict create curves $curves cpu_seconds [dict get $run cpu_seconds]]
}

# Lowest and highest frequency of a band's curve.
proc oscillator::band_range {curve} {
    set frequencies [dict values $curve]
    return [list [tcl::mathfunc::min {*}$frequencies] [tcl::mathfunc::max {*}$frequencies]]
}

# Control voltage that gives the target on a curve that rises with the control, by linear interpolation.
proc oscillator::control_for {curve target} {
    set previous {}
    foreach {volts hertz} $curve {
        if {$previous ne {}} {
            lassign $previous volts0 hertz0
            if {$hertz <= $hertz0} {
                error "the curve does not rise with the control between $volts0 and $volts V"
            }
            if {$target >= $hertz0 && $target <= $hertz} {
                return [expr {$volts0 + ($volts - $volts0) * ($target - $hertz0) / ($hertz - $hertz0)}]
            }
        }
        set previous [list $volts $hertz]
    }
    error "[format %.1f [expr {$target / 1e6}]] MHz is outside the curve"
}

# Evenly spaced control voltages across the window, ends included.
proc oscillator::points {window count} {
    lassign $window floor ceiling
    set voltages {}
    for {set i 0} {$i < $count} {incr i} {
        lappend voltages [expr {$floor + ($ceiling - $floor) * $i / ($count - 1.0)}]
    }
    return $voltages
}
