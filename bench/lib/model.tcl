# Block fits of the Ankiro model bench: every deck runs at the corner that signoff gives, on the cells it lists.

source [file join [file dirname [info script]] oscillator.tcl]

namespace eval model {
    variable bits 6
    variable pump_codes {0 1 2 4 8 16 32 63}
    variable start_span 24e-9      ;# ring start run, s
}

# A deck whose control block prints each named value once; returns a dict of them.
proc model::values {name deck names} {
    set run [spice::run $name $deck]
    set values [dict create cpu_seconds [dict get $run cpu_seconds]]
    foreach value $names {
        dict set values $value [spice::value $run $value]
    }
    return $values
}

# CALFORCE TAP STEP

# calforce forcing the filter with its bias from the bias cell: vf at V_lo (sel 01) and at V_hi (sel 10).
proc model::taps {} {
    set vdd [dict get [spice::corner] vdd]
    set deck [spice::preamble "Ankiro calforce taps"]
    append deck "\n" [join [list \
        "vsupply vdd 0 {vdd}" \
        [oscillator::bias {cp atten ring buf}] \
        "vsel0 sel0 0 dc {vdd}" \
        "vsel1 sel1 0 dc 0" \
        "xcpamp vdd 0 vf vdum i_amp cpamp" \
        "xcalforce vdd 0 vf vdum sel0 sel1 i_cal calforce" \
        "xlpf vf 0 lpf" \
        ".control" \
        "op" \
        "let tap_low = v(vf)" \
        "print tap_low" \
        "alter vsel0 dc=0" \
        "alter vsel1 dc=$vdd" \
        "op" \
        "let tap_high = v(vf)" \
        "print tap_high" \
        [spice::finish] \
        ".endc"] "\n"]
    return [values taps $deck {tap_low tap_high}]
}

# PUMP

# Pump current into vf held at a voltage, with cpamp holding vdum: up alone, then down alone, at every code given.
proc model::pump {volts} {
    variable bits
    variable pump_codes
    set vdd [dict get [spice::corner] vdd]
    set lines [list \
        "vsupply vdd 0 {vdd}" \
        [oscillator::bias {atten ring buf cal}] \
        "vhold hold 0 dc $volts" \
        "vmeter hold vf 0" \
        "xcpamp vdd 0 vf vdum i_amp cpamp" \
        "vup up 0 dc 0" "vupb upb 0 dc {vdd}" "vdn dn 0 dc 0" "vdnb dnb 0 dc {vdd}"]
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend lines "vicp$bit icp$bit 0 dc 0"
    }
    lappend lines "xcp vdd 0 up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 vdd vf vdum i_cp cp" ".control"
    set names {}
    foreach code $pump_codes {
        for {set bit 0} {$bit < $bits} {incr bit} {
            lappend lines "alter vicp$bit dc=[expr {($code >> $bit) & 1 ? $vdd : 0}]"
        }
        # current out of the pump into vf is positive for up and negative for down
        lappend lines "alter vup dc=$vdd" "alter vupb dc=0" "alter vdn dc=0" "alter vdnb dc=$vdd" "op" \
            "let up_$code = -i(vmeter)" "print up_$code" \
            "alter vup dc=0" "alter vupb dc=$vdd" "alter vdn dc=$vdd" "alter vdnb dc=0" "op" \
            "let dn_$code = i(vmeter)" "print dn_$code"
        lappend names up_$code dn_$code
    }
    lappend lines [spice::finish] ".endc"
    set deck "[spice::preamble {Ankiro pump currents}]\n[join $lines \n]"
    return [values pump $deck $names]
}

# FILTER

# R, C1 and C2 of the filter cell from its impedance: C1 + C2 at 100 Hz, C2 at 100 MHz, R and C1 at 250 kHz.
proc model::filter {} {
    set deck [spice::preamble "Ankiro loop filter"]
    append deck "\n" [join [list \
        "iin 0 vf dc 0 ac 1" \
        "xlpf vf 0 lpf" \
        ".control" \
        "ac lin 1 100 100" \
        "let ctotal_f = -1/(2*pi*100*imag(v(vf)))" \
        "print ctotal_f" \
        "set ctotal = \"\$&ctotal_f\"" \
        "ac lin 1 100meg 100meg" \
        "let c2_f = imag(1/v(vf))/(2*pi*1e8)" \
        "print c2_f" \
        "set c2 = \"\$&c2_f\"" \
        "ac lin 1 250k 250k" \
        "let branch = 1/v(vf) - j(2*pi*250e3*\$c2)" \
        "let r_ohm = real(1/branch)" \
        "let c1_f = -1/(2*pi*250e3*imag(1/branch))" \
        "print r_ohm" \
        "print c1_f" \
        [spice::finish] \
        ".endc"] "\n"]
    set values [values filter $deck {ctotal_f c2_f r_ohm c1_f}]
    dict with values {
        if {abs($c1_f + $c2_f - $ctotal_f) > 0.01 * $ctotal_f} {
            error "the filter is not R and C1 in series with C2 across: C1 + C2 = [expr {$c1_f + $c2_f}] F at 250 kHz\
                against $ctotal_f F at 100 Hz"
        }
    }
    return $values
}

