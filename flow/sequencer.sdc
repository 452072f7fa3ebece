# Sequencer constraints: CLK at 40 MHz and the interface delays of the clock generator and tapsel
current_design sequencer

set period 25.0
create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty 0.1 [get_clocks clk]

# tapsel: a word is decided 14.3 ns to 17.4 ns after the phase edge. SEL is latched in tapsel and
# holds until the next word, at least 14.3 ns after the edge that captures it.
set_input_delay -clock clk -max 17.9 [get_ports {SEL[*] C7}]
set_input_delay -clock clk -min 14.3 [get_ports {SEL[*]}]
# C7 is comparator 7's own output and is not latched: it resets when STB falls, 1.18 ns after the
# edge that captures it at fast (clkgen_timing, the earliest of the three corners)
set_input_delay -clock clk -min 1.18 [get_ports C7]

# tester pins, synchronous to CLK
set_input_delay -clock clk -max 5.0 [get_ports {TEST TRIM_IN[*]}]
set_input_delay -clock clk -min 0.5 [get_ports {TEST TRIM_IN[*]}]

# reset is asynchronous and released by the tester well away from an edge
set_false_path -from [get_ports RSTN]

# clkgen retimes NEXT_PHASE on the next edge through its own clock buffer, with about 0.3 ns of
# setup and 0.2 ns of hold at its flops
set_output_delay -clock clk -max 0.5 [get_ports {NEXT_PHASE[*]}]
set_output_delay -clock clk -min -0.3 [get_ports {NEXT_PHASE[*]}]

# FORCE and TRIM must settle before the next strobe, 14.3 ns after the edge
set_output_delay -clock clk -max [expr {$period - 14.3}] [get_ports {FORCE TRIM[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {FORCE TRIM[*]}]

# D and DV to the pads, read half a clock later
set_output_delay -clock clk -max [expr {$period / 2}] [get_ports {D[*] DV}]
set_output_delay -clock clk -min 0.0 [get_ports {D[*] DV}]

set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_2 [all_inputs -no_clocks]
