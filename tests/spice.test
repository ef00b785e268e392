package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. bench lib spice.tcl]

# Decks of a divider whose output each run prints, and one that stops before the end of its control block
set ::env(SIGNOFF_DIR) [file normalize [makeDirectory spice_runs]]
proc divider {top} {
    return "divider\nvin in 0 1\nrtop in out $top\nrbottom out 0 1k\n.control\nop\nlet out_v = v(out)\nprint out_v\n[spice::finish]\n.endc"
}
set cut "cut short\nvin in 0 1\nr1 in 0 1k\n.control\nop\n.endc"
set broken "broken\nvin in 0 1\nr1 in 0 1k\nxnone in 0 missing_cell\n.control\nop\n[spice::finish]\n.endc"

test run-all-order {decks run side by side give their runs in the order given} -body {
    lmap run [spice::run_all [list low [divider 3k] high [divider 1k]]] {format %.3f [spice::value $run out_v]}
} -result {0.250 0.500}

test run-all-cpu {every run has its own CPU time} -body {
    set runs [spice::run_all [list one [divider 1k] two [divider 2k]]]
    lmap run $runs {expr {[dict get $run cpu_seconds] >= 0 && [file tail [dict get $run path]] ne ""}}
} -result {1 1}

test run-all-cut-short {a run that does not finish its control block fails by name, the others notwithstanding} -body {
    spice::run_all [list good [divider 1k] short $cut]
} -returnCodes error -match glob -result {*run short ended without finishing*}

test run-all-error-line {a run with an error line fails} -body {
    spice::run_all [list bad $broken good [divider 1k]]
} -returnCodes error -match glob -result {*run bad failed*}

test run-single {spice::run is one deck of spice::run_all} -body {
    format %.3f [spice::value [spice::run single [divider 1k]] out_v]
} -result 0.500

test cpu-seconds {the CPU seconds of runs add up, and of no run are zero} -body {
    list [spice::cpu_seconds [list [dict create cpu_seconds 1.5] [dict create cpu_seconds 2.25]]] \
        [spice::cpu_seconds {}]
} -result {3.75 0.0}

# SHARED DECKS
# Folders laid out as signoff lays out a run, spec/BENCH/CORNER, with a header each that differs in its title alone
set run_folder [file normalize [makeDirectory shared_run]]
proc bench_folder {bench title} {
    global run_folder
    set folder [file join $run_folder spec $bench tt]
    file mkdir $folder
    set stream [open [file join $folder header.spice] w]
    puts $stream "* $title\n.param top=3k"
    close $stream
    return $folder
}
proc written {folder top} {
    return "written\n.include \"[file join $folder header.spice]\"\nvin in 0 1\nrtop in out $top\nrbottom out 0 1k\n.control\nop\nlet out_v = v(out)\nprint out_v\nwrdata [file join $folder out.txt] v(out)\n[spice::finish]\n.endc"
}
proc in_folder {folder script} {
    set saved $::env(SIGNOFF_DIR)
    set ::env(SIGNOFF_DIR) $folder
    set status [catch {uplevel 1 $script} result options]
    set ::env(SIGNOFF_DIR) $saved
    return -options $options $result
}
proc read_file {path} {
    set stream [open $path r]
    set text [read $stream]
    close $stream
    return $text
}

test shared-folder {decks are shared beside the spec folder of a run, a fault's run takes the folder of the run it was planted from, and nothing is shared elsewhere} -body {
    list [spice::shared_folder /x/out/spec/loop/tt] [spice::shared_folder /x/out/faults/cp_dac/run/spec/bandwidth/ff] \
        [spice::shared_folder /x/out/loop/tt]
} -result {/x/out/decks /x/out/decks {}}

test shared-deck {the same deck in another bench's folder, its header differing in its title, takes the first run's log and output with no CPU time} -body {
    set first [bench_folder first "tt"]
    set second [bench_folder second "tt temp=27 vdd=1.8"]
    set one [in_folder $first {spice::run same [written $first {{top}}]}]
    set two [in_folder $second {spice::run same [written $second {{top}}]}]
    list [dict exists $one shared_from] [dict get $two shared_from] [dict get $two cpu_seconds] \
        [format %.3f [spice::value $two out_v]] \
        [expr {[read_file [file join $first out.txt]] eq [read_file [file join $second out.txt]]}]
} -result [list 0 [file join $run_folder spec first tt same.sp] 0.0 0.250 1]

