# trim_sar at TRIM_CLK, 1 MHz
create_clock -name TRIM_CLK -period 1000 [get_ports CLK]

set inputs [all_inputs -no_clocks]
set outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 $inputs
set_load 0.01 $outputs

# The comparator's latch changes COMP on the falling edge, and the testbench
# drives START, PCODE and RST_N on that edge too.
set_input_delay -clock TRIM_CLK -clock_fall -max 100 $inputs
set_input_delay -clock TRIM_CLK -clock_fall -min 0 $inputs

# CODE must be at the DAC within 100 ns of the rising edge, which leaves it
# 400 ns to settle before the comparator decides on the falling edge. TRIM,
# DONE and RESULT are held to the same budget.
set_output_delay -clock TRIM_CLK -clock_fall -max 400 $outputs
set_output_delay -clock TRIM_CLK -clock_fall -min 0 $outputs

# derates on cells and nets
set_timing_derate -late 1.05
set_timing_derate -early 0.95
