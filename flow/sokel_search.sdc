current_design sokel_search

# excitation clock
# the falling edge sits at the early end of the 49.5 to 50.5 % duty cycle, because dec is
# taken on it and has the shorter half
set period 10000.0
create_clock -name clk -period $period -waveform [list 0.0 [expr {0.495 * $period}]] [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# drivers and loads
# dec comes from the comparator's sr latch, a weaker driver than the chip's buffers
set asynchronous_inputs [get_ports {rst_n fsel trim_load trim_in[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports {clk rst_n fsel trim_load trim_in[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports dec]
set_load 0.02 [all_outputs]

# comparator decision
# dec settles within 2 us of the rising edge (latch, sr latch and wire) and holds until the next one
set_input_delay -clock clk -max 2000.0 [get_ports dec]
set_input_delay -clock clk -min 0.0 [get_ports dec]

# code, done, en, m and u
# the dac's and the banks' switches and the comparator's enable need the rest of the cycle
# to settle, so the logic gets its first 500 ns
set output_delay [expr {$period - 500.0}]
set_output_delay -clock clk -max $output_delay [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# asynchronous inputs
# rst_n, fsel and trim_load are synchronised inside, and trim_in and trim_load pass straight to
# code and u; each gets 100 ns, 1 % of the period, and no hold check, as nothing launches them
# on a clock edge
set_input_delay -clock clk 0.0 $asynchronous_inputs
set_max_delay 100.0 -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# the timer subtracts the output delay from a max delay that ends on an output, so the
# override's 100 ns is written on top of that delay
set_max_delay [expr {$output_delay + 100.0}] -ignore_clock_latency -from $asynchronous_inputs \
  -to [get_ports {code[*] u[*]}]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
