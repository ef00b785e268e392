# Slack at both Liberty corners with the derate, and the cells of the routed control logic (FLOW_RESULTS).

set flow_dir [file dirname [file normalize [info script]]]
set results $::env(FLOW_RESULTS)
set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set liberty [dict create \
    slow $lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib \
    fast $lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib]

# ROUTED BLOCK
define_corners {*}[dict keys $liberty]
dict for {corner file} $liberty {
    puts "liberty $corner $file"
    read_liberty -corner $corner $file
}
read_db $results/6_final.odb
read_sdc $flow_dir/ctrl.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# Annotation for the log only: the drivers it lists as unannotated are outputs with no load
report_parasitic_annotation

# SLACK
foreach corner [dict keys $liberty] {
    puts "setup_slack_${corner}_ns = [sta::worst_slack -max -scene $corner]"
    puts "hold_slack_${corner}_ns = [sta::worst_slack -min -scene $corner]"
}
foreach corner [dict keys $liberty] {
    report_checks -path_delay max -scenes $corner -group_path_count 1 -format full_clock
    report_checks -path_delay min -scenes $corner -group_path_count 1 -format full_clock
}
check_setup -verbose

# CELLS
# Fills and well taps are left out, because they carry no logic and fill whatever the floorplan leaves
set block [ord::get_db_block]
set cell_count 0
set cell_area 0.0
set dbu [$block getDbUnitsPerMicron]
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master isFiller] || [string match *tapvpwrvgnd* [$master getName]]} {
        continue
    }
    incr cell_count
    set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
set die [$block getDieArea]
puts "cell_count = $cell_count"
puts [format "area_um2 = %.1f" $cell_area]
puts [format "die_area_um2 = %.1f" [expr {double([$die dx]) * [$die dy] / $dbu / $dbu}]]
