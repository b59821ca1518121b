# ============================================================================
# hilrow_controller.sdc    Clock, port budgets and derates of the controller
# ============================================================================

current_design hilrow_controller

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ----------------------------------------------------------------------------
# Drivers, loads and derates
# ----------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.005 [get_ports {c_ren c_wen c_addr[*] c_din[*] c_dly[*]}]
set_load 0.010 [get_ports {u_dout[*] cal_done cal_fail cal_code[*]}]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Core port
# ----------------------------------------------------------------------------
# The core's CLK pin is the macro's clock pin, ahead of this block's tree,
# so both budgets count from the clock source. The figures below come from
# the input path bench (make input-path) at ss_cold, ff_hot and tt, timed
# at the core pins.
#
#   Figure                                          ss_cold   ff_hot      tt
#   hold_ns         first change after the rise      -0.402   -0.218  -0.234
#                   that no latch takes
#   latch_open_ns   latch opening after the fall      3.183    1.169   1.395
#   late_follow_ns  latch output after a request      3.822    1.312   1.596
#                   that arrives at the fall
#
# A request that reaches the pin at the fall waits there for the latch to
# open, so the fall, 10 ns after the launching rise, is the latest arrival
# (maximum delay of 20 less 10 ns). The latest hold figure, -0.218 ns at
# ff_hot, rounded up to -0.20 ns, gives the minimum delay of 0.20 ns.

set core_outputs [get_ports {c_ren c_wen c_addr[*] c_din[*] c_dly[*]}]
set_output_delay -clock clk -max 10.0 $core_outputs
set_output_delay -clock clk -min 0.20 $core_outputs

# DOUT changes once a read, no later than the specification's 8 ns read
# access and no earlier than the 1.11 ns measured at ff_hot.
set_input_delay -clock clk -max 8.0 [get_ports {c_dout[*]}]
set_input_delay -clock clk -min 1.0 [get_ports {c_dout[*]}]

# ----------------------------------------------------------------------------
# User port
# ----------------------------------------------------------------------------
# Requests pass to the core port through a multiplexer, so they must be
# there 2 ns ahead of the core's fall budget. rst_n is released at a rising
# edge and is timed like a request.

set user_inputs [get_ports {rst_n u_ren u_wen u_addr[*] u_din[*]}]
set_input_delay -clock clk -max 8.0 $user_inputs
set_input_delay -clock clk -min 0.0 $user_inputs

set user_outputs [get_ports {u_dout[*] cal_done cal_fail cal_code[*]}]
set_output_delay -clock clk -max 8.0 $user_outputs
set_output_delay -clock clk -min 0.0 $user_outputs
