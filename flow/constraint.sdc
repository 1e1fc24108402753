current_design vn_logic

set clk_period 125.0
create_clock -name clk -period $clk_period [get_ports CLK]

# ANALOG SIDE
# DOUTA and DOUTB move 2 to 5 ns after the rising edge, when a comparator decides
set_input_delay -max 10.0 -clock clk [get_ports {DOUTA DOUTB}]
set_input_delay -min 1.0 -clock clk [get_ports {DOUTA DOUTB}]
set_input_delay [expr $clk_period * 0.2] -clock clk [get_ports {CODE_IN[*]}]
set_output_delay [expr $clk_period * 0.2] -clock clk [all_outputs]
set_load 0.05 [all_outputs]

# RSTN and TEST enter through synchronisers
set_false_path -from [get_ports {RSTN TEST}]
