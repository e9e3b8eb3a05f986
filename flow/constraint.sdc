# Offset search constraints

# Clock, ten times the fastest clock of the part
create_clock -name clk -period 50 [get_ports clk]
set_clock_uncertainty 0.5 [get_clocks clk]

# Inputs and outputs, a fifth of the period each
set inputs [all_inputs -no_clocks]
set_input_delay 10 -clock clk $inputs
set_output_delay 10 -clock clk [all_outputs]
set_input_transition 0.5 $inputs
set_load 0.02 [all_outputs]

# Derate cell and wire delays by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05
