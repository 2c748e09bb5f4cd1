# ostrack_block is combinational; a virtual clock at 50 kHz times the input-to-output
# paths (sub-threshold gates at 0.4 V take 0.2-0.6 us each; ~12 levels here).
current_design ostrack_block
set period 20000
create_clock -name vclk -period $period
set_input_delay  [expr 0.1 * $period] -clock vclk [all_inputs]
set_output_delay [expr 0.1 * $period] -clock vclk [all_outputs]
set_load 0.005 [all_outputs]