# ATTENUATOR

# Small-signal gain from vf to vc and the Cp2 pole, vf at a voltage, the ring in standby as the load on vc.
proc model::attenuator {volts} {
    set deck [spice::preamble "Ankiro attenuator gain and pole"]
    append deck "\n" [join [list \
        "vsupply vdd 0 {vdd}" \
        [oscillator::bias {cp amp buf cal}] \
        "vcontrol vf 0 dc $volts ac 1" \
        "xatten vdd 0 vf vc i_atten atten" \
        "xring vdd 0 vc 0 0 0 0 0 i_ring p0 p1 p2 p3 n0 n1 n2 n3 ring" \
        ".control" \
        "ac dec 40 10k 1g" \
        "let magnitude = abs(v(vc))" \
        "let degrees = 180/pi*cph(v(vc))" \
        "meas ac atten_gain find magnitude at=10k" \
        "let half = atten_gain/sqrt(2)" \
        "meas ac pole_hz when magnitude=half fall=1" \
        "meas ac pole_phase_deg find degrees at=pole_hz" \
        [spice::finish] \
        ".endc"] "\n"]
    set values [values atten $deck {atten_gain pole_hz pole_phase_deg}]
    set phase [dict get $values pole_phase_deg]
    if {$phase > -35 || $phase < -55} {
        error "the attenuator's phase at its -3 dB point is $phase degrees, too far from a single pole's -45"
    }
    return $values
}

# PHASE DETECTOR

# Widths of up and dn for coincident reference and divider edges, the detector loading the pump's steering gates.
proc model::reset_pulse {volts} {
    set vdd [dict get [spice::corner] vdd]
    set half [expr {$vdd / 2}]
    set deck [spice::preamble "Ankiro phase detector reset pulse"]
    append deck "\n" [join [list \
        "vsupply vdd 0 {vdd}" \
        [oscillator::bias {atten ring buf cal}] \
        "vhold vf 0 dc $volts" \
        "xcpamp vdd 0 vf vdum i_amp cpamp" \
        "vreference ref_source 0 pulse(0 {vdd} 6n 100p 100p 9.9n 20n)" \
        "rreference ref_source ref 50" \
        "vdivider div_source 0 pulse(0 {vdd} 6n 100p 100p 9.9n 20n)" \
        "rdivider div_source div 50" \
        "vclear clear_source 0 pwl(0 {vdd} 4n {vdd} 4.1n 0)" \
        "rclear clear_source clr 50" \
        "xpfd vdd 0 ref div clr up upb dn dnb pfd" \
        "xcp vdd 0 up upb dn dnb 0 vdd 0 vdd vdd 0 vdd vf vdum i_cp cp" \
        ".control" \
        "tran 5p 30n 0 5p" \
        "meas tran up_rise when v(up)=$half rise=2" \
        "meas tran up_fall when v(up)=$half fall=2" \
        "meas tran dn_rise when v(dn)=$half rise=2" \
        "meas tran dn_fall when v(dn)=$half fall=2" \
        "let up_width = up_fall - up_rise" \
        "let dn_width = dn_fall - dn_rise" \
        "print up_width" \
        "print dn_width" \
        [spice::finish] \
        ".endc"] "\n"]
    set values [values pfd $deck {up_rise dn_rise up_width dn_width}]
    dict with values {
        if {$up_rise < 26e-9 || $up_rise > 28e-9 || $dn_rise < 26e-9 || $dn_rise > 28e-9} {
            error "the second up and dn pulses start at $up_rise and $dn_rise s, not just after the edges at 26 ns"
        }
    }
    return $values
}

# STANDBY LEAKAGE

