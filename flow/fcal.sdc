# fcal clocks and ports

# DIV is the carrier over 8, at most 61.8 MHz; REFCLK at most 8 MHz
create_clock -name div -period 12.5 [get_ports div]
create_clock -name refclk -period 125 [get_ports refclk]
set_clock_groups -asynchronous -group {div} -group {refclk}
set_clock_uncertainty 0.25 [all_clocks]

# SoC pins, a fifth of the reference period on each side
set soc_inputs [list reset_n cal target* window* trim_in* data_in pd_in]
set_input_delay 25 -clock refclk [get_ports $soc_inputs]
set_output_delay 25 -clock refclk [all_outputs]
set_input_transition 0.5 [all_inputs]
set_load 0.02 [all_outputs]
set_max_transition 1.5 [current_design]
