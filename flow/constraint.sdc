# ibamix3 sequencer, 100 MHz CLK from its pin
current_design ibamix3_seq

create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# CLK and PD come through 50 ohm with 100 ps edges
set_input_transition 0.1 [all_inputs]

# PD is asynchronous. Its paths into the flops' resets, the clock gate and
# bias_en keep a bound of half a period and no hold check, because the release
# is synchronised and bias_en follows PD without a clock.
set_input_delay 0.0 -clock clk [get_ports pd]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]

# enables into the level shifters of the analog top
set_output_delay -max 2.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
set_load 0.02 [all_outputs]
