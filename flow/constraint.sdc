# ==============================================================================
# constraint.sdc  Trim logic clock, ports and derates
# ==============================================================================

current_design kairel_trim

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

# The search takes one step in each 50 ns read cycle. It is timed at 100 MHz.
set clk_period 10.0
create_clock -name CLK -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.2  [get_clocks CLK]
set_clock_uncertainty -hold  0.05 [get_clocks CLK]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set inputs [all_inputs -no_clocks]

set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load         0.010 [all_outputs]
set_max_fanout   8     [current_design]

# Port delays count from the mean clock arrival at the registers once the tree
# is built, and from the clock source before that.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival CLK]
set_input_delay  {*}$outside -max 2.0 $inputs
set_input_delay  {*}$outside -min 0.1 $inputs
set_output_delay {*}$outside -max 2.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
