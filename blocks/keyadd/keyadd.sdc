# keyadd is combinational. Its ports are timed against vclk, a virtual clock of
# the logic around it, which leaves 2 ns of the 4 ns period to the block.
create_clock -name vclk -period 4.0

set_input_delay 1.0 -clock vclk [all_inputs]
set_output_delay 1.0 -clock vclk [all_outputs]

set_driving_cell -lib_cell buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]
