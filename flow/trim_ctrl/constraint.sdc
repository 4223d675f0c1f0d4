# ----------------------------------------------------------------------------
# constraint.sdc   Write port timing of the trim and gain registers
# ----------------------------------------------------------------------------
source /opt/signoff/sdc.tcl

# clock
create_clock -name clk -period 20.0 [get_ports clk]

# port drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.05 [all_outputs]

# derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# port budgets
set inputs  [get_ports {trim_we trim_wdata[*] gain_we gain_wdata[*]}]
set outputs [get_ports {trim_code[*] cal_en gain[*] gain_en[*]}]

# at_mean_arrival gives '-clock clk' before the tree and, once the tree is
# built, a reference pin at the register nearest the mean clock arrival. It
# times the tree, so drive, load and derates must be set above it.
set outside [at_mean_arrival clk]

set_input_delay  {*}$outside -max 10.0 $inputs
set_input_delay  {*}$outside -min  1.0 $inputs
set_output_delay {*}$outside -max 10.0 $outputs
set_output_delay {*}$outside -min  0.0 $outputs

# The timing exceptions. cal_req and rst_n are asynchronous and each enters a
# two-register synchroniser (cal_meta and cal_en, reset_meta and
# reset_sync_n), so neither has a hold or removal check, and the setup or
# recovery check is replaced by a one-period bound from the port. The
# synchronised reset is an ordinary register output, and its release is timed
# by the recovery and removal checks at every register it clears.
set asynchronous [get_ports {cal_req rst_n}]

set_input_delay  {*}$outside 0.0 $asynchronous
set_false_path -hold -from $asynchronous
set_max_delay 20.0 -ignore_clock_latency -from $asynchronous
