# Runs every tests/*.test file in its own tclsh and sums the counts that tcltest prints at its end.
set folder [file dirname [file normalize [info script]]]
set passed 0
set failed 0
foreach path [lsort [glob -directory $folder *.test]] {
    set status [catch {exec [info nameofexecutable] $path -tmpdir [file join [pwd] build tests] 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "[file tail $path]: no tcltest totals, counted as one failure"
        set pass 0
        set fail 1
    }
    incr passed $pass
    incr failed $fail
}
puts "tcltest: $passed passed, $failed failed"
exit [expr {$failed > 0}]
