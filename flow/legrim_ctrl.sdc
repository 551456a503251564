current_design legrim_ctrl

set period 390.625
create_clock -name clk -period $period [get_ports clk]

# host inputs
set host_inputs [get_ports {cal_start trim_load trim_code[*]}]
set_input_delay [expr 0.2 * $period] -clock clk $host_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $host_inputs

# por_n is asynchronous and is released through its own synchroniser
set_input_delay 0 -clock clk [get_ports por_n]
set_false_path -from [get_ports por_n]

# outputs to the macro
# Every output must settle within 4 ns of the rising edge. The clock generator opens phase 1
# only after phase 2, its delayed copy and the gap (4 ns or more), so en never cuts a phase short.
set_output_delay -max [expr $period - 4.0] -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
set_load 0.05 [all_outputs]
