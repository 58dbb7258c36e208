# ==============================================================================
# constraint.sdc  Search-logic timing at 50 MHz, derated by 5%
# ==============================================================================

current_design cal_sar

set period       20.0
set port_delay   4.0
set outside_load 0.010

create_clock -name clk -period $period [get_ports clk]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
# comp_out changes as soon as the comparator resets on strobe's falling edge,
# which is launched by the same clock edge that samples it, so the inputs get
# no hold credit beyond the edge itself.
set inputs [list [get_ports rst_n] [get_ports start] [get_ports comp_out]]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $inputs
set_input_delay -max $port_delay -clock clk $inputs
set_input_delay -min 0.0         -clock clk $inputs

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------
# Each output drives one kit buffer (sg13g2_buf_2) toward the analog blocks.
# track_hi and tone_hi move on the falling edge and the others on the rising
# edge, and the blocks act on both, so every output is timed against both.
set_load $outside_load [all_outputs]
set_output_delay -max $port_delay -clock clk [all_outputs]
set_output_delay -min 0.0         -clock clk [all_outputs]
set_output_delay -max $port_delay -clock clk -clock_fall -add_delay [all_outputs]
set_output_delay -min 0.0         -clock clk -clock_fall -add_delay [all_outputs]
