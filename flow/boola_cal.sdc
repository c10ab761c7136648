# boola_cal: 1 MHz CLK from the bench, VDDD domain
current_design boola_cal

set period 1000.0
create_clock -name clk -period $period [get_ports CLK]

# The flow sources this file again once the tree is built, and so does the timing script.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Jitter of the bench clock and a margin for the model of the tree.
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# drivers and loads
# CLK, RST_N and RANGE_REQ come from the digital core beside the IP. CMP is driven by the comparator's output
# inverter (2 um / 1 um at 0.15 um), about the strength of inv_2.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {CLK RST_N RANGE_REQ}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports CMP]

# TRIM, CAL and STROBE each drive one boola_lsup input (two 1.8 V gates and one 4 um / 0.5 um 5 V gate,
# about 15 fF) and a wire to the analog top. RANGE goes to the analog top too and is given the same load.
# BUSY goes to the digital core.
set_load 0.02 [all_outputs]

# outputs
# Nothing downstream is clocked: the level shifters and the analog blocks settle over the following
# cycles, and only STROBE starts a decision in the same cycle. We give the outputs 50 ns after the edge,
# which the CMP budget below counts in.
set_output_delay -clock clk -max [expr {$period - 50.0}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# CMP
# CMP comes from the comparator's SR latch, which STROBE (a register of boola_cal) fires, so it can only
# change shortly after a clock edge that raises STROBE, and it is held until the next rising STROBE.
# In the comparator's block bench (schematic, crossings run of commit a202163) it decides 2.43 to 5.68 ns
# after the logic clock edge, level shifter included, with 20 mV at its input.
# Max: the 50 ns output budget of STROBE, the decision, and about 40 ns more for an input of a few
# millivolts, which regenerates longer. The edge that samples CMP comes a whole period after STROBE rises.
# Min: the fastest decision, rounded down. STROBE's own delay from the clock comes on top of it.
set_input_delay -clock clk -max 100.0 [get_ports CMP]
set_input_delay -clock clk -min 2.0 [get_ports CMP]

# RST_N
# Asserted asynchronously and released through the two-flop synchroniser. The release can come at any
# point of the cycle: the first flop may go metastable and has a whole period to resolve, and the second
# still loads the first one's reset value on that edge. Hold and removal at the synchroniser are cut, and
# only the wire to it is bounded. Its arrival is counted from the clock edge.
set_input_delay -clock clk 0.0 [get_ports RST_N]
set_max_delay -ignore_clock_latency 5.0 -from [get_ports RST_N]
set_false_path -hold -from [get_ports RST_N]

# RANGE_REQ
# Changes at any time and goes only into a two-flop synchroniser (RANGE's flop is a second stage beside it).
# As for RST_N, the first flop has a whole period to resolve, hold is cut and only the wire is bounded.
set_input_delay -clock clk 0.0 [get_ports RANGE_REQ]
set_max_delay -ignore_clock_latency 5.0 -from [get_ports RANGE_REQ]
set_false_path -hold -from [get_ports RANGE_REQ]
