# SIZES
# width a finger, length and fingers; netgen merges the fingers, so each total equals the schematic's width
array set size {
    pair      {3.25 0.18 8}
    pair_end  {3.25 0.18 2}
    load      {1.76 0.3 1}
    enable    {4.2 0.15 4}
    tail      {11.55 0.3 4}
    kick      {1 0.15 1}
    switch    {0.42 0.15 1}
    ibias     {2 1 1}
    fixed     {2 1 4}
    vtoi      {2.5 0.5 4}
    diode     {2.5 0.3 4}
    rtail     {5.78 0.3 4}
    renable   {4.2 0.15 2}
    rpair     {3.25 0.18 4}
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
set rref_length 24.5  ;# two in series
set rz_length 3

# FLOOR PLAN
set gap 2.5           ;# half width of the crossing of the ring links at the centre
set track_pitch 0.7
set stage_tracks {oa ob ia ib t tt vbn vss enb vbp vdd en bandb0 bandb1 bandb2 bandb3}
set globals_left {vdd vbp enb en bandb0}
set globals_right {vss vbn bandb1 bandb2 bandb3}
set bias_tracks {vdd vss vc band0 band1 band2 band3 en ibias vbp vbn enb bandb0 bandb1 bandb2 bandb3
                 vsi rt rs rx vrg vref ot o1 o2 cz}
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

# A MIM capacitor of one unit, with its top plate led out on metal4 and its bottom plate on metal3, both on the
# side given (1 up, -1 down). Returns {top x y} {bottom x y} on metal3.
proc mim {name side x y top bottom} {
    set x [on_grid $x]
    set y [on_grid $y]
    place $name sky130_fd_pr__cap_mim_m3_1 $x $y [list w $side l $side nx 1 ny 1]
    set half [expr {$side / 2.0}]
    set plate [expr {$half + 0.2}]
    set xt [expr {$x - 0.73}]
    set yt [expr {$y + $::facing * ($plate + 1.6)}]
    vwire metal4 $xt [expr {$y + $::facing * ($half - 1.0)}] $yt 0.5
    via3 $xt $yt
    set xb [expr {$x + $half + 0.45}]
    set yb [expr {$y + $::facing * $plate}]
    return [list [list $top $xt $yt metal3] [list $bottom $xb $yb metal3]]
}

# A high-resistance poly resistor standing upright; the near head is towards the channel and the far head is led
# out beside the body
proc resistor {name length x y near far} {
    set x [on_grid $x]
    set y [on_grid $y]
    place $name sky130_fd_pr__res_high_po_0p35 $x $y [list w 0.35 l $length]
    set head [expr {$length / 2.0 + 1.0}]
    set yn [expr {$y + $::facing * $head}]
    set yf [expr {$y - $::facing * $head}]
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

# STAGES
# Stage k sits in one quarter, mirrored about the centre lines (sx, sy). u runs away from the vertical centre line
# and v away from the horizontal one; each stage's channel of tracks lies along the horizontal centre line, its
# devices beyond the channel and its two banks at the outer end.
set quarter {{-1 1} {1 1} {1 -1} {-1 -1}}
set row_v 12.6
set unit_pitch 3.8
set column_pitch 5.4
set unit_v [expr {$row_v + 9.5}]

proc track_v {net} { return [expr {1.0 + $::track_pitch * [lsearch $::stage_tracks $net]}] }

proc stage {k} {
    global size quarter row_v gap facing
    lassign [lindex $quarter $k] sx sy
    set facing [expr {-$sy}]
    set tracks {}
    foreach net $::stage_tracks { dict set tracks $net [expr {$sy * [track_v $net]}] }
    set p p$k
    set n n$k
    set previous [expr {($k + 3) % 4}]
    if {$k == 0} {
        set in_a n$previous
        set in_b p$previous
    } else {
        set in_a p$previous
        set in_b n$previous
    }
    set terminals {}

    # devices in a row, S towards the centre
    set devices [list \
        Dpa$k p pair_end {vdd vdd vdd vdd} \
        Ma$k  p pair     {t oa ia t} \
        Mb$k  p pair     {t ob ib t} \
        Dpb$k p pair_end {vdd vdd vdd vdd} \
        Dla$k nlvt load  {vss vss vss vss} \
        Mla$k nlvt load  {vss oa vbn vss} \
        Mlb$k nlvt load  {vss ob vbn vss} \
        Dlb$k nlvt load  {vss vss vss vss} \
        Mw$k  p enable   {tt t enb vdd} \
        Mt$k  p tail     {vdd tt vbp vdd} \
    ]
    if {$k == 0} { lappend devices Mku p kick {vdd ob en vdd} }
    set u [expr {$gap + 0.5}]
    foreach {name kind sizename nets} $devices {
        lassign $size($sizename) w l nf
        lassign [mos_half $kind $w $l $nf] half_x half_y
        set u [expr {$u + $half_x + 0.8}]
        set v [expr {$row_v + $half_y}]
        lappend terminals {*}[mos $name $kind $w $l $nf [expr {$sx * $u}] [expr {$sy * $v}] $sx $nets]
        set u [expr {$u + $half_x + 0.8}]
    }

    # banks
    set bank_start [expr {$::bank_u}]
    foreach net {oa ob} offset {0 1} {
        set x0 [expr {$sx * ($bank_start + $offset * $::bank_width)}]
        lappend terminals {*}[bank $k$net $x0 $sx $sy $net]
    }

    foreach terminal $terminals {
        if {[lindex $terminal 0] eq "lift"} continue
        drop $terminal $tracks
    }

    # tracks of this stage
    foreach net {oa ob t tt} {
        hwire metal2 [expr {$sx * $gap}] [expr {$sx * $::track_end}] [dict get $tracks $net] 0.3
    }
    foreach net {ia ib} {
        hwire metal2 [expr {$sx * $gap}] [expr {$sx * $::input_end}] [dict get $tracks $net] 0.3
    }
}

# A node's bank: MIM columns of 1, 2, 4, 4 and 4 units (bits 0 to 3), their top plates joined by a metal4 bar on the
# channel side, and a switch under each bit's column
proc bank {name x0 sx sy node} {
    global size unit_v row_v unit_pitch column_pitch facing
    set terminals {}
    set x0 [on_grid $x0]
    set columns {{0 1} {1 2} {2 4} {3 4} {3 4}}
    set bar_v [expr {$unit_v - 2.9}]
    set c 0
    foreach column $columns {
        lassign $column bit units
        set xc [expr {$x0 + $sx * $c * $column_pitch}]
        set yc [expr {$sy * ($unit_v + ($units - 1) * $unit_pitch / 2.0)}]
        place C$name$c sky130_fd_pr__cap_mim_m3_1 $xc $yc [list w $::bank_unit l $::bank_unit nx 1 ny $units]
        vwire metal4 [expr {$xc - 0.73}] [expr {$sy * ($bar_v - 0.15)}] [expr {$sy * ($unit_v - 0.5)}] 0.52
        lappend plates $xc
        incr c
    }
    hwire metal4 [expr {[lindex $plates 0] - 0.73 - 0.26}] [expr {[lindex $plates end] - 0.73 + 0.26}] [expr {$sy * $bar_v}] 0.3

    # bit 3 plates joined on metal3
    set x3 [lindex $plates 3]
    set x4 [lindex $plates 4]
    hwire metal3 $x3 $x4 [expr {$sy * $unit_v}] 1.6

    # node drop from the bar
    set xn [expr {[lindex $plates 0] - 0.73}]
    via3 $xn [expr {$sy * $bar_v}]
    lappend terminals [list $node $xn [expr {$sy * $bar_v}] metal3]

    # switches
    lassign $size(switch) w l nf
    foreach bit {0 1 2 3} {
        set xc [lindex $plates $bit]
        set ws [expr {$w * (1 << $bit)}]
        lassign [mos_half n $ws $l $nf] half_x half_y
        set xd [expr {$xc + $sx * 1.5}]
        set xm [expr {$xd + $sx * ($half_x + 0.45)}]
        set ym [expr {$sy * ($row_v + 2.7)}]
        set points [mos M$name$bit n $ws $l $nf $xm $ym [expr {-$sx}] [list vss lift bandb$bit vss]]
        foreach point $points {
            if {[lindex $point 0] eq "lift"} {
                lassign $point net xp yp
                via2 $xp $yp
                vwire metal3 $xp $yp [expr {$sy * ($unit_v - 0.6)}] 0.3
            } else {
                lappend terminals $point
            }
        }
    }
    return $terminals
}

# stage extents, from the widest stage (stage 0 carries the start kick)
set u [expr {$gap + 0.5}]
foreach {kind sizename} {p pair_end p pair p pair p pair_end nlvt load nlvt load nlvt load nlvt load p enable p tail p kick} {
    lassign $size($sizename) w l nf
    lassign [mos_half $kind $w $l $nf] half_x half_y
    set u [expr {$u + 2 * $half_x + 1.6}]
    if {$sizename eq "pair"} { set input_end [expr {$u + 0.5}] }
}
set bank_u [expr {$u + 3.0}]
set bank_width [expr {4 * $column_pitch + 7.0}]
set track_end [expr {$bank_u + 2 * $bank_width}]
set bundle_u [expr {$track_end + 1.5}]
set edge_u [expr {$bundle_u + 5 * $track_pitch + 1.0}]

foreach k {0 1 2 3} { stage $k }

# RING LINKS
# Each link turns at the centre on metal3 at its own x, so every node turns once and the four links have about the
# same length; the return from stage 3 to stage 0 is one of them.
proc link {from_net from_y to_net to_y x from_side to_side} {
    global gap
    hwire metal2 [expr {$from_side * $gap}] $x $from_y 0.3
    via2 $x $from_y
    vwire metal3 $x $from_y $to_y 0.3
    via2 $x $to_y
    hwire metal2 $x [expr {$to_side * $gap}] $to_y 0.3
}
set v_oa [track_v oa]
set v_ob [track_v ob]
set v_ia [track_v ia]
set v_ib [track_v ib]
link p0 $v_ob p0 $v_ia 0.35 -1 1
link n0 $v_oa n0 $v_ib -0.35 -1 1
link p1 $v_ob p1 [expr {-$v_ia}] 1.05 1 1
link n1 $v_oa n1 [expr {-$v_ib}] 1.75 1 1
link p2 [expr {-$v_ob}] p2 [expr {-$v_ia}] -0.35 1 -1
link n2 [expr {-$v_oa}] n2 [expr {-$v_ib}] 0.35 1 -1
link n3 [expr {-$v_oa}] n3 $v_ia -1.05 -1 -1
link p3 [expr {-$v_ob}] p3 $v_ib -1.75 -1 -1

# ring node ports at the side edges
foreach k {0 1 2 3} {
    lassign [lindex $quarter $k] sx sy
    foreach net {oa ob} name [list n$k p$k] {
        set y [expr {$sy * [track_v $net]}]
        hwire metal2 [expr {$sx * $track_end}] [expr {$sx * $edge_u}] $y 0.3
        label_on metal2 $name [expr {$sx * ($edge_u - 0.15)}] $y [expr {[lsearch $ports $name] + 1}]
    }
}

# shared tracks of each half
foreach sy {1 -1} {
    foreach net {vbn vss enb vbp vdd en bandb0 bandb1 bandb2 bandb3} {
        hwire metal2 [expr {-$bundle_u - 5 * $track_pitch}] [expr {$bundle_u + 5 * $track_pitch}] [expr {$sy * [track_v $net]}] 0.3
    }
}

# BIAS
# one row under the lower stages, its channel above it
set stage_height [expr {$unit_v + 4 * $unit_pitch + 1.0}]
set channel_top [expr {-$stage_height - 1.5}]
set bias_channel {}
set index 0
foreach net $bias_tracks {
    dict set bias_channel $net [expr {$channel_top - $track_pitch * $index}]
    incr index
}
set row_top [expr {$channel_top - $track_pitch * [llength $bias_tracks] - 0.6}]
set facing 1

# global nets down both sides to the bias channel
foreach side {-1 1} nets [list $globals_left $globals_right] {
    set index 0
    foreach net $nets {
        set x [expr {$side * ($bundle_u + $track_pitch * $index)}]
        set top [expr {[track_v $net]}]
        vwire metal3 $x $top [dict get $bias_channel $net] 0.3
        via2 $x $top
        via2 $x [expr {-$top}]
        via2 $x [dict get $bias_channel $net]
        incr index
    }
}

set terminals {}
set x [expr {-$bundle_u + 0.5}]

proc bias_mos {name kind sizename nets} {
    global size x row_top terminals
    lassign $size($sizename) w l nf
    lassign [mos_half $kind $w $l $nf] half_x half_y
    set x [expr {$x + $half_x + 0.8}]
    lappend terminals {*}[mos $name $kind $w $l $nf $x [expr {$row_top - $half_y}] 1 $nets]
    set x [expr {$x + $half_x + 0.8}]
}

proc bias_mim {name side top bottom} {
    global x row_top terminals
    set half [expr {$side / 2.0 + 0.93}]
    set x [expr {$x + $half + 1.0}]
    lappend terminals {*}[mim $name $side $x [expr {$row_top - $side / 2.0 - 1.4}] $top $bottom]
    set x [expr {$x + $half + 1.2}]
}

proc bias_resistor {name length near far} {
    global x row_top terminals
    set x [expr {$x + 1.5}]
    lappend terminals {*}[resistor $name $length $x [expr {$row_top - $length / 2.0 - 3.0}] $near $far]
    set x [expr {$x + 2.5}]
}

# Kit inverter with its own tap; the pins are led out sideways on metal2
proc inverter {name input output} {
    global x row_top terminals
    set x0 [on_grid [expr {$x + 1.0}]]
    set y0 [on_grid [expr {$row_top - 3.5}]]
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

# bias and mirror
bias_mos Mib  n ibias  {vss ibias ibias vss}
bias_mos Mfix n fixed  {vss vbp ibias vss}
bias_mos Mvi  nlvt vtoi {vsi vbp vc vss}
bias_resistor Rs $rs_length vss vsi
bias_mos Mpd  p diode  {vdd vbp vbp vdd}
bias_mim Cbp $cbp_side vbp vdd

# enable and band inverters
inverter xen en enb
foreach bit {0 1 2 3} { inverter xb$bit band$bit bandb$bit }

# replica half stage and reference
bias_mos Mrt p rtail   {vdd rt vbp vdd}
bias_mos Mrw p renable {rt rs vss vdd}
bias_mos Mri p rpair   {rs rx vss rs}
bias_mos Mrl nlvt rload {vss rx vbn vss}
bias_mos Mrs n rcopy   {vss vrg ibias vss}
bias_mos Mrp p rmirror {vdd vrg vrg vdd}
bias_mos Mrq p rmirror {vdd vref vrg vdd}

# the reference resistor in two halves joined at their far heads
set x [expr {$x + 1.5}]
set yr [expr {$row_top - $rref_length / 2.0 - 3.0}]
lappend terminals [lindex [resistor Rref0 $rref_length $x $yr vss mid] 0]
set xr0 $x
set x [expr {$x + 2.6}]
lappend terminals [lindex [resistor Rref1 $rref_length $x $yr vref mid] 0]
hwire metal1 $xr0 $x [expr {$yr - $rref_length / 2.0 - 1.0}] 0.32
set x [expr {$x + 2.5}]

# amplifier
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

foreach terminal $terminals { drop $terminal $bias_channel }

# bias channel, its ports at the left edge
set right_end [expr {max($edge_u, $x + 1.0)}]
foreach net $bias_tracks {
    hwire metal2 [expr {-$edge_u}] $right_end [dict get $bias_channel $net] 0.3
    set index [lsearch $ports $net]
    if {$index >= 0} {
        label_on metal2 $net [expr {-$edge_u + 0.15}] [dict get $bias_channel $net] [expr {$index + 1}]
    }
}
foreach net {vbn vbp rx} {
    label_on metal2 $net [expr {-$edge_u + 0.15}] [dict get $bias_channel $net]
}

# OUTPUT
file mkdir build/layout
gds write build/layout/ring.gds
quit -noprompt
