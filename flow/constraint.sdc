current_design qc_logic

# kit units: ps and fF
set clk_period 4000
set fb_period 1100
set io_delay [expr {0.2 * $clk_period}]

create_clock -name refclk -period $clk_period [get_ports refclk]

# fb reaches 0.87 GHz at band 7 on the high preset (ff_cold, 22.6 GHz over 2 x 13)
create_clock -name fb -period $fb_period [get_ports fb]

# only the gray count crosses, through two flops
set_clock_groups -asynchronous -group refclk -group fb

set_input_delay $io_delay -clock refclk [all_inputs -no_clocks]
set_output_delay $io_delay -clock refclk [all_outputs]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 4 [all_outputs]

# rst_n is asserted at once and released through the synchroniser
set_false_path -from [get_ports rst_n]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
