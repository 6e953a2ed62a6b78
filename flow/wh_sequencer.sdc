# ------------------------------------------------------------------------------
# wh_sequencer.sdc   timing constraints of the sequencer
# ------------------------------------------------------------------------------

source /opt/signoff/sdc.tcl

# Clock
create_clock -name clk -period 1000 [get_ports clk]

# Ripple counter
# Stage k + 1 of the period counter is clocked through a buffer from the
# inverted output of stage k, so each buffer's output is a clock at half the
# rate of the one before. The clocks are placed on the buffers, not on the
# flops' own outputs, which stop the tree builder.
set ripple_source [get_ports clk]
for {set stage 0} {[llength [get_pins -quiet "ripple\\\[$stage\\\].next.buffer/X"]]} {incr stage} {
  set ripple_pin [get_pins "ripple\\\[$stage\\\].next.buffer/X"]
  create_generated_clock -name ripple_$stage -source $ripple_source -divide_by 2 $ripple_pin
  set ripple_source $ripple_pin
}

set_clock_uncertainty -setup 0.2  [get_clocks {clk ripple_*}]
set_clock_uncertainty -hold  0.05 [get_clocks {clk ripple_*}]

# Write strobe
# The rise of code_we sets the catcher, a flop clocked by code_we itself,
# whose output only opens the synchroniser's gates.
create_clock -name write_strobe -period 1000 [get_ports code_we]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Drivers and loads
# The outputs drive the minimum-size inverters of the switch drivers next to
# the block: about 2 fF of gate and 3 fF of wire each.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst_n code_we code[*] period[*] short}]
set_load 0.005 [all_outputs]

# Host inputs
# rst_n, code_we, code, period and short come from the host's clock domain
# and have no phase to clk. rst_n only clears the reset synchroniser, code_we
# passes two synchroniser flops, and code and the mode are stable while
# code_we is high and are taken cycles after the synchronised rise. A setup
# or hold check against clk would therefore mean nothing. Each input is
# instead bounded to 20 ns of wire and logic delay (a fiftieth of the period,
# so the code bits arrive together) and kept out of hold and removal checks.
set host_inputs [get_ports {rst_n code[*] period[*] short}]
set_input_delay 0 -clock clk $host_inputs
set_max_delay 20 -ignore_clock_latency -from $host_inputs
set_false_path -hold -from $host_inputs

# code_we reaches the synchroniser's first stage as data of write_strobe, and
# the catcher's output reaches the gates' enables and the clear request. Both
# cross into clk with the same 20 ns bound and no hold check.
set_max_delay 20 -ignore_clock_latency -from [get_clocks write_strobe]
set_false_path -hold -from [get_clocks write_strobe]

# The catcher's data pin is tied high, so its only timed input is its clear,
# released from clk at any phase of the strobe. That race is designed for,
# because the synchroniser stays clocked for an edge after the release and
# samples a strobe that the catcher missed, so no recovery or removal check
# against write_strobe is made.
set_false_path -to [get_clocks write_strobe]

# Outputs
# The analog timing counts whole cycles, so EN, SAMPLE and SEL must settle
# within 100 ns of the clock edge.
set outside [at_mean_arrival clk]
set_output_delay {*}$outside -max 900 [all_outputs]
set_output_delay {*}$outside -min 0   [all_outputs]
