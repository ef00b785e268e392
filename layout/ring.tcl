# SIZES
# width a finger, length and fingers, whose product is the schematic's width
array set size {
    pair      {4.5 0.18 8}
    pair_end  {3.25 0.18 2}
    load      {1.76 0.3 1}
    enable    {4.2 0.15 4}
    tail      {11.55 0.3 4}
    kick      {1 0.15 1}
    switch    {0.42 0.15 1}  ;# one unit; bit 3 in two fingers
    ibias     {2 1 1}
    fixed     {2 1 6}
    vtoi      {2.5 0.5 4}
    diode     {2.5 0.3 4}
    rtail     {5.78 0.3 4}
    renable   {4.2 0.15 2}
    rpair     {4.5 0.18 4}
    rload     {0.88 0.3 1}
    rcopy     {2 1 1}
    rmirror   {4 1 1}
    atail     {2 0.3 1}
    apair     {2 0.5 1}
    amirror   {1 1 1}
    second    {4 0.5 4}
    sink      {4 1 4}
}
set bank_unit 2.2     ;# MIM unit side
set cbp_side 30
set cc_side 16
set cl_side 2
set rs_length 10
set rref_length 28  ;# two in series
set rz_length 3

# FLOOR PLAN
# u runs from the vertical centre line outwards and v from the horizontal one, in each quarter
set gap 2.5           ;# half width of the crossing of the ring links at the centre
set track_pitch 0.7
# Side by side, a stage's own node tracks (oa, ob) and the previous stage's (ib, ia) are an eighth of a period apart,
# and its two node tracks, half a period apart, are kept apart by an empty track. The first and last input tracks
# have their nearest outer neighbour at the same distance (the other half's ib, and t), which keeps the eight nodes
# equal.
set centre_tracks {ib 1.0 oa 2.4 ob 5.2 ia 6.6 t 8.6 tt 9.3 enb 10.0 vbp 10.7 vdd 11.4 en 12.1}
set bank_tracks {vbn vss bandb0 bandb1 bandb2 bandb3 vss}  ;# loads reach the first two, switches the rest
set axis 32.6         ;# the pair, the loads and the two banks are mirrored about it
set line_offset 2.5   ;# node lines either side of the axis
set row_v 13.2
set column_pitch 5.4
set unit_pitch 3.8
set bar_length 25.73
set node_trim {p2 12.0}  ;# extra out-track length that evens the eight node totals of the extraction
set bundle_nets {en vdd vbp enb vss vbn bandb0 bandb1 bandb2 bandb3}
# Bias channel, top to bottom: the upper row's nets, then the lower row's, so that no drop from one row crosses a
# drop from the other. Nets that both rows use have a track in each half.
set bias_upper {bandb3 bandb2 bandb1 bandb0 band3 band2 band1 band0 vc vsi ibias en enb vbp vdd vss}
set bias_lower {vss vdd vbp ibias vbn rt rs rx vrg vref ot o1 o2 cz}
set ports {vdd vss vc band0 band1 band2 band3 en ibias p0 p1 p2 p3 n0 n1 n2 n3}

# DRAWING HELPERS
proc um {value} { return [format %.3fum $value] }

