# rx_logic constraints, in the asap7 library units (ps, fF)

# clocks
create_clock -name ck2 -period 500 [get_ports ck2]

# The word clock is created on the buffer after the divider. A generated clock on the divider's own Q output
# crashes the clock tree builder.
create_generated_clock -name wclk -source [get_ports ck2] -divide_by 4 \
  [get_pins deser_i.word_clock_buffer/Y]

set_clock_uncertainty -setup 20 [all_clocks]
set_clock_uncertainty -hold 10 [all_clocks]

# on-chip variation, both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 2 [all_outputs]
set_max_fanout 32 [current_design]

# Words and votes load on slot 3 and the word clock rises two ck2 cycles later, and they hold for four ck2 cycles
# (deser.sv). Every ck2-to-wclk path starts at one of those registers.
set_multicycle_path 2 -setup -start -from [get_clocks ck2] -to [get_clocks wclk]
set_multicycle_path 3 -hold -start -from [get_clocks ck2] -to [get_clocks wclk]

# demux output, valid 150 ps on each side of the rising ck2
set_input_delay -clock ck2 -max 350 [get_ports q*]
set_input_delay -clock ck2 -min 150 [get_ports q*]

# The reset is asynchronous and released through synchronisers in each domain. We bound its assertion to one
# ck2 period and drop its hold check.
set_input_delay -clock ck2 0 [get_ports rstn]
set_max_delay 500 -ignore_clock_latency -from [get_ports rstn]
set_false_path -hold -from [get_ports rstn]

# Codes to the analog blocks. The interpolator takes a sel step at any time, and it must settle within half a word
# clock so that the loop's 1.5 word clocks of latency hold.
set analog_outputs [get_ports {sel* trim* vref_code* scale* zero park pattern_upper* pattern_lower*}]
set_output_delay -clock wclk -max 1000 $analog_outputs
set_output_delay -clock wclk -min 0 $analog_outputs

# register port
set host_inputs [get_ports -quiet {reg_write reg_read reg_address* reg_write_data*}]
set host_outputs [get_ports -quiet {reg_read_data* reg_busy}]

if {[llength [get_ports -quiet hclk]] > 0} {
  # A memory controller's register bus at 1 GHz, the fastest that we expect a host to run it.
  create_clock -name hclk -period 1000 [get_ports hclk]
  set_clock_uncertainty -setup 20 [get_clocks hclk]
  set_clock_uncertainty -hold 10 [get_clocks hclk]

  set_input_delay -clock hclk -max 400 $host_inputs
  set_input_delay -clock hclk -min 50 $host_inputs
  set_output_delay -clock hclk -max 400 $host_outputs
  set_output_delay -clock hclk -min 0 $host_outputs

  # Host and word domains are asynchronous and cross by a request and acknowledge through two-flop synchronisers,
  # with the data bus held while the request is in flight. Clock groups would drop every check on the crossing,
  # so we cut the hold checks and bound each crossing by one period of its destination clock, the least time
  # between the request's launch and the edge that takes the data.
  set word_clocks [get_clocks {ck2 wclk}]
  set_false_path -hold -from [get_clocks hclk] -to $word_clocks
  set_false_path -hold -from $word_clocks -to [get_clocks hclk]
  set_max_delay 2000 -ignore_clock_latency -from [get_clocks hclk] -to $word_clocks
  set_max_delay 1000 -ignore_clock_latency -from $word_clocks -to [get_clocks hclk]
} else {
  # Without a host clock the register port runs on the word clock, which the host takes from the wclk pin. Its
  # delays count from the clock's arrival at that pin, so they follow the tree.
  set word_pin [get_ports wclk]
  set_input_delay -clock wclk -reference_pin $word_pin -max 800 $host_inputs
  set_input_delay -clock wclk -reference_pin $word_pin -min 50 $host_inputs
  set_output_delay -clock wclk -reference_pin $word_pin -max 800 $host_outputs
  set_output_delay -clock wclk -reference_pin $word_pin -min 0 $host_outputs
}
