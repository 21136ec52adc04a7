# ---------------------------------------------------------------------------
# ib_seq.sdc   Timing constraints of the wake sequencer
# ---------------------------------------------------------------------------

current_design ib_seq

# ---------------------------------------------------------------------------
# Clock
# ---------------------------------------------------------------------------

# 4 MHz system clock
set clk_period 250.0

create_clock -name clk -period $clk_period [get_ports clk]

# ---------------------------------------------------------------------------
# Derate
# ---------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

set async_inputs [get_ports rst_n]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X $async_inputs
set_input_delay  0.0 -clock clk $async_inputs

# rst_n comes from the always-on gates and is asynchronous. Its release
# may reach the clock gate and the flops at any point of the cycle: the
# two-stage synchroniser settles it, and the phase flops hold while run is
# low, so no path from it is timed.
set_false_path -from $async_inputs

# ---------------------------------------------------------------------------
# Outputs
# ---------------------------------------------------------------------------

# fc and ready pass the always-on output gates; a fifth of the period is
# left outside for them.
set_output_delay [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_load         0.01 [all_outputs]
