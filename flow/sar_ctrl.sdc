# ------------------------------------------------------------------------------
# sar_ctrl.sdc  Timing constraints of sar_ctrl at 50 MHz
# ------------------------------------------------------------------------------
set period 20.0

# Clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# Drive and load
# Every input comes from a kit buf_1, and every output drives a kit buffer or
# inverter near the macro edge.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Comparator decision
# The comparator is strobed on the falling clk edge and decides within 3 ns
# at slow_hot, so comp is timed from that edge with its buffer added.
set_input_delay -clock clk -clock_fall -max 4.0 [get_ports comp]
set_input_delay -clock clk -clock_fall -min 0.5 [get_ports comp]

# Reset and static trim
set_input_delay -clock clk -max 4.0 [get_ports {rst_n trim_offset[*]}]
set_input_delay -clock clk -min 0.0 [get_ports {rst_n trim_offset[*]}]

# Asynchronous edges into the synchronisers
# win_done, cap_hs and cap_ls change at any phase of clk and reach only the
# first flop of a synchroniser, so their hold check is false, and the 3 ns
# bound only keeps the wire short.
set async_inputs [get_ports {win_done cap_hs cap_ls}]
set_input_delay -clock clk 0.0 $async_inputs
set_max_delay 3.0 -from $async_inputs
set_false_path -hold -from $async_inputs

# CDAC and offset switches
# The CDAC must settle between the rising edge that sets dac and the next
# falling edge that strobes the comparator, so these outputs are timed to the
# falling edge with 5 ns left for settling.
set cdac_outputs [get_ports {dac[*] offset[*]}]
set_output_delay -clock clk -clock_fall -max 5.0 $cdac_outputs
set_output_delay -clock clk -clock_fall -min 0.0 $cdac_outputs

# Other outputs
set other_outputs [get_ports {arm transfer strobe_en code[*] valid lost}]
set_output_delay -clock clk -max 4.0 $other_outputs
set_output_delay -clock clk -min 0.0 $other_outputs
