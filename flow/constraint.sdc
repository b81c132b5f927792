current_design ortal_sequencer

# CLOCK
# The platform takes the period for synthesis from a line of this form.
set clk_period 31.25
create_clock -name clk -period $clk_period [get_ports clk]

# DERATE
foreach kind {-cell_delay -net_delay} {
  set_timing_derate -early $kind 0.95
  set_timing_derate -late $kind 1.05
}

# DRIVE AND LOAD
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# ASYNCHRONOUS INPUTS
# Either input low clears every register at once, and on release only the
# first synchroniser stage sees its D differ from its clear value. Recovery
# and removal against clk therefore mean nothing here. The zero input delay
# only makes the ports start points, and their hold side is false.
set asynchronous_inputs [get_ports {rst_n enable}]
set_input_delay 0.0 -clock clk $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# Every clear pin must still be released well inside the two cycles that the
# synchroniser takes, so half a period bounds the clear tree.
set_max_delay [expr {0.5 * $clk_period}] -ignore_clock_latency -from $asynchronous_inputs

# OUTPUTS
# The outputs are enables of analog blocks with no capturing clock, so a
# fifth of the period is only a sanity bound.
set_output_delay [expr {0.2 * $clk_period}] -clock clk -max [all_outputs]
set_output_delay 0.0 -clock clk -min [all_outputs]
