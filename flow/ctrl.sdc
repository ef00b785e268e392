current_design ankiro_ctrl

# CLOCKS
# The ring's highest frequency is 1194.5 MHz, band 15 at the window ceiling at ff, from the tuning bench on the
# extracted ring in the clean-clone CI run of commit 35e6fd6 (README, Results). meas_clk is the ring through the
# prescaler held at 4, and div_clk the ring divided by the smallest N of 12. Both periods are rounded down.
set ref_period 20.0
set meas_period 3.348
set div_period 10.04

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name meas_clk -period $meas_period [get_ports meas_clk]
create_clock -name div_clk -period $div_period [get_ports div_clk]

# DERATE
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# PORTS
# The register port and reset come from logic clocked by the reference, and every output is read on a reference edge.
set data_inputs [get_ports {reset_n reg_write reg_address[*] reg_write_data[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_input_delay -clock ref_clk -max 4.0 $data_inputs
set_input_delay -clock ref_clk -min 1.0 $data_inputs
set_output_delay -clock ref_clk -max 4.0 [all_outputs]
set_output_delay -clock ref_clk -min 0.0 [all_outputs]
set_load 0.02 [all_outputs]

# CROSSINGS
# The three clocks are asynchronous. Each crossing lands on a synchroniser or on a value held until a synchronised
# flag has passed, so it has no hold check. A bound of one period keeps every crossing timed:
#   ref_clk to meas_clk: the count gate into its two flops, within one meas_clk period
#   meas_clk to ref_clk: the done toggle into its two flops and the held count, within one meas_clk period
#   div_clk to ref_clk: the Gray count into its falling-edge capture, within one div_clk period so that the capture
#   sees at most one bit in motion
set_max_delay -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks meas_clk] $meas_period
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks meas_clk]
set_max_delay -ignore_clock_latency -from [get_clocks meas_clk] -to [get_clocks ref_clk] $meas_period
set_false_path -hold -from [get_clocks meas_clk] -to [get_clocks ref_clk]
set_max_delay -ignore_clock_latency -from [get_clocks div_clk] -to [get_clocks ref_clk] $div_period
set_false_path -hold -from [get_clocks div_clk] -to [get_clocks ref_clk]

# Reset is released while meas_clk and div_clk are stopped, because it holds ring_en low and div_rst high, so its
# release has no recovery or removal check in those domains. Its assertion is asynchronous everywhere.
set_false_path -from [get_ports reset_n] -to [get_clocks {meas_clk div_clk}]
