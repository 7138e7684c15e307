# CLOCK
# clk_ctrl is the reference over four, so the fastest reference (500 MHz) sets 8 ns. The
# kit's libraries count time in ps and load in fF.
set period 8000
create_clock -name clk_ctrl -period $period [get_ports clk]

# DERATES
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -late 1.05 -net_delay

# PORTS
# Every input but the reset passes two flops first, and every output comes from a flop.
# A fifth of the period is left outside the block on each side.
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_input_delay -clock clk_ctrl -max [expr {0.2 * $period}] $inputs
set_input_delay -clock clk_ctrl -min 0 $inputs
set_output_delay -clock clk_ctrl -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk_ctrl -min 0 [all_outputs]
set_load 4 [all_outputs]
