# Sinc3 decimator timing
current_design sinc3

# CLKO from the output level shifter, 20 MHz
create_clock -name CLKO -period 50 [get_ports CLKO]
set_clock_uncertainty -setup 0.2 [get_clocks CLKO]
set_clock_uncertainty -hold 0.05 [get_clocks CLKO]

# Derate every delay by 5 % both ways
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# DOUT changes at most 12 ns after CLK rises and is sampled on CLKO's falling edge
set_input_delay -clock CLKO -max 12 [get_ports DOUT]
set_input_delay -clock CLKO -min 0 [get_ports DOUT]

# RST_N is asynchronous and reaches only the reset synchroniser. Its release is
# bounded, and its hold is left out because the synchroniser resolves it.
set_max_delay 10 -ignore_clock_latency -from [get_ports RST_N]
set_false_path -hold -from [get_ports RST_N]

# Words and VALID are read on CLKO's next rising edge
set_output_delay -clock CLKO -max 10 [all_outputs]
set_output_delay -clock CLKO -min 0 [all_outputs]
