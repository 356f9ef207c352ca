# ============================================================================
# constraint.sdc   Timing constraints of the sequencer
# ============================================================================

current_design pufrise_seq

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
create_clock -name clk -period 20.0 [get_ports clk]

# 5% derate on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
# wake and pg pass through two-flop synchronisers and rst_n through the reset
# synchroniser, so they keep a setup bound and lose their hold check.
set asynchronous_inputs [get_ports {rst_n wake pg}]
set_input_delay -max 4.0 -clock clk $asynchronous_inputs
set_input_delay -min 0.0 -clock clk $asynchronous_inputs
# asynchronous inputs, no hold relation to clk
set_false_path -hold -from $asynchronous_inputs

# dout settles while le is high and holds from the falling edge. It moves
# again only after le opens on the next rising edge, through the le buffers
# and the latch on vdda.
set_input_delay -max 12.0 -clock clk [get_ports dout]
set_input_delay -min 0.5  -clock clk [get_ports dout]

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------
set_output_delay -max 4.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
