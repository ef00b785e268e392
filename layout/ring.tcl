# SIZES
set pair_w 3.25  ;# finger width, nf 8
set pair_l 0.18
set pair_nf 8

# HELPERS
proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}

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

proc port_label {name index x y layer} {
    rect $layer [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    box [um [expr {$x-0.15}]] [um [expr {$y-0.15}]] [um [expr {$x+0.15}]] [um [expr {$y+0.15}]]
    label $name c $layer
    port make $index
}

# TOP CELL
drc off
load ring -quiet
snap internal

set stage_xy {{-10 10} {10 10} {10 -10} {-10 -10}}
foreach stage {0 1 2 3} {
    lassign [lindex $stage_xy $stage] x y
    place Ma$stage sky130_fd_pr__pfet_01v8 [expr {$x-3}] $y [list w $pair_w l $pair_l nf $pair_nf]
    place Mb$stage sky130_fd_pr__pfet_01v8 [expr {$x+3}] $y [list w $pair_w l $pair_l nf $pair_nf]
}

# PORTS
set index 1
foreach name {vdd vss vc band0 band1 band2 band3 en ibias p0 p1 p2 p3 n0 n1 n2 n3} {
    port_label $name $index [expr {-30 + 3*$index}] -30 metal2
    incr index
}

file mkdir build/layout
gds write build/layout/ring.gds
quit -noprompt
