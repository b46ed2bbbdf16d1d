# =============================================================================
# constraint.sdc : virtual clock and port budgets of ctrl
# =============================================================================
current_design ctrl

# ---------------------------------------------------------------------------
# Virtual clock
# ---------------------------------------------------------------------------
# ctrl has no clock. The virtual clock bounds every input-to-output path,
# and 10 ns is far shorter than the regulator's enable and start-up times.
set clk_period 10.0
set io_budget  [expr {0.2 * $clk_period}]

create_clock -name vclk -period $clk_period

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------
set_input_delay  $io_budget -clock vclk [all_inputs]
set_output_delay $io_budget -clock vclk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.05 [all_outputs]

# ---------------------------------------------------------------------------
# Derate
# ---------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
