# ----------------------------------------------------------------------------
# constraint.sdc   Write port timing of the trim register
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
set inputs  [get_ports {rst_n trim_we trim_wdata[*]}]
set outputs [get_ports {trim_code[*] cal_en}]

# at_mean_arrival gives '-clock clk' before the tree and, once the tree is
# built, a reference pin at the register nearest the mean clock arrival. It
# times the tree, so drive, load and derates must be set above it.
set outside [at_mean_arrival clk]

set_input_delay  {*}$outside -max 10.0 $inputs
set_input_delay  {*}$outside -min  1.0 $inputs
set_output_delay {*}$outside -max 10.0 $outputs
set_output_delay {*}$outside -min  0.0 $outputs

# The one timing exception. cal_req is asynchronous and passes through the
# two-register synchroniser (cal_meta, cal_en), so it has no hold check, and
# its setup check is replaced by a one-period bound on the wire to cal_meta.
set_input_delay  {*}$outside 0.0 [get_ports cal_req]
set_false_path -hold -from [get_ports cal_req]
set_max_delay 20.0 -ignore_clock_latency -from [get_ports cal_req]
