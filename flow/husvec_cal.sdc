# husvec_cal constraints

# clocks
# The comparator's latch decides on the falling edge of the macro's clk, here the virtual clock
# latch. The logic's clock port takes clk_cal, a delayed copy of clk that the comparator makes,
# whose falling edge follows that of clk by 5.5 ns at fast to 14.1 ns at slow (detector bench).
# The waveform of the logic clock places its edges at the shortest delay, so that each check pairs
# the right edges, and up to 8.6 ns of source latency adds the rest, so that each check takes the
# delay that is worst for it.
create_clock -name latch -period 100 -waveform {0 50}
create_clock -name clk -period 100 -waveform {5.5 55.5} [get_ports clk]
set_clock_latency -source -min 0 [get_clocks clk]
set_clock_latency -source -max 8.6 [get_clocks clk]
set_clock_uncertainty -setup 0.2 [get_clocks {latch clk}]
set_clock_uncertainty -hold 0.05 [get_clocks {latch clk}]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# drive, load and derate
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# comparator
# cmp settles 1.0 to 4.0 ns after the falling edge of clk (whole-circuit calibration at tt, slow
# and fast; at most 3.1 ns in the detector bench), and the logic loads it on the following falling
# edge of clk_cal. The setup check therefore pairs the latest decision with the earliest clk_cal.
set_input_delay -clock latch -clock_fall -max 4.0 [get_ports cmp]
set_input_delay -clock latch -clock_fall -min 1.0 [get_ports cmp]

# code and done
# The comparator judges each code on the next falling edge of clk, and the DAC, the integrator
# and the detectors are given 80 ns of that period to settle. That leaves the logic
# 100 - 80 - 14.1 = 5.9 ns after its own clock edge at slow. A code must not change before the
# latch has decided on the previous one, which the hold check against the same edge covers.
set_output_delay -clock latch -clock_fall -max 80 [get_ports {code[*] done}]
set_output_delay -clock latch -clock_fall -min 0 [get_ports {code[*] done}]

# enable
# Bound the path from en to the clear pins and drop its removal check. en is released at any
# time, and the two-stage synchroniser holds the search for two falling edges after it.
set_input_delay -clock latch 0 [get_ports en]
set_max_delay 10 -from [get_ports en] -ignore_clock_latency
set_false_path -hold -from [get_ports en]
