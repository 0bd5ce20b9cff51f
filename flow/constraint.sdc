# ------------------------------------------------------------------------------
# constraint.sdc    Start-up FSM against the macro pins
# ------------------------------------------------------------------------------

current_design baoread_cal

# ------------------------------------------------------------------------------
# Clock and derates
# ------------------------------------------------------------------------------

set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Drivers and loads
# ------------------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.010 [all_outputs]

# ------------------------------------------------------------------------------
# Port budgets
# ------------------------------------------------------------------------------

# Every budget counts from the mean clock arrival at the registers, so the
# macro is taken to be clocked from a leaf of the same tree.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# rst_n is released by a synchroniser on clk, so it is timed like the user port
set user_port [get_ports {rst_n user_a[*] user_en user_we user_d[*] user_ba[*] user_ben}]
set read_data [get_ports {mem_q[*] mem_bq[*]}]

# user logic
set_input_delay  {*}$outside -max  2.0 $user_port
set_input_delay  {*}$outside -min  0.2 $user_port

# macro Q and BQ, valid at the access limit and held past the next edge
set_input_delay  {*}$outside -max  4.5 $read_data
set_input_delay  {*}$outside -min  1.0 $read_data

# macro input setup and hold, taken for ready and cal_fail too
set_output_delay {*}$outside -max  1.0 [all_outputs]
set_output_delay {*}$outside -min -0.2 [all_outputs]
