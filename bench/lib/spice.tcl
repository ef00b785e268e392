# ngspice runs for the Ankiro command benches, inside the folder and corner that signoff gives.

namespace eval spice {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

proc spice::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set: run this bench through signoff"
    }
    return $::env($name)
}

proc spice::corner {} {
    return [dict create \
        name [environment SIGNOFF_CORNER] \
        process [environment SIGNOFF_PROCESS] \
        vdd [environment SIGNOFF_VDD] \
        temp [environment SIGNOFF_TEMP] \
        folder [environment SIGNOFF_DIR]]
}

# Cards that every deck starts with: the corner's models, the cells under test and the top level above them.
proc spice::preamble {title} {
    variable root
    return [join [list \
        "$title" \
        ".include \"[environment SIGNOFF_HEADER]\"" \
        ".include \"[environment SIGNOFF_NETLIST]\"" \
        ".include \"[file join $root spice ankiro.spice]\"" \
        "* reltol 3e-3 in place of 1e-3 moved the 21st edge of a 40 ns oscillator run by 0.4 ps and saves about a third of the CPU time" \
        ".option method=trap klu reltol=3e-3"] "\n"]
}

# Runs a deck in the corner's folder. Any error line, abort or missing end of run stops the bench.
proc spice::run {name text} {
    return [lindex [run_all [list $name $text]] 0]
}

# Runs decks {name text ...} side by side, one ngspice process and one thread each, and returns their runs in the
# same order once all have ended. Each is judged as spice::run judges a single deck.
# Within one signoff run a deck is simulated once: a deck whose text and input files are the same as those of a deck
# that another bench or corner has run (spice::deck_key) takes that run's log and output files, and its CPU time is
# zero. A run that failed is not shared. Two benches that reach the same deck at once take turns on a lock, so the
# second waits for the first run and takes its files.
proc spice::run_all {decks} {
    set folder [environment SIGNOFF_DIR]
    set shared [shared_folder $folder]
    set script {}
    set names {}
    foreach {name text} $decks {
        set deck [file join $folder $name.sp]
        set stream [open $deck w]
        puts $stream $text
        puts $stream ".end"
        close $stream
        set log [file join $folder $name.log]
        set clock [file join $folder $name.cpu]
        set status [file join $folder $name.status]
        set from [file join $folder $name.shared]
        file delete $status $from
        set run "( TIMEFORMAT='%3U %3S'; { time ngspice -b '$deck' > '$log' 2>&1 ; } 2> '$clock'; echo \$? > '$status' )"
        set key [expr {$shared eq "" ? "" : [deck_key $folder $text]}]
        if {$key eq ""} {
            append script "$run &\n"
        } else {
            lassign $key digest outputs
            file mkdir $shared
            set entry [file join $shared $digest]
            set restore {}
            set store {}
            set present {}
            set index 0
            foreach output $outputs {
                append restore " && cp '$entry/output$index' '$output'"
                append store " && cp '$output' '$entry.new/output$index'"
                append present " && \[ -f '$output' \]"
                incr index
            }
            append script [join [list \
                "(" \
                "  exec 9> '$entry.lock'" \
                "  flock 9" \
                "  if \[ -d '$entry' \]; then" \
                "    if cp '$entry/log' '$log'$restore && echo '0.000 0.000' > '$clock' && cp '$entry/from' '$from'; then" \
                "      cp '$entry/status' '$status'" \
                "    else" \
                "      echo 'the shared run could not be copied' > '$status'" \
                "    fi" \
                "  else" \
                "    $run" \
                "    if \[ \"\$(cat '$status')\" = 0 \]$present; then" \
                "      rm -rf '$entry.new' && mkdir '$entry.new' && cp '$log' '$entry.new/log'$store &&" \
                "        echo '$deck' > '$entry.new/from' && cp '$status' '$entry.new/status' && mv '$entry.new' '$entry'" \
                "    fi" \
                "  fi" \
                ") &"] "\n"]
            append script "\n"
        }
        lappend names $name
    }
    append script "wait\n"
    if {[catch {exec bash -c $script} message]} {
        error "the ngspice runs [join $names {, }] could not be started: $message"
    }
    set runs {}
    foreach name $names {
        set run [judge $folder $name]
        if {[dict exists $run shared_from]} {
            puts "ngspice run $name: the same deck and inputs as [dict get $run shared_from], which ran once for both"
        }
        lappend runs $run
    }
    return $runs
}

