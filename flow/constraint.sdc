current_design fogwake_seq

set period 62.5

# CLOCK
create_clock -name clk -period $period [get_ports clk]

# DERATE
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# PORT DRIVE AND LOAD
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk rst_n en lp}]
set_load 0.01 [get_ports {fc ready}]

# ASYNCHRONOUS INPUTS
# en, lp and rst_n come from the control logic outside the macro with no relation to clk.
# A fifth of the period is left for that driver and its wire, so the release of the
# clear still has to reach every register within the cycle (recovery). lp is held to
# the same bound on its way to lp_meta.
set_input_delay -clock clk -max [expr {0.2 * $period}] [get_ports {rst_n en lp}]
set_input_delay -clock clk -min 0 [get_ports {rst_n en lp}]

# The release can land on any clock edge, so it has no removal check to meet. Every
# register except en_meta and lp_meta holds 0 on its D input at release, and both are a
# synchroniser's first stage. lp goes to lp_meta alone and may move on any edge, so it
# has no hold check either. The bounds on the late side above stay.
set_false_path -hold -from [get_ports {rst_n en lp}]

# OUTPUTS
# fc drives the bias fast-charge switch and ready leaves the macro, each through
# a fifth of the period of wire and logic outside.
set_output_delay -clock clk -max [expr {0.2 * $period}] [get_ports {fc ready}]
set_output_delay -clock clk -min 0 [get_ports {fc ready}]
