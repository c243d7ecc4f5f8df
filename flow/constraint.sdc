# Baolift control logic constraints

current_design baolift_ctrl

# 50 MHz clock
create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_clock_transition 0.1 [get_clocks clk]

# Comparator decision
# up changes 0.3 to 1.6 ns after each clk edge, so it is launched by both edges.
set_input_delay -clock clk -max 1.6 [get_ports up]
set_input_delay -clock clk -min 0.3 [get_ports up]
set_input_delay -clock clk -clock_fall -max 1.6 -add_delay [get_ports up]
set_input_delay -clock clk -clock_fall -min 0.3 -add_delay [get_ports up]
set_input_transition 0.2 [get_ports up]

# Enable
# en is asynchronous to clk and reaches only the reset pins. Its release is
# synchronised in two flip-flops, and every other register then holds 0 at its D input.
set_false_path -from [get_ports en]
set_input_transition 0.1 [get_ports {clk en}]

# Outputs into the clock gate and the macro pin
set_load 0.02 [all_outputs]
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
