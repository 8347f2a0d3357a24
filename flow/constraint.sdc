#------------------------------------------------------------------------------
# constraint.sdc   clock and ports of the back-off logic
#------------------------------------------------------------------------------
current_design backoff

#---- clock --------------------------------------------------------------------
set period    50.0
set io_budget [expr {0.2 * $period}]

create_clock -name clk -period $period [get_ports clk]

#---- port drive and load ------------------------------------------------------
# Each seg bit drives one sky130_fd_sc_hd__buf_2 (1.7 fF) at the analog block,
# and the rest of the 5 fF allows for its wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {amp_hi rst_n}]
set_load 0.005 [get_ports seg*]

#---- inputs -------------------------------------------------------------------
# The comparator latch changes amp_hi after the rising edge and the logic
# takes it on the falling one, so the input delay counts from the rising edge.
set_input_delay $io_budget -clock clk [get_ports {amp_hi rst_n}]

#---- segment enables ----------------------------------------------------------
set_output_delay $io_budget -clock clk [get_ports seg*]

#---- reset --------------------------------------------------------------------
# rst_n is asserted at any time and released through two flops, so it is
# bound to half a period with no hold check, in place of its clocked timing.
set_max_delay -ignore_clock_latency [expr {0.5 * $period}] -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
