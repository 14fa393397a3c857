# ==============================================================================
# talro_selftest.sdc  Constraints of the self-test logic
# ==============================================================================

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

create_clock -name clk -period 6.25 [get_ports clk]

# a0 is bit 0 of the ring's cycle counter and toggles once per ring period. At
# the fast corner the ring period is 62 bins of 20.55 ps (1.274 ns), so a0
# runs at 2.55 ns there. 2.0 ns leaves over 20% margin.
create_clock -name a0 -period 2.0 [get_ports a0]

set_clock_uncertainty -setup 0.2  [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Drivers and loads
# ------------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

# st_count samples edge_count two clk periods after ring_run falls, when the
# ring has stopped and a0 is quiet. The reset is released into the a0 domain
# while ring_run is still low. Both crossings are asynchronous, so hold is
# cut and setup is replaced by a bound of one clk period on the data path,
# which keeps the count bus from spreading over the capture edge.
set_max_delay 6.25 -ignore_clock_latency -from [get_clocks a0]  -to [get_clocks clk]
set_max_delay 6.25 -ignore_clock_latency -from [get_clocks clk] -to [get_clocks a0]
set_false_path -hold -from [get_clocks a0]  -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks a0]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

# test_mode and both window buses are static during a run. They are timed
# against clk all the same, and test_mode's release of the reset flops is
# timed as recovery and removal.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

set inputs  [get_ports {test_mode window_low[*] window_high[*]}]
set outputs [get_ports {ring_run st_count[*] st_pass}]

set_input_delay  {*}$outside -max 2.0 $inputs
set_input_delay  {*}$outside -min 0.1 $inputs
set_output_delay {*}$outside -max 2.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs
