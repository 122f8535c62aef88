current_design tune_ctrl

set period 125.0
create_clock -name clk -period $period [get_ports clk]

# en, bias_ok and clk_ok reach the flops only through the asynchronous clear,
# whose release the synchroniser retimes
set_false_path -from [get_ports {en bias_ok clk_ok}]

# the trim pins are static, and the outputs go to analog switches
set_input_delay [expr {0.2 * $period}] -clock clk [get_ports {trim_in[*]}]
set_output_delay [expr {0.2 * $period}] -clock clk [get_ports {rst rstb trim[*] ready}]
set_load 0.05 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
