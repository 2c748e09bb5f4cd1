# ostrack_block is combinational: a virtual clock times every input -> output path, with
# 10 % of the period outside the block at each end (input and output delay).
# Period 60 us (16.7 kHz; ns, the Liberty time unit). The longest path is s_raw -> Schmitt ->
# ~10 gates -> u_buf4 -> u_lssa -> alarm_hv: with the inputs driven as below it arrives at
# 47.1 us (t272) / 45.0 us (t408), the 6 us input delay included (tt 0.40 V Liberty, routed),
# so 60 us meets timing on both templates with 7.0 / 9.0 us of setup
# slack (reports/pnr.md). Re-check the slack there after a library or Liberty change.
current_design ostrack_block
set period 60000
create_clock -name vclk -period $period
# The comparator outputs come from 0.4 V logic: each input is driven by the library's
# buf_1 (looked up by pattern, the prefix depends on the template), so the Schmitt triggers
# see that driver's slew and the input net's load instead of an ideal edge.
set drv [get_lib_cells */ostrack_*__buf_1]
if {[llength $drv] != 1} { error "ostrack_block.sdc: expected one ostrack_*__buf_1 lib cell as input driver, found [llength $drv]" }
set_driving_cell -lib_cell [get_name $drv] -pin X [all_inputs]
set_input_delay  [expr 0.1 * $period] -clock vclk [all_inputs]
set_output_delay [expr 0.1 * $period] -clock vclk [all_outputs]
set_load 0.005 [all_outputs]
