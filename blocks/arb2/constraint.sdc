# Arbiter timing

# Virtual clock for the port budgets
create_clock -name vclk -period 20.0

set_input_delay 2.0 -clock vclk [all_inputs]
set_output_delay 2.0 -clock vclk [all_outputs]
set_load 0.02 [all_outputs]
set_input_transition 0.4 [all_inputs]