# Current drawn out of vf, held at a voltage, by every cell on it in standby: pump and calforce released with their
# T-switches' middle nodes at vdum, cpamp on, the attenuator's gate. At the fast corner also at 125 C and 1.71 V.
proc model::leakage {volts} {
    set corner [spice::corner]
    set lines [list \
        "vsupply vdd 0 {vdd}" \
        [oscillator::bias {ring buf}] \
        "vhold hold 0 dc $volts" \
        "vmeter hold vf 0" \
        "xcp vdd 0 0 vdd 0 vdd vdd vdd vdd vdd vdd vdd 0 vf vdum i_cp cp" \
        "xcpamp vdd 0 vf vdum i_amp cpamp" \
        "xcalforce vdd 0 vf vdum 0 0 i_cal calforce" \
        "xatten vdd 0 vf vc i_atten atten" \
        "xlpf vf 0 lpf" \
        ".control" \
        "op" \
        "let leakage_a = i(vmeter)" \
        "print leakage_a"]
    set names {leakage_a}
    if {[dict get $corner process] eq "ff"} {
        lappend lines "option temp=125" "alter vsupply dc=1.71" "op" "let leakage_hot_a = i(vmeter)" \
            "print leakage_hot_a"
        lappend names leakage_hot_a
    }
    lappend lines [spice::finish] ".endc"
    set deck "[spice::preamble {Ankiro standby leakage on vf}]\n[join $lines \n]"
    return [values leakage $deck $names]
}

# RING START

# Delay from ring_en to the first phase 0 edge, the ring starting from standby in a band at a control voltage, for
# each of a list of {band volts} pairs. The oscillator path is the tuning bench's, with all its loads.
proc model::ring_start {name points} {
    variable start_span
    set corner [spice::corner]
    set vdd [dict get $corner vdd]
    set folder [dict get $corner folder]
    set deck [spice::preamble "Ankiro ring start from standby"]
    append deck "\n[oscillator::circuit $vdd]\n.control\nset wr_singlescale\nset wr_vecnames\n"
    set files {}
    foreach point $points {
        lassign $point band volts
        foreach bit {0 1 2 3} level [oscillator::band_levels $band $vdd] {
            append deck "alter vband$bit dc=$level\n"
        }
        set file [file join $folder "$name.b$band.[format %.4f $volts].txt"]
        append deck "alter vcontrol dc=$volts\n"
        append deck "tran $oscillator::step $start_span 0 $oscillator::step\n"
        append deck "wrdata $file v(phase0) v(ring_en)\ndestroy all\n"
        lappend files $file
    }
    append deck "[spice::finish]\n.endc"
    set run [spice::run $name $deck]

    set delays {}
    foreach file $files {
        set table [measure::read_table $file]
        set time [measure::column $table time]
        set enable [measure::crossings $time [measure::column $table v(ring_en)] [expr {$vdd / 2}] rise]
        if {[llength $enable] != 1} {
            error "ring_en rises [llength $enable] times in $file"
        }
        set edges [measure::crossings $time [measure::column $table v(phase0)] [expr {$vdd / 2}] rise]
        lappend delays [measure::start_delay [lindex $enable 0] $edges]
    }
    return [dict create delays $delays cpu_seconds [dict get $run cpu_seconds]]
}

# Points of a second sweep added to a band's curve {volts hertz ...}, in order of volts. A point within 5 mV of one
# already there is left out, so that the curve's noise cannot make it fall between the two.
proc model::merge_curve {curve points} {
    foreach {volts hertz} $points {
        set apart 1
        foreach existing [dict keys $curve] {
            if {abs($existing - $volts) < 0.005} {
                set apart 0
            }
        }
        if {$apart} {
            dict set curve $volts $hertz
        }
    }
    set sorted {}
    foreach volts [lsort -real [dict keys $curve]] {
        lappend sorted $volts [dict get $curve $volts]
    }
    return $sorted
}

# FIT FILE

proc model::json_number {value} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value]
            || [string match -nocase *inf* $value]} {
        error "'$value' is not a number for the fit file"
    }
    return [format %.10g $value]
}

proc model::json_numbers {values} {
    set items {}
    foreach value $values {
        lappend items [json_number $value]
    }
    return "\[[join $items {, }]\]"
}

# An object from key and value pairs whose values are JSON text already.
proc model::json_object {pairs {indent 1}} {
    set pad [string repeat " " $indent]
    set items {}
    foreach {key value} $pairs {
        lappend items "$pad\"$key\": $value"
    }
    return "\{\n[join $items ",\n"]\n[string repeat { } [expr {$indent - 1}]]\}"
}
