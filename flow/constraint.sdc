# =============================================================================
# constraint.sdc -- clocks, ports and crossings of jm_ctrl
# =============================================================================

# Port budgets from the mean clock arrival
source /opt/signoff/sdc.tcl

# -----------------------------------------------------------------------------
# Clocks
# -----------------------------------------------------------------------------
set ref_period  10.0
set fb_period   4.0

create_clock -name clk_ref -period $ref_period [get_ports clk_ref]
create_clock -name fb      -period $fb_period  [get_ports fb]

set_clock_uncertainty -setup 0.2  [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# -----------------------------------------------------------------------------
# Drivers, loads and derate
# -----------------------------------------------------------------------------
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# -----------------------------------------------------------------------------
# Crossings
# -----------------------------------------------------------------------------
# fb is asynchronous to clk_ref.  The gate and its answer cross through
# two-flop synchronisers, and the count is read only after the answer has
# fallen, at least two reference cycles after its last change.  Every crossing is
# held to one fb period of wire and logic, with no hold check.
set_max_delay $fb_period -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks fb]
set_max_delay $fb_period -ignore_clock_latency -from [get_clocks fb] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks fb]
set_false_path -hold -from [get_clocks fb] -to [get_clocks clk_ref]

# rst_n is asynchronous.  It is released through the reset synchroniser, and
# in the fb domain while the gate is low and every flop already holds 0, so
# its paths are bounded like a crossing.
set_input_delay 0.0 -clock clk_ref [get_ports rst_n]
set_max_delay $fb_period -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------
set inputs  [get_ports {addr[*] wdata[*] we}]
set outside [at_mean_arrival clk_ref]

set_input_delay  {*}$outside -max 2.0 $inputs
set_input_delay  {*}$outside -min 0.3 $inputs
set_output_delay {*}$outside -max 2.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
