# Sequencer timing constraints

current_design sequencer

# Bench clock, 100 MHz
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Comparator decision
# The comparator fires on the rising edge and the sequencer takes dec on the
# falling edge, so dec is given 2 ns after the rising edge and the falling
# edge leaves it 3 ns of setup.
set_input_delay -max 2.0 -clock clk [get_ports dec]
set_input_delay -min 0.2 -clock clk [get_ports dec]

# Pins from the tester
# start and rst_n are synchronised or asynchronous, and en passes straight
# to lna_en, but each is budgeted a fifth of the period to keep them timed.
set pin_inputs [get_ports {rst_n start en}]
set_input_delay [expr {0.2 * $clk_period}] -clock clk $pin_inputs
set_input_delay -min 0.0 -clock clk $pin_inputs
set_output_delay [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]

# Derate every delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
