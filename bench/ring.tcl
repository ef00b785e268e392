# The ring alone: fastest band at the top of the filter window, and the parasitic capacitance on its eight nodes.

source [file join [file dirname [info script]] lib oscillator.tcl]

set corner [spice::corner]
set vdd [dict get $corner vdd]
set folder [dict get $corner folder]
set nodes {p0 p1 p2 p3 n0 n1 n2 n3}

# The netlist holds the ring alone, so bias cell and attenuator come from their schematics
set ring_netlist [spice::environment SIGNOFF_NETLIST]
set neighbours {}
foreach cell {bias atten} {
    set path [file join $spice::root build netlist $cell.spice]
    if {![file exists $path]} {
        error "no netlist $path of the $cell cell: run make netlist"
    }
    lappend neighbours $path
}
puts "ring at [dict get $corner name]: [dict get $corner process], $vdd V, [dict get $corner temp] C, ring from\
    $ring_netlist, bias cell and attenuator from [join $neighbours { and }]"

# KIT CELLS
# The bias cell uses a kit inverter, which an extracted ring no longer defines, since its own were flattened. Each kit
# cell that the ring's netlist lacks is copied from the kit's library.
set stream [open $ring_netlist r]
set cells [read $stream]
close $stream
set used {}
foreach path $neighbours {
    set stream [open $path r]
    lappend used {*}[regexp -all -inline {sky130_fd_sc_hd__\w+} [read $stream]]
    close $stream
}
set missing {}
foreach cell [lsort -unique $used] {
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s" $cells]} {
        lappend missing $cell
    }
}
set kit_cells [file join $folder kit_cells.spice]
set stream [open $kit_cells w]
if {[llength $missing]} {
    set library [file join [spice::environment PDK_ROOT] sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set source [open $library r]
    set text [read $source]
    close $source
    foreach cell $missing {
        puts $stream [join [lmap item [oscillator::subcircuit $text $cell] {lindex $item 1}] "\n"]
    }
    puts "kit cells $missing from $library"
}
close $stream

# NODE CAPACITANCE
set totals [oscillator::node_capacitance $cells ring $nodes]
set named {}
dict for {node farads} $totals {
    lappend named $node [expr {$farads * 1e15}]
}
lassign [oscillator::capacitance_spread $named] spread lightest heaviest
puts [format "node capacitance from %.3f fF on %s to %.3f fF on %s" [dict get $named $lightest] $lightest \
    [dict get $named $heaviest] $heaviest]

# DECK
# Each ring node drives one inp and one inn of the phase buffers. The buffer's note gives 12.4 and 13.3 fF at tt,
# 11.6 and 12.7 fF at ss and 13.2 and 13.7 fF at ff, so every corner takes the largest sum, 26.9 fF.
set buffer_load 26.9f
set ceiling [oscillator::ceiling $vdd]
# Both counts take the length of band 0's, so a ring extracted at half the schematic's speed still counts cleanly
set length [oscillator::count_length 0]
set start $oscillator::bias_settle
set windows [list $start [expr {$start + $length}] [expr {$start + $length}] [expr {$start + 2 * $length}]]
set stop [lindex $windows end]
# 50 steps a cycle at the fast corner's 1.6 GHz, where the tuning bench's 20 ps gives 31
set step 10e-12
set deck [join [list \
    "Ankiro ring alone" \
    ".include \"[spice::environment SIGNOFF_HEADER]\"" \
    ".include \"$ring_netlist\"" \
    ".include \"[lindex $neighbours 0]\"" \
    ".include \"[lindex $neighbours 1]\"" \
    ".include \"$kit_cells\"" \
    ".option method=trap klu reltol=3e-3" \
    "vsupply vdd 0 {vdd}" \
    [oscillator::bias {cp amp buf cal}] \
    "vcontrol vf 0 dc $ceiling" \
    "xatten vdd 0 vf vc i_atten atten" \
    "vring_en enable_source 0 pwl(0 0 1n 0 1.1n {vdd})" \
    "rring_en enable_source ring_en 50" \
    "* band 15, every band bit high" \
    "xring vdd 0 vc vdd vdd vdd vdd ring_en i_ring p0 p1 p2 p3 n0 n1 n2 n3 ring"] "\n"]
foreach node $nodes {
    append deck "\ncbuffer_$node $node 0 $buffer_load"
}
set table [file join $folder ring.txt]
append deck "\n.save v(p0) v(n0) v(vc)\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
append deck [join [list \
    "tran $step $stop 0 $step" \
    "let phase0 = v(p0) - v(n0)" \
    "wrdata $table phase0" \
    "meas tran vc_v avg v(vc) from=[lindex $windows 0] to=$stop" \
    [spice::finish]] "\n"]
append deck "\n.endc"
set run [spice::run ring $deck]
set vc [spice::value $run vc_v]

# CLEAN COUNTS
# Band 15 is counted twice in a row after the bias has settled, and the two counts must agree within the drift bound
set data [measure::read_table $table]
set edges [measure::crossings [measure::column $data time] [measure::column $data phase0] 0 rise]
set label [format "band 15 at vf %.4f V" $ceiling]
lassign [oscillator::settled_counts $edges $windows [list $label $label]] first f_max
set change [expr {$f_max / $first - 1}]

# FIGURES
puts [format "band 15 at vf %.4f V (vc %.4f V): %.3f and %.3f MHz in two counts, %.4f %% apart" $ceiling $vc \
    [expr {$first / 1e6}] [expr {$f_max / 1e6}] [expr {100 * $change}]]
puts [format "vf_v = %.4f" $ceiling]
puts [format "vc_v = %.4f" $vc]
puts [format "f_max_mhz = %.3f" [expr {$f_max / 1e6}]]
foreach {node value} $named {
    puts [format "node_cap_%s_ff = %.3f" $node $value]
}
puts [format "node_cap_spread_ff = %.3f" $spread]
puts [format "ring_cpu_s = %.1f" [dict get $run cpu_seconds]]
