package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. bench lib oscillator.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]
set nodes {p0 p1 p2 p3 n0 n1 n2 n3}

proc case {name} {
    set stream [open [file join $::cases $name] r]
    set text [read $stream]
    close $stream
    return $text
}

proc femtofarads {totals} {
    return [lmap {node value} $totals {list $node [format %.4f [expr {$value * 1e15}]]}]
}

# NODE CAPACITANCE

test farads-suffixes {scale suffixes with and without a unit, and a bare number} -body {
    lmap value {0.27404f 270a 1.2fF 0.1pF 3e-15 -0.00283f 1F} {format %.4g [oscillator::farads $value]}
} -result {2.74e-16 2.7e-16 1.2e-15 1e-13 3e-15 -2.83e-18 1e-15}

test farads-garbled {a value that is not a capacitance fails} -body {
    lmap value {2..06f 1.2q f 1,2f {}} {catch {oscillator::farads $value}}
} -result {1 1 1 1 1}

test node-cap-known {every capacitor card on a node counts, couplings on both ends, devices and other nets not} -body {
    femtofarads [oscillator::node_capacitance [case ring_extracted.spice] ring $nodes]
} -result {{p0 2.0000} {p1 2.1000} {p2 1.8000} {p3 1.9000} {n0 1.9500} {n1 2.0500} {n2 2.2000} {n3 2.0000}}

test node-cap-spread {the spread is the largest less the least, with the nodes that set it} -body {
    set totals [oscillator::node_capacitance [case ring_extracted.spice] ring $nodes]
    lassign [oscillator::capacitance_spread $totals] spread least most
    list [format %.4f [expr {$spread * 1e15}]] $least $most
} -result {0.4000 p2 n2}

test node-cap-both-orders {unequal nodes give the same spread whichever comes first} -body {
    set first ".subckt ring p0 n0\nC0 p0 0 1.5f\nC1 n0 0 2.5f\n.ends"
    set second ".subckt ring p0 n0\nC0 p0 0 2.5f\nC1 n0 0 1.5f\n.ends"
    lmap text [list $first $second] {
        lassign [oscillator::capacitance_spread [oscillator::node_capacitance $text ring {p0 n0}]] spread least most
        list [format %.4f [expr {$spread * 1e15}]] $least $most
    }
} -result {{1.0000 p0 n0} {1.0000 n0 p0}}

test node-cap-garbled {a capacitor card whose value can't be read fails} -body {
    oscillator::node_capacitance [case ring_garbled.spice] ring $nodes
} -returnCodes error -match glob -result {*C5 n1 VSUBS 2..06f*not a capacitance*}

test node-cap-no-card {a node that no capacitor card touches fails} -body {
    set text [string map {"C10 n3 VSUBS 2f" ""} [case ring_extracted.spice]]
    oscillator::node_capacitance $text ring $nodes
} -returnCodes error -match glob -result {*touches node n3*}

test node-cap-unknown-field {a capacitor card with a field other than a multiplier fails} -body {
    oscillator::node_capacitance ".subckt ring p0\nC0 p0 0 1f tc1=0.1\n.ends" ring {p0}
} -returnCodes error -match glob -result {*tc1=0.1*}

test node-cap-no-subcircuit {a netlist without the ring fails} -body {
    oscillator::node_capacitance [case ring_extracted.spice] ring_top $nodes
} -returnCodes error -match glob -result {*subcircuit ring_top 0 times*}

# REPLICA LOOP BREAK

test move-gate-schematic {the schematic's Mo2 is found by its nets and its gate moves} -body {
    set text ".subckt ring o2 rx ot\nXMo1 o1 vref ot ot sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1\nXMo2 o2 rx ot ot\
        sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'\n+ ps='2*int((nf+2)/2) * (W/nf + 0.29)'\
        mult=1 m=1\n.ends"
    set moved [oscillator::move_gate $text ring o2 rx rx_amp]
    list [dict get $moved devices] [lsearch -all -inline [split [dict get $moved text] "\n"] *rx_amp*]
} -result {XMo2 {{XMo2 o2 rx_amp ot ot sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)' mult=1 m=1}}}

test move-gate-extracted {two extracted fingers, one with drain and source swapped, both move, and nothing else} -body {
    set text [case ring_extracted.spice]
    set moved [oscillator::move_gate $text ring o2 rx rx_amp]
    set lines [split [dict get $moved text] "\n"]
    list [dict get $moved devices] [lsearch -all -inline $lines *rx_amp*] [llength [lsearch -all -regexp $lines {^\S+\s+\S+\s+rx\s}]] \
        [string match ".subckt ring *" [lindex $lines 0]] [lindex $lines end]
} -result {{X4 X5} {{X4 o2 rx_amp ot ot sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=1 l=0.5} {X5 ot rx_amp o2 ot sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=1 l=0.5}} 0 1 .ends}

test move-gate-none {a ring without the device fails} -body {
    set text [string map {"X4 o2 rx ot ot" "X4 o2 vbn ot ot" "X5 ot rx o2 ot" "X5 ot vbn o2 ot"} \
        [case ring_extracted.spice]]
    oscillator::move_gate $text ring o2 rx rx_amp
} -returnCodes error -match glob -result {*no device with its gate on rx and a diffusion on o2*}

test move-gate-two-devices {two devices on the same gate and drain that are not fingers of one fail} -body {
    set text [string map {"X5 ot rx o2 ot" "X5 vdd rx o2 vdd"} [case ring_extracted.spice]]
    oscillator::move_gate $text ring o2 rx rx_amp
} -returnCodes error -match glob -result {*2 devices*not fingers of one device*}

cleanupTests
