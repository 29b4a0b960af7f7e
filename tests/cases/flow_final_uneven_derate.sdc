###############################################################################
# Created by write_sdc
###############################################################################
current_design rx_logic
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name ck2 -period 500.0000 [get_ports {ck2}]
set_clock_uncertainty -setup 20.0000 ck2
create_generated_clock -name wclk -source [get_ports {ck2}] -divide_by 4 [get_pins {deser_i.word_clock_buffer/Y}]
set_propagated_clock [get_clocks {wclk}]
set_multicycle_path -setup -start\
    -from [get_clocks {ck2}]\
    -to [get_clocks {wclk}] 2
set_timing_derate -early 0.9700
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
set_max_fanout 32.0000 [current_design]