test shared-deck-changed {a deck that differs in a value, or whose header differs in a card, runs again} -body {
    set first [bench_folder first_changed "tt"]
    set second [bench_folder second_changed "tt"]
    set third [bench_folder third_changed "tt"]
    set stream [open [file join $third header.spice] w]
    puts $stream "* tt\n.param top=1k"
    close $stream
    in_folder $first {spice::run changed [written $first 2k]}
    set two [in_folder $second {spice::run changed [written $second 1k]}]
    set three [in_folder $third {spice::run changed [written $third 2k]}]
    list [dict exists $two shared_from] [dict exists $three shared_from]
} -result {0 0}

# Netlists of two cells, a divider that the deck calls through a wrapper and a cell that it does not call
proc cells_file {folder unused divider} {
    set stream [open [file join $folder cells.spice] w]
    puts $stream ".subckt half in out\nrtop in out $divider\nrbottom out 0 1k\n.ends\n.subckt idle a\nr1 a 0 $unused\n.ends\n.subckt wrap in out\nxhalf in out half\n.ends"
    close $stream
}
proc called {folder} {
    return "called\n.include \"[file join $folder header.spice]\"\n.include \"[file join $folder cells.spice]\"\nvin in 0 1\nxwrap in out wrap\n.control\nop\nlet out_v = v(out)\nprint out_v\n[spice::finish]\n.endc"
}

test shared-deck-subcircuits {a netlist that differs in a cell no instance reaches shares the deck, and one that differs in a cell reached through another does not} -body {
    set first [bench_folder first_cells "tt"]
    set second [bench_folder second_cells "tt"]
    set third [bench_folder third_cells "tt"]
    cells_file $first 1k 3k
    cells_file $second 5k 3k
    cells_file $third 1k 2k
    in_folder $first {spice::run called [called $first]}
    set two [in_folder $second {spice::run called [called $second]}]
    set three [in_folder $third {spice::run called [called $third]}]
    list [dict exists $two shared_from] [format %.3f [spice::value $two out_v]] [dict exists $three shared_from] \
        [format %.3f [spice::value $three out_v]]
} -result {1 0.250 0 0.333}

test instantiated {an instance's subcircuit is the last field before its parameters, with or without params:} -body {
    spice::instantiated [list "xbias vdd 0 i_cp BIAS" "xm1 d g s b sky130_fd_pr__nfet_01v8 L=1 W=2" \
        "xring vss vc ring_model params: n=16" "rload a b 1k" "* xnot a comment"]
} -result {bias sky130_fd_pr__nfet_01v8 ring_model}

test shared-deck-failed {a run that failed is not shared, and the same deck elsewhere fails by its own run} -body {
    set first [bench_folder first_failed "tt"]
    set second [bench_folder second_failed "tt"]
    catch {in_folder $first {spice::run broken $broken}}
    set status [catch {in_folder $second {spice::run broken $broken}} message]
    list $status [file exists [file join $second broken.shared]] [string match {*run broken failed*} $message]
} -result {1 0 1}

test shared-deck-at-once {two processes that reach the same deck at once run it once between them} -body {
    set first [bench_folder first_once "tt"]
    set second [bench_folder second_once "tt"]
    set script [file join $run_folder once.tcl]
    set stream [open $script w]
    puts $stream [list source [file join [file dirname [info script]] .. bench lib spice.tcl]]
    puts $stream {set folder [lindex $argv 0]}
    puts $stream {set ::env(SIGNOFF_DIR) $folder}
    puts $stream "set deck {written\n.include \"\$folder/header.spice\"\nvin in 0 1\nrtop in out 3k\nrbottom out 0 1k\n.control\nop\nshell sleep 1\nwrdata \$folder/out.txt v(out)\n[spice::finish]\n.endc}"
    puts $stream {puts [dict exists [spice::run once [subst -nocommands $deck]] shared_from]}
    close $stream
    set tclsh [info nameofexecutable]
    set pipes [list [open "|[list $tclsh $script $first]"] [open "|[list $tclsh $script $second]"]]
    lsort [lmap pipe $pipes {set shared [lindex [split [string trim [read $pipe]] \n] end]; close $pipe; set shared}]
} -result {0 1}

cleanupTests
