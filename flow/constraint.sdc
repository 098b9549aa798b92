current_design cedtick_seq

# osc from the core at its trimmed period. Untrimmed it runs down to 14.7 us (fast, code 127),
# which is still far longer than any path here.
set period 30500
create_clock -name osc -period $period [get_ports osc]

# en and rst_n come from the SoC with no relation to osc. off is left on their level and en is
# sampled at an osc rise, so no path from them is timed.
set_false_path -from [get_ports {en rst_n}]

# ready is read in the clk_out domain and pd is a level into the core's power-down stretch.
# clk_out is osc through the clock gate, so it is a clock at the SoC and has no output delay.
set_output_delay [expr 0.2 * $period] -clock osc [get_ports ready]
set_false_path -to [get_ports pd]

# 5% derate on every delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05
