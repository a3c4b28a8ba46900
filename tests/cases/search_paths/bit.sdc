# one bit of the soft word, timed as the block is
create_clock -name search -period 5.0
set_input_delay 1.0 -clock search [all_inputs]
set_output_delay 1.0 -clock search [all_outputs]
set_load 0.01 [all_outputs]
