# Usage: tclsh bench/blocks/divider_restart.tcl CORNER PERIOD FOLDER ?reuse? ?RELEASES? (PERIOD of phase 0 in s, run
# from the project root, reuse to measure the tables of an earlier run again, RELEASES 10 unless given)

source [file join [file dirname [info script]] .. lib measure.tcl]

lassign $argv corner period folder reuse releases
if {$corner ni {tt ss ff} || ![string is double -strict $period] || $folder eq ""} {
    puts stderr "usage: tclsh bench/blocks/divider_restart.tcl tt|ss|ff PERIOD FOLDER"
    exit 2
}
file mkdir $folder

# The reference toggles div_rst on each of its edges, so the reset is released on every other edge and held for a whole
# reference period. A reference period of 26.55 ring periods moves each release 0.1 ring period on in the ring's cycle.
set reference [expr {26.55 * $period}]
set start 5e-9
if {$releases eq ""} {
    set releases 10
}
set stop [expr {$start + (2 * $releases + 0.5) * $reference}]
set step [expr {$period / 50}]
set failed 0

foreach n {12 13 14 15 16} {
    set code [expr {$n - 12}]
    set file [file join $folder restart_n$n.txt]
    set deck [file join $folder restart_n$n.sp]
    set stream [open $deck w]
    puts $stream [join [list \
        "Ankiro divider restart bench, N = $n, $corner, phase 0 period $period s" \
        ".include build/models/$corner.spice" \
        ".include build/netlist/prescaler.spice" \
        ".include build/netlist/swallow.spice" \
        ".option method=trap" \
        "" \
        "* SUPPLIES" \
        "Vpre vpre 0 {vdd}" "Vswl vswl 0 {vdd}" "Vdrv vdrv 0 {vdd}" "Vss vss 0 0" \
        "" \
        "* PHASE 0 CLOCK" \
        "Vpulse src 0 pulse(0 {vdd} 0 60p 60p [expr {$period / 2 - 60e-12}] $period)" \
        "Rsrc src drive 50" \
        "Xdrive drive vss vss vdrv vdrv phase sky130_fd_sc_hd__inv_1" \
        "Cw_phase phase vss 4f" \
        "Vclk phase clk 0" \
        "" \
        "* DIVIDER" \
        "Xpre vpre vss clk mc fix4 pout rst rstn prescaler" \
        "Xswl vswl vss pout nsel0 nsel1 nsel2 rstn mc out swallow" \
        "Cpfd out vss 10f" \
        "Vfix fix4 vss 0" \
        "Vn0 nsel0 vss [expr {$code & 1 ? {{vdd}} : 0}]" \
        "Vn1 nsel1 vss [expr {$code & 2 ? {{vdd}} : 0}]" \
        "Vn2 nsel2 vss [expr {$code & 4 ? {{vdd}} : 0}]" \
        "" \
        "* REFERENCE DOMAIN RELEASE" \
        "Vref refsrc 0 pulse(0 {vdd} $start 100p 100p [expr {$reference / 2 - 100e-12}] $reference)" \
        "Rref refsrc ref 50" \
        "Xrelease ref toggle vss vss vdrv vdrv rst sky130_fd_sc_hd__dfxtp_1" \
        "Xtoggle rst vss vss vdrv vdrv toggle sky130_fd_sc_hd__inv_1" \
        "Crst rst vss 10f" \
        ".ic v(rst)=0" \
        "" \
        ".control" \
        "set num_threads=1" \
        "set wr_singlescale" "set wr_vecnames" \
        "tran $step $stop 0 $step uic" \
        "wrdata $file v(clk) v(ref) v(rst) v(out) v(rstn)" \
        ".endc" ".end"] "\n"]
    close $stream
    if {$reuse eq "reuse" && [file exists $file]} {
        puts "N = $n: table of an earlier run"
    } elseif {[catch {exec ngspice -b $deck > [file join $folder restart_n$n.log] 2>@1} message]} {
        puts "N = $n: ngspice failed: $message"
        set failed 1
        continue
    }

    # EDGES
    set table [measure::read_table $file]
    set time [measure::column $table time]
    set vdd [lindex [lsort -real [measure::column $table v(clk)]] end]
    set half [expr {$vdd / 2}]
    set clk [measure::crossings $time [measure::column $table v(clk)] $half rise]
    set ref [measure::crossings $time [measure::column $table v(ref)] $half rise]
    set falls [measure::crossings $time [measure::column $table v(rst)] $half fall]
    set sets [measure::crossings $time [measure::column $table v(rst)] $half rise]
    set out [measure::crossings $time [measure::column $table v(out)] $half rise]

    # Each release is the reference edge that lowers rst. Only the first out period after it counts, since out keeps
    # dividing until the reset is set again.
    set measured {}
    set edges {}
    foreach fall $falls {
        set edge [lindex [measure::window $ref [expr {$fall - 1e-9}] $fall] end]
        set again [lindex [measure::window $sets $fall $stop] 0]
        # the first release follows no whole hold
        if {$edge eq {} || $again eq {} || $fall < $start + $reference / 2} {
            continue
        }
        lappend measured $edge
        lappend edges {*}[measure::window $out $fall [expr {min($again, $fall + ($n + 3) * $period)}]]
    }
    if {[llength $measured] < $releases - 1} {
        puts "N = $n: only [llength $measured] releases"
        set failed 1
        continue
    }
    if {[catch {measure::restart_errors $measured $edges $clk $n} errors]} {
        puts "N = $n: $errors"
        set failed 1
        continue
    }

    # The first edge must come N ring periods and a fixed latency after the last ring edge before the release. A
    # release too close to the next ring edge for the release flop and the synchronizer's setup is taken by that
    # edge, one ring period later. Ordered by phase, the releases must therefore give the latency and then the latency
    # and one ring period, with a single step between them.
    set phases [measure::release_phases $measured $clk]
    set order [lsort -real -indices [lmap pair $phases {lindex $pair 0}]]
    set latencies [lmap index $order {
        expr {[lindex $errors $index] + [lindex $phases $index 0] * [lindex $phases $index 1]}
    }]
    set lock [lindex $latencies 0]
    set stepped 0
    foreach latency $latencies index $order {
        if {!$stepped && abs($latency - $lock - $period) < 20e-12} {
            set stepped 1
        }
        if {abs($latency - $lock - $stepped * $period) > 20e-12} {
            puts [format "N = %d: release at ring phase %.2f gives a first edge %.3f ns off the expected one" \
                $n [lindex $phases $index 0] [expr {($latency - $lock - $stepped * $period) * 1e9}]]
            set failed 1
        }
    }
    if {$lock <= 0 || $lock >= $period} {
        puts [format "N = %d: latency %.3f ns outside one ring period" $n [expr {$lock * 1e9}]]
        set failed 1
    }
    puts [format "%s T = %.4g ns N = %d: errors %s ns at ring phases %s, latency %.3f ns, %.3f to %.3f ns" \
        $corner [expr {$period * 1e9}] $n [join [lmap value $errors {format %.3f [expr {$value * 1e9}]}]] \
        [join [lmap pair $phases {format %.2f [lindex $pair 0]}]] [expr {$lock * 1e9}] \
        [expr {[tcl::mathfunc::min {*}$errors] * 1e9}] [expr {[tcl::mathfunc::max {*}$errors] * 1e9}]]
}
exit $failed