# Folder of the decks shared within one signoff run: beside the spec folder of the run, since signoff gives a bench
# the folder spec/BENCH/CORNER, and for a fault's run, which signoff makes in faults/FAULT/run under the run it
# plants the fault in, that run's folder, so that the fault's benches take the decks that its patch leaves as they
# were. "" where the bench's folder is laid out otherwise, and nothing is shared.
proc spice::shared_folder {folder} {
    if {[regexp {^(.*)/faults/[^/]+/run/spec/[^/]+/[^/]+$} $folder -> run]
            || [regexp {^(.*)/spec/[^/]+/[^/]+$} $folder -> run]} {
        return [file join $run decks]
    }
    return ""
}

# Key of a deck for sharing: {digest outputs}. The digest is taken over the deck's text, with its folder and the
# project's root taken out, over the cards of every file it reads outside any subcircuit, followed to the files that
# those include, and over every subcircuit that the deck's instances reach, however deep. Subcircuits that nothing
# instantiates and comment lines are left out, so that two benches whose netlists hold different sets of cells, or
# two corner headers that differ in their title alone, share what they simulate alike. The kit's own files are taken
# by their paths. outputs are the files that the deck's wrdata lines write. Returns "" where a deck writes outside its
# folder, and nothing is then shared.
proc spice::deck_key {folder text} {
    variable root
    set outputs {}
    set inputs {}
    foreach line [split $text "\n"] {
        if {[regexp {^\s*wrdata\s+(\S+)} $line -> path]} {
            if {[string first "$folder/" $path] != 0} {
                return ""
            }
            lappend outputs $path
            continue
        }
        foreach path [regexp -all -inline {/[^\s"'(),]+} $line] {
            if {[file isfile $path]} {
                lappend inputs $path
            }
        }
    }
    set places [list "$folder/" @folder/ "$root/" @root/]
    set kit [expr {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne "" ? [file normalize $::env(PDK_ROOT)] : ""}]
    set tops {}
    lassign [netlist_parts $text] top definitions
    set used [instantiated $top]
    set seen [dict create]
    while {[llength $inputs]} {
        set path [lindex $inputs 0]
        set inputs [lrange $inputs 1 end]
        if {[dict exists $seen $path]} {
            continue
        }
        dict set seen $path 1
        if {$kit ne "" && [string first "$kit/" [file normalize $path]] == 0} {
            continue
        }
        set stream [open $path r]
        set content [read $stream]
        close $stream
        lassign [netlist_parts $content] top found
        dict for {name texts} $found {
            dict lappend definitions $name {*}$texts
        }
        foreach card $top {
            lappend tops [string map $places $card]
            if {[regexp -nocase {^\.(?:include|inc|lib)\s+"?([^\s"]+)} $card -> included] && [file isfile $included]} {
                lappend inputs $included
            }
        }
        lappend used {*}[instantiated $top]
    }
    # subcircuits reached from the top, through the subcircuits they instantiate
    set reached {}
    set queue [lsort -unique $used]
    set done [dict create]
    while {[llength $queue]} {
        set name [lindex $queue 0]
        set queue [lrange $queue 1 end]
        if {[dict exists $done $name] || ![dict exists $definitions $name]} {
            continue
        }
        dict set done $name 1
        foreach definition [dict get $definitions $name] {
            lappend reached $definition
            lappend queue {*}[instantiated [lrange [split $definition "\n"] 1 end-1]]
        }
    }
    set body [string map $places $text]
    return [list [digest "$body\n[join [lsort $tops] \n]\n[join [lsort $reached] \n]"] $outputs]
}