# Magic drops a via cut whose box is off the 5 nm grid, so every box is rounded outwards to it
proc on_grid {value} { return [expr {round($value * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    set left [expr {floor(min($x1,$x2) * 200.0 + 1e-6) / 200.0}]
    set bottom [expr {floor(min($y1,$y2) * 200.0 + 1e-6) / 200.0}]
    set right [expr {ceil(max($x1,$x2) * 200.0 - 1e-6) / 200.0}]
    set top [expr {ceil(max($y1,$y2) * 200.0 - 1e-6) / 200.0}]
    box [um $left] [um $bottom] [um $right] [um $top]
    paint $layer
}

proc square {layer x y half} { rect $layer [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}] }

proc mcon {x y} {
    square mcon $x $y 0.085
    square metal1 $x $y 0.145
}

# via pads are longer in y, which covers the one-sided surround of each cut
proc via1 {x y} {
    square via1 $x $y 0.13
    rect metal1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    rect metal2 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
}

proc via2 {x y} {
    square via2 $x $y 0.14
    square metal2 $x $y 0.185
    square metal3 $x $y 0.165
}

proc via3 {x y} {
    square via3 $x $y 0.16
    square metal3 $x $y 0.19
    square metal4 $x $y 0.165
}

proc hwire {layer x1 x2 y width} { rect $layer $x1 [expr {$y-$width/2.0}] $x2 [expr {$y+$width/2.0}] }
proc vwire {layer x y1 y2 width} { rect $layer [expr {$x-$width/2.0}] $y1 [expr {$x+$width/2.0}] $y2 }

# PLACEMENT
proc place {name device x y params} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$params
    set def [instance list celldef $name]
    select cell $name
    delete
    getcell $def child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
}

# A transistor's half sizes, from the kit generator's rules
proc mos_pitch {l nf} {
    set pitch [expr {$l + 0.29}]
    if {$nf > 1 && $l < 0.26} { set pitch [expr {max($pitch, 0.48)}] }
    return $pitch
}

proc mos_half {kind w l nf} {
    set edge [expr {$nf / 2.0 * [mos_pitch $l $nf] + 0.115}]
    if {$kind eq "p"} {
        return [list [expr {$edge + 0.72}] [expr {$w / 2.0 + 1.095}]]
    }
    return [list [expr {$edge + 0.665}] [expr {$w / 2.0 + 0.995}]]
}

# Places a transistor and straps it. Source and drain go on metal2 straps that reach past the device, the drain
# towards dir; the gate on a metal1 bar over the poly heads; the body on the bottom of the guard ring. Returns the
# terminals as {net x y} points on metal2.
proc mos {name kind w l nf x y dir nets} {
    lassign $nets snet dnet gnet bnet
    set x [on_grid $x]
    set y [on_grid $y]
    set model [dict get {p pfet_01v8 n nfet_01v8 nlvt nfet_01v8_lvt} $kind]
    place $name sky130_fd_pr__$model $x $y [list w $w l $l nf $nf viagb 100]
    lassign [mos_half $kind $w $l $nf] half_x half_y
    set pitch [mos_pitch $l $nf]
    set head [expr {$kind eq "p" ? 0.205 : 0.16}]
    set ring [expr {$w / 2.0 + ($kind eq "p" ? 0.83 : 0.785)}]
    set alternate [expr {$nf > 1 && $l < 0.26}]

    # source and drain
    if {$w >= 1.3} {
        set ys [on_grid [expr {$y - $w / 4.0}]]
        set yd [on_grid [expr {$y + $w / 4.0}]]
    } else {
        set ys $y
        set yd $y
    }
    set xs [expr {$x - $dir * ($half_x + 0.45)}]
    set xd [expr {$x + $dir * ($half_x + 0.45)}]
    set sources [list $xs]
    set drains [list $xd]
    for {set k 0} {$k <= $nf} {incr k} {
        set xk [expr {$x + ($k - $nf / 2.0) * $pitch}]
        set even [expr {$k % 2 == 0}]
        if {$nf % 2 == 1 && $dir < 0} { set even [expr {!$even}] }
        if {$even} {
            via1 $xk $ys
            lappend sources $xk
        } else {
            via1 $xk $yd
            lappend drains $xk
        }
    }
    hwire metal2 [expr {[tcl::mathfunc::min {*}$sources] - 0.13}] [expr {[tcl::mathfunc::max {*}$sources] + 0.13}] $ys 0.32
    hwire metal2 [expr {[tcl::mathfunc::min {*}$drains] - 0.13}] [expr {[tcl::mathfunc::max {*}$drains] + 0.13}] $yd 0.32

    # gate
    set xg [expr {$x - $dir * 0.35}]
    set first [expr {$x + (0.5 - $nf / 2.0) * $pitch}]
    set last [expr {$x + ($nf - 0.5 - $nf / 2.0) * $pitch}]
    set top [expr {$y + $w / 2.0 + $head}]
    set bottom [expr {$y - $w / 2.0 - $head}]
    set left [expr {min($first, $xg) - 0.145}]
    set right [expr {max($last, $xg) + 0.145}]
    if {$alternate} {
        # only every other finger has a head at each end, so the two bars are joined inside the ring
        set xj [expr {$x + $dir * ($nf / 2.0 * $pitch + 0.115 + 0.27)}]
        set left [expr {min($left, $xj - 0.115)}]
        set right [expr {max($right, $xj + 0.115)}]
        vwire metal1 $xj [expr {$bottom - 0.23}] [expr {$top + 0.23}] 0.23
    }
    # the bottom bar also gives the lone heads their metal1 area
    rect metal1 $left [expr {$bottom - 0.23}] $right $bottom
    rect metal1 $left $top $right [expr {$top + 0.23}]
    via1 $xg [expr {$top + 0.16}]

    # body
    set xb [expr {$x + $dir * 0.35}]
    via1 $xb [expr {$y - $ring}]

    return [list [list $snet $xs $ys] [list $dnet $xd $yd] [list $gnet $xg [expr {$top + 0.16}]] \
                 [list $bnet $xb [expr {$y - $ring}]]]
}

# A square MIM capacitor, its top plate led out on metal4 and its bottom plate on metal3, both towards the channel.
# Returns {top x y} {bottom x y} on metal3.
proc mim {name length x y top bottom} {
    set x [on_grid $x]
    set y [on_grid $y]
    place $name sky130_fd_pr__cap_mim_m3_1 $x $y [list w $length l $length nx 1 ny 1]
    set half [expr {$length / 2.0}]
    set plate [expr {$half + 0.2}]
    set xt [expr {$x - 0.73}]
    set yt [expr {$y + $::side * ($plate + 1.6)}]
    vwire metal4 $xt [expr {$y + $::side * ($half - 1.0)}] $yt 0.5
    via3 $xt $yt
    set xb [expr {$x + $half + 0.45}]
    set yb [expr {$y + $::side * $plate}]
    return [list [list $top $xt $yt metal3] [list $bottom $xb $yb metal3]]
}

# A high-resistance poly resistor standing upright; the near head is towards the channel and the far head is led
# out beside the body
proc resistor {name length x y near far} {
    set x [on_grid $x]
    set y [on_grid $y]
    place $name sky130_fd_pr__res_high_po_0p35 $x $y [list w 0.35 l $length]
    set head [expr {$length / 2.0 + 1.0}]
    set yn [expr {$y + $::side * $head}]
    set yf [expr {$y - $::side * $head}]
    via1 $x $yn
    via1 $x $yf
    hwire metal2 $x [expr {$x + 1.2}] $yf 0.32
    return [list [list $near $x $yn] [list $far [expr {$x + 1.2}] $yf]]
}

# A vertical metal3 line from a terminal to its net's track in the channel
proc drop {terminal tracks} {
    lassign $terminal net x y layer
    if {![dict exists $tracks $net]} { error "no track for $net" }
    set yt [dict get $tracks $net]
    if {$layer ne "metal3"} { via2 $x $y }
    vwire metal3 $x $y $yt 0.3
    via2 $x $yt
}

proc label_on {layer name x y {index 0}} {
    box [um [expr {$x-0.1}]] [um [expr {$y-0.1}]] [um [expr {$x+0.1}]] [um [expr {$y+0.1}]]
    label $name c $layer
    if {$index > 0} {
        port make $index
        port use [expr {$name in {vdd vss} ? ($name eq "vdd" ? "power" : "ground") : "signal"}]
    }
}

# TOP CELL
drc off
load ring -quiet
snap internal
addpath $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag

# STAGE GEOMETRY
# rows of a quarter, from the centre channel outwards: input pairs, loads, the bank channel, the bank switches, the
# metal4 bars that join each bank's top plates, and the MIM columns
set quarter {{-1 1} {1 1} {1 -1} {-1 -1}}
lassign [mos_half p {*}$size(pair)] pair_half_x pair_half_y
lassign [mos_half nlvt {*}$size(load)] load_half_x load_half_y
set load_v [expr {$row_v + 2 * $pair_half_y + 1.0}]
set bank_channel_v [expr {$load_v + 2 * $load_half_y + 1.3}]
set switch_v [expr {$bank_channel_v + $track_pitch * ([llength $bank_tracks] - 1) + 2.5}]
set unit_v [expr {$switch_v + 4.3}]   ;# the switch pins keep the capm spacing from the lowest plates
set bar_v [expr {$unit_v - 2.35}]
set top_v [expr {$unit_v + 3 * $unit_pitch + 1.9 + 1.0}]
set raised_v [expr {$bar_v + 3.0}]   ;# the bank channel climbs over the tails to the bundle

set bank_inner [expr {$axis - $line_offset - 3.4}]
set bank_outer [expr {$axis + $line_offset + 3.4 + 4 * $column_pitch + 2.03}]
set tail_u [expr {$bank_outer + 1.0 + $track_pitch * [llength $bank_tracks] + 0.5}]

proc centre_v {net} { return [dict get $::centre_tracks $net] }
proc bank_v {index} { return [expr {$::bank_channel_v + $::track_pitch * $index}] }

# A node's bank: MIM columns of 1, 2, 4, 4 and 4 units (bits 0 to 3) running from u0 in direction dir, their top
# plates joined by a metal4 bar that starts at the node line, and a switch under each bit's column
proc bank {name u0 dir sx sy node_x} {
    global size unit_v bar_v switch_v unit_pitch column_pitch bar_length
    set along [expr {$sx * $dir}]
    set x0 [on_grid [expr {$sx * $u0}]]
    set tracks {}
    foreach index {6 2 3 4 5} net {vss bandb0 bandb1 bandb2 bandb3} { dict set tracks $net [expr {$sy * [bank_v $index]}] }
    set columns {{0 1} {1 2} {2 4} {3 4} {3 4}}
    set c 0
    set plates {}
    foreach column $columns {
        lassign $column bit units
        set xc [expr {$x0 + $along * $c * $column_pitch}]
        set yc [expr {$sy * ($unit_v + ($units - 1) * $unit_pitch / 2.0)}]
        place C$name$c sky130_fd_pr__cap_mim_m3_1 $xc $yc [list w $::bank_unit l $::bank_unit nx 1 ny $units]
        vwire metal4 [expr {$xc - 0.73}] [expr {$sy * ($bar_v - 0.15)}] [expr {$sy * ($unit_v - 0.5)}] 0.52
        lappend plates $xc
        incr c
    }
    # every bar has the same length, so the generator's off-centre spines do not favour one side
    hwire metal4 $node_x [expr {$node_x + $along * $bar_length}] [expr {$sy * $bar_v}] 0.3
    via3 $node_x [expr {$sy * $bar_v}]

    # bit 3 plates joined on metal3
    hwire metal3 [lindex $plates 3] [lindex $plates 4] [expr {$sy * $unit_v}] 1.6

    lassign $size(switch) w l nf
    foreach bit {0 1 2 3} {
        set xc [lindex $plates $bit]
        set fingers [expr {$bit < 3 ? 1 : 2}]
        set ws [expr {$w * (1 << $bit) / $fingers}]
        lassign [mos_half n $ws $l $fingers] half_x half_y
        set xd [expr {$xc + $along * 1.5}]
        set xm [expr {$xd + $along * ($half_x + 0.45)}]
        foreach point [mos M$name$bit n $ws $l $fingers $xm [expr {$sy * $switch_v}] [expr {-$along}] \
                           [list vss lift bandb$bit vss]] {
            lassign $point net xp yp
            if {$net eq "lift"} {
                via2 $xp $yp
                vwire metal3 $xp $yp [expr {$sy * ($unit_v - 0.6)}] 0.3
            } else {
                drop $point $tracks
            }
        }
    }
}

# A row device of a quarter, at u with its drain towards u of dir; returns its terminals
proc quarter_mos {name kind sizename u v dir sx sy nets} {
    global size
    lassign $size($sizename) w l nf
    return [mos $name $kind $w $l $nf [expr {$sx * $u}] [expr {$sy * $v}] [expr {$sx * $dir}] $nets]
}

proc stage {k} {
    global size quarter row_v load_v axis line_offset pair_half_x pair_half_y load_half_x load_half_y gap
    global bank_inner tail_u top_v
    lassign [lindex $quarter $k] sx sy
    set centre {}
    foreach {net v} $::centre_tracks { dict set centre $net [expr {$sy * $v}] }
    set banks [dict create vbn [expr {$sy * [bank_v 0]}] vss [expr {$sy * [bank_v 1]}]]
    set loads_v [expr {$load_v + $load_half_y}]
    set n_u [expr {$axis - $line_offset}]
    set p_u [expr {$axis + $line_offset}]

    # input pair and its end devices; each drain sits on its node line
    set pair_u [expr {$line_offset + $pair_half_x + 0.45}]
    lassign [mos_half p {*}$size(pair_end)] end_half_x end_half_y
    set end_u [expr {$pair_u + $pair_half_x + 0.45 + 0.7 + $end_half_x + 0.45}]
    set down {}
    foreach {name sizename u dir nets} [list \
        Dpa$k pair_end [expr {$axis - $end_u}] 1  {vdd vdd vdd vdd} \
        Ma$k  pair     [expr {$axis - $pair_u}] 1 {t n ia t} \
        Mb$k  pair     [expr {$axis + $pair_u}] -1 {t p ib t} \
        Dpb$k pair_end [expr {$axis + $end_u}] -1 {vdd vdd vdd vdd}] {
        lappend down {*}[quarter_mos $name p $sizename $u [expr {$row_v + [lindex [mos_half p {*}$size($sizename)] 1]}] \
                             $dir $sx $sy $nets]
    }

    # loads and their end devices
    set load_u [expr {$line_offset + $load_half_x + 0.45}]
    set dummy_u [expr {$load_u + $load_half_x + 0.45 + 0.7 + $load_half_x + 0.45}]
    set up {}
    foreach {name u dir nets} [list \
        Dla$k [expr {$axis - $dummy_u}] 1  {vss vss vss vss} \
        Mla$k [expr {$axis - $load_u}] 1   {vss n vbn vss} \
        Mlb$k [expr {$axis + $load_u}] -1  {vss p vbn vss} \
        Dlb$k [expr {$axis + $dummy_u}] -1 {vss vss vss vss}] {
        lappend up {*}[quarter_mos $name nlvt load $u $loads_v $dir $sx $sy $nets]
    }

    # tail and enable switch beyond the banks, and the start kick on stage 0 inside them
    set u $tail_u
    foreach {name sizename nets} [list Mw$k enable {tt t enb vdd} Mt$k tail {vdd tt vbp vdd}] {
        lassign [mos_half p {*}$size($sizename)] half_x half_y
        set u [expr {$u + $half_x + 0.8}]
        lappend down {*}[quarter_mos $name p $sizename $u [expr {$row_v + $half_y}] 1 $sx $sy $nets]
        set u [expr {$u + $half_x + 0.8}]
    }
    set ::stage_end [expr {$u + 0.5}]
    if {$k == 0} {
        # between the pair's node lines, so its drain reaches p0 by a short strap
        lassign [mos_half p {*}$size(kick)] half_x half_y
        foreach point [quarter_mos Mku p kick $axis [expr {$row_v + $half_y}] 1 $sx $sy {vdd kick en vdd}] {
            lassign $point net x y
            if {$net eq "kick"} {
                hwire metal2 $x [expr {$sx * $p_u}] $y 0.32
                via2 [expr {$sx * $p_u}] $y
            } else {
                lappend down $point
            }
        }
    }

    # drops to the two channels; the drains sit on the node lines
    foreach terminal [concat $down $up] {
        lassign $terminal net x y
        if {$net in {n p}} {
            via2 $x $y
        } elseif {$net in [dict keys $centre]} {
            drop $terminal $centre
        } else {
            drop $terminal $banks
        }
    }
    # node lines from the centre channel to the port on the outer edge, through the drains and the bank bars
    foreach net {n p} u [list $n_u $p_u] track {oa ob} {
        set x [expr {$sx * $u}]
        vwire metal3 $x [expr {$sy * [centre_v $track]}] [expr {$sy * $top_v}] 0.3
        via2 $x [dict get $centre $track]
        label_on metal3 $net$k $x [expr {$sy * ($top_v - 0.2)}] [expr {[lsearch $::ports $net$k] + 1}]
    }

    # banks either side of the axis
    bank ${k}n $bank_inner -1 $sx $sy [expr {$sx * $n_u}]
    bank ${k}p [expr {$axis + $line_offset + 3.4}] 1 $sx $sy [expr {$sx * $p_u}]

    # this stage's part of the centre channel; the node tracks reach just past the node lines and the input tracks
    # past both gates, so every node carries the same track
    set input_end [expr {$axis + $pair_u + 0.8}]
    foreach net {oa ob ia ib t tt} end [list [expr {$p_u - 0.7}] $p_u $input_end $input_end $::stage_end $::stage_end] {
        set node [string map {oa n ob p} $net]$k
        if {[dict exists $::node_trim $node]} { set end [expr {$end + [dict get $::node_trim $node]}] }
        hwire metal2 [expr {$sx * $gap}] [expr {$sx * $end}] [dict get $centre $net] [expr {$net in {t tt} ? 0.3 : 0.14}]
    }
}

foreach k {0 1 2 3} { stage $k }

# RING LINKS
# Each link turns at the centre on metal3 at its own x, so the four links have about the same length and the
# return from stage 3 to stage 0 is one of them
proc link {from_y to_y x from_side to_side} {
    global gap
    hwire metal2 [expr {$from_side * $gap}] $x $from_y 0.14
    via2 $x $from_y
    vwire metal3 $x $from_y $to_y 0.3
    via2 $x $to_y
    hwire metal2 $x [expr {$to_side * $gap}] $to_y 0.14
}
set oa [centre_v oa]
set ob [centre_v ob]
set ia [centre_v ia]
set ib [centre_v ib]
link $ob $ia 0.35 -1 1
link $oa $ib -0.35 -1 1
link $ob [expr {-$ia}] 2.1 1 1
link $oa [expr {-$ib}] 1.4 1 1
link [expr {-$ob}] [expr {-$ia}] 0.35 1 -1
link [expr {-$oa}] [expr {-$ib}] -0.35 1 -1
link [expr {-$oa}] $ia -2.1 -1 -1
link [expr {-$ob}] $ib -1.4 -1 -1

# SHARED TRACKS
# centre channel globals and the bank channel, which rises over the tails on the right to reach the bundle
set bank_end [expr {$bank_outer + 0.5}]
set bundle_x [expr {$stage_end + 1.5}]
proc bundle_x {net} { return [expr {$::bundle_x + $::track_pitch * [lsearch $::bundle_nets $net]}] }
foreach sy {1 -1} {
    foreach net {enb vbp vdd en} {
        hwire metal2 [expr {-$stage_end}] [expr {[bundle_x $net] + 0.2}] [expr {$sy * [centre_v $net]}] 0.3
    }
    set index 0
    foreach net $bank_tracks {
        set y [expr {$sy * [bank_v $index]}]
        set yr [expr {$sy * ($raised_v + $track_pitch * $index)}]
        set xj [expr {$bank_end + $track_pitch * $index}]
        hwire metal2 [expr {-$bank_end}] [expr {$xj + 0.2}] $y 0.3
        via2 $xj $y
        vwire metal3 $xj $y $yr 0.3
        via2 $xj $yr
        hwire metal2 [expr {$xj - 0.2}] [expr {[bundle_x $net] + 0.2}] $yr 0.3
        if {$net eq "vss"} { via2 [bundle_x $net] $yr }
        incr index
    }
}

# BIAS
# two rows right of the ring, either side of their own channel on the horizontal centre line
set bias_tracks [concat $bias_upper $bias_lower]
set count [llength $bias_tracks]
set upper_channel {}
set lower_channel {}
set index 0
foreach net $bias_tracks {
    set y [expr {(($count - 1) / 2.0 - $index) * $track_pitch}]
    if {$index < [llength $bias_upper]} { dict set upper_channel $net $y } else { dict set lower_channel $net $y }
    incr index
}
set bias_start [expr {[bundle_x [lindex $bundle_nets end]] + 1.5}]
set channel_half [expr {($count - 1) / 2.0 * $track_pitch + 0.15}]

# the bundle joins each global net's tracks in both halves and in the bias channel
foreach net $bundle_nets {
    set x [bundle_x $net]
    if {$net in {enb vbp vdd en}} {
        set top [centre_v $net]
    } else {
        set top [expr {$raised_v + $track_pitch * [lindex [lsearch -all $bank_tracks $net] end]}]
    }
    vwire metal3 $x $top [expr {-$top}] 0.3
    via2 $x $top
    via2 $x [expr {-$top}]
    foreach channel [list $upper_channel $lower_channel] {
        if {[dict exists $channel $net]} { via2 $x [dict get $channel $net] }
    }
}

proc bias_row {facing} {
    global x row_edge side channel_half bias_start terminals
    set terminals {}
    set side $facing
    set row_edge [expr {-$facing * ($channel_half + 1.0)}]
    set x $bias_start
}

proc bias_mos {name kind sizename nets} {
    global size x row_edge side terminals
    lassign $size($sizename) w l nf
    lassign [mos_half $kind $w $l $nf] half_x half_y
    set x [expr {$x + $half_x + 0.8}]
    lappend terminals {*}[mos $name $kind $w $l $nf $x [expr {$row_edge - $side * $half_y}] 1 $nets]
    set x [expr {$x + $half_x + 0.8}]
}

proc bias_mim {name length top bottom} {
    global x row_edge side terminals
    set half [expr {$length / 2.0 + 0.93}]
    set x [expr {$x + $half + 1.0}]
    lappend terminals {*}[mim $name $length $x [expr {$row_edge - $side * ($length / 2.0 + 2.2)}] $top $bottom]
    set x [expr {$x + $half + 1.2}]
}

proc bias_resistor {name length near far} {
    global x row_edge side terminals
    set x [expr {$x + 1.5}]
    lappend terminals {*}[resistor $name $length $x [expr {$row_edge - $side * ($length / 2.0 + 3.2)}] $near $far]
    set x [expr {$x + 2.5}]
}

# Kit inverter with its own tap; the pins are led out sideways on metal2
proc inverter {name input output} {
    global x row_edge side terminals
    set x0 [on_grid [expr {$x + 1.0}]]
    set y0 [on_grid [expr {$side < 0 ? $row_edge + 0.5 : $row_edge - 3.5}]]
    getcell sky130_fd_sc_hd__tapvpwrvgnd_1 child 0 0 parent [um $x0] [um $y0]
    getcell sky130_fd_sc_hd__inv_1 child 0 0 parent [um [expr {$x0 + 0.46}]] [um $y0]
    identify $name
    set ya [expr {$y0 + 1.195}]
    mcon [expr {$x0 + 0.945}] $ya
    via1 [expr {$x0 + 0.945}] $ya
    hwire metal2 [expr {$x0 - 0.6}] [expr {$x0 + 0.945}] $ya 0.32
    mcon [expr {$x0 + 1.395}] $ya
    via1 [expr {$x0 + 1.395}] $ya
    hwire metal2 [expr {$x0 + 1.395}] [expr {$x0 + 2.99}] $ya 0.32
    via1 [expr {$x0 + 0.23}] [expr {$y0 + 2.72}]
    rect metal1 [expr {$x0 + 1.84}] [expr {$y0 - 0.24}] [expr {$x0 + 2.3}] [expr {$y0 + 0.24}]
    via1 [expr {$x0 + 2.14}] $y0
    lappend terminals [list $input [expr {$x0 - 0.6}] $ya] [list $output [expr {$x0 + 2.99}] $ya] \
        [list vdd [expr {$x0 + 0.23}] [expr {$y0 + 2.72}]] [list vss [expr {$x0 + 2.14}] $y0]
    set x [expr {$x0 + 3.6}]
}

# upper row: bias, mirror, enable and band inverters
bias_row -1
bias_mos Mib  n ibias  {vss ibias ibias vss}
bias_mos Mfix n fixed  {vss vbp ibias vss}
bias_mos Mvi  nlvt vtoi {vsi vbp vc vss}
bias_resistor Rs $rs_length vss vsi
bias_mos Mpd  p diode  {vdd vbp vbp vdd}
bias_mim Cbp $cbp_side vbp vdd
inverter xen en enb
foreach bit {0 1 2 3} { inverter xb$bit band$bit bandb$bit }
foreach terminal $terminals { drop $terminal $upper_channel }
set upper_end $x

# lower row: replica half stage, reference and amplifier
bias_row 1
bias_mos Mrt p rtail   {vdd rt vbp vdd}
bias_mos Mrw p renable {rt rs vss vdd}
bias_mos Mri p rpair   {rs rx vss rs}
bias_mos Mrl nlvt rload {vss rx vbn vss}
bias_mos Mrs n rcopy   {vss vrg ibias vss}
bias_mos Mrp p rmirror {vdd vrg vrg vdd}
bias_mos Mrq p rmirror {vdd vref vrg vdd}

# the reference resistor in two halves joined at their far heads
set x [expr {$x + 1.5}]
set yr [expr {$row_edge - $side * ($rref_length / 2.0 + 3.2)}]
lappend terminals [lindex [resistor Rref0 $rref_length $x $yr vss mid] 0]
set xr0 [on_grid $x]
set x [expr {$x + 2.6}]
lappend terminals [lindex [resistor Rref1 $rref_length $x $yr vref mid] 0]
hwire metal1 $xr0 [on_grid $x] [expr {[on_grid $yr] - $side * ($rref_length / 2.0 + 1.0)}] 0.32
set x [expr {$x + 2.5}]

bias_mos Mot p atail    {vdd ot vbp vdd}
bias_mos Mo1 p apair    {ot o1 vref ot}
bias_mos Mo2 p apair    {ot o2 rx ot}
bias_mos Mo3 n amirror  {vss o1 o1 vss}
bias_mos Mo4 n amirror  {vss o2 o1 vss}
bias_mos Mo5 p second   {vdd vbn o2 vdd}
bias_mos Ms2 n sink     {vss vbn ibias vss}
bias_mim Cc $cc_side o2 cz
bias_resistor Rz $rz_length vbn cz
bias_mim Cl $cl_side vbn vss

foreach terminal $terminals { drop $terminal $lower_channel }

# bias channel, its ports at the right edge
set right_end [expr {max($upper_end, $x) + 1.0}]
foreach channel [list $upper_channel $lower_channel] {
    dict for {net y} $channel {
        set left [expr {$net in $bundle_nets ? [bundle_x $net] - 0.2 : $bias_start}]
        hwire metal2 $left $right_end $y 0.3
    }
}
# the two ibias tracks are joined beyond the rows
set x [expr {$right_end - 0.5}]
vwire metal3 $x [dict get $upper_channel ibias] [dict get $lower_channel ibias] 0.3
via2 $x [dict get $upper_channel ibias]
via2 $x [dict get $lower_channel ibias]
foreach net $ports {
    if {[dict exists $upper_channel $net]} {
        label_on metal2 $net [expr {$right_end - 0.15}] [dict get $upper_channel $net] [expr {[lsearch $ports $net] + 1}]
    } elseif {[dict exists $lower_channel $net]} {
        label_on metal2 $net [expr {$right_end - 0.15}] [dict get $lower_channel $net] [expr {[lsearch $ports $net] + 1}]
    }
}
label_on metal2 vbn [expr {$right_end - 0.15}] [dict get $lower_channel vbn]
label_on metal2 vbp [expr {$right_end - 0.15}] [dict get $upper_channel vbp]
label_on metal2 rx [expr {$right_end - 0.15}] [dict get $lower_channel rx]

# OUTPUT
file mkdir build/layout
gds write build/layout/ring.gds
quit -noprompt
