# rx_logic timing

set clk_period 4.0

# Clocks
create_clock -name clk250 -period $clk_period [get_ports clk250]

# The period shrinks by one code (31.25 ps) for a cycle whenever the code moves
set_clock_uncertainty -setup 0.1 [get_clocks clk250]
set_clock_uncertainty -hold 0.05 [get_clocks clk250]

# word_clk is the divide-by-two register in deser2. It is declared on its port, because a
# generated clock on the register's own output stops the clock tree builder.
create_generated_clock -name word_clk -source [get_ports clk250] -divide_by 2 [get_ports word_clk]

# Drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Front-end words, launched on the falling edge of clk250
set words [get_ports {den[*] don[*] een[*] eon[*]}]
set_input_delay -clock clk250 -clock_fall -max 0.5 $words
set_input_delay -clock clk250 -clock_fall -min 0.0 $words

# Register bus, timed at the clk250 pin: setup 2.5 ns, hold 0 ns, outputs valid 2.5 ns after the edge
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_write}]
set_input_delay -clock clk250 -max 1.5 $register_inputs
set_input_delay -clock clk250 -min 0.0 $register_inputs
set register_outputs [get_ports {reg_rdata[*] locked fault}]
set_output_delay -clock clk250 -max 1.5 $register_outputs
set_output_delay -clock clk250 -min 0.0 $register_outputs

# Code bus to the interpolators, settled within 1.5 ns of clk250 at the pin
set code_bus [get_ports {dg[*] dm[*] eg[*] em[*]}]
set_output_delay -clock clk250 -max 2.5 $code_bus
set_output_delay -clock clk250 -min 0.0 $code_bus

# Data word, taken on the rise of word_clk
set_output_delay -clock word_clk -max 1.0 [get_ports {word[*]}]
set_output_delay -clock word_clk -min -1.0 [get_ports {word[*]}]

# The word changes only at the clk250 edge where word_clk falls, so the hold check
# against the rise at the same edge is moved to the edge before.
set_multicycle_path -hold 1 -start -from [get_clocks clk250] -to [get_clocks word_clk]

# Reset is asynchronous and released through the two-stage synchroniser
set_max_delay 2.0 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
