# ============================================================================
# constraint.sdc  Timing constraints of the encoder
# ============================================================================

current_design encoder

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
create_clock -name cke -period 5.0 [get_ports cke]
set_clock_uncertainty -setup 0.2  [get_clocks cke]
set_clock_uncertainty -hold  0.05 [get_clocks cke]

# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late  -cell_delay -net_delay 1.05

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 [all_inputs -no_clocks]

# The SR latches move t no sooner than two gate delays of ck after cke plus
# the quickest decision, and settle it by the end of ck's 2.5 ns high phase.
set_input_delay -clock cke -min 0.3 [get_ports {t[*]}]
set_input_delay -clock cke -max 3.0 [get_ports {t[*]}]

# The release of rst_n is asynchronous to cke, and a register that leaves
# reset one edge late spoils only the first code after reset. Its paths keep a
# bound of one period from the pin instead of recovery, and no removal check.
set_input_delay -clock cke 0 [get_ports rst_n]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------
# The next stage registers code on the following edge of cke, with 1 ns for
# its wiring and setup and 0.1 ns of hold.
set_load 0.01 [all_outputs]
set_output_delay -clock cke -min -0.1 [all_outputs]
set_output_delay -clock cke -max  1.0 [all_outputs]
