# husvec_cal constraints

# clock
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# drive, load and derate
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# comparator
# The comparator decides on the rising edge and its output latch holds cmp until the next rising
# edge, so cmp is launched by the rising edge and sampled on the falling edge 50 ns later.
set_input_delay -clock clk -max 20 [get_ports cmp]
set_input_delay -clock clk -min 0.5 [get_ports cmp]

# code and done
# Leave the code switches and the detectors 45 ns of the 50 ns between the falling edge that
# updates the code and the rising edge on which the comparator decides.
set_output_delay -clock clk -max 45 [get_ports {code[*] done}]
set_output_delay -clock clk -min 0 [get_ports {code[*] done}]

# enable
# Bound the path from en to the clear pins and drop its removal check. en is released at any
# time, and the two-stage synchroniser holds the search for two falling edges after it.
set_input_delay -clock clk 0 [get_ports en]
set_max_delay 10 -from [get_ports en] -ignore_clock_latency
set_false_path -hold -from [get_ports en]
