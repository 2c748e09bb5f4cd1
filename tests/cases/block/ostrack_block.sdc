# ostrack_block is combinational; a virtual clock at 25 kHz times the input-to-output
# paths (sub-threshold gates at 0.4 V take 0.2-3 us each, depending on load, in the tt
# 0.40 V Liberty; ~12 levels plus a kept buf_4 and a level shifter on the longest path).
current_design ostrack_block
set period 40000
create_clock -name vclk -period $period
set_input_delay  [expr 0.1 * $period] -clock vclk [all_inputs]
set_output_delay [expr 0.1 * $period] -clock vclk [all_outputs]
set_load 0.005 [all_outputs]
