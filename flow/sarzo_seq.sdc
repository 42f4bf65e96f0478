# Sarzo sequencer constraints

create_clock -name clk -period 1000 [get_ports clk]

# The oscillator reaches about 800 kHz at full scale and both of its edges count, so it
# is timed as a 1 MHz clock.
create_clock -name fosc -period 1000 [get_ports fosc]

set_clock_uncertainty 0.1 [all_clocks]

set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# Ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_input_delay -clock clk -max 200 [get_ports {rst_n start}]
set_input_delay -clock clk -min 0 [get_ports {rst_n start}]
set_output_delay -clock clk -max 200 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# comp is asynchronous and meets only the first synchroniser flop. It keeps a bound of half
# a clock and no hold check.
set_input_delay -clock clk 0 [get_ports comp]
set_max_delay 500 -from [get_ports comp]
set_false_path -hold -from [get_ports comp]

# The windows and the counter clear reach fosc through synchronisers, and the counts are
# read in clk 64 clocks after their windows close. The crossings keep a bound of half a
# period and no hold check.
set_max_delay 500 -ignore_clock_latency -from [get_clocks clk] -to [get_clocks fosc]
set_max_delay 500 -ignore_clock_latency -from [get_clocks fosc] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks fosc]
set_false_path -hold -from [get_clocks fosc] -to [get_clocks clk]
