# Timing of the trim controller: its registers take STROBE's falling edge.
current_design trim_sar

# STROBE is a 1 us pulse every 100 us; COMP is valid 0.5 us before it falls, and the code has
# 99 us to reach the ladder before the next decision. Timed to a 100 ns period with inputs and
# outputs 30 ns into it, every path must settle within a tenth of its shortest real window.
set clk_period 100
set io_delay 30
create_clock -name strobe -period $clk_period [get_ports strobe]

# 5 % on-chip variation, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# pins move only well away from STROBE's fall (START at 98 us, COMP by 88.5 us of the frame)
set inputs [delete_from_list [all_inputs] [get_ports strobe]]
set_input_delay -max $io_delay -clock strobe -clock_fall $inputs
set_input_delay -min 10 -clock strobe -clock_fall $inputs
set_output_delay -max $io_delay -clock strobe -clock_fall [all_outputs]
set_output_delay -min 0 -clock strobe -clock_fall [all_outputs]

# the library's largest input slew; the level shifters' inputs as the load
set_input_transition 2.5 [all_inputs]
set_load 0.01 [all_outputs]