# Cards of a SPICE text, continuation lines joined and comment lines dropped, split into those outside any subcircuit
# and the subcircuits' definitions: {top definitions}, definitions a dict from lower-case name to a list of texts,
# each from its .subckt card to its .ends card. A .control block is left among the top cards.
proc spice::netlist_parts {text} {
    set cards {}
    foreach line [split $text "\n"] {
        if {[regexp {^\s*\*} $line] || [string trim $line] eq ""} {
            continue
        }
        if {[regexp {^\s*\+(.*)$} $line -> rest] && [llength $cards]} {
            lset cards end "[lindex $cards end] [string trim $rest]"
        } else {
            lappend cards [string trim $line]
        }
    }
    set top {}
    set definitions [dict create]
    set inside {}
    foreach card $cards {
        if {$inside eq "" && [regexp -nocase {^\.subckt\s+(\S+)} $card -> name]} {
            set inside [string tolower $name]
            set lines [list $card]
        } elseif {$inside ne ""} {
            lappend lines $card
            if {[regexp -nocase {^\.ends\y} $card]} {
                dict lappend definitions $inside [join $lines "\n"]
                set inside {}
            }
        } else {
            lappend top $card
        }
    }
    if {$inside ne ""} {
        dict lappend definitions $inside [join $lines "\n"]
    }
    return [list $top $definitions]
}

# Lower-case names of the subcircuits that the instance cards (X...) of a list of cards call: the last field before
# the first parameter or a params: keyword.
proc spice::instantiated {cards} {
    set names {}
    foreach card $cards {
        if {![regexp -nocase {^x} $card]} {
            continue
        }
        set fields {}
        foreach field [lrange [regexp -all -inline {\S+} $card] 1 end] {
            if {[string first = $field] >= 0 || [string equal -nocase $field params:]} {
                break
            }
            lappend fields $field
        }
        if {[llength $fields]} {
            lappend names [string tolower [lindex $fields end]]
        }
    }
    return $names
}

# SHA-256 of a text, in hex
proc spice::digest {text} {
    return [lindex [exec sha256sum << $text] 0]
}

# CPU seconds of a list of runs, summed
proc spice::cpu_seconds {runs} {
    set seconds 0.0
    foreach run $runs {
        set seconds [expr {$seconds + [dict get $run cpu_seconds]}]
    }
    return $seconds
}

# The run of one finished deck: its log, its CPU time and its path, or an error where ngspice failed.
proc spice::judge {folder name} {
    set log [file join $folder $name.log]
    set stream [open $log r]
    set output [read $stream]
    close $stream
    set stream [open [file join $folder $name.cpu] r]
    set seconds [tcl::mathop::+ {*}[regexp -all -inline {[0-9.]+} [read $stream]]]
    close $stream
    set stream [open [file join $folder $name.status] r]
    set status [string trim [read $stream]]
    close $stream

    set failures {}
    foreach line [split $output "\n"] {
        if {[regexp -nocase {^\s*(error|fatal)\y|simulation\(s\) aborted|timestep too small|no such vector|failed!|could not find} $line]} {
            lappend failures [string trim $line]
        }
    }
    if {$status ne "0" && ![llength $failures]} {
        lappend failures "ngspice exited with status '$status'"
    }
    if {[llength $failures]} {
        error "ngspice run $name failed: [lindex $failures 0] (see $log)"
    }
    if {![regexp {ngspice_finished\s*=\s*1} $output]} {
        error "ngspice run $name ended without finishing its control block (see $log)"
    }
    set run [dict create log $output cpu_seconds $seconds path $log]
    set from [file join $folder $name.shared]
    if {[file isfile $from]} {
        set stream [open $from r]
        dict set run shared_from [string trim [read $stream]]
        close $stream
    }
    return $run
}

# Value printed by 'print' or 'meas' under a name, which must be there exactly once.
proc spice::value {run name} {
    set found [regexp -all -inline -line -nocase "^$name\\s*=\\s*(\\S+)" [dict get $run log]]
    if {[llength $found] != 2} {
        error "run [dict get $run path] printed $name [expr {[llength $found] / 2}] times"
    }
    set value [lindex $found 1]
    if {![string is double -strict $value]} {
        error "run [dict get $run path] printed $name = $value"
    }
    return $value
}

# Last line of every control block, so that a block cut short by an error is seen.
proc spice::finish {} {
    return "echo ngspice_finished = 1"
}
