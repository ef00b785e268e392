# Development model header for one corner: the kit's section, with the passive corner swapped in as sign-off does.
# tclsh bench/lib/models.tcl PROCESS VDD TEMP PASSIVES > build/models/CORNER.spice   (PASSIVES is nom, high or low)

lassign $argv process vdd temp passives
set folder [file join $env(PDK_ROOT) sky130A libs.tech combined]
set stream [open [file join $folder sky130.lib.spice] r]
set text [read $stream]
close $stream
set section {}
set inside 0
foreach line [split $text "\n"] {
    if {[regexp "^\\.lib $process\\s*$" $line]} {
        set inside 1
    } elseif {$inside && [regexp "^\\.endl" $line]} {
        break
    } elseif {$inside} {
        lappend section $line
    }
}
if {![llength $section]} {
    error "no section $process in the kit's library"
}
set residue "typical"
if {$passives ne "nom"} {
    set residue $passives
}
foreach line $section {
    if {[regexp {^\.include\s+(\S+)} $line -> file]} {
        set file [string map [list res_nom res_$passives cap_nom cap_$passives \
            res_typical__cap_typical res_${residue}__cap_${residue}] $file]
        puts ".include [file join $folder $file]"
    } elseif {[string match .* $line]} {
        puts $line
    }
}
puts ".temp $temp"
puts ".param vdd=$vdd"
puts ".include [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]"
